// The gcd design's routed SPEF

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use odrin::kit;
use odrin::model::red::{self, OrderRequest, RedFile};
use odrin::net::spef::{self, ConnKind, Connection, Direction, Spef, SpefNet};
use odrin::net::{Net, Role};
use odrin::playback;

const FIXTURE: &str = "tests/fixtures/gcd/6_final.spef";

fn fixture() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(FIXTURE)
}

fn gcd() -> Spef {
    spef::read(&fixture()).unwrap_or_else(|e| panic!("{e}"))
}

fn port_list(net: &Net) -> Vec<(String, Role)> {
    net.ports.iter().map(|p| (p.name.clone(), p.role)).collect()
}

fn build(file: &Spef, name: &str) -> Net {
    let net = file.net(name).unwrap_or_else(|| panic!("no net {name} in {FIXTURE}"));
    net.to_net(None).unwrap_or_else(|e| panic!("{e}"))
}

/// Entries of the file counted from its lines alone, without the reader.
#[derive(Debug, Default, PartialEq)]
struct LineCounts {
    nets: usize,
    connections: usize,
    capacitors: usize,
    resistors: usize,
}

fn count_lines(text: &str) -> LineCounts {
    let mut counts = LineCounts::default();
    let mut section = "";
    for line in text.lines() {
        let Some(first) = line.split_whitespace().next() else { continue };
        match first {
            "*D_NET" => counts.nets += 1,
            "*CONN" | "*CAP" | "*RES" | "*END" => section = first,
            "*P" | "*I" if section == "*CONN" => counts.connections += 1,
            _ if section == "*CAP" => counts.capacitors += 1,
            _ if section == "*RES" => counts.resistors += 1,
            _ => {}
        }
    }
    counts
}

#[derive(Debug, Default, PartialEq)]
struct Outcomes {
    by_pin: usize,
    by_input_port: usize,
    no_driver: usize,
    two_drivers: usize,
    bidirectional: usize,
}

/// Sorts a net by the driver rule. A refusal for any other reason fails the test.
fn sort(net: &SpefNet, outcomes: &mut Outcomes) -> Option<Net> {
    match net.to_net(None) {
        Ok(built) => {
            let driver = net.connections.iter().find(|c| c.name == built.driver().name).expect("driver entry");
            match driver.kind {
                ConnKind::Pin => outcomes.by_pin += 1,
                ConnKind::Port => outcomes.by_input_port += 1,
            }
            Some(built)
        }
        Err(error) => {
            let message = error.to_string();
            if message.contains("bidirectional entry") {
                outcomes.bidirectional += 1;
            } else if message.contains("no driver among") {
                outcomes.no_driver += 1;
            } else if message.contains(" drivers (") {
                outcomes.two_drivers += 1;
            } else {
                panic!("refused outside the driver rule: {message}");
            }
            println!("  refused: {message}");
            None
        }
    }
}

fn odrin(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_odrin"))
        .args(arguments)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("odrin runs")
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("gcd-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

#[test]
fn every_gcd_net_is_read_and_sorted_by_the_driver_rule() {
    println!("reading {FIXTURE} whole");
    let text = std::fs::read_to_string(fixture()).unwrap();
    let file = gcd();

    // compare the reader with a plain count of the lines
    let lines = count_lines(&text);
    let read = LineCounts {
        nets: file.nets.len(),
        connections: file.nets.iter().map(|n| n.connections.len()).sum(),
        capacitors: file.nets.iter().map(|n| n.capacitors.len()).sum(),
        resistors: file.nets.iter().map(|n| n.resistors.len()).sum(),
    };
    println!("  lines {lines:?}");
    println!("  read  {read:?}");
    assert_eq!(read, lines);
    assert_eq!(lines, LineCounts { nets: 504, connections: 1430, capacitors: 9464, resistors: 1416 });

    // sort every net
    let mut outcomes = Outcomes::default();
    let mut ports = 0;
    let mut output_port_loads = 0;
    for net in &file.nets {
        if let Some(built) = sort(net, &mut outcomes) {
            ports += built.ports.len();
            let is_output_port = |name: &str| {
                let output = |c: &&Connection| c.kind == ConnKind::Port && c.direction == Direction::Output;
                net.connections.iter().filter(output).any(|c| c.name == name)
            };
            output_port_loads += built.loads().iter().filter(|p| is_output_port(&p.name)).count();
        }
    }
    println!("  {outcomes:?}");
    println!("  {ports} ports in the built nets, {output_port_loads} of them output ports loading their net");
    let expected =
        Outcomes { by_pin: 468, by_input_port: 36, no_driver: 0, two_drivers: 0, bidirectional: 0 };
    assert_eq!(outcomes, expected);
    assert_eq!(ports, lines.connections);
    assert_eq!(output_port_loads, 18);

    // check that every design port names a net with its own *P entry
    assert_eq!(file.ports.len(), 54);
    for port in &file.ports {
        let net = file.net(&port.name).unwrap_or_else(|| panic!("port {} has no net", port.name));
        let entry = net.connections.iter().find(|c| c.kind == ConnKind::Port).expect("*P entry");
        assert_eq!((entry.name.as_str(), entry.direction), (port.name.as_str(), port.direction));
    }

    // take the tie-cell nets, driven like any output pin
    for name in ["net_1", "net_2"] {
        let net = build(&file, name);
        let driver = file.net(name).unwrap().connections.iter().find(|c| c.name == net.driver().name).unwrap();
        let cell = driver.attributes.cell.as_deref().expect("*D cell");
        println!("  {name}: driven by {} ({cell}), {} loads", driver.name, net.loads().len());
        assert_eq!(cell, "sky130_fd_sc_hd__conb_1");
        assert!(driver.name.ends_with(":HI"), "{}", driver.name);
    }
}

#[test]
fn gcd_port_nets_follow_the_driver_rule() {
    println!("R1: input-port and output-port nets of {FIXTURE}");
    let file = gcd();

    // take the input ports clk and req_msg[9]
    let clk = build(&file, "clk");
    println!("  clk: {:?}", port_list(&clk));
    assert_eq!(port_list(&clk), vec![("clk".into(), Role::Driver), ("clkbuf_0_clk:A".into(), Role::Load)]);
    assert_eq!(port_list(&build(&file, "*120")), port_list(&clk));
    let entries = &file.net("clk").unwrap().connections;
    assert_eq!((entries[0].kind, entries[0].direction), (ConnKind::Port, Direction::Input));
    assert_eq!((entries[1].kind, entries[1].direction), (ConnKind::Pin, Direction::Input));
    assert_eq!(entries[1].attributes.cell.as_deref(), Some("sky130_fd_sc_hd__clkbuf_8"));

    let request = build(&file, "req_msg[9]");
    println!("  req_msg[9]: {:?}", port_list(&request));
    assert_eq!(port_list(&request), vec![("req_msg[9]".into(), Role::Driver), ("input34:A".into(), Role::Load)]);

    // take the output port resp_msg[6]
    let response = build(&file, "resp_msg[6]");
    println!("  resp_msg[6]: {:?}", port_list(&response));
    assert_eq!(port_list(&response), vec![("output51:X".into(), Role::Driver), ("resp_msg[6]".into(), Role::Load)]);
    assert_eq!(port_list(&build(&file, "*175")), port_list(&response));
    let entries = &file.net("resp_msg[6]").unwrap().connections;
    assert_eq!((entries[0].kind, entries[0].direction), (ConnKind::Port, Direction::Output));
    assert_eq!((entries[1].kind, entries[1].direction), (ConnKind::Pin, Direction::Output));
}

#[test]
fn largest_gcd_net_comes_out_full_order() {
    println!("R9: the net of {FIXTURE} with the most pins, at q = 2, auto and 3");
    let file = gcd();
    let largest = file.nets.iter().max_by_key(|n| n.connections.len()).unwrap();
    let net = largest.to_net(None).unwrap();
    let unknowns = net.nodes.len() + net.ports.len();
    println!("  {}: {} pins, {} nodes, {} unknowns", net.name, net.ports.len(), net.nodes.len(), unknowns);
    assert_eq!(net.name, "net_1");
    assert_eq!((net.ports.len(), net.nodes.len(), unknowns), (23, 42, 65));

    // write the net whole, since 2 x 23 states already exceed its 42 nodes
    for request in [OrderRequest::Given(2), OrderRequest::Auto, OrderRequest::Given(3)] {
        let model = red::build(&net, FIXTURE, request, 0.0, 20e-12).unwrap();
        println!("  {request:?}: q = {} ({}), order {}, full order {}", model.q, model.q_criterion, model.order, model.full_order);
        assert_eq!((model.order, model.full_order), (65, true));
    }
}

#[test]
fn full_order_model_of_the_largest_gcd_net_plays_back_exactly() {
    println!("R9: net_1 written unreduced at q = 2, played back with the hd buf_4 at tt, one point");
    let file = gcd();
    let net = build(&file, "net_1");
    let model = red::build(&net, FIXTURE, OrderRequest::Given(2), 0.0, 20e-12).unwrap();
    assert!(model.full_order);

    let corner = kit::corner("tt_025C_1v80").unwrap();
    let cell = "sky130_fd_sc_hd__buf_4";
    let (driver, cells) = odrin::stage::driver(cell, &corner).unwrap();
    let mut deck = playback::playback_deck(&model, &net, vec![driver]).unwrap();
    deck.slews = vec![60e-12];
    deck.cloads = vec![7e-15];
    deck.settle = playback::settle(&[cell], std::slice::from_ref(&corner), &net, &deck.points()).unwrap();
    let checked = playback::run(&playback::simulator(&corner, cells, None), &deck).unwrap();

    // name every load pin as the SPEF does
    let loads: BTreeSet<&str> = net.loads().iter().map(|p| p.name.as_str()).collect();
    let measured: BTreeSet<&str> = checked.comparisons.iter().map(|c| c.load.as_str()).collect();
    assert_eq!(measured, loads);
    assert!(measured.iter().all(|name| name.contains(':')), "{measured:?}");

    let (worst, at) = checked
        .comparisons
        .iter()
        .map(|c| ((c.full - c.reduced).abs(), c))
        .max_by(|a, b| a.0.total_cmp(&b.0))
        .unwrap();
    println!(
        "  largest difference {:.2e} ps ({} {:?} {:?}) over {} figures at {} load pins",
        worst * 1e12,
        at.load,
        at.figure,
        at.edge,
        checked.comparisons.len(),
        loads.len()
    );
    assert_eq!(checked.comparisons.len(), 22 * 3 * 2);
    assert!(worst < 0.05e-12, "{worst}");
}

#[test]
fn reduce_from_the_command_line_on_the_gcd_file() {
    println!("odrin reduce {FIXTURE} on net_1, net370 and a net that is not there");
    let folder = scratch("reduce");

    // reduce the largest net, order chosen and given
    for (q, order) in [("auto", "order 65"), ("3", "order 65")] {
        let output = folder.join(format!("net_1_q{q}.red"));
        let run = odrin(&["reduce", FIXTURE, "--net", "net_1", "--q", q, "-o", output.to_str().unwrap()]);
        let stdout = String::from_utf8_lossy(&run.stdout);
        println!("{stdout}");
        assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
        assert!(stdout.contains("net net_1: 23 ports") && stdout.contains(order), "{stdout}");
        assert!(stdout.contains("full order"), "{stdout}");
        let model = RedFile::read(&output).unwrap();
        assert_eq!((model.net.as_str(), model.ports.len()), ("net_1", 23));
        assert_eq!(model.ports[0].name, "_119__1:HI");
    }

    // reduce a two-pin net with four resistors
    let output = folder.join("net370.red");
    let run = odrin(&["reduce", FIXTURE, "--net", "net370", "-o", output.to_str().unwrap()]);
    let stdout = String::from_utf8_lossy(&run.stdout);
    println!("{stdout}");
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let model = RedFile::read(&output).unwrap();
    let ports: Vec<(&str, &str)> = model.ports.iter().map(|p| (p.name.as_str(), p.role.as_str())).collect();
    assert_eq!(ports, vec![("rebuffer352:X", "driver"), ("output38:A", "load")]);

    // refuse an unknown net and write nothing, not even a temporary file
    let empty = scratch("unknown");
    let output = empty.join("missing.red");
    let run = odrin(&["reduce", FIXTURE, "--net", "net_9999", "-o", output.to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&run.stderr);
    println!("  refused: {}", stderr.trim());
    assert!(!run.status.success());
    assert!(stderr.contains("no net net_9999"), "{stderr}");
    assert_eq!(std::fs::read_dir(&empty).unwrap().count(), 0);
}
