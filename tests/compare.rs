// odrin compare from the command line

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const PAIR: &str = "sky130_fd_sc_hd__inv_1:sky130_fd_sc_hdll__inv_1";

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("odrin-compare-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn odrin(args: &[&str], path: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_odrin"));
    command.args(args).current_dir(env!("CARGO_MANIFEST_DIR"));
    if let Some(path) = path {
        command.env("PATH", path);
    }
    command.output().unwrap()
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

/// Leftovers of a compare next to its output folder.
fn partial_folders(parent: &Path) -> Vec<String> {
    std::fs::read_dir(parent)
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().to_string())
        .filter(|n| n.contains(".partial.") || n.contains(".old."))
        .collect()
}

fn field(header: &[&str], row: &[&str], name: &str) -> f64 {
    let at = header.iter().position(|h| *h == name).unwrap_or_else(|| panic!("no column {}", name));
    row[at].parse().unwrap_or_else(|_| panic!("{} = {:?}", name, row[at]))
}

#[test]
fn both_twins_on_a_ladder_at_one_corner() {
    println!("odrin compare: inv_1 twins on net_ladder3 at tt_025C_1v80, ngspice and sta");
    let parent = scratch("ladder3");
    let folder = parent.join("out");
    let output = odrin(
        &["compare", "--pair", PAIR, "--net", "tests/cases/net_ladder3.spef", "--corner", "tt_025C_1v80", "-o", folder.to_str().unwrap()],
        None,
    );
    let printed = text(&output);
    println!("{}", printed.lines().rev().take(6).collect::<Vec<_>>().join("\n"));
    assert!(output.status.success(), "{}", printed);
    assert!(printed.contains("prima"), "the output must say why prima is not run");

    // every figure of both twins, once
    let table = std::fs::read_to_string(folder.join("compare.csv")).unwrap();
    let lines: Vec<&str> = table.lines().collect();
    let header: Vec<&str> = lines[0].split(',').collect();
    let rows: Vec<Vec<&str>> = lines[1..].iter().map(|l| l.split(',').collect()).collect();
    assert_eq!(rows.len(), 2 * 2 * 12, "two twins, one load pin, two edges, 12 points");
    for row in &rows {
        assert_eq!(row.len(), header.len());
        let twin = row[2];
        assert!(twin == "sky130_fd_sc_hd__inv_1" || twin == "sky130_fd_sc_hdll__inv_1");
        assert_eq!((row[7], row[8]), ("1ns", "1pF"));

        // the senses of the figures
        let (stage, wire) = (field(&header, row, "full_stage"), field(&header, row, "full_wire"));
        assert!(stage > wire && wire > 0.0, "stage {} and wire {}", stage, wire);
        for calculator in ["dmp_ceff_elmore", "arnoldi"] {
            let sta = field(&header, row, &format!("{}_stage", calculator));
            let departure = field(&header, row, &format!("{}_stage_departure_pct", calculator));
            assert!((departure - 100.0 * (sta - stage) / stage).abs() < 0.01, "{} departure {}", calculator, departure);
            assert!(departure.abs() < 50.0, "{} departs {}%", calculator, departure);
        }
    }

    // hdll's input transition is the 20 to 80% time divided by 0.75
    let slews = |twin: &str| -> Vec<f64> {
        let mut found: Vec<f64> = rows.iter().filter(|r| r[2] == twin).map(|r| field(&header, r, "input_slew")).collect();
        found.sort_by(f64::total_cmp);
        found.dedup();
        found
    };
    assert_eq!(slews("sky130_fd_sc_hd__inv_1"), vec![0.015, 0.06, 0.25, 0.9]);
    assert_eq!(slews("sky130_fd_sc_hdll__inv_1"), vec![0.02, 0.08, 0.333333, 1.2]);

    // the files for sta of each twin, hdll's transition derated there too
    for (twin, transition) in [("hd", "0.015"), ("hdll", "0.02")] {
        let place = folder.join("sta/net_ladder3").join(format!("{}_tt_025C_1v80", twin));
        for file in ["run.tcl", "top.v", "net.spef", "point0.sdc", "point11.sdc"] {
            assert!(place.join(file).is_file(), "{}/{}", place.display(), file);
        }
        let sdc = std::fs::read_to_string(place.join("point0.sdc")).unwrap();
        assert!(sdc.contains(&format!("set_input_transition {} [get_ports A]", transition)), "{}", sdc);
    }

    // each twin's rows hold that twin's own sta figures
    let corner = odrin::kit::corner("tt_025C_1v80").unwrap();
    let net = odrin::net::spef::read(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/net_ladder3.spef"))).unwrap().nets[0]
        .to_net(None)
        .unwrap();
    let points = [(15e-12, 1e-15)];
    for (cell, transition) in [("sky130_fd_sc_hd__inv_1", 0.015), ("sky130_fd_sc_hdll__inv_1", 0.02)] {
        let twin = odrin::findings::compare::twin(cell, &corner).unwrap();
        let timed = odrin::findings::compare::time(&twin, &net, &points, &parent.join(format!("alone_{}", cell))).unwrap();
        for edge in [odrin::sim::deck::Edge::Rise, odrin::sim::deck::Edge::Fall] {
            let alone = timed.iter().find(|t| t.calculator == "dmp_ceff_elmore" && t.edge == edge).unwrap();
            let row = rows
                .iter()
                .find(|r| {
                    r[2] == cell && r[4] == edge.name() && field(&header, r, "input_slew") == transition && field(&header, r, "load") == 0.001
                })
                .unwrap();
            let in_row = field(&header, row, "dmp_ceff_elmore_stage");
            println!("  {} {}: sta alone {:.4} ps, in the row {:.4} ps", cell, edge.name(), alone.arrival * 1e12, in_row * 1e3);
            assert!((alone.arrival * 1e9 - in_row).abs() < 1e-6, "{} {}: {} against {}", cell, edge.name(), alone.arrival * 1e9, in_row);
        }
    }
    assert!(partial_folders(&parent).is_empty());
    let _ = std::fs::remove_dir_all(&parent);
}

#[test]
fn a_failed_compare_writes_nothing() {
    println!("garbled net, unknown corner, --ports with two nets, and sta missing: no output folder");
    let parent = scratch("failed");
    let folder = parent.join("out");
    let out = folder.to_str().unwrap();
    let garbled = parent.join("garbled.spef");
    std::fs::write(&garbled, "*SPEF \"IEEE 1481-1998\"\n*D_NET x 1\n*CONN\n*P drv I\n*CAP\n1 x:1 one\n").unwrap();
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (vec!["compare", "--pair", PAIR, "--net", garbled.to_str().unwrap(), "-o", out], "garbled.spef"),
        (vec!["compare", "--pair", PAIR, "--net", "tests/cases/net_ladder3.spef", "--corner", "nokit_025C_1v80", "-o", out], "nokit_025C_1v80"),
        (
            vec!["compare", "--pair", PAIR, "--net", "tests/cases/net_ladder3.spef", "--net", "tests/cases/net_tree2.spef", "--ports", "drv,ld0", "-o", out],
            "--ports",
        ),
        (vec!["compare", "--pair", "sky130_fd_sc_hd__inv_1", "--net", "tests/cases/net_ladder3.spef", "-o", out], "HD_CELL:HDLL_CELL"),
        (
            vec!["compare", "--pair", PAIR, "--net", "tests/cases/net_ladder3.spef", "--net", "tests/cases/net_tree2.spef", "--net-name", "net_tree2", "-o", out],
            "--net-name",
        ),
        (vec!["compare", "--pair", PAIR, "--net", "tests/fixtures/gcd/6_final.spef", "-o", out], "--net-name must name one"),
        (vec!["compare", "--pair", PAIR, "--net", "tests/cases/net_ladder3.spef", "--corner", "tt_025C_1v80,tt_025C_1v80", "-o", out], "named twice"),
        (vec!["compare", "--pair", PAIR, "--net", "tests/cases/net_ladder3.spef", "--q", "9", "-o", out], "--q 9"),
    ];
    for (args, named) in cases {
        let output = odrin(&args, None);
        let printed = text(&output);
        println!("  refused: {}", printed.trim());
        assert!(!output.status.success());
        assert!(printed.contains(named), "the message must name {}", named);
        assert!(!folder.exists());
    }

    // nets that crashed sta: a resistor of 1e300 ohm (signal 6), a load with no path to the driver (signal 11)
    let ladder = std::fs::read_to_string("tests/cases/net_ladder3.spef").unwrap();
    let huge = parent.join("huge.spef");
    std::fs::write(&huge, ladder.replace("48.2320543455447", "1e300")).unwrap();
    let island = parent.join("island.spef");
    std::fs::write(&island, ladder.replace("3 net_ladder3:2 ld0 44.05122440255877", "3 net_ladder3:2 net_ladder3:3 44.05").replace("3 ld0 6.10", "3 net_ladder3:3 6.10")).unwrap();
    for (net, named) in [(&huge, "huge.spef:30: resistance '1e300'"), (&island, "island.spef: net net_ladder3: node ld0 has no resistive path")] {
        let output = odrin(&["compare", "--sta-only", "--pair", PAIR, "--net", net.to_str().unwrap(), "--corner", "tt_025C_1v80", "-o", out], None);
        let printed = text(&output);
        println!("  refused: {}", printed.trim());
        assert!(!output.status.success());
        assert!(printed.contains(named), "the message must name {}", named);
        assert!(!folder.exists());
    }

    // a file in the way of the output folder
    std::fs::write(&folder, "kept").unwrap();
    let output = odrin(&["compare", "--sta-only", "--pair", PAIR, "--net", "tests/cases/net_ladder3.spef", "--corner", "tt_025C_1v80", "-o", out], None);
    println!("  refused: {}", text(&output).trim());
    assert!(!output.status.success());
    assert_eq!(std::fs::read_to_string(&folder).unwrap(), "kept");
    std::fs::remove_file(&folder).unwrap();

    // a folder that holds something odrin did not write
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("notes.txt"), "kept").unwrap();
    let output = odrin(&["compare", "--sta-only", "--pair", PAIR, "--net", "tests/cases/net_ladder3.spef", "--corner", "tt_025C_1v80", "-o", out], None);
    let printed = text(&output);
    println!("  refused: {}", printed.trim());
    assert!(!output.status.success());
    assert!(printed.contains("notes.txt"));
    assert_eq!(std::fs::read_to_string(folder.join("notes.txt")).unwrap(), "kept");
    std::fs::remove_dir_all(&folder).unwrap();

    // a PATH that holds ngspice but no sta
    let tools = parent.join("bin");
    std::fs::create_dir_all(&tools).unwrap();
    let ngspice = String::from_utf8(Command::new("sh").args(["-c", "command -v ngspice"]).output().unwrap().stdout).unwrap();
    std::os::unix::fs::symlink(ngspice.trim(), tools.join("ngspice")).unwrap();
    let output = odrin(
        &["compare", "--sta-only", "--pair", PAIR, "--net", "tests/cases/net_ladder3.spef", "--corner", "tt_025C_1v80", "-o", out],
        Some(tools.to_str().unwrap()),
    );
    let printed = text(&output);
    println!("  without sta: {}", printed.lines().last().unwrap_or(""));
    assert!(!output.status.success());
    assert!(printed.contains("sta"));
    assert!(!folder.exists());
    assert!(partial_folders(&parent).is_empty(), "{:?}", partial_folders(&parent));
    let _ = std::fs::remove_dir_all(&parent);
}

#[test]
fn a_second_compare_replaces_the_first() {
    println!("sta only, twice into one folder: the second run's files replace the first's");
    let parent = scratch("replace");
    let folder = parent.join("out");
    let out = folder.to_str().unwrap();
    let run = |net: &str| {
        let output = odrin(&["compare", "--sta-only", "--pair", PAIR, "--net", net, "--corner", "tt_025C_1v80", "-o", out], None);
        assert!(output.status.success(), "{}", text(&output));
    };
    run("tests/cases/net_ladder3.spef");
    assert!(folder.join("sta/net_ladder3").is_dir());
    run("tests/cases/net_tree2.spef");
    assert!(folder.join("sta/net_tree2").is_dir());
    assert!(!folder.join("sta/net_ladder3").exists(), "a file of the first run is left");
    assert!(partial_folders(&parent).is_empty());
    let _ = std::fs::remove_dir_all(&parent);
}

#[test]
fn an_output_path_with_a_space_and_a_dollar() {
    println!("sta only into a folder whose path holds a space and a $");
    let parent = scratch("odd path");
    let folder = parent.join("d$x").join("out");
    let output = odrin(
        &["compare", "--sta-only", "--pair", PAIR, "--net", "tests/cases/net_tree2.spef", "--corner", "tt_025C_1v80", "-o", folder.to_str().unwrap()],
        None,
    );
    println!("  {}", text(&output).lines().last().unwrap_or(""));
    assert!(output.status.success(), "{}", text(&output));
    assert!(folder.join("sta/net_tree2/hdll_tt_025C_1v80/run.tcl").is_file());
    let _ = std::fs::remove_dir_all(&parent);
}

#[test]
fn a_net_name_of_300_characters() {
    println!("odrin compare of net_ladder3 renamed to 300 characters, into the default output folder, with ngspice and sta at tt");
    let folder = scratch("long_name");
    let name = format!("u1/{}", "n".repeat(297));
    let text_of = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/net_ladder3.spef")).unwrap();
    std::fs::write(folder.join("long.spef"), text_of.replace("net_ladder3", &name)).unwrap();

    // run in the scratch folder, where the default output and build/ go
    let run = Command::new(env!("CARGO_BIN_EXE_odrin"))
        .args(["compare", "--pair", PAIR, "--net", "long.spef", "--corner", "tt_025C_1v80"])
        .current_dir(&folder)
        .output()
        .unwrap();
    let said = text(&run);
    println!("  {}", said.trim().lines().last().unwrap_or(""));
    assert!(run.status.success(), "{}", said);
    let cut = odrin::findings::compare::net_folder(&name);
    assert_eq!(cut.len(), odrin::findings::compare::NET_FOLDER_LIMIT);
    let output = folder.join(format!("compare_{}_inv_1", cut));
    assert!(output.join("compare.csv").is_file(), "{}", said);
    assert!(output.join("sta").join(&cut).join("hd_tt_025C_1v80/run.tcl").is_file());
    let csv = std::fs::read_to_string(output.join("compare.csv")).unwrap();
    assert!(csv.lines().nth(1).unwrap().starts_with(&format!("{},", name)), "the rows keep the whole name");
    assert!(partial_folders(&folder).is_empty());
    let _ = std::fs::remove_dir_all(&folder);
}
