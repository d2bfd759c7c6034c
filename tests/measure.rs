// Error ratios, derated slews, path errors and the parse of playback and path logs

use odrin::benches::PATH_MAX_PCT;
use odrin::sim::deck::{Edge, Figure};
use odrin::sim::measure::{
    compare_log, compare_path_log, error_ratio, histogram, library_transition, path_error_pct, printed_values, worst, worst_path,
};

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * b.abs().max(1.0)
}

#[test]
fn error_ratio_by_hand() {
    println!("error ratio against hand values");
    // 3 ps off a 100 ps figure: 3 / max(2, 5) = 0.6
    assert!(close(error_ratio(100e-12, 103e-12), 0.6));
    assert!(close(error_ratio(100e-12, 97e-12), 0.6));
    // 3 ps off a 20 ps figure: the 2 ps floor governs, 3 / 2 = 1.5
    assert!(close(error_ratio(20e-12, 23e-12), 1.5));
    // 40 ps is where the two floors meet
    assert!(close(error_ratio(40e-12, 41e-12), 0.5));
}

#[test]
fn error_ratio_just_past_the_bound() {
    println!("ratio just inside and just past 1");
    assert!(error_ratio(100e-12, 104.999e-12) < 1.0);
    assert!(error_ratio(100e-12, 105.001e-12) > 1.0);
    assert!(error_ratio(10e-12, 11.999e-12) < 1.0);
    assert!(error_ratio(10e-12, 12.001e-12) > 1.0);
}

#[test]
fn derated_slew_by_hand() {
    println!("100 ps between 20 and 80% is 100 ps in hd's units and 133.3 ps in hdll's");
    assert!(close(library_transition(100e-12, 1.0), 100e-12));
    assert!((library_transition(100e-12, 0.75) - 133.333e-12).abs() < 0.001e-12);
}

/// A playback log of one driver, one load and one grid point.
fn log(stage: (f64, f64), wire: (f64, f64), slew: (f64, f64)) -> String {
    let mut text = String::from("derate_hdll = 0.75\ngrid_slew_p0 = 6e-11\ngrid_load_p0 = 7e-15\n");
    for edge in ["rise", "fall"] {
        for (figure, (full, reduced)) in [("stage", stage), ("wire", wire), ("slew", slew)] {
            text.push_str(&format!("hdll_full_ld0_{}_{}_p0 = {:e}\n", edge, figure, full));
            text.push_str(&format!("hdll_red_ld0_{}_{}_p0 = {:e}\n", edge, figure, reduced));
        }
    }
    text
}

#[test]
fn a_log_gives_ratios_with_the_derate() {
    println!("ratios of a small log, slew divided by hdll's derate");
    let comparisons = compare_log(&log((200e-12, 201e-12), (20e-12, 21e-12), (75e-12, 78e-12))).unwrap();
    assert_eq!(comparisons.len(), 6);
    let slew = comparisons.iter().find(|c| c.figure == Figure::Slew && c.edge == Edge::Rise).unwrap();
    assert!(close(slew.full, 100e-12));
    assert!(close(slew.reduced, 104e-12));
    assert!(close(slew.ratio, 0.8));
    let stage = comparisons.iter().find(|c| c.figure == Figure::Stage).unwrap();
    assert!(close(stage.ratio, 0.1));
    assert!(close(stage.slew, 60e-12) && close(stage.cload, 7e-15));
}

#[test]
fn worst_picks_the_largest_in_either_order() {
    println!("worst of two unequal ratios, in both orders");
    let mut comparisons = compare_log(&log((200e-12, 201e-12), (20e-12, 21e-12), (75e-12, 78e-12))).unwrap();
    comparisons.retain(|c| c.figure == Figure::Wire);
    comparisons[1].ratio = 0.9;
    assert_eq!(worst(&comparisons, Figure::Wire).unwrap().ratio, 0.9);
    comparisons.reverse();
    assert_eq!(worst(&comparisons, Figure::Wire).unwrap().ratio, 0.9);
    assert!(worst(&comparisons, Figure::Stage).is_none());
}

#[test]
fn a_failed_measure_fails_the_log() {
    println!("a figure with no number, a missing figure, no grid, no derate, a bad derate");
    let good = log((200e-12, 201e-12), (20e-12, 21e-12), (75e-12, 78e-12));
    let failed = good.replace("hdll_red_ld0_fall_wire_p0 = 2.1e-11", "hdll_red_ld0_fall_wire_p0 = ");
    assert_ne!(failed, good);
    let error = compare_log(&failed).unwrap_err().0;
    assert!(error.contains("hdll_red_ld0_fall_wire_p0"), "{}", error);
    let missing: String = good.lines().filter(|l| !l.starts_with("hdll_full_ld0_rise_slew")).map(|l| format!("{}\n", l)).collect();
    assert!(compare_log(&missing).is_err());
    assert!(compare_log(&good.replace("grid_load_p0 = 7e-15\n", "")).is_err());
    assert!(compare_log(&good.replace("derate_hdll = 0.75\n", "")).is_err());
    assert!(compare_log(&good.replace("derate_hdll = 0.75", "derate_hdll = 1.5")).is_err());
    assert!(compare_log(&good.replace("derate_hdll = 0.75", "derate_hdll = 1.000001")).is_err());
    assert!(compare_log(&good.replace("derate_hdll = 0.75", "derate_hdll = 1")).is_ok());
    assert!(compare_log(&good.replace("derate_hdll = 0.75", "derate_hdll = 0")).is_err());
    assert!(compare_log(&good.replace("= 2.1e-11", "= 2.1e-11x")).is_err());
    assert!(compare_log("").is_err());
}

#[test]
fn printed_values_take_only_name_value_lines() {
    println!("name = value lines among ngspice chatter");
    let values = printed_values("Circuit: x\nhd_full_a = 1e-12\nbad name = 3\nempty =\nTotal = 2 seconds\n");
    assert_eq!(values["hd_full_a"], Some(1e-12));
    assert_eq!(values["empty"], None);
    assert!(!values.contains_key("bad name"));
}

#[test]
fn histogram_bins() {
    println!("histogram bin edges");
    let text = histogram(&[0.0, 0.1, 0.1001, 1.0, 1.0001]);
    let counts: Vec<usize> = text.lines().map(|l| l.split_whitespace().rev().find_map(|w| w.parse().ok()).unwrap_or(0)).collect();
    assert_eq!(counts.len(), 11);
    assert_eq!(counts[0], 2);
    assert_eq!(counts[1], 1);
    assert_eq!(counts[9], 1);
    assert_eq!(counts[10], 1);
}

/// A path log at one grid point: for each driver, the full and reduced
/// delays of the rising and the falling output.
fn path_log(delays: &[(&str, (f64, f64), (f64, f64))]) -> String {
    let mut text = String::from("grid_slew_p0 = 6e-11\ngrid_load_p0 = 7e-15\n");
    for (index, (driver, rise, fall)) in delays.iter().enumerate() {
        text.push_str(&format!("driver_{} = {}\n", driver, index));
        for (edge, (full, reduced)) in [("rise", rise), ("fall", fall)] {
            text.push_str(&format!("path_{}_full_{}_p0 = {:e}\n", driver, edge, full));
            text.push_str(&format!("path_{}_red_{}_p0 = {:e}\n", driver, edge, reduced));
        }
    }
    text
}

#[test]
fn path_error_by_hand() {
    println!("path errors of a made-up log against hand values");
    // 3 ps off 200 ps is 1.5%, 12 ps off 400 ps is 3%
    assert!(close(path_error_pct(200e-12, 203e-12), 1.5));
    assert!(close(path_error_pct(400e-12, 388e-12), 3.0));
    let comparisons = compare_path_log(&path_log(&[("hd", (200e-12, 203e-12), (400e-12, 388e-12))])).unwrap();
    assert_eq!(comparisons.len(), 2);
    let rise = comparisons.iter().find(|c| c.edge == Edge::Rise).unwrap();
    let fall = comparisons.iter().find(|c| c.edge == Edge::Fall).unwrap();
    assert!(close(rise.error_pct, 1.5) && close(fall.error_pct, 3.0));
    assert!(close(rise.full, 200e-12) && close(rise.reduced, 203e-12));
    assert!(close(rise.slew, 60e-12) && close(rise.cload, 7e-15));
    assert_eq!(worst_path(&comparisons).unwrap().edge, Edge::Fall);
}

#[test]
fn worst_path_picks_the_largest_in_either_order() {
    println!("worst path error of two twins and two edges, the larger on either side");
    for (hd, hdll, driver) in [((300e-12, 306e-12), (300e-12, 309e-12), "hdll"), ((300e-12, 309e-12), (300e-12, 306e-12), "hd")] {
        let log = path_log(&[("hd", hd, (500e-12, 501e-12)), ("hdll", hdll, (500e-12, 502e-12))]);
        let mut comparisons = compare_path_log(&log).unwrap();
        assert_eq!(comparisons.len(), 4);
        for _ in 0..2 {
            let worst = worst_path(&comparisons).unwrap();
            assert!(close(worst.error_pct, 3.0), "{}", worst.error_pct);
            assert_eq!((worst.driver.as_str(), worst.edge), (driver, Edge::Rise));
            comparisons.reverse();
        }
    }
    assert!(worst_path(&[]).is_none());
}

#[test]
fn path_error_just_past_the_bound() {
    println!("path error just inside and just past 10%");
    let log = |reduced: f64| path_log(&[("hd", (100e-12, reduced), (100e-12, 100e-12))]);
    let inside = compare_path_log(&log(109.999e-12)).unwrap();
    let past = compare_path_log(&log(110.001e-12)).unwrap();
    let below = compare_path_log(&log(89.999e-12)).unwrap();
    assert!(worst_path(&inside).unwrap().error_pct < PATH_MAX_PCT);
    assert!(worst_path(&past).unwrap().error_pct > PATH_MAX_PCT);
    assert!(worst_path(&below).unwrap().error_pct > PATH_MAX_PCT);
}

#[test]
fn a_failed_or_garbled_path_log_fails() {
    println!("a path delay with no number, a missing one, garbled lines, no grid, no driver");
    let good = path_log(&[("hd", (200e-12, 203e-12), (400e-12, 388e-12)), ("hdll", (210e-12, 211e-12), (420e-12, 421e-12))]);
    assert!(compare_path_log(&good).is_ok());

    // a measure with no crossing prints its name and no number
    let failed = good.replace("path_hdll_red_fall_p0 = 4.21e-10", "path_hdll_red_fall_p0 = ");
    assert_ne!(failed, good);
    let error = compare_path_log(&failed).unwrap_err().0;
    println!("  {}", error);
    assert!(error.contains("path_hdll_red_fall_p0"), "{}", error);

    // a figure missing, or a whole twin's figures
    let without = |prefix: &str| -> String { good.lines().filter(|l| !l.starts_with(prefix)).map(|l| format!("{}\n", l)).collect() };
    assert!(compare_path_log(&without("path_hd_full_rise")).is_err());
    assert!(compare_path_log(&without("path_hdll_")).is_err());

    // garbled lines
    for (from, to) in [
        ("= 2.03e-10", "= 2.03e-10x"),
        ("= 2.03e-10", "= two hundred"),
        ("path_hd_red_rise_p0", "path_hd_reduced_rise_p0"),
        ("path_hd_red_rise_p0", "path_hd_red_up_p0"),
        ("path_hd_red_rise_p0", "path_hd_red_rise_q0"),
        ("path_hd_red_rise_p0", "path_hd_red_rise_p1"),
        ("path_hd_red_rise_p0", "path_ms_red_rise_p0"),
        ("= 2.03e-10", "= -2.03e-10"),
        ("= 2e-10", "= 0"),
    ] {
        let garbled = good.replace(from, to);
        assert_ne!(garbled, good, "{}", from);
        let error = compare_path_log(&garbled).unwrap_err().0;
        println!("  {} -> {}: {}", from, to, error);
    }

    // grid, drivers, and a log of the other kind
    assert!(compare_path_log(&good.replace("grid_load_p0 = 7e-15\n", "")).is_err());
    assert!(compare_path_log(&without("driver_")).is_err());
    assert!(compare_path_log(&good.replace("driver_hd = 0", "driver_hd = ")).is_err());
    assert!(compare_path_log(&log((200e-12, 201e-12), (20e-12, 21e-12), (75e-12, 78e-12))).is_err());
    assert!(compare_log(&good).is_err());
    assert!(compare_path_log("").is_err());
}

#[test]
fn measure_command_prints_the_worst_path_error() {
    println!("odrin measure --path on a made-up log, then on one with a failed measure");
    let folder = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("measure-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let good = path_log(&[("hd", (200e-12, 203e-12), (400e-12, 388e-12))]);
    let run = |text: &str| {
        let path = folder.join("run.log");
        std::fs::write(&path, text).unwrap();
        std::process::Command::new(env!("CARGO_BIN_EXE_odrin")).args(["measure", "--path"]).arg(&path).output().unwrap()
    };
    let output = run(&good);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout);
    println!("  {}", stdout.trim());
    assert_eq!(stdout.trim(), "path_error_pct = 3.0000");

    let output = run(&good.replace("path_hd_red_fall_p0 = 3.88e-10", "path_hd_red_fall_p0 = "));
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
    println!("  refused: {}", String::from_utf8_lossy(&output.stderr).trim());
}
