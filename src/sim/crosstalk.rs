// Crosstalk figures from coupled and glitch logs

use std::collections::{BTreeMap, BTreeSet};

use super::coupled::{Case, Held, Kind, OFFSET_THIRDS, chosen_name, coupled_name, glitch_name, peak, worst_name};
use super::deck::{Edge, Figure};
use super::measure::{MeasureError, error_ratio, failed_measures, library_transition, printed_values, read_grid};

/// The floor of the glitch ratio: 5% of the full nets' peak, and never less
/// than 1% of the supply, so that a peak of a few millivolts is not judged
/// on noise.
pub const GLITCH_SHARE: f64 = 0.05;
pub const GLITCH_SUPPLY_SHARE: f64 = 0.01;

/// |reduced - full| / max(5% of |full|, 1% of vdd); above 1 is a miss.
pub fn glitch_ratio(full: f64, reduced: f64, vdd: f64) -> f64 {
    (reduced - full).abs() / (GLITCH_SHARE * full.abs()).max(GLITCH_SUPPLY_SHARE * vdd)
}

/// The index of the worst opposite-way offset: the one with the largest
/// stage delay, the first of equal ones. A delay that is not a number fails.
pub fn worst_offset(delays: &[f64]) -> Result<usize, MeasureError> {
    if delays.len() != OFFSET_THIRDS.len() {
        return Err(MeasureError(format!("{} opposite-way delays, not {}", delays.len(), OFFSET_THIRDS.len())));
    }
    if let Some(k) = delays.iter().position(|d| !d.is_finite()) {
        return Err(MeasureError(format!("the opposite-way delay at offset {} is not a number", k)));
    }
    let mut worst = 0;
    for (k, &delay) in delays.iter().enumerate() {
        if delay > delays[worst] {
            worst = k;
        }
    }
    Ok(worst)
}

/// The offset at which a coupled deck ran the model, checked against the
/// full nets' printed opposite-way stage delays. The deck picks the largest
/// delay at full precision, and the log prints six digits, so two delays
/// that print alike can be told apart only by the deck: its choice stands
/// where its printed delay equals the largest printed one, and fails where
/// it is smaller, or is not an offset's index.
pub fn chosen_offset(delays: &[f64], chosen: f64) -> Result<usize, MeasureError> {
    let worst = worst_offset(delays)?;
    if !(chosen >= 0.0 && chosen.fract() == 0.0 && chosen < OFFSET_THIRDS.len() as f64) {
        return Err(MeasureError(format!("the deck's choice is not the index of one of the {} offsets", OFFSET_THIRDS.len())));
    }
    let k = chosen as usize;
    if delays[k] != delays[worst] {
        return Err(MeasureError(format!(
            "the deck ran the model at that offset, whose stage delay of {:e} s is below the largest, {:e} s at offset {}",
            delays[k], delays[worst], worst
        )));
    }
    Ok(k)
}

/// One victim load pin, output edge and grid point of one driver: the
/// figures of every case in seconds (slews in library units), the worst
/// offset of the full nets and the error ratios of the model.
#[derive(Debug, Clone, PartialEq)]
pub struct XtPoint {
    pub driver: String,
    pub load: usize,
    pub edge: Edge,
    pub point: usize,
    pub slew: f64,
    pub cload: f64,
    /// The offset at which the deck ran the model: the largest printed full-net stage delay.
    pub worst: usize,
    /// Stage delay, wire delay and slew of each case.
    pub full: BTreeMap<Case, [f64; 3]>,
    pub reduced: BTreeMap<Case, [f64; 3]>,
    /// The largest ratio of each figure over quiet, same-way and the worst opposite-way case.
    pub ratios: [f64; 3],
}

impl XtPoint {
    /// The cases where the model is compared: quiet, same-way and the worst offset.
    pub fn compared(&self) -> [Case; 3] {
        [Case::Quiet, Case::Same, Case::Opposite(self.worst)]
    }

    /// Worst opposite-way stage delay less the quiet one, on the full nets.
    pub fn push_out(&self) -> f64 {
        self.full[&Case::Opposite(self.worst)][0] - self.full[&Case::Quiet][0]
    }

    /// Quiet stage delay less the same-way one, on the full nets.
    pub fn pull_in(&self) -> f64 {
        self.full[&Case::Quiet][0] - self.full[&Case::Same][0]
    }

    /// The Miller-2 stage delay less the quiet one, on the full nets.
    pub fn miller_push(&self) -> f64 {
        self.full[&Case::Miller][0] - self.full[&Case::Quiet][0]
    }
}

/// The name's driver, kind, middle word, load, edge, last word and point,
/// from `hd_full_opp3_l0_rise_stage_p2`.
fn split<'a>(name: &'a str, drivers: &[String]) -> Option<(String, Kind, &'a str, usize, Edge, &'a str, usize)> {
    let (rest, point) = name.rsplit_once("_p")?;
    let point = point.parse().ok()?;
    let (rest, last) = rest.rsplit_once('_')?;
    let (rest, edge) = rest.rsplit_once('_')?;
    let edge = match edge {
        "rise" => Edge::Rise,
        "fall" => Edge::Fall,
        _ => return None,
    };
    let (rest, load) = rest.rsplit_once('_')?;
    let load = load.strip_prefix('l')?.parse().ok()?;
    let (rest, middle) = rest.rsplit_once('_')?;
    let (driver, kind) = rest.rsplit_once('_')?;
    let kind = match kind {
        "full" => Kind::Full,
        "red" => Kind::Reduced,
        _ => return None,
    };
    drivers.iter().any(|d| d == driver).then(|| (driver.to_string(), kind, middle, load, edge, last, point))
}

/// The labels of the drivers that a log names in lines `PREFIX_LABEL = value`.
fn labels(values: &BTreeMap<String, Option<f64>>, prefix: &str) -> Result<BTreeMap<String, f64>, MeasureError> {
    let mut found = BTreeMap::new();
    for (name, value) in values {
        if let Some(label) = name.strip_prefix(prefix) {
            found.insert(label.to_string(), value.ok_or_else(|| MeasureError(format!("{} has no number", name)))?);
        }
    }
    if found.is_empty() {
        return Err(MeasureError(format!("the log names no driver (no {} line)", prefix)));
    }
    Ok(found)
}

/// Every victim figure of a coupled log, with the model compared at the full
/// nets' worst offset. The deck prints the offset at which it ran the model,
/// and `chosen_offset` holds it to the printed full-net delays. A figure that
/// is missing or has no number fails the log.
pub fn coupled_log(log: &str) -> Result<Vec<XtPoint>, MeasureError> {
    let values = printed_values(log);
    let grid = read_grid(&values)?;
    let derates = labels(&values, "derate_")?;
    for (label, &derate) in &derates {
        if !(derate > 0.0 && derate <= 1.0) {
            return Err(MeasureError(format!("derate_{} = {} is not a derate in (0, 1]", label, derate)));
        }
    }
    let drivers: Vec<String> = derates.keys().cloned().collect();
    let mut loads = BTreeSet::new();
    for name in values.keys() {
        if let Some((_, _, middle, load, _, last, _)) = split(name, &drivers) {
            if Case::parse(middle).is_some() && Figure::ALL.iter().any(|f| f.name() == last) {
                loads.insert(load);
            }
        }
    }
    if loads.is_empty() {
        return Err(MeasureError("the log holds no measured figure".into()));
    }

    let mut out = Vec::new();
    let mut failed = Vec::new();
    for driver in &drivers {
        for &load in &loads {
            for edge in [Edge::Rise, Edge::Fall] {
                for (point, &(slew, cload)) in grid.iter().enumerate() {
                    // gather every case's three figures
                    let mut full = BTreeMap::new();
                    let mut reduced = BTreeMap::new();
                    let read = |names: [String; 3], failed: &mut Vec<String>| -> Option<[f64; 3]> {
                        let mut figures = [0.0; 3];
                        let mut whole = true;
                        for ((slot, figure), name) in figures.iter_mut().zip(Figure::ALL).zip(names) {
                            match values.get(&name).copied().flatten() {
                                Some(v) => *slot = if figure == Figure::Slew { library_transition(v, derates[driver]) } else { v },
                                None => {
                                    failed.push(name);
                                    whole = false;
                                }
                            }
                        }
                        whole.then_some(figures)
                    };
                    for (kind, cases, into) in [(Kind::Full, Case::of_full(), &mut full), (Kind::Reduced, Case::of_reduced(), &mut reduced)] {
                        for case in cases {
                            if let Some(figures) = read(Figure::ALL.map(|f| coupled_name(driver, kind, case, load, edge, f, point)), &mut failed) {
                                into.insert(case, figures);
                            }
                        }
                    }
                    let at_worst = read(Figure::ALL.map(|f| worst_name(driver, load, edge, f, point)), &mut failed);
                    let chosen_key = chosen_name(driver, load, edge, point);
                    let chosen = values.get(&chosen_key).copied().flatten();
                    if chosen.is_none() {
                        failed.push(chosen_key.clone());
                    }
                    let (Some(at_worst), Some(chosen)) = (at_worst, chosen) else {
                        continue;
                    };
                    if full.len() != Case::of_full().len() || reduced.len() != Case::of_reduced().len() {
                        continue;
                    }

                    // the model ran at the deck's choice, which must be among the full nets' largest printed delays
                    let delays: Vec<f64> = (0..OFFSET_THIRDS.len()).map(|k| full[&Case::Opposite(k)][0]).collect();
                    let worst = chosen_offset(&delays, chosen).map_err(|e| MeasureError(format!("{} = {}: {}", chosen_key, chosen, e.0)))?;
                    reduced.insert(Case::Opposite(worst), at_worst);
                    let mut ratios = [0.0f64; 3];
                    for case in [Case::Quiet, Case::Same, Case::Opposite(worst)] {
                        for f in 0..3 {
                            let ratio = error_ratio(full[&case][f], reduced[&case][f]);
                            if !(ratio <= ratios[f]) {
                                ratios[f] = ratio;
                            }
                        }
                    }
                    out.push(XtPoint { driver: driver.clone(), load, edge, point, slew, cload, worst, full, reduced, ratios });
                }
            }
        }
    }
    failed_measures(&failed)?;
    Ok(out)
}

/// One victim load pin, held level, aggressor edge and grid point of one
/// driver: the glitch peaks in volts and their ratio.
#[derive(Debug, Clone, PartialEq)]
pub struct GlitchPoint {
    pub driver: String,
    pub held: Held,
    pub load: usize,
    pub edge: Edge,
    pub point: usize,
    pub slew: f64,
    pub cload: f64,
    pub supply: f64,
    pub full: f64,
    pub reduced: f64,
    pub ratio: f64,
}

/// Every glitch of a glitch log. A figure that is missing or has no number
/// fails the log.
pub fn glitch_log(log: &str) -> Result<Vec<GlitchPoint>, MeasureError> {
    let values = printed_values(log);
    let grid = read_grid(&values)?;
    let inverting = labels(&values, "inverting_")?;
    if let Some((label, value)) = inverting.iter().find(|(_, v)| **v != 0.0 && **v != 1.0) {
        return Err(MeasureError(format!("inverting_{} = {} is neither 0 nor 1", label, value)));
    }
    let drivers: Vec<String> = inverting.keys().cloned().collect();
    let mut loads = BTreeSet::new();
    for name in values.keys() {
        if let Some((_, _, middle, load, _, last, _)) = split(name, &drivers) {
            if Held::BOTH.iter().any(|h| h.name() == middle) && (last == "max" || last == "min") {
                loads.insert(load);
            }
        }
    }
    if loads.is_empty() {
        return Err(MeasureError("the log holds no glitch".into()));
    }

    let mut out = Vec::new();
    let mut failed = Vec::new();
    for point in 0..grid.len() {
        let supply_name = format!("supply_p{}", point);
        let Some(supply) = values.get(&supply_name).copied().flatten().filter(|v| *v > 0.0) else {
            failed.push(supply_name);
            continue;
        };
        for driver in &drivers {
            for held in Held::BOTH {
                let level = if held.output_high(inverting[driver] != 0.0) { supply } else { 0.0 };
                for &load in &loads {
                    for edge in [Edge::Rise, Edge::Fall] {
                        let mut peaks = [0.0; 2];
                        let mut whole = true;
                        for (i, kind) in [Kind::Full, Kind::Reduced].into_iter().enumerate() {
                            let mut extremes = [0.0; 2];
                            for (slot, extreme) in extremes.iter_mut().zip(["max", "min"]) {
                                let name = glitch_name(driver, kind, held, load, edge, extreme, point);
                                match values.get(&name).copied().flatten() {
                                    Some(value) => *slot = value,
                                    None => {
                                        failed.push(name);
                                        whole = false;
                                    }
                                }
                            }
                            peaks[i] = peak(extremes[0], extremes[1], level);
                        }
                        if whole {
                            out.push(GlitchPoint {
                                driver: driver.clone(),
                                held,
                                load,
                                edge,
                                point,
                                slew: grid[point].0,
                                cload: grid[point].1,
                                supply,
                                full: peaks[0],
                                reduced: peaks[1],
                                ratio: glitch_ratio(peaks[0], peaks[1], supply),
                            });
                        }
                    }
                }
            }
        }
    }
    failed_measures(&failed)?;
    Ok(out)
}

/// Whether a timer that grounds the coupling at twice its value falls short
/// of the transistors: the worst opposite-way stage delay exceeds the full
/// nets' Miller-2 case by more than max(2 ps, 5% of the quiet delay).
pub fn miller_short(worst_opposite: f64, miller: f64, quiet: f64) -> bool {
    worst_opposite - miller > super::measure::FLOOR_SECONDS.max(super::measure::FLOOR_SHARE * quiet.abs())
}

/// The crosstalk of one twin over every load pin, edge and grid point of a
/// run: the largest push-out and pull-in of the full nets' stage delay, the
/// Miller-2 push at the point of the largest push-out, and the largest glitch.
#[derive(Debug, Clone, PartialEq)]
pub struct TwinSummary {
    pub driver: String,
    pub push_out: f64,
    /// The offset of the largest push-out, in thirds of the victim's quiet crossing.
    pub push_offset: i32,
    pub pull_in: f64,
    pub miller_at_push: f64,
    /// The points where Miller-2 falls short, and all the twin's points.
    pub miller_short: usize,
    pub points: usize,
    /// The largest glitch of the full nets in volts, and the supply it was seen at.
    pub glitch: f64,
    pub supply: f64,
}

/// The twins' summaries of a coupled log's points and a glitch log's points.
/// A twin that one log names and the other does not fails.
pub fn summarize(points: &[XtPoint], glitches: &[GlitchPoint]) -> Result<Vec<TwinSummary>, MeasureError> {
    let coupled: BTreeSet<&str> = points.iter().map(|p| p.driver.as_str()).collect();
    let held: BTreeSet<&str> = glitches.iter().map(|g| g.driver.as_str()).collect();
    if coupled != held || coupled.is_empty() {
        return Err(MeasureError(format!("the coupled log names the twins {:?} and the glitch log {:?}", coupled, held)));
    }
    let mut out = Vec::new();
    for driver in coupled {
        let own: Vec<&XtPoint> = points.iter().filter(|p| p.driver == driver).collect();
        let pushed = own.iter().copied().max_by(|a, b| a.push_out().total_cmp(&b.push_out())).expect("a point of the twin");
        let pull_in = own.iter().map(|p| p.pull_in()).fold(f64::NEG_INFINITY, f64::max);
        let worst = glitches.iter().filter(|g| g.driver == driver).max_by(|a, b| a.full.total_cmp(&b.full)).expect("a glitch of the twin");
        out.push(TwinSummary {
            driver: driver.to_string(),
            push_out: pushed.push_out(),
            push_offset: OFFSET_THIRDS[pushed.worst],
            pull_in,
            miller_at_push: pushed.miller_push(),
            miller_short: own
                .iter()
                .filter(|p| miller_short(p.full[&Case::Opposite(p.worst)][0], p.full[&Case::Miller][0], p.full[&Case::Quiet][0]))
                .count(),
            points: own.len(),
            glitch: worst.full,
            supply: worst.supply,
        });
    }
    Ok(out)
}
