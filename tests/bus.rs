// Generated met2 buses

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use odrin::net::generate::{
    self, MET2_AREA_FARADS_PER_UM, MET2_COUPLING_FARADS_PER_UM, MET2_EDGE_FARADS_PER_UM, MET2_FACING_SHARE, MET2_OHMS_PER_UM, MET2_SPACING_UM,
    MET2_WIDTH_UM,
};
use odrin::net::{Net, Role, spef};

const LENGTH_UM: f64 = 400.0;
const SECTIONS: usize = 40;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/bus").join(name)
}

fn read_all(path: &Path) -> Vec<Net> {
    let file = spef::read(path).unwrap();
    file.nets.iter().map(|net| net.to_net(None).unwrap()).collect()
}

/// Neighbours of line k of a bus.
fn neighbours(k: usize, lines: usize) -> usize {
    if k == 0 || k == lines - 1 { 1 } else { 2 }
}

/// Capacitance to the substrate per um, by hand from the constants.
fn ground_per_um(neighbours: usize) -> f64 {
    let facing = neighbours as f64;
    MET2_AREA_FARADS_PER_UM + (2.0 - facing) * MET2_EDGE_FARADS_PER_UM + facing * MET2_FACING_SHARE * MET2_EDGE_FARADS_PER_UM
}

fn in_band(factor: f64) -> bool {
    (0.9 - 1e-12..=1.1 + 1e-12).contains(&factor)
}

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

#[test]
fn constants_are_those_of_the_tech_file() {
    let path = odrin::kit::pdk_root().join("sky130A/libs.tech/magic/sky130A.tech");
    println!("met2 rules of {}", path.display());
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let lines: Vec<Vec<&str>> = text.lines().map(|line| line.split_whitespace().collect()).collect();

    // take the first line of each rule, which is the nominal extract style
    let value = |rule: &str, index: usize| -> f64 {
        let words: Vec<&str> = rule.split_whitespace().collect();
        let line = lines.iter().find(|line| line.starts_with(&words)).unwrap_or_else(|| panic!("no line '{rule}'"));
        println!("  {}", line.join(" "));
        line[index].parse().unwrap()
    };
    let width = value("width allm2,m2fill", 2) / 1000.0;
    let spacing = value("spacing allm2 allm2,obsm2,m2fill", 3) / 1000.0;
    let sheet = value("resist (allm2)/metal2", 2) / 1000.0;
    let area = value("defaultareacap allm2 metal2", 3) * 1e-18;
    let edge = value("defaultperimeter allm2 metal2", 3) * 1e-18;
    let sidewall = value("defaultsidewall allm2 metal2", 3) * 1e-18;
    let offset = value("defaultsidewall allm2 metal2", 4);

    let share = std::f64::consts::FRAC_2_PI * (0.02 * area * 1e18 * spacing).atan();
    println!(
        "per um: {:.4} ohm, {:.3} aF area, {:.2} aF a free edge, {:.3} aF a facing edge, {:.2} aF coupling",
        sheet / width,
        area * width * 1e18,
        edge * 1e18,
        edge * share * 1e18,
        sidewall / (spacing + offset) * 1e18
    );
    assert_eq!((MET2_WIDTH_UM, MET2_SPACING_UM), (width, spacing));
    for (name, constant, expected) in [
        ("ohms", MET2_OHMS_PER_UM, sheet / width),
        ("area", MET2_AREA_FARADS_PER_UM, area * width),
        ("edge", MET2_EDGE_FARADS_PER_UM, edge),
        ("facing share", MET2_FACING_SHARE, share),
        ("coupling", MET2_COUPLING_FARADS_PER_UM, sidewall / (spacing + offset)),
    ] {
        assert!(((constant - expected) / expected).abs() < 1e-7, "{name}: {constant} against {expected}");
    }
}

#[test]
fn bus_totals_follow_the_constants() {
    let section_um = LENGTH_UM / SECTIONS as f64;
    for (file, lines) in [("bus2.spef", 2), ("bus3.spef", 3)] {
        let nets = read_all(&case(file));
        assert_eq!(nets.len(), lines);
        for (k, net) in nets.iter().enumerate() {
            let beside = neighbours(k, lines);
            let ohms = MET2_OHMS_PER_UM * section_um;
            let ground = ground_per_um(beside) * section_um;
            let coupling = MET2_COUPLING_FARADS_PER_UM * section_um;
            assert_eq!((net.resistors.len(), net.capacitors.len(), net.couplings.len()), (SECTIONS, SECTIONS, SECTIONS * beside));

            // compare each total with the hand value, and with the mean of its factors
            let r: Vec<f64> = net.resistors.iter().map(|r| r.ohms / ohms).collect();
            let c: Vec<f64> = net.capacitors.iter().map(|c| c.farads / ground).collect();
            let cc: Vec<f64> = net.couplings.iter().map(|c| c.farads / coupling).collect();
            let totals = [
                ("R", net.total_resistance(), MET2_OHMS_PER_UM * LENGTH_UM, &r, 1.0),
                ("Cg", net.capacitors.iter().map(|c| c.farads).sum(), ground_per_um(beside) * LENGTH_UM, &c, 1e15),
                ("Cc", net.couplings.iter().map(|c| c.farads).sum(), MET2_COUPLING_FARADS_PER_UM * LENGTH_UM * beside as f64, &cc, 1e15),
            ];
            for (what, total, hand, factors, unit) in totals {
                println!("{}: {what} {:.3} against {:.3} by hand, mean factor {:.4}", net.name, total * unit, hand * unit, mean(factors));
                assert!(factors.iter().all(|&f| in_band(f)), "{} {what}: a factor outside 0.9 to 1.1", net.name);
                assert!(in_band(total / hand), "{} {what}: {total} against {hand}", net.name);
                assert!((total / hand / mean(factors) - 1.0).abs() < 1e-12, "{} {what}", net.name);
            }
        }
    }

    // check that the factors centre on 1 whatever the seed
    let mut factors = Vec::new();
    for seed in 0..50 {
        let nets = generate::bus("b", 3, LENGTH_UM, SECTIONS, seed).unwrap();
        for (k, net) in nets.iter().enumerate() {
            factors.extend(net.resistors.iter().map(|r| r.ohms / (MET2_OHMS_PER_UM * 10.0)));
            factors.extend(net.capacitors.iter().map(|c| c.farads / (ground_per_um(neighbours(k, 3)) * 10.0)));
            factors.extend(net.couplings.iter().filter(|c| c.other > net.name).map(|c| c.farads / (MET2_COUPLING_FARADS_PER_UM * 10.0)));
        }
    }
    let (low, high) = factors.iter().fold((2.0f64, 0.0f64), |(low, high), &f| (low.min(f), high.max(f)));
    println!("{} factors of 50 seeds: mean {:.4}, {low:.4} to {high:.4}", factors.len(), mean(&factors));
    assert!(factors.iter().all(|&f| in_band(f)));
    assert!((mean(&factors) - 1.0).abs() < 0.005, "mean {}", mean(&factors));
    assert!(low < 0.905 && high > 1.095, "factors {low} to {high}");
}

/// The couplings of `net` to `other`, by their near and far node, with the exact value.
fn couplings_to(net: &Net, other: &str) -> BTreeMap<(String, String), u64> {
    net.couplings
        .iter()
        .filter(|c| c.other == other)
        .map(|c| ((net.nodes[c.node].clone(), c.far.clone().expect("far node")), c.farads.to_bits()))
        .collect()
}

#[test]
fn each_coupling_is_listed_in_both_nets_with_one_value() {
    for (file, lines) in [("bus2.spef", 2), ("bus3.spef", 3)] {
        let nets = read_all(&case(file));
        for j in 0..lines {
            for k in j + 1..lines {
                let (a, b) = (&nets[j], &nets[k]);
                let forward = couplings_to(a, &b.name);
                let backward: BTreeMap<(String, String), u64> =
                    couplings_to(b, &a.name).into_iter().map(|((near, far), value)| ((far, near), value)).collect();
                let total = forward.values().fold(0.0, |sum, &bits| sum + f64::from_bits(bits));
                println!("{} and {}: {} couplings, {:.3} fF, the same in both lists", a.name, b.name, forward.len(), total * 1e15);
                assert_eq!(forward, backward);

                // couple neighbours at matching sections, and lines 0 and 2 not at all
                let expected = if k == j + 1 { SECTIONS } else { 0 };
                assert_eq!(forward.len(), expected);
                for (near, far) in forward.keys() {
                    let index = |name: &str, net: &str| name.strip_prefix(net).map(str::to_string);
                    let (near, far) = (index(near, &a.name).unwrap(), index(far, &b.name).unwrap());
                    assert_eq!(near, far);
                }
            }
        }
    }
}

/// A net by the names of its nodes, so that two nets compare whatever the
/// order of their nodes.
fn described(net: &Net) -> (Vec<(String, Role)>, Vec<(String, String, u64)>, Vec<(String, u64)>, Vec<(String, String, Option<String>, u64)>) {
    let name = |node: usize| net.nodes[node].clone();
    let ports = net.ports.iter().map(|p| (p.name.clone(), p.role)).collect();
    let mut resistors: Vec<_> = net.resistors.iter().map(|r| (name(r.a), name(r.b), r.ohms.to_bits())).collect();
    let mut capacitors: Vec<_> = net.capacitors.iter().map(|c| (name(c.node), c.farads.to_bits())).collect();
    let mut couplings: Vec<_> = net.couplings.iter().map(|c| (name(c.node), c.other.clone(), c.far.clone(), c.farads.to_bits())).collect();
    resistors.sort();
    capacitors.sort();
    couplings.sort();
    (ports, resistors, capacitors, couplings)
}

#[test]
fn a_bus_reads_back_as_generated() {
    for lines in [2, 3] {
        let generated = generate::bus("trip", lines, LENGTH_UM, SECTIONS, 11).unwrap();
        let text = spef::write(&generated, "trip");
        let file = spef::parse(&text, "trip.spef").unwrap();
        assert_eq!(file.nets.len(), lines);
        for net in &generated {
            let read = file.net(&net.name).unwrap().to_net(None).unwrap();
            println!(
                "{}: {} ports, {} resistors, {} capacitors, {} couplings read back",
                read.name,
                read.ports.len(),
                read.resistors.len(),
                read.capacitors.len(),
                read.couplings.len()
            );
            assert_eq!(described(&read), described(net));
        }
    }
}

#[test]
fn coupling_to_ground_ratio_follows_the_constants() {
    let lowest = 0.9 / 1.1;
    let highest = 1.1 / 0.9;
    for (file, lines) in [("bus2.spef", 2), ("bus3.spef", 3)] {
        for (k, net) in read_all(&case(file)).iter().enumerate() {
            let nominal = MET2_COUPLING_FARADS_PER_UM / ground_per_um(neighbours(k, lines));
            let ground: BTreeMap<usize, f64> = net.capacitors.iter().map(|c| (c.node, c.farads)).collect();
            let ratios: Vec<f64> = net.couplings.iter().map(|c| c.farads / ground[&c.node] / nominal).collect();
            let (low, high) = ratios.iter().fold((f64::MAX, 0.0f64), |(low, high), &r| (low.min(r), high.max(r)));
            println!("{}: Cc/Cg {nominal:.3} by hand, each section {low:.3} to {high:.3} times that", net.name);
            assert_eq!(ratios.len(), SECTIONS * neighbours(k, lines));
            assert!(low >= lowest - 1e-12 && high <= highest + 1e-12, "{}: {low} to {high}", net.name);
        }
    }
}

#[test]
fn bus_limits_keep_every_value_readable() {
    let reads_back = |nets: &[Net]| {
        let file = spef::parse(&spef::write(nets, "edge"), "edge.spef").map_err(|e| e.to_string())?;
        file.nets.iter().map(|net| net.to_net(None).map(|_| ()).map_err(|e| e.to_string())).collect::<Result<Vec<()>, String>>()
    };

    // shortest section, 0.001 um of line
    let most = (0.9 * MET2_OHMS_PER_UM * 0.001 / 1e-6).floor() as usize;
    let inside = generate::bus("edge", 2, 0.001, most, 5).unwrap();
    reads_back(&inside).unwrap();
    let past = generate::bus("edge", 2, 0.001, most + 1, 5).unwrap_err().to_string();
    println!("0.001 um in {most} sections reads back, in {}: {past}", most + 1);
    assert!(past.contains("under the 1e-6 ohm"), "{past}");

    // longest line, whose heaviest net must stay within 1e-9 F
    for (lines, heaviest) in [(2, ground_per_um(1) + MET2_COUPLING_FARADS_PER_UM), (3, ground_per_um(2) + 2.0 * MET2_COUPLING_FARADS_PER_UM)] {
        let longest = 1e-9 / (1.1 * heaviest);
        let inside = generate::bus("edge", lines, 0.999 * longest, SECTIONS, 5).unwrap();
        reads_back(&inside).unwrap();
        let past = generate::bus("edge", lines, 1.001 * longest, SECTIONS, 5).unwrap_err().to_string();
        println!("{lines} lines of {:.0} um read back, of {:.0} um: {past}", 0.999 * longest, 1.001 * longest);
        assert!(past.contains(&format!("give at most {} um", longest.floor())), "{past}");
    }
}

fn odrin(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_odrin")).args(args).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("bus-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

#[test]
fn gen_bus_refuses_bad_arguments_and_writes_nothing() {
    for (case, args, expected) in [
        ("four lines", vec!["--lines", "4"], "a bus has 2 or 3 lines, not 4"),
        ("one line", vec!["--lines", "1"], "a bus has 2 or 3 lines, not 1"),
        ("zero length", vec!["--length", "0"], "the length must be a positive number of um, not 0"),
        ("negative length", vec!["--length=-10"], "the length must be a positive number of um, not -10"),
        ("length NaN", vec!["--length", "NaN"], "the length must be a positive number of um, not NaN"),
        ("infinite length", vec!["--length", "inf"], "the length must be a positive number of um, not inf"),
        ("length not a number", vec!["--length", "long"], "invalid value 'long'"),
        ("zero sections", vec!["--sections", "0"], "a line needs at least one section"),
        ("sections too short", vec!["--length", "0.001", "--sections", "804"], "under the 1e-6 ohm that the SPEF reader takes"),
        ("line too long", vec!["--length", "6e6"], "could hold more than the 1e-9 F a net that the SPEF reader takes"),
        ("no name", vec![], "--name"),
    ] {
        let output = scratch(&format!("{}.spef", case.replace(' ', "_")));
        let mut words = vec!["gen", "bus", "-o", output.to_str().unwrap()];
        if case != "no name" {
            words.extend(["--name", "bad"]);
        }
        words.extend(args);
        let result = odrin(&words);
        let message = String::from_utf8_lossy(&result.stderr);
        println!("{case}: {}", message.lines().next().unwrap_or(""));
        assert!(!result.status.success(), "{case} was accepted");
        assert!(message.contains(expected), "{case}: {message}");
        assert!(!output.exists(), "{case} left {}", output.display());
    }

    // accept the edges: two and three lines, one section, a short line
    for lines in ["2", "3"] {
        let output = scratch(&format!("edge{lines}.spef"));
        let result = odrin(&["gen", "bus", "--name", "edge", "--lines", lines, "--length", "0.5", "--sections", "1", "-o", output.to_str().unwrap()]);
        let stdout = String::from_utf8_lossy(&result.stdout);
        println!("{lines} lines of one section: {}", stdout.lines().next().unwrap_or(""));
        assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
        assert_eq!(read_all(&output).len(), lines.parse::<usize>().unwrap());
    }
}

#[test]
fn info_reads_one_line_of_a_bus() {
    let file = case("bus2.spef");
    let net = read_all(&file).remove(0);
    let expected = format!(
        "net bus2_0: 41 nodes, 40 resistors, 40 capacitors, 40 couplings, 2 ports, {:.3} ohm, {:.4} fF\n",
        net.total_resistance(),
        net.total_capacitance() * 1e15
    );
    let result = odrin(&["info", "tests/cases/bus/bus2.spef", "--net", "bus2_0"]);
    let printed = String::from_utf8_lossy(&result.stdout);
    println!("info --net bus2_0: {}", printed.trim());
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    assert_eq!(printed, expected);

    // refuse the file without a net named
    let result = odrin(&["info", "tests/cases/bus/bus2.spef"]);
    let message = String::from_utf8_lossy(&result.stderr);
    println!("info without --net: {}", message.trim());
    assert!(!result.status.success());
    assert!(message.contains("2 nets, so --net must name one"), "{message}");
}
