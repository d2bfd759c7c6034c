// Playback of a reduced model against its net

use std::fmt;
use std::path::PathBuf;

use crate::kit::{self, Corner};
use crate::model::red::RedFile;
use crate::model::subckt;
use crate::net::Net;
use crate::reduce::{moments, passivity};
use crate::sim::deck::{Driver, HELD_OUT_LOADS, HELD_OUT_SLEWS, Instance, MAX_STEP, Playback, load_key};
use crate::sim::measure::{self, Comparison, PathComparison};
use crate::sim::ngspice::{self as ngspice, Header, RunFolder, Simulator};
use crate::sim::path::{self, PathDeck, PathNet};
use crate::stage::{self, TableArc};

#[derive(Debug)]
pub struct PlaybackError(pub String);

impl fmt::Display for PlaybackError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for PlaybackError {}

fn fail<E: fmt::Display>(context: &str) -> impl Fn(E) -> PlaybackError + '_ {
    move |error| PlaybackError(format!("{}: {}", context, error))
}

/// The receiver of every path deck, between net A and net B.
pub const RECEIVER: &str = "sky130_fd_sc_hd__inv_1";

/// The table arcs of each cell at every given corner.
fn stage_arcs(cells: &[&str], corners: &[Corner]) -> Result<Vec<TableArc>, PlaybackError> {
    let mut arcs = Vec::new();
    for cell in cells {
        let ports = kit::netlist(cell).map_err(fail(cell))?.ports;
        for corner in corners {
            arcs.push(stage::table_arc(cell, "", corner, ports.clone()).map_err(fail(cell))?);
        }
    }
    Ok(arcs)
}

/// The slowest of the four tables of the arcs at a 20 to 80% input slew and
/// the net's whole capacitance with `cload` at every load pin, and the net's
/// largest Elmore delay with that load.
fn slowest_stage(arcs: &[TableArc], net: &Net, slew: f64, cload: f64) -> Result<(f64, f64), PlaybackError> {
    let load = net.total_capacitance() + cload * net.loads().len() as f64;
    let elmore = moments::elmore(net, cload).map_err(fail(&net.name))?.into_iter().fold(0.0, f64::max);
    let mut slowest: f64 = 0.0;
    for arc in arcs {
        let transition = slew / arc.driver.thresholds.slew_derate;
        slowest = slowest.max(arc.slowest(transition, load).map_err(fail(&arc.driver.cell))?);
    }
    Ok((slowest, elmore))
}

/// Time for the slowest driver to settle on a net at each grid point (input
/// slew, load at every load pin): twice the slowest table figure of each
/// cell at that slew and the net's whole capacitance with that load, plus
/// twice the loaded Elmore delay and 1 ns, at every given corner.
pub fn settle(cells: &[&str], corners: &[Corner], net: &Net, points: &[(f64, f64)]) -> Result<Vec<f64>, PlaybackError> {
    let arcs = stage_arcs(cells, corners)?;
    points
        .iter()
        .map(|&(slew, cload)| {
            let (slowest, elmore) = slowest_stage(&arcs, net, slew, cload)?;
            Ok(2.0 * (slowest + elmore) + 1e-9)
        })
        .collect()
}

/// Time for a path to settle at each grid point: the drivers' settle time on
/// net A, then the receiver's on net B. The receiver's input slew is taken as
/// the drivers' slowest table figure plus twice net A's loaded Elmore delay,
/// which bounds the 20 to 80% time at net A's load pins, because a library
/// transition is that time divided by a derate of at most 1.
pub fn path_settle(
    cells: &[&str],
    receiver: &str,
    corners: &[Corner],
    first: &Net,
    second: &Net,
    points: &[(f64, f64)],
) -> Result<Vec<f64>, PlaybackError> {
    let arcs = stage_arcs(cells, corners)?;
    let receivers = stage_arcs(&[receiver], corners)?;
    points
        .iter()
        .map(|&(slew, cload)| {
            let (slowest, elmore) = slowest_stage(&arcs, first, slew, cload)?;
            let received = (slowest + 2.0 * elmore).max(slew);
            let (receiver_slowest, receiver_elmore) = slowest_stage(&receivers, second, received, cload)?;
            Ok(2.0 * (slowest + elmore) + 1e-9 + 2.0 * (receiver_slowest + receiver_elmore) + 1e-9)
        })
        .collect()
}

/// Refuses a model whose ports are not the net's, by name and role in order.
pub fn check_ports(red: &RedFile, net: &Net) -> Result<(), PlaybackError> {
    let ports: Vec<String> = net.ports.iter().map(|p| format!("{} {}", p.name, p.role.name())).collect();
    let red_ports: Vec<String> = red.ports.iter().map(|p| format!("{} {}", p.name, p.role)).collect();
    if ports != red_ports {
        return Err(PlaybackError(format!("the model's ports ({}) are not the net's ({})", red_ports.join(", "), ports.join(", "))));
    }
    Ok(())
}

/// The full net and its model as subcircuits under the given names, after
/// the checks of every playback: the model's ports are the net's, the grid
/// holds no fit slew and the model is passive.
fn realize(red: &RedFile, net: &Net, full: &str, reduced: &str) -> Result<(String, String), PlaybackError> {
    check_ports(red, net)?;
    if HELD_OUT_SLEWS.iter().any(|&s| (s - red.fit_slew).abs() <= 1e-3 * s) {
        return Err(PlaybackError(format!("the held-out grid contains the fit slew {} ps of the model", red.fit_slew * 1e12)));
    }
    let g = red.g_matrix().map_err(fail("model"))?;
    let c = red.c_matrix().map_err(fail("model"))?;
    let b = red.b_matrix().map_err(fail("model"))?;
    passivity::check(&g, &c, &b, true).map_err(fail("passivity check"))?;
    Ok((subckt::full_net(net, full), subckt::reduced(&g, &c, &b, reduced)))
}

/// The deck of a net and its model with the given drivers, on the held-out grid.
pub fn playback_deck(red: &RedFile, net: &Net, drivers: Vec<Driver>) -> Result<Playback, PlaybackError> {
    let (full_subckt, reduced_subckt) = realize(red, net, "full", "reduced")?;
    Ok(Playback {
        net: net.name.clone(),
        full_subckt,
        reduced_subckt,
        loads: net.loads().iter().map(|p| p.name.clone()).collect(),
        drivers,
        slews: HELD_OUT_SLEWS.to_vec(),
        cloads: HELD_OUT_LOADS.to_vec(),
        max_step: MAX_STEP,
        settle: Vec::new(),
    })
}

/// The path deck of two nets and their models with the given drivers and
/// receiver, on the held-out grid. The receiver sits at net A's first load pin.
pub fn path_deck(first: (&RedFile, &Net), second: (&RedFile, &Net), drivers: Vec<Driver>, receiver: Driver) -> Result<PathDeck, PlaybackError> {
    let mut nets = Vec::new();
    for (stage, (red, net)) in [first, second].into_iter().enumerate() {
        if net.loads().is_empty() {
            return Err(PlaybackError(format!("{}: a net of a path needs a load pin", net.name)));
        }
        let (full_subckt, reduced_subckt) =
            realize(red, net, &path::subckt_name(stage, Instance::Full), &path::subckt_name(stage, Instance::Reduced)).map_err(fail(&net.name))?;
        nets.push(PathNet { name: net.name.clone(), full_subckt, reduced_subckt, loads: net.loads().iter().map(|p| p.name.clone()).collect() });
    }
    let second = nets.pop().expect("two nets");
    let first = nets.pop().expect("two nets");
    Ok(PathDeck {
        nets: [first, second],
        drivers,
        receiver,
        slews: HELD_OUT_SLEWS.to_vec(),
        cloads: HELD_OUT_LOADS.to_vec(),
        max_step: MAX_STEP,
        settle: Vec::new(),
    })
}

pub struct Checked {
    pub comparisons: Vec<Comparison>,
    pub cached: bool,
    pub repaired: bool,
    /// Set where the full net and the model ran in sessions of their own.
    pub times: Option<TransientTimes>,
}

/// ngspice's transient time of each session, summed over the grid's runs, in seconds.
#[derive(Debug, Clone, Copy)]
pub struct TransientTimes {
    pub runs: usize,
    pub full: f64,
    pub model: f64,
}

/// The simulator of odrin's own runs at a corner, with the driver cells' netlists.
pub fn simulator(corner: &Corner, cells: String, cache: Option<PathBuf>) -> Simulator {
    Simulator { header: Header::kit(&kit::model_library(), corner.model_section(), corner.temp, corner.vdd, cells), cache }
}

/// Runs a playback deck (or takes it from the cache) and compares its figures.
pub fn run(simulator: &Simulator, deck: &Playback) -> Result<Checked, PlaybackError> {
    let folder = RunFolder::new().map_err(|e| PlaybackError(e.to_string()))?;
    let outcome = simulator.run(&folder, &deck.render()).map_err(fail("ngspice"))?;
    let context = format!("measure (run folder {})", folder.root.display());
    let mut comparisons = measure::compare_log(&outcome.log).map_err(fail(&context))?;
    name_loads(&mut comparisons, &deck.loads).map_err(fail(&context))?;

    // keep the run folder only when something failed
    let _ = std::fs::remove_dir_all(&folder.root);
    Ok(Checked { comparisons, cached: outcome.cached, repaired: outcome.repaired, times: None })
}

/// Runs the full net and the model of a playback deck in an ngspice session
/// each, never from the cache, compares their figures and sums the transient
/// time of each session.
pub fn run_timed(simulator: &Simulator, deck: &Playback) -> Result<Checked, PlaybackError> {
    let simulator = Simulator { cache: None, ..simulator.clone() };
    let runs = deck.points().len();
    let mut log = String::new();
    let mut seconds = Vec::new();
    let mut folders = Vec::new();
    for instance in [Instance::Full, Instance::Reduced] {
        let folder = RunFolder::new().map_err(|e| PlaybackError(e.to_string()))?;
        let outcome = simulator.run(&folder, &deck.render_alone(instance)).map_err(fail("ngspice"))?;
        let label = match instance {
            Instance::Full => "full-net",
            Instance::Reduced => "model",
        };
        let context = format!("{} run (run folder {})", label, folder.root.display());
        let session = outcome.session_log.ok_or_else(|| PlaybackError(format!("{}: no ngspice log", context)))?;
        seconds.push(ngspice::transient_seconds(&session, runs).map_err(fail(&context))?);
        log.push_str(&outcome.log);
        folders.push(folder);
    }
    let context = format!("measure (run folders {})", folders.iter().map(|f| f.root.display().to_string()).collect::<Vec<_>>().join(" and "));
    let mut comparisons = measure::compare_log(&log).map_err(fail(&context))?;
    name_loads(&mut comparisons, &deck.loads).map_err(fail(&context))?;

    // keep the run folders only when something failed
    for folder in &folders {
        let _ = std::fs::remove_dir_all(&folder.root);
    }
    let times = TransientTimes { runs, full: seconds[0], model: seconds[1] };
    Ok(Checked { comparisons, cached: false, repaired: false, times: Some(times) })
}

/// The Elmore delay from the driver to every load pin with the grid's load
/// at every load pin, one row for each load of the grid, loads in port order.
pub fn loaded_elmore(net: &Net, cloads: &[f64]) -> Result<Vec<(f64, Vec<f64>)>, PlaybackError> {
    let delays = moments::elmore_loads(net, cloads).map_err(fail(&net.name))?;
    Ok(cloads.iter().copied().zip(delays).collect())
}

/// Puts the SPEF pin name of each load in place of the deck's own key.
pub fn name_loads(comparisons: &mut [Comparison], loads: &[String]) -> Result<(), PlaybackError> {
    let keys: Vec<String> = (0..loads.len()).map(load_key).collect();
    for comparison in comparisons.iter_mut() {
        let index = keys
            .iter()
            .position(|key| *key == comparison.load)
            .ok_or_else(|| PlaybackError(format!("the log names a load {} that the deck does not have", comparison.load)))?;
        comparison.load = loads[index].clone();
    }
    Ok(())
}

/// Runs a path deck (or takes it from the cache) and compares its path delays.
pub fn run_path(simulator: &Simulator, deck: &PathDeck) -> Result<Vec<PathComparison>, PlaybackError> {
    let folder = RunFolder::new().map_err(|e| PlaybackError(e.to_string()))?;
    let outcome = simulator.run(&folder, &deck.render()).map_err(fail("ngspice"))?;
    let context = format!("measure (run folder {})", folder.root.display());
    let comparisons = measure::compare_path_log(&outcome.log).map_err(fail(&context))?;

    // keep the run folder only when something failed
    let _ = std::fs::remove_dir_all(&folder.root);
    Ok(comparisons)
}

/// Plays a model back against its net with one cell at one corner.
pub fn check(red: &RedFile, net: &Net, cell: &str, corner: &Corner, cache: bool) -> Result<Checked, PlaybackError> {
    let (deck, simulator) = check_deck(red, net, cell, corner, cache)?;
    run(&simulator, &deck)
}

/// Plays a model back as `check` does, with the full net and the model in
/// sessions of their own, and times both.
pub fn check_timed(red: &RedFile, net: &Net, cell: &str, corner: &Corner) -> Result<Checked, PlaybackError> {
    let (deck, simulator) = check_deck(red, net, cell, corner, false)?;
    run_timed(&simulator, &deck)
}

fn check_deck(red: &RedFile, net: &Net, cell: &str, corner: &Corner, cache: bool) -> Result<(Playback, Simulator), PlaybackError> {
    let (driver, cells) = stage::driver(cell, corner).map_err(PlaybackError)?;
    let mut deck = playback_deck(red, net, vec![driver])?;
    deck.settle = settle(&[cell], std::slice::from_ref(corner), net, &deck.points())?;
    let simulator = simulator(corner, cells, cache.then(|| PathBuf::from("build/cache")));
    Ok((deck, simulator))
}
