// Figures, error ratios and worst cases

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

use crate::sim::deck::{Edge, Figure, Instance};
use crate::sim::path::path_figure_name;

/// Error ratios below this floor count as a hit: the larger of 2 ps and 5%.
pub const FLOOR_SECONDS: f64 = 2e-12;
pub const FLOOR_SHARE: f64 = 0.05;

#[derive(Debug, Clone, PartialEq)]
pub struct MeasureError(pub String);

impl fmt::Display for MeasureError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for MeasureError {}

/// |reduced - full| / max(2 ps, 5% of |full|); above 1 is a miss.
pub fn error_ratio(full: f64, reduced: f64) -> f64 {
    (reduced - full).abs() / FLOOR_SECONDS.max(FLOOR_SHARE * full.abs())
}

/// Liberty's transition: the time between the slew thresholds over the derate.
pub fn library_transition(threshold_time: f64, slew_derate: f64) -> f64 {
    threshold_time / slew_derate
}

/// The name and value of a `name = value` line, whose name is one word.
pub fn figure_line(line: &str) -> Option<(&str, &str)> {
    let (name, value) = line.split_once('=')?;
    let name = name.trim();
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return None;
    }
    Some((name, value.trim()))
}

/// Every `name = value` line of an ngspice log. A name printed with no
/// number (a failed measure) maps to None.
pub fn printed_values(log: &str) -> BTreeMap<String, Option<f64>> {
    let mut values = BTreeMap::new();
    for line in log.lines() {
        let Some((name, value)) = figure_line(line) else { continue };
        let first = value.split_whitespace().next().unwrap_or("");
        values.insert(name.to_string(), first.parse::<f64>().ok().filter(|v| v.is_finite()));
    }
    values
}

/// One compared figure at one load pin, edge and grid point.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub driver: String,
    pub load: String,
    pub edge: Edge,
    pub figure: Figure,
    pub point: usize,
    pub slew: f64,
    pub cload: f64,
    /// Seconds; slews are in library units (divided by the derate).
    pub full: f64,
    pub reduced: f64,
    pub ratio: f64,
}

fn parse_edge(text: &str) -> Option<Edge> {
    match text {
        "rise" => Some(Edge::Rise),
        "fall" => Some(Edge::Fall),
        _ => None,
    }
}

fn parse_figure(text: &str) -> Option<Figure> {
    Figure::ALL.into_iter().find(|f| f.name() == text)
}

struct Key {
    driver: String,
    instance: Instance,
    load: String,
    edge: Edge,
    figure: Figure,
    point: usize,
}

/// Splits `hd_full_ld0_rise_stage_p3`; the driver label must be one of `drivers`.
fn split_name(name: &str, drivers: &[String]) -> Option<Key> {
    let (rest, point) = name.rsplit_once("_p")?;
    let point = point.parse().ok()?;
    let (rest, figure) = rest.rsplit_once('_')?;
    let figure = parse_figure(figure)?;
    let (rest, edge) = rest.rsplit_once('_')?;
    let edge = parse_edge(edge)?;
    for driver in drivers {
        for instance in [Instance::Full, Instance::Reduced] {
            let prefix = format!("{}_{}_", driver, instance.name());
            if let Some(load) = rest.strip_prefix(&prefix) {
                if !load.is_empty() {
                    return Some(Key { driver: driver.clone(), instance, load: load.to_string(), edge, figure, point });
                }
            }
        }
    }
    None
}

/// Pairs the full and reduced figures of a playback log and computes every
/// error ratio. Any figure that is missing or has no number fails the whole
/// log, because a failed measure is a failed run.
pub fn compare_log(log: &str) -> Result<Vec<Comparison>, MeasureError> {
    let values = printed_values(log);
    let grid = read_grid(&values)?;

    // derates
    let mut derates = BTreeMap::new();
    for (name, value) in &values {
        if let Some(label) = name.strip_prefix("derate_") {
            let v = value.ok_or_else(|| MeasureError(format!("{} has no number", name)))?;
            if v <= 0.0 || v > 1.0 {
                return Err(MeasureError(format!("{} = {} is not a derate in (0, 1]", name, v)));
            }
            derates.insert(label.to_string(), v);
        }
    }
    if derates.is_empty() {
        return Err(MeasureError("the log names no driver (no derate_ line)".into()));
    }
    let drivers: Vec<String> = derates.keys().cloned().collect();

    // collect the figures
    let mut figures: BTreeMap<(String, String, &'static str, &'static str, usize), [Option<Option<f64>>; 2]> = BTreeMap::new();
    let mut load_names = BTreeSet::new();
    for (name, value) in &values {
        let Some(key) = split_name(name, &drivers) else { continue };
        if key.point >= grid.len() {
            return Err(MeasureError(format!("{} lies outside the grid", name)));
        }
        load_names.insert(key.load.clone());
        let slot = figures
            .entry((key.driver, key.load, key.edge.name(), key.figure.name(), key.point))
            .or_insert([None, None]);
        slot[matches!(key.instance, Instance::Reduced) as usize] = Some(*value);
    }
    if load_names.is_empty() {
        return Err(MeasureError("the log holds no measured figure".into()));
    }

    // every combination must be there, with a number
    let mut out = Vec::new();
    let mut failed = Vec::new();
    for driver in &drivers {
        for load in &load_names {
            for edge in [Edge::Rise, Edge::Fall] {
                for figure in Figure::ALL {
                    for point in 0..grid.len() {
                        let key = (driver.clone(), load.clone(), edge.name(), figure.name(), point);
                        let slot = figures.get(&key).cloned().unwrap_or([None, None]);
                        let full = slot[0].flatten();
                        let reduced = slot[1].flatten();
                        let (Some(mut full), Some(mut reduced)) = (full, reduced) else {
                            for (index, instance) in [Instance::Full, Instance::Reduced].into_iter().enumerate() {
                                if slot[index].flatten().is_none() {
                                    failed.push(crate::sim::deck::figure_name(driver, instance, load, edge, figure, point));
                                }
                            }
                            continue;
                        };
                        if figure == Figure::Slew {
                            full = library_transition(full, derates[driver]);
                            reduced = library_transition(reduced, derates[driver]);
                        }
                        out.push(Comparison {
                            driver: driver.clone(),
                            load: load.clone(),
                            edge,
                            figure,
                            point,
                            slew: grid[point].0,
                            cload: grid[point].1,
                            full,
                            reduced,
                            ratio: error_ratio(full, reduced),
                        });
                    }
                }
            }
        }
    }
    failed_measures(&failed)?;
    Ok(out)
}

/// Fails when any measure found no crossing, printed no number or is missing,
/// naming the first few.
pub fn failed_measures(failed: &[String]) -> Result<(), MeasureError> {
    if failed.is_empty() {
        return Ok(());
    }
    let shown: Vec<&str> = failed.iter().take(6).map(|s| s.as_str()).collect();
    Err(MeasureError(format!(
        "{} measures found no crossing, printed no number or are missing, so the run failed: {}{}",
        failed.len(),
        shown.join(", "),
        if failed.len() > 6 { ", ..." } else { "" }
    )))
}

/// The grid of a log: one slew and one load for each point, numbered from 0.
pub fn read_grid(values: &BTreeMap<String, Option<f64>>) -> Result<Vec<(f64, f64)>, MeasureError> {
    let mut slews = BTreeMap::new();
    let mut loads = BTreeMap::new();
    for (name, value) in values {
        let (map, point) = if let Some(point) = name.strip_prefix("grid_slew_p") {
            (&mut slews, point)
        } else if let Some(point) = name.strip_prefix("grid_load_p") {
            (&mut loads, point)
        } else {
            continue;
        };
        let point = point.parse::<usize>().map_err(|_| MeasureError(format!("bad grid name {}", name)))?;
        map.insert(point, value.ok_or_else(|| MeasureError(format!("{} has no number", name)))?);
    }
    if slews.is_empty() || slews.keys().ne(loads.keys()) || slews.keys().enumerate().any(|(i, &p)| i != p) {
        return Err(MeasureError("the log's grid lines are missing or do not pair up".into()));
    }
    Ok(slews.values().zip(loads.values()).map(|(&slew, &load)| (slew, load)).collect())
}

/// The comparison with the largest ratio of one figure, if any.
pub fn worst(comparisons: &[Comparison], figure: Figure) -> Option<&Comparison> {
    comparisons
        .iter()
        .filter(|c| c.figure == figure)
        .fold(None, |best: Option<&Comparison>, c| match best {
            Some(b) if b.ratio >= c.ratio => Some(b),
            _ => Some(c),
        })
}

/// A text histogram of error ratios in bins of 0.1 up to 1, then one bin for misses.
pub fn histogram(ratios: &[f64]) -> String {
    let mut bins = [0usize; 11];
    for &r in ratios {
        let index = if r > 1.0 { 10 } else { ((r * 10.0).ceil() as usize).saturating_sub(1).min(9) };
        bins[index] += 1;
    }
    let widest = bins.iter().cloned().max().unwrap_or(0).max(1);
    let mut text = String::new();
    for (index, count) in bins.iter().enumerate() {
        let label = if index == 10 { "    > 1.0".to_string() } else { format!("{:.1} - {:.1}", index as f64 / 10.0, (index + 1) as f64 / 10.0) };
        let bar = "#".repeat((count * 40).div_ceil(widest));
        text.push_str(&format!("{}  {:5}  {}\n", label, count, bar));
    }
    text
}

/// One path delay, full nets against reduced models, at one edge of net B's
/// first load pin and one grid point.
#[derive(Debug, Clone, PartialEq)]
pub struct PathComparison {
    pub driver: String,
    pub edge: Edge,
    pub point: usize,
    pub slew: f64,
    pub cload: f64,
    pub full: f64,
    pub reduced: f64,
    pub error_pct: f64,
}

/// |reduced - full| / |full|, in percent.
pub fn path_error_pct(full: f64, reduced: f64) -> f64 {
    100.0 * (reduced - full).abs() / full.abs()
}

/// Splits `hd_full_rise_p3`, the part after `path_`.
fn split_path_name(rest: &str, drivers: &[String]) -> Option<(String, Instance, Edge, usize)> {
    let (rest, point) = rest.rsplit_once("_p")?;
    let point = point.parse().ok()?;
    let (rest, edge) = rest.rsplit_once('_')?;
    let edge = parse_edge(edge)?;
    let (driver, instance) = rest.rsplit_once('_')?;
    let instance = [Instance::Full, Instance::Reduced].into_iter().find(|i| i.name() == instance)?;
    drivers.iter().any(|d| d == driver).then(|| (driver.to_string(), instance, edge, point))
}

/// Pairs the full and reduced path delays of a path log. A line that names
/// a path figure but does not parse, a figure that is missing or has no
/// number, and a delay that is not positive all fail the whole log.
pub fn compare_path_log(log: &str) -> Result<Vec<PathComparison>, MeasureError> {
    let values = printed_values(log);
    let grid = read_grid(&values)?;

    // drivers
    let mut drivers = Vec::new();
    for (name, value) in &values {
        if let Some(label) = name.strip_prefix("driver_") {
            value.ok_or_else(|| MeasureError(format!("{} has no number", name)))?;
            drivers.push(label.to_string());
        }
    }
    if drivers.is_empty() {
        return Err(MeasureError("the log names no driver (no driver_ line)".into()));
    }

    // collect the delays
    let mut delays: BTreeMap<(String, &'static str, usize), [Option<f64>; 2]> = BTreeMap::new();
    for (name, value) in &values {
        let Some(rest) = name.strip_prefix("path_") else { continue };
        let (driver, instance, edge, point) =
            split_path_name(rest, &drivers).ok_or_else(|| MeasureError(format!("{} is not a path figure of this log", name)))?;
        if point >= grid.len() {
            return Err(MeasureError(format!("{} lies outside the grid", name)));
        }
        let slot = delays.entry((driver, edge.name(), point)).or_insert([None, None]);
        slot[matches!(instance, Instance::Reduced) as usize] = *value;
    }

    // every driver, edge and point, with two positive numbers
    let mut out = Vec::new();
    let mut failed = Vec::new();
    for driver in &drivers {
        for edge in [Edge::Rise, Edge::Fall] {
            for (point, &(slew, cload)) in grid.iter().enumerate() {
                let slot = delays.get(&(driver.clone(), edge.name(), point)).copied().unwrap_or([None, None]);
                let (Some(full), Some(reduced)) = (slot[0], slot[1]) else {
                    for (index, instance) in [Instance::Full, Instance::Reduced].into_iter().enumerate() {
                        if slot[index].is_none() {
                            failed.push(path_figure_name(driver, instance, edge, point));
                        }
                    }
                    continue;
                };
                if full <= 0.0 || reduced <= 0.0 {
                    return Err(MeasureError(format!(
                        "{} {} at point {}: full {} ps and reduced {} ps, and a path delay must be positive",
                        driver,
                        edge.name(),
                        point,
                        full * 1e12,
                        reduced * 1e12
                    )));
                }
                out.push(PathComparison {
                    driver: driver.clone(),
                    edge,
                    point,
                    slew,
                    cload,
                    full,
                    reduced,
                    error_pct: path_error_pct(full, reduced),
                });
            }
        }
    }
    failed_measures(&failed)?;
    Ok(out)
}

/// The path comparison with the largest error; the first of equal ones.
pub fn worst_path(comparisons: &[PathComparison]) -> Option<&PathComparison> {
    comparisons.iter().fold(None, |best: Option<&PathComparison>, c| match best {
        Some(b) if b.error_pct >= c.error_pct => Some(b),
        _ => Some(c),
    })
}
