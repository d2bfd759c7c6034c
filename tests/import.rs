// Import of Magic RC netlists

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use odrin::net::magic::{self, SUBSTRATE};
use odrin::net::{Role, spef};

/// The drawn nets and their ports, driver first.
const NETS: [(&str, &str); 5] = [
    ("net_m1_100u", "drv,ld0"),
    ("net_m1_400u", "drv,ld0"),
    ("net_m2_100u", "drv,ld0"),
    ("net_m2_400u", "drv,ld0"),
    ("net_route_branch", "drv,ld0,ld1"),
];

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/magic").join(name)
}

fn scratch(label: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("import-{}-{}", label, std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn odrin(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_odrin")).args(args).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap()
}

fn import(netlist: &str, net: &str, ports: &str, output: &Path) -> Output {
    odrin(&["import", netlist, "--net", net, "--ports", ports, "-o", output.to_str().unwrap()])
}

fn names(list: &str) -> Vec<String> {
    list.split(',').map(str::to_string).collect()
}

fn small(text: &str) -> Result<odrin::net::Net, String> {
    let netlist = magic::parse(text, "small.spice").map_err(|e| e.to_string())?;
    netlist.to_net("small", &names("drv,ld0"), SUBSTRATE).map_err(|e| e.to_string())
}

fn refused(text: &str) -> String {
    match small(text) {
        Ok(_) => panic!("accepted:\n{text}"),
        Err(message) => {
            println!("  refused: {message}");
            message
        }
    }
}

fn accepted(text: &str) -> odrin::net::Net {
    small(text).unwrap_or_else(|e| panic!("{e}\n{text}"))
}

const TITLE: &str = "* NGSPICE file created from small.ext - technology: sky130A\n\n";

#[test]
fn committed_netlists_import_to_the_committed_spef() {
    println!("odrin import of tests/cases/magic/*.spice, compared byte for byte with the committed SPEF");
    let folder = scratch("committed");
    for (name, ports) in NETS {
        let output = folder.join(format!("{name}.spef"));
        let netlist = format!("tests/cases/magic/{name}.spice");
        let result = import(&netlist, name, ports, &output);
        assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
        let fresh = std::fs::read(&output).unwrap();
        let committed = std::fs::read(case(&format!("{name}.spef"))).unwrap();
        assert!(fresh == committed, "{name}.spef differs from what odrin import writes");
        println!("  {name}: {}", String::from_utf8_lossy(&result.stdout).trim());
    }
}

/// Magic prints six significant digits and gives the same netlist on every
/// run, so a fresh extraction must agree with the committed one to its
/// last printed digit. The bound of 1e-6 relative allows only that.
#[test]
fn fresh_extraction_agrees_with_the_committed_spef() {
    let version = Command::new("magic").arg("--version").output();
    let Ok(version) = version else {
        panic!("magic is not on PATH, and this test runs the extraction of every drawn net");
    };
    println!("Magic {}", String::from_utf8_lossy(&version.stdout).trim());

    let folder = scratch("fresh");
    println!("tests/cases/magic/generate.sh into {}", folder.display());
    let status = Command::new("sh")
        .arg("tests/cases/magic/generate.sh")
        .arg(env!("CARGO_BIN_EXE_odrin"))
        .arg(&folder)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .status()
        .unwrap();
    assert!(status.success(), "generate.sh failed");

    const BOUND: f64 = 1e-6;
    for (name, _) in NETS {
        let total = |path: &Path| {
            let file = spef::read(path).unwrap_or_else(|e| panic!("{e}"));
            let net = file.nets[0].to_net(None).unwrap_or_else(|e| panic!("{e}"));
            (net.total_resistance(), net.total_capacitance(), net.nodes.len())
        };
        let (r_fresh, c_fresh, n_fresh) = total(&folder.join(format!("{name}.spef")));
        let (r_kept, c_kept, n_kept) = total(&case(&format!("{name}.spef")));
        let same_bytes =
            std::fs::read(folder.join(format!("{name}.spice"))).unwrap() == std::fs::read(case(&format!("{name}.spice"))).unwrap();
        println!(
            "  {name}: R {r_fresh:.4} ohm (committed {r_kept:.4}), C {:.5} fF (committed {:.5}), {n_fresh} nodes, netlist {}",
            c_fresh * 1e15,
            c_kept * 1e15,
            if same_bytes { "identical" } else { "differs" }
        );
        assert_eq!(n_fresh, n_kept, "{name}: node count");
        assert!((r_fresh - r_kept).abs() <= BOUND * r_kept, "{name}: total resistance");
        assert!((c_fresh - c_kept).abs() <= BOUND * c_kept, "{name}: total capacitance");
    }
}

#[test]
fn small_netlist_reads_as_one_net() {
    println!("tests/cases/magic/small.spice: net small between drv and ld0");
    let netlist = magic::read(&case("small.spice")).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(netlist.title, "NGSPICE file created from small.ext - technology: sky130A");
    assert_eq!(netlist.devices, 2);
    let net = netlist.to_net("small", &names("drv,ld0"), SUBSTRATE).unwrap_or_else(|e| panic!("{e}"));

    // nodes and ports
    assert_eq!(net.nodes, names("drv,ld0,small.t0,small.n0,small.t1"));
    let ports: Vec<(&str, usize, Role)> = net.ports.iter().map(|p| (p.name.as_str(), p.node, p.role)).collect();
    assert_eq!(ports, [("drv", 0, Role::Driver), ("ld0", 1, Role::Load)]);

    // resistors of the net only, in ohms
    let resistors: Vec<(usize, usize, f64)> = net.resistors.iter().map(|r| (r.a, r.b, r.ohms)).collect();
    assert_eq!(resistors, [(2, 3, 26.5955), (0, 3, 0.0222391), (3, 1, 89.1632), (1, 4, 163.456)]);

    // grounded to VSUBS or 0, coupled by the other net's name
    let grounded: Vec<(usize, f64)> = net.capacitors.iter().map(|c| (c.node, c.farads)).collect();
    assert_eq!(grounded, [(1, 0.52023e-15), (0, 0.0), (3, 0.51246e-15), (4, 2e-18)]);
    let coupled: Vec<(usize, &str, f64)> = net.couplings.iter().map(|c| (c.node, c.other.as_str(), c.farads)).collect();
    assert_eq!(coupled, [(1, "a_n295_203#", 0.00263e-15), (2, "a_n296_47", 1.5e-15)]);
    println!("  5 nodes, 4 resistors, 4 grounded and 2 coupling capacitors");
}

#[test]
fn garbled_netlists_are_refused_by_file_and_line() {
    let folder = scratch("garbled");
    let cases = [
        ("unparsed_line.spice", "small", "drv,ld0", "unparsed_line.spice:15: unparsed line: '.include extra.spice'"),
        ("truncated.spice", "small", "drv,ld0", "truncated.spice:10: expected 'Rname node node ohms', found 3 fields"),
        ("negative_value.spice", "small", "drv,ld0", "negative_value.spice:13: C3: negative value -0.51246f"),
        ("non_numeric.spice", "small", "drv,ld0", "non_numeric.spice:13: C3: '0.51246fF' is not a number"),
        ("empty.spice", "small", "drv,ld0", "empty.spice: the file is empty"),
        ("disconnected.spice", "small", "drv,ld0", "disconnected.spice: net small: node small.n8 has no resistive path to a port"),
        ("small.spice", "small", "drv,ld9", "small.spice: port ld9 is not a node of net small"),
        ("small.spice", "small", "drv", "small.spice: net small: no load port"),
        ("small.spice", "small", "drv,drv", "small.spice: port drv is named twice"),
        ("small.spice", "big", "drv,ld0", "small.spice: no net big"),
    ];
    for (file, net, ports, expected) in cases {
        let output = folder.join("out.spef");
        let result = import(&format!("tests/cases/magic/{file}"), net, ports, &output);
        let stderr = String::from_utf8_lossy(&result.stderr);
        println!("{file} --net {net} --ports {ports}: {}", stderr.trim());
        assert!(!result.status.success(), "{file} was imported");
        assert!(stderr.contains(expected), "{file}: expected '{expected}'");
        assert!(!output.exists(), "{file}: a SPEF was written");
    }
}

#[test]
fn limits_of_the_reader_and_a_case_past_each() {
    let body = "R1 small.t0 small.n0 26.5955\nR2 drv small.n0 0.02\nR3 small.n0 ld0 89.16\nC1 ld0 VSUBS 0.5f\n";
    let with = |extra: &str| format!("{TITLE}{body}{extra}");

    println!("the title line");
    accepted(&with(""));
    assert!(refused(&format!("* spice file\n\n{body}")).contains("small.spice:1: not a netlist from Magic"));

    println!("resistance: 0 ohm is refused, a tenth of a nano-ohm is taken");
    assert!(refused(&with("R4 ld0 small.n5 0\nC2 small.n5 VSUBS 1f\n")).contains("small.spice:7: R4: a resistor of 0 ohm has no conductance"));
    let net = accepted(&with("R4 ld0 small.n5 1e-10\nC2 small.n5 VSUBS 1f\n"));
    assert_eq!(net.resistors[3].ohms, 1e-10);

    println!("capacitance: below 0 is refused, 0 is taken");
    assert!(refused(&with("C2 small.n0 VSUBS -1e-30\n")).contains("negative value"));
    accepted(&with("C2 small.n0 VSUBS 0\n"));

    println!("fields: only a C card may end in '$ **FLOATING'");
    accepted(&with("C2 small.n0 VSUBS 1f $ **FLOATING\n"));
    assert!(refused(&with("R4 ld0 small.n0 1 $ **FLOATING\n")).contains("found 6 fields"));
    assert!(refused(&with("C2 small.n0 VSUBS 1f $ note\n")).contains("found 6 fields"));
    assert!(refused(&with("C2 small.n0 VSUBS 1f $\n")).contains("found 5 fields"));

    println!("card names are unique, and a card has two different nodes");
    assert!(refused(&with("C1 small.n0 VSUBS 1f\n")).contains("small.spice:7: a second card named C1"));
    assert!(refused(&with("C2 small.n0 small.n0 1f\n")).contains("both ends on node small.n0"));

    println!("devices need a node and a model before their parameters");
    accepted(&with("X1 small.t0 sky130_fd_pr__nfet_01v8 w=1\n"));
    assert!(refused(&with("X1 sky130_fd_pr__nfet_01v8 w=1\n")).contains("no node or no model"));
    assert!(refused(&with("X1 small.t0 w=1 sky130_fd_pr__nfet_01v8\n")).contains("parameter w=1 before the model"));

    println!("a capacitor inside the net, and a resistor to ground, are refused");
    assert!(refused(&with("C2 small.n0 small.t0 1f\n")).contains("small.spice:7: C2 joins two nodes of net small"));
    assert!(refused(&with("R4 small.n0 VSUBS 10\n")).contains("small.spice:7: R4 joins net small to ground VSUBS"));
    let net = accepted(&with("C2 small.n0 other.n4 1f\n"));
    assert_eq!(net.couplings[0].other, "other");
}

#[test]
fn imported_net_reduces() {
    let folder = scratch("reduce");
    let model = folder.join("net_m2_400u.red");
    println!("odrin reduce tests/cases/magic/net_m2_400u.spef");
    let result = odrin(&["reduce", "tests/cases/magic/net_m2_400u.spef", "-o", model.to_str().unwrap()]);
    let stdout = String::from_utf8_lossy(&result.stdout);
    println!("{}", stdout.trim());
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));

    let file = spef::read(&case("net_m2_400u.spef")).unwrap();
    let net = file.nets[0].to_net(None).unwrap();
    assert!(stdout.contains(&format!("total capacitance {:.3} fF", net.total_capacitance() * 1e15)));
    assert!(stdout.contains("Elmore delay to ld0"));
    assert!(model.exists());
}
