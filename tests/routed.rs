// A routed net whose ports are instance pins, under a name map, played back in ngspice

use std::collections::BTreeSet;
use std::path::Path;

use odrin::benches;
use odrin::kit;
use odrin::model::red::{self, OrderRequest};
use odrin::net::{Net, spef};
use odrin::playback;
use odrin::sim::deck::{Edge, Figure};

const CASE: &str = "tests/cases/routed/pins.spef";
const DRIVER: &str = "u_sram/wl_drv/_123_:Y";
const LOADS: [&str; 3] = ["u_sram/u_buf/_7_:A", "u_sram/col[2]/u_inv:A", "d[3]"];

fn routed() -> Net {
    let file = spef::read(Path::new(CASE)).unwrap();
    assert_eq!(file.nets.len(), 1);
    file.nets[0].to_net(None).unwrap()
}

/// Lines of a deck that ngspice reads as elements and commands, without
/// comments and without the title line.
fn statements(deck: &str) -> Vec<&str> {
    deck.lines().skip(1).filter(|line| !line.trim_start().starts_with('*') && !line.trim().is_empty()).collect()
}

/// Whether a deck names nodes, instances and measures only in characters
/// that ngspice takes whole in `$&name`: letters, digits and underscores,
/// besides its own expressions.
fn foreign_characters(deck: &str) -> Vec<String> {
    statements(deck)
        .iter()
        .filter(|line| line.contains(':') || line.contains('\\') || (line.contains('/') && !line.contains('{')))
        .map(|line| line.to_string())
        .collect()
}

#[test]
fn the_name_map_gives_instance_pin_names_with_bus_bits_and_escapes() {
    println!("reading {}", CASE);
    let net = routed();
    assert_eq!(net.name, "u_sram/col[2]/sense_in");
    assert_eq!(net.driver().name, DRIVER);
    let loads: Vec<&str> = net.loads().iter().map(|p| p.name.as_str()).collect();
    assert_eq!(loads, LOADS);
    assert!((net.total_capacitance() - 20.8e-15).abs() < 1e-21, "{}", net.total_capacitance());
}

#[test]
fn a_pair_plays_back_and_reports_every_load_by_its_pin_name() {
    let net = routed();
    let model = red::build(&net, CASE, OrderRequest::Auto, 0.0, benches::FIT_SLEW).unwrap();
    println!("{}: q = {}, order {}", net.name, model.q, model.order);
    let corner = kit::corner("tt_025C_1v80").unwrap();
    let (hd, hd_cell) = odrin::stage::driver("sky130_fd_sc_hd__inv_1", &corner).unwrap();
    let (hdll, hdll_cell) = odrin::stage::driver("sky130_fd_sc_hdll__inv_1", &corner).unwrap();
    let mut deck = playback::playback_deck(&model, &net, vec![hd, hdll]).unwrap();
    deck.slews = vec![60e-12];
    deck.cloads = vec![7e-15];
    deck.settle = playback::settle(&["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hdll__inv_1"], std::slice::from_ref(&corner), &net, &deck.points()).unwrap();

    // the deck holds none of the SPEF names
    let text = deck.render();
    assert!(foreign_characters(&text).is_empty(), "{:?}", foreign_characters(&text));
    for name in LOADS.iter().chain([&DRIVER]) {
        assert!(statements(&text).iter().all(|line| !line.contains(name)), "{} stands in the deck", name);
    }

    println!("playing back the inv_1 pair at tt_025C_1v80, one point");
    let simulator = playback::simulator(&corner, hd_cell + &hdll_cell, None);
    let checked = playback::run(&simulator, &deck).unwrap();

    // every driver, load, edge and figure, by pin name
    let mut seen = BTreeSet::new();
    for c in &checked.comparisons {
        assert!(LOADS.contains(&c.load.as_str()), "load {} is not a pin of the net", c.load);
        assert!(c.full > 0.0 && c.reduced > 0.0, "{:?}", c);
        seen.insert((c.driver.clone(), c.load.clone(), c.edge.name(), c.figure.name()));
    }
    for driver in ["hd", "hdll"] {
        for load in LOADS {
            for edge in [Edge::Rise, Edge::Fall] {
                for figure in [Figure::Stage, Figure::Wire, Figure::Slew] {
                    assert!(
                        seen.contains(&(driver.to_string(), load.to_string(), edge.name(), figure.name())),
                        "no {} {} {} at {}",
                        driver, figure.name(), edge.name(), load
                    );
                }
            }
        }
    }
    assert_eq!(seen.len(), checked.comparisons.len(), "a figure is reported twice");
    let worst = checked.comparisons.iter().map(|c| c.ratio).fold(0.0, f64::max);
    println!("{} figures, worst error ratio {:.4}", checked.comparisons.len(), worst);
    assert!(worst <= 1.0);
}

#[test]
fn the_sign_off_names_only_its_own_words() {
    // bench, spec and figure names of both bench files
    for set in ["sample", "full"] {
        let path = format!("signoff/benches.{}.toml", set);
        println!("reading {}", path);
        let text = std::fs::read_to_string(&path).unwrap();
        let mut count = 0;
        for line in text.lines() {
            for key in ["name = \"", "figure = \"", "deck = \""] {
                if let Some(rest) = line.strip_prefix(key) {
                    let value = rest.trim_end_matches('"');
                    let allowed = |c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.' || (key == "deck = \"" && c == '/');
                    assert!(value.chars().all(allowed), "{}: {}", path, line);
                    count += 1;
                }
            }
        }
        assert!(count > 10, "{}: only {} names", path, count);
    }

    // the deck of the routed bench case, whose pins are instance pins
    let case = benches::find_case("net_gcd_net_1").unwrap();
    assert!(case.net.is_some());
    let net = benches::read_case("net_gcd_net_1").unwrap();
    assert!(net.ports.iter().any(|p| p.name.contains(':')));
    let model = red::build(&net, case.file, OrderRequest::Auto, 0.0, benches::FIT_SLEW).unwrap();
    let corner = kit::corner("tt_025C_1v80").unwrap();
    let (hd, _) = odrin::stage::driver("sky130_fd_sc_hd__inv_1", &corner).unwrap();
    let text = playback::playback_deck(&model, &net, vec![hd]).unwrap().render();
    assert!(foreign_characters(&text).is_empty(), "{:?}", &foreign_characters(&text)[..3.min(foreign_characters(&text).len())]);
    assert_eq!(benches::bench_name(case.name, "sky130_fd_sc_hd__inv_1"), "pb_gcd_net_1_inv_1");
}

#[test]
fn the_check_catches_a_pin_name_in_a_deck() {
    println!("decks with a pin name in a comment, in a node, in a measure, escaped and under a divider");
    let deck = "title\n* u1:A in a comment\nR1 n1 n2 10\n.meas tran d trig v(n1) val=0.9 rise=1 targ v(n2) val=0.9 rise=1\n";
    assert!(foreign_characters(deck).is_empty());
    let named = "title\nR1 _123_:A n2 10\necho \"$&l_hd_full_u_a:A_fall\"\n";
    assert_eq!(foreign_characters(named).len(), 2);
    assert_eq!(foreign_characters("title\nR1 u\\[0\\] n2 10\n").len(), 1);
    assert_eq!(foreign_characters("title\nR1 u1/a n2 10\n").len(), 1);
}
