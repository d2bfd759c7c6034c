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

// Routed trees and meshes of a given size

fn degrees(net: &Net) -> Vec<usize> {
    let mut degree = vec![0; net.nodes.len()];
    for r in &net.resistors {
        degree[r.a] += 1;
        degree[r.b] += 1;
    }
    degree
}

/// Resistors that close a loop, counted with a union-find over the nodes.
fn loops(net: &Net) -> usize {
    let mut parent: Vec<usize> = (0..net.nodes.len()).collect();
    fn root(parent: &mut [usize], mut i: usize) -> usize {
        while parent[i] != i {
            parent[i] = parent[parent[i]];
            i = parent[i];
        }
        i
    }
    let mut closing = 0;
    for r in &net.resistors {
        let (a, b) = (root(&mut parent, r.a), root(&mut parent, r.b));
        if a == b {
            closing += 1;
        } else {
            parent[a] = b;
        }
    }
    closing
}

fn assert_ports_named_in_order(net: &Net, ports: usize) {
    let expected: Vec<String> =
        std::iter::once("drv".to_string()).chain((0..ports - 1).map(|i| format!("ld{i}"))).collect();
    let names: Vec<&str> = net.ports.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, expected);
    assert_eq!(net.driver().role, Role::Driver);
    assert!(net.loads().iter().all(|p| p.role == Role::Load));
    let mut nodes: Vec<usize> = net.ports.iter().map(|p| p.node).collect();
    nodes.sort();
    nodes.dedup();
    assert_eq!(nodes.len(), ports, "two ports share a node");
}

#[test]
fn routed_tree_has_exactly_the_nodes_and_ports_asked_for() {
    for (nodes, ports) in [(2, 2), (6, 4), (7, 4), (1_000, 2), (1_000, 9), (10_000, 33), (10_000, 5_001), (100_000, 17)] {
        let net = generate::routed_tree("rt", nodes, ports, 2.0, 1e-16, 3).unwrap();
        println!("routed tree of {nodes} nodes and {ports} ports: {} resistors", net.resistors.len());
        assert_eq!(net.nodes.len(), nodes);
        assert_ports_named_in_order(&net, ports);
        assert_eq!((net.resistors.len(), net.capacitors.len()), (nodes - 1, nodes - 1));
        assert_eq!(loops(&net), 0);
        assert_eq!(depths(&net).iter().filter(|&&d| d == usize::MAX).count(), 0);

        // find every load at a leaf and no other leaf
        let degree = degrees(&net);
        let leaves: Vec<usize> = (0..nodes).filter(|&i| degree[i] == 1 && i != net.driver().node).collect();
        let mut loads: Vec<usize> = net.loads().iter().map(|p| p.node).collect();
        loads.sort();
        assert_eq!(leaves, loads);
        assert_eq!(degree[net.driver().node], 1);
    }
}

#[test]
fn routed_tree_keeps_its_loads_apart() {
    let (nodes, ports) = (10_000, 9);
    let net = generate::routed_tree("rt", nodes, ports, 2.0, 1e-16, 11).unwrap();
    let mean = nodes / (2 * (ports - 1) - 1);
    let mut adjacent = vec![Vec::new(); nodes];
    for r in &net.resistors {
        adjacent[r.a].push(r.b);
        adjacent[r.b].push(r.a);
    }

    // walk from every load to the others
    let mut closest = usize::MAX;
    for load in net.loads() {
        let mut distance = vec![usize::MAX; nodes];
        distance[load.node] = 0;
        let mut queue = std::collections::VecDeque::from([load.node]);
        while let Some(node) = queue.pop_front() {
            for &next in &adjacent[node] {
                if distance[next] == usize::MAX {
                    distance[next] = distance[node] + 1;
                    queue.push_back(next);
                }
            }
        }
        let nearest = net.loads().iter().filter(|p| p.node != load.node).map(|p| distance[p.node]).min().unwrap();
        closest = closest.min(nearest);
    }
    println!("{ports} ports in {nodes} nodes: stretches of {mean} sections on average, loads {closest} sections apart at least");
    assert!(closest >= mean / 2, "two loads are {closest} sections apart");
}

#[test]
fn routed_tree_limits() {
    let good = generate::routed_tree("rt", 6, 4, 2.0, 1e-16, 1).unwrap();
    println!("4 ports in 6 nodes: {:?}", good.nodes);
    for (nodes, ports, ohms, farads, expected) in [
        (5, 4, 2.0, 1e-16, "of 4 ports needs at least 6 nodes, not 5"),
        (1, 2, 2.0, 1e-16, "of 2 ports needs at least 2 nodes, not 1"),
        (0, 2, 2.0, 1e-16, "needs at least 2 nodes, not 0"),
        (10, 1, 2.0, 1e-16, "2 or more ports, not 1"),
        (10, 0, 2.0, 1e-16, "2 or more ports, not 0"),
        (10, usize::MAX, 2.0, 1e-16, "needs at least 18446744073709551615 nodes"),
        (10, 3, 0.0, 1e-16, "ohms per section must be positive"),
        (10, 3, -2.0, 1e-16, "ohms per section must be positive"),
        (10, 3, 2.0, 0.0, "farads per section must be positive"),
        (10, 3, 2.0, f64::NAN, "farads per section must be positive"),
    ] {
        let message = generate::routed_tree("bad", nodes, ports, ohms, farads, 1).unwrap_err().to_string();
        println!("refused: {message}");
        assert!(message.contains(expected), "{message}");
    }
}

#[test]
fn mesh_has_exactly_the_nodes_and_ports_asked_for() {
    for (nodes, ports, side) in
        [(4, 2, 2), (4, 4, 2), (9, 9, 3), (9, 5, 3), (1_000, 2, 3), (1_000, 65, 9), (10_000, 10, 12), (100_000, 100, 39)]
    {
        let net = generate::mesh("m", nodes, ports, 2.0, 1e-16, 3).unwrap();
        println!("mesh of {nodes} nodes and {ports} ports: {} resistors, {} loops", net.resistors.len(), loops(&net));
        assert_eq!(generate::mesh_side("m", nodes, ports).unwrap(), side);
        assert_eq!(net.nodes.len(), nodes);
        assert_ports_named_in_order(&net, ports);
        assert!(net.resistors.len() >= nodes, "{} resistors", net.resistors.len());
        assert_eq!(loops(&net), (side - 1) * (side - 1));
        assert_eq!(net.resistors.len(), nodes - 1 + loops(&net));
        assert_eq!(net.capacitors.len(), nodes - 1);
        assert!(net.capacitors.iter().all(|c| c.node != net.driver().node));

        // find every port at a junction, where two to four straps meet
        let degree = degrees(&net);
        assert!(net.ports.iter().all(|p| (2..=4).contains(&degree[p.node])));
        assert_eq!(degree.iter().filter(|&&d| d > 2).count(), if side > 2 { side * side - 4 } else { 0 });
    }
}

#[test]
fn mesh_limits() {
    for (nodes, ports, ohms, farads, expected) in [
        (8, 9, 2.0, 1e-16, "a mesh of 8 nodes holds at most 4 ports (2 by 2 junctions), not 9"),
        (8, 5, 2.0, 1e-16, "holds at most 4 ports"),
        (3, 2, 2.0, 1e-16, "at least 4 nodes (2 by 2 junctions), not 3"),
        (0, 2, 2.0, 1e-16, "at least 4 nodes (2 by 2 junctions), not 0"),
        (100, 1, 2.0, 1e-16, "2 or more ports, not 1"),
        (100, usize::MAX, 2.0, 1e-16, "holds at most 100 ports"),
        (100, 3, 0.0, 1e-16, "ohms per section must be positive"),
        (100, 3, 2.0, -1e-16, "farads per section must be positive"),
    ] {
        let message = generate::mesh("bad", nodes, ports, ohms, farads, 1).unwrap_err().to_string();
        println!("refused: {message}");
        assert!(message.contains(expected), "{message}");
    }
}

#[test]
fn sized_nets_keep_the_jitter_band() {
    let tree = generate::routed_tree("rt", 5_000, 5, 2.0, 1e-16, 9).unwrap();
    let mesh = generate::mesh("m", 5_000, 5, 2.0, 1e-16, 9).unwrap();
    for net in [&tree, &mesh] {
        let (low, high) = assert_jitter_bounds(net, 2.0, 1e-16);
        println!("{}: factors {low:.4} to {high:.4}", net.name);
        assert!(low < 0.91 && high > 1.09, "factors {low} to {high}");
    }
}

#[test]
fn sized_nets_follow_the_seed() {
    let tree = |seed| spef::write(&[generate::routed_tree("rt", 3_000, 6, 2.0, 1e-16, seed).unwrap()], "gen");
    let mesh = |seed| spef::write(&[generate::mesh("m", 3_000, 6, 2.0, 1e-16, seed).unwrap()], "gen");
    assert_eq!(tree(7), tree(7));
    assert_eq!(mesh(7), mesh(7));
    println!("seed 7 gives the same routed tree and mesh text twice");
    assert_ne!(tree(7), tree(8));
    assert_ne!(mesh(7), mesh(8));
    println!("seed 8 gives other text");
}

// The gen command

fn odrin_gen(args: &[&str]) -> std::process::Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_odrin")).arg("gen").args(args).output().unwrap()
}

fn scratch(name: &str) -> std::path::PathBuf {
    let folder = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("gen-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

#[test]
fn gen_writes_sized_nets_that_read_back() {
    for (shape, nodes, ports, said) in [
        ("routed-tree", "1000", "9", "routed tree, 1000 nodes, 9 ports, 999 resistors"),
        ("mesh", "1000", "9", "mesh of 3 by 3 junctions, 1000 nodes, 9 ports, 1003 resistors"),
    ] {
        let output = scratch(&format!("{shape}.spef"));
        let result = odrin_gen(&[shape, "--name", "sized", "--nodes", nodes, "--ports", ports, "-o", output.to_str().unwrap()]);
        let stdout = String::from_utf8_lossy(&result.stdout);
        println!("gen {shape}: {}", stdout.trim());
        assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
        assert!(stdout.contains(said), "{stdout}");

        // read the file back with the net's own ports
        let file = spef::read(&output).unwrap();
        let net = file.net("sized").unwrap().to_net(None).unwrap();
        assert_eq!((net.nodes.len(), net.ports.len()), (1000, 9));
    }
}

#[test]
fn gen_refuses_garbled_arguments_and_writes_nothing() {
    for (case, args, expected) in [
        ("letters", vec!["routed-tree", "--nodes", "many", "--ports", "2"], "invalid value 'many'"),
        ("negative", vec!["mesh", "--nodes", "-5", "--ports", "2"], "unexpected argument '-5'"),
        ("no ports", vec!["mesh", "--nodes", "100"], "--ports"),
        ("one port", vec!["routed-tree", "--nodes", "100", "--ports", "1"], "2 or more ports, not 1"),
        ("zero nodes", vec!["routed-tree", "--nodes", "0", "--ports", "2"], "at least 2 nodes, not 0"),
        ("too many ports", vec!["mesh", "--nodes", "99", "--ports", "82"], "holds at most 81 ports"),
        ("zero ohms", vec!["mesh", "--nodes", "100", "--ports", "2", "--ohms", "0"], "ohms per section must be positive"),
        ("negative fF", vec!["routed-tree", "--nodes", "100", "--ports", "2", "--ff=-0.1"], "farads per section must be positive"),
        ("fF not a number", vec!["routed-tree", "--nodes", "100", "--ports", "2", "--ff", "x"], "invalid value 'x'"),
        ("unknown shape", vec!["star", "--nodes", "100", "--ports", "2"], "unrecognized subcommand 'star'"),
        ("past memory", vec!["routed-tree", "--nodes", "1000000000000000000", "--ports", "4"], "need about 400000000000.0 GB to generate"),
        ("ladder past memory", vec!["ladder", "--sections", "1000000000000000", "--ohms", "1", "--ff", "1"], "need about 400000000.0 GB"),
    ] {
        let output = scratch(&format!("{}.spef", case.replace(' ', "_")));
        let mut words = args.clone();
        words.extend(["--name", "bad", "-o", output.to_str().unwrap()]);
        let result = odrin_gen(&words);
        let message = String::from_utf8_lossy(&result.stderr);
        println!("{case}: {}", message.lines().next().unwrap_or(""));
        assert!(!result.status.success(), "{case} was accepted");
        assert!(message.contains(expected), "{case}: {message}");
        assert!(!output.exists(), "{case} left {}", output.display());
    }
}

#[test]
fn an_output_that_is_a_folder_is_refused_before_any_work() {
    println!("gen, reduce and import with -o naming a folder");
    let folder = scratch("folder");
    std::fs::create_dir_all(&folder).unwrap();
    let folder = folder.to_str().unwrap();
    let cases = [
        vec!["gen", "mesh", "--name", "m", "--nodes", "100", "--ports", "4", "-o", folder],
        vec!["reduce", "tests/cases/net_ladder3.spef", "-o", folder],
        vec!["import", "tests/cases/magic/garbled/small.ext", "tests/cases/magic/garbled/small.res.ext", "--net", "x", "--ports", "a,b", "-o", folder],
    ];
    for args in cases {
        let result = std::process::Command::new(env!("CARGO_BIN_EXE_odrin")).args(&args).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap();
        let stderr = String::from_utf8_lossy(&result.stderr);
        println!("{}: {}", args[0], stderr.trim());
        assert!(!result.status.success());
        assert!(stderr.contains("that is a folder; give a file"), "{stderr}");
    }
}
