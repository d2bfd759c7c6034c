// Sparse reduction against the dense one

mod common;

use std::path::Path;

use nalgebra::{Complex, DMatrix};

use common::{moment_distance, moment_gap, span_distance};
use odrin::model::red::{self, OrderRequest};
use odrin::net::{Inductor, Net, Port, Role, generate, spef};
use odrin::reduce::{self, ReduceError, SparseSystem, mna, moments, prima};

/// Dense Elmore delay of the loads: N_ii d = Q 1 with the driver held.
fn dense_elmore(net: &Net, load_cap: f64) -> Vec<f64> {
    let driver = net.driver().node;
    let others: Vec<usize> = (0..net.nodes.len()).filter(|&i| i != driver).collect();
    let position = |node: usize| others.iter().position(|&i| i == node);
    let mut n = DMatrix::zeros(others.len(), others.len());
    let mut charge = nalgebra::DVector::zeros(others.len());
    for r in &net.resistors {
        let g = 1.0 / r.ohms;
        for (a, b) in [(r.a, r.b), (r.b, r.a)] {
            if let Some(i) = position(a) {
                n[(i, i)] += g;
                if let Some(j) = position(b) {
                    n[(i, j)] -= g;
                }
            }
        }
    }
    let caps = net.capacitors.iter().map(|c| (c.node, c.farads)).chain(net.couplings.iter().map(|c| (c.node, c.farads)));
    for (node, farads) in caps.chain(net.loads().iter().map(|p| (p.node, load_cap))) {
        if let Some(i) = position(node) {
            charge[i] += farads;
        }
    }
    let d = n.lu().solve(&charge).unwrap();
    net.loads().iter().map(|p| d[position(p.node).unwrap()]).collect()
}

fn nets_of(path: &str) -> Vec<Net> {
    let file = spef::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join(path)).unwrap_or_else(|e| panic!("{e}"));
    file.nets.iter().filter_map(|net| net.to_net(None).ok()).collect()
}

/// The nets of tests/cases, the drawn nets and the routed gcd nets that
/// have a driver and a load.
fn case_nets() -> Vec<Net> {
    let mut nets = Vec::new();
    let files = [
        "tests/cases/net_ladder3.spef",
        "tests/cases/net_ladder10.spef",
        "tests/cases/net_ladder100.spef",
        "tests/cases/net_tree2.spef",
        "tests/cases/net_tree3.spef",
        "tests/cases/net_branch3.spef",
        "tests/cases/routed/pins.spef",
        "tests/cases/net_m1_100u.spef",
        "tests/cases/net_m1_400u.spef",
        "tests/cases/net_m2_100u.spef",
        "tests/cases/net_m2_400u.spef",
        "tests/cases/net_route_branch.spef",
    ];
    for file in files {
        let found = nets_of(file);
        assert!(!found.is_empty(), "{file}: no net with a driver and a load");
        nets.extend(found);
    }
    let gcd = nets_of("tests/fixtures/gcd/6_final.spef");
    println!("{} nets of tests/cases and {} of gcd", nets.len(), gcd.len());
    assert!(gcd.len() > 300, "{} gcd nets", gcd.len());
    nets.extend(gcd);
    nets
}

fn relative(a: &[f64], b: &[f64]) -> f64 {
    let scale = a.iter().fold(0.0f64, |m, v| m.max(v.abs()));
    a.iter().zip(b).map(|(x, y)| (x - y).abs() / scale).fold(0.0, f64::max)
}

fn relative_complex(a: &DMatrix<Complex<f64>>, b: &DMatrix<Complex<f64>>) -> f64 {
    let scale = a.iter().map(|v| v.norm()).fold(0.0, f64::max);
    a.iter().zip(b.iter()).map(|(x, y)| (x - y).norm() / scale).fold(0.0, f64::max)
}

/// Nets whose agreement misses 1e-12, each listed in signoff/pending as
/// `miss:test-sparse-NET` with its figures.
fn listed_misses() -> Vec<String> {
    listed("miss:test-sparse-net")
}

/// The nets of the open list's rows whose key starts with `prefix`, which
/// ends in the start of the net's name.
fn listed(prefix: &str) -> Vec<String> {
    let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).unwrap();
    let stem = prefix.trim_end_matches("net");
    text.lines()
        .filter(|line| line.starts_with(prefix))
        .map(|line| line[stem.len()..].split_whitespace().next().unwrap().to_string())
        .collect()
}

const FIGURES: [&str; 5] = ["span", "reduced moments", "net moments", "Elmore", "Y(jw)"];

#[test]
fn sparse_path_agrees_with_the_dense_one_on_every_case_net() {
    println!("span, reduced moments at q = 2 to 4, net moments, Elmore delays and Y(jw), sparse against dense, to 1e-12");
    let nets = case_nets();
    let listed = listed_misses();
    let mut worst = [0.0f64; 5];
    let mut compared = 0;
    let mut unlisted = Vec::new();
    for net in &nets {
        let dense = mna::admittance_scaled(net).unwrap();
        let sparse = SparseSystem::from_net(net).unwrap();
        let to_dense = sparse.to_dense();
        for (x, y) in [(&dense.g, &to_dense.g), (&dense.c, &to_dense.c), (&dense.b, &to_dense.b)] {
            assert!((x - y).amax() <= 1e-15 * x.amax(), "net {}: the sparse system differs", net.name);
        }
        let mut figures = [0.0f64; 5];

        // bases and reduced moments
        for q in 2..=4 {
            if reduce::is_full_order(net, q) {
                continue;
            }
            let expected = prima(&dense, q, 0.0).unwrap();
            let found = prima::krylov(&sparse, q, 0.0).unwrap();
            assert_eq!(found.x.ncols(), expected.x.ncols(), "net {} at q = {q}", net.name);
            figures[0] = figures[0].max(span_distance(&expected.x, &found.x));
            figures[1] = figures[1].max(moment_distance(&expected.model(), &found.model(), 2 * q));
            compared += 1;
        }

        // moments of the net, Elmore delays and Y(jw)
        let expected = moments::block_moments(&dense.g, &dense.c, &dense.b, 5).unwrap();
        figures[2] = moment_gap(&expected, &moments::operator_moments(&sparse, 5).unwrap());
        for load_cap in [0.0, 5e-15] {
            figures[3] = figures[3].max(relative(&dense_elmore(net, load_cap), &moments::elmore(net, load_cap).unwrap()));
        }
        for w in reduce::order_frequencies(20e-12) {
            let s = Complex::new(0.0, w * 1e-12);
            let y = moments::transfer(&dense.g, &dense.c, &dense.b, s).unwrap();
            figures[4] = figures[4].max(relative_complex(&y, &sparse.transfer(s).unwrap()));
        }

        // report a miss, listed or not
        for (total, figure) in worst.iter_mut().zip(figures) {
            *total = total.max(figure);
        }
        let misses: Vec<String> = FIGURES.iter().zip(figures).filter(|(_, f)| !(*f <= 1e-12)).map(|(name, f)| format!("{name} {f:.1e}")).collect();
        if !misses.is_empty() {
            let state = if listed.contains(&net.name) { "listed miss" } else { "MISS, not listed" };
            println!("{state}: net {} ({} nodes): {}", net.name, net.nodes.len(), misses.join(", "));
            if !listed.contains(&net.name) {
                unlisted.push(net.name.clone());
            }
        }
    }
    println!(
        "{} nets, {compared} reductions, worst: {}",
        nets.len(),
        FIGURES.iter().zip(worst).map(|(name, f)| format!("{name} {f:.1e}")).collect::<Vec<_>>().join(", ")
    );
    assert!(compared >= 30, "{compared} reductions");
    assert!(unlisted.is_empty(), "nets past 1e-12 and not in signoff/pending: {unlisted:?}");
}

/// Exact moments of a small system from its floating-point entries.
fn exact_net_moments(system: &odrin::reduce::System, count: usize) -> Vec<DMatrix<f64>> {
    let exact = |m: &DMatrix<f64>| -> common::Exact {
        (0..m.nrows()).map(|i| (0..m.ncols()).map(|j| num_rational::BigRational::from_float(m[(i, j)]).unwrap()).collect()).collect()
    };
    common::exact_moments(&exact(&system.g), &exact(&system.c), &exact(&system.b), count).iter().map(common::to_float).collect()
}

/// Each listed net's moments, sparse and dense, against exact rational
/// moments. A net whose sparse moments are more than 1e-12 from exact stands
/// on the open list as `miss:test-sparse-exact-NET` too.
#[test]
fn listed_misses_against_exact_moments() {
    println!("net moments of each listed net, sparse and dense, against exact rational moments");
    let listed_nets = listed_misses();
    let listed_exact = listed("miss:test-sparse-exact-net");
    assert!(!listed_nets.is_empty());
    // one thread a net, because exact moments of 60 nodes take tens of seconds
    let nets: Vec<Net> = case_nets().into_iter().filter(|net| listed_nets.contains(&net.name)).collect();
    let errors: Vec<(f64, f64)> = std::thread::scope(|scope| {
        let handles: Vec<_> = nets
            .iter()
            .map(|net| {
                scope.spawn(move || {
                    let dense = mna::admittance_scaled(net).unwrap();
                    let sparse = SparseSystem::from_net(net).unwrap();
                    let exact = exact_net_moments(&sparse.to_dense(), 5);
                    let dense_error = moment_gap(&exact, &moments::block_moments(&dense.g, &dense.c, &dense.b, 5).unwrap());
                    let sparse_error = moment_gap(&exact, &moments::operator_moments(&sparse, 5).unwrap());
                    (dense_error, sparse_error)
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap()).collect()
    });
    let mut unlisted = Vec::new();
    for (net, (dense_error, sparse_error)) in nets.iter().zip(errors) {
        let state = match (sparse_error <= 1e-12, listed_exact.contains(&net.name)) {
            (true, _) => "",
            (false, true) => ", sparse past 1e-12: listed miss",
            (false, false) => ", sparse past 1e-12: MISS, not listed",
        };
        println!("net {}: dense {dense_error:.1e}, sparse {sparse_error:.1e} from exact{state}", net.name);
        if !(sparse_error <= 1e-12) && !listed_exact.contains(&net.name) {
            unlisted.push(net.name.clone());
        }
    }
    assert!(unlisted.is_empty(), "sparse moments past 1e-12 from exact, and not in signoff/pending: {unlisted:?}");
}

#[test]
fn inductor_nets_go_through_the_general_lu() {
    println!("a ladder with two inductors: the sparse LU against the dense LU");
    let mut net = generate::ladder("rl", 30, 50.0, 2e-15, 7).unwrap();
    net.inductors.push(Inductor { a: 3, b: 4, henries: 1e-9 });
    net.inductors.push(Inductor { a: 10, b: 11, henries: 2e-9 });
    let dense = mna::admittance_scaled(&net).unwrap();
    let sparse = SparseSystem::from_net(&net).unwrap();
    assert_eq!(sparse.factor_entries(), None);
    for q in 2..=4 {
        let expected = prima(&dense, q, 0.0).unwrap();
        let found = prima::krylov(&sparse, q, 0.0).unwrap();
        let span = span_distance(&expected.x, &found.x);
        let moments = moment_distance(&expected.model(), &found.model(), 2 * q);
        println!("q = {q}: span {span:.1e}, moments {moments:.1e}");
        assert!(span <= 1e-12 && moments <= 1e-12);
    }
    let s = Complex::new(0.0, 0.05);
    let y = moments::transfer(&dense.g, &dense.c, &dense.b, s).unwrap();
    assert!(relative_complex(&y, &sparse.transfer(s).unwrap()) <= 1e-12);
}

#[test]
fn a_net_of_100k_nodes_reduces_and_passes_the_passivity_check() {
    println!("ladder of 100,000 sections at q = 4, and a tree of 100,000 nodes with four loads at q = 2");
    let ladder = generate::ladder("long", 100_000, 2.0, 0.1e-15, 3).unwrap();
    let reduction = reduce::reduce_net(&ladder, 4, 0.0).unwrap();
    assert_eq!(reduction.order, 8);
    let shape = generate::TreeShape { trunk: 40_000, branches: vec![15_000; 4] };
    let tree = generate::tree("wide", &shape, 2.0, 0.1e-15, 5).unwrap();
    assert!(tree.nodes.len() >= 100_000);
    let reduction = reduce::reduce_net(&tree, 2, 0.0).unwrap();
    assert_eq!(reduction.order, 10);
    let elmore = moments::elmore(&tree, 0.0).unwrap();
    println!("tree Elmore delays {elmore:?}");
    assert!(elmore.iter().all(|&d| d > 0.0));
}

#[test]
fn order_choice_on_a_net_of_100k_nodes() {
    println!("--q auto on a tree of 100,000 nodes and four loads, and its Y(jw) against faer's complex LU");
    let shape = generate::TreeShape { trunk: 40_000, branches: vec![15_000; 4] };
    let tree = generate::tree("wide", &shape, 0.02, 0.01e-15, 5).unwrap();
    let model = red::build(&tree, "generated", OrderRequest::Auto, 0.0, 20e-12).unwrap();
    println!("q = {} ({}), order {}", model.q, model.q_criterion, model.order);
    assert_eq!(model.q_criterion, "full Y(jw) within 0.5%");
    assert_eq!(model.fit_slew, 20e-12);
    assert_eq!(model.order_frequencies.len(), 7);
    assert!(!model.full_order && model.order >= 10);

    // the full net's admittance both ways at the top frequency
    let s = Complex::new(0.0, reduce::order_frequencies(20e-12)[6] * 1e-12);
    let by_ldl = SparseSystem::from_net(&tree).unwrap().transfer(s).unwrap();
    let by_lu = SparseSystem::from_net_by_lu(&tree).unwrap().transfer(s).unwrap();
    let distance = relative_complex(&by_lu, &by_ldl);
    println!("Y(jw) of the L D L^T against the LU: {distance:.1e}");
    assert!(distance <= 1e-9, "{distance}");
}

#[test]
fn a_model_too_large_or_a_net_too_large_for_memory_is_refused() {
    println!("a model past 2000 states, and a basis past the free memory, refused before any allocation");
    let mut net = generate::ladder("pins", 4000, 10.0, 1e-15, 1).unwrap();
    let taps: Vec<usize> = (1..=250).map(|k| k * 15).collect();
    for (k, &node) in taps.iter().enumerate() {
        net.ports.push(Port { name: format!("tap{k}"), node, role: Role::Load });
    }
    let text = reduce::reduce_net(&net, 8, 0.0).unwrap_err().to_string();
    println!("{text}");
    assert!(text.contains("would have 2016 states, above the 2000"), "{text}");
    assert!(reduce::memory::plan(&net, 7).is_ok());

    // 4M nodes and 250 taps at q = 8: the basis alone is about 256 GB
    let mut big = generate::ladder("huge", 4_000_000, 1.0, 1e-16, 1).unwrap();
    for k in 0..248 {
        big.ports.push(Port { name: format!("tap{k}"), node: 1000 + 10_000 * k, role: Role::Load });
    }
    let estimate = reduce::memory::estimate(&big, 8);
    println!("estimate {:.1} GB for {} states", estimate.bytes as f64 / 1e9, estimate.states);
    assert_eq!(estimate.states, 2000);
    match reduce::reduce_net(&big, 8, 0.0) {
        Err(ReduceError::Memory(text)) => {
            println!("{text}");
            assert!(text.starts_with("net huge at q = 8: the reduction needs about"), "{text}");
        }
        other => panic!("expected a memory refusal, got {:?}", other.map(|r| r.order)),
    }
}

#[test]
fn a_numerically_singular_net_is_refused_with_the_node_name() {
    println!("a ladder with one resistor of 1e-13 ohm among 1 Mohm ones, in two places");
    for section in [3, 17] {
        let mut net = generate::ladder("short", 20, 1e6, 1e-15, 1).unwrap();
        net.resistors[section].ohms = 1e-13;
        let text = reduce::reduce_net(&net, 2, 0.0).unwrap_err().to_string();
        println!("{text}");
        assert!(text.starts_with("net short: G is singular at node n"), "{text}");
        let text = moments::elmore(&net, 0.0).unwrap_err().to_string();
        assert!(text.contains("singular at node n"), "{text}");
    }
}

#[test]
fn paired_moments_equal_the_moments_of_repeated_solves() {
    println!("M_(i+j+1) = X_i^T J C X_j against 2q + 1 solves, on an RC tree, an RC mesh and a net with inductors");
    let mut nets = vec![generate::tree("t", &generate::TreeShape { trunk: 30, branches: vec![20, 10, 5] }, 100.0, 5e-15, 2).unwrap()];
    let mut mesh = generate::ladder("m", 40, 80.0, 3e-15, 4).unwrap();
    mesh.resistors.push(odrin::net::Resistor { a: 5, b: 30, ohms: 500.0 });
    nets.push(mesh);
    let mut coil = generate::ladder("l", 30, 50.0, 2e-15, 7).unwrap();
    coil.inductors.push(Inductor { a: 3, b: 4, henries: 1e-9 });
    nets.push(coil);
    for net in &nets {
        let system = SparseSystem::from_net(net).unwrap();
        for count in [1, 2, 5, 9] {
            let paired = moments::paired_moments(&system, net.nodes.len(), count).unwrap();
            let repeated = moments::operator_moments(&system, count).unwrap();
            let gap = moment_gap(&repeated, &paired);
            println!("net {} with {count} moments: {gap:.1e}", net.name);
            assert_eq!(paired.len(), count);
            assert!(gap <= 1e-12, "net {}: {gap}", net.name);
        }
    }
}

#[test]
fn a_basis_grown_block_by_block_projects_as_a_fresh_one() {
    println!("the model of q blocks from a growing basis against PRIMA run to q, q = 2 to 6, on a tree and a net with inductors");
    let tree = generate::tree("t", &generate::TreeShape { trunk: 60, branches: vec![40, 30, 20] }, 50.0, 4e-15, 9).unwrap();
    let mut coil = generate::ladder("l", 50, 40.0, 2e-15, 3).unwrap();
    coil.inductors.push(Inductor { a: 10, b: 11, henries: 2e-9 });
    for net in [tree, coil] {
        let system = SparseSystem::from_net(&net).unwrap();
        let mut growing = prima::Arnoldi::start(&system, 0.0).unwrap();
        for q in 2..=6 {
            while growing.blocks() < q && growing.extend().unwrap() {}
            let grown = growing.model();
            let fresh = prima::krylov(&system, q, 0.0).unwrap().model();
            let gap = (&grown.g - &fresh.g).amax() / fresh.g.amax() + (&grown.c - &fresh.c).amax() / fresh.c.amax();
            println!("net {} at q = {q}: {gap:.1e}", net.name);
            assert!(gap <= 1e-12 && grown.b == fresh.b, "net {} at q = {q}", net.name);
        }
    }
}
