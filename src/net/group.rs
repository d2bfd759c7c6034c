// Groups of coupled nets

use std::collections::{BTreeMap, HashMap};

use super::network::{Bridge, Capacitor, Inductor, Member, Net, NetError, Port, Resistor};
use super::spef::{cut, shown};

/// Largest difference, relative to the larger value, between the two
/// listings of one coupling capacitor in the nets on its two sides.
pub const LISTING_LIMIT: f64 = 1e-6;

/// The nets as one group, with the coupling grounded to nets outside it.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub net: Net,
    /// Coupling capacitance kept between the nets, in farads.
    pub kept: f64,
    /// Coupling capacitance to nets outside the group, grounded, in farads.
    pub grounded: f64,
}

/// Puts the nets one after another into one net, keeps every coupling
/// capacitor between two of them once as a bridge and grounds the coupling
/// to every other net. A coupling that both nets list must have the same
/// value in each (to LISTING_LIMIT), and is kept once.
pub fn group(nets: &[Net]) -> Result<Group, NetError> {
    if nets.len() < 2 {
        return Err(NetError(format!("a group needs two or more nets, not {}", nets.len())));
    }
    let name = nets.iter().map(|n| n.name.as_str()).collect::<Vec<_>>().join("+");
    let fail = |message: String| NetError(format!("group {}: {message}", cut(&name)));
    let mut places: HashMap<&str, usize> = HashMap::new();
    for (k, net) in nets.iter().enumerate() {
        if net.is_group() {
            return Err(fail(format!("net {} is a group itself", cut(&net.name))));
        }
        if places.insert(net.name.as_str(), k).is_some() {
            return Err(fail(format!("net {} is named twice", cut(&net.name))));
        }
    }

    // number each net's nodes after those of the nets before it
    let mut offsets = Vec::with_capacity(nets.len());
    let mut total = 0;
    for net in nets {
        offsets.push(total);
        total += net.nodes.len();
    }
    let lookup: Vec<HashMap<&str, usize>> = nets.iter().map(|net| net.nodes.iter().enumerate().map(|(i, n)| (n.as_str(), i)).collect()).collect();

    // take the members whole, couplings aside
    let mut out = Net { name: name.clone(), ..Net::default() };
    let mut listings: BTreeMap<(usize, usize), Vec<(usize, f64)>> = BTreeMap::new();
    for (k, net) in nets.iter().enumerate() {
        let offset = offsets[k];
        let first_port = out.ports.len();
        out.nodes.extend(net.nodes.iter().cloned());
        out.resistors.extend(net.resistors.iter().map(|r| Resistor { a: r.a + offset, b: r.b + offset, ohms: r.ohms }));
        out.capacitors.extend(net.capacitors.iter().map(|c| Capacitor { node: c.node + offset, farads: c.farads }));
        out.inductors.extend(net.inductors.iter().map(|l| Inductor { a: l.a + offset, b: l.b + offset, henries: l.henries }));
        out.ports.extend(net.ports.iter().map(|p| Port { name: p.name.clone(), node: p.node + offset, role: p.role }));
        out.members.push(Member { name: net.name.clone(), nodes: offset..offset + net.nodes.len(), ports: first_port..out.ports.len() });

        for coupling in &net.couplings {
            let Some(&other) = places.get(coupling.other.as_str()) else {
                let mut kept = coupling.clone();
                kept.node += offset;
                out.couplings.push(kept);
                continue;
            };
            let far = coupling.far.as_deref().and_then(|node| lookup[other].get(node)).ok_or_else(|| {
                fail(format!(
                    "net {} couples node {} to net {} at {}, which is not a node of that net",
                    cut(&net.name),
                    cut(&net.nodes[coupling.node]),
                    cut(&coupling.other),
                    coupling.far.as_deref().map(shown).unwrap_or_else(|| "no named node".to_string())
                ))
            })?;
            let (a, b) = (coupling.node + offset, far + offsets[other]);
            let listing = listings.entry((a.min(b), a.max(b))).or_default();
            match listing.iter_mut().find(|(owner, _)| *owner == k) {
                Some((_, farads)) => *farads += coupling.farads,
                None => listing.push((k, coupling.farads)),
            }
        }
    }

    // keep each coupling between the nets once
    for ((a, b), listing) in listings {
        let farads = match listing[..] {
            [(_, farads)] => farads,
            [(_, first), (_, second)] => {
                if !((first - second).abs() <= LISTING_LIMIT * first.abs().max(second.abs())) {
                    return Err(fail(format!(
                        "the coupling between {} and {} is {:e} F in one net and {:e} F in the other",
                        cut(&out.nodes[a]),
                        cut(&out.nodes[b]),
                        first,
                        second
                    )));
                }
                first
            }
            _ => unreachable!("a pair of nodes lies in two nets"),
        };
        out.bridges.push(Bridge { a, b, farads });
    }
    out.validate().map_err(|e| fail(e.to_string()))?;
    Ok(Group { kept: out.kept_coupling(), grounded: out.grounded_coupling(), net: out })
}

/// The group with each coupling capacitor between its nets grounded at
/// twice its value at both ends, as a timer with a Miller factor of 2 takes
/// it. The coupling to nets outside the group stays grounded once.
pub fn miller(net: &Net) -> Net {
    let mut out = net.clone();
    out.bridges.clear();
    for bridge in &net.bridges {
        out.capacitors.push(Capacitor { node: bridge.a, farads: 2.0 * bridge.farads });
        out.capacitors.push(Capacitor { node: bridge.b, farads: 2.0 * bridge.farads });
    }
    out
}
