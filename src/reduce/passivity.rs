// Passivity check of a reduced model

use std::f64::consts::PI;
use std::fmt;

use nalgebra::{Complex, DMatrix};

use super::moments::transfer;
use crate::seeded::SplitMix64;

pub const G_LIMIT: f64 = 1e-9;
pub const C_SYMMETRY_LIMIT: f64 = 1e-12;
pub const C_LIMIT: f64 = 1e-12;
pub const H_LIMIT: f64 = 1e-9;
pub const DC_LIMIT: f64 = 1e-9;
pub const POINTS: usize = 64;

/// Time scale of a model whose G-hat or C-hat is zero.
pub const DEFAULT_TAU_S: f64 = 1e-12;

const SEED: u64 = 0x6f64_7269_6e00_0001;

#[derive(Debug, Clone, PartialEq)]
pub struct PassivityReport {
    /// Smallest eigenvalue of (G-hat + G-hat^T)/2 over its largest magnitude.
    pub g_margin: f64,
    /// max |C-hat - C-hat^T| over max |C-hat|.
    pub c_asymmetry: f64,
    /// Smallest eigenvalue of (C-hat + C-hat^T)/2 over its largest magnitude.
    pub c_margin: f64,
    /// Smallest eigenvalue of the Hermitian part of H-hat(s) over max |H-hat_ij(s)|, worst point.
    pub h_margin: f64,
    pub worst_point: Complex<f64>,
    /// Time scale of the sample points, ||C-hat||_F / ||G-hat||_F in seconds.
    pub tau: f64,
    pub points: usize,
    /// Net only: max |Y-hat(0) 1| over max |Y-hat(0)_ij|.
    pub dc_common_mode: Option<f64>,
    /// Net only: the largest |gain - 1| from the driver to a load, with the other ports open.
    pub dc_gain_error: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PassivityError {
    pub failures: Vec<String>,
}

impl fmt::Display for PassivityError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.failures.join("; "))
    }
}

impl std::error::Error for PassivityError {}

/// Checks a model (G-hat, C-hat, B-hat) with L-hat = B-hat, in SI units.
///
/// The conditions are those of Theorem 5 of "PRIMA: passive reduced-order
/// interconnect macromodeling", section "Correctness", with relative bounds:
/// (G-hat + G-hat^T)/2 positive semidefinite to 1e-9, C-hat symmetric and
/// positive semidefinite to 1e-12, and the Hermitian part of H-hat(s)
/// positive semidefinite to 1e-9 of max |H-hat_ij(s)| at 64 points of the open
/// right half-plane. The model stores one B, so L-hat = B-hat holds by
/// construction, and only its shape and values are checked. The points have
/// |s| log-uniform from 1e-4 / tau to 100 / tau and an angle uniform in
/// (-90, 90) degrees, with tau = ||C-hat||_F / ||G-hat||_F, drawn from a
/// splitmix64 generator with a fixed seed. For a net, whose first port
/// drives, Y-hat(0) times the all-ones vector must be zero to 1e-9 of
/// max |Y-hat(0)_ij| and the DC voltage gain from the driver to every load,
/// with the other ports open, must be 1 to 1e-9.
pub fn check(
    g: &DMatrix<f64>,
    c: &DMatrix<f64>,
    b: &DMatrix<f64>,
    is_net: bool,
) -> Result<PassivityReport, PassivityError> {
    let one = [0..b.ncols()];
    check_nets(g, c, b, if is_net { &one } else { &[] })
}

/// The check of a model of several nets, given the ports of each, driver
/// first. Each net's DC conditions hold on their own: Y-hat(0) times the
/// net's all-ones vector is zero, and with every driver held and the loads
/// open the DC gain from the net's driver is 1 to its own loads and 0 to
/// every other load. With no nets the DC conditions are not checked.
pub fn check_nets(
    g: &DMatrix<f64>,
    c: &DMatrix<f64>,
    b: &DMatrix<f64>,
    nets: &[std::ops::Range<usize>],
) -> Result<PassivityReport, PassivityError> {
    let k = g.nrows();
    let shapes_ok = k > 0 && g.is_square() && c.shape() == (k, k) && b.nrows() == k && b.ncols() > 0;
    if !shapes_ok {
        return Err(PassivityError {
            failures: vec![format!(
                "shapes: G-hat is {:?}, C-hat is {:?} and B-hat is {:?}, they must be k by k, k by k and k by p",
                g.shape(),
                c.shape(),
                b.shape()
            )],
        });
    }
    if g.iter().chain(c.iter()).chain(b.iter()).any(|v| !v.is_finite()) {
        return Err(PassivityError {
            failures: vec!["values: G-hat, C-hat or B-hat holds a value that is not finite".to_string()],
        });
    }
    let mut failures = Vec::new();

    // symmetric part of G-hat
    let g_margin = symmetric_margin(g);
    if g_margin < -G_LIMIT {
        failures.push(format!(
            "(G-hat + G-hat^T)/2 is not positive semidefinite: smallest eigenvalue is {g_margin:.3e} of the largest magnitude, limit -{G_LIMIT:e}"
        ));
    }

    // symmetry and definiteness of C-hat
    let c_scale = c.amax();
    let c_asymmetry = if c_scale > 0.0 { (c - c.transpose()).amax() / c_scale } else { 0.0 };
    if c_asymmetry > C_SYMMETRY_LIMIT {
        failures.push(format!(
            "C-hat is not symmetric: max |C-hat - C-hat^T| is {c_asymmetry:.3e} of max |C-hat|, limit {C_SYMMETRY_LIMIT:e}"
        ));
    }
    let c_margin = symmetric_margin(c);
    if c_margin < -C_LIMIT {
        failures.push(format!(
            "C-hat is not positive semidefinite: smallest eigenvalue is {c_margin:.3e} of the largest magnitude, limit -{C_LIMIT:e}"
        ));
    }

    // Hermitian part of H-hat at the sample points
    let g_norm = g.norm();
    let c_norm = c.norm();
    let tau = if g_norm > 0.0 && c_norm > 0.0 { c_norm / g_norm } else { DEFAULT_TAU_S };
    let mut h_margin = f64::INFINITY;
    let mut worst_point = Complex::new(0.0, 0.0);
    let mut singular_points = 0;
    for s in sample_points(tau) {
        match transfer(g, c, b, s) {
            Ok(h) => {
                let margin = hermitian_margin(&h);
                if margin < h_margin {
                    h_margin = margin;
                    worst_point = s;
                }
            }
            Err(_) => singular_points += 1,
        }
    }
    if singular_points > 0 {
        failures.push(format!(
            "G-hat + s C-hat is singular at {singular_points} of the {POINTS} right-half-plane points, so H-hat has a pole there"
        ));
    }
    if h_margin < -H_LIMIT {
        failures.push(format!(
            "the Hermitian part of H-hat(s) is not positive semidefinite at s = {:.3e}{:+.3e}j rad/s: smallest eigenvalue is {h_margin:.3e} of max |H-hat_ij|, limit -{H_LIMIT:e}",
            worst_point.re, worst_point.im
        ));
    }

    // DC behaviour of a net
    let (dc_common_mode, dc_gain_error) = if !nets.is_empty() {
        match dc_checks(g, b, nets) {
            Ok(dc) => {
                if !(dc.common <= DC_LIMIT) {
                    let ones = if nets.len() == 1 {
                        "the all-ones vector".to_string()
                    } else {
                        format!("the all-ones vector of the net of driver port {}", nets[dc.common_net].start)
                    };
                    failures.push(format!(
                        "Y-hat(0) times {ones} is not zero: {:.3e} of max |Y-hat(0)_ij|, limit {DC_LIMIT:e}",
                        dc.common
                    ));
                }
                if !(dc.gain <= DC_LIMIT) {
                    if nets.len() == 1 {
                        failures.push(format!(
                            "the DC gain from the driver to load port {} is off 1 by {:.3e}, limit {DC_LIMIT:e}",
                            dc.gain_load, dc.gain
                        ));
                    } else {
                        failures.push(format!(
                            "the DC gain from driver port {} to load port {} is off {} by {:.3e}, limit {DC_LIMIT:e}",
                            dc.gain_driver, dc.gain_load, dc.gain_expected, dc.gain
                        ));
                    }
                }
                (Some(dc.common), Some(dc.gain))
            }
            Err(message) => {
                failures.push(message);
                (None, None)
            }
        }
    } else {
        (None, None)
    };

    if !failures.is_empty() {
        return Err(PassivityError { failures });
    }
    Ok(PassivityReport {
        g_margin,
        c_asymmetry,
        c_margin,
        h_margin,
        worst_point,
        tau,
        points: POINTS,
        dc_common_mode,
        dc_gain_error,
    })
}

/// Smallest eigenvalue of the symmetric part over the largest eigenvalue magnitude, 0 for a zero matrix.
pub fn symmetric_margin(m: &DMatrix<f64>) -> f64 {
    let symmetric = (m + m.transpose()) * 0.5;
    let values = symmetric.symmetric_eigenvalues();
    let largest = values.amax();
    if largest > 0.0 { values.min() / largest } else { 0.0 }
}

/// Smallest eigenvalue of (H + H^H)/2 over max |H_ij|, 0 for a zero matrix.
pub fn hermitian_margin(h: &DMatrix<Complex<f64>>) -> f64 {
    let p = h.nrows();
    let hermitian = (h + h.adjoint()) * Complex::new(0.5, 0.0);

    // embed as the real symmetric [[A, -B], [B, A]], whose eigenvalues are those of A + jB, twice
    let mut real = DMatrix::zeros(2 * p, 2 * p);
    for i in 0..p {
        for j in 0..p {
            let v = hermitian[(i, j)];
            real[(i, j)] = v.re;
            real[(i + p, j + p)] = v.re;
            real[(i, j + p)] = -v.im;
            real[(i + p, j)] = v.im;
        }
    }
    let smallest = real.symmetric_eigenvalues().min();
    let scale = h.iter().map(|v| v.norm()).fold(0.0, f64::max);
    if scale > 0.0 { smallest / scale } else { 0.0 }
}

/// The fixed sample points of the right half-plane for a time scale tau in seconds.
pub fn sample_points(tau: f64) -> Vec<Complex<f64>> {
    let mut generator = SplitMix64::new(SEED);
    (0..POINTS)
        .map(|_| {
            let magnitude = 10f64.powf(-4.0 + 6.0 * generator.open_unit()) / tau;
            let angle = PI * (generator.open_unit() - 0.5);
            Complex::from_polar(magnitude, angle)
        })
        .collect()
}

/// Returns max |Y(0) 1| relative, the worst |gain - 1| and the port of that gain.
/// The worst DC conditions of a model of one or more nets.
struct Dc {
    common: f64,
    common_net: usize,
    gain: f64,
    gain_driver: usize,
    gain_load: usize,
    gain_expected: f64,
}

fn dc_checks(g: &DMatrix<f64>, b: &DMatrix<f64>, nets: &[std::ops::Range<usize>]) -> Result<Dc, String> {
    let p = b.ncols();
    if let Some(net) = nets.iter().find(|r| r.len() < 2 || r.end > p) {
        return Err(format!("DC gain: a net model needs a driver and a load, and ports {} to {} of {p} are not that", net.start, net.end));
    }
    let zero = DMatrix::zeros(g.nrows(), g.ncols());
    let y = transfer(g, &zero, b, Complex::new(0.0, 0.0))
        .map_err(|_| "G-hat is singular, so Y-hat(0) and the DC gain do not exist".to_string())?
        .map(|v| v.re);

    // common mode of each net
    let scale = y.amax();
    let mut dc = Dc { common: 0.0, common_net: 0, gain: 0.0, gain_driver: 0, gain_load: 0, gain_expected: 1.0 };
    for (k, net) in nets.iter().enumerate() {
        let rows = y.columns(net.start, net.len()).column_sum();
        let common = if scale > 0.0 { rows.amax() / scale } else { f64::INFINITY };
        if !(common <= dc.common) {
            dc.common = common;
            dc.common_net = k;
        }
    }

    // loads open, every driver held and one at 1 V: Y_ll u_l = -Y_l0
    let drivers: Vec<usize> = nets.iter().map(|r| r.start).collect();
    let loads: Vec<usize> = (0..p).filter(|i| !drivers.contains(i)).collect();
    let y_ll = y.select_rows(&loads).select_columns(&loads);
    let lu = y_ll.clone().lu();
    let pivots = lu.lu_internal().diagonal().abs();
    if !(pivots.min() > super::mna::PIVOT_LIMIT * pivots.max()) {
        return Err("DC gain: the load block of Y-hat(0) is singular, so a load has no DC path to the driver".to_string());
    }
    for net in nets {
        let y_l0 = y.select_rows(&loads).column(net.start).clone_owned();
        let gains = lu.solve(&(-y_l0)).ok_or_else(|| "DC gain: the load block of Y-hat(0) is singular".to_string())?;
        for (&load, u) in loads.iter().zip(gains.iter()) {
            let expected = if net.contains(&load) { 1.0 } else { 0.0 };
            let error = (u - expected).abs();
            if !(error <= dc.gain) {
                dc = Dc { gain: error, gain_driver: net.start, gain_load: load, gain_expected: expected, ..dc };
            }
        }
    }
    Ok(dc)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::net::{Capacitor, Net, Port, Resistor, Role};
    use crate::reduce::{mna, prima};
    use nalgebra::DVector;

    fn diagonal(values: &[f64]) -> DMatrix<f64> {
        DMatrix::from_diagonal(&DVector::from_row_slice(values))
    }

    fn unit(k: usize, i: usize) -> DMatrix<f64> {
        let mut b = DMatrix::zeros(k, 1);
        b[(i, 0)] = 1.0;
        b
    }

    /// Two ports joined by 1 S, with leaks to ground at the driver and the load.
    fn two_port(driver_leak: f64, load_leak: f64) -> (DMatrix<f64>, DMatrix<f64>, DMatrix<f64>) {
        let g = DMatrix::from_row_slice(
            4,
            4,
            &[
                1.0 + driver_leak,
                -1.0,
                -1.0,
                0.0, //
                -1.0,
                1.0 + load_leak,
                0.0,
                -1.0, //
                1.0,
                0.0,
                0.0,
                0.0, //
                0.0,
                1.0,
                0.0,
                0.0,
            ],
        );
        let c = diagonal(&[1.0, 2.0, 0.0, 0.0]);
        let b = DMatrix::from_row_slice(4, 2, &[0.0, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 1.0]);
        (g, c, b)
    }

    /// Driver at node 0, loads at nodes 1 and 2, each joined to the driver by 1 S.
    fn three_port(leak_1: f64, leak_2: f64) -> (DMatrix<f64>, DMatrix<f64>, DMatrix<f64>) {
        let mut g = DMatrix::zeros(6, 6);
        for (a, b) in [(0, 1), (0, 2)] {
            g[(a, a)] += 1.0;
            g[(b, b)] += 1.0;
            g[(a, b)] -= 1.0;
            g[(b, a)] -= 1.0;
        }
        g[(1, 1)] += leak_1;
        g[(2, 2)] += leak_2;
        for k in 0..3 {
            g[(k, 3 + k)] = -1.0;
            g[(3 + k, k)] = 1.0;
        }
        let c = diagonal(&[1.0, 1.0, 1.0, 0.0, 0.0, 0.0]);
        let mut b = DMatrix::zeros(6, 3);
        for k in 0..3 {
            b[(3 + k, k)] = 1.0;
        }
        (g, c, b)
    }

    fn failures(result: Result<PassivityReport, PassivityError>) -> Vec<String> {
        match result {
            Ok(_) => Vec::new(),
            Err(error) => error.failures,
        }
    }

    #[test]
    fn g_limit_sits_at_minus_1e_9() {
        println!("G-hat with eigenvalues 1 and -0.9e-9, then -1.1e-9, in both orders");
        for x in [0.9e-9, 1.1e-9] {
            for (g, b) in [(diagonal(&[1.0, -x]), unit(2, 0)), (diagonal(&[-x, 1.0]), unit(2, 1))] {
                let found = failures(check(&g, &DMatrix::identity(2, 2), &b, false));
                if x < G_LIMIT {
                    assert!(found.is_empty(), "{found:?}");
                } else {
                    assert_eq!(found.len(), 1, "{found:?}");
                    assert!(found[0].contains("G-hat + G-hat^T") && found[0].contains("-1.100e-9"), "{found:?}");
                }
            }
        }
    }

    #[test]
    fn c_symmetry_limit_sits_at_1e_12() {
        println!("C-hat off symmetric by 0.9e-12 and 1.1e-12, above and below the diagonal");
        for x in [0.9e-12, 1.1e-12] {
            for (i, j) in [(0, 1), (1, 0)] {
                let mut c = DMatrix::identity(2, 2);
                c[(i, j)] = x;
                let found = failures(check(&DMatrix::identity(2, 2), &c, &unit(2, 0), false));
                assert_eq!(found.is_empty(), x < C_SYMMETRY_LIMIT, "{found:?}");
                if !found.is_empty() {
                    assert!(found[0].contains("C-hat is not symmetric"), "{found:?}");
                }
            }
        }
    }

    #[test]
    fn c_definiteness_limit_sits_at_minus_1e_12() {
        println!("C-hat with eigenvalues 1 and -0.9e-12, then -1.1e-12, in both orders");
        for x in [0.9e-12, 1.1e-12] {
            for (c, b) in [(diagonal(&[1.0, -x]), unit(2, 0)), (diagonal(&[-x, 1.0]), unit(2, 1))] {
                let found = failures(check(&DMatrix::identity(2, 2), &c, &b, false));
                assert_eq!(found.is_empty(), x < C_LIMIT, "{found:?}");
                if !found.is_empty() {
                    assert!(found[0].contains("C-hat is not positive semidefinite"), "{found:?}");
                }
            }
        }
    }

    #[test]
    fn hermitian_limit_sits_at_minus_1e_9() {
        println!("Hermitian parts with smallest eigenvalue -0.9e-9 and -1.1e-9, in both orders");
        let complex =
            |values: &[f64]| DMatrix::from_diagonal(&DVector::from_row_slice(values)).map(|v| Complex::new(v, 0.0));
        for x in [0.9e-9, 1.1e-9] {
            for h in [complex(&[1.0, -x]), complex(&[-x, 1.0])] {
                let margin = hermitian_margin(&h);
                assert!((margin + x).abs() < 1e-20, "{margin}");
                assert_eq!(margin >= -H_LIMIT, x < H_LIMIT);
            }
        }

        // a skew part leaves the Hermitian part alone
        let h = DMatrix::from_row_slice(
            2,
            2,
            &[Complex::new(2.0, 1.0), Complex::new(0.0, 3.0), Complex::new(0.0, 3.0), Complex::new(1.0, -1.0)],
        );
        let expected = 1.0 / h.iter().map(|v| v.norm()).fold(0.0, f64::max);
        assert!((hermitian_margin(&h) - expected).abs() < 1e-12);
    }

    #[test]
    fn an_active_model_fails_at_the_sample_points() {
        println!("H(s) = 1/(s - 1), a pole in the right half-plane");
        let one = DMatrix::identity(1, 1);
        let found = failures(check(&(-&one), &one, &one, false));
        assert!(found.iter().any(|f| f.contains("Hermitian part of H-hat")), "{found:?}");
        assert!(found.iter().any(|f| f.contains("G-hat + G-hat^T")), "{found:?}");
    }

    #[test]
    fn common_mode_limit_sits_at_1e_9() {
        println!("two-port with a leak of 0.9e-9 of the wire conductance at either port, then 1.1e-9 at the driver");
        for (driver_leak, load_leak) in [(0.9e-9, 0.0), (0.0, 0.9e-9)] {
            let (g, c, b) = two_port(driver_leak, load_leak);
            let report = check(&g, &c, &b, true).unwrap();
            let common = report.dc_common_mode.unwrap();
            assert!((common - 0.9e-9).abs() < 1e-15, "{common:e}");
        }
        let (g, c, b) = two_port(1.1e-9, 0.0);
        let found = failures(check(&g, &c, &b, true));
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].contains("all-ones") && found[0].contains("1.100e-9"), "{found:?}");
    }

    #[test]
    fn dc_gain_limit_sits_at_1e_9() {
        println!("two-port with a load leak that puts the DC gain 0.9e-9 and 1.1e-9 below 1");
        for (gain_error, passes) in [(0.9e-9, true), (1.1e-9, false)] {
            let leak = gain_error / (1.0 - gain_error);
            let (g, c, b) = two_port(0.0, leak);
            let found = failures(check(&g, &c, &b, true));
            if passes {
                assert!(found.is_empty(), "{found:?}");
            } else {
                assert!(
                    found.iter().any(|f| f.contains("DC gain from the driver to load port 1 is off 1 by 1.100e-9")),
                    "{found:?}"
                );
            }
        }
    }

    #[test]
    fn dc_gain_names_the_worse_load_in_either_order() {
        println!("three-port with the worse DC gain at load 1, then at load 2");
        for (leaks, port) in [((3e-9, 1e-9), 1), ((1e-9, 3e-9), 2)] {
            let (g, c, b) = three_port(leaks.0, leaks.1);
            let found = failures(check(&g, &c, &b, true));
            let text = format!("load port {port} is off 1 by 3.000e-9");
            assert!(found.iter().any(|f| f.contains(&text)), "{found:?}");
        }
    }

    #[test]
    fn refuses_bad_shapes_values_and_a_one_port_net() {
        println!("mismatched shapes, a NaN, and a net model with one port");
        let one = DMatrix::identity(2, 2);
        assert!(failures(check(&one, &DMatrix::identity(3, 3), &unit(2, 0), false))[0].contains("shapes"));
        let mut nan = one.clone();
        nan[(0, 1)] = f64::NAN;
        assert!(failures(check(&nan, &one, &unit(2, 0), false))[0].contains("not finite"));
        let found = failures(check(&one, &one, &unit(2, 0), true));
        assert!(found.iter().any(|f| f.contains("needs a driver and a load")), "{found:?}");
    }

    #[test]
    fn sample_points_lie_in_the_right_half_plane() {
        println!("64 seeded points at tau = 1 ps");
        let points = sample_points(1e-12);
        assert_eq!(points.len(), POINTS);
        assert!(points.iter().all(|s| s.re > 0.0));
        let magnitudes: Vec<f64> = points.iter().map(|s| s.norm() * 1e-12).collect();
        assert!(magnitudes.iter().all(|m| (1e-4..=1e2).contains(m)));
        assert!(points.iter().any(|s| s.im > 0.0) && points.iter().any(|s| s.im < 0.0));
        assert_eq!(points, sample_points(1e-12));
    }

    fn tree_net() -> Net {
        let mut net = Net { name: "tree".into(), ..Default::default() };
        for name in ["drv", "a", "b", "c", "d", "e", "f", "g"] {
            net.intern(name);
        }
        let edges =
            [(0, 1, 120.0), (1, 2, 80.0), (2, 3, 200.0), (1, 4, 60.0), (4, 5, 150.0), (5, 6, 90.0), (6, 7, 40.0)];
        for (a, b, ohms) in edges {
            net.resistors.push(Resistor { a, b, ohms });
        }
        for (node, farads) in [(1, 3e-15), (2, 5e-15), (3, 2e-15), (4, 4e-15), (5, 6e-15), (6, 1e-15), (7, 7e-15)] {
            net.capacitors.push(Capacitor { node, farads });
        }
        net.ports.push(Port { name: "drv".into(), node: 0, role: Role::Driver });
        net.ports.push(Port { name: "ld0".into(), node: 3, role: Role::Load });
        net.ports.push(Port { name: "ld1".into(), node: 7, role: Role::Load });
        net
    }

    #[test]
    fn a_different_left_basis_fails() {
        println!("tree net at q = 2 projected with other left bases");
        let net = tree_net();
        let system = mna::admittance_scaled(&net).unwrap();
        let right = prima::prima(&system, 2, 0.0).unwrap().x;
        let xt = right.transpose();

        // the congruence itself passes
        let good =
            mna::System { g: &xt * &system.g * &right, c: &xt * &system.c * &right, b: &xt * &system.b }.scaled_to_si();
        assert!(check(&good.g, &good.c, &good.b, true).is_ok());

        // left bases: the basis of G^T, and a tilted copy of X
        let transposed = mna::System { g: system.g.transpose(), ..system.clone() };
        let from_transpose = prima::prima(&transposed, 2, 0.0).unwrap().x;
        let tilt = DMatrix::from_fn(right.nrows(), right.ncols(), |i, j| ((i * 7 + j * 3) % 5) as f64 - 2.0);
        let tilted = (&right + tilt * 0.05).qr().q();
        for (name, left) in [("G^T basis", from_transpose), ("tilted basis", tilted)] {
            assert_eq!(left.shape(), right.shape());
            let yt = left.transpose();
            println!("{name}: largest difference from X {:.3e}", (&left - &right).amax());

            // all three from the left, then G-hat alone
            let all = mna::System { g: &yt * &system.g * &right, c: &yt * &system.c * &right, b: &yt * &system.b };
            let g_only = mna::System { g: &yt * &system.g * &right, c: &xt * &system.c * &right, b: &xt * &system.b };
            for (variant, model) in [("all three", all), ("G-hat only", g_only)] {
                let si = model.scaled_to_si();
                let found = failures(check(&si.g, &si.c, &si.b, true));
                println!("  {variant}: {found:?}");
                assert!(!found.is_empty(), "{name}, {variant}");
            }
        }
    }
}
