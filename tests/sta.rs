// Files for sta, its runs and the parse of its reports

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::time::Instant;

use odrin::kit::{self, Corner};
use odrin::net::{Net, spef};
use odrin::sim::deck::Edge;
use odrin::sta::{self, CALCULATORS, Setup, Timed};
use odrin::stage::{self, TableArc};

const TOLERANCE: f64 = 0.005;

fn tt() -> Corner {
    kit::corner("tt_025C_1v80").unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("sta-{}-{}", name, std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn setup(cell: &str, corner: &Corner, net: Option<Net>, points: Vec<(f64, f64)>) -> Setup {
    let (driver, _) = stage::driver(cell, corner).unwrap();
    let liberty = kit::liberty_for(cell, corner).unwrap();
    let header = kit::read_liberty_shared(&liberty).unwrap().header().unwrap();
    Setup { driver, liberty, time_unit: header.time_unit, capacitance_unit: header.capacitive_load_unit, net, points }
}

fn arc_of(setup: &Setup, corner: &Corner) -> TableArc {
    stage::table_arc(&setup.driver.cell, "", corner, setup.driver.pins.clone()).unwrap()
}

/// A table of the arc at a transition (library definition, seconds) and a
/// load (farads), in seconds: 0 and 1 are cell_rise and cell_fall, 2 and 3
/// the transitions.
fn lookup(arc: &TableArc, table: usize, transition: f64, load: f64) -> f64 {
    arc.raw[table].at(transition / arc.time_unit, load / arc.capacitance_unit).unwrap() * arc.time_unit
}

fn table_of(edge: Edge, delay: bool) -> usize {
    match (edge, delay) {
        (Edge::Rise, true) => 0,
        (Edge::Fall, true) => 1,
        (Edge::Rise, false) => 2,
        (Edge::Fall, false) => 3,
    }
}

fn departure(found: f64, wanted: f64) -> f64 {
    (found - wanted).abs() / wanted.abs()
}

/// A point at `at` of the way through interval `interval` of an axis.
fn between(axis: &[f64], interval: usize, at: f64) -> f64 {
    axis[interval] + at * (axis[interval + 1] - axis[interval])
}

fn timed_run(setup: &Setup, folder: &Path) -> Vec<Timed> {
    let files = sta::write(setup, folder).unwrap();
    let started = Instant::now();
    let timed = sta::run(&files, setup).unwrap_or_else(|error| panic!("{}", error));
    println!(
        "  sta ran {} in {:.2} s: {} figures for {} points",
        setup.driver.cell,
        started.elapsed().as_secs_f64(),
        timed.len(),
        setup.points.len()
    );
    timed
}

// Hand check of the arrival

#[test]
fn arrival_into_a_lumped_load_is_the_bilinear_table_lookup() {
    let corner = tt();
    for cell in ["sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hdll__buf_4"] {
        let probe = setup(cell, &corner, None, Vec::new());
        let arc = arc_of(&probe, &corner);
        let (last_transition, last_load) = (arc.transitions.len() - 2, arc.loads.len() - 2);
        let points = vec![
            (between(&arc.transitions, 2, 0.4), between(&arc.loads, 3, 0.3)),
            (between(&arc.transitions, last_transition, 0.6), between(&arc.loads, last_load, 0.7)),
        ];
        println!("{} at {}: derate {}", cell, corner.name, probe.driver.thresholds.slew_derate);
        let setup = Setup { points: points.clone(), ..probe };
        let timed = timed_run(&setup, &scratch(&format!("hand-{}", stage::label(cell).unwrap())));

        for (point, &(transition, load)) in points.iter().enumerate() {
            // check that the point tells the edges and a derate apart
            let rise = lookup(&arc, 0, transition, load);
            let fall = lookup(&arc, 1, transition, load);
            println!(
                "  point {}: {:.2} ps, {:.3} fF: cell_rise {:.2} ps, cell_fall {:.2} ps",
                point,
                transition * 1e12,
                load * 1e15,
                rise * 1e12,
                fall * 1e12
            );
            assert!(departure(rise, fall) > TOLERANCE && departure(fall, rise) > TOLERANCE, "rise and fall too close");
            let derate = setup.driver.thresholds.slew_derate;
            if derate != 1.0 {
                for scaled in [transition * derate, transition / derate] {
                    let moved = lookup(&arc, 0, scaled, load);
                    println!("    cell_rise with the derate applied to the transition: {:.2} ps", moved * 1e12);
                    assert!(departure(moved, rise) > TOLERANCE, "a lost derate would pass");
                }
            }

            // compare every calculator and edge with its own table
            for figure in timed.iter().filter(|t| t.point == point) {
                let wanted = lookup(&arc, table_of(figure.edge, true), transition, load);
                println!(
                    "    {} {}: sta {:.2} ps at the port, {:.2} ps at drv/X, table {:.2} ps",
                    figure.calculator,
                    figure.edge.name(),
                    figure.arrival * 1e12,
                    figure.driver_arrival * 1e12,
                    wanted * 1e12
                );
                assert!(departure(figure.arrival, wanted) <= TOLERANCE, "{:?} against {}", figure, wanted);
                assert!(departure(figure.driver_arrival, wanted) <= TOLERANCE, "{:?} against {}", figure, wanted);
            }
        }
    }
}

// Design review S2

fn report_lines(label: &str, option: &str, from: Option<&str>) -> String {
    let from = from.map(|pin| format!("-from [get_ports {}] ", pin)).unwrap_or_default();
    format!(
        "puts \"{} {}\"\nreport_checks -unconstrained {}{} [get_ports ld0] -format json -fields {{slew cap}}\n",
        sta::MARKER,
        label,
        from,
        option
    )
}

/// Paths to ld0 reported by a script of the test's own in `folder`, by label.
fn worst_paths(setup: &Setup, folder: &Path) -> Vec<(String, Option<sta::TimedPath>)> {
    let mut script = format!(
        "read_liberty {{{}}}\nread_verilog {}\nlink_design {}\nread_sdc {}\n",
        setup.liberty.canonicalize().unwrap().display(),
        sta::VERILOG,
        sta::DESIGN,
        sta::sdc_name(0)
    );
    for option in ["-to", "-rise_to", "-fall_to"] {
        script.push_str(&report_lines(option, option, None));
    }
    for (pin, _) in &setup.driver.side {
        script.push_str(&report_lines(&format!("from-{}", pin), "-to", Some(pin)));
    }
    fs::write(folder.join("worst.tcl"), script).unwrap();
    let output = sta::run_script(folder, &folder.join("worst.tcl"), None).unwrap_or_else(|error| panic!("{}", error));

    let mut found = Vec::new();
    for section in output.split(&format!("{} ", sta::MARKER)).skip(1) {
        let (label, body) = section.split_once('\n').unwrap();
        found.push((label.to_string(), sta::read_report(body).unwrap()));
    }
    found
}

fn path<'a>(paths: &'a [(String, Option<sta::TimedPath>)], label: &str) -> Option<&'a sta::TimedPath> {
    paths.iter().find(|(name, _)| name == label).and_then(|(_, path)| path.as_ref())
}

fn start(paths: &[(String, Option<sta::TimedPath>)], label: &str) -> String {
    path(paths, label).map(|p| p.startpoint.clone()).unwrap_or_else(|| "no path".to_string())
}

/// The checks of the simulated arc on the files in `folder`: the worst path
/// at either edge starts at the simulated input, no path starts at a side
/// input, and the arrival and slew at the output are the arc's table values.
/// Returns the checks that failed.
fn judge(setup: &Setup, arc: &TableArc, folder: &Path, variant: &str) -> Vec<String> {
    let paths = worst_paths(setup, folder);
    let (transition, _) = setup.points[0];
    let mut failed = Vec::new();
    for option in ["-to", "-rise_to", "-fall_to"] {
        let from = start(&paths, option);
        println!("  {}, worst {}: from {}", variant, option, from);
        if from != setup.driver.input {
            failed.push(format!("worst {} from {}", option, from));
        }
    }
    for (pin, _) in &setup.driver.side {
        let label = format!("from-{}", pin);
        println!("  {}, from {}: {}", variant, pin, start(&paths, &label));
        if path(&paths, &label).is_some() {
            failed.push(format!("a path from {}", pin));
        }
    }
    for (option, edge) in [("-rise_to", Edge::Rise), ("-fall_to", Edge::Fall)] {
        let Some(found) = path(&paths, option) else { continue };
        let at_driver = found.point(&sta::driver_pin(setup)).unwrap();
        let load = at_driver.capacitance.unwrap();
        let slew = found.points.last().unwrap().slew;
        let arrival = found.points.last().unwrap().arrival;
        let delay = lookup(arc, table_of(edge, true), transition, load);
        println!("  {}, {} arrival {:.2} ps, table {:.2} ps", variant, edge.name(), arrival * 1e12, delay * 1e12);
        if departure(arrival, delay) > TOLERANCE {
            failed.push(format!("{} arrival {:.2} ps against {:.2} ps", edge.name(), arrival * 1e12, delay * 1e12));
        }
        let wanted = lookup(arc, table_of(edge, false), transition, load);
        println!(
            "  {}, {} slew {:.2} ps with {:.3} fF at the pin, table {:.2} ps",
            variant,
            edge.name(),
            slew * 1e12,
            load * 1e15,
            wanted * 1e12
        );
        if departure(slew, wanted) > TOLERANCE {
            failed.push(format!("{} slew {:.2} ps against {:.2} ps", edge.name(), slew * 1e12, wanted * 1e12));
        }
    }
    failed
}

/// A copy of the Verilog and the SDC without the lines that start with any of `dropped`.
fn copy_without(from: &Path, name: &str, dropped: &[&str]) -> PathBuf {
    let folder = scratch(name);
    fs::copy(from.join(sta::VERILOG), folder.join(sta::VERILOG)).unwrap();
    let text = fs::read_to_string(from.join(sta::sdc_name(0))).unwrap();
    let mut kept = Vec::new();
    let mut inside = false;
    for line in text.lines() {
        inside |= line.starts_with("foreach edge") && dropped.contains(&"set_disable_timing");
        if !inside && !dropped.iter().any(|start| line.starts_with(start)) {
            kept.push(line);
        }
        inside &= line != "}";
    }
    assert!(kept.len() < text.lines().count());
    fs::write(folder.join(sta::sdc_name(0)), kept.join("\n") + "\n").unwrap();
    folder
}

#[test]
fn held_side_inputs_leave_sta_the_simulated_arc() {
    let corner = tt();
    let mut merged = Vec::new();
    for library in ["sky130_fd_sc_hd__", "sky130_fd_sc_hdll__"] {
        for name in ["mux2_4", "a21oi_2", "ebufn_2"] {
            let cell = format!("{}{}", library, name);
            let setup = setup(&cell, &corner, None, vec![(15e-12, 1e-15)]);
            let arc = arc_of(&setup, &corner);
            println!("{}: input {}, side inputs {:?}, 15 ps and 1 fF", cell, setup.driver.input, setup.driver.side);

            // judge the files as written
            let held = scratch(&format!("held-{}", cell));
            sta::write(&setup, &held).unwrap();
            let failed = judge(&setup, &arc, &held, "held");
            assert!(failed.is_empty(), "{}: {:?}", cell, failed);

            // drop the disable lines
            let cased = copy_without(&held, &format!("cased-{}", cell), &["set_disable_timing"]);
            let failed = judge(&setup, &arc, &cased, "case analysis only");
            println!("  case analysis only fails {:?}", failed);
            if !failed.is_empty() {
                merged.push(cell.clone());
            }

            // drop the case analysis too
            let free = copy_without(&held, &format!("free-{}", cell), &["set_case_analysis", "set_disable_timing"]);
            let failed = judge(&setup, &arc, &free, "unheld");
            println!("  unheld fails {:?}", failed);
            assert!(!failed.is_empty(), "{}: the checks pass with the side inputs free", cell);
            if name == "mux2_4" {
                assert!(failed.contains(&"worst -to from S".to_string()), "{:?}", failed);
            }
            if name == "a21oi_2" {
                assert!(failed.contains(&"worst -to from A2".to_string()), "{:?}", failed);
            }
        }
    }
    println!("the slew of the simulated arc needs the disable lines for {:?}", merged);
    assert_eq!(merged.len(), 6);
}

// Parse

fn buf_setup(points: usize) -> Setup {
    let all = [(60e-12, 7e-15), (250e-12, 33e-15)];
    setup("sky130_fd_sc_hd__buf_4", &tt(), None, all[..points].to_vec())
}

/// A real output of the run script for the hd buf_4 at tt with one point.
fn real_output(folder: &Path) -> (Setup, String) {
    let setup = buf_setup(1);
    let files = sta::write(&setup, folder).unwrap();
    let output = sta::run_script(&files.folder, &files.script, None).unwrap();
    assert_eq!(sta::parse(&output, &setup, 1).unwrap().len(), 4);
    (setup, output)
}

fn refused(output: &str, setup: &Setup, what: &str) -> String {
    let error = sta::parse(output, setup, 1).expect_err(what);
    println!("  {}: {}", what, error);
    error
}

#[test]
fn committed_broken_reports_are_refused() {
    let setup = buf_setup(1);
    for (name, named) in [("garbled.txt", "after line 1 "), ("truncated.txt", "after line 99 ")] {
        let text = fs::read_to_string(Path::new("tests/cases/sta").join(name)).unwrap();
        let error = refused(&text, &setup, name);
        assert!(error.contains(named), "{}", error);
    }
}

#[test]
fn a_broken_report_of_a_real_run_is_refused() {
    let (setup, output) = real_output(&scratch("parse"));
    let lines: Vec<&str> = output.lines().collect();
    let markers: Vec<usize> =
        lines.iter().enumerate().filter(|(_, l)| l.starts_with(sta::MARKER)).map(|(i, _)| i).collect();
    assert_eq!(markers.len(), 4);
    println!("a real output of {} lines, cut and changed", lines.len());

    // leave a figure out, or give it twice
    let without = [&lines[..markers[2]], &lines[markers[3]..]].concat().join("\n");
    assert!(refused(&without, &setup, "one figure left out").contains("1 of 4 figures are missing"));
    let twice = [&lines[..], &lines[markers[3]..]].concat().join("\n");
    assert!(refused(&twice, &setup, "one figure twice").contains("second time"));

    // end on a bare marker, or give an empty path list
    let bare = [&lines[..markers[3] + 1]].concat().join("\n");
    assert!(refused(&bare, &setup, "a bare marker").contains("has no report"));
    let empty = [&lines[..markers[3] + 1], &["{\"checks\": [", "]", "}"]].concat().join("\n");
    assert!(refused(&empty, &setup, "no path").contains("no path"));

    // move the path's start, its end or its driver pin
    let other = output.replacen("\"startpoint\": \"A\"", "\"startpoint\": \"B\"", 1);
    assert!(refused(&other, &setup, "another startpoint").contains("not at the simulated input A"));
    let elsewhere = output.replacen("\"endpoint\": \"ld0\"", "\"endpoint\": \"ld1\"", 1);
    assert!(refused(&elsewhere, &setup, "another endpoint").contains("not at ld0"));
    let no_driver = output.replace("drv/X", "drv/Y");
    assert!(refused(&no_driver, &setup, "no driver pin").contains("has no drv/X"));

    // spell a figure in words, or put text ahead of the first marker
    let text_slew = output.replacen("\"slew\": 6.000e-11", "\"slew\": \"fast\"", 1);
    assert!(refused(&text_slew, &setup, "a slew in words").contains("no slew at A"));
    let ahead = format!("Startup note\n{}", output);
    assert!(refused(&ahead, &setup, "text ahead").contains("before the first marker"));

    // read the unchanged output
    let timed = sta::parse(&output, &setup, 1).unwrap();
    assert_eq!(
        timed.iter().map(|t| t.calculator.as_str()).collect::<Vec<_>>(),
        [CALCULATORS[0], CALCULATORS[0], CALCULATORS[1], CALCULATORS[1]]
    );
    assert_eq!(timed.iter().map(|t| t.edge).collect::<Vec<_>>(), [Edge::Rise, Edge::Fall, Edge::Rise, Edge::Fall]);
}

/// Removes the kept run folder that a failed sta run's message names.
fn remove_kept(error: &str) {
    let log = PathBuf::from(error.rsplit_once("the output in ").expect("the message names the kept output").1);
    assert!(log.with_file_name("kept").is_file(), "{error}");
    fs::remove_dir_all(log.parent().unwrap()).unwrap();
}

/// A folder holding only a stub `sta` with the given shell body.
fn stub(name: &str, body: &str) -> PathBuf {
    let folder = scratch(name);
    let path = folder.join("sta");
    fs::write(&path, format!("#!/bin/sh\n{}\n", body)).unwrap();
    fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
    folder
}

#[test]
fn a_warning_a_crash_and_a_missing_sta_fail() {
    let folder = scratch("runs");
    let setup = buf_setup(1);
    let files = sta::write(&setup, &folder).unwrap();
    let place = folder.display().to_string();

    // quote a complaint of sta itself
    let script = folder.join("warn.tcl");
    fs::write(&script, "read_liberty {nokit.lib}\n").unwrap();
    let error = sta::run_script(&folder, &script, None).unwrap_err();
    println!("  a missing Liberty file: {}", error);
    assert!(error.contains(&place) && error.contains('`'));
    remove_kept(&error);

    // add a warning line to good reports
    let (_, output) = real_output(&scratch("warned"));
    let line = "Warning 166: top.v line 1, missing declaration for port w.";
    let warned = stub("warning", &format!("/bin/cat <<'EOF'\n{}\n{}\nEOF", output.trim_end(), line));
    let error = sta::run_on_path(&files, &setup, Some(warned.as_os_str())).unwrap_err();
    println!("  a warning line: {}", error);
    assert!(error.contains(line) && error.contains(&place));
    remove_kept(&error);
    let lower = stub("error", &format!("/bin/cat <<'EOF'\n{}\nan error was seen\nEOF", output.trim_end()));
    let error = sta::run_on_path(&files, &setup, Some(lower.as_os_str())).unwrap_err();
    assert!(error.contains("an error was seen"));
    remove_kept(&error);

    // crash after good output, or exit with 139
    let crashed = stub("crash", &format!("/bin/cat <<'EOF'\n{}\nEOF\nkill -SEGV $$", output.trim_end()));
    let error = sta::run_on_path(&files, &setup, Some(crashed.as_os_str())).unwrap_err();
    println!("  a crash: {}", error);
    assert!(error.contains("signal 11") && error.contains(&place));
    let log = PathBuf::from(error.rsplit_once("the output in ").expect("the message names the kept output").1);
    let kept = fs::read_to_string(&log).expect("the kept output is there");
    assert!(kept.contains(output.trim_end().lines().last().unwrap()));
    assert!(log.with_file_name(sta::SCRIPT).is_file());
    remove_kept(&error);
    let failed = stub("exit", "exit 139");
    let error = sta::run_on_path(&files, &setup, Some(failed.as_os_str())).unwrap_err();
    println!("  exit status 139: {}", error);
    assert!(error.contains("status 139") && error.contains(&place));
    remove_kept(&error);

    // leave sta off the path, or print nothing
    let empty = scratch("nosta");
    let error = sta::run_on_path(&files, &setup, Some(empty.as_os_str())).unwrap_err();
    println!("  no sta: {}", error);
    assert!(error.contains("no sta on PATH") && error.contains(&place));
    let silent = stub("silent", "exit 0");
    let error = sta::run_on_path(&files, &setup, Some(silent.as_os_str())).unwrap_err();
    println!("  no output: {}", error);
    assert!(error.contains("4 of 4 figures are missing"));

    // give files written for another net
    let other = sta::Files { loads: vec![sta::load_port(0), sta::load_port(1)], ..files.clone() };
    let error = sta::run_on_path(&other, &setup, Some(good_path(&output).as_os_str())).unwrap_err();
    println!("  files for two loads: {}", error);
    assert!(error.contains("2 load ports written for 1 loads"));

    // pass the good output alone, so each case above fails for its own reason
    let good = good_path(&output);
    assert_eq!(sta::run_on_path(&files, &setup, Some(good.as_os_str())).unwrap().len(), 4);
}

/// A folder whose stub `sta` prints `output` and exits cleanly.
fn good_path(output: &str) -> PathBuf {
    stub("good", &format!("/bin/cat <<'EOF'\n{}\nEOF", output.trim_end()))
}

// Nets

fn net_of(file: &str, name: &str, ports: &[&str]) -> Net {
    let file = spef::read(Path::new(file)).unwrap();
    let ports: Vec<String> = ports.iter().map(|s| s.to_string()).collect();
    file.net(name).unwrap().to_net(Some(&ports)).unwrap()
}

fn figure<'a>(timed: &'a [Timed], point: usize, calculator: &str, load: usize, edge: Edge) -> &'a Timed {
    timed.iter().find(|t| t.point == point && t.calculator == calculator && t.load == load && t.edge == edge).unwrap()
}

#[test]
fn a_branched_net_is_read_without_warning_and_keeps_its_load_order() {
    let corner = tt();
    let points = vec![(60e-12, 7e-15), (250e-12, 33e-15)];
    let mut runs = Vec::new();
    for order in [["drv", "ld0", "ld1"], ["drv", "ld1", "ld0"]] {
        let net = net_of("tests/cases/net_branch3.spef", "net_branch3", &order);
        println!("net_branch3 with the loads in the order {:?}, hd buf_4 at {}", &order[1..], corner.name);
        let setup = setup("sky130_fd_sc_hd__buf_4", &corner, Some(net), points.clone());
        let folder = scratch(&format!("branch-{}", order[1]));
        let timed = timed_run(&setup, &folder);
        assert_eq!(timed.len(), 2 * 2 * 2 * 2);
        let written = fs::read_to_string(folder.join(sta::SPEF)).unwrap();
        assert!(written.contains("*I drv:X O\n") && !written.contains("net_branch3"));
        for figure in &timed {
            assert!(figure.driver_arrival < figure.arrival, "{:?}", figure);
        }
        runs.push(timed);
    }

    // compare each load under either port name
    for point in 0..points.len() {
        for calculator in CALCULATORS {
            for edge in [Edge::Rise, Edge::Fall] {
                for load in 0..2 {
                    let first = figure(&runs[0], point, calculator, load, edge);
                    let second = figure(&runs[1], point, calculator, 1 - load, edge);
                    assert_eq!((first.arrival, first.slew), (second.arrival, second.slew));
                }
            }
        }
    }
}

#[test]
fn each_load_port_follows_its_own_branch() {
    let corner = tt();
    let points = vec![(60e-12, 33e-15)];
    for order in [["drv", "ld0", "ld1"], ["drv", "ld1", "ld0"]] {
        let net = net_of("tests/cases/net_tree2.spef", "net_tree2", &order);
        let elmore = odrin::reduce::moments::elmore(&net, points[0].1).unwrap();
        println!("net_tree2 with the loads in the order {:?}, hd buf_4 at {}", &order[1..], corner.name);
        let setup = setup("sky130_fd_sc_hd__buf_4", &corner, Some(net), points.clone());
        let timed = timed_run(&setup, &scratch(&format!("tree-{}", order[1])));
        let wire = |load: usize| {
            let found = figure(&timed, 0, "dmp_ceff_elmore", load, Edge::Rise);
            found.arrival - found.driver_arrival
        };
        for load in 0..2 {
            println!(
                "  {} ({}): wire {:.2} ps, Elmore {:.2} ps",
                sta::load_port(load),
                order[load + 1],
                wire(load) * 1e12,
                elmore[load] * 1e12
            );
        }
        assert!(departure(elmore[0], elmore[1]) > 0.1, "the branches are too much alike");
        assert_eq!(wire(0) > wire(1), elmore[0] > elmore[1]);
    }
}

#[test]
fn one_run_over_the_grid_gives_the_figures_of_one_run_per_point() {
    let corner = tt();
    let net = net_of("tests/cases/net_branch3.spef", "net_branch3", &["drv", "ld0", "ld1"]);
    let points = vec![(60e-12, 7e-15), (250e-12, 33e-15), (900e-12, 7e-15), (15e-12, 1e-15)];
    println!("net_branch3, hd buf_4 at {}: {} points in one run and one at a time", corner.name, points.len());
    let setup = setup("sky130_fd_sc_hd__buf_4", &corner, Some(net), points.clone());
    let together = timed_run(&setup, &scratch("grid"));
    for (point, &grid) in points.iter().enumerate() {
        let alone = Setup { points: vec![grid], ..setup.clone() };
        let timed = timed_run(&alone, &scratch(&format!("grid-{}", point)));
        for single in &timed {
            let same = figure(&together, point, &single.calculator, single.load, single.edge);
            println!(
                "  point {} {} {} {}: {:.2} ps alone, {:.2} ps in the grid",
                point,
                single.calculator,
                sta::load_port(single.load),
                single.edge.name(),
                single.arrival * 1e12,
                same.arrival * 1e12
            );
            assert_eq!(
                (single.driver_arrival, single.arrival, single.slew),
                (same.driver_arrival, same.arrival, same.slew)
            );
        }
    }
}

#[test]
fn every_pair_at_tt_and_buf_4_at_every_corner_read_the_held_out_grid() {
    let file = spef::read(Path::new("tests/cases/net_branch3.spef")).unwrap();
    let net = file.net("net_branch3").unwrap().to_net(None).unwrap();
    let points = odrin::sim::deck::grid_points(&odrin::sim::deck::HELD_OUT_SLEWS, &odrin::sim::deck::HELD_OUT_LOADS);
    let pairs = odrin::kit::pairs::read(Path::new("tests/cases/cells.txt")).unwrap();
    let mut runs = Vec::new();
    for corner in kit::shipped().unwrap() {
        for pair in &pairs {
            if corner.name == "tt_025C_1v80" || pair.name() == "buf_4" {
                runs.extend(pair.cells().map(|cell| (cell.to_string(), corner.clone())));
            }
        }
    }
    for (cell, corner) in runs {
        println!("net_branch3, {} at {}, {} points", cell, corner.name, points.len());
        let setup = setup(&cell, &corner, Some(net.clone()), points.clone());
        let folder = scratch(&format!("grid-{}-{}", cell, corner.name));
        let timed = timed_run(&setup, &folder);
        assert_eq!(timed.len(), points.len() * 2 * 2 * 2);
    }
}

#[test]
fn a_routed_net_keeps_its_pin_names_out_of_the_files() {
    let corner = tt();
    let file = spef::read(Path::new("tests/cases/routed/pins.spef")).unwrap();
    let net = file.nets[0].to_net(None).unwrap();
    let names: Vec<&str> = net.ports.iter().map(|p| p.name.as_str()).collect();
    println!("routed net {} with ports {:?}, hd inv_1 at {}", net.name, names, corner.name);
    let setup = setup("sky130_fd_sc_hd__inv_1", &corner, Some(net.clone()), vec![(60e-12, 7e-15)]);
    let folder = scratch("routed");
    let timed = timed_run(&setup, &folder);
    assert_eq!(timed.len(), 3 * 2 * 2);
    for name in [sta::VERILOG, sta::SPEF] {
        let text = fs::read_to_string(folder.join(name)).unwrap();
        for word in ["u_sram", "col", "d[3]", "_123_", "\\"] {
            assert!(!text.contains(word), "{} holds {}", name, word);
        }
    }
}
