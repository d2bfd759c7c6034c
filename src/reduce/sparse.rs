// Sparse admittance form

use std::sync::Arc;

use faer::sparse::{SparseColMat, Triplet};
use nalgebra::{Complex, DMatrix};

use super::ReduceError;
use super::ldl::{Ldl, Pattern, Scalar, Symbolic};
use super::mna::{self, FARADS_PER_CAPACITANCE_UNIT, SECONDS_PER_TIME_UNIT, SIEMENS_PER_CONDUCTANCE_UNIT, System};
use crate::net::Net;

const NONE: usize = usize::MAX;

/// Largest relative residual of a solve through the general LU.
pub const RESIDUAL_LIMIT: f64 = 1e-9;

/// A real matrix in compressed rows.
#[derive(Debug, Clone, PartialEq)]
pub struct Csr {
    pub rows: usize,
    pub columns: usize,
    start: Vec<usize>,
    index: Vec<usize>,
    values: Vec<f64>,
}

impl Csr {
    /// Sums repeated entries and keeps explicit zeros out.
    pub fn from_triplets(rows: usize, columns: usize, mut triplets: Vec<(usize, usize, f64)>) -> Csr {
        triplets.sort_unstable_by_key(|&(i, j, _)| (i, j));
        let mut start = vec![0usize; rows + 1];
        let mut index = Vec::with_capacity(triplets.len());
        let mut values: Vec<f64> = Vec::with_capacity(triplets.len());
        let mut last = (NONE, NONE);
        for (i, j, v) in triplets {
            if (i, j) == last {
                *values.last_mut().expect("a previous entry") += v;
            } else {
                index.push(j);
                values.push(v);
                start[i + 1] += 1;
                last = (i, j);
            }
        }
        for i in 0..rows {
            start[i + 1] += start[i];
        }
        Csr { rows, columns, start, index, values }
    }

    pub fn from_dense(m: &DMatrix<f64>) -> Csr {
        let triplets = (0..m.ncols()).flat_map(|j| (0..m.nrows()).map(move |i| (i, j))).filter(|&(i, j)| m[(i, j)] != 0.0);
        Csr::from_triplets(m.nrows(), m.ncols(), triplets.map(|(i, j)| (i, j, m[(i, j)])).collect())
    }

    pub fn entries(&self) -> usize {
        self.values.len()
    }

    pub fn row(&self, i: usize) -> impl Iterator<Item = (usize, f64)> + '_ {
        (self.start[i]..self.start[i + 1]).map(|p| (self.index[p], self.values[p]))
    }

    pub fn times(&self, x: &DMatrix<f64>) -> DMatrix<f64> {
        let mut out = DMatrix::zeros(self.rows, x.ncols());
        let filled: Vec<usize> = (0..self.rows).filter(|&i| self.start[i + 1] > self.start[i]).collect();
        for k in 0..x.ncols() {
            let column = x.column(k);
            for &i in &filled {
                out[(i, k)] = self.row(i).map(|(j, v)| v * column[j]).sum();
            }
        }
        out
    }

    /// The diagonal of a square matrix that has no other entry and no negative one.
    pub fn diagonal(&self) -> Option<Vec<f64>> {
        if self.rows != self.columns {
            return None;
        }
        let mut diagonal = vec![0.0; self.rows];
        for (i, value) in diagonal.iter_mut().enumerate() {
            for (j, v) in self.row(i) {
                if j != i || !(v >= 0.0) {
                    return None;
                }
                *value += v;
            }
        }
        Some(diagonal)
    }

    /// A^T x.
    pub fn transpose_times(&self, x: &DMatrix<f64>) -> DMatrix<f64> {
        let mut out = DMatrix::zeros(self.columns, x.ncols());
        let filled: Vec<usize> = (0..self.rows).filter(|&i| self.start[i + 1] > self.start[i]).collect();
        for k in 0..x.ncols() {
            for &i in &filled {
                let value = x[(i, k)];
                if value != 0.0 {
                    for (j, v) in self.row(i) {
                        out[(j, k)] += v * value;
                    }
                }
            }
        }
        out
    }

    pub fn to_dense(&self) -> DMatrix<f64> {
        let mut m = DMatrix::zeros(self.rows, self.columns);
        for i in 0..self.rows {
            for (j, v) in self.row(i) {
                m[(i, j)] += v;
            }
        }
        m
    }
}

/// (G + s C) x = B u in kilo-ohms, femtofarads and picoseconds, held sparse.
/// A net with no inductors is factored through its nodes: the port rows are
/// eliminated and the interior block N_II + s C_II, symmetric and positive
/// definite for real s, goes through one LDL^T with a fill-reducing order.
/// Everything else goes through faer's sparse LU.
#[derive(Debug, Clone)]
pub struct SparseSystem {
    /// G whole, kept for the general LU only.
    g: Option<Csr>,
    /// Node count of a system built from a net.
    nodes: Option<usize>,
    pub c: Csr,
    pub b: DMatrix<f64>,
    /// Resistors as (node, node, conductance), and G without them.
    branches: Vec<(usize, usize, f64)>,
    rest: Csr,
    nodal: Option<Nodal>,
    /// The factorization at s = 0, once made.
    dc: std::sync::OnceLock<Arc<Ldl<f64>>>,
    /// Each member net's nodes and the column of its driver.
    members: Vec<(std::ops::Range<usize>, usize)>,
}

#[derive(Debug, Clone)]
struct Nodal {
    nodes: usize,
    port_nodes: Vec<usize>,
    interior_nodes: Vec<usize>,
    names: Vec<String>,
    pattern: Pattern,
    symbolic: Arc<Symbolic>,
    conductance: Vec<f64>,
    capacitance: Vec<f64>,
    /// N_IP column by column, as (interior position, value).
    coupling: Vec<Vec<(usize, f64)>>,
    /// C_IP column by column, from coupling capacitors between an interior
    /// node and a port node of a group.
    capacitive: Vec<Vec<(usize, f64)>>,
    port_block: DMatrix<f64>,
    /// C_PP, diagonal but for coupling capacitors between two port nodes.
    port_capacitance: DMatrix<f64>,
}

impl SparseSystem {
    /// The scaled admittance form of a net, with the same unknowns and
    /// units as `mna::admittance_scaled`.
    pub fn from_net(net: &Net) -> Result<SparseSystem, ReduceError> {
        mna::check_net(net)?;
        let nodes = net.nodes.len();
        let inductors = net.inductors.len();
        let ports = net.ports.len();
        let n = nodes + inductors + ports;
        let conductance_scale = 1.0 / SIEMENS_PER_CONDUCTANCE_UNIT;
        let capacitance_scale = 1.0 / FARADS_PER_CAPACITANCE_UNIT;
        let inductance_scale = SIEMENS_PER_CONDUCTANCE_UNIT / SECONDS_PER_TIME_UNIT;

        // stamp resistors and grounded capacitance
        let mut rest = Vec::with_capacity(4 * inductors + 2 * ports);
        let mut c = Vec::with_capacity(net.capacitors.len() + net.couplings.len() + inductors);
        let branches: Vec<(usize, usize, f64)> = net.resistors.iter().map(|r| (r.a, r.b, conductance_scale / r.ohms)).collect();
        let grounded = net.capacitors.iter().map(|cap| (cap.node, cap.farads)).chain(net.couplings.iter().map(|k| (k.node, k.farads)));
        for (node, farads) in grounded {
            c.push((node, node, farads * capacitance_scale));
        }
        for bridge in &net.bridges {
            let farads = bridge.farads * capacitance_scale;
            c.extend([(bridge.a, bridge.a, farads), (bridge.b, bridge.b, farads), (bridge.a, bridge.b, -farads), (bridge.b, bridge.a, -farads)]);
        }

        // stamp inductor branches and ports
        for (k, l) in net.inductors.iter().enumerate() {
            let row = nodes + k;
            rest.extend([(l.a, row, 1.0), (l.b, row, -1.0), (row, l.a, -1.0), (row, l.b, 1.0)]);
            c.push((row, row, l.henries * inductance_scale));
        }
        let mut b = DMatrix::zeros(n, ports);
        for (k, port) in net.ports.iter().enumerate() {
            let row = nodes + inductors + k;
            rest.extend([(port.node, row, -1.0), (row, port.node, 1.0)]);
            b[(row, k)] = 1.0;
        }

        // keep G whole only for the general LU, which a net with inductors takes
        let nodal = if inductors == 0 { Some(Nodal::new(net)?) } else { None };
        let g = nodal.is_none().then(|| {
            let mut g = Vec::with_capacity(4 * branches.len() + rest.len());
            for &(a, b, conductance) in &branches {
                g.extend([(a, a, conductance), (b, b, conductance), (a, b, -conductance), (b, a, -conductance)]);
            }
            g.extend(rest.iter().copied());
            Csr::from_triplets(n, n, g)
        });
        Ok(SparseSystem {
            g,
            nodes: Some(nodes),
            c: Csr::from_triplets(n, n, c),
            b,
            branches,
            rest: Csr::from_triplets(n, n, rest),
            nodal,
            dc: std::sync::OnceLock::new(),
            members: net.members().into_iter().map(|m| (m.nodes, m.ports.start)).collect(),
        })
    }

    /// A net's system factored through faer's sparse LU of the whole
    /// admittance form, as a net with inductors is.
    pub fn from_net_by_lu(net: &Net) -> Result<SparseSystem, ReduceError> {
        let mut system = SparseSystem::from_net(net)?;
        if system.nodal.take().is_some() {
            let n = system.unknowns();
            let mut g = Vec::with_capacity(4 * system.branches.len());
            for &(a, b, conductance) in &system.branches {
                g.extend([(a, a, conductance), (b, b, conductance), (a, b, -conductance), (b, a, -conductance)]);
            }
            for i in 0..n {
                g.extend(system.rest.row(i).map(|(j, v)| (i, j, v)));
            }
            system.g = Some(Csr::from_triplets(n, n, g));
        }
        Ok(system)
    }

    /// A system given as dense matrices, factored through the general LU.
    pub fn from_dense(system: &System) -> SparseSystem {
        let g = Csr::from_dense(&system.g);
        SparseSystem {
            rest: g.clone(),
            g: Some(g),
            nodes: None,
            c: Csr::from_dense(&system.c),
            b: system.b.clone(),
            dc: std::sync::OnceLock::new(),
            branches: Vec::new(),
            nodal: None,
            members: Vec::new(),
        }
    }

    /// X^T G X and X^T C X of all columns of x, given those of the first
    /// `from`: only the new rows and columns are computed.
    pub fn project(&self, x: &DMatrix<f64>, from: usize, g: &DMatrix<f64>, c: &DMatrix<f64>) -> (DMatrix<f64>, DMatrix<f64>) {
        let k = x.ncols();
        let new = k - from;
        let mut g_out = DMatrix::zeros(k, k);
        let mut c_out = DMatrix::zeros(k, k);
        g_out.view_mut((0, 0), (from, from)).copy_from(g);
        c_out.view_mut((0, 0), (from, from)).copy_from(c);

        // each node's entries side by side
        let all = Rows::of(&x.transpose(), k);
        let new_rows = Rows::of(&x.columns(from, new).transpose(), new);
        let old = Rows { values: all.values.clone(), stride: k, width: from };

        // resistors through their voltage differences, then the rest of G, and C
        let resistive = self.branch_congruence(&all, &new_rows);
        let g_columns = &resistive + entry_congruence(&self.rest, &all, &new_rows);
        let g_rows = resistive.rows(0, from).transpose() + entry_congruence(&self.rest, &new_rows, &old);
        let (c_columns, c_rows) = match self.c.diagonal() {
            Some(diagonal) => {
                let c_columns = diagonal_congruence(&diagonal, &all, &new_rows);
                (c_columns.clone(), c_columns.rows(0, from).transpose())
            }
            None => (entry_congruence(&self.c, &all, &new_rows), entry_congruence(&self.c, &new_rows, &old)),
        };
        g_out.view_mut((0, from), (k, new)).copy_from(&g_columns);
        g_out.view_mut((from, 0), (new, from)).copy_from(&g_rows);
        c_out.view_mut((0, from), (k, new)).copy_from(&c_columns);
        c_out.view_mut((from, 0), (new, from)).copy_from(&c_rows);
        (g_out, c_out)
    }

    /// Sum over the resistors of g (x_a - x_b)(y_a - y_b)^T.
    fn branch_congruence(&self, x: &Rows, y: &Rows) -> DMatrix<f64> {
        const CHUNK: usize = 4096;
        let (width, height) = (x.width, y.width);
        let mut out = DMatrix::zeros(width, height);
        let mut left = vec![0.0; width * CHUNK];
        let mut right = vec![0.0; height * CHUNK];
        for chunk in self.branches.chunks(CHUNK) {
            for (column, &(a, b, conductance)) in chunk.iter().enumerate() {
                let root = conductance.sqrt();
                let target = &mut left[column * width..(column + 1) * width];
                for ((t, &xa), &xb) in target.iter_mut().zip(x.row(a)).zip(x.row(b)) {
                    *t = root * (xa - xb);
                }
                let target = &mut right[column * height..(column + 1) * height];
                for ((t, &ya), &yb) in target.iter_mut().zip(y.row(a)).zip(y.row(b)) {
                    *t = root * (ya - yb);
                }
            }
            let count = chunk.len();
            let left = nalgebra::DMatrixView::from_slice(&left[..width * count], width, count);
            let right = nalgebra::DMatrixView::from_slice(&right[..height * count], height, count);
            out.gemm(1.0, &left, &right.transpose(), 1.0);
        }
        out
    }

    /// X^T G X, with the resistors summed as g (x_a - x_b)(x_a - x_b)^T. On a
    /// long net the plain product loses the small DC admittance to
    /// cancellation between the large conductances, and the differences keep it.
    pub fn g_congruence(&self, x: &DMatrix<f64>) -> DMatrix<f64> {
        const CHUNK: usize = 4096;
        let k = x.ncols();
        let mut out = x.transpose() * self.rest.times(x);
        let mut scaled = DMatrix::zeros(CHUNK.min(self.branches.len()), k);
        for chunk in self.branches.chunks(CHUNK) {
            if chunk.len() != scaled.nrows() {
                scaled = DMatrix::zeros(chunk.len(), k);
            }
            for (row, &(a, b, conductance)) in chunk.iter().enumerate() {
                let root = conductance.sqrt();
                for j in 0..k {
                    scaled[(row, j)] = root * (x[(a, j)] - x[(b, j)]);
                }
            }
            out.gemm_tr(1.0, &scaled, &scaled, 1.0);
        }
        out
    }

    pub fn unknowns(&self) -> usize {
        self.rest.rows
    }

    pub fn ports(&self) -> usize {
        self.b.ncols()
    }

    pub fn to_dense(&self) -> System {
        if let Some(g) = &self.g {
            return System { g: g.to_dense(), c: self.c.to_dense(), b: self.b.clone() };
        }
        let mut g = self.rest.to_dense();
        {
            for &(a, b, conductance) in &self.branches {
                g[(a, a)] += conductance;
                g[(b, b)] += conductance;
                g[(a, b)] -= conductance;
                g[(b, a)] -= conductance;
            }
        }
        System { g, c: self.c.to_dense(), b: self.b.clone() }
    }

    /// The factorization at s = 0, made once and shared. A refusal is not
    /// kept, so each caller's message names its own step.
    fn dc_factor(&self, nodal: &Nodal, what: &str) -> Result<Arc<Ldl<f64>>, ReduceError> {
        if let Some(ldl) = self.dc.get() {
            return Ok(ldl.clone());
        }
        let ldl = Arc::new(nodal.factor(0.0, what)?);
        let _ = self.dc.set(ldl.clone());
        Ok(ldl)
    }

    /// Node count of a system built from a net.
    pub fn nodes(&self) -> Option<usize> {
        self.nodes
    }

    /// For each member net of a system built from a net or group, the
    /// column of its driver and the state with that net's nodes at 1 and
    /// every other node and current at 0.
    pub fn common_modes(&self) -> Vec<(usize, nalgebra::DVector<f64>)> {
        self.members
            .iter()
            .map(|(nodes, driver)| (*driver, nalgebra::DVector::from_fn(self.unknowns(), |i, _| if nodes.contains(&i) { 1.0 } else { 0.0 })))
            .collect()
    }

    /// G x.
    pub fn g_times(&self, x: &DMatrix<f64>) -> DMatrix<f64> {
        if let Some(g) = &self.g {
            return g.times(x);
        }
        let mut out = self.rest.times(x);
        for &(a, b, conductance) in &self.branches {
            for j in 0..x.ncols() {
                let current = conductance * (x[(a, j)] - x[(b, j)]);
                out[(a, j)] += current;
                out[(b, j)] -= current;
            }
        }
        out
    }

    /// Entries of L of the nodal factorization, when there is one.
    pub fn factor_entries(&self) -> Option<usize> {
        self.nodal.as_ref().map(|nodal| nodal.symbolic.l_entries())
    }

    /// Factors G + sigma C for real sigma.
    pub fn factor(&self, sigma: f64, what: &str) -> Result<Factor<'_>, ReduceError> {
        match &self.nodal {
            Some(nodal) if sigma == 0.0 => Ok(Factor(Kind::Nodal(nodal, self.dc_factor(nodal, what)?, sigma))),
            Some(nodal) => Ok(Factor(Kind::Nodal(nodal, Arc::new(nodal.factor(sigma, what)?), sigma))),
            None => {
                let matrix = self.shifted(sigma, |v| v)?;
                let lu = matrix.sp_lu().map_err(|error| ReduceError::Singular(format!("{what} is singular ({error})")))?;
                Ok(Factor(Kind::General(self, lu, sigma, what.to_string())))
            }
        }
    }

    /// Port admittance B^T (G + s C)^-1 B in the scaled units.
    pub fn transfer(&self, s: Complex<f64>) -> Result<DMatrix<Complex<f64>>, ReduceError> {
        if !(s.re.is_finite() && s.im.is_finite()) {
            return Err(ReduceError::Input(format!("transfer function at s = {s}, which is not finite")));
        }
        let what = format!("G + s C at s = {s}");
        match &self.nodal {
            Some(nodal) => nodal.port_admittance(s, &what),
            None => {
                let matrix = self.shifted(s, |v| Complex::new(v, 0.0))?;
                let lu = matrix.sp_lu().map_err(|error| ReduceError::Singular(format!("{what} is singular ({error})")))?;
                let rhs = self.b.map(|v| Complex::new(v, 0.0));
                let x = general_solve(&lu, &rhs);
                let shifted = |x: &DMatrix<Complex<f64>>| {
                    let re = x.map(|v| v.re);
                    let im = x.map(|v| v.im);
                    let (g_re, g_im, c_re, c_im) = (self.g_times(&re), self.g_times(&im), self.c.times(&re), self.c.times(&im));
                    DMatrix::from_fn(x.nrows(), x.ncols(), |i, j| {
                        Complex::new(g_re[(i, j)], g_im[(i, j)]) + s * Complex::new(c_re[(i, j)], c_im[(i, j)])
                    })
                };
                check_residual(&shifted(&x), &rhs, &x, &what)?;
                Ok(self.b.map(|v| Complex::new(v, 0.0)).transpose() * x)
            }
        }
    }

    /// Elmore delay in picoseconds at every load, with the driver held and
    /// `load_cap` femtofarads at every load pin: the loads' entries of d in
    /// N d = C 1 with the driver's row and column removed. The loads are
    /// kept out of the factorization and solved through their small Schur
    /// complement. A group has a driver a net and coupling between them, so
    /// its delays come from `group_elmore`, and it is refused here.
    pub fn elmore(&self, load_cap: f64, what: &str) -> Result<Vec<f64>, ReduceError> {
        if self.members.len() > 1 {
            return Err(ReduceError::Net(format!(
                "{what}: a group of {} nets has a driver a net; its delays come from group_elmore",
                self.members.len()
            )));
        }
        let nodal = self.nodal.as_ref().ok_or_else(|| ReduceError::Net(format!("{what}: the net has inductors, and the delay is an RC figure")))?;
        let ldl = self.dc_factor(nodal, what)?;
        let loads = nodal.port_nodes.len() - 1;
        let interior = nodal.interior_nodes.len();

        // W = N_II^-1 N_IL and t = N_II^-1 q_I
        let mut columns = DMatrix::zeros(interior, loads + 1);
        for k in 0..loads {
            for &(i, v) in &nodal.coupling[k + 1] {
                columns[(i, k)] = v;
            }
        }
        for i in 0..interior {
            columns[(i, loads)] = nodal.capacitance[nodal.pattern.slot(i, i)];
        }
        let solved = ldl_solve(&ldl, &columns);

        // S d_L = q_L - N_LI t, with S = N_LL - N_LI W
        let mut schur = nodal.port_block.view((1, 1), (loads, loads)).clone_owned();
        let mut rhs = nalgebra::DVector::from_fn(loads, |k, _| nodal.port_capacitance[(k + 1, k + 1)] + load_cap);
        for k in 0..loads {
            for &(i, v) in &nodal.coupling[k + 1] {
                for m in 0..loads {
                    schur[(k, m)] -= v * solved[(i, m)];
                }
                rhs[k] -= v * solved[(i, loads)];
            }
        }
        let lu = mna::factor(&schur, &format!("{what}: the load block"))?;
        let delay = lu.solve(&rhs).ok_or_else(|| ReduceError::Singular(format!("{what}: the load block is singular")))?;
        Ok(delay.iter().copied().collect())
    }

    fn shifted<T: faer::traits::ComplexField + Copy>(&self, sigma: T, lift: impl Fn(f64) -> T) -> Result<SparseColMat<usize, T>, ReduceError>
    where
        T: std::ops::Mul<Output = T> + std::ops::Add<Output = T>,
    {
        let n = self.unknowns();
        let g = self.g.as_ref().expect("G of a system for the general LU");
        let mut triplets = Vec::with_capacity(g.entries() + self.c.entries());
        for i in 0..n {
            triplets.extend(g.row(i).map(|(j, v)| Triplet::new(i, j, lift(v))));
            triplets.extend(self.c.row(i).map(|(j, v)| Triplet::new(i, j, sigma * lift(v))));
        }
        SparseColMat::try_new_from_triplets(n, n, &triplets).map_err(|error| ReduceError::Input(format!("G + s C: {error:?}")))
    }
}

/// A factored G + sigma C.
pub struct Factor<'a>(Kind<'a>);

enum Kind<'a> {
    Nodal(&'a Nodal, Arc<Ldl<f64>>, f64),
    General(&'a SparseSystem, faer::sparse::linalg::solvers::Lu<usize, f64>, f64, String),
}

impl Factor<'_> {
    /// (G + sigma C)^-1 rhs.
    pub fn solve(&self, rhs: &DMatrix<f64>) -> Result<DMatrix<f64>, ReduceError> {
        match &self.0 {
            Kind::Nodal(nodal, ldl, sigma) => Ok(nodal.solve(ldl, *sigma, rhs)),
            Kind::General(system, lu, sigma, what) => {
                let x = general_solve(lu, rhs);
                let applied = system.g_times(&x) + system.c.times(&x) * *sigma;
                check_residual(&applied, rhs, &x, what)?;
                Ok(x)
            }
        }
    }
}

/// Where a node of a net lies in the nodal form: the slots of N_II's
/// pattern, the pattern's off-diagonal slots of each interior pair in order,
/// and each node's interior or port index.
struct Places<'a> {
    pattern: &'a Pattern,
    slots: &'a [(usize, usize)],
    interior_of: &'a [usize],
    port_of: &'a [usize],
}

/// One matrix of the nodal form by blocks: its interior block on the
/// pattern, its interior-to-port columns, and its port block.
struct Blocks {
    values: Vec<f64>,
    columns: Vec<Vec<(usize, f64)>>,
    ports: DMatrix<f64>,
}

impl Blocks {
    fn new(entries: usize, ports: usize) -> Blocks {
        Blocks { values: vec![0.0; entries], columns: vec![Vec::new(); ports], ports: DMatrix::zeros(ports, ports) }
    }

    /// Stamps a two-terminal element of this value between nodes a and b.
    /// An element between two interior nodes takes the next pair's slots.
    fn stamp(&mut self, at: &Places, link: &mut usize, a: usize, b: usize, value: f64) {
        for node in [a, b] {
            match at.interior_of[node] {
                NONE => self.ports[(at.port_of[node], at.port_of[node])] += value,
                i => self.values[at.pattern.slot(i, i)] += value,
            }
        }
        match (at.interior_of[a], at.interior_of[b]) {
            (NONE, NONE) => {
                let (k, m) = (at.port_of[a], at.port_of[b]);
                self.ports[(k, m)] -= value;
                self.ports[(m, k)] -= value;
            }
            (NONE, j) => self.columns[at.port_of[a]].push((j, -value)),
            (i, NONE) => self.columns[at.port_of[b]].push((i, -value)),
            _ => {
                let (upper, lower) = at.slots[*link];
                self.values[upper] -= value;
                self.values[lower] -= value;
                *link += 1;
            }
        }
    }
}

impl Nodal {
    fn new(net: &Net) -> Result<Nodal, ReduceError> {
        let nodes = net.nodes.len();
        let port_nodes: Vec<usize> = net.ports.iter().map(|p| p.node).collect();
        let mut port_of = vec![NONE; nodes];
        for (k, &node) in port_nodes.iter().enumerate() {
            port_of[node] = k;
        }
        let mut interior_of = vec![NONE; nodes];
        let mut interior_nodes = Vec::with_capacity(nodes - port_nodes.len());
        for node in 0..nodes {
            if port_of[node] == NONE {
                interior_of[node] = interior_nodes.len();
                interior_nodes.push(node);
            }
        }
        let ports = port_nodes.len();
        let interior = interior_nodes.len();

        // pattern of N_II and C_II: the resistors, then the coupling capacitors of a group
        let inner = |a: usize, b: usize| interior_of[a] != NONE && interior_of[b] != NONE;
        let pairs: Vec<(usize, usize)> = net
            .resistors
            .iter()
            .map(|r| (r.a, r.b))
            .chain(net.bridges.iter().map(|k| (k.a, k.b)))
            .filter(|&(a, b)| inner(a, b))
            .map(|(a, b)| (interior_of[a], interior_of[b]))
            .collect();
        let (pattern, slots) = Pattern::from_pairs(interior, &pairs);
        let symbolic = Arc::new(Symbolic::analyse(&pattern)?);

        // values of N and C by block
        let conductance_scale = 1.0 / SIEMENS_PER_CONDUCTANCE_UNIT;
        let capacitance_scale = 1.0 / FARADS_PER_CAPACITANCE_UNIT;
        let mut n = Blocks::new(pattern.entries(), ports);
        let mut c = Blocks::new(pattern.entries(), ports);
        let mut link = 0;
        let places = Places { pattern: &pattern, slots: &slots, interior_of: &interior_of, port_of: &port_of };
        for r in &net.resistors {
            n.stamp(&places, &mut link, r.a, r.b, conductance_scale / r.ohms);
        }
        let grounded = net.capacitors.iter().map(|cap| (cap.node, cap.farads)).chain(net.couplings.iter().map(|k| (k.node, k.farads)));
        for (node, farads) in grounded {
            match interior_of[node] {
                i if i != NONE => c.values[pattern.slot(i, i)] += farads * capacitance_scale,
                _ => c.ports[(port_of[node], port_of[node])] += farads * capacitance_scale,
            }
        }
        for bridge in &net.bridges {
            c.stamp(&places, &mut link, bridge.a, bridge.b, bridge.farads * capacitance_scale);
        }
        let (conductance, mut coupling, port_block) = (n.values, n.columns, n.ports);
        let (capacitance, mut capacitive, port_capacitance) = (c.values, c.columns, c.ports);
        for column in coupling.iter_mut().chain(capacitive.iter_mut()) {
            column.sort_unstable_by_key(|&(i, _)| i);
            column.dedup_by(|later, earlier| {
                if later.0 == earlier.0 {
                    earlier.1 += later.1;
                    true
                } else {
                    false
                }
            });
        }
        let names = interior_nodes.iter().map(|&node| net.nodes[node].clone()).collect();
        Ok(Nodal {
            nodes,
            port_nodes,
            interior_nodes,
            names,
            pattern,
            symbolic,
            conductance,
            capacitance,
            coupling,
            capacitive,
            port_block,
            port_capacitance,
        })
    }

    fn factor<T: Scalar>(&self, sigma: T, what: &str) -> Result<Ldl<T>, ReduceError> {
        let values: Vec<T> = self.conductance.iter().zip(&self.capacitance).map(|(&g, &c)| T::from_real(g) + sigma * T::from_real(c)).collect();
        let names = |i: usize| format!("node {}", self.names[i]);
        Ldl::factor(self.symbolic.clone(), &self.pattern, &values, what, &names)
    }

    /// x = (G + sigma C)^-1 r for an MNA right-hand side: the port voltages
    /// are the port rows of r, the interior voltages come from the LDL^T, and
    /// the port currents from the KCL rows of the port nodes.
    fn solve<T: Scalar>(&self, ldl: &Ldl<T>, sigma: T, rhs: &DMatrix<T>) -> DMatrix<T> {
        let ports = self.port_nodes.len();
        let mut x = DMatrix::zeros(self.nodes + ports, rhs.ncols());
        let mut interior_rhs = DMatrix::zeros(self.interior_nodes.len(), rhs.ncols());
        for column in 0..rhs.ncols() {
            for (i, &node) in self.interior_nodes.iter().enumerate() {
                interior_rhs[(i, column)] = rhs[(node, column)];
            }
            for k in 0..ports {
                let voltage = rhs[(self.nodes + k, column)];
                x[(self.port_nodes[k], column)] = voltage;
                for &(i, v) in &self.coupling[k] {
                    interior_rhs[(i, column)] -= T::from_real(v) * voltage;
                }
                for &(i, v) in &self.capacitive[k] {
                    interior_rhs[(i, column)] -= sigma * T::from_real(v) * voltage;
                }
            }
        }
        let interior = ldl_solve(ldl, &interior_rhs);
        for column in 0..rhs.ncols() {
            for (i, &node) in self.interior_nodes.iter().enumerate() {
                x[(node, column)] = interior[(i, column)];
            }
            for k in 0..ports {
                let mut current = -rhs[(self.port_nodes[k], column)];
                for &(i, v) in &self.coupling[k] {
                    current += T::from_real(v) * interior[(i, column)];
                }
                for &(i, v) in &self.capacitive[k] {
                    current += sigma * T::from_real(v) * interior[(i, column)];
                }
                for m in 0..ports {
                    let admittance = T::from_real(self.port_block[(k, m)]) + sigma * T::from_real(self.port_capacitance[(k, m)]);
                    current += admittance * x[(self.port_nodes[m], column)];
                }
                x[(self.nodes + k, column)] = current;
            }
        }
        x
    }

    /// Y_PP - Y_PI Y_II^-1 Y_IP with Y = N + s C.
    fn port_admittance(&self, s: Complex<f64>, what: &str) -> Result<DMatrix<Complex<f64>>, ReduceError> {
        let ldl = self.factor(s, what)?;
        let ports = self.port_nodes.len();
        let mut rhs = DMatrix::zeros(self.nodes + ports, ports);
        for k in 0..ports {
            rhs[(self.nodes + k, k)] = Complex::new(1.0, 0.0);
        }
        let x = self.solve(&ldl, s, &rhs);
        Ok(x.rows(self.nodes, ports).clone_owned())
    }
}

/// The rows of a matrix, each row's entries side by side, of which the
/// first `width` of every `stride` are used.
struct Rows {
    values: Vec<f64>,
    stride: usize,
    width: usize,
}

impl Rows {
    /// From the transpose of the matrix, whose columns are its rows.
    fn of(transposed: &DMatrix<f64>, width: usize) -> Rows {
        Rows { values: transposed.as_slice().to_vec(), stride: width, width }
    }

    fn row(&self, i: usize) -> &[f64] {
        &self.values[i * self.stride..i * self.stride + self.width]
    }
}

/// X^T D Y of a diagonal D that is not negative, as (S X)^T (S Y) with S^2 = D, through gemm.
fn diagonal_congruence(diagonal: &[f64], x: &Rows, y: &Rows) -> DMatrix<f64> {
    const CHUNK: usize = 4096;
    let (width, height) = (x.width, y.width);
    let mut out = DMatrix::zeros(width, height);
    let mut left = vec![0.0; width * CHUNK];
    let mut right = vec![0.0; height * CHUNK];
    for (index, chunk) in diagonal.chunks(CHUNK).enumerate() {
        let base = index * CHUNK;
        for (offset, &value) in chunk.iter().enumerate() {
            let root = value.sqrt();
            for (target, &v) in left[offset * width..(offset + 1) * width].iter_mut().zip(x.row(base + offset)) {
                *target = root * v;
            }
            for (target, &v) in right[offset * height..(offset + 1) * height].iter_mut().zip(y.row(base + offset)) {
                *target = root * v;
            }
        }
        let count = chunk.len();
        let left = nalgebra::DMatrixView::from_slice(&left[..width * count], width, count);
        let right = nalgebra::DMatrixView::from_slice(&right[..height * count], height, count);
        out.gemm(1.0, &left, &right.transpose(), 1.0);
    }
    out
}

/// X^T A Y of a sparse A, entry by entry.
fn entry_congruence(a: &Csr, x: &Rows, y: &Rows) -> DMatrix<f64> {
    let (width, height) = (x.width, y.width);
    let mut out = vec![0.0; width * height];
    for i in 0..a.rows {
        let left = x.row(i);
        for (j, value) in a.row(i) {
            let right = y.row(j);
            for (column, &r) in right.iter().enumerate() {
                let scaled = value * r;
                for (target, &l) in out[column * width..(column + 1) * width].iter_mut().zip(left) {
                    *target += l * scaled;
                }
            }
        }
    }
    DMatrix::from_vec(width, height, out)
}

fn ldl_solve<T: Scalar>(ldl: &Ldl<T>, rhs: &DMatrix<T>) -> DMatrix<T> {
    let mut out = rhs.clone();
    ldl.solve_columns(&mut out);
    out
}

/// Elmore delay in picoseconds at every load of a group, net by net, with
/// every driver held and `load_cap` femtofarads at every load pin: the
/// loads' entries of d in N d = C 1_k with the drivers' rows and columns
/// removed, where 1_k is 1 on the nodes of the load's own net. A coupling
/// capacitor to a neighbouring net, whose nodes stay at 0, counts whole.
pub fn group_elmore(net: &Net, load_cap: f64, what: &str) -> Result<Vec<f64>, ReduceError> {
    mna::check_net(net)?;
    if !net.inductors.is_empty() {
        return Err(ReduceError::Net(format!("{what}: the group has inductors, and the delay is an RC figure")));
    }
    let nodes = net.nodes.len();
    let members = net.members();
    let conductance_scale = 1.0 / SIEMENS_PER_CONDUCTANCE_UNIT;
    let capacitance_scale = 1.0 / FARADS_PER_CAPACITANCE_UNIT;

    // number the nodes that the drivers leave free
    let mut free = vec![usize::MAX; nodes];
    let drivers: Vec<usize> = members.iter().map(|m| net.ports[m.ports.start].node).collect();
    let mut count = 0;
    for (i, slot) in free.iter_mut().enumerate() {
        if !drivers.contains(&i) {
            *slot = count;
            count += 1;
        }
    }

    // N of the free nodes, and C with the load at every load pin
    let mut triplets = Vec::with_capacity(4 * net.resistors.len());
    for r in &net.resistors {
        let g = conductance_scale / r.ohms;
        for (i, j, v) in [(r.a, r.a, g), (r.b, r.b, g), (r.a, r.b, -g), (r.b, r.a, -g)] {
            if free[i] != usize::MAX && free[j] != usize::MAX {
                triplets.push(Triplet::new(free[i], free[j], v));
            }
        }
    }
    let matrix = SparseColMat::try_new_from_triplets(count, count, &triplets).map_err(|error| ReduceError::Input(format!("{what}: {error:?}")))?;
    let lu = matrix.sp_lu().map_err(|error| ReduceError::Singular(format!("{what}: N is singular ({error})")))?;
    let mut grounded = vec![0.0; nodes];
    for (node, farads) in net.capacitors.iter().map(|c| (c.node, c.farads)).chain(net.couplings.iter().map(|c| (c.node, c.farads))) {
        grounded[node] += farads * capacitance_scale;
    }
    for member in &members {
        for port in &net.ports[member.ports.start + 1..member.ports.end] {
            grounded[port.node] += load_cap;
        }
    }

    // one right-hand side a net
    let mut rhs = DMatrix::zeros(count, members.len());
    for (k, member) in members.iter().enumerate() {
        for i in member.nodes.clone() {
            if free[i] != usize::MAX {
                rhs[(free[i], k)] += grounded[i];
            }
        }
        for bridge in &net.bridges {
            let farads = bridge.farads * capacitance_scale;
            for (own, other) in [(bridge.a, bridge.b), (bridge.b, bridge.a)] {
                if member.nodes.contains(&own) && !member.nodes.contains(&other) {
                    if free[own] != usize::MAX {
                        rhs[(free[own], k)] += farads;
                    }
                    if free[other] != usize::MAX {
                        rhs[(free[other], k)] -= farads;
                    }
                }
            }
        }
    }
    let delay = general_solve(&lu, &rhs);
    if delay.iter().any(|v| !v.is_finite()) {
        return Err(ReduceError::Singular(format!("{what}: N is singular")));
    }
    Ok(members
        .iter()
        .enumerate()
        .flat_map(|(k, m)| net.ports[m.ports.start + 1..m.ports.end].iter().map(move |p| (k, p.node)))
        .map(|(k, node)| delay[(free[node], k)])
        .collect())
}

fn general_solve<T: faer::traits::ComplexField + Copy + nalgebra::Scalar>(
    lu: &faer::sparse::linalg::solvers::Lu<usize, T>,
    rhs: &DMatrix<T>,
) -> DMatrix<T> {
    use faer::linalg::solvers::Solve;
    let mut x = faer::Mat::from_fn(rhs.nrows(), rhs.ncols(), |i, j| rhs[(i, j)]);
    lu.solve_in_place(x.as_mut());
    DMatrix::from_fn(rhs.nrows(), rhs.ncols(), |i, j| x[(i, j)])
}

/// Refuses a solve whose residual is above the limit, relative to the
/// right-hand side and the solution.
fn check_residual<T: nalgebra::ComplexField<RealField = f64> + Copy>(
    applied: &DMatrix<T>,
    rhs: &DMatrix<T>,
    x: &DMatrix<T>,
    what: &str,
) -> Result<(), ReduceError> {
    let largest = |m: &DMatrix<T>| m.iter().map(|v| v.modulus()).fold(0.0, f64::max);
    let residual = largest(&(applied - rhs));
    let scale = largest(rhs).max(largest(applied));
    if !(residual <= RESIDUAL_LIMIT * scale) || x.iter().any(|v| !v.modulus().is_finite()) {
        return Err(ReduceError::Singular(format!("{what} is singular: residual {residual:.3e} against {scale:.3e}")));
    }
    Ok(())
}
