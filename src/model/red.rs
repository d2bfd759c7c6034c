// Reduced model file

use std::fmt;
use std::path::Path;

use nalgebra::DMatrix;
use serde::{Deserialize, Serialize};

use crate::files::write_atomic;
use crate::net::{Net, Role};
use crate::reduce::{self, ReduceError, SparseSystem, moments};

pub const FORMAT: u32 = 1;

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

    /// Checks the shapes against the stated order and ports.
    pub fn validate(&self) -> Result<(), RedError> {
        if self.format != FORMAT {
            return Err(RedError(format!("format {} is not the supported {}", self.format, FORMAT)));
        }
        if self.ports.len() < 2 || self.ports[0].role != "driver" || self.ports[1..].iter().any(|p| p.role != "load") {
            return Err(RedError("the ports must be one driver followed by loads".into()));
        }
        for (name, rows) in [("g", &self.g), ("c", &self.c), ("b", &self.b)] {
            if rows.len() != self.order {
                return Err(RedError(format!("matrix {} has {} rows, not the order {}", name, rows.len(), self.order)));
            }
        }
        self.g_matrix()?;
        self.c_matrix()?;
        self.b_matrix()?;
        if self.elmore.len() != self.ports.len() - 1 {
            return Err(RedError("the Elmore list does not match the loads".into()));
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
    let context = |e: ReduceError| RedError(format!("net {}: {}", net.name, e.to_string().trim_start_matches(&format!("net {}: ", net.name))));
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
        || system.elmore(0.0, "Elmore delay"),
    );
    let (q, criterion, frequencies, reduction) = reduced.map_err(context)?;
    let elmore: Vec<f64> = elmore.map_err(context)?.into_iter().map(|d| d * reduce::mna::SECONDS_PER_TIME_UNIT).collect();

    // moments of the net and of the model
    let count = 2 * q + 1;
    let full = moments::system_moments(&system, count).map_err(context)?;
    let model = moments::block_moments(&reduction.g, &reduction.c, &reduction.b, count).map_err(context)?;

    Ok(RedFile {
        format: FORMAT,
        source: source.to_string(),
        net: net.name.clone(),
        ports: net
            .ports
            .iter()
            .map(|p| RedPort {
                name: p.name.clone(),
                role: match p.role {
                    Role::Driver => "driver".into(),
                    Role::Load => "load".into(),
                },
                node: net.nodes[p.node].clone(),
            })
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
        elmore: net.loads().iter().zip(elmore).map(|(p, seconds)| Elmore { load: p.name.clone(), seconds }).collect(),
        total_capacitance: net.total_capacitance(),
        fit_slew,
        order_frequencies: frequencies,
    })
}
