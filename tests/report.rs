// odrin report: each column against a hand calculation, the picks and limits, and bad input

mod common;

use std::io::Read;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use odrin::findings::compare::{Figures, Row};
use odrin::findings::report::{self, ElmorePoint, KIT_FLAG_PCT, Limit, LimitRule, SlewPoint};
use odrin::findings::{results, verify};
use odrin::kit::pairs::Pair;
use odrin::kit::{self, Library};
use odrin::kit_tables::{Entry, Kind};
use odrin::reduce::moments;
use odrin::sim::deck::Edge;

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("odrin-report-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn odrin(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_odrin")).args(args).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap()
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn tt() -> kit::Corner {
    kit::corner("tt_025C_1v80").unwrap()
}

fn inv_pair() -> Pair {
    Pair { hd: "sky130_fd_sc_hd__inv_1".into(), hdll: "sky130_fd_sc_hdll__inv_1".into() }
}

/// The number after `NAME :` in a Liberty file's text, from `start` on.
fn liberty_number(path: &Path, after: &str, name: &str) -> f64 {
    let mut text = String::new();
    if path.extension().and_then(|e| e.to_str()) == Some("gz") {
        flate2::read::GzDecoder::new(std::fs::File::open(path).unwrap()).read_to_string(&mut text).unwrap();
    } else {
        text = std::fs::read_to_string(path).unwrap();
    }
    let start = text.find(after).unwrap();
    let at = start + text[start..].find(&format!("{} :", name)).unwrap();
    text[at..].split(':').nth(1).unwrap().split(';').next().unwrap().trim().parse().unwrap()
}

#[test]
fn slew_limits_by_hand_from_the_liberty_text() {
    println!("limits read from the Liberty text: hd's default at tt, hdll's at ss, hd inv_1's Y pin, a given limit, a cell of no library");
    let corner = tt();
    let hd_file = corner.liberty(Library::Hd).to_path_buf();
    let ss = kit::corner("ss_n40C_1v44").unwrap();
    let hdll_file = ss.liberty(Library::Hdll).to_path_buf();

    // a design port takes the driving twin's library default
    let hand = liberty_number(&hd_file, "library (", "default_max_transition") * 1e-9;
    let found = report::limit_for(&LimitRule::Liberty, "sky130_fd_sc_hd__buf_4", &corner, None, "ld0").unwrap();
    println!("  hd at tt: {} ns by hand, {} ns found ({})", hand * 1e9, found.seconds * 1e9, found.source);
    assert!((found.seconds - hand).abs() < 1e-18 && found.source.contains("default_max_transition of sky130_fd_sc_hd"));
    let hand = liberty_number(&hdll_file, "library (", "default_max_transition") * 1e-9;
    let found = report::limit_for(&LimitRule::Liberty, "sky130_fd_sc_hdll__buf_4", &ss, None, "ld0").unwrap();
    println!("  hdll at ss: {} ns by hand, {} ns found", hand * 1e9, found.seconds * 1e9);
    assert!((found.seconds - hand).abs() < 1e-18 && (found.derate - 0.75).abs() < 1e-12);

    // a named receiver's pin, here inv_1's Y, whose limit differs from the default
    let pin_y = {
        let text = std::fs::read_to_string(&hd_file).unwrap();
        let cell = text.find("cell (\"sky130_fd_sc_hd__inv_1\")").unwrap();
        let pin = cell + text[cell..].find("pin (\"Y\")").unwrap();
        let at = pin + text[pin..].find("max_transition :").unwrap();
        text[at..].split(':').nth(1).unwrap().split(';').next().unwrap().trim().parse::<f64>().unwrap() * 1e-9
    };
    let found = report::limit_for(&LimitRule::Liberty, "sky130_fd_sc_hdll__buf_4", &corner, Some("sky130_fd_sc_hd__inv_1"), "Y").unwrap();
    println!("  hd inv_1 Y at tt: {} ns by hand, {} ns found ({})", pin_y * 1e9, found.seconds * 1e9, found.source);
    assert!((found.seconds - pin_y).abs() < 1e-18 && found.source.contains("max_transition of sky130_fd_sc_hd__inv_1 Y"));
    assert_eq!(found.receiving, Library::Hd);

    // an hdll slew into that hd receiver, by hand: 0.4 ns x 0.75 / 1.0
    assert!((report::receiving_slew(0.4e-9, 0.75, &found) - 0.3e-9).abs() < 1e-18);

    // a given limit, a receiver of no library, a pin the receiver lacks
    let given = report::limit_for(&LimitRule::Given(200e-12), "sky130_fd_sc_hd__buf_4", &corner, None, "ld0").unwrap();
    assert_eq!((given.seconds, given.source.as_str()), (200e-12, "--slew-limit"));
    let stranger = report::limit_for(&LimitRule::Liberty, "sky130_fd_sc_hd__buf_4", &corner, Some("nokit_fd_sc_hd__inv_1"), "A").unwrap();
    assert!(stranger.source.contains("neither library"), "{}", stranger.source);
    assert!(report::limit_for(&LimitRule::Liberty, "sky130_fd_sc_hd__buf_4", &corner, Some("sky130_fd_sc_hd__inv_1"), "Q").is_err());
}

fn limit(seconds: f64) -> Limit {
    Limit { seconds, source: "test".into(), receiving: Library::Hd, receiver: "none named".into(), derate: 1.0, time_unit: 1e-9 }
}

fn point(twin: &str, load: &str, slew: f64) -> SlewPoint {
    SlewPoint {
        net: "net_a".into(),
        corner: "tt_025C_1v80".into(),
        twin: twin.into(),
        load: load.into(),
        edge: Edge::Rise,
        transition: 15e-12,
        cload: 1e-15,
        slew,
    }
}

#[test]
fn the_worst_slew_and_the_twin_that_meets_in_either_order() {
    println!("slews of 1.2 and 1.6 ns (hd) and 1.4 and 1.3 ns (hdll) in both orders, against 1.5 ns, and a slew just past it");
    let pairs = [inv_pair()];
    let mut points = vec![
        point("sky130_fd_sc_hd__inv_1", "ld0", 1.2e-9),
        point("sky130_fd_sc_hd__inv_1", "ld0", 1.6e-9),
        point("sky130_fd_sc_hdll__inv_1", "ld0", 1.4e-9),
        point("sky130_fd_sc_hdll__inv_1", "ld0", 1.3e-9),
    ];
    for _ in 0..2 {
        let rows = report::slew_rows(&points, &pairs, |_| Ok(limit(1.5e-9)), |_| Ok(1.0)).unwrap();
        assert_eq!(rows.len(), 1);
        let [hd, hdll] = &rows[0].twins;
        assert!((hd.worst - 1.6e-9).abs() < 1e-18 && (hdll.worst - 1.4e-9).abs() < 1e-18);
        assert!((hd.margin() + 0.1e-9).abs() < 1e-18 && (hdll.margin() - 0.1e-9).abs() < 1e-18);
        assert_eq!(rows[0].verdict(), "hdll only");
        points.reverse();
    }

    // the other twin short, both, neither
    for (hd, hdll, verdict) in [(1.4e-9, 1.6e-9, "hd only"), (1.4e-9, 1.45e-9, "both"), (1.6e-9, 1.7e-9, "neither")] {
        let points = [point("sky130_fd_sc_hd__inv_1", "ld0", hd), point("sky130_fd_sc_hdll__inv_1", "ld0", hdll)];
        let rows = report::slew_rows(&points, &pairs, |_| Ok(limit(1.5e-9)), |_| Ok(1.0)).unwrap();
        assert_eq!(rows[0].verdict(), verdict, "{} and {}", hd, hdll);
    }

    // a slew equal to the limit meets it, one femtosecond more does not
    for (slew, meets) in [(1.5e-9, true), (1.5e-9 + 1e-15, false)] {
        let points = [point("sky130_fd_sc_hd__inv_1", "ld0", slew), point("sky130_fd_sc_hdll__inv_1", "ld0", 1.0e-9)];
        let rows = report::slew_rows(&points, &pairs, |_| Ok(limit(1.5e-9)), |_| Ok(1.0)).unwrap();
        assert_eq!(rows[0].twins[0].meets(), meets, "{}", slew);
    }

    // an hdll slew is judged in the receiving library's definition
    let points = [point("sky130_fd_sc_hd__inv_1", "ld0", 1.0e-9), point("sky130_fd_sc_hdll__inv_1", "ld0", 1.9e-9)];
    let rows = report::slew_rows(&points, &pairs, |_| Ok(limit(1.5e-9)), |p| Ok(if p.twin.contains("hdll") { 0.75 } else { 1.0 })).unwrap();
    assert!((rows[0].twins[1].worst - 1.425e-9).abs() < 1e-18 && rows[0].twins[1].meets());

    // a pin with one twin only fails
    assert!(report::slew_rows(&points[..1], &pairs, |_| Ok(limit(1.5e-9)), |_| Ok(1.0)).is_err());
}

fn row(twin: &str, cload: f64, wire: f64) -> Row {
    let figures = Figures { stage: 100e-12, wire, slew: 50e-12 };
    Row {
        net: "net_a".into(),
        corner: "tt_025C_1v80".into(),
        twin: twin.into(),
        load: "ld0".into(),
        edge: Edge::Fall,
        point: 0,
        transition: 15e-12,
        cload,
        time_unit: 1e-9,
        capacitance_unit: 1e-12,
        full: figures,
        reduced: figures,
        sta: vec![figures, figures],
    }
}

#[test]
fn elmore_optimism_of_a_three_node_ladder_by_hand() {
    println!("three sections of 100 ohm and 10 fF with 1 fF at ld0: Elmore 6.3 ps by hand; wire delays just inside and past max(2 ps, 5%)");
    // 100 ohm x (31 + 21 + 11) fF
    let net = common::hand_ladder("net_a");
    let elmore = |row: &Row| -> Result<f64, String> { Ok(moments::elmore(&net, row.cload).map_err(|e| e.to_string())?[0]) };
    assert!((elmore(&row("x", 1e-15, 0.0)).unwrap() - 6.3e-12).abs() < 1e-6 * 6.3e-12);

    // 8.299 ps lies within max(2 ps, 5%) of Elmore, 8.301 ps just past it
    let rows = [row("sky130_fd_sc_hd__inv_1", 1e-15, 8.299e-12), row("sky130_fd_sc_hdll__inv_1", 1e-15, 8.301e-12)];
    let found = report::elmore_rows(&rows, elmore).unwrap();
    assert_eq!((found[0].points, found[0].flagged.len()), (2, 1));
    assert_eq!(found[0].flagged[0].row.twin, "sky130_fd_sc_hdll__inv_1");

    // the 5% side of the bound, on a 100 ps wire delay
    assert!(report::elmore_shortfall(100e-12, 95e-12 + 1e-18).is_none());
    assert!(report::elmore_shortfall(100e-12, 94.99e-12).is_some());
    assert!(report::elmore_shortfall(5e-12, 7e-12).is_none(), "a wire delay below Elmore is never optimistic");

    // the point furthest above Elmore, in both orders
    let mut rows = vec![row("sky130_fd_sc_hd__inv_1", 1e-15, 6.0e-12), row("sky130_fd_sc_hdll__inv_1", 1e-15, 6.5e-12)];
    for _ in 0..2 {
        let found = report::elmore_rows(&rows, elmore).unwrap();
        let closest: &ElmorePoint = &found[0].closest;
        assert_eq!(closest.row.twin, "sky130_fd_sc_hdll__inv_1");
        assert!((closest.shortfall() - 0.2e-12).abs() < 1e-17);
        rows.reverse();
    }
}

fn entry(cell: &str, error_pct: f64, position: (usize, usize)) -> Entry {
    Entry {
        cell: cell.into(),
        pair: "inv_1".into(),
        label: "hd".into(),
        edge: Edge::Rise,
        kind: Kind::Delay,
        position,
        transition: 20e-12,
        load: 1e-15,
        table: 100e-12,
        simulated: 100e-12 * (1.0 + error_pct / 100.0),
        error_pct,
    }
}

#[test]
fn kit_disagreement_just_past_ten_percent_and_the_largest_in_either_order() {
    println!("kit points at 10%, 10.01%, -10.01%, and the largest of -12% and +11% in both orders");
    assert_eq!(KIT_FLAG_PCT, 10.0);
    assert!(!report::kit_disagrees(10.0) && !report::kit_disagrees(-10.0));
    assert!(report::kit_disagrees(10.01) && report::kit_disagrees(-10.01));
    let mut entries = vec![entry("sky130_fd_sc_hd__inv_1", -12.0, (1, 1)), entry("sky130_fd_sc_hd__inv_1", 11.0, (2, 3)), entry("sky130_fd_sc_hd__inv_1", 3.0, (4, 4))];
    for _ in 0..2 {
        let rows = report::kit_rows("tt_025C_1v80", &entries);
        assert_eq!(rows.len(), 1);
        assert_eq!((rows[0].worst.error_pct, rows[0].worst.position), (-12.0, (1, 1)));
        assert_eq!((rows[0].over, rows[0].points), (2, 3));
        assert!((rows[0].median - 3.0).abs() < 1e-12);
        entries.reverse();
    }
}

#[test]
fn model_misses_and_the_largest_ratio_in_either_order() {
    println!("reduced figures 4.99% and 5.01% off a 100 ps stage delay: a ratio just below 1 stays, just past it is a miss");
    let mut hit = row("sky130_fd_sc_hd__inv_1", 1e-15, 10e-12);
    hit.reduced.stage = 104.99e-12;
    let mut missed = row("sky130_fd_sc_hdll__inv_1", 1e-15, 10e-12);
    missed.net = "net_b".into();
    missed.reduced.stage = 105.01e-12;
    let found = report::misses(&[hit.clone(), missed.clone()]);
    assert_eq!(found.len(), 1);
    assert_eq!(found[0].net, "net_b");
    assert!((found[0].worst.ratio - 1.002).abs() < 1e-9 && found[0].worst.figure == "stage");
    for rows in [vec![hit.clone(), missed.clone()], vec![missed.clone(), hit.clone()]] {
        let ratios = report::ratios(&rows);
        assert_eq!(ratios.len(), 6);
        assert_eq!(report::largest_ratio(&ratios).unwrap().row.net, "net_b");
    }
}

/// A Markdown table of a findings section, as verify reads it.
fn table_rows(text: &str, heading: &str, first: &str) -> Vec<Vec<String>> {
    let start = text.find(heading).unwrap();
    let section = &text[start..];
    let end = section[3..].find("\n## ").map(|e| e + 3).unwrap_or(section.len());
    let mut rows = Vec::new();
    let mut inside = false;
    for line in section[..end].lines() {
        match verify::cells(line) {
            Some(cells) if cells[0] == first => inside = true,
            Some(cells) if inside && !cells[0].starts_with("---") => rows.push(cells),
            Some(_) => {}
            None => inside = false,
        }
    }
    rows
}

#[test]
fn a_small_report_agrees_with_its_own_results_and_a_fresh_simulation() {
    println!("odrin report: inv_1 twins on net_ladder3 at tt, kit tables at index (1, 1), then --verify");
    let folder = scratch("small");
    let output = folder.join("findings.md");
    let run = odrin(&[
        "report",
        "--cells",
        "tests/cases/cells_inv.txt",
        "--nets",
        "tests/cases/net_ladder3.spef",
        "--corner",
        "tt_025C_1v80",
        "--kit-points",
        "1",
        "--jobs",
        "3",
        "-o",
        output.to_str().unwrap(),
    ]);
    let printed = text(&run);
    println!("{}", printed.lines().rev().take(4).collect::<Vec<_>>().join("\n"));
    assert!(run.status.success(), "{}", printed);
    assert!(printed.contains("--jobs 3: the report has 2 ngspice sessions, so 2 run at once"), "one past the sessions is capped: {}", printed);
    assert!(printed.contains("[1/2]") && printed.contains("[2/2]"), "a progress line for every session");
    let findings = std::fs::read_to_string(&output).unwrap();
    let results = folder.join("findings");
    let rows = results::read_compare(&results.join("compare_inv_1.csv")).unwrap();
    assert_eq!(rows.len(), 2 * 2 * 12);
    assert!(results.join("model_error_inv_1.svg").is_file() && results.join("kit_tables.tt_025C_1v80.csv").is_file());

    // slew margin: the limit by hand (1.5 ns) less the largest measured slew of each twin
    let slew = table_rows(&findings, report::SLEW_HEADING, "Net");
    assert_eq!(slew.len(), 1);
    for (twin, column) in [("sky130_fd_sc_hd__inv_1", 7), ("sky130_fd_sc_hdll__inv_1", 10)] {
        let largest = rows.iter().filter(|r| r.twin == twin).map(|r| r.full.slew).fold(0.0, f64::max);
        let margin: f64 = slew[0][column].parse().unwrap();
        println!("  {}: margin {} ns, by hand 1.5 - {:.4} ns", twin, margin, largest * 1e9);
        assert!((margin - (1.5 - largest * 1e9)).abs() < 0.6e-4);
    }

    // sta departure: the largest of the table's own departures, with its sign
    let sta = table_rows(&findings, "## sta against ngspice", "Pair");
    assert_eq!(sta.len(), 2);
    for (calculator, line) in ["dmp_ceff_elmore", "arnoldi"].iter().zip(&sta) {
        let index = if *calculator == "dmp_ceff_elmore" { 0 } else { 1 };
        let hd = rows
            .iter()
            .filter(|r| r.twin.contains("_hd__"))
            .map(|r| (r.sta[index].stage - r.full.stage) / r.full.stage)
            .fold(0.0f64, |a, b| if b.abs() > a.abs() { b } else { a });
        println!("  {} hd stage: findings {}, from the CSV {:+.1}%", calculator, line[3], 100.0 * hd);
        assert_eq!(line[3], format!("{:+.1}%", 100.0 * hd));
    }

    // Elmore: every point counted once, and the ladder's Elmore at 33 fF in its table
    let elmore = table_rows(&findings, "## Where Elmore is optimistic", "Net");
    assert_eq!(elmore[0][2], "48");

    // the fresh simulation of the row where the twins differ most
    let checked = odrin(&["report", "--verify", output.to_str().unwrap()]);
    let said = text(&checked);
    println!("  {}", said.lines().last().unwrap_or(""));
    assert!(checked.status.success() && said.contains("verified"), "{}", said);

    // the findings with the hd and hdll columns swapped, as the column_swap fault writes them, are refused
    let swapped = folder.join("swapped.md");
    let line = findings.lines().find(|l| l.starts_with("| `net_ladder3` | tt_025C_1v80 | inv_1 | `ld0` |")).unwrap();
    let cells: Vec<&str> = line.split(" | ").collect();
    let mut changed: Vec<&str> = cells.clone();
    for (hd, hdll) in [(5, 8), (6, 9), (7, 10)] {
        changed.swap(hd, hdll);
    }
    std::fs::write(&swapped, findings.replace(line, &changed.join(" | "))).unwrap();
    let refused = odrin(&["report", "--verify", swapped.to_str().unwrap()]);
    let said = text(&refused);
    println!("  swapped: {}", said.trim());
    assert!(!refused.status.success() && said.contains("disagrees with a fresh simulation") && said.contains("other way round"), "{}", said);

    // an edited margin, a doubled row and an edited summary are refused before any simulation
    let slew_line = line.to_string();
    let margin = cells[6].to_string();
    let summary_line = findings.lines().find(|l| l.starts_with("| `net_ladder3` | tt_025C_1v80 |") && !l.contains("`ld0`")).unwrap().to_string();
    let moved = summary_line.replacen("| inv_1 |  |", "|  | inv_1 |", 1);
    assert_ne!(moved, summary_line, "the summary puts inv_1 among the pairs whose twins both meet the limit");
    for (what, edited) in [
        ("margin", findings.replace(&slew_line, &slew_line.replacen(&margin, "+0.1234", 1))),
        ("doubled row", findings.replace(&slew_line, &format!("{}\n{}", slew_line, slew_line))),
        ("summary", findings.replace(&summary_line, &moved)),
    ] {
        let path = folder.join("edited.md");
        std::fs::write(&path, edited).unwrap();
        let refused = odrin(&["report", "--verify", path.to_str().unwrap()]);
        let said = text(&refused);
        println!("  {}: {}", what, said.trim());
        assert!(!refused.status.success() && said.contains("disagreements within the findings"), "{}: {}", what, said);
        assert!(!said.contains("ngspice session"), "{}: refused before any simulation", what);
    }

    // a second run replaces the first whole, from the cache and with far more workers asked for than sessions, and a folder with a stranger's file is left alone
    let again = odrin(&["report", "--cells", "tests/cases/cells_inv.txt", "--nets", "tests/cases/net_ladder3.spef", "--corner", "tt_025C_1v80", "--kit-points", "1", "--jobs", "100000", "-o", output.to_str().unwrap()]);
    assert!(again.status.success() && text(&again).contains("2 sessions at once"), "{}", text(&again));
    std::fs::write(results.join("notes.txt"), "mine").unwrap();
    let kept = odrin(&["report", "--cells", "tests/cases/cells_inv.txt", "--nets", "tests/cases/net_ladder3.spef", "--corner", "tt_025C_1v80", "-o", output.to_str().unwrap()]);
    assert!(!kept.status.success() && text(&kept).contains("notes.txt"), "{}", text(&kept));
    assert!(results.join("notes.txt").is_file());
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn bad_input_fails_before_any_run_and_writes_nothing() {
    println!("an empty net folder, a garbled SPEF, a file of many nets, -o a folder, -o not .md, bad numbers, and verify of nothing");
    let folder = scratch("bad");
    let empty = folder.join("empty");
    std::fs::create_dir_all(&empty).unwrap();
    let no_driver = folder.join("no_driver.spef");
    let ladder = std::fs::read_to_string("tests/cases/net_ladder3.spef").unwrap();
    std::fs::write(&no_driver, ladder.replace("*P drv I", "*P drv O")).unwrap();
    let nets = folder.join("nets");
    std::fs::create_dir_all(&nets).unwrap();
    std::fs::write(nets.join("a_ladder.spef"), &ladder).unwrap();
    let island = ladder.replace("3 net_ladder3:2 ld0 44.05122440255877", "3 net_ladder3:2 net_ladder3:3 44.05").replace("3 ld0 6.10", "3 net_ladder3:3 6.10");
    assert_ne!(island, ladder);
    std::fs::write(nets.join("z_island.spef"), island.replace("net_ladder3", "net_island")).unwrap();
    let output = folder.join("findings.md");
    let out = output.to_str().unwrap();
    let dot_md = folder.join(".md");
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", no_driver.to_str().unwrap(), "-o", out], "odrin compare takes --ports"),
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", "tests/cases/net_ladder3.spef", "-o", dot_md.to_str().unwrap()], "a name before .md"),
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", empty.to_str().unwrap(), "-o", out], "holds no .spef file"),
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", "tests/cases/spef/truncated.spef", "-o", out], "truncated.spef"),
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", "tests/fixtures/gcd/6_final.spef", "-o", out], "one net a file"),
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", "tests/cases/no_such_folder", "-o", out], "no such folder or file"),
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", nets.to_str().unwrap(), "-o", out], "z_island.spef: net net_island: node ld0 has no resistive path"),
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", "tests/cases/net_ladder3.spef", "-o", folder.to_str().unwrap()], "that is a folder"),
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", "tests/cases/net_ladder3.spef", "-o", "build/findings.txt"], "ends in .md"),
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", "tests/cases/net_ladder3.spef", "--slew-limit=-5", "-o", out], "--slew-limit"),
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", "tests/cases/net_ladder3.spef", "--slew-limit", "0", "-o", out], "--slew-limit"),
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", "tests/cases/net_ladder3.spef", "--kit-points", "1,9", "-o", out], "--kit-points"),
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", "tests/cases/net_ladder3.spef", "--jobs", "0", "-o", out], "--jobs"),
        (vec!["--cells", "tests/cases/no_cells.txt", "--nets", "tests/cases/net_ladder3.spef", "-o", out], "no_cells.txt"),
        (vec!["--cells", "tests/cases/cells_inv.txt", "--nets", "tests/cases/net_ladder3.spef", "--corner", "nokit_corner", "-o", out], "nokit_corner"),
    ];
    for (args, named) in cases {
        let mut all = vec!["report"];
        all.extend(args);
        let run = odrin(&all);
        let said = text(&run);
        println!("  {}: {}", named, said.trim().lines().last().unwrap_or(""));
        assert!(!run.status.success(), "{:?} passed", all);
        assert!(said.contains(named), "{:?}: {}", all, said);
        assert!(!said.contains("ngspice session"), "{:?}: refused before any run: {}", all, said);
        assert!(!output.exists() && !folder.join("findings").exists());
    }
    let names: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect();
    let mut names = names;
    names.sort();
    assert_eq!(names, ["empty", "nets", "no_driver.spef"], "nothing else is left behind");

    // verify of a missing file and of a file with no slew table
    assert!(!odrin(&["report", "--verify", out]).status.success());
    std::fs::write(&output, "# Findings\n\nnothing here\n").unwrap();
    let run = odrin(&["report", "--verify", out]);
    assert!(!run.status.success() && text(&run).contains("no section"), "{}", text(&run));

    // twins too close to tell apart cannot be verified
    let close = format!(
        "{}\n\n| {} |\n|{}\n| `net_ladder3` | tt_025C_1v80 | inv_1 | `ld0` | none named | 0.1000 | 1.5000 | +1.4000 | 0.1001 | 1.5000 | +1.3999 | both |\n",
        report::SLEW_HEADING,
        report::SLEW_COLUMNS.join(" | "),
        "---|".repeat(report::SLEW_COLUMNS.len())
    );
    std::fs::write(&output, close).unwrap();
    let run = odrin(&["report", "--verify", out]);
    assert!(!run.status.success() && text(&run).contains("could not be seen"), "{}", text(&run));
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn results_that_are_missing_or_garbled_are_refused() {
    println!("a missing compare table and kit table, and garbled lines in each, are refused with file and line");
    let folder = scratch("results");
    assert!(results::read_compare(&folder.join("compare_inv_1.csv")).unwrap_err().contains("compare_inv_1.csv"));
    assert!(results::read_kit(&folder.join("kit_tables.tt_025C_1v80.csv")).unwrap_err().contains("kit_tables"));
    let garbled = folder.join("compare_inv_1.csv");
    let header = odrin::findings::compare::columns().join(",");
    std::fs::write(&garbled, format!("{}\nnet_a,tt_025C_1v80,sky130_fd_sc_hd__inv_1,ld0,rise\n", header)).unwrap();
    let error = results::read_compare(&garbled).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("compare_inv_1.csv:2"), "{}", error);
    let _ = std::fs::remove_dir_all(&folder);
}
