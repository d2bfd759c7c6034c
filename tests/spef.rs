// SPEF reader and writer tests

use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use odrin::model::red::RedFile;
use odrin::net::generate::{self, TreeShape};
use odrin::net::spef::{self, ConnKind, Direction, Spef};
use odrin::net::{Coupling, Inductor, Net, Role};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spef").join(name)
}

/// A header in picoseconds, femtofarads, ohms and henries, then `body`.
/// The header takes lines 1 to 10, so the body starts on line 11.
fn with_header(body: &str) -> String {
    let header = "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"unit\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n\
                  *T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n";
    format!("{header}{body}")
}

fn parse(body: &str) -> Spef {
    spef::parse(&with_header(body), "unit.spef").unwrap_or_else(|e| panic!("{e}"))
}

fn parse_error(body: &str) -> String {
    match spef::parse(&with_header(body), "unit.spef") {
        Ok(_) => panic!("the SPEF was accepted:\n{body}"),
        Err(e) => {
            println!("refused: {e}");
            e.to_string()
        }
    }
}

fn net_error(spef: &Spef, net: &str, ports: Option<&[String]>) -> String {
    match spef.net(net).expect("net").to_net(ports) {
        Ok(_) => panic!("net {net} was accepted"),
        Err(e) => {
            println!("refused: {e}");
            e.to_string()
        }
    }
}

fn port_list(net: &Net) -> Vec<(String, Role)> {
    net.ports.iter().map(|p| (p.name.clone(), p.role)).collect()
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

/// A net with one entry per line of `conns` and every pin joined to `hub`.
fn star_net(name: &str, conns: &[&str]) -> String {
    let mut text = format!("*D_NET {name} 0\n*CONN\n");
    for conn in conns {
        text.push_str(conn);
        text.push('\n');
    }
    text.push_str(&format!("*CAP\n1 {name}:1 1.0\n*RES\n"));
    for (i, conn) in conns.iter().enumerate() {
        let pin = conn.split_whitespace().nth(1).expect("pin");
        text.push_str(&format!("{} {name}:1 {pin} 10\n", i + 1));
    }
    text.push_str("*END\n");
    text
}

// Driver rule

#[test]
fn input_port_drives_its_net() {
    let spef = parse(&star_net("clk", &["*P clk I", "*I u1:A I"]));
    let net = spef.net("clk").unwrap().to_net(None).unwrap();
    println!("clk: {:?}", port_list(&net));
    assert_eq!(port_list(&net), vec![("clk".into(), Role::Driver), ("u1:A".into(), Role::Load)]);
}

#[test]
fn output_port_loads_its_net() {
    let spef = parse(&star_net("out", &["*P out O", "*I u2:X O"]));
    let net = spef.net("out").unwrap().to_net(None).unwrap();
    println!("out: {:?}", port_list(&net));
    assert_eq!(port_list(&net), vec![("u2:X".into(), Role::Driver), ("out".into(), Role::Load)]);
}

#[test]
fn port_nets_of_a_flow_style_file() {
    let spef = spef::read(&case("port_nets.spef")).unwrap_or_else(|e| panic!("{e}"));
    println!("read {} nets of design {}", spef.nets.len(), spef.design);
    assert_eq!(spef.design, "gcd");
    assert_eq!(spef.nets.len(), 3);

    // read the input port net, mapped from *120
    let clk = spef.net("clk").unwrap();
    assert_eq!(clk.connections[0].kind, ConnKind::Port);
    assert_eq!(clk.connections[1].name, "_0979_:A");
    assert_eq!(clk.connections[1].attributes.cell.as_deref(), Some("sky130_fd_sc_hd__clkbuf_4"));
    assert_eq!(clk.connections[1].attributes.load, Some(1.76e-15));
    assert_eq!(clk.connections[1].attributes.coordinates, Some([20.1, 10.5]));
    assert_eq!(clk.node_coordinates, vec![("clk:2".to_string(), [10.0, 10.5])]);
    let net = clk.to_net(None).unwrap();
    assert_eq!(port_list(&net), vec![("clk".into(), Role::Driver), ("_0979_:A".into(), Role::Load)]);

    // read the output port net by its index *175
    let net = spef.net("*175").unwrap().to_net(None).unwrap();
    println!("{}: {:?}", net.name, port_list(&net));
    assert_eq!(net.name, "resp_msg[6]");
    assert_eq!(port_list(&net), vec![("_0895_:X".into(), Role::Driver), ("resp_msg[6]".into(), Role::Load)]);

    // read the same net by its name as the file escapes it, and miss an unknown one
    assert_eq!(spef.net(r"resp_msg\[6\]").unwrap().name, "resp_msg[6]");
    assert_eq!(spef.net(r"ctrl\.state\[1\]").unwrap().name, "ctrl.state[1]");
    assert!(spef.net(r"resp_msg\[7\]").is_none());

    // read the internal net, loads in file order
    let net = spef.net("ctrl.state[1]").unwrap().to_net(None).unwrap();
    println!("{}: {:?}", net.name, port_list(&net));
    assert_eq!(
        port_list(&net),
        vec![("_0900_:X".into(), Role::Driver), ("_0901_:A".into(), Role::Load), ("_0902_:B".into(), Role::Load)]
    );

    // check the *PORTS section
    let ports: Vec<(&str, Direction)> = spef.ports.iter().map(|p| (p.name.as_str(), p.direction)).collect();
    assert_eq!(ports, vec![("clk", Direction::Input), ("resp_msg[6]", Direction::Output)]);
}

#[test]
fn coupling_capacitors_keep_the_other_net() {
    let spef = spef::read(&case("port_nets.spef")).unwrap_or_else(|e| panic!("{e}"));

    // take a coupling written with this net's node first
    let clk = spef.net("clk").unwrap().to_net(None).unwrap();
    let node = clk.node_index("clk:2").unwrap();
    println!("clk couplings: {:?}", clk.couplings);
    assert_eq!(clk.couplings, vec![Coupling { node, other: "ctrl.state[1]".into(), far: Some("ctrl.state[1]:3".into()), farads: 6e-16 }]);

    // take one written with the other net's node first
    let state = spef.net("ctrl.state[1]").unwrap();
    let coupled = state.capacitors[0].coupled.as_ref().unwrap();
    assert_eq!(state.capacitors[0].node, "ctrl.state[1]:3");
    assert_eq!((coupled.node.as_str(), coupled.net.as_str()), ("clk:2", "clk"));
    let net = state.to_net(None).unwrap();
    println!("ctrl.state[1] couplings: {:?}", net.couplings);
    assert_eq!(net.couplings.len(), 1);
    assert_eq!(net.nodes[net.couplings[0].node], "ctrl.state[1]:3");
    assert_eq!(net.couplings[0].other, "clk");
    assert_eq!(net.couplings[0].far.as_deref(), Some("clk:2"));
    assert_eq!(net.capacitors.len(), 4);
    assert!((net.total_capacitance() - 5.1e-15).abs() < 1e-27);
}

#[test]
fn bidirectional_entry_needs_ports() {
    let spef = parse(&star_net("bus", &["*I u3:Z B", "*I u4:A I"]));
    let message = net_error(&spef, "bus", None);
    assert!(message.contains("*I u3:Z B") && message.contains("--ports"), "{message}");

    let net = spef.net("bus").unwrap().to_net(Some(&names(&["u3:Z", "u4:A"]))).unwrap();
    assert_eq!(port_list(&net), vec![("u3:Z".into(), Role::Driver), ("u4:A".into(), Role::Load)]);
}

#[test]
fn two_drivers_refused() {
    let spef = parse(&star_net("n", &["*I u1:X O", "*I u3:A I", "*I u2:X O"]));
    let message = net_error(&spef, "n", None);
    assert!(message.contains("2 drivers (*I u1:X O, *I u2:X O)") && message.contains("--ports"), "{message}");

    // refuse an input port and an instance output together
    let spef = parse(&star_net("m", &["*P in I", "*I u2:X O", "*I u3:A I"]));
    let message = net_error(&spef, "m", None);
    assert!(message.contains("*P in I, *I u2:X O"), "{message}");
}

#[test]
fn no_driver_refused() {
    let spef = parse(&star_net("n", &["*I u1:A I", "*P out O"]));
    let message = net_error(&spef, "n", None);
    assert!(message.contains("no driver") && message.contains("*I u1:A I, *P out O"), "{message}");
    assert!(message.contains("--ports"), "{message}");
}

#[test]
fn given_ports_are_taken_in_order() {
    let spef = parse(&star_net("n", &["*I u1:X O", "*I u2:A I", "*I u3:A I"]));
    let net = spef.net("n").unwrap();

    let flipped = net.to_net(Some(&names(&["u3:A", "u1:X"]))).unwrap();
    println!("flipped: {:?}", port_list(&flipped));
    assert_eq!(port_list(&flipped), vec![("u3:A".into(), Role::Driver), ("u1:X".into(), Role::Load)]);

    // accept an internal node as a port
    let inner = net.to_net(Some(&names(&["u1:X", "n:1"]))).unwrap();
    assert_eq!(port_list(&inner), vec![("u1:X".into(), Role::Driver), ("n:1".into(), Role::Load)]);
}

#[test]
fn unknown_or_repeated_port_refused() {
    let spef = parse(&star_net("n", &["*I u1:X O", "*I u2:A I"]));
    let message = net_error(&spef, "n", Some(&names(&["u1:X", "u9:Z"])));
    assert!(message.contains("no node named 'u9:Z'"), "{message}");
    let message = net_error(&spef, "n", Some(&names(&["u1:X", "u2:A", "u1:X"])));
    assert!(message.contains("port 'u1:X' is named twice"), "{message}");
    let message = net_error(&spef, "n", Some(&names(&["u1:X"])));
    assert!(message.contains("no load port"), "{message}");
}

#[test]
fn node_without_resistive_path_refused() {
    // leave u2:A and n:2 as an island with their own resistor
    let body = "*D_NET n 3\n*CONN\n*I u1:X O\n*I u2:A I\n*CAP\n1 n:1 1\n2 n:2 1\n3 u2:A 1\n\
                *RES\n1 u1:X n:1 10\n2 n:2 u2:A 10\n*END\n";
    let spef = parse(body);
    let message = net_error(&spef, "n", Some(&names(&["u1:X", "n:1"])));
    assert!(message.contains("node u2:A has no resistive path to a port"), "{message}");
}

// Refusals with file and line

#[test]
fn dangling_capacitor_node_refused() {
    let body = "*D_NET n 2\n*CONN\n*I u1:X O\n*I u2:A I\n*CAP\n1 u1:X 1\n2 n:7 1\n*RES\n1 u1:X u2:A 10\n*END\n";
    let message = parse_error(body);
    assert!(message.starts_with("unit.spef:17: node n:7 of net n has a capacitor"), "{message}");

    // refuse an own internal node with only a coupling capacitor
    let body = "*D_NET n 2\n*CONN\n*I u1:X O\n*I u2:A I\n*CAP\n1 n:7 m:1 1\n*RES\n1 u1:X u2:A 10\n*END\n";
    let message = parse_error(body);
    assert!(message.starts_with("unit.spef:16: node n:7 of net n"), "{message}");

    // refuse a coupling capacitor with neither side in the net
    let body = "*D_NET n 2\n*CONN\n*I u1:X O\n*I u2:A I\n*CAP\n1 p:7 m:1 1\n*RES\n1 u1:X u2:A 10\n*END\n";
    let message = parse_error(body);
    assert!(message.starts_with("unit.spef:16: neither p:7 nor m:1"), "{message}");
}

#[test]
fn resistor_to_a_node_of_nothing_refused() {
    let body = "*D_NET n 2\n*CONN\n*I u1:X O\n*I u2:A I\n*CAP\n1 u1:X 1\n*RES\n1 u1:X u2:A 10\n2 u2:A n:9 5\n*END\n";
    let message = parse_error(body);
    assert!(message.starts_with("unit.spef:19: node n:9 of net n is reached by this resistor only"), "{message}");

    // refuse a resistor that closes on itself
    let body = "*D_NET n 2\n*CONN\n*I u1:X O\n*I u2:A I\n*RES\n1 u1:X u2:A 10\n2 u2:A u2:A 5\n*END\n";
    let message = parse_error(body);
    assert!(message.starts_with("unit.spef:17: resistor from node u2:A to itself"), "{message}");
}

#[test]
fn node_in_two_nets_refused() {
    let body = format!("{}{}", star_net("a", &["*I u1:X O", "*I u2:A I"]), star_net("b", &["*I u3:X O", "*I u2:A I"]));
    let message = parse_error(&body);
    assert!(message.contains("node u2:A of net b already belongs to net a (line 11)"), "{message}");
}

#[test]
fn numbered_names_stay_apart() {
    let body = "*D_NET n 0\n*CONN\n*P a I\n*P b O\n*CAP\n1 n:1 1\n2 n:01 1\n3 n:0 1\n4 n:00 1\n5 n:4000000000 1\n\
                *RES\n1 a n:1 1\n2 n:1 n:01 1\n3 n:01 n:0 1\n4 n:0 n:00 1\n5 n:00 n:4000000000 1\n6 n:4000000000 b 1\n*END\n";
    let expected = ["a", "b", "n:1", "n:01", "n:0", "n:00", "n:4000000000"];
    for delimiter in [':', '.'] {
        println!("delimiter {delimiter}: n{delimiter}1, n{delimiter}01, n{delimiter}0, n{delimiter}00 and a far index are five nodes");
        let text = with_header(&body.replace(':', &delimiter.to_string())).replace("*DELIMITER .", &format!("*DELIMITER {delimiter}"));
        let spef = spef::parse(&text, "unit.spef").unwrap_or_else(|e| panic!("{e}"));
        let net = spef.net("n").unwrap().to_net(None).unwrap();
        let names: Vec<String> = expected.iter().map(|name| name.replace(':', &delimiter.to_string())).collect();
        assert_eq!(net.nodes, names);
        assert_eq!((net.resistors.len(), net.capacitors.len()), (6, 5));
    }

    // refuse a stub at a numbered node, named by its first resistor
    let stub = body.replace("4 n:00 1\n", "").replace("5 n:00 n:4000000000 1\n", "5 n:0 n:4000000000 1\n");
    let message = parse_error(&stub);
    assert!(message.contains(":24: node n:00 of net n is reached by this resistor only"), "{message}");
}

#[test]
fn unknown_section_refused_with_file_and_line() {
    let path = case("unknown_section.spef");
    let message = spef::read(&path).unwrap_err().to_string();
    println!("refused: {message}");
    assert_eq!(message, format!("{}:20: unknown keyword *SHORTS", path.display()));
}

#[test]
fn unsupported_and_misplaced_keywords_refused() {
    let message = parse_error("*R_NET n 2\n");
    assert_eq!(message, "unit.spef:11: *R_NET is not supported");
    let net = star_net("n", &["*I u1:X O", "*I u2:A I"]);
    let message = parse_error(&format!("{net}*C_UNIT 1 PF\n"));
    assert!(message.starts_with("unit.spef:21: *C_UNIT after the first *D_NET"), "{message}");
    let message = parse_error("*D_NET n 2\n*CONN\n*I u1:X O Z\n*END\n");
    assert!(message.starts_with("unit.spef:13: unknown attribute 'Z'"), "{message}");
    let message = parse_error("*D_NET n 2\n*CONN\n*I u1:X Q\n*END\n");
    assert!(message.starts_with("unit.spef:13: bad direction 'Q'"), "{message}");
    let message = parse_error("*D_NET n 2\n*CONN\n*I u1:X O\n*CAP\n1 u1:X 1\n*CONN\n*END\n");
    assert!(message.starts_with("unit.spef:16: a second *CONN section in net n"), "{message}");
    let message = parse_error("*D_NET n 2\n*CAP\n1 u1:X 1\n*CONN\n*END\n");
    assert!(message.starts_with("unit.spef:14: *CONN after *CAP"), "{message}");
    let message = parse_error("*D_NET *4 2\n*END\n");
    assert!(message.starts_with("unit.spef:11: *4 is not in the *NAME_MAP"), "{message}");
    let message = parse_error(&format!("{net}{net}"));
    assert!(message.starts_with("unit.spef:21: net n is given twice (first at line 11)"), "{message}");
}

#[test]
fn bad_number_refused_with_line() {
    let net = star_net("n", &["*I u1:X O", "*I u2:A I"]);
    let message = parse_error(&net.replace("1 n:1 1.0", "1 n:1 1.0x"));
    assert_eq!(message, "unit.spef:16: bad number '1.0x'");
    let message = parse_error(&net.replace("2 n:1 u2:A 10", "2 n:1 u2:A 1e"));
    assert_eq!(message, "unit.spef:19: bad number '1e'");
    let message = parse_error(&net.replace("*D_NET n 0", "*D_NET n 0.1:0.2:0.3"));
    assert_eq!(message, "unit.spef:11: min:typ:max triplet '0.1:0.2:0.3' is not supported");
    let message = parse_error(&net.replace("2 n:1 u2:A 10", "2 n:1 u2:A -10"));
    assert_eq!(message, "unit.spef:19: resistance '-10' has a minus sign, but SPEF values of R, C and L are never negative");
    let message = parse_error(&net.replace("2 n:1 u2:A 10", "2 n:1 u2:A"));
    assert!(message.starts_with("unit.spef:19: bad *RES entry"), "{message}");
}

#[test]
fn missing_file_refused() {
    let path = case("does_not_exist.spef");
    let message = spef::read(&path).unwrap_err().to_string();
    println!("refused: {message}");
    assert!(message.starts_with(&format!("{}: cannot read the file", path.display())), "{message}");
}

#[test]
fn truncated_file_refused() {
    let path = case("truncated.spef");
    let message = spef::read(&path).unwrap_err().to_string();
    println!("refused: {message}");
    assert_eq!(message, format!("{}:29: the file ends inside net net2 (line 24), which has no *END", path.display()));

    // refuse a net that lacks *END before the next one
    let net = star_net("b", &["*I u3:X O", "*I u4:A I"]);
    let message = parse_error(&format!("*D_NET a 1\n*CONN\n*I u1:X O\n{net}"));
    assert_eq!(message, "unit.spef:14: *D_NET before the *END of net a (line 11)");
}

#[test]
fn not_a_spef_file_refused() {
    for (text, expected) in [
        ("", "empty.spef: not a SPEF file: no *SPEF line"),
        ("* SPICE deck\n", "empty.spef:1: not a SPEF file: expected *SPEF, found '*'"),
        ("*SPEF \"IEEE 1481-1998\"\n*C_UNIT 1 FF\n", "empty.spef:2: the file holds no *D_NET"),
    ] {
        let message = spef::parse(text, "empty.spef").unwrap_err().to_string();
        println!("refused: {message}");
        assert_eq!(message, expected);
    }
}

// Units

#[test]
fn units_convert_to_si() {
    let text = "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"u\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n\
                *T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 KOHM\n*L_UNIT 1 UH\n\
                *D_NET n 0.003\n*CONN\n*I u1:X O *S 0.015 0.025\n*I u2:A I *L 0.0017\n\
                *CAP\n1 n:1 0.002\n2 u2:A 0.001\n*RES\n1 u1:X n:1 0.25\n*INDUC\n1 n:1 u2:A 0.35\n*END\n";
    let spef = spef::parse(text, "units.spef").unwrap_or_else(|e| panic!("{e}"));
    let net = spef.net("n").unwrap();
    println!("NS, PF, KOHM, UH: {:?} {:?} {:?}", spef.units, net.connections[0].attributes, net.resistors);
    assert_eq!(net.connections[0].attributes.slew, Some([1.5e-11, 2.5e-11]));
    assert_eq!(net.connections[1].attributes.load, Some(1.7e-15));
    assert_eq!(net.total_capacitance, 3e-15);
    assert_eq!(net.capacitors[0].farads, 2e-15);
    assert_eq!(net.resistors[0].ohms, 250.0);
    assert_eq!(net.inductors[0].henries, 3.5e-7);
    assert_eq!(spef.units.time, Some(1e-9));
    assert_eq!(spef.units.resistance, Some(1e3));

    // join u2:A to the rest of the net by the inductor
    let full = net.to_net(None).unwrap();
    assert_eq!(full.inductors, vec![Inductor { a: full.node_index("n:1").unwrap(), b: 1, henries: 3.5e-7 }]);

    // read the other unit names and a multiplier other than 1
    let other = text
        .replace("*T_UNIT 1 NS", "*T_UNIT 1 PS")
        .replace("*C_UNIT 1 PF", "*C_UNIT 10 FF")
        .replace("*R_UNIT 1 KOHM", "*R_UNIT 1 OHM")
        .replace("*L_UNIT 1 UH", "*L_UNIT 1 HENRY")
        .replace("u2:A 0.35", "u2:A 3.5e-7");
    let spef = spef::parse(&other, "units.spef").unwrap_or_else(|e| panic!("{e}"));
    let net = spef.net("n").unwrap();
    println!("PS, 10 FF, OHM, HENRY: {:?}", spef.units);
    assert_eq!(net.connections[0].attributes.slew, Some([1.5e-14, 2.5e-14]));
    assert!((net.capacitors[0].farads - 2e-17).abs() < 1e-32);
    assert_eq!(net.resistors[0].ohms, 0.25);
    assert_eq!(net.inductors[0].henries, 3.5e-7);

    // refuse a bad unit and a value before its unit
    let message = spef::parse(&text.replace("*R_UNIT 1 KOHM", "*R_UNIT 1 KILO"), "units.spef").unwrap_err().to_string();
    assert_eq!(message, "units.spef:8: bad *R_UNIT line: '1 KILO'");
    let message = spef::parse(&text.replace("*L_UNIT 1 UH\n", ""), "units.spef").unwrap_err().to_string();
    println!("refused: {message}");
    assert_eq!(message, "units.spef:19: a value in *L_UNIT before the *L_UNIT line");
}

// Writer

/// The name that `write` gives a generated node: ports keep theirs, `nK`
/// becomes `NET:K` because the generators number internal nodes in order.
fn written_name(net: &Net, node: usize) -> String {
    let name = &net.nodes[node];
    match name.strip_prefix('n') {
        Some(index) if index.bytes().all(|b| b.is_ascii_digit()) => format!("{}:{index}", net.name),
        _ => name.clone(),
    }
}

fn assert_same_values(original: &Net, read: &Net) {
    let ours = |node: usize| written_name(original, node);
    let theirs = |node: usize| read.nodes[node].clone();
    assert_eq!(port_list(original), port_list(read));
    assert_eq!(original.nodes.len(), read.nodes.len());
    let resistors = |net: &Net, name: &dyn Fn(usize) -> String| {
        net.resistors.iter().map(|r| (name(r.a), name(r.b), r.ohms.to_bits())).collect::<Vec<_>>()
    };
    assert_eq!(resistors(original, &ours), resistors(read, &theirs));
    let capacitors = |net: &Net, name: &dyn Fn(usize) -> String| {
        net.capacitors.iter().map(|c| (name(c.node), c.farads.to_bits())).collect::<Vec<_>>()
    };
    assert_eq!(capacitors(original, &ours), capacitors(read, &theirs));
    let couplings = |net: &Net, name: &dyn Fn(usize) -> String| {
        net.couplings.iter().map(|c| (name(c.node), c.other.clone(), c.farads.to_bits())).collect::<Vec<_>>()
    };
    assert_eq!(couplings(original, &ours), couplings(read, &theirs));
    let inductors = |net: &Net, name: &dyn Fn(usize) -> String| {
        net.inductors.iter().map(|l| (name(l.a), name(l.b), l.henries.to_bits())).collect::<Vec<_>>()
    };
    assert_eq!(inductors(original, &ours), inductors(read, &theirs));
}

fn round_trip(nets: &[Net], design: &str) {
    let text = spef::write(nets, design);
    println!("wrote {} bytes for {} nets", text.len(), nets.len());
    let spef = spef::parse(&text, "roundtrip.spef").unwrap_or_else(|e| panic!("{e}\n{text}"));
    assert_eq!(spef.design, design);
    assert_eq!(spef.nets.len(), nets.len());

    let mut back = Vec::new();
    for original in nets {
        let read = spef.net(&original.name).unwrap();
        assert_eq!(read.total_capacitance.to_bits(), original.total_capacitance().to_bits());
        let net = read.to_net(None).unwrap_or_else(|e| panic!("{e}"));
        println!(
            "{}: {} nodes, {} resistors, ports {:?}",
            net.name,
            net.nodes.len(),
            net.resistors.len(),
            port_list(&net)
        );
        assert_same_values(original, &net);
        back.push(net);
    }

    // write the read nets again, byte for byte
    assert_eq!(spef::write(&back, design), text);
}

fn rename_port(net: &mut Net, index: usize, name: &str) {
    net.ports[index].name = name.to_string();
    net.nodes[net.ports[index].node] = name.to_string();
}

#[test]
fn write_reads_back_to_the_same_values() {
    let ladder = generate::ladder("ladder10", 10, 500.0, 22e-15, 11).unwrap();
    let shape = TreeShape { trunk: 3, branches: vec![2, 4, 1] };
    let tree = generate::tree("tree3", &shape, 120.0, 3.3e-15, 12).unwrap();
    round_trip(std::slice::from_ref(&ladder), "ladder");
    round_trip(std::slice::from_ref(&tree), "tree");

    // write several nets with escaped names, couplings and an inductor
    let mut tree = tree;
    rename_port(&mut tree, 0, "tree_in");
    rename_port(&mut tree, 1, "ld0.pin[2]");
    rename_port(&mut tree, 2, "tree_ld1");
    rename_port(&mut tree, 3, "tree_ld2");
    tree.couplings.push(Coupling { node: 2, other: "aggressor".into(), far: None, farads: 1.25e-16 });
    tree.couplings.push(Coupling { node: 5, other: "victim_b".into(), far: None, farads: 7.1e-17 });
    let mut line = generate::ladder("line", 3, 80.0, 5e-15, 13).unwrap();
    rename_port(&mut line, 0, "line_in");
    rename_port(&mut line, 1, "line_out");
    line.inductors.push(Inductor { a: 1, b: 2, henries: 2.5e-10 });
    round_trip(&[ladder, tree, line], "several");
}

#[test]
fn written_names_never_merge_nodes() {
    // name a port like the first internal node and quote the design name
    let mut net = generate::ladder("lad", 3, 100.0, 1e-15, 2).unwrap();
    rename_port(&mut net, 1, "lad:1");
    let text = spef::write(std::slice::from_ref(&net), "top \"q\"");
    let spef = spef::parse(&text, "names.spef").unwrap_or_else(|e| panic!("{e}\n{text}"));
    let back = spef.net("lad").unwrap().to_net(None).unwrap();
    println!("design {:?}, nodes {:?}", spef.design, back.nodes);
    assert_eq!(spef.design, "top \"q\"");
    assert_eq!(back.nodes.len(), net.nodes.len());
    assert_eq!(port_list(&back), port_list(&net));
    assert!(back.nodes.contains(&"lad:2".to_string()) && !back.nodes.contains(&"n1".to_string()));
}

#[test]
fn write_is_readable_in_opensta_form() {
    let net = generate::ladder("lad", 2, 100.0, 1e-15, 1).unwrap();
    let text = spef::write(&[net], "top");
    println!("{text}");
    for line in [
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "*PORTS\ndrv I\nld0 O\n",
        "*CONN\n*P drv I\n*P ld0 O\n",
        "1 drv lad:1 ",
        "2 lad:1 ld0 ",
    ] {
        assert!(text.contains(line), "missing '{line}'");
    }
    assert!(!text.contains("n1"), "an internal node kept its generator name");
}

#[test]
fn a_large_section_is_refused_at_its_first_bad_line() {
    let net = generate::ladder("big", 20_000, 2.0, 1e-16, 5).unwrap();
    let mut lines: Vec<String> = spef::write(&[net], "big").lines().map(String::from).collect();
    let res = lines.iter().position(|line| line == "*RES").unwrap();
    lines.insert(res + 100, "// a note".to_string());
    lines.insert(res + 200, String::new());
    let spef = spef::parse(&lines.join("\n"), "big.spef").unwrap_or_else(|e| panic!("{e}"));
    let net = spef.net("big").unwrap();
    println!("20000 sections with a comment and a blank line among the resistors: {} resistors", net.resistors.len());
    assert_eq!(net.resistors.len(), 20_000);
    assert_eq!(net.resistors[150].line, res + 1 + 151 + 1, "line of resistor 151, after the comment");

    // find the earlier of two bad lines, far apart in the section
    let mut bad = lines.clone();
    for at in [res + 15_000, res + 9_000] {
        bad[at] = format!("{} 1x", bad[at].rsplit_once(' ').unwrap().0);
    }
    let message = spef::parse(&bad.join("\n"), "big.spef").expect_err("refused").to_string();
    println!("two bad numbers: {message}");
    assert!(message.starts_with(&format!("big.spef:{}: bad number", res + 9_001)), "{message}");

    // count every line when the file ends inside the net
    lines.pop();
    let message = spef::parse(&lines.join("\n"), "big.spef").expect_err("refused").to_string();
    println!("no *END: {message}");
    assert!(message.starts_with(&format!("big.spef:{}: the file ends inside net big", lines.len())), "{message}");
}

#[test]
fn reads_a_large_file_in_linear_time() {
    let sections = 130_000;
    let net = generate::ladder("big", sections, 2.0, 1e-16, 5).unwrap();
    let text = spef::write(&[net], "big");
    let megabytes = text.len() as f64 / 1e6;

    let start = Instant::now();
    let spef = spef::parse(&text, "big.spef").unwrap_or_else(|e| panic!("{e}"));
    let parsed = start.elapsed();
    let net = spef.net("big").unwrap().to_net(None).unwrap();
    let total = start.elapsed();
    println!("{megabytes:.1} MB: parsed in {parsed:?}, net built in {total:?}");
    assert!(megabytes > 10.0, "the file is only {megabytes:.1} MB");
    assert_eq!(net.resistors.len(), sections);

    // bound the time loosely, since a quadratic node lookup takes minutes here
    assert!(total.as_secs_f64() < 20.0, "reading took {total:?}");
}

// Element numbers, value ranges and long tokens

#[test]
fn repeated_element_numbers_refused_with_both_lines() {
    println!("a *RES number given twice, a *CAP number given twice, and numbers out of order");
    let net = star_net("n", &["*I u1:X O", "*I u2:A I"]);
    let message = parse_error(&net.replace("2 n:1 u2:A 10", "1 n:1 u2:A 10"));
    assert_eq!(message, "unit.spef:19: *RES element 1 of net n is given twice (lines 18 and 19)");
    let message = parse_error(&net.replace("*CAP\n1 n:1 1.0\n", "*CAP\n7 n:1 1.0\n7 u2:A 0.5\n"));
    assert_eq!(message, "unit.spef:17: *CAP element 7 of net n is given twice (lines 16 and 17)");

    // find a repeat among numbers out of order, and take distinct ones
    let three = star_net("t", &["*I u1:X O", "*I u2:A I", "*I u3:A I"]);
    let message = parse_error(&three.replace("1 t:1 u1:X", "3 t:1 u1:X"));
    assert_eq!(message, "unit.spef:21: *RES element 3 of net t is given twice (lines 19 and 21)");
    let swapped = three.replace("1 t:1 u1:X", "9 t:1 u1:X").replace("2 t:1 u2:A", "4 t:1 u2:A");
    assert_eq!(parse(&swapped).nets[0].resistors.len(), 3);
}

#[test]
fn values_outside_the_stated_range_refused() {
    println!("each range at its ends and just past them, in the file's own units");
    let net = star_net("n", &["*I u1:X O", "*I u2:A I"]);
    let resistor = |value: &str| net.replace("2 n:1 u2:A 10", &format!("2 n:1 u2:A {value}"));
    let capacitor = |value: &str| net.replace("1 n:1 1.0", &format!("1 n:1 {value}"));
    for accepted in [resistor("1e9"), resistor("1e-6"), capacitor("1e6"), capacitor("0")] {
        parse(&accepted);
    }
    let cases = [
        (resistor("1.001e9"), "unit.spef:19: resistance '1.001e9' is 1.001e9 ohm, outside the range of 1e-6 to 1e9 ohm that odrin reads"),
        (resistor("1e300"), "unit.spef:19: resistance '1e300' is 1e300 ohm, outside the range of 1e-6 to 1e9 ohm that odrin reads"),
        (resistor("0.99e-6"), "unit.spef:19: resistance '0.99e-6' is 9.9e-7 ohm, outside the range"),
        (resistor("0"), "unit.spef:19: resistance '0' is 0 ohm, outside the range"),
        (capacitor("1.001e6"), "unit.spef:16: capacitance '1.001e6' is 1.001e-9 F, outside the range of 0 to 1e-9 F that odrin reads"),
        (capacitor("-1"), "unit.spef:16: capacitance '-1' has a minus sign"),
        (net.replace("*D_NET n 0", "*D_NET n 2e6"), "unit.spef:11: capacitance '2e6' is 2e-9 F, outside the range"),
    ];
    for (text, expected) in cases {
        let message = parse_error(&text);
        assert!(message.starts_with(expected), "{message}");
    }
    let inductor = format!("{}*INDUC\n1 n:1 u2:A 2e-6\n*END\n", net.trim_end().trim_end_matches("*END"));
    let message = parse_error(&inductor);
    assert!(message.starts_with("unit.spef:21: inductance '2e-6' is 2e-6 H, outside the range of 0 to 1e-6 H"), "{message}");
}

#[test]
fn values_with_a_minus_sign_are_refused_with_their_line() {
    println!("-0, -0.0, -1e-15 and -0e0 as a *CAP value, a *RES value, an *INDUC value and the *D_NET total");
    let net = star_net("n", &["*I u1:X O", "*I u2:A I"]);
    let inductor = format!("{}*INDUC\n1 n:1 u2:A 1e-9\n*END\n", net.trim_end().trim_end_matches("*END"));
    for token in ["-0", "-0.0", "-1e-15", "-0e0"] {
        let places = [
            (net.replace("1 n:1 1.0", &format!("1 n:1 {token}")), 16, "capacitance"),
            (net.replace("2 n:1 u2:A 10", &format!("2 n:1 u2:A {token}")), 19, "resistance"),
            (inductor.replace("u2:A 1e-9", &format!("u2:A {token}")), 21, "inductance"),
            (net.replace("*D_NET n 0", &format!("*D_NET n {token}")), 11, "capacitance"),
        ];
        for (text, line, quantity) in places {
            let message = parse_error(&text);
            let expected = format!("unit.spef:{line}: {quantity} '{token}' has a minus sign, but SPEF values of R, C and L are never negative");
            assert_eq!(message, expected);
        }
    }

    // read a plus sign and a bare zero
    println!("+0.5 and 0 as a *CAP value, +10 as a *RES value and +0 as the *D_NET total");
    let signed = net.replace("1 n:1 1.0", "1 n:1 +0.5").replace("2 n:1 u2:A 10", "2 n:1 u2:A +10").replace("*D_NET n 0", "*D_NET n +0");
    let read = parse(&signed);
    let read = read.net("n").unwrap();
    assert_eq!((read.capacitors[0].farads, read.resistors[1].ohms, read.total_capacitance), (0.5e-15, 10.0, 0.0));
    let zero = parse(&format!("{net}{}", star_net("m", &["*I u3:X O", "*I u4:A I"]).replace("1 m:1 1.0", "1 m:1 0")));
    assert_eq!(zero.net("m").unwrap().capacitors[0].farads, 0.0);
}

#[test]
fn a_net_without_capacitance_is_refused() {
    println!("a net with no *CAP section, and one whose *CAP entries are all 0");
    let net = star_net("n", &["*I u1:X O", "*I u2:A I"]);
    let spef = parse(&net.replace("*CAP\n1 n:1 1.0\n", ""));
    let message = net_error(&spef, "n", None);
    assert_eq!(message, "net n: no *CAP section (the net starts at line 11), so it has no capacitance and no delay to reduce");
    let spef = parse(&net.replace("1 n:1 1.0", "1 n:1 0"));
    let message = net_error(&spef, "n", None);
    assert!(message.starts_with("net n: every *CAP entry is 0"), "{message}");
}

#[test]
fn long_tokens_are_cut_in_messages() {
    println!("a token of 500,000 characters in a *CAP line and as a keyword");
    let net = star_net("n", &["*I u1:X O", "*I u2:A I"]);
    let long = "x".repeat(500_000);
    let message = parse_error(&net.replace("1 n:1 1.0", &format!("1 n:1 1.0{long}")));
    assert!(message.len() < 200 && message.ends_with("...' (500003 characters)"), "{message}");
    let message = parse_error(&format!("*{long}\n{net}"));
    assert!(message.len() < 200 && message.contains("(500001 characters)"), "{message}");
}

#[test]
fn port_names_lose_the_space_after_a_comma() {
    println!("odrin info with --ports 'drv, ld0' and with an empty name in the list");
    let odrin = env!("CARGO_BIN_EXE_odrin");
    let net = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/net_ladder3.spef");
    let spaced = std::process::Command::new(odrin).arg("info").arg(&net).args(["--ports", "drv, ld0"]).output().unwrap();
    println!("  {}", String::from_utf8_lossy(&spaced.stdout).trim());
    assert!(spaced.status.success(), "{}", String::from_utf8_lossy(&spaced.stderr));
    let empty = std::process::Command::new(odrin).arg("info").arg(&net).args(["--ports", "drv,,ld0"]).output().unwrap();
    let stderr = String::from_utf8_lossy(&empty.stderr);
    println!("  {}", stderr.lines().next().unwrap_or(""));
    assert!(!empty.status.success() && stderr.contains("an empty name in the list"));
    let unknown = std::process::Command::new(odrin).arg("info").arg(&net).args(["--ports", "drv,ld9"]).output().unwrap();
    let stderr = String::from_utf8_lossy(&unknown.stderr);
    println!("  {}", stderr.trim());
    assert!(stderr.contains(&format!("{}: net net_ladder3: no node named 'ld9'", net.display())));
}

// Escaped names

/// The path of a file in a scratch folder of its own, emptied first.
fn scratch(folder: &str, name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(folder);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

#[test]
fn a_net_name_with_an_escaped_space_reads_and_writes_back() {
    println!("escaped_space.spef: net\\ a read as the net 'net a', written and read back");
    let spef = spef::read(&case("escaped_space.spef")).unwrap_or_else(|e| panic!("{e}"));
    let read = spef.net("net a").expect("net a");
    assert_eq!(read.name, "net a");
    assert_eq!(spef.net(r"net\ a").map(|n| n.line), Some(20));
    let net = read.to_net(None).unwrap_or_else(|e| panic!("{e}"));
    println!("  nodes {:?}, ports {:?}", net.nodes, port_list(&net));
    assert_eq!(net.nodes, names(&["drv", "ld0", "net a:1", "net a:2"]));
    assert_eq!(port_list(&net), vec![("drv".into(), Role::Driver), ("ld0".into(), Role::Load)]);
    assert_eq!((net.resistors.len(), net.capacitors.len()), (3, 3));

    // write it, escaped, and read it back to the same net
    let text = spef::write(std::slice::from_ref(&net), "escaped_space");
    for line in ["*D_NET net\\ a ", "\n1 net\\ a:1 ", "\n1 drv net\\ a:1 44.383102359704765\n"] {
        assert!(text.contains(line), "missing {line:?} in\n{text}");
    }
    let again = spef::parse(&text, "written.spef").unwrap_or_else(|e| panic!("{e}\n{text}"));
    let back = again.net("net a").expect("net a").to_net(None).unwrap_or_else(|e| panic!("{e}"));
    println!("  read back: nodes {:?}", back.nodes);
    assert_eq!(back, net);
    assert_eq!(spef::write(&[back], "escaped_space"), text);
}

#[test]
fn a_net_name_with_an_escaped_space_reduces_and_checks() {
    println!("odrin reduce of escaped_space.spef, then odrin check of its model against it at tt_025C_1v80");
    let binary = env!("CARGO_BIN_EXE_odrin");
    let model = scratch("escaped-space", "net a.red");
    let folder = model.parent().unwrap().to_path_buf();
    let source = case("escaped_space.spef");
    let run = Command::new(binary).arg("reduce").arg(&source).arg("-o").arg(&model).current_dir(&folder).output().unwrap();
    println!("  {}", String::from_utf8_lossy(&run.stdout).lines().next().unwrap_or(""));
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let red = RedFile::read(&model).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(red.net, "net a");

    // play the model back against the net
    let run = Command::new(binary)
        .arg("check")
        .arg(&model)
        .arg("--against")
        .arg(&source)
        .args(["--corner", "tt_025C_1v80"])
        .current_dir(&folder)
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&run.stdout);
    let summary: Vec<&str> = stdout.lines().filter(|l| l.starts_with("net ") || l.starts_with("worst") || l.starts_with("every")).collect();
    println!("{}", summary.join("\n"));
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    assert!(stdout.contains("net net a: 2 ports") && stdout.contains("every figure is within"), "{stdout}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_lone_backslash_at_the_end_of_a_line_is_refused() {
    println!("a backslash that escapes nothing at the end of a *CAP, *RES, *D_NET and *CONN line");
    let net = star_net("n", &["*I u1:X O", "*I u2:A I"]);
    let places = [
        (net.replace("1 n:1 1.0", "1 n:1 1.0\\"), 16),
        (net.replace("2 n:1 u2:A 10", "2 n:1 u2:A 10 \\"), 19),
        (net.replace("*D_NET n 0", "*D_NET n\\"), 11),
        (net.replace("*I u1:X O", "*I u1:X O\\\\\\"), 13),
    ];
    for (text, line) in places {
        let message = parse_error(&text);
        assert_eq!(message, format!("unit.spef:{line}: the line ends in a backslash that escapes nothing"));
    }

    // keep an escaped backslash at the end of a name
    let kept = parse(&net.replace("u2:A", "u2:A\\\\"));
    println!("  escaped backslash: {:?}", kept.net("n").unwrap().connections[1].name);
    assert_eq!(kept.net("n").unwrap().connections[1].name, "u2:A\\");

    // refuse it in odrin info with the file and line
    let lone = scratch("lone-backslash", "lone.spef");
    let text = std::fs::read_to_string(case("escaped_space.spef")).unwrap().replace(" 5.990129116592602\n", "\\\n");
    std::fs::write(&lone, text).unwrap();
    let run = Command::new(env!("CARGO_BIN_EXE_odrin")).arg("info").arg(&lone).output().unwrap();
    let stderr = String::from_utf8_lossy(&run.stderr);
    println!("  odrin info: {}", stderr.trim());
    assert_eq!(run.status.code(), Some(1), "{stderr}");
    assert!(stderr.starts_with(&format!("odrin: {}:26: the line ends in a backslash", lone.display())), "{stderr}");
    std::fs::remove_dir_all(lone.parent().unwrap()).unwrap();
}
