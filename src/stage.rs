// Driver stages

//! A kit cell as a deck drives with it: its netlist pins, its arc with the
//! side inputs held, its Liberty thresholds and its four tables. The playback
//! decks and the kit-table decks both build on this; it reads only the kit and
//! the deck types beneath it.

use crate::kit::liberty::{self, Table, Timing};
use crate::kit::{self, Corner, Library, arcs};
use crate::sim::deck::{Driver, Thresholds};

fn fail<E: std::fmt::Display>(context: &str) -> impl Fn(E) -> String + '_ {
    move |error| format!("{}: {}", context, error)
}

/// Short label of a cell's library, used in figure names.
pub fn label(cell: &str) -> Result<&'static str, String> {
    Library::of_cell(cell).map(Library::label).map_err(fail(cell))
}

pub fn thresholds(header: &liberty::Header) -> Thresholds {
    Thresholds {
        input_rise: header.input_threshold_pct_rise,
        input_fall: header.input_threshold_pct_fall,
        output_rise: header.output_threshold_pct_rise,
        output_fall: header.output_threshold_pct_fall,
        slew_lower_rise: header.slew_lower_threshold_pct_rise,
        slew_upper_rise: header.slew_upper_threshold_pct_rise,
        slew_lower_fall: header.slew_lower_threshold_pct_fall,
        slew_upper_fall: header.slew_upper_threshold_pct_fall,
        slew_derate: header.slew_derate_from_library,
    }
}

/// A driver cell of the playback deck at one corner: its netlist pins, its
/// Liberty thresholds and its arc, with the side inputs held at the values
/// that make the output follow the input.
pub fn driver(cell: &str, corner: &Corner) -> Result<(Driver, String), String> {
    let netlist = kit::netlist(cell).map_err(fail(cell))?;
    let path = kit::liberty_for(cell, corner).map_err(fail(cell))?;
    let library = kit::read_liberty_shared(&path).map_err(fail(cell))?;
    let header = library.header().map_err(fail(cell))?;
    let arc = arcs::arc(&library, cell).map_err(fail(cell))?;
    Ok((driver_of(cell, netlist.ports.clone(), &header, arc)?, netlist.text))
}

/// A driver from a cell's netlist pins, its Liberty header and its arc.
pub fn driver_of(cell: &str, pins: Vec<String>, header: &liberty::Header, arc: arcs::Arc) -> Result<Driver, String> {
    for pin in std::iter::once(&arc.input).chain(std::iter::once(&arc.output)).chain(arc.side.iter().map(|(p, _)| p)) {
        if !pins.contains(pin) {
            return Err(format!("{}: pin {} is not a port of its netlist", cell, pin));
        }
    }
    Ok(Driver {
        label: label(cell)?.to_string(),
        cell: cell.to_string(),
        pins,
        input: arc.input,
        output: arc.output,
        side: arc.side,
        inverting: arc.inverting,
        thresholds: thresholds(header),
    })
}

/// One cell's arc and its four tables, in SI units.
#[derive(Debug, Clone)]
pub struct TableArc {
    pub pair: String,
    pub driver: Driver,
    /// Input transitions (library definition, seconds) and loads (farads) of the tables' axes.
    pub transitions: Vec<f64>,
    pub loads: Vec<f64>,
    /// cell_rise, cell_fall, rise_transition, fall_transition, in seconds, [transition][load].
    pub tables: [Vec<Vec<f64>>; 4],
    /// The same tables in library units, for lookups between index points.
    pub raw: [Table; 4],
    pub time_unit: f64,
    pub capacitance_unit: f64,
}

impl TableArc {
    /// The largest of the four tables at a library transition (seconds) and a
    /// load (farads), extrapolated beyond the grid as Liberty tools do.
    pub fn slowest(&self, transition: f64, load: f64) -> Result<f64, String> {
        let mut largest: f64 = 0.0;
        for table in &self.raw {
            let value = table.at(transition / self.time_unit, load / self.capacitance_unit).map_err(|e| e.to_string())?;
            largest = largest.max(value * self.time_unit);
        }
        Ok(largest)
    }
}

/// Ports of a subcircuit in a netlist text.
pub fn subckt_ports(netlist: &str, cell: &str) -> Option<Vec<String>> {
    netlist.lines().find_map(|line| {
        let mut words = line.split_whitespace();
        let first = words.next()?;
        if !first.eq_ignore_ascii_case(".subckt") {
            return None;
        }
        let name = words.next()?;
        name.eq_ignore_ascii_case(cell).then(|| words.take_while(|w| !w.contains('=')).map(String::from).collect())
    })
}

fn table_si(table: &Table, time_unit: f64) -> Vec<Vec<f64>> {
    table.values.iter().map(|row| row.iter().map(|v| v * time_unit).collect()).collect()
}

/// The timing group of the arc, one whose `when` the side inputs satisfy
/// when there are several.
fn timing_of<'a>(pin: &'a liberty::Pin, arc: &arcs::Arc) -> Result<&'a Timing, String> {
    let candidates: Vec<&Timing> = pin
        .timing
        .iter()
        .filter(|t| t.related_pins().contains(&arc.input.as_str()))
        .filter(|t| t.timing_type.as_deref().map(|k| k == "combinational").unwrap_or(true))
        .collect();
    let values = |name: &str| arc.side.iter().find(|(n, _)| n == name).map(|(_, v)| *v);
    let mut chosen = Vec::new();
    for timing in &candidates {
        match &timing.when {
            None => chosen.push(*timing),
            Some(when) => {
                let function = arcs::parse_function(when)?;
                let holds = [false, true].iter().all(|&input| {
                    function.eval(&|name| if name == arc.input { Some(input) } else { values(name) }).unwrap_or(false)
                });
                if holds {
                    chosen.push(*timing);
                }
            }
        }
    }
    match chosen[..] {
        [one] => Ok(one),
        [] => Err(format!("{}: no combinational timing group from {} to {}", arc.cell, arc.input, arc.output)),
        _ => Err(format!("{}: several timing groups from {} to {} fit the side inputs", arc.cell, arc.input, arc.output)),
    }
}

/// Reads a cell's arc and tables from its Liberty file.
pub fn table_arc(cell: &str, pair: &str, corner: &Corner, pins: Vec<String>) -> Result<TableArc, String> {
    let library = Library::of_cell(cell).map_err(|e| e.to_string())?;
    let path = corner.liberty(library);
    let parsed = liberty::read_liberty_shared(path).map_err(|e| e.to_string())?;
    let header = parsed.header().map_err(|e| e.to_string())?;
    let arc = arcs::arc(&parsed, cell).map_err(|e| e.to_string())?;
    let description = parsed.cell(cell).map_err(|e| e.to_string())?;
    let output = description.pin(&arc.output).ok_or_else(|| format!("{}: no pin {}", cell, arc.output))?;
    let timing = timing_of(output, &arc)?;
    let (input, output_name) = (arc.input.clone(), arc.output.clone());
    let tables = [&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition];
    let mut found = Vec::new();
    for (name, table) in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"].iter().zip(tables) {
        let table = table.as_ref().ok_or_else(|| format!("{}: the arc {} to {} has no {}", cell, input, output_name, name))?;
        if table.variable_1 != "input_net_transition" || table.variable_2.as_deref() != Some("total_output_net_capacitance") {
            return Err(format!("{}: {} is not indexed by input transition, then load", cell, name));
        }
        found.push(table);
    }
    if found.iter().any(|t| t.index_1 != found[0].index_1 || t.index_2 != found[0].index_2) {
        return Err(format!("{}: the four tables of {} to {} have different indices", cell, input, output_name));
    }
    let driver = driver_of(cell, pins, &header, arc)?;
    Ok(TableArc {
        pair: pair.to_string(),
        driver,
        transitions: found[0].index_1.iter().map(|v| v * header.time_unit).collect(),
        loads: found[0].index_2.iter().map(|v| v * header.capacitive_load_unit).collect(),
        tables: [
            table_si(found[0], header.time_unit),
            table_si(found[1], header.time_unit),
            table_si(found[2], header.time_unit),
            table_si(found[3], header.time_unit),
        ],
        raw: [found[0].clone(), found[1].clone(), found[2].clone(), found[3].clone()],
        time_unit: header.time_unit,
        capacitance_unit: header.capacitive_load_unit,
    })
}

