// Net type

use std::fmt;
use std::ops::Range;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Driver,
    Load,
}

impl Role {
    /// The role as the .red file writes it.
    pub fn name(self) -> &'static str {
        match self {
            Role::Driver => "driver",
            Role::Load => "load",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub node: usize,
    pub role: Role,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Resistor {
    pub a: usize,
    pub b: usize,
    pub ohms: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Capacitor {
    pub node: usize,
    pub farads: f64,
}

/// A coupling capacitor from a node of this net to a node of the net
/// `other`, which the source names where it can (`far`).
#[derive(Debug, Clone, PartialEq)]
pub struct Coupling {
    pub node: usize,
    pub other: String,
    pub far: Option<String>,
    pub farads: f64,
}

/// A coupling capacitor between two nodes of a group of nets.
#[derive(Debug, Clone, PartialEq)]
pub struct Bridge {
    pub a: usize,
    pub b: usize,
    pub farads: f64,
}

/// One net of a group: its name and the ranges of its nodes and ports.
#[derive(Debug, Clone, PartialEq)]
pub struct Member {
    pub name: String,
    pub nodes: Range<usize>,
    pub ports: Range<usize>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Inductor {
    pub a: usize,
    pub b: usize,
    pub henries: f64,
}

/// One extracted net in SI units. The first port drives, the others load.
/// A group of nets reduced together is held the same way: its members lie
/// one after another in the nodes and ports, each with its driver first, and
/// the coupling capacitors between them are its bridges.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Net {
    pub name: String,
    pub nodes: Vec<String>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
    pub couplings: Vec<Coupling>,
    pub inductors: Vec<Inductor>,
    pub ports: Vec<Port>,
    pub bridges: Vec<Bridge>,
    /// Empty for a single net.
    pub members: Vec<Member>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct NetError(pub String);

impl fmt::Display for NetError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for NetError {}

impl Net {
    pub fn node_index(&self, name: &str) -> Option<usize> {
        self.nodes.iter().position(|n| n == name)
    }

    /// Index of a node, added when new.
    pub fn intern(&mut self, name: &str) -> usize {
        match self.node_index(name) {
            Some(i) => i,
            None => {
                self.nodes.push(name.to_string());
                self.nodes.len() - 1
            }
        }
    }

    pub fn driver(&self) -> &Port {
        &self.ports[0]
    }

    pub fn loads(&self) -> &[Port] {
        &self.ports[1..]
    }

    /// Grounded plus coupling capacitance, in farads, each bridge counted once.
    pub fn total_capacitance(&self) -> f64 {
        self.capacitors.iter().map(|c| c.farads).sum::<f64>() + self.grounded_coupling() + self.kept_coupling()
    }

    /// Coupling capacitance to nets outside the net or group, grounded. The
    /// sums start from 0, because `Iterator::sum` of no f64 is -0.
    pub fn grounded_coupling(&self) -> f64 {
        self.couplings.iter().fold(0.0, |sum, c| sum + c.farads)
    }

    /// Coupling capacitance kept between the nets of a group.
    pub fn kept_coupling(&self) -> f64 {
        self.bridges.iter().fold(0.0, |sum, b| sum + b.farads)
    }

    /// The nets of a group, or the net itself as the one member.
    pub fn members(&self) -> Vec<Member> {
        if self.members.is_empty() {
            return vec![Member { name: self.name.clone(), nodes: 0..self.nodes.len(), ports: 0..self.ports.len() }];
        }
        self.members.clone()
    }

    pub fn is_group(&self) -> bool {
        !self.members.is_empty()
    }

    pub fn total_resistance(&self) -> f64 {
        self.resistors.iter().map(|r| r.ohms).sum()
    }

    /// Refuses a net whose ports are not one driver followed by loads, or
    /// with a node that has no resistive path to a port.
    pub fn validate(&self) -> Result<(), NetError> {
        if self.ports.is_empty() {
            return Err(NetError(format!("net {}: no ports", self.name)));
        }
        let members = self.members();
        let tiled = members.first().is_some_and(|m| m.ports.start == 0 && m.nodes.start == 0)
            && members.windows(2).all(|w| w[0].ports.end == w[1].ports.start && w[0].nodes.end == w[1].nodes.start)
            && members.last().is_some_and(|m| m.ports.end == self.ports.len() && m.nodes.end == self.nodes.len());
        if !tiled {
            return Err(NetError(format!("net {}: the member nets do not cover the nodes and ports in order", self.name)));
        }
        for member in &members {
            let ports = &self.ports[member.ports.clone()];
            let Some(first) = ports.first() else {
                return Err(NetError(format!("net {}: no ports", member.name)));
            };
            if first.role != Role::Driver {
                return Err(NetError(format!("net {}: the first port {} does not drive", member.name, first.name)));
            }
            if let Some(p) = ports[1..].iter().find(|p| p.role != Role::Load) {
                return Err(NetError(format!("net {}: port {} drives too, so the net has two drivers", member.name, p.name)));
            }
            if ports.len() < 2 {
                return Err(NetError(format!("net {}: no load port", member.name)));
            }
            if let Some(p) = ports.iter().find(|p| !member.nodes.contains(&p.node)) {
                return Err(NetError(format!("net {}: port {} lies on a node of another net", member.name, p.name)));
            }
        }
        let crossing = self.resistors.iter().map(|r| (r.a, r.b)).chain(self.inductors.iter().map(|l| (l.a, l.b)));
        for (a, b) in crossing {
            if members.iter().any(|m| m.nodes.contains(&a) != m.nodes.contains(&b)) {
                return Err(NetError(format!("net {}: a branch joins {} and {} of two member nets", self.name, self.nodes[a], self.nodes[b])));
            }
        }

        // list the neighbours of every node in one array, the neighbours of node i from first[i]
        let n = self.nodes.len();
        let ends = self.resistors.iter().map(|r| (r.a, r.b)).chain(self.inductors.iter().map(|l| (l.a, l.b)));
        let mut first = vec![0; n + 1];
        for (a, b) in ends.clone() {
            first[a + 1] += 1;
            first[b + 1] += 1;
        }
        for i in 0..n {
            first[i + 1] += first[i];
        }
        let mut filled = first.clone();
        let mut adjacent = vec![0; first[n]];
        for (a, b) in ends {
            adjacent[filled[a]] = b;
            filled[a] += 1;
            adjacent[filled[b]] = a;
            filled[b] += 1;
        }

        // walk resistors and inductors from every port
        let mut seen = vec![false; n];
        let mut stack: Vec<usize> = self.ports.iter().map(|p| p.node).collect();
        while let Some(i) = stack.pop() {
            if !seen[i] {
                seen[i] = true;
                stack.extend_from_slice(&adjacent[first[i]..first[i + 1]]);
            }
        }
        if let Some(i) = seen.iter().position(|s| !s) {
            return Err(NetError(format!("net {}: node {} has no resistive path to a port", self.name, self.nodes[i])));
        }
        Ok(())
    }
}

/// A message with its leading "net NAME: " taken off, for a caller that
/// names the net itself.
pub fn after_net<'a>(name: &str, message: &'a str) -> &'a str {
    message.strip_prefix("net ").and_then(|rest| rest.strip_prefix(name)).and_then(|rest| rest.strip_prefix(": ")).unwrap_or(message)
}
