// PRIMA block Arnoldi and congruence

use nalgebra::{DMatrix, DVector};

use super::mna::{System, factor};
use super::sparse::SparseSystem;
use super::{ReduceError, dense_limit};

/// A vector is dropped when orthogonalization leaves less than this fraction of its norm.
pub const DEFLATION_TOLERANCE: f64 = 1e-10;

/// The basis and the congruence of one PRIMA run, in the units of the system it was given.
#[derive(Debug, Clone, PartialEq)]
pub struct Projection {
    /// Orthonormal columns, one block after another.
    pub x: DMatrix<f64>,
    pub g: DMatrix<f64>,
    pub c: DMatrix<f64>,
    pub b: DMatrix<f64>,
    /// Vectors dropped as dependent, including those of a block that deflated completely.
    pub deflated: usize,
    /// Blocks that kept at least one vector.
    pub blocks: usize,
    /// Columns of x up to the end of each such block.
    pub block_ends: Vec<usize>,
}

impl Projection {
    pub fn model(&self) -> System {
        System { g: self.g.clone(), c: self.c.clone(), b: self.b.clone() }
    }

    /// The model of the first q blocks, which is the leading part of the
    /// congruence, because the basis of q blocks is the first columns of x.
    pub fn leading(&self, q: usize) -> System {
        let k = self.block_ends[q.min(self.blocks).max(1) - 1];
        System {
            g: self.g.view((0, 0), (k, k)).clone_owned(),
            c: self.c.view((0, 0), (k, k)).clone_owned(),
            b: self.b.rows(0, k).clone_owned(),
        }
    }
}

/// What PRIMA needs of a system: B, products with G and C, and solves with
/// G + sigma C for real sigma.
pub trait Operator {
    fn unknowns(&self) -> usize;
    fn input(&self) -> &DMatrix<f64>;
    fn g_times(&self, x: &DMatrix<f64>) -> DMatrix<f64>;
    fn c_times(&self, x: &DMatrix<f64>) -> DMatrix<f64>;
    fn solver(&self, sigma: f64, what: &str) -> Result<Solver<'_>, ReduceError>;

    fn g_congruence(&self, x: &DMatrix<f64>) -> DMatrix<f64> {
        x.transpose() * self.g_times(x)
    }

    /// X^T G X and X^T C X of all the columns of x, given those of its first
    /// `from` columns.
    fn project(&self, x: &DMatrix<f64>, _from: usize, _g: &DMatrix<f64>, _c: &DMatrix<f64>) -> (DMatrix<f64>, DMatrix<f64>) {
        (self.g_congruence(x), x.transpose() * self.c_times(x))
    }

    /// For each net, the column of its driver and the state with that net's
    /// nodes at 1 and no current. A net with no path to ground maps it onto
    /// the sum of its own columns of B, so it is the sum of its columns of G^-1 B.
    fn common_modes(&self) -> Vec<(usize, DVector<f64>)> {
        Vec::new()
    }
}

pub type Solver<'a> = Box<dyn Fn(&DMatrix<f64>) -> Result<DMatrix<f64>, ReduceError> + 'a>;

impl Operator for System {
    fn unknowns(&self) -> usize {
        self.g.nrows()
    }

    fn input(&self) -> &DMatrix<f64> {
        &self.b
    }

    fn g_times(&self, x: &DMatrix<f64>) -> DMatrix<f64> {
        &self.g * x
    }

    fn c_times(&self, x: &DMatrix<f64>) -> DMatrix<f64> {
        &self.c * x
    }

    fn solver(&self, sigma: f64, what: &str) -> Result<Solver<'_>, ReduceError> {
        dense_limit("PRIMA", self.unknowns())?;
        let matrix = if sigma == 0.0 { self.g.clone() } else { &self.g + &self.c * sigma };
        let lu = factor(&matrix, what)?;
        let what = what.to_string();
        Ok(Box::new(move |rhs| lu.solve(rhs).ok_or_else(|| ReduceError::Singular(format!("{what} is singular")))))
    }
}

impl Operator for SparseSystem {
    fn unknowns(&self) -> usize {
        SparseSystem::unknowns(self)
    }

    fn input(&self) -> &DMatrix<f64> {
        &self.b
    }

    fn g_times(&self, x: &DMatrix<f64>) -> DMatrix<f64> {
        SparseSystem::g_times(self, x)
    }

    fn c_times(&self, x: &DMatrix<f64>) -> DMatrix<f64> {
        self.c.times(x)
    }

    fn solver(&self, sigma: f64, what: &str) -> Result<Solver<'_>, ReduceError> {
        let factor = self.factor(sigma, what)?;
        Ok(Box::new(move |rhs| factor.solve(rhs)))
    }

    fn g_congruence(&self, x: &DMatrix<f64>) -> DMatrix<f64> {
        SparseSystem::g_congruence(self, x)
    }

    fn project(&self, x: &DMatrix<f64>, from: usize, g: &DMatrix<f64>, c: &DMatrix<f64>) -> (DMatrix<f64>, DMatrix<f64>) {
        SparseSystem::project(self, x, from, g, c)
    }

    fn common_modes(&self) -> Vec<(usize, DVector<f64>)> {
        SparseSystem::common_modes(self)
    }
}

/// PRIMA on a dense (G, C, B) with L = B and q blocks.
pub fn prima(system: &System, q: usize, s0: f64) -> Result<Projection, ReduceError> {
    check_shapes(system)?;
    krylov(system, q, s0)
}

/// PRIMA on (G, C, B) with L = B and q blocks, as in "PRIMA: passive
/// reduced-order interconnect macromodeling", section "The algorithm". The
/// first block is G^-1 B. With s0 other than 0 (in the units of the system),
/// the later blocks are (G + s0 C)^-1 (-C X_{k-1}), so the model keeps the DC
/// moment and gains accuracy near s0.
pub fn krylov(system: &dyn Operator, q: usize, s0: f64) -> Result<Projection, ReduceError> {
    if q == 0 {
        return Err(ReduceError::Order("PRIMA: q must be at least 1".to_string()));
    }
    let mut arnoldi = Arnoldi::start(system, s0)?;
    while arnoldi.blocks() < q && arnoldi.extend()? {}
    Ok(arnoldi.finish())
}

/// The block Arnoldi of PRIMA, one block at a time, with the congruence of
/// the blocks so far. The basis of q blocks is the same whether the
/// iteration stops there or goes on, so the order choice grows one basis.
pub struct Arnoldi<'a> {
    system: &'a dyn Operator,
    s0: f64,
    solve: Solver<'a>,
    shifted: Option<Solver<'a>>,
    basis: Vec<DVector<f64>>,
    block_start: usize,
    block_ends: Vec<usize>,
    deflated: usize,
    exhausted: bool,
    g: DMatrix<f64>,
    c: DMatrix<f64>,
}

impl<'a> Arnoldi<'a> {
    /// L1 and L2: one factorization of G and the first block.
    pub fn start(system: &'a dyn Operator, s0: f64) -> Result<Arnoldi<'a>, ReduceError> {
        if !s0.is_finite() {
            return Err(ReduceError::Input(format!("PRIMA: s0 = {s0} is not finite")));
        }
        let solve = system.solver(0.0, "G")?;
        let mut r = solve(system.input())?;

        // put each net's common mode in place of its driver's column
        // The net's columns of R sum to it, so the span is the same, and holding
        // it exactly keeps Y-hat(0) 1 = 0 on nets whose DC admittance is far below
        // their section conductances (a 1M-section ladder misses it by 1e-9 otherwise).
        for (column, common) in system.common_modes() {
            r.set_column(column, &common);
        }

        let mut basis: Vec<DVector<f64>> = Vec::new();
        let deflated = orthonormalize(&r, &mut basis);
        if basis.is_empty() {
            return Err(ReduceError::Input("PRIMA: G^-1 B has no nonzero column".to_string()));
        }
        let block_ends = vec![basis.len()];
        let empty = DMatrix::zeros(0, 0);
        Ok(Arnoldi {
            system,
            s0,
            solve,
            shifted: None,
            basis,
            block_start: 0,
            block_ends,
            deflated,
            exhausted: false,
            g: empty.clone(),
            c: empty,
        })
    }

    /// Blocks that kept at least one vector.
    pub fn blocks(&self) -> usize {
        self.block_ends.len()
    }

    pub fn deflated(&self) -> usize {
        self.deflated
    }

    pub fn columns(&self) -> usize {
        self.basis.len()
    }

    /// L4 to L6: adds the next block. Returns false, and adds nothing, once a
    /// block deflates completely.
    pub fn extend(&mut self) -> Result<bool, ReduceError> {
        if self.exhausted {
            return Ok(false);
        }

        // factor G + s0 C for the later blocks
        if self.s0 != 0.0 && self.shifted.is_none() {
            self.shifted = Some(self.system.solver(self.s0, "G + s0 C")?);
        }
        let later = self.shifted.as_ref().unwrap_or(&self.solve);

        // L4: next block of A
        let previous = DMatrix::from_columns(&self.basis[self.block_start..]);
        let v = later(&(-self.system.c_times(&previous)))?;

        // L5, L6: orthogonalize against all earlier vectors, drop dependent ones
        let before = self.basis.len();
        self.deflated += orthonormalize(&v, &mut self.basis);
        if self.basis.len() == before {
            self.exhausted = true;
            return Ok(false);
        }
        self.block_ends.push(self.basis.len());
        self.block_start = before;
        Ok(true)
    }

    /// L7 and L8: the model of the blocks so far, projecting only the new columns.
    pub fn model(&mut self) -> System {
        let x = DMatrix::from_columns(&self.basis);
        let from = self.g.nrows();
        if from < x.ncols() {
            let (g, c) = self.system.project(&x, from, &self.g, &self.c);
            self.g = g;
            self.c = c;
        }
        System { g: self.g.clone(), c: self.c.clone(), b: x.transpose() * self.system.input() }
    }

    pub fn finish(mut self) -> Projection {
        let model = self.model();
        let x = DMatrix::from_columns(&self.basis);
        let blocks = self.block_ends.len();
        Projection { x, g: model.g, c: model.c, b: model.b, deflated: self.deflated, blocks, block_ends: self.block_ends }
    }
}

/// Gram-Schmidt of each column against every vector of the basis, run twice:
/// against the earlier basis a block at a time (classical, as two matrix
/// products), then within the block column by column (modified), including
/// the vectors that earlier columns added. A column whose norm falls below
/// 1e-10 of its norm before projection is dropped. Returns the number dropped.
pub fn orthonormalize(block: &DMatrix<f64>, basis: &mut Vec<DVector<f64>>) -> usize {
    let norms: Vec<f64> = block.column_iter().map(|column| column.norm()).collect();
    let mut projected = block.clone();

    // against the earlier basis, twice
    // The products go through gemm, because nalgebra's tr_mul takes one dot
    // product an entry and was the slowest step of a 16-port reduction.
    if !basis.is_empty() {
        let earlier = DMatrix::from_columns(basis);
        let transposed = earlier.transpose();
        for _ in 0..2 {
            let weights = &transposed * &projected;
            projected.gemm(-1.0, &earlier, &weights, 1.0);
        }
    }

    // within the block, twice
    let start = basis.len();
    let mut dropped = 0;
    for (column, &first) in projected.column_iter().zip(&norms) {
        if !(first > 0.0) {
            dropped += 1;
            continue;
        }
        let mut v = column.clone_owned();
        for _ in 0..2 {
            for x in &basis[start..] {
                let h = x.dot(&v);
                v.axpy(-h, x, 1.0);
            }
        }
        let norm = v.norm();
        if norm < DEFLATION_TOLERANCE * first {
            dropped += 1;
        } else {
            basis.push(v / norm);
        }
    }
    dropped
}

fn check_shapes(system: &System) -> Result<(), ReduceError> {
    let n = system.unknowns();
    dense_limit("PRIMA", n)?;
    if !system.g.is_square() || system.c.shape() != (n, n) || system.b.nrows() != n || system.b.ncols() == 0 {
        return Err(ReduceError::Input(format!(
            "PRIMA: G is {:?}, C is {:?} and B is {:?}, they must be n by n, n by n and n by p",
            system.g.shape(),
            system.c.shape(),
            system.b.shape()
        )));
    }
    if system.c.iter().chain(system.b.iter()).any(|v| !v.is_finite()) {
        return Err(ReduceError::Input("PRIMA: C or B holds a value that is not finite".to_string()));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn deflation_limit_sits_at_1e_10() {
        println!("orthogonalize e1 + 1.1e-10 e2 and e1 + 0.9e-10 e2 against e1");
        let mut basis = vec![DVector::from_row_slice(&[1.0, 0.0, 0.0])];
        let kept = DMatrix::from_column_slice(3, 1, &[1.0, 1.1e-10, 0.0]);
        assert_eq!(orthonormalize(&kept, &mut basis), 0);
        assert_eq!(basis.len(), 2);
        assert!((basis[1][1] - 1.0).abs() < 1e-12);

        let mut basis = vec![DVector::from_row_slice(&[1.0, 0.0, 0.0])];
        let dropped = DMatrix::from_column_slice(3, 1, &[1.0, 0.9e-10, 0.0]);
        assert_eq!(orthonormalize(&dropped, &mut basis), 1);
        assert_eq!(basis.len(), 1);
    }

    #[test]
    fn deflation_within_one_block() {
        println!("a block whose second column repeats the first, and a zero column");
        let mut basis = Vec::new();
        let block = DMatrix::from_column_slice(3, 3, &[1.0, 2.0, 2.0, 2.0, 4.0, 4.0, 0.0, 0.0, 0.0]);
        assert_eq!(orthonormalize(&block, &mut basis), 2);
        assert_eq!(basis.len(), 1);
        assert!((basis[0].norm() - 1.0).abs() < 1e-15);
    }

    #[test]
    fn refuses_bad_shapes_and_q_0() {
        println!("PRIMA on mismatched shapes, q = 0, a NaN s0 and a singular G");
        let good =
            System { g: DMatrix::identity(2, 2), c: DMatrix::identity(2, 2), b: DMatrix::from_element(2, 1, 1.0) };
        assert!(prima(&good, 1, 0.0).is_ok());
        assert!(prima(&good, 0, 0.0).is_err());
        assert!(prima(&good, 1, f64::NAN).is_err());
        let bad = System { c: DMatrix::identity(3, 3), ..good.clone() };
        assert!(prima(&bad, 1, 0.0).unwrap_err().to_string().contains("must be n by n"));
        let singular = System { g: DMatrix::from_element(2, 2, 1.0), ..good.clone() };
        assert!(prima(&singular, 1, 0.0).unwrap_err().to_string().contains("singular"));
        let zero = System { b: DMatrix::zeros(2, 1), ..good };
        assert!(prima(&zero, 1, 0.0).unwrap_err().to_string().contains("no nonzero column"));
    }
}
