// Playback decks against a hand-written deck, the step size and concurrent runs

mod common;

use std::path::PathBuf;
use std::process::Command;

use odrin::kit;
use odrin::model::red::{self, OrderRequest};
use odrin::net::{Capacitor, Net, Port, Resistor, Role};
use odrin::playback;
use odrin::sim::deck::{Edge, Figure, Instance, MAX_STEP, Playback};
use odrin::sim::measure::Comparison;

/// Three sections of 100 ohm and 10 fF from drv to ld0, as in the hand-written deck.
fn ladder3() -> Net {
    common::hand_ladder("hand_ladder")
}

/// One point (60 ps, 7 fF) of the playback deck of the ladder with the hd buf_4 at tt.
fn one_point(max_step: f64) -> (Playback, odrin::sim::ngspice::Simulator) {
    let net = ladder3();
    let model = red::build(&net, "test", OrderRequest::Given(2), 0.0, 20e-12).unwrap();
    let corner = kit::corner("tt_025C_1v80").unwrap();
    let (driver, cells) = odrin::stage::driver("sky130_fd_sc_hd__buf_4", &corner).unwrap();
    let mut deck = playback::playback_deck(&model, &net, vec![driver]).unwrap();
    deck.slews = vec![60e-12];
    deck.cloads = vec![7e-15];
    deck.max_step = max_step;
    (deck, playback::simulator(&corner, cells, None))
}

fn figure(comparisons: &[Comparison], figure: Figure, edge: Edge) -> f64 {
    comparisons.iter().find(|c| c.figure == figure && c.edge == edge).unwrap().full
}

#[test]
fn one_point_agrees_with_a_hand_written_deck() {
    println!("playback deck against tests/cases/decks/hand_point.sp, hd buf_4 at tt");
    let (deck, simulator) = one_point(MAX_STEP);
    let checked = playback::run(&simulator, &deck).unwrap();

    // the hand-written deck, with the same models and cell
    let body = std::fs::read_to_string("tests/cases/decks/hand_point.sp").unwrap();
    let folder = odrin::sim::ngspice::RunFolder::new().unwrap();
    let hand = simulator.run(&folder, &body).unwrap();
    let _ = std::fs::remove_dir_all(&folder.root);
    let values = odrin::sim::measure::printed_values(&hand.log);
    let value = |name: &str| values.get(name).copied().flatten().unwrap_or_else(|| panic!("{} not measured", name));

    for (name, ours) in [
        ("hand_stage_rise", figure(&checked.comparisons, Figure::Stage, Edge::Rise)),
        ("hand_wire_rise", figure(&checked.comparisons, Figure::Wire, Edge::Rise)),
        ("hand_slew_rise", figure(&checked.comparisons, Figure::Slew, Edge::Rise)),
        ("hand_stage_fall", figure(&checked.comparisons, Figure::Stage, Edge::Fall)),
        ("hand_slew_fall", figure(&checked.comparisons, Figure::Slew, Edge::Fall)),
    ] {
        let theirs = value(name);
        println!("  {}: deck {:.3} ps, hand {:.3} ps", name, ours * 1e12, theirs * 1e12);
        assert!((ours - theirs).abs() < 0.1e-12, "{}: {} against {}", name, ours, theirs);
    }
}

#[test]
fn halving_the_step_moves_no_delay_by_more_than_a_tenth_of_a_ps() {
    println!("one point at the largest step and at half of it");
    let (deck, simulator) = one_point(MAX_STEP);
    let coarse = playback::run(&simulator, &deck).unwrap().comparisons;
    let (deck, simulator) = one_point(MAX_STEP / 2.0);
    let fine = playback::run(&simulator, &deck).unwrap().comparisons;
    assert_eq!(coarse.len(), fine.len());
    let mut largest: f64 = 0.0;
    for (a, b) in coarse.iter().zip(&fine) {
        assert_eq!((a.figure, a.edge), (b.figure, b.edge));
        if a.figure != Figure::Slew {
            largest = largest.max((a.full - b.full).abs()).max((a.reduced - b.reduced).abs());
        }
    }
    println!("  largest delay change {:.4} ps", largest * 1e12);
    assert!(largest <= 0.1e-12, "{}", largest);
}

#[test]
fn a_deck_alone_holds_one_instance_and_times_every_point() {
    println!("the full net and the model alone, against the deck of both, on the grid of 12 points");
    let (mut deck, _) = one_point(MAX_STEP);
    deck.slews = odrin::sim::deck::HELD_OUT_SLEWS.to_vec();
    deck.cloads = odrin::sim::deck::HELD_OUT_LOADS.to_vec();
    let both = deck.render();
    assert_eq!(both.matches("rusage").count(), 0);
    for (instance, kept, left) in [(Instance::Full, "full", "reduced"), (Instance::Reduced, "reduced", "full")] {
        let text = deck.render_alone(instance);
        let title = text.lines().next().unwrap();
        println!("  {}", title);
        assert!(title.contains(&format!("{} ", kept)) && title.contains("alone"), "{}", title);
        assert_eq!(text.matches("\nrusage trantime\n").count(), 12);
        assert_eq!(text.matches("\ntran ").count(), 12);
        assert!(text.contains(&format!(".subckt {} ", kept)));
        assert!(!text.contains(&format!(".subckt {} ", left)));
        assert!(!text.lines().any(|line| line.starts_with('X') && line.ends_with(&format!(" {}", left))));
    }
}

#[test]
fn runs_alone_agree_with_the_deck_of_both_and_are_timed() {
    println!("one point, the full net and the model in a session each, against both in one session");
    let (deck, simulator) = one_point(MAX_STEP);
    let together = playback::run(&simulator, &deck).unwrap();
    let alone = playback::run_timed(&simulator, &deck).unwrap();
    assert!(together.times.is_none());
    let times = alone.times.unwrap();
    println!("  transient time: full net {:.4} s, model {:.4} s", times.full, times.model);
    assert_eq!(times.runs, 1);
    assert!(times.full > 0.0 && times.model > 0.0);
    assert!(!alone.cached);
    assert_eq!(together.comparisons.len(), alone.comparisons.len());
    for (a, b) in together.comparisons.iter().zip(&alone.comparisons) {
        assert_eq!((a.figure, a.edge, &a.load), (b.figure, b.edge, &b.load));
        assert!((a.full - b.full).abs() <= 0.1e-12 && (a.reduced - b.reduced).abs() <= 0.1e-12, "{:?} against {:?}", a, b);
    }
}

#[test]
fn two_processes_at_two_corners_keep_their_own_results() {
    println!("odrin check at tt and ss at once, sharing one cache, then each alone without it");
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("concurrent-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let binary = env!("CARGO_BIN_EXE_odrin");
    let start = |corner: &str, extra: &[&str]| {
        Command::new(binary).arg("check").args(["--corner", corner]).args(extra).current_dir(&folder).output().unwrap()
    };
    let worst_lines = |output: &std::process::Output| -> Vec<String> {
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        String::from_utf8_lossy(&output.stdout).lines().filter(|l| l.starts_with("worst") || l.starts_with("ld")).map(String::from).collect()
    };

    // both at once
    let together = std::thread::scope(|scope| {
        let tt = scope.spawn(|| start("tt_025C_1v80", &[]));
        let ss = scope.spawn(|| start("ss_n40C_1v44", &[]));
        (tt.join().unwrap(), ss.join().unwrap())
    });

    // each alone, cache bypassed, and again from the cache
    let tt_alone = start("tt_025C_1v80", &["--no-cache"]);
    let ss_cached = start("ss_n40C_1v44", &[]);
    assert!(String::from_utf8_lossy(&ss_cached.stdout).contains("result taken from build/cache"));
    assert_eq!(worst_lines(&together.0), worst_lines(&tt_alone));
    assert_eq!(worst_lines(&together.1), worst_lines(&ss_cached));
    assert_ne!(worst_lines(&together.0), worst_lines(&together.1));
}

#[test]
fn check_exits_with_an_error_when_a_figure_misses() {
    println!("odrin check of a net_ladder3 model against the same net with every resistor tripled, hd buf_4 at tt");
    let started = std::time::Instant::now();
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("check-miss-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let binary = env!("CARGO_BIN_EXE_odrin");

    // model of the net at q = 2
    let model = folder.join("net_ladder3.red");
    let spef = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/net_ladder3.spef");
    let run = Command::new(binary).arg("reduce").arg(&spef).args(["--q", "2", "-o"]).arg(&model).output().unwrap();
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));

    // the same net with every resistor tripled
    let text = std::fs::read_to_string(&spef).unwrap();
    let mut in_resistors = false;
    let mut tripled = 0;
    let mut lines = Vec::new();
    for line in text.lines() {
        if line.starts_with('*') {
            in_resistors = line.trim() == "*RES";
            lines.push(line.to_string());
            continue;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        if in_resistors && fields.len() == 4 {
            let ohms: f64 = fields[3].parse().unwrap();
            lines.push(format!("{} {} {} {}", fields[0], fields[1], fields[2], 3.0 * ohms));
            tripled += 1;
        } else {
            lines.push(line.to_string());
        }
    }
    assert_eq!(tripled, 3);
    let slower = folder.join("net_ladder3_r3.spef");
    std::fs::write(&slower, lines.join("\n") + "\n").unwrap();

    // check the model against it
    println!("  playing back at tt_025C_1v80");
    let run = Command::new(binary)
        .arg("check")
        .arg(&model)
        .arg("--against")
        .arg(&slower)
        .args(["--corner", "tt_025C_1v80"])
        .current_dir(&folder)
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&run.stdout);
    let stderr = String::from_utf8_lossy(&run.stderr);
    println!("{}", stdout.lines().filter(|l| l.starts_with("worst") || l.contains("miss")).collect::<Vec<_>>().join("\n"));
    println!("  {}", stderr.trim());
    assert_eq!(run.status.code(), Some(1), "{}", stderr);
    assert!(stdout.contains("error ratio histogram") && stdout.contains("figures miss the bound"), "{}", stdout);
    assert!(stderr.starts_with("odrin: ") && stderr.contains("at tt_025C_1v80 with sky130_fd_sc_hd__buf_4 miss the bound"), "{}", stderr);
    println!("  took {:.1} s", started.elapsed().as_secs_f64());
}

#[test]
fn a_full_order_model_plays_back_like_its_net() {
    println!("a three-port net written unreduced, played back at one point");
    let mut net = Net { name: "small_tree".into(), ..Net::default() };
    for name in ["drv", "mid", "ld0", "ld1"] {
        net.intern(name);
    }
    for (a, b, ohms, farads) in [(0, 1, 150.0, 8e-15), (1, 2, 120.0, 6e-15), (1, 3, 90.0, 5e-15)] {
        net.resistors.push(Resistor { a, b, ohms });
        net.capacitors.push(Capacitor { node: b, farads });
    }
    net.ports.push(Port { name: "drv".into(), node: 0, role: Role::Driver });
    net.ports.push(Port { name: "ld0".into(), node: 2, role: Role::Load });
    net.ports.push(Port { name: "ld1".into(), node: 3, role: Role::Load });

    let model = red::build(&net, "test", OrderRequest::Given(3), 0.0, 20e-12).unwrap();
    assert!(model.full_order);
    let corner = kit::corner("tt_025C_1v80").unwrap();
    let (driver, cells) = odrin::stage::driver("sky130_fd_sc_hd__buf_4", &corner).unwrap();
    let mut deck = playback::playback_deck(&model, &net, vec![driver]).unwrap();
    deck.slews = vec![60e-12];
    deck.cloads = vec![7e-15];
    let checked = playback::run(&playback::simulator(&corner, cells, None), &deck).unwrap();
    let worst = checked.comparisons.iter().map(|c| (c.full - c.reduced).abs()).fold(0.0, f64::max);
    println!("  largest difference {:.4} ps over {} figures", worst * 1e12, checked.comparisons.len());
    assert!(worst < 0.05e-12, "{}", worst);
}

#[test]
fn settle_time_follows_the_slowest_driver_and_corner() {
    println!("settle time of net_branch3 for a21oi_2 at ss and buf_4 at tt, in both orders, at the grid's corners");
    let net = odrin::benches::read_case("net_branch3").unwrap();
    let ss = kit::corner("ss_n40C_1v44").unwrap();
    let tt = kit::corner("tt_025C_1v80").unwrap();
    let points = [(900e-12, 33e-15), (15e-12, 1e-15), (900e-12, 1e-15), (15e-12, 33e-15)];
    let slow = playback::settle(&["sky130_fd_sc_hd__a21oi_2"], std::slice::from_ref(&ss), &net, &points).unwrap();
    let fast = playback::settle(&["sky130_fd_sc_hd__buf_4"], std::slice::from_ref(&tt), &net, &points).unwrap();
    for (point, (s, f)) in points.iter().zip(slow.iter().zip(&fast)) {
        println!("  {:.0} ps, {:.0} fF: a21oi_2 at ss {:.2} ns, buf_4 at tt {:.2} ns", point.0 * 1e12, point.1 * 1e15, s * 1e9, f * 1e9);
    }

    // the hd a21oi_2 output rose 50% only 3.9 ns after its input at ss with 33 fF loads
    assert!(slow[0] > 2.0 * 3.9e-9, "{}", slow[0]);
    assert!(fast.iter().zip(&slow).all(|(f, s)| f < s));

    // the slowest input and the largest load need the longest settle, each alone a shorter one
    assert!(fast[1] < fast[2] && fast[2] < fast[0] && fast[1] < fast[3] && fast[3] < fast[0], "{:?}", fast);
    let both = [tt.clone(), ss.clone()];
    let one = playback::settle(&["sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__a21oi_2"], &both, &net, &points).unwrap();
    let other = playback::settle(&["sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__buf_4"], &[ss, tt], &net, &points).unwrap();
    assert_eq!(one, other);
    assert_eq!(one, slow);
}

#[test]
fn instance_pin_names_stay_out_of_the_deck() {
    println!("a net whose ports are instance pins: deck names by index, figures named back by pin");
    let mut net = Net { name: "_42_".into(), ..Net::default() };
    for name in ["_12_:X", "mid", "_13_:A", "u1/d[3]:B"] {
        net.intern(name);
    }
    for (a, b) in [(0, 1), (1, 2), (1, 3)] {
        net.resistors.push(Resistor { a, b, ohms: 80.0 });
        net.capacitors.push(Capacitor { node: b, farads: 4e-15 });
    }
    net.ports.push(Port { name: "_12_:X".into(), node: 0, role: Role::Driver });
    net.ports.push(Port { name: "_13_:A".into(), node: 2, role: Role::Load });
    net.ports.push(Port { name: "u1/d[3]:B".into(), node: 3, role: Role::Load });
    let model = red::build(&net, "test", OrderRequest::Given(2), 0.0, 20e-12).unwrap();
    let corner = kit::corner("tt_025C_1v80").unwrap();
    let (driver, _) = odrin::stage::driver("sky130_fd_sc_hd__buf_4", &corner).unwrap();
    let deck = playback::playback_deck(&model, &net, vec![driver]).unwrap();
    let text = deck.render();
    for line in text.lines().filter(|l| !l.starts_with('*')) {
        for pin in ["_12_", "_13_", "u1/d"] {
            assert!(!line.contains(pin), "a pin name reached the deck: {}", line);
        }
    }

    // keys back to pin names, and a key the deck lacks
    let mut comparisons = vec![Comparison {
        driver: "hd".into(),
        load: "l1".into(),
        edge: Edge::Rise,
        figure: Figure::Wire,
        point: 0,
        slew: 15e-12,
        cload: 1e-15,
        full: 10e-12,
        reduced: 10e-12,
        ratio: 0.0,
    }];
    playback::name_loads(&mut comparisons, &deck.loads).unwrap();
    assert_eq!(comparisons[0].load, "u1/d[3]:B");
    comparisons[0].load = "l2".into();
    let error = playback::name_loads(&mut comparisons, &deck.loads).unwrap_err().to_string();
    println!("  refused: {}", error);
    assert!(error.contains("l2"));
}

#[test]
fn loaded_elmore_at_each_grid_load_by_hand() {
    println!("Elmore of three sections of 100 ohm and 10 fF with 1, 7 and 33 fF at ld0");
    // 100 ohm x (30 + 20 + 10) fF + 3 x 100 ohm x CL = 6 ps + 0.3 ps/fF x CL
    let rows = playback::loaded_elmore(&ladder3(), &[1e-15, 7e-15, 33e-15]).unwrap();
    for ((cload, delays), hand) in rows.iter().zip([6.3e-12, 8.1e-12, 15.9e-12]) {
        println!("  {:.0} fF: {:.4} ps, by hand {:.4} ps", cload * 1e15, delays[0] * 1e12, hand * 1e12);
        assert_eq!(delays.len(), 1);
        assert!((delays[0] - hand).abs() < 1e-6 * hand, "{} against {}", delays[0], hand);
    }
    assert!(playback::loaded_elmore(&ladder3(), &[-1e-15]).is_err());
}
