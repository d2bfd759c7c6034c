// PRIMA theorems, net reduction, Elmore and limits

mod common;

use nalgebra::{Complex, DMatrix, DVector};
use num_traits::Zero;

use common::{Exact, Rational, exact_moments, float_system, rational, to_float};
use odrin::net::{Capacitor, Coupling, Inductor, Net, Port, Resistor, Role};
use odrin::reduce::{
    self, ReduceError, System, choose_order, condition_number, mna, moments, passivity, prima, reduce_net,
};
use odrin::seeded::SplitMix64;

// helpers

fn zeros(rows: usize, columns: usize) -> Exact {
    vec![vec![Rational::zero(); columns]; rows]
}

/// Nodal G and C of an RC tree with a resistor from node 0 to ground, ports injecting at the given nodes.
fn rc_tree(rng: &mut SplitMix64, n: usize, ports: &[usize]) -> (Exact, Exact, Exact) {
    let mut g = zeros(n, n);
    let mut c = zeros(n, n);
    for i in 0..n {
        let conductance = rational(1, rng.int(1, 9));
        c[i][i] = rational(rng.int(1, 9), 1);
        g[i][i] += &conductance;
        if i > 0 {
            let parent = rng.int(0, i as i64 - 1) as usize;
            g[parent][parent] += &conductance;
            g[i][parent] -= &conductance;
            g[parent][i] -= &conductance;
        }
    }
    let mut b = zeros(n, ports.len());
    for (j, &node) in ports.iter().enumerate() {
        b[node][j] = rational(1, 1);
    }
    (g, c, b)
}

/// RLC ladder in impedance form: node k has g_k and c_k to ground, branch j
/// joins nodes j and j + 1 through r_j in series with l_j.
fn rlc_ladder(rng: &mut SplitMix64, n: usize, ports: &[usize]) -> (Exact, Exact, Exact) {
    let size = 2 * n - 1;
    let mut g = zeros(size, size);
    let mut c = zeros(size, size);
    for k in 0..n {
        g[k][k] = rational(rng.int(1, 5), 10);
        c[k][k] = rational(rng.int(1, 5), 1);
    }
    for j in 0..n - 1 {
        let row = n + j;
        g[j][row] += rational(1, 1);
        g[j + 1][row] -= rational(1, 1);
        g[row][j] -= rational(1, 1);
        g[row][j + 1] += rational(1, 1);
        g[row][row] = rational(rng.int(1, 5), 10);
        c[row][row] = rational(rng.int(1, 5), 1);
    }
    let mut b = zeros(size, ports.len());
    for (j, &node) in ports.iter().enumerate() {
        b[node][j] = rational(1, 1);
    }
    (g, c, b)
}

/// max |a - b| over max |b|.
fn relative(a: &DMatrix<f64>, b: &DMatrix<f64>) -> f64 {
    (a - b).amax() / b.amax()
}

fn relative_complex(a: &DMatrix<Complex<f64>>, b: &DMatrix<Complex<f64>>) -> f64 {
    let scale = b.iter().map(|v| v.norm()).fold(0.0, f64::max);
    a.iter().zip(b.iter()).map(|(x, y)| (x - y).norm()).fold(0.0, f64::max) / scale
}

fn orthonormality_error(x: &DMatrix<f64>) -> f64 {
    (x.transpose() * x - DMatrix::identity(x.ncols(), x.ncols())).amax()
}

/// A net from nodes, resistors (a, b, ohms), grounded capacitors (node, farads)
/// and ports (name, node), the first port driving.
fn net(
    name: &str,
    nodes: &[&str],
    resistors: &[(usize, usize, f64)],
    caps: &[(usize, f64)],
    ports: &[(&str, usize)],
) -> Net {
    let mut net = Net { name: name.to_string(), ..Default::default() };
    for node in nodes {
        net.intern(node);
    }
    net.resistors = resistors.iter().map(|&(a, b, ohms)| Resistor { a, b, ohms }).collect();
    net.capacitors = caps.iter().map(|&(node, farads)| Capacitor { node, farads }).collect();
    net.ports = ports
        .iter()
        .enumerate()
        .map(|(k, &(name, node))| Port {
            name: name.to_string(),
            node,
            role: if k == 0 { Role::Driver } else { Role::Load },
        })
        .collect();
    net
}

/// Uniform RC ladder from drv through n1 .. nN, with a load at each tap.
fn ladder(sections: usize, ohms: f64, farads: f64, taps: &[usize]) -> Net {
    let mut net = Net { name: format!("ladder{sections}"), ..Default::default() };
    net.intern("drv");
    for i in 1..=sections {
        let node = net.intern(&format!("n{i}"));
        net.resistors.push(Resistor { a: node - 1, b: node, ohms });
        net.capacitors.push(Capacitor { node, farads });
    }
    net.ports.push(Port { name: "drv".into(), node: 0, role: Role::Driver });
    for (k, &tap) in taps.iter().enumerate() {
        net.ports.push(Port { name: format!("ld{k}"), node: tap, role: Role::Load });
    }
    net
}

/// Tree with three loads and unequal values.
fn tree3() -> Net {
    net(
        "tree3",
        &["drv", "a", "b", "c", "d", "e", "f", "g", "h"],
        &[
            (0, 1, 120.0),
            (1, 2, 80.0),
            (2, 3, 200.0),
            (1, 4, 60.0),
            (4, 5, 150.0),
            (5, 6, 90.0),
            (4, 7, 40.0),
            (7, 8, 70.0),
        ],
        &[(1, 3e-15), (2, 5e-15), (3, 2e-15), (4, 4e-15), (5, 6e-15), (6, 1e-15), (7, 7e-15), (8, 2.5e-15)],
        &[("drv", 0), ("ld0", 3), ("ld1", 6), ("ld2", 8)],
    )
}

fn error_text<T: std::fmt::Debug>(result: Result<T, ReduceError>) -> String {
    result.expect_err("expected an error").to_string()
}

fn jw(w: f64) -> Complex<f64> {
    Complex::new(0.0, w)
}

// Theorem 1

#[test]
fn basis_is_orthonormal_and_spans_the_krylov_space() {
    println!("Theorem 1: X^T X = I to 1e-12 and A^k R in span(X), RC trees, RLC ladders and nets");
    let mut rng = SplitMix64::new(11);
    let mut systems = Vec::new();
    for n in [5, 7, 9] {
        let (g, c, b) = rc_tree(&mut rng, n, &[0, n - 1]);
        systems.push(float_system(&g, &c, &b));
        let (g, c, b) = rlc_ladder(&mut rng, n, &[0]);
        systems.push(float_system(&g, &c, &b));
    }
    systems.push(mna::admittance_scaled(&tree3()).unwrap());
    systems.push(mna::admittance_scaled(&ladder(40, 150.0, 10e-15, &[20, 40])).unwrap());

    for (index, system) in systems.iter().enumerate() {
        let lu = system.g.clone().lu();
        for q in 1..=4 {
            let projection = prima(system, q, 0.0).unwrap();
            let x = &projection.x;
            let error = orthonormality_error(x);
            assert!(error <= 1e-12, "system {index}, q = {q}: {error:e}");

            // A^k R lies in span(X)
            let mut block = lu.solve(&system.b).unwrap();
            for k in 0..q {
                let residual = &block - x * (x.transpose() * &block);
                assert!(residual.amax() <= 1e-9 * block.amax(), "system {index}, q = {q}, k = {k}");
                block = lu.solve(&(-(&system.c * &block))).unwrap();
            }
        }
    }
}

#[test]
fn deflation_stops_at_the_invariant_subspace() {
    println!("deflation: two ports on one node, and q p above n");
    let mut rng = SplitMix64::new(3);
    let (g, c, b) = rc_tree(&mut rng, 6, &[2, 2]);
    let projection = prima(&float_system(&g, &c, &b), 1, 0.0).unwrap();
    assert_eq!((projection.x.ncols(), projection.deflated, projection.blocks), (1, 1, 1));

    let (g, c, b) = rc_tree(&mut rng, 6, &[0]);
    let projection = prima(&float_system(&g, &c, &b), 10, 0.0).unwrap();
    println!(
        "q = 10 on 6 unknowns: {} vectors, {} blocks, {} dropped",
        projection.x.ncols(),
        projection.blocks,
        projection.deflated
    );
    assert_eq!((projection.x.ncols(), projection.blocks, projection.deflated), (6, 6, 1));
    assert!(orthonormality_error(&projection.x) <= 1e-12);
}

// Theorems 2 and 3

#[test]
fn symmetric_rc_trees_match_2q_moments() {
    println!("Theorem 3: RC trees with one and two ports match 2q block moments, exact circuit moments");
    let mut rng = SplitMix64::new(1);
    let mut unmatched = 0;
    for n in 4..=8 {
        for ports in [vec![0], vec![0, n - 1]] {
            let (g, c, b) = rc_tree(&mut rng, n, &ports);
            let exact: Vec<DMatrix<f64>> = exact_moments(&g, &c, &b, 2 * n).iter().map(to_float).collect();
            for q in 1..n / ports.len() {
                let model = prima(&float_system(&g, &c, &b), q, 0.0).unwrap().model();
                let found = moments::block_moments(&model.g, &model.c, &model.b, 2 * q + 1).unwrap();
                for k in 0..2 * q {
                    let error = relative(&found[k], &exact[k]);
                    assert!(error <= 1e-9, "n = {n}, ports {ports:?}, q = {q}, moment {k}: {error:e}");
                }
                if relative(&found[2 * q], &exact[2 * q]) > 1e-6 {
                    unmatched += 1;
                }
            }
        }
    }
    println!("moment 2q differs in {unmatched} cases");
    assert!(unmatched > 0);
}

#[test]
fn rlc_ladders_match_q_moments() {
    println!("Theorem 2: RLC ladders with one and two ports match q block moments");
    let mut rng = SplitMix64::new(2);
    for n in 3..=6 {
        for ports in [vec![0], vec![0, n - 1]] {
            let (g, c, b) = rlc_ladder(&mut rng, n, &ports);
            let exact: Vec<DMatrix<f64>> = exact_moments(&g, &c, &b, 2 * n).iter().map(to_float).collect();
            for q in 1..(2 * n - 1) / ports.len() {
                let projection = prima(&float_system(&g, &c, &b), q, 0.0).unwrap();
                assert_eq!(projection.x.ncols(), q * ports.len());
                let found = moments::block_moments(&projection.g, &projection.c, &projection.b, q).unwrap();
                for k in 0..q {
                    let error = relative(&found[k], &exact[k]);
                    assert!(error <= 1e-8, "n = {n}, ports {ports:?}, q = {q}, moment {k}: {error:e}");
                }
            }
        }
    }
}

#[test]
fn multiport_nets_match_q_block_moments() {
    println!("Theorem 2 on nets: admittance form, SI units, q block moments");
    let nets = [tree3(), ladder(30, 80.0, 4e-15, &[15, 30]), ladder(25, 40.0, 3e-15, &[5, 12, 25])];
    for net in &nets {
        let full = moments::net_moments(net, 8).unwrap();
        for q in 2..=4 {
            let reduction = reduce_net(net, q, 0.0).unwrap();
            assert_eq!(reduction.full_order, q * net.ports.len() >= net.nodes.len());
            let found = moments::block_moments(&reduction.g, &reduction.c, &reduction.b, q).unwrap();
            for k in 0..q {
                let error = relative(&found[k], &full[k]);
                assert!(error <= 1e-9, "{}, q = {q}, moment {k}: {error:e}", net.name);
            }
        }

        // with s0 the DC moment still matches
        let reduction = reduce_net(net, 3, 1e10).unwrap();
        let found = moments::block_moments(&reduction.g, &reduction.c, &reduction.b, 1).unwrap();
        assert!(relative(&found[0], &full[0]) <= 1e-9, "{}", net.name);
    }
}

#[test]
fn net_moments_carry_si_units() {
    println!("ladder of 10 x 500 ohm: M0 = 1/5000 S pattern, 1^T M1 1 = total capacitance");
    let net = ladder(10, 500.0, 22e-15, &[10]);
    let m = moments::net_moments(&net, 2).unwrap();
    let expected = DMatrix::from_row_slice(2, 2, &[1.0, -1.0, -1.0, 1.0]) / 5000.0;
    assert!(relative(&m[0], &expected) < 1e-12);
    assert!((m[1].sum() - 220e-15).abs() < 1e-12 * 220e-15);
}

// Theorem 4

#[test]
fn full_order_equals_the_circuit() {
    println!("Theorem 4: q = n on RC trees gives H-hat = H");
    let mut rng = SplitMix64::new(4);
    for n in 3..=7 {
        let (g, c, b) = rc_tree(&mut rng, n, &[0]);
        let system = float_system(&g, &c, &b);
        let projection = prima(&system, n, 0.0).unwrap();
        assert_eq!(projection.x.ncols(), n);
        for s in [Complex::new(0.1, 0.0), jw(1.0), Complex::new(0.3, 2.0), Complex::new(5.0, 0.0)] {
            let h = moments::transfer(&system.g, &system.c, &system.b, s).unwrap();
            let h_hat = moments::transfer(&projection.g, &projection.c, &projection.b, s).unwrap();
            assert!(relative_complex(&h_hat, &h) <= 1e-9, "n = {n}, s = {s}");
        }
    }
}

#[test]
fn full_order_rule_starts_where_q_p_reaches_the_nodes() {
    println!("full-order rule: q p one below the nodes is reduced, q p at and above the nodes is the net");
    // 5 nodes and 2 ports: q = 2 gives 4 states, q = 3 gives 6
    let five = ladder(4, 100.0, 5e-15, &[4]);
    let reduced = reduce_net(&five, 2, 0.0).unwrap();
    assert!(!reduced.full_order && reduced.order == 4);
    let whole = reduce_net(&five, 3, 0.0).unwrap();
    assert!(whole.full_order && whole.order == 7 && whole.deflated == 0);

    // 6 nodes and 2 ports: q = 3 gives exactly 6
    let six = ladder(5, 100.0, 5e-15, &[5]);
    let whole = reduce_net(&six, 3, 0.0).unwrap();
    assert!(whole.full_order && whole.order == 8);
    let reduced = reduce_net(&six, 2, 0.0).unwrap();
    assert!(!reduced.full_order && reduced.order == 4);
}

#[test]
fn a_net_with_many_pins_comes_out_full_order() {
    println!("R9: a tree with 6 pins and 10 nodes at q = 3 is written whole and plays back exactly");
    let pins = net(
        "pins6",
        &["drv", "a", "b", "c", "d", "e", "f", "g", "h", "i"],
        &[
            (0, 1, 30.0),
            (1, 2, 45.0),
            (2, 3, 25.0),
            (1, 4, 60.0),
            (4, 5, 35.0),
            (4, 6, 20.0),
            (2, 7, 50.0),
            (7, 8, 15.0),
            (8, 9, 40.0),
        ],
        &[
            (0, 1e-15),
            (1, 2e-15),
            (2, 1.5e-15),
            (3, 0.8e-15),
            (4, 2.2e-15),
            (5, 1.1e-15),
            (6, 0.7e-15),
            (7, 1.3e-15),
            (8, 0.9e-15),
            (9, 1.6e-15),
        ],
        &[("drv", 0), ("ld0", 3), ("ld1", 5), ("ld2", 6), ("ld3", 8), ("ld4", 9)],
    );
    let reduction = reduce_net(&pins, 3, 0.0).unwrap();
    assert!(reduction.full_order);
    assert_eq!(reduction.order, 16);
    assert_eq!(reduction.ports, vec!["drv", "ld0", "ld1", "ld2", "ld3", "ld4"]);

    let full = mna::admittance(&pins).unwrap();
    for w in [0.0, 1e9, 1e11, 1e13] {
        let y = moments::transfer(&full.g, &full.c, &full.b, jw(w)).unwrap();
        let y_hat = reduction.admittance(jw(w)).unwrap();
        assert!(relative_complex(&y_hat, &y) <= 1e-12, "w = {w:e}");
    }
    let m = moments::block_moments(&reduction.g, &reduction.c, &reduction.b, 6).unwrap();
    let m_full = moments::net_moments(&pins, 6).unwrap();
    for k in 0..6 {
        assert!(relative(&m[k], &m_full[k]) <= 1e-9, "moment {k}");
    }
}

// Theorems 5 and 6

#[test]
fn models_are_positive_real_at_seeded_points() {
    println!("Theorem 5: PRIMA models of RLC ladders and nets pass the passivity check");
    let mut rng = SplitMix64::new(6);
    for n in [3, 4, 5] {
        let (g, c, b) = rlc_ladder(&mut rng, n, &[0, n - 1]);
        let system = float_system(&g, &c, &b);
        for q in 1..=3 {
            let model = prima(&system, q, 0.0).unwrap();
            let report = passivity::check(&model.g, &model.c, &model.b, false).unwrap();
            assert!(report.h_margin >= -1e-12 && report.dc_gain_error.is_none(), "{report:?}");

            // the Hermitian part at the same seeded points, directly
            for s in passivity::sample_points(report.tau) {
                let h = moments::transfer(&model.g, &model.c, &model.b, s).unwrap();
                let hermitian = (&h + h.adjoint()) * Complex::new(0.5, 0.0);
                let scale = h.iter().map(|v| v.norm()).fold(0.0, f64::max);
                assert!(hermitian[(0, 0)].re >= -1e-12 * scale && hermitian[(1, 1)].re >= -1e-12 * scale);
                let det = hermitian[(0, 0)].re * hermitian[(1, 1)].re - hermitian[(0, 1)].norm_sqr();
                assert!(det >= -1e-12 * scale * scale);
            }
        }
    }
    for net in [tree3(), ladder(30, 80.0, 4e-15, &[15, 30])] {
        for q in 2..=5 {
            let reduction = reduce_net(&net, q, 0.0).unwrap();
            let report = passivity::check(&reduction.g, &reduction.c, &reduction.b, true).unwrap();
            println!(
                "{} q = {q}: H margin {:.3e}, DC gain error {:.3e}",
                net.name,
                report.h_margin,
                report.dc_gain_error.unwrap()
            );
        }
    }
}

#[test]
fn poles_lie_in_the_left_half_plane() {
    println!("Theorem 6: poles of reduced RC trees are real and negative, of RLC ladders in the left half-plane");
    let mut rng = SplitMix64::new(5);
    for trial in 0..20 {
        let n = 3 + trial % 4;
        let (g, c, b) = if trial % 2 == 0 { rc_tree(&mut rng, n, &[0]) } else { rlc_ladder(&mut rng, n, &[0]) };
        let q = 1 + trial % (n - 1);
        let model = prima(&float_system(&g, &c, &b), q, 0.0).unwrap();
        let poles = moments::poles(&model.g, &model.c).unwrap();
        assert_eq!(poles.len(), model.x.ncols());
        for p in &poles {
            assert!(p.re < 0.0, "trial {trial}: {p}");
            if trial % 2 == 0 {
                assert!(p.im.abs() <= 1e-9 * p.norm(), "trial {trial}: {p}");
            }
            let shifted = model.g.map(|v| Complex::new(v, 0.0)) + model.c.map(|v| Complex::new(v, 0.0)) * *p;
            let smallest = shifted.singular_values().min();
            let scale = model.g.amax() + p.norm() * model.c.amax();
            assert!(smallest <= 1e-9 * scale, "trial {trial}: {p}, smallest singular value {smallest:e}");
        }
    }
}

// R2

#[test]
fn q1_is_singular_for_a_floating_net() {
    println!("R2: G-hat at q = 1 of the 10-section ladder (500 ohm, 22 fF) is singular");
    let net = ladder(10, 500.0, 22e-15, &[10]);
    let system = mna::admittance_scaled(&net).unwrap();
    let projection = prima(&system, 1, 0.0).unwrap();
    let condition = condition_number(&projection.g);
    println!("condition number at q = 1: {condition:.3e}");
    assert!(condition > reduce::REDUCED_CONDITION_LIMIT);

    // the common-mode vector lies in span(X) and G-hat maps it to zero
    let nodes = net.nodes.len();
    let mut common = DVector::zeros(system.unknowns());
    common.rows_mut(0, nodes).fill(1.0);
    let z = projection.x.transpose() * &common;
    assert!((&projection.x * &z - &common).amax() < 1e-12);
    assert!((&projection.g * &z).amax() <= 1e-12 * projection.g.amax() * z.amax());

    // q = 1 and q = 0 are refused with the reason, q = 2 is not
    let text = error_text(reduce_net(&net, 1, 0.0));
    println!("{text}");
    assert!(text.contains("q = 1 is refused") && text.contains("common-mode vector [1; 0]"), "{text}");
    assert!(error_text(reduce_net(&net, 0, 0.0)).contains("q = 0 is refused"));
    let two = reduce_net(&net, 2, 0.0).unwrap();
    println!("condition number at q = 2: {:.3e}", condition_number(&(two.g.clone() * 1e3)));
}

#[test]
fn s0_model_keeps_dc_gain_1() {
    println!("R2: ladder of 10 x (500 ohm, 22 fF) reduced at s0 = 1/tau keeps DC");
    let net = ladder(10, 500.0, 22e-15, &[10]);
    let section = 500.0 * 22e-15;
    let elmore = moments::elmore(&net, 0.0).unwrap()[0];
    for tau in [section, elmore] {
        let s0 = 1.0 / tau;
        for q in [2, 3] {
            let reduction = reduce_net(&net, q, s0).unwrap();
            let y0 = reduction.admittance(Complex::new(0.0, 0.0)).unwrap().map(|v| v.re);
            let common = (&y0 * DVector::from_element(2, 1.0)).amax() / y0.amax();
            let gain = -y0[(1, 0)] / y0[(1, 1)];
            println!("tau = {tau:.3e} s, q = {q}: |Y-hat(0) 1| = {common:.3e} of max, gain {gain:.15}");
            assert!(common <= 1e-9 && (gain - 1.0).abs() <= 1e-9);
            assert_eq!(reduction.s0, s0);
        }
    }

    // with the first block from G + s0 C as well, DC is lost and the check says so
    let system = mna::admittance_scaled(&net).unwrap();
    let s0 = 1e-12 / section;
    let shifted = System { g: &system.g + &system.c * s0, ..system.clone() };
    let x = prima(&shifted, 2, 0.0).unwrap().x;
    let xt = x.transpose();
    let model = System { g: &xt * &system.g * &x, c: &xt * &system.c * &x, b: &xt * &system.b }.scaled_to_si();
    let failures = passivity::check(&model.g, &model.c, &model.b, true).unwrap_err().failures;
    println!("shifted first block: {failures:?}");
    assert!(failures.iter().any(|f| f.contains("all-ones")) && failures.iter().any(|f| f.contains("DC gain")));
}

// scaling

#[test]
fn si_model_equals_the_scaled_model() {
    println!("Y_SI(s) = 1e-3 Y_s(1e-12 s) for the net and for its model at q = 2");
    let net = tree3();
    let si = mna::admittance(&net).unwrap();
    let scaled = mna::admittance_scaled(&net).unwrap();
    let projection = prima(&scaled, 2, 0.0).unwrap();
    let model_si = projection.model().scaled_to_si();
    let reduction = reduce_net(&net, 2, 0.0).unwrap();
    let reduced = System { g: reduction.g.clone(), c: reduction.c.clone(), b: reduction.b.clone() };
    assert!(common::moment_distance(&model_si, &reduced, 4) <= 1e-12);

    for s in [Complex::new(0.0, 0.0), jw(1e9), Complex::new(3e10, -2e11), jw(5e12)] {
        let s_scaled = s * 1e-12;
        let y = moments::transfer(&si.g, &si.c, &si.b, s).unwrap();
        let y_scaled = moments::transfer(&scaled.g, &scaled.c, &scaled.b, s_scaled).unwrap() * Complex::new(1e-3, 0.0);
        assert!(relative_complex(&y, &y_scaled) <= 1e-12, "net at s = {s}");

        let y_hat = moments::transfer(&model_si.g, &model_si.c, &model_si.b, s).unwrap();
        let y_hat_scaled =
            moments::transfer(&projection.g, &projection.c, &projection.b, s_scaled).unwrap() * Complex::new(1e-3, 0.0);
        assert!(relative_complex(&y_hat, &y_hat_scaled) <= 1e-12, "model at s = {s}");
    }

    // the scaled entries lie near 1
    println!("scaled G max {:.3}, C max {:.3}", scaled.g.amax(), scaled.c.amax());
    assert!(scaled.g.amax() < 100.0 && scaled.c.amax() > 0.1 && scaled.c.amax() < 100.0);
}

#[test]
fn inductor_net_matches_a_hand_admittance() {
    println!("net drv -100 ohm- m -1 nH- ld0 with 10 fF at ld0: Y = [[y, -y], [-y, y + sC]], y = 1/(R + sL)");
    let mut line = net("rl", &["drv", "m", "ld0"], &[(0, 1, 100.0)], &[(2, 10e-15)], &[("drv", 0), ("ld0", 2)]);
    line.inductors.push(Inductor { a: 1, b: 2, henries: 1e-9 });
    let system = mna::admittance(&line).unwrap();
    let scaled = mna::admittance_scaled(&line).unwrap();
    for w in [1e8, 1e10, 3e11] {
        let s = jw(w);
        let y = Complex::new(1.0, 0.0) / (Complex::new(100.0, 0.0) + s * 1e-9);
        let expected = DMatrix::from_row_slice(2, 2, &[y, -y, -y, y + s * 10e-15]);
        let found = moments::transfer(&system.g, &system.c, &system.b, s).unwrap();
        assert!(relative_complex(&found, &expected) <= 1e-12, "w = {w:e}");
        let found = moments::transfer(&scaled.g, &scaled.c, &scaled.b, s * 1e-12).unwrap() * Complex::new(1e-3, 0.0);
        assert!(relative_complex(&found, &expected) <= 1e-12, "scaled, w = {w:e}");
    }
    let text = error_text(moments::elmore(&line, 0.0));
    assert!(text.contains("inductors"), "{text}");
}

#[test]
fn singular_g_and_g_hat_stop_the_reduction() {
    println!("drv -L- a -L- b -L- c has a singular G; drv -R- a -L- b -L- c a singular G-hat at q = 2, and is whole at q = 3");
    let chain = |first_is_resistor: bool| {
        let mut chain = net(
            if first_is_resistor { "rll" } else { "lll" },
            &["drv", "a", "b", "c"],
            &[],
            &[(1, 10e-15), (2, 10e-15), (3, 10e-15)],
            &[("drv", 0), ("ld0", 3)],
        );
        for (a, b) in [(0, 1), (1, 2), (2, 3)] {
            if first_is_resistor && a == 0 {
                chain.resistors.push(Resistor { a, b, ohms: 100.0 });
            } else {
                chain.inductors.push(Inductor { a, b, henries: 1e-9 });
            }
        }
        chain
    };
    let text = error_text(reduce_net(&chain(false), 2, 0.0));
    println!("{text}");
    assert!(text.contains("net lll: G is singular"), "{text}");
    let text = error_text(reduce_net(&chain(true), 2, 0.0));
    println!("{text}");
    assert!(text.contains("net rll: G-hat is singular at q = 2"), "{text}");

    // 4 nodes and 2 inductor currents: 3 x 2 states are the whole net
    let whole = reduce_net(&chain(true), 3, 0.0).unwrap();
    assert!(whole.full_order);
}

// Elmore

#[test]
fn elmore_of_a_three_node_ladder_by_hand() {
    println!("Elmore of drv -R1- n1 -R2- n2 -R3- n3, unloaded and with 10 fF at the load pin");
    let three = net(
        "three",
        &["drv", "n1", "n2", "n3"],
        &[(0, 1, 100.0), (1, 2, 200.0), (2, 3, 300.0)],
        &[(1, 1e-15), (2, 2e-15), (3, 4e-15)],
        &[("drv", 0), ("ld0", 3)],
    );
    // R1 (C1 + C2 + C3) + R2 (C2 + C3) + R3 C3 = 100 (7 fF) + 200 (6 fF) + 300 (4 fF) = 3.1 ps
    let delay = moments::elmore(&three, 0.0).unwrap();
    println!("unloaded: {:.6} ps", delay[0] * 1e12);
    assert!((delay[0] - 3.1e-12).abs() < 1e-12 * 3.1e-12);

    // C3 + 10 fF: 100 (17 fF) + 200 (16 fF) + 300 (14 fF) = 9.1 ps
    let delay = moments::elmore(&three, 10e-15).unwrap();
    println!("loaded: {:.6} ps", delay[0] * 1e12);
    assert!((delay[0] - 9.1e-12).abs() < 1e-12 * 9.1e-12);
}

#[test]
fn elmore_of_a_tree_with_two_loads() {
    println!("Elmore of a tree: drv -100- a, a -200- b (ld), a -50- c (ld), in both port orders");
    let resistors = [(0, 1, 100.0), (1, 2, 200.0), (1, 3, 50.0)];
    let caps = [(1, 3e-15), (2, 5e-15), (3, 2e-15)];
    let names = ["drv", "a", "b", "c"];

    // b: R1 (Ca + Cb + Cc) + R2 Cb = 100 (10 fF) + 200 (5 fF) = 2.0 ps
    // c: R1 (Ca + Cb + Cc) + R3 Cc = 100 (10 fF) + 50 (2 fF) = 1.1 ps
    // with 4 fF at both pins: b = 100 (18 fF) + 200 (9 fF) = 3.6 ps, c = 100 (18 fF) + 50 (6 fF) = 2.1 ps
    for (order, unloaded, loaded) in [([2, 3], [2.0, 1.1], [3.6, 2.1]), ([3, 2], [1.1, 2.0], [2.1, 3.6])] {
        let tree = net("tree2", &names, &resistors, &caps, &[("drv", 0), ("ld0", order[0]), ("ld1", order[1])]);
        let delay = moments::elmore(&tree, 0.0).unwrap();
        let with_load = moments::elmore(&tree, 4e-15).unwrap();
        println!(
            "loads at {order:?}: {:?} ps, loaded {:?} ps",
            delay.iter().map(|d| d * 1e12).collect::<Vec<_>>(),
            with_load.iter().map(|d| d * 1e12).collect::<Vec<_>>()
        );
        for k in 0..2 {
            assert!((delay[k] - unloaded[k] * 1e-12).abs() < 1e-24);
            assert!((with_load[k] - loaded[k] * 1e-12).abs() < 1e-24);
        }
    }
}

#[test]
fn elmore_of_a_mesh_matches_the_admittance_moments() {
    println!("Elmore of a mesh against -m1 of the open-circuit gain from Y's block moments");
    let mut mesh = net(
        "mesh",
        &["drv", "a", "b", "c"],
        &[(0, 1, 100.0), (0, 2, 150.0), (1, 3, 200.0), (2, 3, 120.0), (1, 2, 300.0)],
        &[(0, 2e-15), (1, 3e-15), (2, 4e-15), (3, 5e-15)],
        &[("drv", 0), ("ld0", 3), ("ld1", 2)],
    );
    mesh.couplings.push(Coupling { node: 1, other: "aggressor".into(), far: None, farads: 1.5e-15 });
    let load = 6e-15;
    let delay = moments::elmore(&mesh, load).unwrap();

    // Y_ll g = -Y_l0: g0 = 1 and g1 = -Y0_ll^-1 (Y1_l0 + (Y1_ll + C_load) 1)
    let m = moments::net_moments(&mesh, 2).unwrap();
    let y0_ll = m[0].view((1, 1), (2, 2)).clone_owned();
    let y1_ll = m[1].view((1, 1), (2, 2)).clone_owned() + DMatrix::identity(2, 2) * load;
    let y1_l0 = m[1].view((1, 0), (2, 1)).clone_owned();
    let g1 = -y0_ll.lu().solve(&(y1_l0 + y1_ll * DVector::from_element(2, 1.0))).unwrap();
    for k in 0..2 {
        println!("ld{k}: Elmore {:.6} ps, from Y {:.6} ps", delay[k] * 1e12, -g1[k] * 1e12);
        assert!((delay[k] + g1[k]).abs() <= 1e-9 * delay[k]);
    }
}

// order choice

#[test]
fn order_choice_on_nets() {
    println!("order choice at a 20 ps fit slew on three ladders");
    for (sections, ohms, farads, expected) in [(20, 18.0, 2.5e-15, 2), (20, 100.0, 10e-15, 4), (40, 150.0, 10e-15, 5)] {
        let line = ladder(sections, ohms, farads, &[sections]);
        let choice = choose_order(&line, reduce::DEFAULT_FIT_SLEW_S).unwrap();
        println!(
            "{sections} x ({ohms} ohm, {farads:e} F): q = {}, misfits {:?}",
            choice.q,
            choice.tried.iter().map(|t| t.worst).collect::<Vec<_>>()
        );
        assert_eq!(choice.q, expected);
        assert_eq!(choice.criterion, "full Y(jw) within 0.5%");
        assert_eq!(choice.frequencies_rad_per_s, reduce::order_frequencies(20e-12));
        assert_eq!(choice.tried.len(), expected - 1);
        assert!(choice.tried[..expected - 2].iter().all(|t| t.worst > 0.005));

        // the chosen model recomputed in SI meets the criterion at every frequency
        let reduction = reduce_net(&line, choice.q, 0.0).unwrap();
        let full = mna::admittance(&line).unwrap();
        for &w in &choice.frequencies_rad_per_s {
            let y = moments::transfer(&full.g, &full.c, &full.b, jw(w)).unwrap();
            let y_hat = reduction.admittance(jw(w)).unwrap();
            assert!(reduce::misfit(&y_hat, &y) <= 0.005, "w = {w:e}");
        }
    }

    // the 20-section ladder needs q = 4 because q = 3 misses by 0.67%
    let line = ladder(20, 100.0, 10e-15, &[20]);
    let choice = choose_order(&line, 20e-12).unwrap();
    assert!(choice.tried[1].worst > 0.005 && choice.tried[1].worst < 0.0075);

    // a small net is full order at q = 2
    let small = ladder(2, 100.0, 5e-15, &[2]);
    let choice = choose_order(&small, 20e-12).unwrap();
    assert_eq!(choice.q, 2);
    assert!(choice.tried[0].worst < 1e-12);
}

#[test]
fn order_choice_fails_above_8() {
    println!("order choice on a 100-section ladder of 500 ohm and 22 fF at 20 ps: no q up to 8");
    let long = ladder(100, 500.0, 22e-15, &[100]);
    let text = error_text(choose_order(&long, 20e-12));
    println!("{text}");
    assert!(text.contains("no q from 2 to 8 meets full Y(jw) within 0.5%") && text.contains("q = 8"), "{text}");
}

// limits and garbled input

#[test]
fn dense_matrices_stop_above_2000_unknowns_and_nets_do_not() {
    println!("dense PRIMA at 2000 unknowns and refused at 2001, the sparse path on the 2001-unknown net");
    let at_limit = ladder(1997, 10.0, 1e-15, &[1997]);
    let system = mna::admittance_scaled(&at_limit).unwrap();
    assert_eq!(system.unknowns(), 2000);
    let projection = prima(&system, 2, 0.0).unwrap();
    assert_eq!(projection.x.ncols(), 4);

    let past = ladder(1998, 10.0, 1e-15, &[1998]);
    let system = mna::admittance_scaled(&past).unwrap();
    assert_eq!(system.unknowns(), 2001);
    let text = error_text(prima(&system, 2, 0.0));
    assert!(text.contains("2001 unknowns") && text.contains("above the 2000"), "{text}");

    // the net itself goes through the sparse path
    let reduction = reduce_net(&past, 2, 0.0).unwrap();
    assert_eq!(reduction.order, 4);
    let text = error_text(choose_order(&past, 20e-12));
    assert!(text.contains("no q from 2 to 8 meets"), "{text}");
    let choice = choose_order(&past, 10e-9).unwrap();
    println!("order choice at a 10 ns fit slew: q = {}", choice.q);
    assert_eq!(moments::elmore(&past, 0.0).unwrap().len(), 1);
    assert_eq!(moments::net_moments(&past, 2).unwrap().len(), 2);
}

#[test]
fn garbled_nets_are_refused() {
    println!("nets with bad values, bad indices, dangling nodes and bad ports");
    let good = || ladder(3, 100.0, 5e-15, &[3]);
    assert!(reduce_net(&good(), 2, 0.0).is_ok());

    let mut cases: Vec<(Net, &str)> = Vec::new();
    let mut n = good();
    n.resistors[1].ohms = f64::NAN;
    cases.push((n, "resistor 2 from n1 to n2 is NaN ohm"));
    let mut n = good();
    n.resistors[0].ohms = -5.0;
    cases.push((n, "resistor 1 from drv to n1 is -5 ohm"));
    let mut n = good();
    n.resistors[2].ohms = 0.0;
    cases.push((n, "is 0 ohm"));
    let mut n = good();
    n.capacitors[0].farads = f64::NAN;
    cases.push((n, "capacitor 1 at n1 is NaN F"));
    let mut n = good();
    n.capacitors[2].farads = -1e-15;
    cases.push((n, "must be finite and not negative"));
    let mut n = good();
    n.couplings.push(Coupling { node: 1, other: "victim".into(), far: None, farads: f64::INFINITY });
    cases.push((n, "coupling capacitor 1 from n1 to net victim"));
    let mut n = good();
    n.inductors.push(Inductor { a: 1, b: 2, henries: -1e-9 });
    cases.push((n, "inductor 1 from n1 to n2"));
    let mut n = good();
    let dangling = n.intern("stub");
    n.capacitors.push(Capacitor { node: dangling, farads: 1e-15 });
    cases.push((n, "node stub has no resistive path to a port"));
    let mut n = good();
    let island = n.intern("island");
    n.ports.push(Port { name: "ld1".into(), node: island, role: Role::Load });
    cases.push((n, "node island has no resistive path to the driver drv"));
    let mut n = good();
    n.resistors.push(Resistor { a: 2, b: 9, ohms: 10.0 });
    cases.push((n, "resistor 4 names node 9 of 4"));
    let mut n = good();
    n.ports[1].node = 12;
    cases.push((n, "port ld0 names node 12 of 4"));
    let mut n = good();
    n.ports.push(Port { name: "ld1".into(), node: 3, role: Role::Load });
    cases.push((n, "ports ld0 and ld1 are both on node n3"));
    let mut n = good();
    n.ports.push(Port { name: "ld0".into(), node: 2, role: Role::Load });
    cases.push((n, "port name ld0 appears twice"));
    let mut n = good();
    n.ports.truncate(1);
    cases.push((n, "no load port"));
    let mut n = good();
    n.ports[1].role = Role::Driver;
    cases.push((n, "two drivers"));
    cases.push((Net { name: "empty".into(), ..Default::default() }, "net empty: no nodes"));

    for (garbled, expected) in &cases {
        for text in [
            error_text(reduce_net(garbled, 2, 0.0)),
            error_text(choose_order(garbled, 20e-12)),
            error_text(moments::elmore(garbled, 0.0)),
        ] {
            assert!(text.contains(expected), "expected '{expected}' in '{text}'");
        }
        println!("refused: {expected}");
    }

    // bad arguments
    let text = error_text(reduce_net(&good(), 2, -1.0));
    assert!(text.contains("s0 = -1 rad/s"), "{text}");
    assert!(error_text(reduce_net(&good(), 2, f64::NAN)).contains("s0 = NaN"));
    for slew in [0.0, -20e-12, f64::NAN] {
        assert!(error_text(choose_order(&good(), slew)).contains("fit slew"));
    }
    assert!(error_text(moments::elmore(&good(), -1e-15)).contains("load capacitance"));
    assert!(
        error_text(moments::block_moments(
            &DMatrix::identity(2, 2),
            &DMatrix::identity(3, 3),
            &DMatrix::identity(2, 1),
            2
        ))
        .contains("must be n by n")
    );
}
