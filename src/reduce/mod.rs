// Net reduction

pub mod ldl;
pub mod memory;
pub mod mna;
pub mod moments;
pub mod passivity;
pub mod prima;
pub mod sparse;

use std::fmt;

use nalgebra::{Complex, DMatrix};
use rayon::prelude::*;

use crate::net::Net;

pub use mna::System;
pub use prima::{Projection, prima};
pub use sparse::SparseSystem;

/// Largest dense system: a reduced model, or a matrix handed in directly.
pub const DENSE_LIMIT: usize = 2000;

/// Condition number of G-hat above which the reduced model counts as singular.
pub const REDUCED_CONDITION_LIMIT: f64 = 1e12;

/// Order choice: misfit allowed at every frequency, relative to the largest entry of Y.
pub const ORDER_FIT_TOLERANCE: f64 = 0.005;

/// Orders that the order choice tries, smallest first.
pub const ORDER_CHOICE_RANGE: std::ops::RangeInclusive<usize> = 2..=8;

pub const ORDER_CHOICE_FREQUENCIES: usize = 7;

pub const ORDER_CHOICE_CRITERION: &str = "full Y(jw) within 0.5%";

pub const DEFAULT_FIT_SLEW_S: f64 = 20e-12;

#[derive(Debug, Clone, PartialEq)]
pub enum ReduceError {
    /// The net is malformed or of a kind that is not reduced.
    Net(String),
    /// A matrix or argument handed in directly is malformed.
    Input(String),
    /// More unknowns than the dense path takes.
    TooLarge { what: String, unknowns: usize },
    /// More memory than the machine has free.
    Memory(String),
    /// A matrix that must be factored is singular.
    Singular(String),
    /// G-hat of the reduced model is singular or nearly so.
    SingularReduced { net: String, q: usize, condition: f64 },
    /// The requested order is refused.
    Order(String),
    /// The reduced model fails the passivity check.
    NotPassive(String),
}

impl fmt::Display for ReduceError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            ReduceError::Net(message)
            | ReduceError::Input(message)
            | ReduceError::Singular(message)
            | ReduceError::Order(message)
            | ReduceError::Memory(message) => f.write_str(message),
            ReduceError::TooLarge { what, unknowns } => {
                write!(f, "{what}: {unknowns} unknowns is above the {DENSE_LIMIT} that a dense matrix is allowed")
            }
            ReduceError::SingularReduced { net, q, condition } => write!(
                f,
                "net {net}: G-hat is singular at q = {q}: its condition number {condition:.3e} is above {REDUCED_CONDITION_LIMIT:e}"
            ),
            ReduceError::NotPassive(message) => f.write_str(message),
        }
    }
}

impl std::error::Error for ReduceError {}

/// Refuses a dense problem above the dense limit.
pub fn dense_limit(what: &str, unknowns: usize) -> Result<(), ReduceError> {
    if unknowns > DENSE_LIMIT {
        return Err(ReduceError::TooLarge { what: what.to_string(), unknowns });
    }
    Ok(())
}

/// A reduced net in SI units: G-hat in siemens, C-hat in farads, B-hat in
/// siemens per state unit, with L-hat = B-hat. Ports are in the net's order.
/// A full-order model is the scaled admittance form converted back like any
/// other model, so its states are the node voltages in volts and the port
/// currents in milliamperes.
#[derive(Debug, Clone, PartialEq)]
pub struct Reduction {
    pub g: DMatrix<f64>,
    pub c: DMatrix<f64>,
    pub b: DMatrix<f64>,
    pub q: usize,
    /// Expansion point of the blocks after the first, in rad/s.
    pub s0: f64,
    pub order: usize,
    pub deflated: usize,
    /// The model is the whole net (Theorem 4), because q times the port count reaches the unknowns.
    pub full_order: bool,
    pub ports: Vec<String>,
}

impl Reduction {
    /// Port admittance Y-hat(s) in siemens, s in rad/s.
    pub fn admittance(&self, s: Complex<f64>) -> Result<DMatrix<Complex<f64>>, ReduceError> {
        moments::transfer(&self.g, &self.c, &self.b, s)
    }
}

/// Reduces a net with PRIMA on its admittance form, q blocks, and the later
/// blocks expanded at s0 (rad/s, 0 for plain moments at DC).
///
/// The net is refused at q below 2, because G-hat of every net with no
/// resistive path to ground is singular at q = 1: each column of G^-1 B
/// carries port currents that sum to zero, so the common-mode vector [1; 0]
/// lies in the span of the first block, and G [1; 0] = [0; 1] is orthogonal
/// to that block. When q times the port count reaches the number of nodes
/// (and inductors), the model is the net itself, the full-order model of Theorem 4 of "PRIMA:
/// passive reduced-order interconnect macromodeling" (section "Correctness"). Every
/// model leaves here only after it passes the passivity check.
pub fn reduce_net(net: &Net, q: usize, s0_rad_per_s: f64) -> Result<Reduction, ReduceError> {
    memory::plan(net, q)?;
    let system = SparseSystem::from_net(net)?;
    reduce_system(net, &system, q, s0_rad_per_s)
}

/// Reduces a net whose sparse system is built already.
pub fn reduce_system(net: &Net, system: &SparseSystem, q: usize, s0_rad_per_s: f64) -> Result<Reduction, ReduceError> {
    accept(net, reduce_scaled(net, system, q, s0_rad_per_s)?)
}

/// Refuses a model that fails the passivity check.
pub fn accept(net: &Net, reduction: Reduction) -> Result<Reduction, ReduceError> {
    let nets: Vec<std::ops::Range<usize>> = net.members().into_iter().map(|m| m.ports).collect();
    passivity::check_nets(&reduction.g, &reduction.c, &reduction.b, &nets)
        .map_err(|error| ReduceError::NotPassive(format!("net {}: the reduced model is not passive: {error}", net.name)))?;
    Ok(reduction)
}

/// The model is the whole net once q p reaches its nodes and inductor
/// currents. The rule counts those, not the port rows, because a model of
/// q p states is no smaller than the net once q p reaches them: gcd's net_1
/// has 42 nodes and 23 pins, so q = 2 would give 46 dense states.
pub fn is_full_order(net: &Net, q: usize) -> bool {
    q.saturating_mul(net.ports.len()) >= net.nodes.len() + net.inductors.len()
}

fn check_request(net: &Net, q: usize, s0_rad_per_s: f64) -> Result<(), ReduceError> {
    if q < 2 {
        return Err(ReduceError::Order(format!(
            "net {}: q = {q} is refused, nets are reduced with q of 2 or more. At q = 1 G-hat is singular for every net \
             with no resistive path to ground, because the common-mode vector [1; 0] lies in the span of G^-1 B and \
             G [1; 0] = [0; 1] is orthogonal to it",
            net.name
        )));
    }
    if !s0_rad_per_s.is_finite() || s0_rad_per_s < 0.0 {
        return Err(ReduceError::Input(format!(
            "net {}: s0 = {s0_rad_per_s} rad/s, it must be finite and not negative",
            net.name
        )));
    }
    Ok(())
}

/// The net itself in dense form, for a full-order model.
fn full_model(net: &Net, system: &SparseSystem) -> Result<System, ReduceError> {
    dense_limit(&format!("net {}: the full-order model", net.name), system.unknowns())?;
    system.factor(0.0, &format!("net {}: G", net.name))?;
    Ok(system.to_dense())
}

fn name_singular(net: &Net) -> impl Fn(ReduceError) -> ReduceError + '_ {
    move |error| match error {
        ReduceError::Singular(message) if !message.starts_with("net ") => ReduceError::Singular(format!("net {}: {message}", net.name)),
        other => other,
    }
}

fn reduce_scaled(net: &Net, system: &SparseSystem, q: usize, s0_rad_per_s: f64) -> Result<Reduction, ReduceError> {
    check_request(net, q, s0_rad_per_s)?;
    let names = net.ports.iter().map(|p| p.name.clone()).collect();

    // write the whole net when q p reaches its nodes
    if is_full_order(net, q) {
        let si = full_model(net, system)?.scaled_to_si();
        return Ok(Reduction {
            g: si.g,
            c: si.c,
            b: si.b,
            q,
            s0: s0_rad_per_s,
            order: system.unknowns(),
            deflated: 0,
            full_order: true,
            ports: names,
        });
    }

    // project and test G-hat
    let projection = prima::krylov(system, q, s0_rad_per_s * mna::SECONDS_PER_TIME_UNIT).map_err(name_singular(net))?;
    let condition = condition_number(&projection.g);
    if !(condition <= REDUCED_CONDITION_LIMIT) {
        return Err(ReduceError::SingularReduced { net: net.name.clone(), q, condition });
    }

    let si = projection.model().scaled_to_si();
    Ok(Reduction {
        g: si.g,
        c: si.c,
        b: si.b,
        q,
        s0: s0_rad_per_s,
        order: projection.x.ncols(),
        deflated: projection.deflated,
        full_order: false,
        ports: names,
    })
}

/// Ratio of the largest to the smallest singular value, infinite for a
/// singular or non-finite matrix.
pub fn condition_number(m: &DMatrix<f64>) -> f64 {
    if m.is_empty() || m.iter().any(|v| !v.is_finite()) {
        return f64::INFINITY;
    }
    let values = m.singular_values();
    let largest = values.max();
    let smallest = values.min();
    if smallest > 0.0 { largest / smallest } else { f64::INFINITY }
}

#[derive(Debug, Clone, PartialEq)]
pub struct OrderTrial {
    pub q: usize,
    /// Misfit at each frequency, relative to the largest |Y_ij| there.
    pub misfits: Vec<f64>,
    pub worst: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OrderChoice {
    pub q: usize,
    pub criterion: String,
    pub fit_slew_s: f64,
    pub frequencies_rad_per_s: Vec<f64>,
    pub tried: Vec<OrderTrial>,
    /// The chosen model at s0 = 0, before its passivity check, unless it is the full net.
    pub reduction: Option<Reduction>,
}

/// The frequencies of the order choice: seven points spaced evenly in log
/// from 1/(100 t) to 1/t rad/s.
pub fn order_frequencies(fit_slew_s: f64) -> Vec<f64> {
    let low = 1.0 / (100.0 * fit_slew_s);
    let last = (ORDER_CHOICE_FREQUENCIES - 1) as f64;
    (0..ORDER_CHOICE_FREQUENCIES).map(|i| low * 100f64.powf(i as f64 / last)).collect()
}

/// max |Y-hat_ij - Y_ij| divided by max |Y_ij|.
pub fn misfit(model: &DMatrix<Complex<f64>>, full: &DMatrix<Complex<f64>>) -> f64 {
    let scale = full.iter().map(|v| v.norm()).fold(0.0, f64::max);
    let error = model.iter().zip(full.iter()).map(|(a, b)| (a - b).norm()).fold(0.0, f64::max);
    if scale > 0.0 {
        error / scale
    } else if error == 0.0 {
        0.0
    } else {
        f64::INFINITY
    }
}

/// Runs the trials from q = 2 upward and stops at the first whose misfit is
/// within the tolerance at every frequency.
pub fn first_fitting<F>(mut trial: F) -> Result<(usize, Vec<OrderTrial>), ReduceError>
where
    F: FnMut(usize) -> Result<Vec<f64>, ReduceError>,
{
    let mut tried = Vec::new();
    for q in ORDER_CHOICE_RANGE {
        let misfits = trial(q)?;
        if misfits.is_empty() || misfits.iter().any(|m| m.is_nan()) {
            return Err(ReduceError::Input(format!("order choice: q = {q} gave no usable misfit")));
        }
        let worst = misfits.iter().copied().fold(0.0, f64::max);
        tried.push(OrderTrial { q, misfits, worst });
        if worst <= ORDER_FIT_TOLERANCE {
            return Ok((q, tried));
        }
    }
    let summary: Vec<String> = tried.iter().map(|t| format!("q = {}: {:.3e}", t.q, t.worst)).collect();
    Err(ReduceError::Order(format!(
        "order choice: no q from {} to {} meets {ORDER_CHOICE_CRITERION} ({})",
        ORDER_CHOICE_RANGE.start(),
        ORDER_CHOICE_RANGE.end(),
        summary.join(", ")
    )))
}

/// Picks the smallest q from 2 to 8 whose model agrees with the net at the
/// order-choice frequencies. Agreement at a frequency w means
/// max |Y-hat_ij(jw) - Y_ij(jw)| <= 0.005 max |Y_ij(jw)|, and it must hold at
/// all seven. The models are built with s0 = 0. A net for which no q up to 8
/// agrees is an error.
pub fn choose_order(net: &Net, fit_slew_s: f64) -> Result<OrderChoice, ReduceError> {
    memory::plan(net, *ORDER_CHOICE_RANGE.start())?;
    let system = SparseSystem::from_net(net)?;
    choose_order_for(net, &system, fit_slew_s)
}

/// The order choice on a net whose sparse system is built already. The full
/// net's Y(jw) comes from one complex LDL^T a frequency, and the trial models
/// from one PRIMA basis grown a block at a time, because the basis of q
/// blocks is the leading columns of the basis of more blocks. The memory of
/// each order is planned before its block is built.
pub fn choose_order_for(net: &Net, system: &SparseSystem, fit_slew_s: f64) -> Result<OrderChoice, ReduceError> {
    if !fit_slew_s.is_finite() || fit_slew_s <= 0.0 {
        return Err(ReduceError::Input(format!(
            "net {}: fit slew {fit_slew_s} s, it must be positive and finite",
            net.name
        )));
    }
    let frequencies = order_frequencies(fit_slew_s);

    // evaluate the full net once per frequency
    let points: Vec<Complex<f64>> =
        frequencies.iter().map(|w| Complex::new(0.0, w * mna::SECONDS_PER_TIME_UNIT)).collect();
    // Two frequencies run at once, because each complex factorization of a
    // 1M-node net holds about 200 MB and all seven at once tripled the peak.
    let mut full = Vec::with_capacity(points.len());
    for pair in points.chunks(2) {
        let solved: Vec<_> = pair.par_iter().map(|&s| system.transfer(s).map_err(name_singular(net))).collect();
        for y in solved {
            full.push(y?);
        }
    }

    // grow one basis a block at a time, and try each order in turn
    let mut arnoldi: Option<prima::Arnoldi> = None;
    let mut accepted = None;
    let (q, tried) = first_fitting(|q| {
        let model = if is_full_order(net, q) {
            full_model(net, system)?
        } else {
            memory::plan(net, q)?;
            let growing = match arnoldi.as_mut() {
                Some(growing) => growing,
                None => arnoldi.insert(prima::Arnoldi::start(system, 0.0).map_err(name_singular(net))?),
            };
            while growing.blocks() < q && growing.extend().map_err(name_singular(net))? {}
            let model = growing.model();
            let condition = condition_number(&model.g);
            if !(condition <= REDUCED_CONDITION_LIMIT) {
                return Err(ReduceError::SingularReduced { net: net.name.clone(), q, condition });
            }
            accepted = Some((model.clone(), growing.columns(), growing.deflated()));
            model
        };
        if is_full_order(net, q) {
            accepted = None;
        }
        points
            .iter()
            .zip(&full)
            .map(|(&s, y)| moments::transfer(&model.g, &model.c, &model.b, s).map(|y_hat| misfit(&y_hat, y)))
            .collect()
    })?;

    // keep the model of the chosen order, built at s0 = 0
    let names: Vec<String> = net.ports.iter().map(|p| p.name.clone()).collect();
    let reduction = accepted.map(|(model, order, deflated)| {
        let si = model.scaled_to_si();
        Reduction { g: si.g, c: si.c, b: si.b, q, s0: 0.0, order, deflated, full_order: false, ports: names }
    });

    Ok(OrderChoice {
        q,
        criterion: ORDER_CHOICE_CRITERION.to_string(),
        fit_slew_s,
        frequencies_rad_per_s: frequencies,
        tried,
        reduction,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn dense_limit_admits_2000_and_refuses_2001() {
        println!("dense limit at 2000 and 2001 unknowns");
        assert!(dense_limit("x", 2000).is_ok());
        let error = dense_limit("net big", 2001).unwrap_err().to_string();
        assert!(error.contains("2001") && error.contains("above the 2000"), "{error}");
    }

    #[test]
    fn condition_limit_sits_at_1e12() {
        println!("G-hat condition number just under and just over 1e12, in both diagonal orders");
        for (a, b) in [(1.0, 1.1e-12), (1.1e-12, 1.0)] {
            let m = DMatrix::from_diagonal(&nalgebra::DVector::from_vec(vec![a, b]));
            let condition = condition_number(&m);
            assert!(condition <= REDUCED_CONDITION_LIMIT, "{condition}");
        }
        for (a, b) in [(1.0, 0.9e-12), (0.9e-12, 1.0)] {
            let m = DMatrix::from_diagonal(&nalgebra::DVector::from_vec(vec![a, b]));
            assert!(condition_number(&m) > REDUCED_CONDITION_LIMIT);
        }
        assert_eq!(condition_number(&DMatrix::zeros(2, 2)), f64::INFINITY);
        assert_eq!(condition_number(&DMatrix::from_element(1, 1, f64::NAN)), f64::INFINITY);
    }

    #[test]
    fn misfit_takes_the_worst_entry_in_either_place() {
        println!("misfit with the worst entry first and last");
        let full = DMatrix::from_row_slice(2, 2, &[2.0, -1.0, -1.0, 4.0]).map(|v| Complex::new(v, 0.0));
        let mut model = full.clone();
        model[(0, 0)] += Complex::new(0.0, 0.02);
        model[(1, 1)] += Complex::new(0.01, 0.0);
        assert!((misfit(&model, &full) - 0.005).abs() < 1e-15);
        let mut model = full.clone();
        model[(0, 0)] += Complex::new(0.01, 0.0);
        model[(1, 1)] += Complex::new(0.0, -0.02);
        assert!((misfit(&model, &full) - 0.005).abs() < 1e-15);
    }

    #[test]
    fn order_fit_tolerance_sits_at_half_a_percent() {
        println!("order choice at misfits 0.0049 and 0.0051");
        let (q, tried) = first_fitting(|q| Ok(vec![if q == 2 { 0.0051 } else { 0.0049 }; 7])).unwrap();
        assert_eq!(q, 3);
        assert_eq!(tried.len(), 2);
        assert_eq!(tried[0].worst, 0.0051);
        let (q, _) = first_fitting(|_| Ok(vec![0.0049; 7])).unwrap();
        assert_eq!(q, 2);
    }

    #[test]
    fn order_choice_takes_the_smallest_fitting_q() {
        println!("order choice with non-monotone misfits, and the worst frequency first and last");
        let misfits = [0.0, 0.0, 0.02, 0.004, 0.03, 0.001, 0.1, 0.1, 0.1];
        let (q, _) = first_fitting(|q| Ok(vec![misfits[q]; 7])).unwrap();
        assert_eq!(q, 3);
        let misfits = [0.0, 0.0, 0.004, 0.02, 0.001, 0.1, 0.1, 0.1, 0.1];
        let (q, _) = first_fitting(|q| Ok(vec![misfits[q]; 7])).unwrap();
        assert_eq!(q, 2);

        // worst frequency first, then last
        let mut first = vec![0.001; 7];
        first[0] = 0.006;
        let mut last = vec![0.001; 7];
        last[6] = 0.006;
        for misfits in [first, last] {
            let (q, tried) = first_fitting(|q| Ok(if q == 2 { misfits.clone() } else { vec![0.0; 7] })).unwrap();
            assert_eq!(q, 3);
            assert_eq!(tried[0].worst, 0.006);
        }
    }

    #[test]
    fn order_choice_stops_at_8() {
        println!("order choice where only q = 8, then only q = 9, would fit");
        let (q, tried) = first_fitting(|q| Ok(vec![if q >= 8 { 0.001 } else { 0.5 }; 7])).unwrap();
        assert_eq!(q, 8);
        assert_eq!(tried.iter().map(|t| t.q).collect::<Vec<_>>(), vec![2, 3, 4, 5, 6, 7, 8]);
        let error = first_fitting(|q| Ok(vec![if q >= 9 { 0.001 } else { 0.5 }; 7])).unwrap_err();
        let text = error.to_string();
        assert!(text.contains("no q from 2 to 8"), "{text}");
        assert!(first_fitting(|_| Ok(vec![f64::NAN; 7])).is_err());
    }

    #[test]
    fn order_frequencies_span_two_decades() {
        println!("order-choice frequencies at a 20 ps fit slew");
        let w = order_frequencies(20e-12);
        assert_eq!(w.len(), 7);
        assert!((w[0] - 5e8).abs() < 1e-3);
        assert!((w[6] - 5e10).abs() < 1e-2);
        for pair in w.windows(2) {
            assert!((pair[1] / pair[0] - 100f64.powf(1.0 / 6.0)).abs() < 1e-12);
        }
    }
}
