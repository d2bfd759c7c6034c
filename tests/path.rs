// Path decks against a hand-written deck, and planted errors in net B

use odrin::benches::{self, FIT_SLEW, PATH_MAX_PCT};
use odrin::kit;
use odrin::model::red::{self, OrderRequest, RedFile};
use odrin::model::subckt::{self, spice_number};
use odrin::net::{Capacitor, Net, Port, Resistor, Role};
use odrin::playback::{self, RECEIVER};
use odrin::sim::deck::{Driver, Edge, Instance};
use odrin::sim::measure::{self, PathComparison};
use odrin::sim::ngspice::{RunFolder, Simulator};
use odrin::sim::path::{PathDeck, subckt_name};

/// A net from named nodes, resistors (with the capacitor at their far end)
/// and the load nodes; the first node drives.
fn net(name: &str, nodes: &[&str], sections: &[(usize, usize, f64, f64)], loads: &[usize]) -> Net {
    let mut net = Net { name: name.into(), ..Net::default() };
    for node in nodes {
        net.intern(node);
    }
    for &(a, b, ohms, farads) in sections {
        net.resistors.push(Resistor { a, b, ohms });
        net.capacitors.push(Capacitor { node: b, farads });
    }
    net.ports.push(Port { name: nodes[0].into(), node: 0, role: Role::Driver });
    for &load in loads {
        net.ports.push(Port { name: nodes[load].into(), node: load, role: Role::Load });
    }
    net
}

/// Net A of the hand-written deck: a trunk to a branch point and two branches.
fn tree() -> Net {
    net("hand_tree", &["drv", "mid", "ld0", "ld1"], &[(0, 1, 150.0, 8e-15), (1, 2, 120.0, 6e-15), (1, 3, 90.0, 5e-15)], &[2, 3])
}

/// Net B of the hand-written deck: three sections of 100 ohm and 10 fF.
fn ladder3() -> Net {
    net("hand_ladder", &["drv", "a", "b", "ld0"], &[(0, 1, 100.0, 10e-15), (1, 2, 100.0, 10e-15), (2, 3, 100.0, 10e-15)], &[3])
}

/// The hd buf_4 and the receiver at tt, and a simulator with both netlists.
fn buf_4_at_tt() -> (Driver, Driver, Simulator, kit::Corner) {
    let corner = kit::corner("tt_025C_1v80").unwrap();
    let (driver, driver_cell) = odrin::stage::driver("sky130_fd_sc_hd__buf_4", &corner).unwrap();
    let (receiver, receiver_cell) = odrin::stage::driver(RECEIVER, &corner).unwrap();
    let simulator = playback::simulator(&corner, format!("{}{}", driver_cell, receiver_cell), None);
    (driver, receiver, simulator, corner)
}

fn delay(comparisons: &[PathComparison], edge: Edge) -> &PathComparison {
    comparisons.iter().find(|c| c.edge == edge).unwrap()
}

#[test]
fn one_path_point_agrees_with_a_hand_written_deck() {
    println!("path deck against tests/cases/decks/hand_path_point.sp, hd buf_4 at tt, 60 ps and 7 fF");
    let (first, second) = (tree(), ladder3());
    let model_a = red::build(&first, "test", OrderRequest::Given(2), 0.0, FIT_SLEW).unwrap();
    let model_b = red::build(&second, "test", OrderRequest::Given(2), 0.0, FIT_SLEW).unwrap();
    let (driver, receiver, simulator, corner) = buf_4_at_tt();
    let mut deck = playback::path_deck((&model_a, &first), (&model_b, &second), vec![driver], receiver).unwrap();
    deck.slews = vec![60e-12];
    deck.cloads = vec![7e-15];
    deck.settle = playback::path_settle(&["sky130_fd_sc_hd__buf_4"], RECEIVER, &[corner], &first, &second, &deck.points()).unwrap();
    let comparisons = playback::run_path(&simulator, &deck).unwrap();

    // the hand-written deck, with the same models and cells
    let body = std::fs::read_to_string("tests/cases/decks/hand_path_point.sp").unwrap();
    let folder = RunFolder::new().unwrap();
    let hand = simulator.run(&folder, &body).unwrap();
    let _ = std::fs::remove_dir_all(&folder.root);
    let values = measure::printed_values(&hand.log);
    for (name, edge) in [("hand_path_rise", Edge::Rise), ("hand_path_fall", Edge::Fall)] {
        let theirs = values.get(name).copied().flatten().unwrap_or_else(|| panic!("{} not measured", name));
        let ours = delay(&comparisons, edge);
        println!(
            "  {}: deck {:.3} ps (reduced {:.3} ps), hand {:.3} ps",
            name,
            ours.full * 1e12,
            ours.reduced * 1e12,
            theirs * 1e12
        );
        assert!((ours.full - theirs).abs() < 0.1e-12, "{}: {} against {}", name, ours.full, theirs);
    }
}

/// Net B's model replaced by its total capacitance at the receiver output,
/// with every load pin tied to that pin, so net B has no wire delay.
fn lumped(net: &Net) -> String {
    let pins: Vec<String> = (0..net.ports.len()).map(|p| format!("p{}", p)).collect();
    let name = subckt_name(1, Instance::Reduced);
    let mut text = format!(".subckt {} {}\n", name, pins.join(" "));
    text.push_str(&format!("Clumped p0 0 {}\n", spice_number(net.total_capacitance())));
    for pin in &pins[1..] {
        text.push_str(&format!("Vtied_{} {} p0 0\n", pin, pin));
    }
    text.push_str(&format!(".ends {}\n", name));
    text
}

/// Net B's model with C-hat halved, so the net carries half its capacitance.
fn half_capacitance(model: &RedFile) -> String {
    let c = model.c_matrix().unwrap() * 0.5;
    subckt::reduced(&model.g_matrix().unwrap(), &c, &model.b_matrix().unwrap(), &subckt_name(1, Instance::Reduced))
}

fn worst_of(title: &str, deck: &PathDeck, simulator: &Simulator) -> f64 {
    let comparisons = playback::run_path(simulator, deck).unwrap();
    assert_eq!(comparisons.len(), 2 * deck.points().len());
    let worst = measure::worst_path(&comparisons).unwrap();
    println!(
        "  {}: worst {:.3}% at {} slew {:.0} ps load {:.0} fF (full {:.2} ps, reduced {:.2} ps)",
        title,
        worst.error_pct,
        worst.edge.name(),
        worst.slew * 1e12,
        worst.cload * 1e15,
        worst.full * 1e12,
        worst.reduced * 1e12
    );
    worst.error_pct
}

#[test]
fn the_path_gate_catches_a_lost_capacitance_and_not_a_lumped_net() {
    println!("net_branch3 then net_ladder10 with hd buf_4 at tt: the models, then net B halved, then net B lumped");
    let (first, second) = (benches::read_case("net_branch3").unwrap(), benches::read_case("net_ladder10").unwrap());
    let model_a = red::build(&first, "net_branch3", OrderRequest::Auto, 0.0, FIT_SLEW).unwrap();
    let model_b = red::build(&second, "net_ladder10", OrderRequest::Auto, 0.0, FIT_SLEW).unwrap();
    let (driver, receiver, simulator, corner) = buf_4_at_tt();
    let mut deck = playback::path_deck((&model_a, &first), (&model_b, &second), vec![driver], receiver).unwrap();
    deck.settle = playback::path_settle(&["sky130_fd_sc_hd__buf_4"], RECEIVER, &[corner], &first, &second, &deck.points()).unwrap();
    let honest = worst_of("models", &deck, &simulator);
    assert!(honest <= PATH_MAX_PCT, "{}", honest);

    // net B's model with half its capacitance, in a copy of the deck
    let mut halved = deck.clone();
    halved.nets[1].reduced_subckt = half_capacitance(&model_b);
    assert_ne!(halved.render(), deck.render());
    let caught = worst_of("net B halved", &halved, &simulator);
    assert!(caught > PATH_MAX_PCT, "{}", caught);

    // A lumped net B keeps its capacitance, and the receiver's delay into it
    // is most of the path, so this gate passes it. The playback benches'
    // wire-delay rows are the gate for a lumped net.
    let mut lumped_b = deck.clone();
    lumped_b.nets[1].reduced_subckt = lumped(&second);
    assert!(lumped_b.render().contains("Clumped"));
    let missed = worst_of("net B lumped", &lumped_b, &simulator);
    assert!(missed > honest && missed <= PATH_MAX_PCT, "{}", missed);
}

#[test]
fn path_settle_time_covers_both_stages() {
    println!("settle time of net_branch3 then net_ladder10 with the buf_4 twins, against each stage alone");
    let (first, second) = (benches::read_case("net_branch3").unwrap(), benches::read_case("net_ladder10").unwrap());
    let corners = kit::shipped().unwrap();
    let cells = ["sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hdll__buf_4"];
    let points = [(900e-12, 33e-15), (60e-12, 7e-15)];
    let path = playback::path_settle(&cells, RECEIVER, &corners, &first, &second, &points).unwrap();
    let drivers = playback::settle(&cells, &corners, &first, &points).unwrap();
    let receiver = playback::settle(&[RECEIVER], &corners, &second, &points).unwrap();
    for index in 0..points.len() {
        println!(
            "  {:.0} ps, {:.0} fF: path {:.2} ns, drivers on net A {:.2} ns, receiver on net B {:.2} ns",
            points[index].0 * 1e12,
            points[index].1 * 1e15,
            path[index] * 1e9,
            drivers[index] * 1e9,
            receiver[index] * 1e9
        );
        assert!(path[index] >= drivers[index] + receiver[index], "{:?} {:?} {:?}", path, drivers, receiver);
    }

    // the same with cells and corners in the other order
    let reversed: Vec<kit::Corner> = corners.iter().rev().cloned().collect();
    assert_eq!(path, playback::path_settle(&[cells[1], cells[0]], RECEIVER, &reversed, &first, &second, &points).unwrap());
}
