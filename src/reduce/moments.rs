// Moments, transfer function, poles and Elmore delay

use nalgebra::{Complex, DMatrix};

use super::mna::{self, factor};
use super::prima::Operator;
use super::sparse::SparseSystem;
use super::{ReduceError, dense_limit};
use crate::net::Net;

/// Eigenvalues of G^-1 C below this fraction of the largest count as zero (poles at infinity).
pub const ZERO_EIGENVALUE: f64 = 1e-12;

/// Block moments M_k = B^T (-G^-1 C)^k G^-1 B for k = 0 .. count - 1.
pub fn block_moments(g: &DMatrix<f64>, c: &DMatrix<f64>, b: &DMatrix<f64>, count: usize) -> Result<Vec<DMatrix<f64>>, ReduceError> {
    check_shapes(g, c, b)?;
    let lu = factor(g, "G")?;
    let mut x = lu.solve(b).ok_or_else(|| ReduceError::Singular("G is singular".to_string()))?;
    let bt = b.transpose();
    let mut out = Vec::with_capacity(count);
    for k in 0..count {
        out.push(&bt * &x);
        if k + 1 < count {
            x = lu.solve(&(-(c * &x))).ok_or_else(|| ReduceError::Singular("G is singular".to_string()))?;
        }
    }
    Ok(out)
}

/// Block moments of any system that PRIMA takes, one factorization of G.
pub fn operator_moments(system: &dyn Operator, count: usize) -> Result<Vec<DMatrix<f64>>, ReduceError> {
    let solve = system.solver(0.0, "G")?;
    let b = system.input();
    let bt = b.transpose();
    let mut x = solve(b)?;
    let mut out = Vec::with_capacity(count);
    for k in 0..count {
        out.push(&bt * &x);
        if k + 1 < count {
            x = solve(&(-system.c_times(&x)))?;
        }
    }
    Ok(out)
}

/// Block moments of a net's admittance Y(s) in SI units (siemens times
/// seconds to the k), computed in kilo-ohms, femtofarads and picoseconds.
pub fn net_moments(net: &Net, count: usize) -> Result<Vec<DMatrix<f64>>, ReduceError> {
    system_moments(&SparseSystem::from_net(net)?, count)
}

/// Block moments of a net's admittance form from about half the solves:
/// M_0 = B^T X_0 and M_(i+j+1) = X_i^T J C X_j, with X_k = (-G^-1 C)^k G^-1 B
/// and J the identity with the inductor and port rows negated. The pairing
/// holds because G^T = J G J, J C J = C and J B = -B.
pub fn paired_moments(system: &SparseSystem, nodes: usize, count: usize) -> Result<Vec<DMatrix<f64>>, ReduceError> {
    let solve = system.solver(0.0, "G")?;
    let b = system.input();
    let needed = count.saturating_sub(1) / 2 + 1;

    // X_0 .. X_h, and J C X_k of each
    let mut xs = vec![solve(b)?];
    while xs.len() < needed {
        let next = solve(&(-system.c_times(xs.last().expect("a block"))))?;
        xs.push(next);
    }
    let flipped: Vec<DMatrix<f64>> = xs
        .iter()
        .map(|x| {
            let mut y = system.c_times(x);
            let rest = y.nrows() - nodes;
            y.rows_mut(nodes, rest).neg_mut();
            y
        })
        .collect();

    // pair them
    let mut out = Vec::with_capacity(count);
    for m in 0..count {
        if m == 0 {
            out.push(b.transpose() * &xs[0]);
        } else {
            let i = (m - 1) / 2;
            out.push(xs[i].transpose() * &flipped[m - 1 - i]);
        }
    }
    Ok(out)
}

/// Block moments of a net's sparse system in SI units.
pub fn system_moments(system: &SparseSystem, count: usize) -> Result<Vec<DMatrix<f64>>, ReduceError> {
    let moments = match system.nodes() {
        Some(nodes) => paired_moments(system, nodes, count)?,
        None => operator_moments(system, count)?,
    };
    Ok(moments.into_iter().enumerate().map(|(k, m)| m * (mna::SIEMENS_PER_CONDUCTANCE_UNIT * mna::SECONDS_PER_TIME_UNIT.powi(k as i32))).collect())
}

/// H(s) = B^T (G + s C)^-1 B.
pub fn transfer(g: &DMatrix<f64>, c: &DMatrix<f64>, b: &DMatrix<f64>, s: Complex<f64>) -> Result<DMatrix<Complex<f64>>, ReduceError> {
    check_shapes(g, c, b)?;
    if !(s.re.is_finite() && s.im.is_finite()) {
        return Err(ReduceError::Input(format!("transfer function at s = {s}, which is not finite")));
    }
    let a = g.map(|v| Complex::new(v, 0.0)) + c.map(|v| Complex::new(v, 0.0)) * s;
    let bc = b.map(|v| Complex::new(v, 0.0));
    let lu = a.lu();

    // refuse a singular G + s C by its pivots
    let pivots: Vec<f64> = lu.lu_internal().diagonal().iter().map(|p| p.norm()).collect();
    let largest = pivots.iter().copied().fold(0.0, f64::max);
    let smallest = pivots.iter().copied().fold(f64::INFINITY, f64::min);
    if !(smallest > mna::PIVOT_LIMIT * largest) {
        return Err(ReduceError::Singular(format!("G + s C is singular at s = {s}")));
    }
    let x = lu.solve(&bc).ok_or_else(|| ReduceError::Singular(format!("G + s C is singular at s = {s}")))?;
    Ok(bc.transpose() * x)
}

/// Finite poles of (G + s C)^-1: s = -1/mu for the eigenvalues mu of
/// G^-1 C that are not zero, slowest first (largest real part, then
/// imaginary part). The eigenvalues come from a real Schur form, so this is
/// meant for small orders.
pub fn poles(g: &DMatrix<f64>, c: &DMatrix<f64>) -> Result<Vec<Complex<f64>>, ReduceError> {
    if c.shape() != g.shape() {
        return Err(ReduceError::Input(format!("poles: G is {:?} and C is {:?}", g.shape(), c.shape())));
    }
    dense_limit("poles", g.nrows())?;
    let lu = factor(g, "G")?;
    let m = lu.solve(c).ok_or_else(|| ReduceError::Singular("G is singular".to_string()))?;
    let schur = m
        .try_schur(f64::EPSILON, 10_000)
        .ok_or_else(|| ReduceError::Singular("poles: the Schur iteration of G^-1 C did not converge".to_string()))?;
    let mu = schur.complex_eigenvalues();
    let largest = mu.iter().map(|v| v.norm()).fold(0.0, f64::max);
    let mut out: Vec<Complex<f64>> = mu.iter().filter(|v| v.norm() > ZERO_EIGENVALUE * largest).map(|v| -v.inv()).collect();
    out.sort_by(|a, b| b.re.total_cmp(&a.re).then(a.im.total_cmp(&b.im)));
    Ok(out)
}

/// Elmore delay in seconds at every load, in the net's port order: minus the
/// first moment of the voltage transfer from the driver to the load, with
/// the other ports open and load_cap_f at every load pin. With the driver
/// node held, the first moments m1 of the other node voltages solve
/// N_ii m1 = -(Q 1)_i, so the delay is exact for trees and meshes alike.
pub fn elmore(net: &Net, load_cap_f: f64) -> Result<Vec<f64>, ReduceError> {
    Ok(elmore_loads(net, &[load_cap_f])?.remove(0))
}

/// Elmore delays in seconds for each of several load capacitances, from one
/// sparse system and one factorization of the net.
pub fn elmore_loads(net: &Net, load_caps_f: &[f64]) -> Result<Vec<Vec<f64>>, ReduceError> {
    mna::check_net(net)?;
    if let Some(load_cap_f) = load_caps_f.iter().find(|c| !(c.is_finite() && **c >= 0.0)) {
        return Err(ReduceError::Input(format!(
            "Elmore delay of net {}: load capacitance {load_cap_f} F, it must be finite and not negative",
            net.name
        )));
    }
    if !net.inductors.is_empty() {
        return Err(ReduceError::Net(format!("Elmore delay of net {}: the net has inductors, and the delay is an RC figure", net.name)));
    }
    let what = format!("Elmore delay of net {}", net.name);
    if net.is_group() {
        return load_caps_f
            .iter()
            .map(|&load_cap_f| {
                let delays = super::sparse::group_elmore(net, load_cap_f / mna::FARADS_PER_CAPACITANCE_UNIT, &what)?;
                Ok(delays.into_iter().map(|d| d * mna::SECONDS_PER_TIME_UNIT).collect())
            })
            .collect();
    }
    let system = SparseSystem::from_net(net)?;
    load_caps_f
        .iter()
        .map(|&load_cap_f| {
            let delays = system.elmore(load_cap_f / mna::FARADS_PER_CAPACITANCE_UNIT, &what)?;
            Ok(delays.into_iter().map(|d| d * mna::SECONDS_PER_TIME_UNIT).collect())
        })
        .collect()
}

fn check_shapes(g: &DMatrix<f64>, c: &DMatrix<f64>, b: &DMatrix<f64>) -> Result<(), ReduceError> {
    let n = g.nrows();
    if !g.is_square() || c.shape() != (n, n) || b.nrows() != n || n == 0 {
        return Err(ReduceError::Input(format!(
            "G is {:?}, C is {:?} and B is {:?}, they must be n by n, n by n and n by p",
            g.shape(),
            c.shape(),
            b.shape()
        )));
    }
    if g.iter().chain(c.iter()).chain(b.iter()).any(|v| !v.is_finite()) {
        return Err(ReduceError::Input("G, C or B holds a value that is not finite".to_string()));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use nalgebra::DVector;

    #[test]
    fn poles_come_slowest_first_in_either_order() {
        println!("poles of diag(1, 4) and diag(4, 1) against C = I");
        for d in [[1.0, 4.0], [4.0, 1.0]] {
            let g = DMatrix::from_diagonal(&DVector::from_row_slice(&d));
            let p = poles(&g, &DMatrix::identity(2, 2)).unwrap();
            assert_eq!(p.len(), 2);
            assert!((p[0].re + 1.0).abs() < 1e-12 && (p[1].re + 4.0).abs() < 1e-12, "{p:?}");
        }
    }

    #[test]
    fn zero_eigenvalues_are_poles_at_infinity() {
        println!("a state with no capacitance gives no finite pole");
        let g = DMatrix::identity(2, 2);
        let c = DMatrix::from_diagonal(&DVector::from_row_slice(&[2.0, 0.0]));
        let p = poles(&g, &c).unwrap();
        assert_eq!(p.len(), 1);
        assert!((p[0].re + 0.5).abs() < 1e-12);
    }

    #[test]
    fn transfer_refuses_a_pole() {
        println!("H(s) at the pole s = -1 of 1/(1 + s)");
        let one = DMatrix::identity(1, 1);
        assert!(transfer(&one, &one, &one, Complex::new(-1.0, 0.0)).is_err());
        let h = transfer(&one, &one, &one, Complex::new(0.0, 1.0)).unwrap();
        assert!((h[(0, 0)] - Complex::new(0.5, -0.5)).norm() < 1e-15);
        assert!(transfer(&one, &one, &one, Complex::new(f64::NAN, 0.0)).is_err());
    }
}
