// Sign-off bench files

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use crate::kit::pairs::{self, Pair};
use crate::kit::{self, Corner};
use crate::model::red::{self, OrderRequest, RedFile};
use crate::net::{Net, spef};
use crate::playback::{self, RECEIVER};
use crate::sim::deck::Driver;
use crate::files::write_atomic;
use crate::lists::once;

/// A net with playback benches: its name, file and, for a file of many nets,
/// the net's own name in it.
#[derive(Debug, Clone, Copy)]
pub struct Case {
    pub name: &'static str,
    pub file: &'static str,
    pub net: Option<&'static str>,
}

const fn case(name: &'static str, file: &'static str) -> Case {
    Case { name, file, net: None }
}

/// Every net with a playback bench in the full set, unless it stands on the
/// open list as a miss.
pub const CASES: [Case; 12] = [
    case("net_branch3", "tests/cases/net_branch3.spef"),
    case("net_ladder3", "tests/cases/net_ladder3.spef"),
    case("net_ladder10", "tests/cases/net_ladder10.spef"),
    case("net_ladder100", "tests/cases/net_ladder100.spef"),
    case("net_tree2", "tests/cases/net_tree2.spef"),
    case("net_tree3", "tests/cases/net_tree3.spef"),
    // drawn in Magic between kit cells (layout/draw.tcl)
    case("net_m1_100u", "tests/cases/net_m1_100u.spef"),
    case("net_m1_400u", "tests/cases/net_m1_400u.spef"),
    case("net_m2_100u", "tests/cases/net_m2_100u.spef"),
    case("net_m2_400u", "tests/cases/net_m2_400u.spef"),
    case("net_route_branch", "tests/cases/net_route_branch.spef"),
    // the routed net with the most pins, which comes out full order
    Case { name: "net_gcd_net_1", file: "tests/fixtures/gcd/6_final.spef", net: Some("net_1") },
];

/// Nets of the fixed sample that CI signs off whole.
pub const SAMPLE_NETS: [&str; 2] = ["net_branch3", "net_m2_400u"];

/// The open list, whose `miss:` rows take nets out of the full set.
pub const PENDING: &str = "signoff/pending";

/// Two-stage paths of the fixed sample, as net A then net B.
pub const SAMPLE_PATHS: [(&str, &str); 1] = [("net_branch3", "net_tree2")];

/// Every two-stage path with a bench in the full set.
pub const FULL_PATHS: [(&str, &str); 3] = [("net_branch3", "net_tree2"), ("net_tree3", "net_ladder10"), ("net_ladder100", "net_branch3")];

/// Every net that the fixed sample judges, alone or in a path.
pub fn sample_nets() -> Vec<&'static str> {
    once(SAMPLE_NETS.iter().copied().chain(SAMPLE_PATHS.iter().flat_map(|&(first, second)| [first, second])))
}

/// The bound of the path rows: worst path error in percent.
pub const PATH_MAX_PCT: f64 = 10.0;

/// The list of twin pairs.
pub const CELLS: &str = "tests/cases/cells.txt";

/// Index positions of the kit-table bench in the sample set; the full set takes all.
pub const SAMPLE_POSITIONS: &str = "1,3,5,7";

pub const FIT_SLEW: f64 = 20e-12;

const ODRIN: &str = "target/release/odrin";

/// Short name of a pair, from its hd cell (`buf_4`).
pub fn pair_name(hd: &str) -> &str {
    kit::short_name(hd)
}

pub fn net_name(net: &str) -> &str {
    net.strip_prefix("net_").unwrap_or(net)
}

pub fn bench_name(net: &str, hd: &str) -> String {
    format!("pb_{}_{}", net_name(net), pair_name(hd))
}

pub fn path_bench_name(first: &str, second: &str, hd: &str) -> String {
    format!("path_{}_{}_{}", net_name(first), net_name(second), pair_name(hd))
}

pub fn find_case(name: &str) -> Result<&'static Case, String> {
    CASES.iter().find(|c| c.name == name).ok_or_else(|| format!("{} is not a net of the bench cases", name))
}

pub fn read_case(name: &str) -> Result<Net, String> {
    let case = find_case(name)?;
    let file = spef::read(Path::new(case.file)).map_err(|e| e.to_string())?;
    let entry = match case.net {
        Some(net) => file.net(net).ok_or_else(|| format!("{}: no net {}", case.file, net))?,
        None if file.nets.len() == 1 => &file.nets[0],
        None => return Err(format!("{}: {} nets, and the case names none", case.file, file.nets.len())),
    };
    let mut net = entry.to_net(None).map_err(|e| format!("{}: {}", case.file, e))?;
    net.name = case.name.to_string();
    Ok(net)
}

/// Nets that stand on the open list as `miss:NET`.
pub fn missed_nets(pending: &str) -> Vec<String> {
    pending
        .lines()
        .filter_map(|line| line.trim().strip_prefix("miss:"))
        .filter_map(|rest| rest.split_whitespace().next())
        .filter(|name| CASES.iter().any(|c| c.name == *name))
        .map(String::from)
        .collect()
}

/// The nets of the full set: every case but the missed ones. A missed net of
/// the sample is an error, because its miss must fail CI.
pub fn full_nets(pending: &str) -> Result<Vec<&'static str>, String> {
    let missed = missed_nets(pending);
    if let Some(net) = missed.iter().find(|n| sample_nets().contains(&n.as_str())) {
        return Err(format!("{} stands on the open list as a miss, but it is a net of the fixed sample, whose miss must fail CI", net));
    }
    Ok(CASES.iter().map(|c| c.name).filter(|name| !missed.iter().any(|m| m == name)).collect())
}

/// The paths of the full set whose two nets are both in it, so that a missed
/// net takes its paths out too.
pub fn paths_of(full: &[&str]) -> Vec<(&'static str, &'static str)> {
    FULL_PATHS.iter().copied().filter(|(a, b)| full.contains(a) && full.contains(b)).collect()
}

/// A driver whose thresholds must be the same at every shipped corner,
/// because one deck serves all of them.
pub fn driver_at_all(cell: &str, corners: &[Corner]) -> Result<Driver, String> {
    let (first, _) = crate::stage::driver(cell, &corners[0]).map_err(|e| e.to_string())?;
    for corner in &corners[1..] {
        let (other, _) = crate::stage::driver(cell, corner).map_err(|e| e.to_string())?;
        if other.thresholds != first.thresholds || other.inverting != first.inverting {
            return Err(format!("{}: thresholds or sense differ between {} and {}", cell, corners[0].name, corner.name));
        }
    }
    Ok(first)
}

fn rows(text: &mut String, net: &str, hd: &str) {
    let bench = bench_name(net, hd);
    let _ = writeln!(text, "[[bench]]\nname = \"{}\"\ndeck = \"build/benches/{}.sp\"\npost = \"{} measure --signoff\"\n", bench, bench, ODRIN);
    for (figure, about) in [
        ("stage", "stage delay, input pin to load pin"),
        ("wire", "wire delay, driver output pin to load pin"),
        ("slew", "load-pin slew in library units"),
    ] {
        let _ = writeln!(
            text,
            "[[spec]]\nname = \"{}_{}_{}\"\nfigure = \"{}.{}_ratio\"\nmax = 1\nabout = \"{} of {}, reduced model against full net, {} twins: worst error ratio\"\n",
            net_name(net),
            pair_name(hd),
            figure,
            bench,
            figure,
            about,
            net,
            pair_name(hd)
        );
    }
}

fn path_rows(text: &mut String, first: &str, second: &str, hd: &str) {
    let bench = path_bench_name(first, second, hd);
    let _ = writeln!(text, "[[bench]]\nname = \"{}\"\ndeck = \"build/benches/{}.sp\"\npost = \"{} measure --path --signoff\"\n", bench, bench, ODRIN);
    let _ = writeln!(
        text,
        "[[spec]]\nname = \"{bench}\"\nfigure = \"{bench}.path_error_pct\"\nmax = {PATH_MAX_PCT}\nunit = \"%\"\nabout = \"path delay from the driver's input through {first}, the receiver {RECEIVER} and {second} to its first load pin, reduced models against full nets, {} twins: worst error\"\n",
        pair_name(hd)
    );
}

/// The kit-table rows of both bench sets, each with the bound of plain netlists.
pub const KIT_ROWS: [&str; 4] = ["kit_hd_delay", "kit_hd_transition", "kit_hdll_delay", "kit_hdll_transition"];

/// A kit-table row left out at one corner by a `miss:ROW-CORNER` row of the
/// open list, with that row's reason.
#[derive(Debug, Clone, PartialEq)]
pub struct RowMiss {
    pub row: String,
    pub corner: String,
    pub reason: String,
}

impl RowMiss {
    pub fn key(&self) -> String {
        format!("miss:{}-{}", self.row, self.corner)
    }
}

/// The `miss:ROW-CORNER` rows of the open list whose ROW is a kit-table row
/// and whose CORNER is one of the given corners.
pub fn missed_rows(pending: &str, corners: &[&str]) -> Vec<RowMiss> {
    let mut misses = Vec::new();
    for line in pending.lines() {
        let Some(rest) = line.trim().strip_prefix("miss:") else { continue };
        let (item, reason) = rest.split_once(char::is_whitespace).unwrap_or((rest, ""));
        let Some((row, corner)) = kit_row_at(item) else { continue };
        if corners.contains(&corner) {
            misses.push(RowMiss { row: row.to_string(), corner: corner.to_string(), reason: reason.trim().to_string() });
        }
    }
    misses
}

/// The kit-table row and the corner of a `ROW-CORNER` item.
pub fn kit_row_at(item: &str) -> Option<(&'static str, &str)> {
    KIT_ROWS.iter().find_map(|&row| item.strip_prefix(row).and_then(|r| r.strip_prefix('-')).map(|corner| (row, corner)))
}

fn kit_rows(text: &mut String, pairs: &[Pair], positions: &str, corners: &[&str], misses: &[RowMiss]) -> Result<(), String> {
    let cells: Vec<String> = pairs.iter().flat_map(|p| p.cells()).map(|c| format!("\"{}\"", c)).collect();
    let _ = writeln!(
        text,
        "[[bench]]\nname = \"kit_tables\"\ncell = [{}]\ncommand = \"{} kit-tables --signoff --points {}\"\n",
        cells.join(", "),
        ODRIN,
        positions
    );
    for (label, library) in [("hd", "sky130_fd_sc_hd"), ("hdll", "sky130_fd_sc_hdll")] {
        for (kind, about) in [("delay", "cell_rise and cell_fall"), ("transition", "rise_transition and fall_transition")] {
            let name = format!("kit_{label}_{kind}");
            let _ = write!(
                text,
                "[[spec]]\nname = \"{name}\"\nfigure = \"kit_tables.{label}_{kind}_median_pct\"\nmax = 25\nunit = \"%\"\nabout = \"median error of {library}'s {about} against ngspice, plain netlists, index positions {positions}\"\n"
            );

            // corners where the row misses are left out, each with its reason
            let missed: Vec<&RowMiss> = misses.iter().filter(|m| m.row == name).collect();
            if !missed.is_empty() {
                let judged: Vec<String> = corners.iter().filter(|c| !missed.iter().any(|m| m.corner == **c)).map(|c| format!("\"{}\"", c)).collect();
                if judged.is_empty() {
                    return Err(format!("{} stands on {} as a miss at every corner, so it would judge nothing", name, PENDING));
                }
                let reasons: Vec<String> = missed.iter().map(|m| format!("left out at {}, where it stands on {} as {}: {}", m.corner, PENDING, m.key(), m.reason)).collect();
                let _ = write!(text, "corners = [{}]\nreason = \"{}\"\n", judged.join(", "), reasons.join("; ").replace('"', "'"));
            }
            text.push('\n');
        }
    }
    Ok(())
}

/// The kit-table part of a bench file: its index positions, the shipped
/// corners and the rows' misses.
pub struct KitPart<'a> {
    pub positions: &'a str,
    pub corners: &'a [&'a str],
    pub misses: &'a [RowMiss],
}

fn bench_file(set: &str, nets: &[&str], paths: &[(&str, &str)], pairs: &[Pair], kit: &KitPart) -> Result<String, String> {
    let sample = set == "sample";
    let mut text = String::new();
    let names: Vec<&str> = pairs.iter().map(|p| p.name()).collect();
    let routes: Vec<String> = paths.iter().map(|(first, second)| format!("{} then {}", first, second)).collect();
    let _ = writeln!(text, "# Generated by `odrin signoff-benches` (src/benches.rs) from {}; do not edit.", CELLS);
    let groups: Vec<&str> = if sample { vec![crate::xt_benches::SAMPLE_GROUP] } else { crate::xt_benches::GROUPS.iter().map(|g| g.name).collect() };
    let coupled_pairs = if sample { crate::xt_benches::SAMPLE_PAIR.to_string() } else { names.join(", ") };
    let _ = writeln!(
        text,
        "# The {} set: playback of {} and the paths {} with the pairs {}, crosstalk of {} with {}, and the kit tables.",
        set,
        nets.join(", "),
        routes.join(", "),
        names.join(", "),
        groups.join(", "),
        coupled_pairs
    );
    let _ = writeln!(text, "# Decks and models are written to build/benches by the same command.\n");
    let mut cells: Vec<&str> = pairs.iter().flat_map(|p| p.cells()).collect();
    if !paths.is_empty() && !cells.contains(&RECEIVER) {
        cells.push(RECEIVER);
    }
    let cells: Vec<String> = cells.iter().map(|c| format!("\"{}\"", c)).collect();
    let _ = writeln!(text, "[library]\ncells = [{}]\n", cells.join(", "));
    for net in nets {
        for pair in pairs {
            rows(&mut text, net, &pair.hd);
        }
    }
    for (first, second) in paths {
        for pair in pairs {
            path_rows(&mut text, first, second, &pair.hd);
        }
    }
    for group in &groups {
        for pair in pairs.iter().filter(|p| !sample || p.name() == crate::xt_benches::SAMPLE_PAIR) {
            crate::xt_benches::rows(&mut text, group, &pair.hd, sample, ODRIN);
        }
    }
    kit_rows(&mut text, pairs, kit.positions, kit.corners, kit.misses)?;
    Ok(text)
}

/// Reduces every net, writes its model, a playback deck for each pair and
/// a path deck for each path and pair, and the two bench files of the sign-off.
pub fn write_all(folder: &Path) -> Result<(), String> {
    let pairs = pairs::read(Path::new(CELLS)).map_err(|e| e.to_string())?;
    let corners = kit::shipped().map_err(|e| e.to_string())?;
    if corners.is_empty() {
        return Err("the kit ships no corner in both libraries".into());
    }

    // drivers of every pair and the receiver, the same at every corner
    let mut drivers = Vec::new();
    for pair in &pairs {
        drivers.push((pair, driver_at_all(&pair.hd, &corners)?, driver_at_all(&pair.hdll, &corners)?));
    }
    let pending = std::fs::read_to_string(PENDING).map_err(|e| format!("{}: {}", PENDING, e))?;
    let full = full_nets(&pending)?;
    for missed in missed_nets(&pending) {
        crate::say!("{} stands on {} as a miss, so it is left out of the full set", missed, PENDING);
    }
    let corner_names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
    let row_misses = missed_rows(&pending, &corner_names);
    for miss in &row_misses {
        crate::say!("{} stands on {} as a miss at {}, so both sets leave it out there", miss.row, PENDING, miss.corner);
    }
    let receiver = driver_at_all(RECEIVER, &corners)?;

    // every net once, with its model
    let full_paths = paths_of(&full);
    let paths: Vec<(&str, &str)> = once(full_paths.iter().chain(&SAMPLE_PATHS).copied());
    let all = once(full.iter().copied().chain(paths.iter().flat_map(|&(a, b)| [a, b])));
    let mut models = BTreeMap::new();
    for net_name in all {
        let net = read_case(net_name)?;
        let model: RedFile = red::build(&net, find_case(net_name)?.file, OrderRequest::Auto, 0.0, FIT_SLEW)
            .map_err(|e| e.to_string())?;
        model.write(&folder.join(format!("{}.red", net_name))).map_err(|e| e.to_string())?;
        crate::say!("{}: q = {}, order {}{}", net_name, model.q, model.order, if model.full_order { ", full order" } else { "" });
        models.insert(net_name, (net, model));
    }

    // playback decks
    for net_name in &full {
        let (net, model) = &models[net_name];
        for (pair, hd, hdll) in &drivers {
            let mut deck = playback::playback_deck(model, net, vec![hd.clone(), hdll.clone()]).map_err(|e| e.to_string())?;
            deck.settle = playback::settle(&[&pair.hd, &pair.hdll], &corners, net, &deck.points()).map_err(|e| e.to_string())?;
            let path = folder.join(format!("{}.sp", bench_name(net_name, &pair.hd)));
            write_atomic(&path, &deck.render()).map_err(|e| format!("{}: {}", path.display(), e))?;
            crate::say!("  wrote {}", path.display());
        }
    }

    // path decks
    for (first, second) in &paths {
        let (net_a, model_a) = &models[first];
        let (net_b, model_b) = &models[second];
        for (pair, hd, hdll) in &drivers {
            let mut deck = playback::path_deck((model_a, net_a), (model_b, net_b), vec![hd.clone(), hdll.clone()], receiver.clone())
                .map_err(|e| e.to_string())?;
            deck.settle = playback::path_settle(&[&pair.hd, &pair.hdll], RECEIVER, &corners, net_a, net_b, &deck.points()).map_err(|e| e.to_string())?;
            let path = folder.join(format!("{}.sp", path_bench_name(first, second, &pair.hd)));
            write_atomic(&path, &deck.render()).map_err(|e| format!("{}: {}", path.display(), e))?;
            crate::say!("  wrote {}", path.display());
        }
    }

    // crosstalk decks
    crate::xt_benches::write_decks(folder, &drivers, &corners)?;

    for (set, nets, paths, positions) in [
        ("sample", &SAMPLE_NETS[..], &SAMPLE_PATHS[..], SAMPLE_POSITIONS),
        ("full", &full[..], &full_paths[..], "all"),
    ] {
        let path = format!("signoff/benches.{}.toml", set);
        let kit = KitPart { positions, corners: &corner_names, misses: &row_misses };
        write_atomic(Path::new(&path), &bench_file(set, nets, paths, &pairs, &kit)?).map_err(|e| format!("{}: {}", path, e))?;
        crate::say!("wrote {}", path);
    }
    Ok(())
}

/// What a bench file judges: the names of its benches, and each spec row's
/// corners (none: every corner).
#[derive(Debug, Default)]
pub struct Judged {
    pub benches: Vec<String>,
    pub specs: BTreeMap<String, Option<Vec<String>>>,
}

fn quoted(value: &str) -> Option<String> {
    let inner = value.strip_prefix('"')?.strip_suffix('"')?;
    (!inner.contains('"')).then(|| inner.to_string())
}

/// Reads the tables of a bench file as `odrin signoff-benches` writes them:
/// `[[bench]]`, `[[spec]]` and `[library]` with `key = value` lines. A line
/// of any other form, a spec row with no name or a corner list that is not
/// a list of quoted names fails.
pub fn judged(text: &str) -> Result<Judged, String> {
    let mut found = Judged::default();
    let mut table = "";
    let mut spec: Option<(Option<String>, Option<Vec<String>>)> = None;
    let finish = |spec: Option<(Option<String>, Option<Vec<String>>)>, found: &mut Judged, number: usize| -> Result<(), String> {
        if let Some((name, corners)) = spec {
            let name = name.ok_or_else(|| format!("line {}: a spec row ends with no name", number))?;
            if found.specs.insert(name.clone(), corners).is_some() {
                return Err(format!("line {}: spec row {} stands twice", number, name));
            }
        }
        Ok(())
    };
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        if line.starts_with('[') && !line.contains('=') {
            finish(spec.take(), &mut found, number)?;
            table = match line {
                "[[bench]]" => "bench",
                "[[spec]]" => {
                    spec = Some((None, None));
                    "spec"
                }
                "[library]" => "library",
                other => return Err(format!("line {}: unknown table {}", number, other)),
            };
            continue;
        }
        let (key, value) = line.split_once(" = ").ok_or_else(|| format!("line {}: not a key = value line: {}", number, line))?;
        let bad = || format!("line {}: {} is not a quoted name or list of them: {}", number, key, value);
        match (table, key) {
            ("bench", "name") => found.benches.push(quoted(value).ok_or_else(bad)?),
            ("spec", "name") => spec.as_mut().expect("a spec table").0 = Some(quoted(value).ok_or_else(bad)?),
            ("spec", "corners") => {
                let inner = value.strip_prefix('[').and_then(|v| v.strip_suffix(']')).ok_or_else(bad)?;
                let names = inner.split(',').map(|n| quoted(n.trim()).ok_or_else(bad)).collect::<Result<Vec<_>, _>>()?;
                spec.as_mut().expect("a spec table").1 = Some(names);
            }
            ("", _) => return Err(format!("line {}: a key before any table: {}", number, line)),
            _ => {}
        }
    }
    finish(spec, &mut found, text.lines().count())?;
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_missed_net_leaves_the_full_set() {
        println!("miss rows of a net outside the sample, of another part, and of a sample net");
        let pending = "unbuilt:x one\nmiss:net_ladder100 worst wire ratio 1.3 with buf_4 at ff\nmiss:kit_tables-sky130_fd_sc_hdll-ss_n40C_1v44 26.7%\n";
        let full = full_nets(pending).unwrap();
        assert!(!full.contains(&"net_ladder100"));
        assert_eq!(full.len(), CASES.len() - 1);
        assert_eq!(missed_nets(pending), vec!["net_ladder100".to_string()]);

        let error = full_nets("miss:net_branch3 worst stage ratio 1.2\n").unwrap_err();
        assert!(error.contains("fixed sample"), "{}", error);
        assert_eq!(full_nets("").unwrap().len(), CASES.len());
    }

    #[test]
    fn a_missed_net_takes_its_paths_out() {
        println!("full paths with net_ladder100 missed, and with nothing missed");
        let full = full_nets("miss:net_ladder100 worst wire ratio 1.3 with buf_4 at ff\n").unwrap();
        let paths = paths_of(&full);
        assert!(paths.iter().all(|(a, b)| *a != "net_ladder100" && *b != "net_ladder100"));
        assert_eq!(paths.len(), FULL_PATHS.len() - 1);
        assert_eq!(paths_of(&full_nets("").unwrap()).len(), FULL_PATHS.len());
    }

    #[test]
    fn every_sample_net_is_a_case() {
        println!("sample nets, path nets of both sets among the cases, and an unknown case");
        for name in sample_nets().into_iter().chain(FULL_PATHS.iter().flat_map(|&(a, b)| [a, b])) {
            assert!(find_case(name).is_ok(), "{}", name);
        }
        assert!(find_case("net_nowhere").is_err());
    }

    fn pair(name: &str) -> Pair {
        Pair { hd: format!("sky130_fd_sc_hd__{}", name), hdll: format!("sky130_fd_sc_hdll__{}", name) }
    }

    #[test]
    fn path_rows_for_every_path_and_pair() {
        println!("bench file with two paths and two pairs");
        let pairs = [pair("buf_4"), pair("clkbuf_8")];
        let text = bench_file("sample", &["net_branch3"], &[("net_branch3", "net_ladder10"), ("net_ladder10", "net_branch3")], &pairs, &plain()).unwrap();
        for name in ["path_branch3_ladder10_buf_4", "path_branch3_ladder10_clkbuf_8", "path_ladder10_branch3_buf_4", "path_ladder10_branch3_clkbuf_8"] {
            assert!(text.contains(&format!("[[bench]]\nname = \"{}\"\ndeck = \"build/benches/{}.sp\"\npost = \"{} measure --path --signoff\"", name, name, ODRIN)), "{}", name);
            assert!(text.contains(&format!("[[spec]]\nname = \"{}\"\nfigure = \"{}.path_error_pct\"\nmax = 10\nunit = \"%\"\n", name, name)), "{}", name);
        }
        assert_eq!(text.matches("path_error_pct").count(), 4);

        // the receiver joins the cells only when no pair holds it
        let receivers = |text: &str| {
            let cells = text.lines().find(|l| l.starts_with("cells = [")).unwrap().to_string();
            cells.matches(&format!("\"{}\"", RECEIVER)).count()
        };
        assert_eq!(receivers(&text), 1);
        let with_inverter = bench_file("sample", &["net_branch3"], &[("net_branch3", "net_ladder10")], &[pair("inv_1"), pair("buf_4")], &plain()).unwrap();
        assert_eq!(receivers(&with_inverter), 1);
        let no_paths = bench_file("sample", &["net_branch3"], &[], &pairs, &plain()).unwrap();
        assert_eq!(receivers(&no_paths), 0);
        assert!(!no_paths.contains("path_"));
    }

    fn plain() -> KitPart<'static> {
        KitPart { positions: "1", corners: &["tt_025C_1v80"], misses: &[] }
    }

    #[test]
    fn a_missed_kit_row_is_left_out_at_its_corner_only() {
        println!("a kit row missed at ss, with rows of another part and an unknown corner on the list");
        let corners = ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"];
        let pending = "miss:kit_hdll_transition-ss_n40C_1v44 26.71% median at ss\nmiss:net_ladder100 ratio 1.3\nmiss:kit_hd_delay-nokit_corner 30%\n";
        let misses = missed_rows(pending, &corners);
        assert_eq!(misses, vec![RowMiss { row: "kit_hdll_transition".into(), corner: "ss_n40C_1v44".into(), reason: "26.71% median at ss".into() }]);

        let kit = KitPart { positions: "all", corners: &corners, misses: &misses };
        let text = bench_file("full", &["net_branch3"], &[], &[pair("inv_1")], &kit).unwrap();
        let found = judged(&text).unwrap();
        assert_eq!(found.specs["kit_hdll_transition"], Some(vec!["tt_025C_1v80".to_string(), "ff_100C_1v95".to_string()]));
        for row in ["kit_hd_delay", "kit_hd_transition", "kit_hdll_delay"] {
            assert_eq!(found.specs[row], None, "{}", row);
        }
        assert!(text.contains("reason = \"left out at ss_n40C_1v44, where it stands on signoff/pending as miss:kit_hdll_transition-ss_n40C_1v44: 26.71% median at ss\""));
        assert_eq!(text.matches("corners = ").count(), 1);

        // a row missed at every corner would judge nothing
        let all: Vec<RowMiss> = corners.iter().map(|c| RowMiss { row: "kit_hd_delay".into(), corner: c.to_string(), reason: "30%".into() }).collect();
        let kit = KitPart { positions: "all", corners: &corners, misses: &all };
        assert!(bench_file("full", &["net_branch3"], &[], &[pair("inv_1")], &kit).unwrap_err().contains("every corner"));
    }

    #[test]
    fn the_bench_file_reader_fails_on_garbled_files() {
        println!("bench files with a stray line, a nameless spec, a bad corner list, a twice-named row, an unknown table");
        for text in [
            "[[spec]]\nname = \"a\"\nthis is not toml\n",
            "[[spec]]\nfigure = \"b.x\"\n",
            "[[spec]]\nname = \"a\"\ncorners = tt\n",
            "[[spec]]\nname = \"a\"\ncorners = [\"tt\", ss]\n",
            "[[spec]]\nname = \"a\"\n[[spec]]\nname = \"a\"\n",
            "[[specs]]\nname = \"a\"\n",
            "name = \"a\"\n",
        ] {
            assert!(judged(text).is_err(), "{:?}", text);
        }
        let found = judged("# c\n[library]\ncells = [\"x\"]\n\n[[bench]]\nname = \"b\"\n[[spec]]\nname = \"a\"\ncorners = [\"tt\"]\n").unwrap();
        assert_eq!(found.benches, ["b"]);
        assert_eq!(found.specs["a"], Some(vec!["tt".to_string()]));
    }

    #[test]
    fn the_committed_bench_files_read_whole() {
        for set in ["sample", "full"] {
            let path = format!("signoff/benches.{}.toml", set);
            println!("reading {}", path);
            let found = judged(&std::fs::read_to_string(&path).unwrap()).unwrap();
            assert!(found.benches.contains(&"kit_tables".to_string()));
            for row in KIT_ROWS {
                assert!(found.specs.contains_key(row), "{}: {}", path, row);
            }
        }
    }

    #[test]
    fn sample_nets_take_the_paths_in() {
        println!("nets of the fixed sample, with those of its paths, once each");
        let nets = sample_nets();
        for net in SAMPLE_NETS.iter().chain(SAMPLE_PATHS.iter().flat_map(|(a, b)| [a, b])) {
            assert_eq!(nets.iter().filter(|n| *n == net).count(), 1, "{}", net);
        }
    }
}
