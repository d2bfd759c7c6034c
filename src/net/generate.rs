// Generated RC ladders and trees

use super::network::{Capacitor, Net, NetError, Port, Resistor, Role};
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
        Ok(Builder { net, random: SplitMix64::new(seed), ohms, farads, internal: 0 })
    }

    fn port(&mut self, name: &str, role: Role) -> usize {
        self.net.nodes.push(name.to_string());
        let node = self.net.nodes.len() - 1;
        self.net.ports.push(Port { name: name.to_string(), node, role });
        node
    }

    fn internal(&mut self) -> usize {
        self.internal += 1;
        self.net.nodes.push(format!("n{}", self.internal));
        self.net.nodes.len() - 1
    }

    /// A factor between 0.9 and 1.1.
    fn jitter(&mut self) -> f64 {
        0.9 + 0.2 * self.random.unit()
    }

    /// One resistor from `from` to `to` and a capacitor at `to`.
    fn section(&mut self, from: usize, to: usize) {
        let ohms = self.ohms * self.jitter();
        let farads = self.farads * self.jitter();
        self.net.resistors.push(Resistor { a: from, b: to, ohms });
        self.net.capacitors.push(Capacitor { node: to, farads });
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
