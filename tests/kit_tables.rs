// Kit tables against SPICE: the median, one point against a hand-written deck and the table text, the pair list

use std::path::{Path, PathBuf};

use odrin::kit;
use odrin::kit::pairs;
use odrin::kit_tables::{self, Kind, PLAIN_MEDIAN_PCT, Source, median};
use odrin::sim::deck::Edge;
use odrin::sim::measure::printed_values;
use odrin::sim::ngspice::{Header, RunFolder, Simulator};

#[test]
fn median_of_odd_and_even_counts_in_any_order() {
    println!("median of 3 and 4 unequal values, sorted and reversed");
    for values in [vec![1.0, 9.0, 4.0], vec![9.0, 4.0, 1.0], vec![4.0, 1.0, 9.0]] {
        assert_eq!(median(&values), Some(4.0));
    }
    for values in [vec![1.0, 9.0, 4.0, 6.0], vec![9.0, 6.0, 4.0, 1.0]] {
        assert_eq!(median(&values), Some(5.0));
    }
    assert_eq!(median(&[]), None);
    assert_eq!(median(&[1.0, f64::NAN]), None);
}

#[test]
fn error_sign_against_positive_and_negative_table_delays() {
    println!("95.1 ps against 101.2 ps, and -3.1 ps against a table delay of -4.7199 ps");
    assert!((kit_tables::error_pct(95.1e-12, 101.2e-12) + 6.0277).abs() < 1e-3);
    assert!((kit_tables::error_pct(-3.1e-12, -4.7199e-12) - 34.3206).abs() < 1e-3, "ngspice is the slower, so the error is positive");
}

#[test]
fn median_just_past_the_bound() {
    println!("medians of 24.99 and 25.01 against the 25% bound");
    assert!(median(&[3.0, 24.99, 80.0]).unwrap() <= PLAIN_MEDIAN_PCT);
    assert!(median(&[3.0, 25.01, 80.0]).unwrap() > PLAIN_MEDIAN_PCT);
}

#[test]
fn ports_of_a_subcircuit() {
    println!("ports read from a netlist text, either case");
    let text = "* cells\n.SUBCKT sky130_fd_sc_hdll__inv_1 A VGND VNB VPB VPWR Y\nX1 a b\n.ENDS\n.subckt other A Y w=1\n";
    assert_eq!(odrin::stage::subckt_ports(text, "sky130_fd_sc_hdll__inv_1").unwrap(), ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    assert_eq!(odrin::stage::subckt_ports(text, "other").unwrap(), ["A", "Y"]);
    assert!(odrin::stage::subckt_ports(text, "missing").is_none());
}

#[test]
fn a_pair_with_a_made_up_cell_is_refused_by_name() {
    println!("pair lists with nokit_fd_sc_hd__inv_1, a wrong twin, a missing file and a garbled row");
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("pairs-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let cases = [
        ("nokit.txt", "nokit_fd_sc_hd__inv_1 sky130_fd_sc_hdll__inv_1\n", "nokit_fd_sc_hd__inv_1"),
        ("wrong.txt", "sky130_fd_sc_hd__inv_1 sky130_fd_sc_hdll__buf_4\n", "sky130_fd_sc_hdll__buf_4"),
        ("garbled.txt", "sky130_fd_sc_hd__inv_1\n", "two cell names"),
        ("missing_twin.txt", "sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hdll__dfxtp_1\n", "dfxtp_1"),
    ];
    for (name, text, named) in cases {
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        let error = pairs::read(&path).unwrap_err().to_string();
        println!("  {}: {}", name, error);
        assert!(error.contains(named), "{}", error);
    }
    assert!(pairs::read(&folder.join("none.txt")).is_err());
    let six = pairs::read(Path::new("tests/cases/cells.txt")).unwrap();
    assert_eq!(six.iter().map(|p| p.name()).collect::<Vec<_>>(), ["inv_1", "clkbuf_8", "mux2_4", "a21oi_2", "ebufn_2", "buf_4"]);
}

/// The number at (row, column), from 1, of a table group of a cell, read from the file's text.
fn table_text(path: &Path, cell: &str, group: &str, row: usize, column: usize) -> f64 {
    let text = std::fs::read_to_string(path).unwrap();
    let start = text.find(&format!("cell (\"{}\")", cell)).unwrap();
    let table = start + text[start..].find(&format!("{} (\"", group)).unwrap();
    let values = table + text[table..].find("values(").unwrap();
    let rows: Vec<&str> = text[values..].split('"').skip(1).step_by(2).take(7).collect();
    rows[row - 1].split(',').nth(column - 1).unwrap().trim().parse().unwrap()
}

#[test]
fn one_kit_point_by_a_hand_written_deck_and_the_table_text() {
    println!("hd inv_1 at index (3, 5), tt: odrin kit-tables, tests/cases/decks/hand_kit_point.sp, the table text");
    let corner = kit::corner("tt_025C_1v80").unwrap();
    let pairs = pairs::read(Path::new("tests/cases/cells_inv.txt")).unwrap();
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR"));
    let outcome = kit_tables::run(&pairs, &Source::Kit(corner.clone()), Some(&[3, 5]), &folder, None).unwrap();
    let entry = |kind: Kind, edge: Edge| {
        outcome
            .entries
            .iter()
            .find(|e| e.cell == "sky130_fd_sc_hd__inv_1" && e.kind == kind && e.edge == edge && e.position == (3, 5))
            .unwrap()
            .clone()
    };
    let fall = entry(Kind::Delay, Edge::Fall);
    let fall_transition = entry(Kind::Transition, Edge::Fall);
    let rise = entry(Kind::Delay, Edge::Rise);

    // the hand-written deck
    let cells = kit::netlist("sky130_fd_sc_hd__inv_1").unwrap().text;
    let simulator = Simulator { header: Header::kit(&kit::model_library(), "tt", corner.temp, corner.vdd, cells), cache: None };
    let body = std::fs::read_to_string("tests/cases/decks/hand_kit_point.sp").unwrap();
    let folder = RunFolder::new().unwrap();
    let hand = printed_values(&simulator.run(&folder, &body).unwrap().log);
    let _ = std::fs::remove_dir_all(&folder.root);
    let value = |name: &str| hand[name].unwrap();

    // the table read from the file's text
    let path = corner.liberty(kit::Library::Hd);
    let table_fall = table_text(path, "sky130_fd_sc_hd__inv_1", "cell_fall", 3, 5) * 1e-9;
    let table_transition = table_text(path, "sky130_fd_sc_hd__inv_1", "fall_transition", 3, 5) * 1e-9;

    for (name, ours, theirs) in [
        ("fall delay", fall.simulated, value("hand_fall_delay")),
        ("fall transition", fall_transition.simulated, value("hand_fall_transition")),
        ("rise delay", rise.simulated, value("hand_rise_delay")),
    ] {
        println!("  {}: odrin {:.3} ps, hand deck {:.3} ps", name, ours * 1e12, theirs * 1e12);
        assert!((ours - theirs).abs() < 0.2e-12, "{}", name);
    }
    println!("  table text: cell_fall {:.3} ps, fall_transition {:.3} ps", table_fall * 1e12, table_transition * 1e12);
    assert!((fall.table - table_fall).abs() < 1e-18);
    assert!((fall_transition.table - table_transition).abs() < 1e-18);
    for (simulated, table) in [(fall.simulated, table_fall), (fall_transition.simulated, table_transition)] {
        assert!((simulated / table - 1.0).abs() < 0.25, "{} against {}", simulated, table);
    }

    // the disagreement that findings.md gives at this point, read back from the CSV, against the hand deck
    let written = odrin::findings::results::read_kit(&outcome.csv).unwrap();
    let point = written
        .iter()
        .find(|e| e.cell == "sky130_fd_sc_hd__inv_1" && e.kind == Kind::Delay && e.edge == Edge::Fall && e.position == (3, 5))
        .unwrap();
    let rows = odrin::findings::report::kit_rows("tt_025C_1v80", std::slice::from_ref(point));
    let hand = 100.0 * (value("hand_fall_delay") - table_fall) / table_fall;
    println!("  findings: fall delay off the table by {:+.2}%, by the hand deck {:+.2}%", rows[0].worst.error_pct, hand);
    assert!((rows[0].worst.error_pct - hand).abs() < 100.0 * 0.2e-12 / table_fall + 0.01);
    assert_eq!(rows[0].over, odrin::findings::report::kit_disagrees(hand) as usize);
}
