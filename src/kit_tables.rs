// Kit tables against SPICE

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::kit::pairs::Pair;
use crate::kit::{self, Corner};
use crate::model::subckt::spice_number;
use crate::sim::deck::{Edge, MAX_STEP};
use crate::sim::measure::{self, printed_values};
use crate::sim::ngspice::{Header, RunFolder, Simulator};
use crate::stage::{TableArc, subckt_ports, table_arc};

pub const TEMPLATE: &str = include_str!("../decks/lumped.sp");

/// Index positions (1-based) of the sample set on each axis.
pub const SAMPLE_POSITIONS: [usize; 4] = [1, 3, 5, 7];

/// The columns of the CSV of every point.
pub const CSV_COLUMNS: &str = "cell,library,edge,figure,index_1,index_2,transition_ps,load_ff,table_ps,spice_ps,error_pct";

/// The bound of the kit-table gate on plain netlists, in percent.
pub const PLAIN_MEDIAN_PCT: f64 = 25.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Delay,
    Transition,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Delay => "delay",
            Kind::Transition => "transition",
        }
    }
}

/// One table entry against its simulation.
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub pair: String,
    pub label: String,
    pub edge: Edge,
    pub kind: Kind,
    pub position: (usize, usize),
    pub transition: f64,
    pub load: f64,
    pub table: f64,
    pub simulated: f64,
    pub error_pct: f64,
}

/// The median of the values; the mean of the two middle ones for an even count.
pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() || values.iter().any(|v| v.is_nan()) {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(|a, b| a.total_cmp(b));
    let middle = sorted.len() / 2;
    Some(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

/// The error of a simulated figure against its table value, in percent of
/// |table|, so that it is positive where ngspice is slower also where a
/// table holds a negative delay (a slow input into a light load).
pub fn error_pct(simulated: f64, table: f64) -> f64 {
    100.0 * (simulated - table) / table.abs()
}

/// Index pairs (0-based) of the chosen positions, which must exist on both axes of every arc.
pub fn points(arcs: &[TableArc], positions: Option<&[usize]>) -> Result<Vec<(usize, usize)>, String> {
    let first = arcs.first().ok_or("no cell to characterise")?;
    let (n1, n2) = (first.transitions.len(), first.loads.len());
    if arcs.iter().any(|a| a.transitions.len() != n1 || a.loads.len() != n2) {
        return Err("the cells' tables differ in size, so one set of index positions cannot serve them".into());
    }
    let (first_axis, second_axis): (Vec<usize>, Vec<usize>) = match positions {
        None => ((0..n1).collect(), (0..n2).collect()),
        Some(list) => {
            if let Some(bad) = list.iter().find(|&&p| p == 0 || p > n1.min(n2)) {
                return Err(format!("index position {} is outside the tables' 1 to {}", bad, n1.min(n2)));
            }
            (list.iter().map(|p| p - 1).collect(), list.iter().map(|p| p - 1).collect())
        }
    };
    Ok(first_axis.iter().flat_map(|&i| second_axis.iter().map(move |&j| (i, j))).collect())
}

/// Physical 0 to 100% ramp time of a library transition.
fn ramp(arc: &TableArc, transition: f64, edge_rise: bool) -> f64 {
    let t = &arc.driver.thresholds;
    let span = if edge_rise { t.slew_upper_rise - t.slew_lower_rise } else { t.slew_upper_fall - t.slew_lower_fall };
    transition * t.slew_derate / (span / 100.0)
}

fn figure_name(index: usize, edge: Edge, kind: Kind, point: usize) -> String {
    format!("k{}_{}_{}_p{}", index, edge.name(), kind.name(), point)
}

/// The deck of every cell at every point, without models or cells.
pub fn deck(arcs: &[TableArc], points: &[(usize, usize)]) -> String {
    let mut params = String::new();
    let mut instances = String::new();
    for (k, arc) in arcs.iter().enumerate() {
        let _ = writeln!(params, ".param rr{k}=100p rf{k}=100p cl{k}=1f");
        let _ = writeln!(instances, "Vin{k} in{k} 0 pwl(0 0 {{t0}} 0 {{t0+rr{k}}} {{vdd}} {{t1}} {{vdd}} {{t1+rf{k}}} 0)");
        let pins = arc.driver.pin_nodes(&format!("in{k}"), &format!("out{k}"));
        let _ = writeln!(instances, "X{k} {} {}", pins.join(" "), arc.driver.cell);
        let _ = writeln!(instances, "Cl{k} out{k} 0 {{cl{k}}}");
    }

    let mut text = String::new();
    for (point, &(i, j)) in points.iter().enumerate() {
        // ramps and loads of this point, and time for the slowest cell to settle
        let mut longest_ramp: f64 = 0.0;
        let mut slowest: f64 = 0.0;
        let _ = writeln!(text, "* point {}: index ({}, {})", point, i + 1, j + 1);
        for (k, arc) in arcs.iter().enumerate() {
            let rise = ramp(arc, arc.transitions[i], true);
            let fall = ramp(arc, arc.transitions[i], false);
            longest_ramp = longest_ramp.max(rise).max(fall);
            for table in &arc.tables {
                slowest = slowest.max(table[i][j]);
            }
            let _ = writeln!(text, "alterparam rr{k}={}", spice_number(rise));
            let _ = writeln!(text, "alterparam rf{k}={}", spice_number(fall));
            let _ = writeln!(text, "alterparam cl{k}={}", spice_number(arc.loads[j]));
        }
        let settle = 2.0 * slowest + 0.5e-9;
        let t1 = 100e-12 + longest_ramp + settle;
        let stop = t1 + longest_ramp + settle;

        // The largest step grows with the run, because a 25% gate does not
        // need the playback decks' 1 ps on a 20 ns transient.
        let step = MAX_STEP.max(stop / 5000.0);
        let _ = writeln!(text, "alterparam t1={}", spice_number(t1));
        let _ = writeln!(text, "reset");
        let _ = writeln!(text, "tran {} {} 0 {}", spice_number(step), spice_number(stop), spice_number(step));
        let _ = writeln!(text, "let supply = v(vdd)[0]");

        // delay and transition of both output edges of every cell
        for (k, arc) in arcs.iter().enumerate() {
            let t = &arc.driver.thresholds;
            let edges = crate::sim::deck::output_edges(arc.driver.inverting);
            for (index, edge) in edges.into_iter().enumerate() {
                let (input_sense, input_pct) = crate::sim::deck::input_edge(t, index);
                let (output_pct, from, to) = match edge {
                    Edge::Rise => (t.output_rise, t.slew_lower_rise, t.slew_upper_rise),
                    Edge::Fall => (t.output_fall, t.slew_upper_fall, t.slew_lower_fall),
                };
                let sense = edge.name();
                let delay = figure_name(k, edge, Kind::Delay, point);
                let transition = figure_name(k, edge, Kind::Transition, point);
                let _ = writeln!(text, "let vin = supply*{}", input_pct / 100.0);
                let _ = writeln!(text, "let vout = supply*{}", output_pct / 100.0);
                let _ = writeln!(text, "let vfrom = supply*{}", from / 100.0);
                let _ = writeln!(text, "let vto = supply*{}", to / 100.0);
                let _ = writeln!(text, "meas tran {delay} trig v(in{k}) val=$&vin {input_sense}=1 targ v(out{k}) val=$&vout {sense}=1");
                let _ = writeln!(text, "meas tran {transition} trig v(out{k}) val=$&vfrom {sense}=1 targ v(out{k}) val=$&vto {sense}=1");
                let _ = writeln!(text, "echo \"{delay} = $&{delay}\"");
                let _ = writeln!(text, "echo \"{transition} = $&{transition}\"");
            }
        }
    }
    let cells: Vec<&str> = arcs.iter().map(|a| a.driver.cell.as_str()).collect();
    TEMPLATE
        .replace("{{CELLS}}", &format!("{} cells", cells.len()))
        .replace("{{PARAMS}}", params.trim_end())
        .replace("{{INSTANCES}}", instances.trim_end())
        .replace("{{POINTS}}", text.trim_end())
}

/// Pairs the simulated figures with the tables. A figure with no number fails.
pub fn compare(log: &str, arcs: &[TableArc], points: &[(usize, usize)]) -> Result<Vec<Entry>, String> {
    let values = printed_values(log);
    let mut entries = Vec::new();
    let mut failed = Vec::new();
    for (point, &(i, j)) in points.iter().enumerate() {
        for (k, arc) in arcs.iter().enumerate() {
            for edge in [Edge::Rise, Edge::Fall] {
                for kind in [Kind::Delay, Kind::Transition] {
                    let name = figure_name(k, edge, kind, point);
                    let Some(Some(mut simulated)) = values.get(&name).copied() else {
                        failed.push(format!("{} ({} {} {})", name, arc.driver.cell, edge.name(), kind.name()));
                        continue;
                    };
                    if kind == Kind::Transition {
                        simulated = measure::library_transition(simulated, arc.driver.thresholds.slew_derate);
                    }
                    let table = match (kind, edge) {
                        (Kind::Delay, Edge::Rise) => &arc.tables[0],
                        (Kind::Delay, Edge::Fall) => &arc.tables[1],
                        (Kind::Transition, Edge::Rise) => &arc.tables[2],
                        (Kind::Transition, Edge::Fall) => &arc.tables[3],
                    }[i][j];
                    entries.push(Entry {
                        cell: arc.driver.cell.clone(),
                        pair: arc.pair.clone(),
                        label: arc.driver.label.clone(),
                        edge,
                        kind,
                        position: (i + 1, j + 1),
                        transition: arc.transitions[i],
                        load: arc.loads[j],
                        table,
                        simulated,
                        error_pct: error_pct(simulated, table),
                    });
                }
            }
        }
    }
    if !failed.is_empty() {
        return Err(format!("{} measures found no crossing, so the run failed: {}", failed.len(), failed.iter().take(4).cloned().collect::<Vec<_>>().join(", ")));
    }
    Ok(entries)
}

/// Medians of |error| by library and figure, and by cell.
pub fn medians(entries: &[Entry]) -> BTreeMap<String, f64> {
    let mut groups: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for entry in entries {
        let error = entry.error_pct.abs();
        groups.entry(format!("{}_{}_median_pct", entry.label, entry.kind.name())).or_default().push(error);
        groups.entry(format!("{}_{}_{}_median_pct", entry.pair, entry.label, entry.kind.name())).or_default().push(error);
    }
    groups.into_iter().filter_map(|(name, values)| median(&values).map(|m| (name, m))).collect()
}

/// Where the cells and the simulator come from: the kit, or a sign-off bench.
pub enum Source {
    Kit(Corner),
    Signoff { corner: Corner, header: PathBuf, netlist: PathBuf },
}

impl Source {
    pub fn corner(&self) -> &Corner {
        match self {
            Source::Kit(corner) | Source::Signoff { corner, .. } => corner,
        }
    }
}

pub struct Outcome {
    pub entries: Vec<Entry>,
    pub medians: BTreeMap<String, f64>,
    pub csv: PathBuf,
    pub cached: bool,
}

/// Simulates every cell of the pairs into lumped loads at the chosen index
/// positions, both edges, and compares with the cell's own tables. With a
/// cache folder the session's figures are taken from it when it holds them.
pub fn run(pairs: &[Pair], source: &Source, positions: Option<&[usize]>, folder: &Path, cache: Option<PathBuf>) -> Result<Outcome, String> {
    let corner = source.corner();

    // cells and their netlists
    let mut netlists = String::new();
    let mut arcs = Vec::new();
    let given = match source {
        Source::Signoff { netlist, .. } => Some(std::fs::read_to_string(netlist).map_err(|e| format!("{}: {}", netlist.display(), e))?),
        Source::Kit(_) => None,
    };
    for pair in pairs {
        for cell in pair.cells() {
            let ports = match &given {
                Some(text) => subckt_ports(text, cell).ok_or_else(|| format!("the bench's netlist has no subcircuit {}", cell))?,
                None => {
                    let netlist = kit::netlist(cell).map_err(|e| e.to_string())?;
                    netlists.push_str(&netlist.text);
                    netlist.ports
                }
            };
            arcs.push(table_arc(cell, pair.name(), corner, ports)?);
        }
    }
    let header = match source {
        Source::Kit(corner) => Header::kit(&kit::model_library(), corner.model_section(), corner.temp, corner.vdd, netlists),
        Source::Signoff { header, .. } => Header::signoff(header, given.clone().unwrap_or_default()),
    };
    let points = points(&arcs, positions)?;

    // one session for all cells
    let body = deck(&arcs, &points);
    let simulator = Simulator { header, cache };
    let runs = RunFolder::new().map_err(|e| e.to_string())?;
    let outcome = simulator.run(&runs, &body).map_err(|e| e.to_string())?;
    let entries = compare(&outcome.log, &arcs, &points)?;
    let medians = medians(&entries);

    // every point, for histograms
    let csv = folder.join(format!("kit_tables.{}.csv", corner.name));
    let mut text = format!("{}\n", CSV_COLUMNS);
    for e in &entries {
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{:.4},{:.4},{:.4},{:.4},{:.3}",
            e.cell, e.label, e.edge.name(), e.kind.name(), e.position.0, e.position.1,
            e.transition * 1e12, e.load * 1e15, e.table * 1e12, e.simulated * 1e12, e.error_pct
        );
    }
    crate::files::write_atomic(&csv, &text).map_err(|e| format!("{}: {}", csv.display(), e))?;
    let _ = std::fs::remove_dir_all(&runs.root);
    Ok(Outcome { entries, medians, csv, cached: outcome.cached })
}
