// Twins in ngspice and in sta

use std::fmt::Write;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::kit::{self, Corner, Library, pairs::Pair};
use crate::lists::{largest, once};
use crate::model::red::RedFile;
use crate::net::Net;
use crate::playback;
use crate::sim::deck::{Driver, Edge, Figure};
use crate::sim::measure::Comparison;
use crate::sta::{self, CALCULATORS};
use crate::stage;

/// The calculators as a sentence fragment.
pub const CALCULATORS_TEXT: &str = "dmp_ceff_elmore and arnoldi";

/// Why OpenSTA's third calculator for nets is not run.
pub const PRIMA_NOTE: &str = "OpenSTA's prima calculator needs CCS output waveforms, which the shipped NLDM Liberty lacks, so it would fall back to dmp_ceff_elmore and is not run";

/// Whether an existing folder may be replaced by a compare's output: every
/// entry at every level must be one that a compare writes, by name and kind.
/// The files for sta lie in `sta/NET/LIBRARY_CORNER/`.
pub fn replaceable(folder: &Path) -> Result<(), String> {
    let corners: Vec<String> = kit::shipped().map_err(|e| e.to_string())?.into_iter().map(|c| c.name).collect();
    let ours = |path: &[String], is_folder: bool| match path {
        [name] => (name == "compare.csv" && !is_folder) || (name == "sta" && is_folder),
        [sta, net] => sta == "sta" && is_folder && !net.is_empty() && net.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-'),
        [_, _, twin] => {
            is_folder
                && Library::ALL.iter().any(|library| {
                    twin.strip_prefix(library.label()).and_then(|rest| rest.strip_prefix('_')).is_some_and(|corner| corners.iter().any(|c| c == corner))
                })
        }
        [_, _, _, file] => {
            let sdc = file.strip_prefix("point").and_then(|rest| rest.strip_suffix(".sdc")).is_some_and(|n| !n.is_empty() && n.bytes().all(|b| b.is_ascii_digit()));
            !is_folder && (sdc || [sta::SPEF, sta::VERILOG, sta::SCRIPT].contains(&file.as_str()))
        }
        _ => false,
    };
    crate::files::holds_only_own(folder, "odrin compare", &ours)
}

/// Stage delay, wire delay and load-pin slew of one figure set, in seconds.
/// Slews are in the library's definition (the threshold time divided by the derate).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    pub stage: f64,
    pub wire: f64,
    pub slew: f64,
}

/// One load pin, output edge and grid point of one twin at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub net: String,
    pub corner: String,
    pub twin: String,
    pub load: String,
    pub edge: Edge,
    pub point: usize,
    /// Input transition in the library's definition and the load at every load pin, SI.
    pub transition: f64,
    pub cload: f64,
    /// Seconds per library time unit and farads per capacitive unit.
    pub time_unit: f64,
    pub capacitance_unit: f64,
    pub full: Figures,
    pub reduced: Figures,
    /// One entry for each of `sta::CALCULATORS`.
    pub sta: Vec<Figures>,
}

/// Signed departure of sta from ngspice on the full net, as a fraction.
pub fn departure(sta: f64, ngspice: f64) -> f64 {
    (sta - ngspice) / ngspice
}

impl Row {
    /// Departures of the stage delay and of the slew under one calculator.
    pub fn departures(&self, calculator: usize) -> (f64, f64) {
        let sta = &self.sta[calculator];
        (departure(sta.stage, self.full.stage), departure(sta.slew, self.full.slew))
    }
}

/// One twin and corner under one calculator: the row whose stage delay and
/// the row whose slew depart most, either way, with their signed departures.
#[derive(Debug, Clone, PartialEq)]
pub struct Worst<'a> {
    pub twin: String,
    pub corner: String,
    pub calculator: usize,
    pub stage: (f64, &'a Row),
    pub slew: (f64, &'a Row),
}

/// The worst departures of every twin, corner and calculator, in the order
/// the rows first name them; the first of equal ones. A departure that is
/// not a number fails.
pub fn worst(rows: &[Row]) -> Result<Vec<Worst<'_>>, String> {
    let mut out = Vec::new();
    for (twin, corner) in once(rows.iter().map(|r| (r.twin.clone(), r.corner.clone()))) {
        for calculator in 0..CALCULATORS.len() {
            let mut found = Vec::new();
            for row in rows.iter().filter(|r| r.twin == twin && r.corner == corner) {
                let (stage, slew) = row.departures(calculator);
                if !stage.is_finite() || !slew.is_finite() {
                    return Err(format!(
                        "{} at {}: no departure at {} {} point {} ({})",
                        twin,
                        corner,
                        row.load,
                        row.edge.name(),
                        row.point,
                        CALCULATORS[calculator]
                    ));
                }
                found.push((stage, slew, row));
            }
            let (Some(stage), Some(slew)) = (largest(&found, |f| f.0.abs()), largest(&found, |f| f.1.abs())) else { continue };
            out.push(Worst { twin: twin.clone(), corner: corner.clone(), calculator, stage: (stage.0, stage.2), slew: (slew.1, slew.2) });
        }
    }
    Ok(out)
}

// CSV

/// Liberty's spelling of a unit given in seconds or farads (`1ns`, `1pF`).
pub fn unit_name(value: f64, base: &str) -> String {
    for (scale, prefix) in [(1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")] {
        let count = value / scale;
        if count >= 1.0 - 1e-9 && count < 1000.0 - 1e-6 && (count - count.round()).abs() < 1e-9 {
            return format!("{}{}{}", count.round(), prefix, base);
        }
    }
    format!("{:e}{}", value, base)
}

fn quoted(field: &str) -> String {
    if field.contains([',', '"', '\n']) { format!("\"{}\"", field.replace('"', "\"\"")) } else { field.to_string() }
}

/// The column names of the table, in order.
pub fn columns() -> Vec<String> {
    let mut names: Vec<String> =
        ["net", "corner", "twin", "load_pin", "edge", "input_slew", "load", "time_unit", "capacitive_load_unit"].map(String::from).to_vec();
    for set in ["full", "reduced"].into_iter().chain(CALCULATORS) {
        for figure in Figure::ALL {
            names.push(format!("{}_{}", set, figure.name()));
        }
    }
    for calculator in CALCULATORS {
        names.push(format!("{}_stage_departure_pct", calculator));
        names.push(format!("{}_slew_departure_pct", calculator));
    }
    names
}

/// The table as CSV, times in each row's library time unit and loads in its
/// capacitive unit, departures in percent.
pub fn csv(rows: &[Row]) -> String {
    let mut text = columns().join(",");
    text.push('\n');
    for row in rows {
        let time = |seconds: f64| format!("{:.6}", seconds / row.time_unit);
        let mut fields = vec![
            quoted(&row.net),
            quoted(&row.corner),
            quoted(&row.twin),
            quoted(&row.load),
            row.edge.name().to_string(),
            time(row.transition),
            format!("{:.6}", row.cload / row.capacitance_unit),
            unit_name(row.time_unit, "s"),
            unit_name(row.capacitance_unit, "F"),
        ];
        for set in [&row.full, &row.reduced].into_iter().chain(row.sta.iter()) {
            fields.extend([time(set.stage), time(set.wire), time(set.slew)]);
        }
        for calculator in 0..row.sta.len() {
            let (stage, slew) = row.departures(calculator);
            fields.push(format!("{:.3}", 100.0 * stage));
            fields.push(format!("{:.3}", 100.0 * slew));
        }
        let _ = writeln!(text, "{}", fields.join(","));
    }
    text
}

// ngspice

/// A twin at one corner as the deck and sta see it.
pub struct Twin {
    pub driver: Driver,
    pub netlist: String,
    pub liberty: PathBuf,
    pub header: kit::Header,
}

pub fn twin(cell: &str, corner: &Corner) -> Result<Twin, String> {
    let (driver, netlist) = stage::driver(cell, corner)?;
    let liberty = corner.liberty(Library::of_cell(cell).map_err(|e| e.to_string())?).to_path_buf();
    let header = kit::read_header(&liberty).map_err(|e| e.to_string())?;
    Ok(Twin { driver, netlist, liberty, header })
}

/// Both twins of a pair driving the net and its model at one corner, in one
/// ngspice session, or taken from the cache.
pub fn simulate(twins: &[Twin; 2], model: &RedFile, net: &Net, corner: &Corner, cache: bool) -> Result<playback::Checked, String> {
    let drivers: Vec<Driver> = twins.iter().map(|t| t.driver.clone()).collect();
    let cells: Vec<&str> = twins.iter().map(|t| t.driver.cell.as_str()).collect();
    let mut deck = playback::playback_deck(model, net, drivers).map_err(|e| e.to_string())?;
    deck.settle = playback::settle(&cells, std::slice::from_ref(corner), net, &deck.points()).map_err(|e| e.to_string())?;
    let cells = format!("{}\n{}", twins[0].netlist, twins[1].netlist);
    let simulator = playback::simulator(corner, cells, cache.then(|| PathBuf::from("build/cache")));
    playback::run(&simulator, &deck).map_err(|e| e.to_string())
}

// sta

/// A grid point (20 to 80% input slew, load) as the twin's library reads it:
/// the input transition in its own definition, and the load.
pub fn library_point(twin: &Twin, (slew, cload): (f64, f64)) -> (f64, f64) {
    (twin.header.transition_from_physical(slew), cload)
}

/// The sta setup of one twin at one corner on the held-out grid.
pub fn sta_setup(twin: &Twin, net: &Net, points: &[(f64, f64)]) -> sta::Setup {
    sta::Setup {
        driver: twin.driver.clone(),
        liberty: twin.liberty.clone(),
        time_unit: twin.header.time_unit,
        capacitance_unit: twin.header.capacitive_load_unit,
        net: Some(net.clone()),
        points: points.iter().map(|&point| library_point(twin, point)).collect(),
    }
}

/// The folder name of a twin's sta files at a corner (`hd_tt_025C_1v80`).
pub fn sta_folder(twin: &Twin, corner: &Corner) -> String {
    format!("{}_{}", twin.driver.label, corner.name)
}

/// Writes the sta files of one twin at one corner into `folder` and runs sta there.
pub fn time(twin: &Twin, net: &Net, points: &[(f64, f64)], folder: &Path) -> Result<Vec<sta::Timed>, String> {
    let setup = sta_setup(twin, net, points);
    let files = sta::write(&setup, folder)?;
    sta::run(&files, &setup)
}

// rows

fn figure_of<'a>(comparisons: &'a [Comparison], label: &str, load: &str, edge: Edge, point: usize, figure: Figure) -> Result<&'a Comparison, String> {
    let found: Vec<&Comparison> = comparisons
        .iter()
        .filter(|c| c.driver == label && c.load == load && c.edge == edge && c.point == point && c.figure == figure)
        .collect();
    match found[..] {
        [one] => Ok(one),
        [] => Err(format!("ngspice gave no {} {} figure for {} at {} point {}", label, figure.name(), load, edge.name(), point)),
        _ => Err(format!("ngspice gave {} {} {} figures for {} at {} point {}", found.len(), label, figure.name(), load, edge.name(), point)),
    }
}

fn timed_at(timed: &[sta::Timed], calculator: &str, load: usize, edge: Edge, point: usize) -> Result<Figures, String> {
    let found: Vec<&sta::Timed> =
        timed.iter().filter(|t| t.calculator == calculator && t.load == load && t.edge == edge && t.point == point).collect();
    match found[..] {
        [one] => Ok(Figures { stage: one.arrival, wire: one.arrival - one.driver_arrival, slew: one.slew }),
        _ => Err(format!("sta gave {} figures for load {} {} point {} with {}", found.len(), load, edge.name(), point, calculator)),
    }
}

/// The rows of one twin at one corner, load pins in the net's order, then
/// output edges as the deck makes them, then grid points.
pub fn rows(twin: &Twin, corner: &Corner, net: &Net, points: &[(f64, f64)], comparisons: &[Comparison], timed: &[sta::Timed]) -> Result<Vec<Row>, String> {
    let label = twin.driver.label.as_str();
    let mut out = Vec::new();
    for (index, load) in net.loads().iter().enumerate() {
        for edge in crate::sim::deck::output_edges(twin.driver.inverting) {
            for (point, &grid) in points.iter().enumerate() {
                let (transition, cload) = library_point(twin, grid);
                let mut full = Figures { stage: 0.0, wire: 0.0, slew: 0.0 };
                let mut reduced = full;
                for figure in Figure::ALL {
                    let found = figure_of(comparisons, label, &load.name, edge, point, figure)?;
                    let (f, r) = match figure {
                        Figure::Stage => (&mut full.stage, &mut reduced.stage),
                        Figure::Wire => (&mut full.wire, &mut reduced.wire),
                        Figure::Slew => (&mut full.slew, &mut reduced.slew),
                    };
                    (*f, *r) = (found.full, found.reduced);
                }
                let sta = CALCULATORS.iter().map(|c| timed_at(timed, c, index, edge, point)).collect::<Result<Vec<_>, _>>()?;
                out.push(Row {
                    net: net.name.clone(),
                    corner: corner.name.clone(),
                    twin: twin.driver.cell.clone(),
                    load: load.name.clone(),
                    edge,
                    point,
                    transition,
                    cload,
                    time_unit: twin.header.time_unit,
                    capacitance_unit: twin.header.capacitive_load_unit,
                    full,
                    reduced,
                    sta,
                });
            }
        }
    }
    Ok(out)
}

/// Both twins at one corner: one ngspice session, then sta for each twin,
/// each in its own folder under `folder`.
pub fn corner_rows(pair: &Pair, model: &RedFile, net: &Net, corner: &Corner, cache: bool, folder: &Path) -> Result<(Vec<Row>, playback::Checked), String> {
    let twins = [twin(&pair.hd, corner)?, twin(&pair.hdll, corner)?];
    let checked = simulate(&twins, model, net, corner, cache)?;
    let points = crate::sim::deck::grid_points(&crate::sim::deck::HELD_OUT_SLEWS, &crate::sim::deck::HELD_OUT_LOADS);
    let mut out = Vec::new();
    for twin in &twins {
        let timed = time(twin, net, &points, &folder.join(sta_folder(twin, corner)))?;
        out.extend(rows(twin, corner, net, &points, &checked.comparisons, &timed)?);
    }
    Ok((out, checked))
}

/// Every net at every corner in parallel, rows in the order of the nets, then
/// the corners. Each net's sta files go into a folder of its own under `folder`.
pub fn compare(pair: &Pair, nets: &[(Net, RedFile)], corners: &[Corner], cache: bool, folder: &Path, progress: impl Fn(&str) + Sync) -> Result<Vec<Row>, String> {
    let jobs: Vec<(&(Net, RedFile), &Corner)> = nets.iter().flat_map(|net| corners.iter().map(move |corner| (net, corner))).collect();
    let results: Vec<Result<Vec<Row>, String>> = jobs
        .par_iter()
        .map(|&((net, model), corner)| {
            let place = folder.join(net_folder(&net.name));
            progress(&format!("net {} at {}: ngspice started", net.name, corner.name));
            let result = corner_rows(pair, model, net, corner, cache, &place).map_err(|e| format!("net {} at {}: {}", net.name, corner.name, crate::net::network::after_net(&net.name, &e)));
            match &result {
                Ok((_, checked)) if checked.cached => progress(&format!("net {} at {}: ngspice from build/cache, sta run for both twins", net.name, corner.name)),
                Ok((_, checked)) if checked.repaired => progress(&format!(
                    "net {} at {}: a cache entry could not be read, so it was deleted and ngspice run again; sta run for both twins",
                    net.name, corner.name
                )),
                Ok(_) => progress(&format!("net {} at {}: ngspice and sta done for both twins", net.name, corner.name)),
                Err(_) => progress(&format!("net {} at {}: failed", net.name, corner.name)),
            }
            result.map(|(rows, _)| rows)
        })
        .collect();
    gather(results)
}

fn gather<T>(results: Vec<Result<Vec<T>, String>>) -> Result<Vec<T>, String> {
    let mut out = Vec::new();
    let mut failed = Vec::new();
    for result in results {
        match result {
            Ok(items) => out.extend(items),
            Err(message) => failed.push(message),
        }
    }
    if failed.is_empty() { Ok(out) } else { Err(failed.join("\n")) }
}

/// The longest folder name that a net's name gives. The names odrin builds
/// on it (`compare_NET_PAIR`, its staged twin `.NAME.partial.PID` and the
/// temporary names of the files in it) stay well under the 255 bytes that a
/// file name may hold.
pub const NET_FOLDER_LIMIT: usize = 64;

/// A net's name as a folder name: SPEF names such as `u1/d[3]` or `*120` keep
/// only letters, digits, `_` and `-`. A longer name than NET_FOLDER_LIMIT is
/// cut and ends in a hash of the whole name, so that two long names that
/// share their beginning keep folders of their own.
pub fn net_folder(name: &str) -> String {
    let plain: String = name.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' || c == '-' { c } else { '_' }).collect();
    if plain.len() <= NET_FOLDER_LIMIT {
        return plain;
    }

    // cut, then add a 64-bit FNV-1a of the name as written
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in name.bytes() {
        hash = (hash ^ byte as u64).wrapping_mul(0x0100_0000_01b3);
    }
    let tail = format!("_{:016x}", hash);
    format!("{}{}", &plain[..NET_FOLDER_LIMIT - tail.len()], tail)
}

/// The sta files of both twins at every corner for every net, and sta's run
/// on them, with no ngspice. Returns the number of figures that sta gave.
pub fn time_only(pair: &Pair, nets: &[Net], corners: &[Corner], folder: &Path) -> Result<usize, String> {
    let points = crate::sim::deck::grid_points(&crate::sim::deck::HELD_OUT_SLEWS, &crate::sim::deck::HELD_OUT_LOADS);
    let mut jobs = Vec::new();
    for net in nets {
        for corner in corners {
            for cell in pair.cells() {
                jobs.push((net, corner, cell));
            }
        }
    }
    let counts: Vec<Result<Vec<usize>, String>> = jobs
        .par_iter()
        .map(|&(net, corner, cell)| {
            let context = |e: String| format!("net {}, {} at {}: {}", net.name, cell, corner.name, e);
            let twin = twin(cell, corner).map_err(context)?;
            let place = folder.join(net_folder(&net.name)).join(sta_folder(&twin, corner));
            let timed = time(&twin, net, &points, &place).map_err(context)?;
            Ok(vec![timed.len()])
        })
        .collect();
    Ok(gather(counts)?.into_iter().sum())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(twin: &str, corner: &str, full: f64, dmp: f64, arnoldi: f64) -> Row {
        let figures = |stage: f64| Figures { stage, wire: stage / 10.0, slew: stage / 2.0 };
        Row {
            net: "net_branch3".into(),
            corner: corner.into(),
            twin: twin.into(),
            load: "u1:A".into(),
            edge: Edge::Rise,
            point: 0,
            transition: 15e-12,
            cload: 1e-15,
            time_unit: 1e-9,
            capacitance_unit: 1e-12,
            full: figures(full),
            reduced: figures(full),
            sta: vec![figures(dmp), figures(arnoldi)],
        }
    }

    #[test]
    fn departure_by_hand() {
        println!("departure of 107.4 ps against 100 ps, and of 93 ps");
        assert!((departure(107.4e-12, 100e-12) - 0.074).abs() < 1e-12);
        assert!((departure(93e-12, 100e-12) + 0.07).abs() < 1e-12);
    }

    #[test]
    fn worst_keeps_the_sign_of_the_largest_in_either_order() {
        println!("worst departure of +5% and -8% rows, both orders, per twin, corner and calculator");
        let a = row("hd", "tt", 100e-12, 105e-12, 101e-12);
        let b = row("hd", "tt", 100e-12, 92e-12, 103e-12);
        for rows in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let found = worst(&rows).unwrap();
            assert_eq!(found.len(), 2);
            assert!((found[0].stage.0 + 0.08).abs() < 1e-12, "dmp worst {}", found[0].stage.0);
            assert!((found[1].stage.0 - 0.03).abs() < 1e-12, "arnoldi worst {}", found[1].stage.0);
            assert!((found[0].slew.0 + 0.08).abs() < 1e-12);
        }
    }

    #[test]
    fn worst_is_kept_apart_per_twin_and_corner() {
        println!("rows of two twins and two corners give four groups");
        let rows = vec![
            row("hd", "tt", 100e-12, 110e-12, 100e-12),
            row("hdll", "tt", 100e-12, 120e-12, 100e-12),
            row("hd", "ss", 100e-12, 130e-12, 100e-12),
            row("hdll", "ss", 100e-12, 140e-12, 100e-12),
        ];
        let found = worst(&rows).unwrap();
        let dmp: Vec<f64> = found.iter().filter(|w| w.calculator == 0).map(|w| (w.stage.0 * 100.0).round()).collect();
        assert_eq!(dmp, vec![10.0, 20.0, 30.0, 40.0]);
    }

    #[test]
    fn a_departure_from_a_zero_figure_fails() {
        println!("a full-net figure of zero gives no departure, which must fail");
        let mut zero = row("hd", "tt", 100e-12, 105e-12, 101e-12);
        zero.full.slew = 0.0;
        assert!(worst(&[zero]).is_err());
    }

    #[test]
    fn csv_in_library_units() {
        println!("one row in ns and pF, departures in percent, a pin name with a comma quoted");
        let mut one = row("sky130_fd_sc_hd__buf_4", "tt_025C_1v80", 100e-12, 107.4e-12, 93e-12);
        one.load = "u1,a".into();
        let text = csv(&[one]);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 2);
        assert_eq!(lines[0].split(',').count(), columns().len());
        assert!(lines[1].starts_with("net_branch3,tt_025C_1v80,sky130_fd_sc_hd__buf_4,\"u1,a\",rise,0.015000,0.001000,1ns,1pF,0.100000,0.010000,0.050000,"));
        assert!(lines[1].ends_with(",7.400,7.400,-7.000,-7.000"), "{}", lines[1]);
    }

    #[test]
    fn a_long_net_name_is_cut_with_a_hash() {
        println!("net folder names of 64 and 65 characters, and of two 300-character names that differ in their last letter");
        let exact = "n".repeat(NET_FOLDER_LIMIT);
        assert_eq!(net_folder(&exact), exact);
        let over = "n".repeat(NET_FOLDER_LIMIT + 1);
        let cut = net_folder(&over);
        assert_eq!(cut.len(), NET_FOLDER_LIMIT);
        assert!(cut.starts_with(&"n".repeat(47)) && cut.as_bytes()[47] == b'_', "{}", cut);
        let (a, b) = (format!("{}a", "u1/d".repeat(75)), format!("{}b", "u1/d".repeat(75)));
        let (first, second) = (net_folder(&a), net_folder(&b));
        println!("  {}\n  {}", first, second);
        assert!(first.len() == NET_FOLDER_LIMIT && second.len() == NET_FOLDER_LIMIT && first != second);
        assert!(first.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-'));
        assert_eq!(net_folder("u1/d[3]"), "u1_d_3_");
    }

    #[test]
    fn unit_names() {
        println!("Liberty's spelling of 1 ns, 1 ps, 1 pF, 1 fF and 10 ps");
        assert_eq!(unit_name(1e-9, "s"), "1ns");
        assert_eq!(unit_name(1e-12, "s"), "1ps");
        assert_eq!(unit_name(1e-12, "F"), "1pF");
        assert_eq!(unit_name(1e-15, "F"), "1fF");
        assert_eq!(unit_name(10e-12, "s"), "10ps");
    }
}
