// Exact rational matrices for the reduction tests, and the hand ladder

#![allow(dead_code)]

use nalgebra::DMatrix;
use num_bigint::BigInt;
use num_rational::BigRational;
use num_traits::{ToPrimitive, Zero};

use odrin::net::{Capacitor, Net, Port, Resistor, Role};
use odrin::reduce::System;

pub type Rational = BigRational;
pub type Exact = Vec<Vec<Rational>>;

pub fn rational(n: i64, d: i64) -> Rational {
    Rational::new(BigInt::from(n), BigInt::from(d))
}

pub fn to_float(m: &Exact) -> DMatrix<f64> {
    DMatrix::from_fn(m.len(), m[0].len(), |i, j| m[i][j].to_f64().unwrap())
}

pub fn float_system(g: &Exact, c: &Exact, b: &Exact) -> System {
    System { g: to_float(g), c: to_float(c), b: to_float(b) }
}

pub fn transpose(m: &Exact) -> Exact {
    (0..m[0].len()).map(|j| m.iter().map(|row| row[j].clone()).collect()).collect()
}

pub fn product(a: &Exact, b: &Exact) -> Exact {
    // zeros are passed over, because G and C of a net are mostly zeros
    a.iter()
        .map(|row| {
            (0..b[0].len())
                .map(|j| row.iter().zip(b).filter(|(x, brow)| !x.is_zero() && !brow[j].is_zero()).fold(Rational::zero(), |sum, (x, brow)| sum + x * &brow[j]))
                .collect()
        })
        .collect()
}

pub fn negate(m: &Exact) -> Exact {
    m.iter().map(|row| row.iter().map(|v| -v).collect()).collect()
}

/// Gauss-Jordan on [A | B], exact.
pub fn solve(a: &Exact, b: &Exact) -> Exact {
    let n = a.len();
    let mut m: Exact = a.iter().zip(b).map(|(ra, rb)| ra.iter().chain(rb).cloned().collect()).collect();
    for col in 0..n {
        let pivot = (col..n).find(|&r| !m[r][col].is_zero()).expect("singular exact matrix");
        m.swap(col, pivot);
        let head = m[col].clone();
        for r in 0..n {
            if r != col && !m[r][col].is_zero() {
                let f = &m[r][col] / &head[col];
                for (x, y) in m[r].iter_mut().zip(&head).filter(|(_, y)| !y.is_zero()) {
                    *x -= &f * y;
                }
            }
        }
    }
    (0..n).map(|i| m[i][n..].iter().map(|v| v / &m[i][i]).collect()).collect()
}

/// M_k = B^T (-G^-1 C)^k G^-1 B, exact.
pub fn exact_moments(g: &Exact, c: &Exact, b: &Exact, count: usize) -> Vec<Exact> {
    let bt = transpose(b);
    let mut x = solve(g, b);
    let mut out = Vec::new();
    for _ in 0..count {
        out.push(product(&bt, &x));
        x = solve(g, &negate(&product(c, &x)));
    }
    out
}

/// Three sections of 100 ohm and 10 fF from drv to ld0, whose Elmore delay
/// is 6 ps plus 0.3 ps for each fF at ld0.
pub fn hand_ladder(name: &str) -> Net {
    let mut net = Net { name: name.into(), ..Net::default() };
    for node in ["drv", "a", "b", "ld0"] {
        net.intern(node);
    }
    for (a, b) in [(0, 1), (1, 2), (2, 3)] {
        net.resistors.push(Resistor { a, b, ohms: 100.0 });
        net.capacitors.push(Capacitor { node: b, farads: 10e-15 });
    }
    net.ports.push(Port { name: "drv".into(), node: 0, role: Role::Driver });
    net.ports.push(Port { name: "ld0".into(), node: 3, role: Role::Load });
    net
}

/// Largest distance of a column of either basis from the span of the other,
/// both bases orthonormal: max |X_a - X_b X_b^T X_a| both ways.
pub fn span_distance(a: &DMatrix<f64>, b: &DMatrix<f64>) -> f64 {
    let away = |x: &DMatrix<f64>, y: &DMatrix<f64>| (x - y * (y.transpose() * x)).amax();
    away(a, b).max(away(b, a))
}

/// Largest difference of the block moments M_0 .. M_(count - 1) of two
/// models, each relative to the larger of the largest entry of that moment
/// of the first and its natural scale |M_0| t^k, t = |M_1| / |M_0|. The
/// natural scale stands in where a moment is zero, as M_2 of a single
/// resistor between two pins is.
pub fn moment_distance(a: &System, b: &System, count: usize) -> f64 {
    let first = odrin::reduce::moments::block_moments(&a.g, &a.c, &a.b, count).unwrap();
    let second = odrin::reduce::moments::block_moments(&b.g, &b.c, &b.b, count).unwrap();
    moment_gap(&first, &second)
}

pub fn moment_gap(first: &[DMatrix<f64>], second: &[DMatrix<f64>]) -> f64 {
    let size = |m: &DMatrix<f64>| m.amax();
    let time = if first.len() > 1 { size(&first[1]) / size(&first[0]) } else { 0.0 };
    let mut worst: f64 = 0.0;
    for (k, (x, y)) in first.iter().zip(second).enumerate() {
        let scale = size(x).max(size(&first[0]) * time.powi(k as i32));
        worst = worst.max((x - y).amax() / scale);
    }
    worst
}
