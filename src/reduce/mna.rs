// Admittance form of a net

use nalgebra::{DMatrix, LU};

use super::ReduceError;
use crate::net::Net;

pub const SECONDS_PER_TIME_UNIT: f64 = 1e-12;
pub const SIEMENS_PER_CONDUCTANCE_UNIT: f64 = 1e-3;
pub const FARADS_PER_CAPACITANCE_UNIT: f64 = 1e-15;

/// Smallest LU pivot, relative to the largest, of a matrix that counts as invertible.
pub const PIVOT_LIMIT: f64 = 1e-14;

/// (G + s C) x = B u, y = B^T x.
#[derive(Debug, Clone, PartialEq)]
pub struct System {
    pub g: DMatrix<f64>,
    pub c: DMatrix<f64>,
    pub b: DMatrix<f64>,
}

impl System {
    pub fn unknowns(&self) -> usize {
        self.g.nrows()
    }

    pub fn ports(&self) -> usize {
        self.b.ncols()
    }

    /// Returns a model in kilo-ohms, femtofarads and picoseconds to SI,
    /// leaving its state variables as they are.
    pub fn scaled_to_si(&self) -> System {
        System {
            g: &self.g * SIEMENS_PER_CONDUCTANCE_UNIT,
            c: &self.c * FARADS_PER_CAPACITANCE_UNIT,
            b: &self.b * SIEMENS_PER_CONDUCTANCE_UNIT,
        }
    }
}

/// Admittance form of a net in SI units. The unknowns are the node voltages,
/// the inductor currents and the port currents, in that order, with ports in
/// the net's order:
///
/// G = [[N, E_L, -E], [-E_L^T, 0, 0], [E^T, 0, 0]], C = diag(Q, H_L, 0), B = [0; 0; I]
///
/// so B^T (G + s C)^-1 B is the port admittance Y(s). Coupling capacitors
/// to other nets are grounded, and those between the nets of a group stand
/// between their nodes.
pub fn admittance(net: &Net) -> Result<System, ReduceError> {
    check_net(net)?;
    let nodes = net.nodes.len();
    let inductors = net.inductors.len();
    let ports = net.ports.len();
    let n = nodes + inductors + ports;
    let mut g = DMatrix::zeros(n, n);
    let mut c = DMatrix::zeros(n, n);
    let mut b = DMatrix::zeros(n, ports);

    // stamp resistors and capacitors
    for r in &net.resistors {
        let conductance = 1.0 / r.ohms;
        g[(r.a, r.a)] += conductance;
        g[(r.b, r.b)] += conductance;
        g[(r.a, r.b)] -= conductance;
        g[(r.b, r.a)] -= conductance;
    }
    for cap in &net.capacitors {
        c[(cap.node, cap.node)] += cap.farads;
    }
    for coupling in &net.couplings {
        c[(coupling.node, coupling.node)] += coupling.farads;
    }
    for bridge in &net.bridges {
        c[(bridge.a, bridge.a)] += bridge.farads;
        c[(bridge.b, bridge.b)] += bridge.farads;
        c[(bridge.a, bridge.b)] -= bridge.farads;
        c[(bridge.b, bridge.a)] -= bridge.farads;
    }

    // stamp inductor branches, current from a to b
    for (k, l) in net.inductors.iter().enumerate() {
        let row = nodes + k;
        g[(l.a, row)] += 1.0;
        g[(l.b, row)] -= 1.0;
        g[(row, l.a)] -= 1.0;
        g[(row, l.b)] += 1.0;
        c[(row, row)] = l.henries;
    }

    // stamp ports, current into the net
    for (k, port) in net.ports.iter().enumerate() {
        let row = nodes + inductors + k;
        g[(port.node, row)] = -1.0;
        g[(row, port.node)] = 1.0;
        b[(row, k)] = 1.0;
    }
    Ok(System { g, c, b })
}

/// Admittance form in kilo-ohms, femtofarads and picoseconds: G_s = D_r G D_c
/// and C_s = 1e12 D_r C D_c, where D_r multiplies the KCL rows by 1e3 and D_c
/// the current columns by 1e-3. Conductances come out in mS, capacitances in
/// fF, inductances in nH, currents in mA and s in 1/ps, so
/// Y(s) = 1e-3 Y_s(1e-12 s).
pub fn admittance_scaled(net: &Net) -> Result<System, ReduceError> {
    let mut system = admittance(net)?;
    let nodes = net.nodes.len();
    let n = system.unknowns();
    let row_scale = 1.0 / SIEMENS_PER_CONDUCTANCE_UNIT;
    let column_scale = SIEMENS_PER_CONDUCTANCE_UNIT;
    let time_scale = 1.0 / SECONDS_PER_TIME_UNIT;

    // scale KCL rows, then current columns
    for m in [&mut system.g, &mut system.c] {
        m.rows_mut(0, nodes).scale_mut(row_scale);
        m.columns_mut(nodes, n - nodes).scale_mut(column_scale);
    }
    system.c.scale_mut(time_scale);
    Ok(system)
}

/// Refuses a net that the admittance form cannot take: bad indices, values
/// that are not finite or of the wrong sign, two ports on one node, and
/// nodes with no resistive path to the driver.
pub fn check_net(net: &Net) -> Result<(), ReduceError> {
    let name = &net.name;
    let nodes = net.nodes.len();
    let node_name = |i: usize| net.nodes[i].as_str();
    if nodes == 0 {
        return Err(ReduceError::Net(format!("net {name}: no nodes")));
    }

    // check element indices and values
    for (k, r) in (1..).zip(&net.resistors) {
        if r.a >= nodes || r.b >= nodes {
            return Err(ReduceError::Net(format!("net {name}: resistor {k} names node {} of {nodes}", r.a.max(r.b))));
        }
        if !(r.ohms.is_finite() && r.ohms > 0.0) {
            return Err(ReduceError::Net(format!(
                "net {name}: resistor {k} from {} to {} is {} ohm, it must be positive and finite",
                node_name(r.a),
                node_name(r.b),
                r.ohms
            )));
        }
    }
    for (k, cap) in (1..).zip(&net.capacitors) {
        if cap.node >= nodes {
            return Err(ReduceError::Net(format!("net {name}: capacitor {k} names node {} of {nodes}", cap.node)));
        }
        if !(cap.farads.is_finite() && cap.farads >= 0.0) {
            return Err(ReduceError::Net(format!(
                "net {name}: capacitor {k} at {} is {} F, it must be finite and not negative",
                node_name(cap.node),
                cap.farads
            )));
        }
    }
    for (k, coupling) in (1..).zip(&net.couplings) {
        if coupling.node >= nodes {
            return Err(ReduceError::Net(format!("net {name}: coupling {k} names node {} of {nodes}", coupling.node)));
        }
        if !(coupling.farads.is_finite() && coupling.farads >= 0.0) {
            return Err(ReduceError::Net(format!(
                "net {name}: coupling capacitor {k} from {} to net {} is {} F, it must be finite and not negative",
                node_name(coupling.node),
                coupling.other,
                coupling.farads
            )));
        }
    }
    for (k, bridge) in (1..).zip(&net.bridges) {
        if bridge.a >= nodes || bridge.b >= nodes || bridge.a == bridge.b {
            return Err(ReduceError::Net(format!("net {name}: coupling capacitor {k} between nets names nodes {} and {} of {nodes}", bridge.a, bridge.b)));
        }
        if !(bridge.farads.is_finite() && bridge.farads >= 0.0) {
            return Err(ReduceError::Net(format!(
                "net {name}: coupling capacitor {k} from {} to {} is {} F, it must be finite and not negative",
                node_name(bridge.a),
                node_name(bridge.b),
                bridge.farads
            )));
        }
    }
    for (k, l) in (1..).zip(&net.inductors) {
        if l.a >= nodes || l.b >= nodes {
            return Err(ReduceError::Net(format!("net {name}: inductor {k} names node {} of {nodes}", l.a.max(l.b))));
        }
        if !(l.henries.is_finite() && l.henries > 0.0) {
            return Err(ReduceError::Net(format!(
                "net {name}: inductor {k} from {} to {} is {} H, it must be positive and finite",
                node_name(l.a),
                node_name(l.b),
                l.henries
            )));
        }
    }

    // check ports
    let mut port_at = vec![usize::MAX; nodes];
    let mut names = std::collections::HashSet::new();
    for (k, port) in net.ports.iter().enumerate() {
        if port.node >= nodes {
            return Err(ReduceError::Net(format!(
                "net {name}: port {} names node {} of {nodes}",
                port.name, port.node
            )));
        }
        if port_at[port.node] != usize::MAX {
            return Err(ReduceError::Net(format!(
                "net {name}: ports {} and {} are both on node {}",
                net.ports[port_at[port.node]].name,
                port.name,
                node_name(port.node)
            )));
        }
        port_at[port.node] = k;
        if !names.insert(port.name.as_str()) {
            return Err(ReduceError::Net(format!("net {name}: port name {} appears twice", port.name)));
        }
    }
    net.validate().map_err(|error| ReduceError::Net(error.to_string()))?;

    // walk resistors and inductors from the driver
    let branches = || net.resistors.iter().map(|r| (r.a, r.b)).chain(net.inductors.iter().map(|l| (l.a, l.b)));
    let mut start = vec![0usize; nodes + 1];
    for (a, b) in branches() {
        start[a + 1] += 1;
        start[b + 1] += 1;
    }
    for i in 0..nodes {
        start[i + 1] += start[i];
    }
    let mut next = start.clone();
    let mut adjacent = vec![0usize; start[nodes]];
    for (a, b) in branches() {
        adjacent[next[a]] = b;
        next[a] += 1;
        adjacent[next[b]] = a;
        next[b] += 1;
    }
    // no branch joins two nets of a group, so a walk from every driver reaches each net from its own
    let members = net.members();
    let mut seen = vec![false; nodes];
    let mut stack: Vec<usize> = members.iter().map(|m| net.ports[m.ports.start].node).collect();
    while let Some(i) = stack.pop() {
        if !seen[i] {
            seen[i] = true;
            stack.extend(adjacent[start[i]..start[i + 1]].iter().copied().filter(|&j| !seen[j]));
        }
    }
    if let Some(i) = seen.iter().position(|s| !s) {
        let member = members.iter().find(|m| m.nodes.contains(&i)).unwrap_or(&members[0]);
        let owner = if net.is_group() { format!("net {}: ", member.name) } else { String::new() };
        return Err(ReduceError::Net(format!(
            "net {name}: {owner}node {} has no resistive path to the driver {}",
            node_name(i),
            net.ports[member.ports.start].name
        )));
    }
    Ok(())
}

/// Dense LU with partial pivoting. A matrix whose smallest pivot is below
/// 1e-14 of its largest, or that holds a value that is not finite, is refused
/// as singular.
pub fn factor(m: &DMatrix<f64>, what: &str) -> Result<LU<f64, nalgebra::Dyn, nalgebra::Dyn>, ReduceError> {
    if !m.is_square() || m.is_empty() {
        return Err(ReduceError::Input(format!("{what}: {} by {} is not a square matrix", m.nrows(), m.ncols())));
    }
    if m.iter().any(|v| !v.is_finite()) {
        return Err(ReduceError::Input(format!("{what}: holds a value that is not finite")));
    }
    let lu = m.clone().lu();
    let pivots = lu.lu_internal().diagonal().abs();
    let largest = pivots.max();
    let smallest = pivots.min();

    // refuse small pivots, and NaN ones through the negated test
    if !(smallest > PIVOT_LIMIT * largest) {
        return Err(ReduceError::Singular(format!(
            "{what} is singular: smallest LU pivot {smallest:.3e} against largest {largest:.3e}"
        )));
    }
    Ok(lu)
}

#[cfg(test)]
mod tests {
    use super::*;
    use nalgebra::DVector;

    #[test]
    fn pivot_limit_sits_at_1e_14() {
        println!("LU pivots of 2e-14 and 0.5e-14 against 1, in both orders");
        for d in [[1.0, 2e-14], [2e-14, 1.0]] {
            assert!(factor(&DMatrix::from_diagonal(&DVector::from_row_slice(&d)), "G").is_ok());
        }
        for d in [[1.0, 0.5e-14], [0.5e-14, 1.0]] {
            let error = factor(&DMatrix::from_diagonal(&DVector::from_row_slice(&d)), "G").unwrap_err();
            assert!(error.to_string().contains("G is singular"), "{error}");
        }
        let error = factor(&DMatrix::from_row_slice(2, 2, &[1.0, 1.0, 1.0, 1.0]), "G").unwrap_err();
        assert!(error.to_string().contains("singular"));
        assert!(factor(&DMatrix::from_row_slice(1, 1, &[f64::NAN]), "G").is_err());
        assert!(factor(&DMatrix::zeros(2, 3), "G").is_err());
    }
}
