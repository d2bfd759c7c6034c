// Coupling capacitance as sta loads it

use std::path::Path;
use std::process::Command;

use odrin::kit::Library;
use odrin::net::{Capacitor, Coupling, Net, Port, Resistor, Role, spef};
use odrin::sta::CALCULATORS;

const GROUND: f64 = 5e-15;
const COUPLING: f64 = 10e-15;

/// Line that the script prints ahead of each calculator's path report.
const MARKER: &str = "calculator";

/// One section from `NAME_drv` to `NAME_ld0` with its coupling to the other net's load.
fn one(name: &str, other: &str) -> Net {
    let mut net = Net { name: name.into(), ..Net::default() };
    let (driver, load) = (net.intern(&format!("{name}_drv")), net.intern(&format!("{name}_ld0")));
    net.ports = vec![
        Port { name: format!("{name}_drv"), node: driver, role: Role::Driver },
        Port { name: format!("{name}_ld0"), node: load, role: Role::Load },
    ];
    net.resistors.push(Resistor { a: driver, b: load, ohms: 100.0 });
    net.capacitors.push(Capacitor { node: load, farads: GROUND });
    net.couplings.push(Coupling { node: load, other: other.into(), far: Some(format!("{other}_ld0")), farads: COUPLING });
    net
}

/// The `*CAP` lines of one net that name a node on the far side.
fn coupling_lines<'a>(text: &'a str, net: &str) -> Vec<&'a str> {
    let header = format!("*D_NET {net} ");
    let Some(start) = text.find(&header) else {
        return Vec::new();
    };
    let body = &text[start..];
    let body = &body[..body.find("*END").unwrap_or(body.len())];
    let mut lines = Vec::new();
    let mut in_caps = false;
    for line in body.lines() {
        if line.starts_with('*') {
            in_caps = line == "*CAP";
            continue;
        }
        if in_caps && line.split_whitespace().count() == 4 {
            lines.push(line);
        }
    }
    lines
}

/// The file that odrin writes for the group, with each driver port turned
/// into the output pin of a buffer, as `write_driven` names a driver.
fn driven(text: &str, nets: &[&str]) -> String {
    let mut out = String::new();
    for line in text.lines() {
        let mut words: Vec<String> = line.split_whitespace().map(String::from).collect();
        for net in nets {
            let port = format!("{net}_drv");
            let pin = format!("{net}_buf:X");
            if words == [port.as_str(), "I"] {
                words.clear();
            } else if words == ["*P", port.as_str(), "I"] {
                words = vec!["*I".into(), pin.clone(), "O".into()];
            } else {
                for word in words.iter_mut().filter(|word| **word == port) {
                    *word = pin.clone();
                }
            }
        }
        if words.is_empty() && !line.trim().is_empty() {
            continue;
        }
        out.push_str(&words.join(" "));
        out.push('\n');
    }
    out
}

fn verilog(nets: &[&str]) -> String {
    let inputs: Vec<String> = nets.iter().map(|net| format!("{net}_in")).collect();
    let loads: Vec<String> = nets.iter().map(|net| format!("{net}_ld0")).collect();
    let mut text = format!("module top ({}, {});\n", inputs.join(", "), loads.join(", "));
    for input in &inputs {
        text.push_str(&format!("  input {input};\n"));
    }
    for load in &loads {
        text.push_str(&format!("  output {load};\n"));
    }
    for net in nets {
        text.push_str(&format!("  wire {net};\n"));
    }
    text.push('\n');
    for net in nets {
        text.push_str(&format!("  sky130_fd_sc_hd__buf_1 {net}_buf (.A({net}_in), .X({net}));\n"));
    }
    text.push('\n');
    for net in nets {
        text.push_str(&format!("  assign {net}_ld0 = {net};\n"));
    }
    text.push_str("endmodule\n");
    text
}

fn script(liberty: &Path, flag: &str, factor: u32) -> String {
    let mut text = format!("read_liberty {{{}}}\nread_verilog top.v\nlink_design top\nset_cmd_units -capacitance fF\n", liberty.display());
    text.push_str(&format!("read_spef {flag} -coupling_reduction_factor {factor} pair.spef\n"));
    text.push_str("report_net -digits 4 a\n");
    for calculator in CALCULATORS {
        text.push_str(&format!("set_delay_calculator {calculator}\nputs \"{MARKER} {calculator}\"\n"));
        text.push_str("report_checks -unconstrained -from [get_ports a_in] -to [get_ports a_ld0] -fields {cap} -format json\n");
    }
    text
}

/// Runs sta on the script and refuses any output that warns or errs.
fn run_sta(folder: &Path) -> String {
    let output = Command::new("sta").args(["-no_init", "-no_splash", "-exit", "script.tcl"]).current_dir(folder).output().expect("sta on PATH");
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    let flagged = stdout.lines().chain(stderr.lines()).find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.contains("warning") || lower.contains("error")
    });
    assert!(flagged.is_none() && output.status.success(), "sta printed `{}`\n{stdout}{stderr}", flagged.unwrap_or(""));
    stdout
}

/// A figure of `report_net`, in femtofarads.
fn net_figure(report: &str, label: &str) -> f64 {
    let line = report.lines().find_map(|line| line.trim().strip_prefix(label)).unwrap_or_else(|| panic!("no `{label}` in\n{report}"));
    line.trim().parse().unwrap_or_else(|_| panic!("`{label}{line}` is not a number"))
}

#[test]
fn sta_loads_the_driver_with_the_coupling_as_the_flags_ask() {
    println!("two nets of 5 + 5 fF with 10 fF between their loads, written by odrin and read by sta at three coupling factors");
    let names = ["a", "b"];
    let nets = [one("a", "b"), one("b", "a")];
    let written = spef::write(&nets, "top");

    // check one coupling line in each net
    for (net, other) in [("a", "b"), ("b", "a")] {
        let lines = coupling_lines(&written, net);
        println!("  net {net}: {lines:?}");
        assert_eq!(lines.len(), 1, "net {net} in\n{written}");
        let words: Vec<&str> = lines[0].split_whitespace().collect();
        assert_eq!(words[1..], [format!("{net}_ld0").as_str(), &format!("{other}_ld0"), "10"], "net {net}");
    }

    // drive each net from a buffer
    let text = driven(&written, &names);
    for net in names {
        assert_eq!(coupling_lines(&text, net), coupling_lines(&written, net), "net {net} in\n{text}");
    }
    assert!(!text.contains("_drv"), "{text}");
    let corner = odrin::kit::corner("tt_025C_1v80").unwrap();
    let liberty = corner.liberty(Library::Hd);
    let folder = std::env::temp_dir().join(format!("odrin_sta_coupling_{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("pair.spef"), &text).unwrap();
    std::fs::write(folder.join("top.v"), verilog(&names)).unwrap();
    println!("  {}", liberty.display());
    println!("  files in {}", folder.display());

    // read the load of net a for every flag and factor
    println!("  {:<26} {:>6} {:>9} {:>9} {:>17} {:>9}", "flag", "factor", "pin fF", "wire fF", "dmp_ceff_elmore", "arnoldi");
    let mut failures = Vec::new();
    for (flag, expected) in [("", [5.0, 15.0, 15.0]), ("-keep_capacitive_coupling", [5.0, 15.0, 25.0])] {
        for (factor, expected) in expected.into_iter().enumerate() {
            std::fs::write(folder.join("script.tcl"), script(liberty, flag, factor as u32)).unwrap();
            let output = run_sta(&folder);
            let marker = format!("{MARKER} ");
            let mut sections = output.split(marker.as_str());
            let report = sections.next().unwrap();
            let (pin, wire) = (net_figure(report, "Pin capacitance:"), net_figure(report, "Wire capacitance:"));
            let total = net_figure(report, "Total capacitance:");
            assert!((total - pin - wire).abs() < 1e-3, "{report}");

            // read the driver pin's load from each calculator's path
            let mut loads = Vec::new();
            for section in sections {
                let (calculator, json) = section.split_once('\n').unwrap();
                let path = odrin::sta::read_report(json).unwrap().unwrap_or_else(|| panic!("no path with {calculator}"));
                let driver = path.point("a_buf/X").unwrap_or_else(|| panic!("no a_buf/X with {calculator}"));
                loads.push((calculator.trim().to_string(), driver.capacitance.unwrap() * 1e15));
            }
            assert_eq!(loads.iter().map(|(name, _)| name.as_str()).collect::<Vec<_>>(), CALCULATORS);
            let shown = if flag.is_empty() { "(none)" } else { flag };
            println!("  {shown:<26} {factor:>6} {pin:>9.4} {wire:>9.4} {:>17.3} {:>9.3}", loads[0].1, loads[1].1);

            // check the wire and the driver's load
            if (wire - expected).abs() > 0.01 {
                failures.push(format!("{shown} at factor {factor}: wire {wire} fF where {expected} fF was expected"));
            }

            // JSON gives four digits, so the driver's load is held to 0.1 %
            for (calculator, load) in &loads {
                if (load - (pin + wire)).abs() > 1e-3 * (pin + wire) {
                    failures.push(format!("{shown} at factor {factor}: {calculator} loads a_buf/X with {load} fF, the net has {} fF", pin + wire));
                }
            }
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    std::fs::remove_dir_all(&folder).unwrap();
}
