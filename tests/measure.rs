// Error ratios, derated slews and the parse of playback logs

use odrin::sim::deck::{Edge, Figure};
use odrin::sim::measure::{compare_log, error_ratio, histogram, library_transition, printed_values, worst};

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
