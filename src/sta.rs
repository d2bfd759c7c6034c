// Files for sta, its run and its report

//! OpenSTA's `prima` delay calculator is not run. It needs the CCS output
//! waveforms that the shipped NLDM Liberty files lack, and without them it
//! falls back to `dmp_ceff_elmore` without a message.

use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::fmt::Write;
use std::io;
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use serde_json::Value;

use crate::files::write_atomic;
use crate::net::{Net, spef};
use crate::sim::deck::{Driver, Edge, fill};
use crate::sim::ngspice::RunFolder;

pub const CALCULATORS: [&str; 2] = ["dmp_ceff_elmore", "arnoldi"];

pub const TEMPLATE: &str = include_str!("../tcl/compare.tcl");

/// First word of the line that the script prints before each report.
pub const MARKER: &str = "odrin-figure";

pub const INSTANCE: &str = "drv";
pub const NET_NAME: &str = "w";
pub const DESIGN: &str = "top";
pub const VERILOG: &str = "top.v";
pub const SPEF: &str = "net.spef";
pub const SCRIPT: &str = "run.tcl";
pub const LOG: &str = "sta.log";

const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

/// One twin at one corner, as sta is to time it.
#[derive(Debug, Clone)]
pub struct Setup {
    pub driver: Driver,
    /// The shipped Liberty file of the corner, gzipped or not.
    pub liberty: PathBuf,
    /// Seconds per library time unit.
    pub time_unit: f64,
    /// Farads per capacitive load unit.
    pub capacitance_unit: f64,
    /// The net, its first port driving. None stands for a lumped load on one
    /// output port, with no SPEF.
    pub net: Option<Net>,
    /// Input transition (library definition, seconds) and the load at every
    /// load port (farads).
    pub points: Vec<(f64, f64)>,
}

impl Setup {
    /// Load ports of the design: one for each load of the net, or the one
    /// lumped load.
    pub fn load_count(&self) -> usize {
        self.net.as_ref().map(|net| net.loads().len()).unwrap_or(1)
    }

    /// The simulated input and every side input, in that order.
    pub fn inputs(&self) -> Vec<&str> {
        std::iter::once(self.driver.input.as_str())
            .chain(self.driver.side.iter().map(|(pin, _)| pin.as_str()))
            .collect()
    }
}

#[derive(Debug, Clone)]
pub struct Files {
    pub folder: PathBuf,
    pub script: PathBuf,
    /// Design port of each load, in the net's load order.
    pub loads: Vec<String>,
}

/// One figure of sta at one load port.
#[derive(Debug, Clone, PartialEq)]
pub struct Timed {
    pub calculator: String,
    pub point: usize,
    /// Index into the net's loads.
    pub load: usize,
    /// Output edge at the load port.
    pub edge: Edge,
    /// Arrival at the driver's output pin, seconds.
    pub driver_arrival: f64,
    /// Arrival at the load port, seconds.
    pub arrival: f64,
    /// Slew at the load port as sta reports it (library definition), seconds.
    pub slew: f64,
}

/// One point of a path in a JSON report, in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct PathPoint {
    pub pin: String,
    pub arrival: f64,
    pub slew: f64,
    pub capacitance: Option<f64>,
}

/// The one path of a JSON report.
#[derive(Debug, Clone, PartialEq)]
pub struct TimedPath {
    pub startpoint: String,
    pub endpoint: String,
    pub points: Vec<PathPoint>,
}

impl TimedPath {
    pub fn point(&self, pin: &str) -> Option<&PathPoint> {
        self.points.iter().find(|point| point.pin == pin)
    }
}

pub fn load_port(index: usize) -> String {
    format!("ld{}", index)
}

pub fn sdc_name(point: usize) -> String {
    format!("point{}.sdc", point)
}

/// The driver's output pin as sta names it in a report.
pub fn driver_pin(setup: &Setup) -> String {
    format!("{}/{}", INSTANCE, setup.driver.output)
}

// Files

/// A value in a library unit, rounded to 12 digits so that 60 ps in
/// nanoseconds reads 0.06 and not 0.060000000000000005.
fn in_unit(value: f64, unit: f64) -> String {
    let rounded: f64 = format!("{:.11e}", value / unit).parse().expect("a formatted number");
    format!("{}", rounded)
}

fn is_plain(word: &str) -> bool {
    word.starts_with(|c: char| c.is_ascii_alphabetic()) && word.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// A path as one Tcl word.
fn tcl_word(path: &Path) -> Result<String, String> {
    let text = path.to_str().ok_or_else(|| format!("{}: not UTF-8", path.display()))?;
    if text.contains(['{', '}', '\\', '\n']) {
        return Err(format!("{}: braces, backslashes and line breaks cannot stand in a Tcl word here", text));
    }
    Ok(format!("{{{}}}", text))
}

fn check(setup: &Setup) -> Result<(), String> {
    let driver = &setup.driver;

    // check the pin names for the Verilog
    let loads: Vec<String> = (0..setup.load_count()).map(load_port).collect();
    let mut names: Vec<&str> = setup.inputs();
    names.push(&driver.output);
    for name in &names {
        if !is_plain(name) {
            return Err(format!("{}: pin {} is not a plain Verilog name", driver.cell, name));
        }
        if *name == NET_NAME || *name == INSTANCE || *name == DESIGN || loads.iter().any(|load| load == name) {
            return Err(format!("{}: pin {} has the name of a port or net of the design", driver.cell, name));
        }
    }
    if !is_plain(&driver.cell) {
        return Err(format!("cell {} is not a plain Verilog name", driver.cell));
    }

    // check the units and the grid
    for (name, unit) in [("time unit", setup.time_unit), ("capacitance unit", setup.capacitance_unit)] {
        if !(unit.is_finite() && unit > 0.0) {
            return Err(format!("{}: the {} is {}", driver.cell, name, unit));
        }
    }
    if setup.points.is_empty() {
        return Err(format!("{}: no grid point", driver.cell));
    }
    for (point, &(transition, load)) in setup.points.iter().enumerate() {
        if !(transition.is_finite() && transition >= 0.0 && load.is_finite() && load >= 0.0) {
            return Err(format!(
                "{}: grid point {} has transition {} s and load {} F",
                driver.cell, point, transition, load
            ));
        }
    }
    Ok(())
}

/// The Verilog top: the driver instance, its inputs as input ports and one
/// output port for each load, all tied to one net.
pub fn verilog(setup: &Setup) -> String {
    let driver = &setup.driver;
    let inputs = setup.inputs();
    let loads: Vec<String> = (0..setup.load_count()).map(load_port).collect();
    let ports: Vec<&str> = inputs.iter().copied().chain(loads.iter().map(String::as_str)).collect();

    // name no pin of the net, because routed names cannot stand in Verilog
    let net = match &setup.net {
        Some(_) if loads.len() == 1 => "a net with one load port".to_string(),
        Some(_) => format!("a net with {} load ports", loads.len()),
        None => "a lumped load".to_string(),
    };

    let mut text = String::new();
    let _ = writeln!(text, "// Written by odrin for sta: {} driving {}", driver.cell, net);
    let _ = writeln!(text, "module {} ({});", DESIGN, ports.join(", "));
    for input in &inputs {
        let _ = writeln!(text, "  input {};", input);
    }
    for load in &loads {
        let _ = writeln!(text, "  output {};", load);
    }
    let _ = writeln!(text, "  wire {};", NET_NAME);
    text.push('\n');

    // place the driver and leave its supplies open
    let mut pins: Vec<String> = inputs.iter().map(|pin| format!(".{}({})", pin, pin)).collect();
    pins.push(format!(".{}({})", driver.output, NET_NAME));
    let _ = writeln!(text, "  {} {} ({});", driver.cell, INSTANCE, pins.join(", "));
    text.push('\n');

    for load in &loads {
        let _ = writeln!(text, "  assign {} = {};", load, NET_NAME);
    }
    text.push_str("endmodule\n");
    text
}

/// The SDC of one grid point, complete in itself.
pub fn sdc(setup: &Setup, point: usize) -> String {
    let driver = &setup.driver;
    let (transition, load) = setup.points[point];
    let mut text = String::new();
    let _ = writeln!(
        text,
        "# Written by odrin for sta: point {} of {}, {} ps input transition, {} fF at every load port",
        point,
        driver.cell,
        in_unit(transition, 1e-12),
        in_unit(load, 1e-15)
    );
    let _ =
        writeln!(text, "set_input_transition {} [get_ports {}]", in_unit(transition, setup.time_unit), driver.input);
    for index in 0..setup.load_count() {
        let _ = writeln!(text, "set_load {} [get_ports {}]", in_unit(load, setup.capacitance_unit), load_port(index));
    }

    // hold the side inputs as the deck does
    for (pin, high) in &driver.side {
        let _ = writeln!(text, "set_case_analysis {} [get_ports {}]", u8::from(*high), pin);
    }

    // Cut the held inputs' arcs as well, because OpenSTA 3.1.0 still merges
    // the slews of arcs that a constant disables into the output pin. The
    // same holds for an arc from the input whose `when` the held inputs make
    // false (the hdll mux2_4 has two from A0), so those edges are cut too.
    for (pin, _) in &driver.side {
        let _ = writeln!(text, "set_disable_timing -from {} -to {} [get_cells {}]", pin, driver.output, INSTANCE);
    }
    let _ = writeln!(
        text,
        "foreach edge [get_timing_edges -from [get_pins {}/{}] -to [get_pins {}/{}]] {{",
        INSTANCE, driver.input, INSTANCE, driver.output
    );
    text.push_str("    if {[$edge is_disabled_constant]} {\n        set_disable_timing $edge\n    }\n}\n");
    text
}

/// The run script, filled from the template.
pub fn script(setup: &Setup) -> Result<String, String> {
    let liberty = tcl_word(&setup.liberty)?;
    let loads: Vec<String> = (0..setup.load_count()).map(load_port).collect();
    let spef = match setup.net {
        Some(_) => format!("read_spef {}", SPEF),
        None => "# a lumped load, so no SPEF".to_string(),
    };
    Ok(fill(
        TEMPLATE,
        &[
            ("CELL", &setup.driver.cell),
            ("VERILOG", VERILOG),
            ("DESIGN", DESIGN),
            ("LIBERTY", &liberty),
            ("SPEF", &spef),
            ("INPUT", &setup.driver.input),
            ("LOADS", &loads.join(" ")),
            ("POINTS", &setup.points.len().to_string()),
            ("CALCULATORS", &CALCULATORS.join(" ")),
            ("MARKER", MARKER),
        ],
    ))
}

/// Writes the SPEF, Verilog, SDC of every grid point and the script into
/// `folder`.
pub fn write(setup: &Setup, folder: &Path) -> Result<Files, String> {
    let fail = |error: String| format!("sta files in {}: {}", folder.display(), error);
    let put = |name: &str, text: &str| {
        write_atomic(&folder.join(name), text).map_err(|e| fail(format!("cannot write {}: {}", name, e)))
    };
    check(setup).map_err(fail)?;

    // resolve the Liberty path, because sta runs in the folder
    let liberty = setup.liberty.canonicalize().map_err(|e| fail(format!("{}: {}", setup.liberty.display(), e)))?;
    let setup = Setup { liberty, ..setup.clone() };

    let loads: Vec<String> = (0..setup.load_count()).map(load_port).collect();
    if let Some(net) = &setup.net {
        let text = spef::write_driven(net, NET_NAME, (INSTANCE, &setup.driver.output), &loads, DESIGN)
            .map_err(|e| fail(e.to_string()))?;
        put(SPEF, &text)?;
    }
    put(VERILOG, &verilog(&setup))?;
    for point in 0..setup.points.len() {
        put(&sdc_name(point), &sdc(&setup, point))?;
    }
    put(SCRIPT, &script(&setup).map_err(fail)?)?;
    Ok(Files { folder: folder.to_path_buf(), script: folder.join(SCRIPT), loads })
}

// Run

/// Runs sta on the files and reads every figure.
pub fn run(files: &Files, setup: &Setup) -> Result<Vec<Timed>, String> {
    run_on_path(files, setup, None)
}

/// `run` with sta looked up on `search_path` instead of this process's PATH.
pub fn run_on_path(files: &Files, setup: &Setup, search_path: Option<&OsStr>) -> Result<Vec<Timed>, String> {
    if files.loads.len() != setup.load_count() {
        return Err(format!(
            "sta in {}: {} load ports written for {} loads",
            files.folder.display(),
            files.loads.len(),
            setup.load_count()
        ));
    }
    let output = run_script(&files.folder, &files.script, search_path)?;
    parse(&output, setup, files.loads.len()).map_err(|e| format!("sta in {}: {}", files.folder.display(), e))
}

/// Runs one script with sta in `folder` and returns what it printed. A
/// missing binary, a crash, a non-zero exit and any line that says warning
/// or error all fail.
pub fn run_script(folder: &Path, script: &Path, search_path: Option<&OsStr>) -> Result<String, String> {
    let place = folder.display();
    let script = script.canonicalize().map_err(|e| format!("sta in {}: script {}: {}", place, script.display(), e))?;

    // Name the script from its own folder where it can. OpenSTA 3.1.0 passes
    // the script's path to Tcl unquoted, so a path with a space or a `$`
    // stops it with "wrong # args".
    let inside = folder.canonicalize().ok().filter(|own| script.parent() == Some(own.as_path()));
    let script = match (inside, script.file_name()) {
        (Some(_), Some(name)) => PathBuf::from(name),
        _ => script,
    };
    let text = script.to_string_lossy();
    if text.contains(|c: char| c.is_whitespace() || "$[]{}\\\";".contains(c)) {
        return Err(format!("sta in {}: the script's path {} holds a character that sta cannot take", place, text));
    }

    // start sta with one thread and no banner
    let mut command = Command::new("sta");
    command
        .args(["-no_init", "-no_splash", "-threads", "1", "-exit"])
        .arg(&script)
        .current_dir(folder)
        .stdin(Stdio::null());
    if let Some(path) = search_path {
        command.env("PATH", path);
    }
    let output = command.output().map_err(|e| match e.kind() {
        io::ErrorKind::NotFound => format!("sta in {}: no sta on PATH", place),
        _ => format!("sta in {}: cannot start sta: {}", place, e),
    })?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();

    // find the first complaint
    let flagged = stdout.lines().chain(stderr.lines()).find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.contains("warning") || lower.contains("error")
    });
    let quoted = |line: &str| format!("`{}`", line.trim());

    if !output.status.success() {
        let how = match (output.status.code(), output.status.signal()) {
            (_, Some(signal)) => format!("was ended by signal {}", signal),
            (Some(code), _) => format!("exited with status {}", code),
            _ => "ended without a status".to_string(),
        };
        let last = stderr.lines().chain(stdout.lines()).rfind(|line| !line.trim().is_empty());
        let said = flagged.or(last).map(|line| format!(" after printing {}", quoted(line))).unwrap_or_default();
        return Err(format!("sta in {} {}{}{}", place, how, said, keep_failed(folder, &stdout, &stderr)));
    }
    if let Some(line) = flagged {
        return Err(format!("sta in {} printed {}{}", place, quoted(line), keep_failed(folder, &stdout, &stderr)));
    }
    if let Some(line) = stderr.lines().find(|line| !line.trim().is_empty()) {
        return Err(format!("sta in {} printed {} on its error stream{}", place, quoted(line), keep_failed(folder, &stdout, &stderr)));
    }
    Ok(stdout)
}

/// Copies the files of a failed sta run and its output into a kept run
/// folder, because the caller's own folder may be a stage that goes with the
/// failure. Returns the words that name the log.
fn keep_failed(folder: &Path, stdout: &str, stderr: &str) -> String {
    let kept = RunFolder::new().and_then(|run| {
        for entry in std::fs::read_dir(folder)?.flatten() {
            if entry.path().is_file() {
                std::fs::copy(entry.path(), run.root.join(entry.file_name()))?;
            }
        }
        let log = run.root.join(LOG);
        std::fs::write(&log, format!("{stdout}{stderr}"))?;
        Ok(log)
    });
    match kept {
        Ok(log) => format!("; its files and output are kept, the output in {}", log.display()),
        Err(error) => format!("; its output could not be kept: {}", error),
    }
}

// Report

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
struct Key {
    point: usize,
    calculator: usize,
    load: usize,
    edge: usize,
}

fn read_marker(rest: &str, points: usize, loads: usize) -> Option<Key> {
    let words: Vec<&str> = rest.split_whitespace().collect();
    let ["point", point, "calculator", calculator, "load", load, "edge", edge] = words[..] else {
        return None;
    };
    let key = Key {
        point: point.parse().ok()?,
        calculator: CALCULATORS.iter().position(|name| *name == calculator)?,
        load: load.parse().ok()?,
        edge: EDGES.iter().position(|e| e.name() == edge)?,
    };
    (key.point < points && key.load < loads && rest.starts_with(' ')).then_some(key)
}

fn describe(key: &Key) -> String {
    format!(
        "point {} with {} at {} ({})",
        key.point,
        CALCULATORS[key.calculator],
        load_port(key.load),
        EDGES[key.edge].name()
    )
}

/// The path of one `report_checks -format json` report, or None when it
/// holds no path.
pub fn read_report(text: &str) -> Result<Option<TimedPath>, String> {
    let value: Value = serde_json::from_str(text).map_err(|e| format!("not JSON: {}", e))?;
    let checks = value.get("checks").and_then(Value::as_array).ok_or("no list of checks")?;
    let check = match &checks[..] {
        [] => return Ok(None),
        [one] => one,
        more => return Err(format!("{} paths where one was asked for", more.len())),
    };
    let word = |object: &Value, name: &str| {
        object.get(name).and_then(Value::as_str).map(String::from).ok_or_else(|| format!("no {}", name))
    };
    let number = |object: &Value, name: &str, pin: &str| {
        object
            .get(name)
            .and_then(Value::as_f64)
            .filter(|value| value.is_finite())
            .ok_or_else(|| format!("no {} at {}", name, pin))
    };

    let startpoint = word(check, "startpoint")?;
    let endpoint = word(check, "endpoint")?;
    let source = check.get("source_path").and_then(Value::as_array).ok_or("no source_path")?;
    let mut points = Vec::with_capacity(source.len());
    for entry in source {
        let pin = word(entry, "pin")?;
        let capacitance = match entry.get("capacitance") {
            None => None,
            Some(_) => Some(number(entry, "capacitance", &pin)?),
        };
        points.push(PathPoint {
            arrival: number(entry, "arrival", &pin)?,
            slew: number(entry, "slew", &pin)?,
            capacitance,
            pin,
        });
    }
    if points.is_empty() {
        return Err("an empty source_path".to_string());
    }
    Ok(Some(TimedPath { startpoint, endpoint, points }))
}

/// Reads every figure from the output of the run script, in the order of
/// grid point, calculator, load port and edge. Each marker must be followed
/// by one path from the simulated input to its load port, and every figure
/// must be reported exactly once.
pub fn parse(output: &str, setup: &Setup, loads: usize) -> Result<Vec<Timed>, String> {
    let input = setup.driver.input.as_str();
    let driver = driver_pin(setup);

    // split the output at the markers
    let mut sections: Vec<(usize, Key, String)> = Vec::new();
    for (index, line) in output.lines().enumerate() {
        let number = index + 1;
        if let Some(rest) = line.strip_prefix(MARKER) {
            let key = read_marker(rest, setup.points.len(), loads)
                .ok_or_else(|| format!("line {}: garbled marker `{}`", number, line.trim()))?;
            sections.push((number, key, String::new()));
        } else if let Some((_, _, body)) = sections.last_mut() {
            body.push_str(line);
            body.push('\n');
        } else if !line.trim().is_empty() {
            return Err(format!("line {}: `{}` comes before the first marker", number, line.trim()));
        }
    }

    // read one path after each marker
    let mut found: BTreeMap<Key, Timed> = BTreeMap::new();
    for (number, key, body) in &sections {
        let load = load_port(key.load);
        if body.trim().is_empty() {
            return Err(format!("line {}: the marker of {} has no report", number, describe(key)));
        }
        let path = read_report(body)
            .map_err(|e| format!("the report after line {} ({}): {}", number, describe(key), e))?
            .ok_or_else(|| format!("line {}: no path for {}", number, describe(key)))?;
        let first = &path.points[0];
        if path.startpoint != input || first.pin != input {
            return Err(format!(
                "line {}: the path for {} starts at {}, not at the simulated input {}",
                number,
                describe(key),
                path.startpoint,
                input
            ));
        }
        let last = path.points.last().expect("a point");
        if path.endpoint != load || last.pin != load {
            return Err(format!(
                "line {}: the path for {} ends at {}, not at {}",
                number,
                describe(key),
                path.endpoint,
                load
            ));
        }
        let at_driver = path
            .point(&driver)
            .ok_or_else(|| format!("line {}: the path for {} has no {}", number, describe(key), driver))?;
        let timed = Timed {
            calculator: CALCULATORS[key.calculator].to_string(),
            point: key.point,
            load: key.load,
            edge: EDGES[key.edge],
            driver_arrival: at_driver.arrival,
            arrival: last.arrival,
            slew: last.slew,
        };
        if found.insert(*key, timed).is_some() {
            return Err(format!("line {}: {} is reported a second time", number, describe(key)));
        }
    }

    // check that every figure came exactly once
    let mut missing = Vec::new();
    for point in 0..setup.points.len() {
        for calculator in 0..CALCULATORS.len() {
            for load in 0..loads {
                for edge in 0..EDGES.len() {
                    let key = Key { point, calculator, load, edge };
                    if !found.contains_key(&key) {
                        missing.push(key);
                    }
                }
            }
        }
    }
    if let Some(first) = missing.first() {
        return Err(format!(
            "{} of {} figures are missing, the first is {}",
            missing.len(),
            missing.len() + found.len(),
            describe(first)
        ));
    }
    Ok(found.into_values().collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::deck::Thresholds;

    fn setup(time_unit: f64, capacitance_unit: f64) -> Setup {
        let thresholds = Thresholds {
            input_rise: 50.0,
            input_fall: 50.0,
            output_rise: 50.0,
            output_fall: 50.0,
            slew_lower_rise: 20.0,
            slew_upper_rise: 80.0,
            slew_lower_fall: 20.0,
            slew_upper_fall: 80.0,
            slew_derate: 1.0,
        };
        let driver = Driver {
            label: "hd".to_string(),
            cell: "nokit_fd_sc_hd__mux2_1".to_string(),
            pins: ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"].map(String::from).to_vec(),
            input: "A0".to_string(),
            output: "X".to_string(),
            side: vec![("A1".to_string(), true), ("S".to_string(), false)],
            inverting: false,
            thresholds,
        };
        Setup {
            driver,
            liberty: PathBuf::from("nokit.lib"),
            time_unit,
            capacitance_unit,
            net: None,
            points: vec![(60e-12, 7e-15), (900e-12, 33e-15)],
        }
    }

    #[test]
    fn sdc_in_library_units_with_every_held_input() {
        println!("SDC of a made-up mux in 1 ns and 1 pF, then in 1 ps and 1 fF");
        let text = sdc(&setup(1e-9, 1e-12), 0);
        println!("{}", text);
        let lines: Vec<&str> = text.lines().skip(1).collect();
        assert_eq!(
            lines,
            [
                "set_input_transition 0.06 [get_ports A0]",
                "set_load 0.007 [get_ports ld0]",
                "set_case_analysis 1 [get_ports A1]",
                "set_case_analysis 0 [get_ports S]",
                "set_disable_timing -from A1 -to X [get_cells drv]",
                "set_disable_timing -from S -to X [get_cells drv]",
                "foreach edge [get_timing_edges -from [get_pins drv/A0] -to [get_pins drv/X]] {",
                "    if {[$edge is_disabled_constant]} {",
                "        set_disable_timing $edge",
                "    }",
                "}",
            ]
        );
        assert!(text.starts_with('#'));

        let fine = sdc(&setup(1e-12, 1e-15), 1);
        println!("{}", fine);
        assert!(fine.contains("set_input_transition 900 [get_ports A0]\n"));
        assert!(fine.contains("set_load 33 [get_ports ld0]\n"));
        assert_eq!(sdc(&setup(1e-12, 1e-15), 0).lines().nth(1), Some("set_input_transition 60 [get_ports A0]"));
    }

    #[test]
    fn values_are_rounded_only_past_twelve_digits() {
        println!("60 ps, 7 fF, 1.2345678901 ns and 3e-20 s in library units");
        assert_eq!(in_unit(60e-12, 1e-9), "0.06");
        assert_eq!(in_unit(7e-15, 1e-12), "0.007");
        assert_eq!(in_unit(1.2345678901e-9, 1e-9), "1.2345678901");
        assert_eq!(in_unit(3e-20, 1e-9), "0.00000000003");
    }

    #[test]
    fn verilog_ties_every_load_port_to_one_net() {
        println!("Verilog of a made-up mux with a lumped load");
        let text = verilog(&setup(1e-9, 1e-12));
        println!("{}", text);
        assert!(text.contains("module top (A0, A1, S, ld0);\n"));
        assert!(text.contains("  nokit_fd_sc_hd__mux2_1 drv (.A0(A0), .A1(A1), .S(S), .X(w));\n"));
        assert!(text.contains("  assign ld0 = w;\n"));
        assert!(!text.contains("VPWR"));
    }

    #[test]
    fn names_that_cannot_stand_in_the_verilog_are_refused() {
        println!("a pin named ld0, a pin named w, an escaped pin and an empty grid");
        for (pin, named) in [("ld0", "ld0"), ("w", "w"), ("A[1]", "A[1]")] {
            let mut bad = setup(1e-9, 1e-12);
            bad.driver.side[0].0 = pin.to_string();
            let error = check(&bad).unwrap_err();
            println!("  {}", error);
            assert!(error.contains(named));
        }
        let mut empty = setup(1e-9, 1e-12);
        empty.points.clear();
        assert!(check(&empty).unwrap_err().contains("no grid point"));
        let mut negative = setup(1e-9, 1e-12);
        negative.points[1].1 = -1e-15;
        assert!(check(&negative).is_err());
        assert!(check(&setup(1e-9, 1e-12)).is_ok());
    }

    #[test]
    fn markers_out_of_range_are_garbled() {
        println!("markers with a point, load, calculator or edge past the grid");
        let good = " point 1 calculator arnoldi load 0 edge fall";
        assert_eq!(read_marker(good, 2, 1), Some(Key { point: 1, calculator: 1, load: 0, edge: 1 }));
        for rest in [
            " point 2 calculator arnoldi load 0 edge fall",
            " point 1 calculator prima load 0 edge fall",
            " point 1 calculator arnoldi load 1 edge fall",
            " point 1 calculator arnoldi load 0 edge both",
            " point 1 calculator arnoldi load 0",
            "x point 1 calculator arnoldi load 0 edge fall",
        ] {
            assert_eq!(read_marker(rest, 2, 1), None, "{}", rest);
        }
    }
}
