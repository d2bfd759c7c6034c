// Generated RC ladders, trees, meshes and buses

use super::network::{Capacitor, Coupling, Net, NetError, Port, Resistor, Role};
use super::spef::{FARADS, OHMS};
use crate::seeded::SplitMix64;

/// Sections, trunk first, for `tree`. Branch i ends at load `ld<i>`.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct TreeShape {
    pub trunk: usize,
    pub branches: Vec<usize>,
}

struct Builder {
    net: Net,
    random: SplitMix64,
    ohms: f64,
    farads: f64,
    internal: usize,
    prefix: String,
}

impl Builder {
    fn new(name: &str, ohms: f64, farads: f64, seed: u64) -> Result<Builder, NetError> {
        if !(ohms.is_finite() && ohms > 0.0) {
            return Err(NetError(format!("net {name}: ohms per section must be positive, not {ohms}")));
        }
        if !(farads.is_finite() && farads > 0.0) {
            return Err(NetError(format!("net {name}: farads per section must be positive, not {farads}")));
        }
        let net = Net { name: name.to_string(), ..Net::default() };
        Ok(Builder { net, random: SplitMix64::new(seed), ohms, farads, internal: 0, prefix: "n".to_string() })
    }

    fn port(&mut self, name: &str, role: Role) -> usize {
        self.net.nodes.push(name.to_string());
        let node = self.net.nodes.len() - 1;
        self.net.ports.push(Port { name: name.to_string(), node, role });
        node
    }

    fn internal(&mut self) -> usize {
        self.internal += 1;
        self.net.nodes.push(format!("{}{}", self.prefix, self.internal));
        self.net.nodes.len() - 1
    }

    fn jitter(&mut self) -> f64 {
        jitter(&mut self.random)
    }

    /// One resistor from `from` to `to` and a capacitor at `to`.
    fn section(&mut self, from: usize, to: usize) {
        self.resistor(from, to);
        self.capacitor(to);
    }

    fn resistor(&mut self, from: usize, to: usize) {
        let ohms = self.ohms * self.jitter();
        self.net.resistors.push(Resistor { a: from, b: to, ohms });
    }

    fn capacitor(&mut self, node: usize) {
        let farads = self.farads * self.jitter();
        self.net.capacitors.push(Capacitor { node, farads });
    }

    /// A chain of `sections` from `start`, ending at a new internal node.
    fn run(&mut self, start: usize, sections: usize) -> usize {
        let mut node = start;
        for _ in 0..sections {
            let next = self.internal();
            self.section(node, next);
            node = next;
        }
        node
    }

    /// A chain of `sections` from `start`, ending at a load port.
    fn chain(&mut self, start: usize, sections: usize, load: &str) {
        let mut node = start;
        for _ in 1..sections {
            let next = self.internal();
            self.section(node, next);
            node = next;
        }
        let end = self.port(load, Role::Load);
        self.section(node, end);
    }

    fn finish(self) -> Result<Net, NetError> {
        self.net.validate()?;
        Ok(self.net)
    }
}

/// An RC ladder from `drv` to `ld0`, each section's R and C jittered by up
/// to 10% from `seed`.
pub fn ladder(
    name: &str,
    sections: usize,
    ohms_per_section: f64,
    farads_per_section: f64,
    seed: u64,
) -> Result<Net, NetError> {
    if sections == 0 {
        return Err(NetError(format!("net {name}: a ladder needs at least one section")));
    }
    let mut builder = Builder::new(name, ohms_per_section, farads_per_section, seed)?;
    let driver = builder.port("drv", Role::Driver);
    builder.chain(driver, sections, "ld0");
    builder.finish()
}

/// A branched RC tree: a trunk from `drv` to the branch point, then one
/// branch to each load, jittered like `ladder`.
pub fn tree(
    name: &str,
    shape: &TreeShape,
    ohms_per_section: f64,
    farads_per_section: f64,
    seed: u64,
) -> Result<Net, NetError> {
    if shape.trunk == 0 {
        return Err(NetError(format!("net {name}: a tree needs at least one trunk section")));
    }
    if shape.branches.len() < 2 {
        return Err(NetError(format!("net {name}: a tree needs at least two branches, not {}", shape.branches.len())));
    }
    if let Some(i) = shape.branches.iter().position(|&sections| sections == 0) {
        return Err(NetError(format!("net {name}: branch {i} needs at least one section")));
    }
    let mut builder = Builder::new(name, ohms_per_section, farads_per_section, seed)?;

    // lay the trunk
    let mut node = builder.port("drv", Role::Driver);
    for _ in 0..shape.trunk {
        let next = builder.internal();
        builder.section(node, next);
        node = next;
    }

    // add one branch per load
    for (i, &sections) in shape.branches.iter().enumerate() {
        builder.chain(node, sections, &format!("ld{i}"));
    }
    builder.finish()
}

/// Sections per strap span that a mesh aims for when it picks its grid.
const MESH_SPAN_SECTIONS: usize = 32;

/// Junctions on each side of the square grid of `mesh`: enough for the
/// ports, and otherwise as many as keep about 32 sections in a span.
pub fn mesh_side(name: &str, nodes: usize, ports: usize) -> Result<usize, NetError> {
    if ports < 2 {
        return Err(NetError(format!("net {name}: a mesh needs a driver and a load, so 2 or more ports, not {ports}")));
    }
    if nodes < 4 {
        return Err(NetError(format!("net {name}: a mesh needs at least 4 nodes (2 by 2 junctions), not {nodes}")));
    }
    let fitting = ceil_sqrt(ports);
    if fitting.saturating_mul(fitting) > nodes {
        let most = nodes.isqrt();
        return Err(NetError(format!(
            "net {name}: a mesh of {nodes} nodes holds at most {} ports ({most} by {most} junctions), not {ports}",
            most * most
        )));
    }
    Ok(fitting.max(2).max((nodes / (2 * MESH_SPAN_SECTIONS)).isqrt()))
}

/// The fewest nodes that a routed tree with `ports` ports can have.
pub fn routed_tree_minimum(ports: usize) -> usize {
    ports.saturating_sub(1).saturating_mul(2)
}

/// A routed signal net of exactly `nodes` nodes, ports included: `drv` at
/// the root and a load `ld<i>` at every leaf. The branch points fall at
/// random, and every stretch between them is a chain of at least one
/// section, so the net is mostly long chains when it has few ports.
pub fn routed_tree(name: &str, nodes: usize, ports: usize, ohms: f64, farads: f64, seed: u64) -> Result<Net, NetError> {
    if ports < 2 {
        return Err(NetError(format!("net {name}: a routed tree needs a driver and a load, so 2 or more ports, not {ports}")));
    }
    let minimum = routed_tree_minimum(ports);
    if nodes < minimum {
        return Err(NetError(format!("net {name}: a routed tree of {ports} ports needs at least {minimum} nodes, not {nodes}")));
    }
    let mut builder = Builder::new(name, ohms, farads, seed)?;
    builder.net.nodes.reserve(nodes);
    builder.net.resistors.reserve(nodes - 1);
    builder.net.capacitors.reserve(nodes - 1);

    // split stretches at random until every load has its leaf
    let loads = ports - 1;
    let mut stretches: Vec<(usize, usize)> = vec![(0, 1)];
    let mut leaf = vec![false, true];
    for _ in 1..loads {
        let pick = builder.random.int(0, stretches.len() as i64 - 1) as usize;
        let (parent, child) = stretches[pick];
        let (branch, end) = (leaf.len(), leaf.len() + 1);
        leaf.extend([false, true]);
        stretches[pick] = (parent, branch);
        stretches.push((branch, child));
        stretches.push((branch, end));
    }

    // share the sections out, each stretch between half and one and a half times the mean
    let weights: Vec<u64> = (0..stretches.len()).map(|_| 500 + builder.random.int(0, 999) as u64).collect();
    let extra = split(nodes - 1 - stretches.len(), &weights);

    // lay the stretches depth first from the driver
    let mut first = vec![0; leaf.len() + 1];
    for &(parent, _) in &stretches {
        first[parent + 1] += 1;
    }
    for i in 1..first.len() {
        first[i] += first[i - 1];
    }
    let mut order = vec![0; stretches.len()];
    let mut filled = first.clone();
    for (s, &(parent, _)) in stretches.iter().enumerate() {
        order[filled[parent]] = s;
        filled[parent] += 1;
    }
    let driver = builder.port("drv", Role::Driver);
    let mut stack = vec![(0, driver)];
    let mut laid = 0;
    while let Some((point, node)) = stack.pop() {
        for &s in &order[first[point]..first[point + 1]] {
            let child = stretches[s].1;
            let sections = 1 + extra[s];
            if leaf[child] {
                builder.chain(node, sections, &format!("ld{laid}"));
                laid += 1;
            } else {
                let end = builder.run(node, sections);
                stack.push((child, end));
            }
        }
    }
    builder.finish()
}

/// A clock mesh of exactly `nodes` nodes, ports included: horizontal and
/// vertical straps cross at a square grid of junctions, and each span
/// between two junctions is a chain of sections. `drv` sits at the middle
/// junction and the loads at junctions spread over the grid. Every node but
/// the driver carries one capacitor.
pub fn mesh(name: &str, nodes: usize, ports: usize, ohms: f64, farads: f64, seed: u64) -> Result<Net, NetError> {
    let side = mesh_side(name, nodes, ports)?;
    let mut builder = Builder::new(name, ohms, farads, seed)?;
    let junctions = side * side;
    let spans = 2 * side * (side - 1);
    builder.net.nodes.reserve(nodes);
    builder.net.resistors.reserve(nodes - junctions + spans);
    builder.net.capacitors.reserve(nodes - 1);

    // place the driver, then one load in each equal share of the other junctions
    let middle = (side / 2) * side + side / 2;
    let mut node_at = vec![usize::MAX; junctions];
    node_at[middle] = builder.port("drv", Role::Driver);
    let others = junctions - 1;
    let loads = ports - 1;
    for i in 0..loads {
        let low = i * others / loads;
        let high = (i + 1) * others / loads;
        let mut junction = builder.random.int(low as i64, high as i64 - 1) as usize;
        if junction >= middle {
            junction += 1;
        }
        node_at[junction] = builder.port(&format!("ld{i}"), Role::Load);
    }
    for slot in node_at.iter_mut().filter(|slot| **slot == usize::MAX) {
        *slot = builder.internal();
    }
    for (junction, &node) in node_at.iter().enumerate() {
        if junction != middle {
            builder.capacitor(node);
        }
    }

    // lay every span, rows first, with the sections shared out evenly
    let extra = split(nodes - junctions, &vec![1; spans]);
    let mut span = 0;
    for row in 0..side {
        for column in 0..side {
            let here = node_at[row * side + column];
            let mut neighbours = Vec::with_capacity(2);
            if column + 1 < side {
                neighbours.push(node_at[row * side + column + 1]);
            }
            if row + 1 < side {
                neighbours.push(node_at[(row + 1) * side + column]);
            }
            for there in neighbours {
                let end = builder.run(here, extra[span]);
                builder.resistor(end, there);
                span += 1;
            }
        }
    }
    builder.finish()
}

// met2 at minimum width and spacing, from $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech

/// Minimum width of met2, 140 nm (drc section, `width allm2,m2fill 140`, rule met2.1).
pub const MET2_WIDTH_UM: f64 = 0.14;

/// Minimum spacing of met2, 140 nm (drc section, `spacing allm2 allm2,obsm2,m2fill 140`, rule met2.2).
pub const MET2_SPACING_UM: f64 = 0.14;

/// 125 milliohm per square (extract section, `resist (allm2)/metal2 125`) over the width.
pub const MET2_OHMS_PER_UM: f64 = 0.125 / MET2_WIDTH_UM;

/// 17.5 aF/um^2 to the substrate (extract section, `defaultareacap allm2 metal2 17.5`) over the width.
pub const MET2_AREA_FARADS_PER_UM: f64 = 17.5e-18 * MET2_WIDTH_UM;

/// Fringe of a free edge to the substrate (extract section, `defaultperimeter allm2 metal2 37.76`).
pub const MET2_EDGE_FARADS_PER_UM: f64 = 37.76e-18;

/// Share of an edge's fringe to the substrate that gets past a neighbour at
/// minimum spacing. Magic's extractor keeps (2/pi) atan(0.02 x 17.5 x 0.14)
/// of it (`extRemoveSubcap`), where 17.5 is the `defaultareacap allm2 metal2`
/// of the extract section, and drops the rest.
pub const MET2_FACING_SHARE: f64 = 0.031_169_44;

/// Coupling of two neighbours at minimum spacing (extract section,
/// `defaultsidewall allm2 metal2 50 0.3`: 50 aF/um over the spacing plus 0.3 um).
pub const MET2_COUPLING_FARADS_PER_UM: f64 = 50e-18 / (MET2_SPACING_UM + 0.3);

/// Capacitance to the substrate of one um of a met2 line with one or two
/// neighbours: the area, the fringe of a free edge and the share of each
/// facing edge's fringe.
fn met2_ground_farads_per_um(neighbours: usize) -> f64 {
    let facing = neighbours as f64;
    MET2_AREA_FARADS_PER_UM + (2.0 - facing) * MET2_EDGE_FARADS_PER_UM + facing * MET2_FACING_SHARE * MET2_EDGE_FARADS_PER_UM
}

/// Parallel met2 lines at minimum width and spacing, each its own net
/// `NAME_k` for k from 0, so that line 1 of three is the middle one. A line
/// runs from `NAME_k_drv` to `NAME_k_ld0` in equal sections jittered like
/// `ladder`, and the far ends of matching sections of neighbouring lines are
/// coupled. Both nets list a coupling, with one value.
pub fn bus(name: &str, lines: usize, length_um: f64, sections: usize, seed: u64) -> Result<Vec<Net>, NetError> {
    if !(2..=3).contains(&lines) {
        return Err(NetError(format!("bus {name}: a bus has 2 or 3 lines, not {lines}")));
    }
    if !(length_um.is_finite() && length_um > 0.0) {
        return Err(NetError(format!("bus {name}: the length must be a positive number of um, not {length_um}")));
    }
    if sections == 0 {
        return Err(NetError(format!("bus {name}: a line needs at least one section")));
    }
    let section_um = length_um / sections as f64;

    // keep every jittered value within what the SPEF reader takes
    let section_ohms = MET2_OHMS_PER_UM * section_um;
    if 0.9 * section_ohms < OHMS.least {
        return Err(NetError(format!(
            "bus {name}: sections of {section_um:.3e} um would have {:.3e} ohm or less, under the {:e} ohm that the SPEF reader takes; give fewer sections",
            0.9 * section_ohms,
            OHMS.least
        )));
    }
    let heaviest = match lines {
        2 => met2_ground_farads_per_um(1) + MET2_COUPLING_FARADS_PER_UM,
        _ => met2_ground_farads_per_um(2) + 2.0 * MET2_COUPLING_FARADS_PER_UM,
    };
    let longest = FARADS.most / (1.1 * heaviest);
    if length_um > longest {
        return Err(NetError(format!(
            "bus {name}: a line of {length_um} um could hold more than the {:e} F a net that the SPEF reader takes; give at most {} um",
            FARADS.most,
            longest.floor()
        )));
    }
    let mut seeds = SplitMix64::new(seed);

    // lay every line as a ladder with canonical internal names
    let mut nets: Vec<Net> = Vec::with_capacity(lines);
    for k in 0..lines {
        let line = format!("{name}_{k}");
        let neighbours = if k == 0 || k == lines - 1 { 1 } else { 2 };
        let farads = met2_ground_farads_per_um(neighbours) * section_um;
        let mut builder = Builder::new(&line, MET2_OHMS_PER_UM * section_um, farads, seeds.next())?;
        builder.prefix = format!("{line}:");
        let driver = builder.port(&format!("{line}_drv"), Role::Driver);
        builder.chain(driver, sections, &format!("{line}_ld0"));
        nets.push(builder.finish()?);
    }

    // couple the far ends of matching sections
    let mut random = SplitMix64::new(seeds.next());
    let farads = MET2_COUPLING_FARADS_PER_UM * section_um;
    for k in 1..lines {
        let (before, after) = nets.split_at_mut(k);
        let (near, far) = (&mut before[k - 1], &mut after[0]);
        for section in 0..sections {
            let value = farads * jitter(&mut random);
            let (a, b) = (near.capacitors[section].node, far.capacitors[section].node);
            near.couplings.push(Coupling { node: a, other: far.name.clone(), far: Some(far.nodes[b].clone()), farads: value });
            far.couplings.push(Coupling { node: b, other: near.name.clone(), far: Some(near.nodes[a].clone()), farads: value });
        }
    }
    Ok(nets)
}

/// A factor between 0.9 and 1.1.
fn jitter(random: &mut SplitMix64) -> f64 {
    0.9 + 0.2 * random.unit()
}

/// `total` shared out in proportion to `weights`, exactly.
fn split(total: usize, weights: &[u64]) -> Vec<usize> {
    let whole: u128 = weights.iter().map(|&w| w as u128).sum();
    let mut shares = Vec::with_capacity(weights.len());
    let mut running = 0u128;
    let mut given = 0usize;
    for &weight in weights {
        running += weight as u128;
        let upto = (total as u128 * running / whole) as usize;
        shares.push(upto - given);
        given = upto;
    }
    shares
}

fn ceil_sqrt(value: usize) -> usize {
    let root = value.isqrt();
    if root * root < value { root + 1 } else { root }
}
