// Net generator tests

use std::collections::HashMap;

use odrin::net::generate::{self, TreeShape};
use odrin::net::spef;
use odrin::net::{Net, Role};

fn port_names(net: &Net) -> Vec<(&str, Role)> {
    net.ports.iter().map(|p| (p.name.as_str(), p.role)).collect()
}

/// Sections on the resistive path from `drv` to every node.
fn depths(net: &Net) -> Vec<usize> {
    let mut adjacent: HashMap<usize, Vec<usize>> = HashMap::new();
    for r in &net.resistors {
        adjacent.entry(r.a).or_default().push(r.b);
        adjacent.entry(r.b).or_default().push(r.a);
    }
    let mut depth = vec![usize::MAX; net.nodes.len()];
    let mut queue = std::collections::VecDeque::from([net.driver().node]);
    depth[net.driver().node] = 0;
    while let Some(node) = queue.pop_front() {
        for &next in adjacent.get(&node).into_iter().flatten() {
            if depth[next] == usize::MAX {
                depth[next] = depth[node] + 1;
                queue.push_back(next);
            }
        }
    }
    depth
}

fn assert_jitter_bounds(net: &Net, ohms: f64, farads: f64) -> (f64, f64) {
    let mut low: f64 = 2.0;
    let mut high: f64 = 0.0;
    let factors = net.resistors.iter().map(|r| r.ohms / ohms).chain(net.capacitors.iter().map(|c| c.farads / farads));
    for factor in factors {
        assert!((0.9 - 1e-12..=1.1 + 1e-12).contains(&factor), "factor {factor} of net {}", net.name);
        low = low.min(factor);
        high = high.max(factor);
    }
    (low, high)
}

#[test]
fn ladder_runs_from_drv_to_ld0() {
    let net = generate::ladder("ladder10", 10, 500.0, 22e-15, 1).unwrap();
    println!("{}: nodes {:?}", net.name, net.nodes);
    assert_eq!(port_names(&net), vec![("drv", Role::Driver), ("ld0", Role::Load)]);
    let expected: Vec<String> = std::iter::once("drv".to_string())
        .chain((1..10).map(|i| format!("n{i}")))
        .chain(std::iter::once("ld0".to_string()))
        .collect();
    assert_eq!(net.nodes, expected);
    assert_eq!((net.resistors.len(), net.capacitors.len()), (10, 10));
    assert_eq!(depths(&net)[net.loads()[0].node], 10);

    // find a capacitor at the far end of every section, none at the driver
    let mut at: Vec<usize> = net.capacitors.iter().map(|c| c.node).collect();
    at.sort();
    assert_eq!(at, (1..=10).collect::<Vec<_>>());
}

#[test]
fn ladder_limits() {
    let one = generate::ladder("one", 1, 100.0, 1e-15, 1).unwrap();
    println!("one section: nodes {:?}", one.nodes);
    assert_eq!(one.nodes, vec!["drv", "ld0"]);

    for (sections, ohms, farads, expected) in [
        (0, 100.0, 1e-15, "at least one section"),
        (3, 0.0, 1e-15, "ohms per section must be positive"),
        (3, -5.0, 1e-15, "ohms per section must be positive"),
        (3, f64::NAN, 1e-15, "ohms per section must be positive"),
        (3, 100.0, 0.0, "farads per section must be positive"),
        (3, 100.0, f64::INFINITY, "farads per section must be positive"),
    ] {
        let message = generate::ladder("bad", sections, ohms, farads, 1).unwrap_err().to_string();
        println!("refused: {message}");
        assert!(message.contains(expected), "{message}");
    }
}

#[test]
fn tree_branches_to_every_load() {
    let shape = TreeShape { trunk: 3, branches: vec![2, 5, 1] };
    let net = generate::tree("tree3", &shape, 120.0, 3.3e-15, 4).unwrap();
    println!("{}: nodes {:?}", net.name, net.nodes);
    assert_eq!(
        port_names(&net),
        vec![("drv", Role::Driver), ("ld0", Role::Load), ("ld1", Role::Load), ("ld2", Role::Load)]
    );
    assert_eq!(net.nodes.len(), 1 + 3 + 2 + 5 + 1);
    assert_eq!(net.resistors.len(), 3 + 2 + 5 + 1);

    // count trunk plus own branch to every load
    let depth = depths(&net);
    let loads: Vec<usize> = net.loads().iter().map(|p| depth[p.node]).collect();
    assert_eq!(loads, vec![5, 8, 4]);

    // join three branches and the trunk at n3
    let branch = net.node_index("n3").unwrap();
    let touching = net.resistors.iter().filter(|r| r.a == branch || r.b == branch).count();
    assert_eq!(touching, 4);

    let two = generate::tree("tree2", &TreeShape { trunk: 1, branches: vec![1, 1] }, 100.0, 1e-15, 4).unwrap();
    println!("two loads: nodes {:?}", two.nodes);
    assert_eq!(two.nodes, vec!["drv", "n1", "ld0", "ld1"]);
}

#[test]
fn tree_limits() {
    for (shape, expected) in [
        (TreeShape { trunk: 0, branches: vec![1, 1] }, "at least one trunk section"),
        (TreeShape { trunk: 2, branches: vec![3] }, "at least two branches, not 1"),
        (TreeShape { trunk: 2, branches: vec![3, 0] }, "branch 1 needs at least one section"),
    ] {
        let message = generate::tree("bad", &shape, 100.0, 1e-15, 1).unwrap_err().to_string();
        println!("refused: {message}");
        assert!(message.contains(expected), "{message}");
    }
    let message = generate::tree("bad", &TreeShape { trunk: 1, branches: vec![1, 1] }, -1.0, 1e-15, 1).unwrap_err();
    assert!(message.to_string().contains("ohms per section must be positive"), "{message}");
}

#[test]
fn values_stay_within_ten_percent() {
    let mut low: f64 = 2.0;
    let mut high: f64 = 0.0;
    for seed in 0..20 {
        let net = generate::ladder("ladder", 100, 500.0, 22e-15, seed).unwrap();
        let (l, h) = assert_jitter_bounds(&net, 500.0, 22e-15);
        low = low.min(l);
        high = high.max(h);
        let shape = TreeShape { trunk: 4, branches: vec![6, 3, 9] };
        let net = generate::tree("tree", &shape, 80.0, 4e-15, seed).unwrap();
        let (l, h) = assert_jitter_bounds(&net, 80.0, 4e-15);
        low = low.min(l);
        high = high.max(h);
    }
    println!("factors over 20 seeds: {low:.4} to {high:.4}");

    // check that the jitter spans the whole band
    assert!(low < 0.91 && high > 1.09, "factors {low} to {high}");
}

#[test]
fn same_seed_same_spef() {
    let shape = TreeShape { trunk: 2, branches: vec![3, 4, 2] };
    let ladder = |seed| spef::write(&[generate::ladder("ladder10", 10, 500.0, 22e-15, seed).unwrap()], "gen");
    let tree = |seed| spef::write(&[generate::tree("tree3", &shape, 120.0, 3.3e-15, seed).unwrap()], "gen");

    assert_eq!(ladder(7), ladder(7));
    assert_eq!(tree(7), tree(7));
    println!("seed 7 gives the same ladder and tree text twice");

    assert_ne!(ladder(7), ladder(8));
    assert_ne!(tree(7), tree(8));
    println!("seed 8 gives other text");

    // check that the seed moves values, never the shape
    let a = generate::ladder("ladder10", 10, 500.0, 22e-15, 7).unwrap();
    let b = generate::ladder("ladder10", 10, 500.0, 22e-15, 8).unwrap();
    assert_eq!(a.nodes, b.nodes);
    assert!(a.resistors.iter().zip(&b.resistors).all(|(x, y)| (x.a, x.b) == (y.a, y.b) && x.ohms != y.ohms));
}
