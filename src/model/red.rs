// Reduced model file

use std::fmt;
use std::path::Path;

use nalgebra::DMatrix;
use serde::{Deserialize, Serialize};

use crate::files::write_atomic;
use crate::net::Net;
use crate::reduce::{self, ReduceError, SparseSystem, moments};

pub const FORMAT: u32 = 1;

/// Largest departure of a stored model moment from the one recomputed from
/// G-hat, C-hat and B-hat, relative to the moment. The numbers read back
/// bit-identical, so the same build recomputes the moments exactly. The limit
/// leaves room for the rounding of another build, because a change of one ulp
/// in every entry of the matrices moved no moment of the nets of tests/cases
/// or gcd by more than 1.5e-13.
pub const RECOMPUTED_MOMENT_LIMIT: f64 = 1e-9;

/// Largest departure of a matched moment of the model from the net's. The
/// worst seen was 2.7e-12 on the nets of tests/cases and 8.5e-14 on those of
/// gcd, but 1.2e-8 on a generated routed tree of 1,000,000 nodes (3.3e-10 at
/// 100,000), whose roundoff grows faster than its length.
pub const MATCHED_MOMENT_LIMIT: f64 = 1e-5;

#[derive(Debug)]
pub struct RedError(pub String);

impl fmt::Display for RedError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for RedError {}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct RedPort {
    pub name: String,
    /// driver or load
    pub role: String,
    pub node: String,
    /// The port's own net, in the model of a group.
    #[serde(default, skip_serializing_if = "String::is_empty")]
    pub net: String,
}

/// The coupling of a group's model: kept between its nets and grounded to
/// nets outside it, in farads.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct GroupCoupling {
    pub kept: f64,
    pub grounded: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Elmore {
    pub load: String,
    pub seconds: f64,
}

/// The .red file. Matrices are in SI units, rows of the state, and the
/// numbers are written in the shortest form that reads back bit-identical.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct RedFile {
    pub format: u32,
    pub source: String,
    pub net: String,
    pub ports: Vec<RedPort>,
    pub q: usize,
    /// How q was chosen: given, or the order-choice criterion.
    pub q_criterion: String,
    pub s0: f64,
    pub order: usize,
    pub deflated: usize,
    /// The net is written unreduced, as the full-order model.
    pub full_order: bool,
    pub g: Vec<Vec<f64>>,
    pub c: Vec<Vec<f64>>,
    pub b: Vec<Vec<f64>>,
    /// Block moments M_0 .. M_2q of the full net and of the model, in SI.
    pub moments_full: Vec<Vec<Vec<f64>>>,
    pub moments_model: Vec<Vec<Vec<f64>>>,
    /// Elmore delay of every load with no load capacitance.
    pub elmore: Vec<Elmore>,
    pub total_capacitance: f64,
    pub fit_slew: f64,
    pub order_frequencies: Vec<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub coupling: Option<GroupCoupling>,
}

pub fn rows(matrix: &DMatrix<f64>) -> Vec<Vec<f64>> {
    (0..matrix.nrows()).map(|i| matrix.row(i).iter().cloned().collect()).collect()
}

fn matrix(name: &str, rows: &[Vec<f64>], columns: usize) -> Result<DMatrix<f64>, RedError> {
    if rows.iter().any(|r| r.len() != columns) {
        return Err(RedError(format!("matrix {} is not {} columns wide in every row", name, columns)));
    }
    if rows.iter().flatten().any(|v| !v.is_finite()) {
        return Err(RedError(format!("matrix {} holds a value that is not finite", name)));
    }
    Ok(DMatrix::from_fn(rows.len(), columns, |i, j| rows[i][j]))
}

/// The stored block moments, each ports by ports.
fn moment_matrices(name: &str, stored: &[Vec<Vec<f64>>], count: usize, ports: usize) -> Result<Vec<DMatrix<f64>>, RedError> {
    if stored.len() != count {
        return Err(RedError(format!("{} holds {} block moments, not the 2q + 1 = {}", name, stored.len(), count)));
    }
    stored
        .iter()
        .enumerate()
        .map(|(k, rows)| {
            if rows.len() != ports {
                return Err(RedError(format!("{} M_{} has {} rows, not the {} ports", name, k, rows.len(), ports)));
            }
            matrix(&format!("{} M_{}", name, k), rows, ports)
        })
        .collect()
}

/// A moment counts as zero when both of its sides lie below this fraction of
/// the trend M_0 (M_1 / M_0)^k. A moment that is zero exactly, such as M_2 of
/// a net whose every node is a port, comes out as bare roundoff (6.8e-45 S s^2
/// against an exact 0 on a net of gcd, at most 7e-16 of the trend on any net
/// of tests/cases or gcd), which its own entries cannot scale.
pub const VANISHING_MOMENT: f64 = 1e-12;

/// Departure of each moment from the expected one, relative to the larger of
/// their largest entries, and 0 for a moment that vanishes on both sides.
pub fn departures(expected: &[DMatrix<f64>], found: &[DMatrix<f64>]) -> Vec<f64> {
    let largest = |m: &DMatrix<f64>| m.iter().fold(0.0, |a: f64, v| a.max(v.abs()));
    let sizes: Vec<f64> = expected.iter().zip(found).map(|(a, b)| largest(a).max(largest(b))).collect();
    let step = match sizes.as_slice() {
        [first, second, ..] if *first > 0.0 => second / first,
        _ => 0.0,
    };
    expected
        .iter()
        .zip(found)
        .enumerate()
        .map(|(k, (a, b))| {
            if a.iter().chain(b.iter()).any(|v| !v.is_finite()) {
                return f64::INFINITY;
            }
            let difference = a.iter().zip(b.iter()).fold(0.0, |m: f64, (x, y)| m.max((x - y).abs()));
            let floor = VANISHING_MOMENT * sizes[0] * step.powi(k as i32);
            if difference == 0.0 || (floor.is_finite() && sizes[k] < floor) { 0.0 } else { difference / sizes[k] }
        })
        .collect()
}

impl RedFile {
    pub fn g_matrix(&self) -> Result<DMatrix<f64>, RedError> {
        matrix("g", &self.g, self.order)
    }

    pub fn c_matrix(&self) -> Result<DMatrix<f64>, RedError> {
        matrix("c", &self.c, self.order)
    }

    pub fn b_matrix(&self) -> Result<DMatrix<f64>, RedError> {
        matrix("b", &self.b, self.ports.len())
    }

    /// Checks the shapes against the stated order and ports, and the block moments.
    pub fn validate(&self) -> Result<(), RedError> {
        if self.format != FORMAT {
            return Err(RedError(format!("format {} is not the supported {}", self.format, FORMAT)));
        }
        let nets = self.nets()?;
        let grouped = self.ports.iter().any(|p| !p.net.is_empty());
        if grouped != self.coupling.is_some() || (grouped && nets.len() < 2) {
            return Err(RedError("a model of a group names the net of every port and its coupling, and a model of one net neither".into()));
        }
        for (name, rows) in [("g", &self.g), ("c", &self.c), ("b", &self.b)] {
            if rows.len() != self.order {
                return Err(RedError(format!("matrix {} has {} rows, not the order {}", name, rows.len(), self.order)));
            }
        }
        self.g_matrix()?;
        self.c_matrix()?;
        self.b_matrix()?;
        if self.elmore.len() != self.ports.len() - nets.len() {
            return Err(RedError("the Elmore list does not match the loads".into()));
        }
        self.check_moments()
    }

    /// The ports of each net, driver first: all of them for a model of one
    /// net, and each run of one net's ports in a model of a group.
    pub fn nets(&self) -> Result<Vec<(String, std::ops::Range<usize>)>, RedError> {
        let mut nets: Vec<(String, std::ops::Range<usize>)> = Vec::new();
        for (k, port) in self.ports.iter().enumerate() {
            match nets.last_mut() {
                Some((name, range)) if *name == port.net => range.end = k + 1,
                _ => {
                    if nets.iter().any(|(name, _)| *name == port.net) {
                        return Err(RedError(format!("the ports of net {} are not one after another", port.net)));
                    }
                    nets.push((port.net.clone(), k..k + 1));
                }
            }
        }
        for (name, range) in &nets {
            let ports = &self.ports[range.clone()];
            if ports.len() < 2 || ports[0].role != "driver" || ports[1..].iter().any(|p| p.role != "load") {
                let which = if name.is_empty() { String::new() } else { format!(" of net {name}") };
                return Err(RedError(format!("the ports{which} must be one driver followed by loads")));
            }
        }
        if nets.is_empty() {
            return Err(RedError("the ports must be one driver followed by loads".into()));
        }
        Ok(nets)
    }

    /// Checks the stored moments against G-hat, C-hat and B-hat and the
    /// model's matched moments against the net's.
    fn check_moments(&self) -> Result<(), RedError> {
        let count = 2 * self.q + 1;
        let full = moment_matrices("moments_full", &self.moments_full, count, self.ports.len())?;
        let model = moment_matrices("moments_model", &self.moments_model, count, self.ports.len())?;

        // recompute the model's moments
        let recomputed = moments::block_moments(&self.g_matrix()?, &self.c_matrix()?, &self.b_matrix()?, count)
            .map_err(|e| RedError(format!("the block moments of G-hat, C-hat and B-hat cannot be computed: {}", e)))?;
        for (k, departure) in departures(&recomputed, &model).into_iter().enumerate() {
            if !(departure <= RECOMPUTED_MOMENT_LIMIT) {
                return Err(RedError(format!(
                    "the stored block moment M_{} differs from the one of G-hat, C-hat and B-hat by {:.1e} of its largest entry \
                     (limit {:.0e}), so the matrices or the moments were changed",
                    k, departure, RECOMPUTED_MOMENT_LIMIT
                )));
            }
        }

        // compare the matched moments with the net's
        // At s0 = 0 PRIMA matches the first q block moments (Theorem 2 of
        // "PRIMA: passive reduced-order interconnect macromodeling", section
        // "Correctness"). At another s0 only the first block is taken at DC,
        // so M_0 alone is matched, and a full-order model matches every moment.
        let matched = if self.full_order {
            count
        } else if self.s0 == 0.0 {
            self.q
        } else {
            1
        };
        for (k, departure) in departures(&full, &model).into_iter().enumerate().take(matched) {
            if !(departure <= MATCHED_MOMENT_LIMIT) {
                return Err(RedError(format!(
                    "the model's block moment M_{} differs from the net's by {:.1e} of its largest entry (limit {:.0e}), \
                     though PRIMA matches it, so the moments of the net or of the model were changed",
                    k, departure, MATCHED_MOMENT_LIMIT
                )));
            }
        }
        Ok(())
    }

    pub fn read(path: &Path) -> Result<RedFile, RedError> {
        let text = std::fs::read_to_string(path).map_err(|e| RedError(format!("{}: {}", path.display(), e)))?;
        let red: RedFile = serde_json::from_str(&text).map_err(|e| RedError(format!("{}: {}", path.display(), e)))?;
        red.validate().map_err(|e| RedError(format!("{}: {}", path.display(), e)))?;
        Ok(red)
    }

    pub fn write(&self, path: &Path) -> Result<(), RedError> {
        let text = serde_json::to_string_pretty(self).map_err(|e| RedError(e.to_string()))?;
        write_atomic(path, &(text + "\n")).map_err(|e| RedError(format!("{}: {}", path.display(), e)))
    }
}

/// How the order of a model is chosen.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum OrderRequest {
    Given(usize),
    Auto,
}

/// Reduces a net and gathers what the .red file holds: the model, the block
/// moments of net and model, the Elmore delays and the order choice.
pub fn build(net: &Net, source: &str, order: OrderRequest, s0: f64, fit_slew: f64) -> Result<RedFile, RedError> {
    let context = |e: ReduceError| RedError(format!("net {}: {}", net.name, crate::net::network::after_net(&net.name, &e.to_string())));
    let first = match order {
        OrderRequest::Given(q) => q,
        OrderRequest::Auto => *reduce::ORDER_CHOICE_RANGE.start(),
    };
    reduce::memory::plan(net, first).map_err(context)?;
    let system = SparseSystem::from_net(net).map_err(context)?;

    // reduce, with the Elmore delays beside
    // The order choice's own model is taken when it was built at the
    // requested s0. The net's moments wait for the reduction, because running
    // them beside it too raised the peak of a 1M-node net from 1.3 to 1.7 GB.
    let (reduced, elmore) = rayon::join(
        || -> Result<_, ReduceError> {
            let (q, criterion, frequencies, chosen) = match order {
                OrderRequest::Given(q) => (q, "given".to_string(), Vec::new(), None),
                OrderRequest::Auto => {
                    let choice = reduce::choose_order_for(net, &system, fit_slew)?;
                    (choice.q, choice.criterion, choice.frequencies_rad_per_s, choice.reduction)
                }
            };
            let reduction = match chosen {
                Some(reduction) if s0 == 0.0 => reduce::accept(net, reduction)?,
                _ => reduce::reduce_system(net, &system, q, s0)?,
            };
            Ok((q, criterion, frequencies, reduction))
        },
        || if net.is_group() { reduce::sparse::group_elmore(net, 0.0, "Elmore delay") } else { system.elmore(0.0, "Elmore delay") },
    );
    let (q, criterion, frequencies, reduction) = reduced.map_err(context)?;
    let elmore: Vec<f64> = elmore.map_err(context)?.into_iter().map(|d| d * reduce::mna::SECONDS_PER_TIME_UNIT).collect();

    // moments of the net and of the model
    let count = 2 * q + 1;
    let full = moments::system_moments(&system, count).map_err(context)?;
    let model = moments::block_moments(&reduction.g, &reduction.c, &reduction.b, count).map_err(context)?;

    let members = net.members();
    let owner = |k: usize| {
        if net.is_group() { members.iter().find(|m| m.ports.contains(&k)).map(|m| m.name.clone()).unwrap_or_default() } else { String::new() }
    };
    let loads: Vec<&crate::net::Port> = members.iter().flat_map(|m| &net.ports[m.ports.start + 1..m.ports.end]).collect();
    let red = RedFile {
        format: FORMAT,
        source: source.to_string(),
        net: net.name.clone(),
        ports: net
            .ports
            .iter()
            .enumerate()
            .map(|(k, p)| RedPort { name: p.name.clone(), role: p.role.name().to_string(), node: net.nodes[p.node].clone(), net: owner(k) })
            .collect(),
        q,
        q_criterion: criterion,
        s0,
        order: reduction.order,
        deflated: reduction.deflated,
        full_order: reduction.full_order,
        g: rows(&reduction.g),
        c: rows(&reduction.c),
        b: rows(&reduction.b),
        moments_full: full.iter().map(rows).collect(),
        moments_model: model.iter().map(rows).collect(),
        elmore: loads.iter().zip(elmore).map(|(p, seconds)| Elmore { load: p.name.clone(), seconds }).collect(),
        total_capacitance: net.total_capacitance(),
        fit_slew,
        order_frequencies: frequencies,
        coupling: net.is_group().then(|| GroupCoupling { kept: net.kept_coupling(), grounded: net.grounded_coupling() }),
    };

    // refuse a model that would be refused on read
    red.validate().map_err(|e| RedError(format!("net {}: the model fails the checks of a read: {}", net.name, e)))?;
    Ok(red)
}
