// Magic RC netlist reader

use std::collections::{HashMap, HashSet};
use std::path::Path;

use super::network::{Capacitor, Coupling, Net, Port, Resistor, Role};
use super::spef::{self, FileError, decimal_value};

/// The first line of every netlist that ext2spice writes in ngspice format.
const TITLE: &str = "* NGSPICE file created from ";

/// Where Magic's sky130A setup sends capacitance to the substrate.
pub const SUBSTRATE: &str = "VSUBS";

/// One R or C card, value in ohms or farads.
#[derive(Debug, Clone, PartialEq)]
pub struct Element {
    pub name: String,
    pub a: String,
    pub b: String,
    pub value: f64,
    pub line: usize,
}

/// The parasitics of an ext2spice netlist. Device cards are checked and
/// counted, but not kept.
#[derive(Debug, Clone)]
pub struct Netlist {
    pub origin: String,
    /// The text of the title line after `* `.
    pub title: String,
    pub resistors: Vec<Element>,
    pub capacitors: Vec<Element>,
    pub devices: usize,
}

pub fn read(path: &Path) -> Result<Netlist, FileError> {
    let text = spef::read_text(path)?;
    parse(&text, &path.display().to_string())
}

/// Reads exactly what Magic 8.3 writes with `ext2spice format ngspice` and
/// `ext2spice extresist on`: the title line, blank lines, X device cards,
/// and R and C cards of one line each. A C card may end in `$ **FLOATING`,
/// which Magic puts on capacitance to the substrate. Anything else is
/// refused with its line.
pub fn parse(text: &str, origin: &str) -> Result<Netlist, FileError> {
    let fail = |line: usize, message: String| FileError { origin: origin.to_string(), line: Some(line), message };
    if text.trim().is_empty() {
        return Err(FileError { origin: origin.to_string(), line: None, message: "the file is empty".to_string() });
    }

    let mut netlist = Netlist {
        origin: origin.to_string(),
        title: String::new(),
        resistors: Vec::new(),
        capacitors: Vec::new(),
        devices: 0,
    };
    let mut names = HashSet::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        if line == 1 {
            let Some(rest) = raw.strip_prefix(TITLE) else {
                return Err(fail(line, format!("not a netlist from Magic: expected a first line that starts with '{TITLE}'")));
            };
            netlist.title = format!("NGSPICE file created from {}", rest.trim_end());
            continue;
        }
        let tokens: Vec<&str> = raw.split_ascii_whitespace().collect();
        let Some(first) = tokens.first() else { continue };
        if !names.insert(first.to_string()) {
            return Err(fail(line, format!("a second card named {first}")));
        }
        match first.as_bytes()[0] {
            b'X' => {
                device(&tokens).map_err(|message| fail(line, message))?;
                netlist.devices += 1;
            }
            b'R' | b'C' => {
                let element = element(&tokens, line).map_err(|message| fail(line, message))?;
                if first.starts_with('R') {
                    netlist.resistors.push(element);
                } else {
                    netlist.capacitors.push(element);
                }
            }
            _ => return Err(fail(line, format!("unparsed line: '{}'", raw.trim()))),
        }
    }
    Ok(netlist)
}

/// `Xname node ... model key=value ...`, with at least one node.
fn device(tokens: &[&str]) -> Result<(), String> {
    let model = tokens.iter().rposition(|t| !t.contains('=')).unwrap_or(0);
    if model < 2 {
        return Err(format!("device {} has no node or no model", tokens[0]));
    }
    if let Some(bad) = tokens[1..model].iter().find(|t| t.contains('=')) {
        return Err(format!("device {}: parameter {bad} before the model", tokens[0]));
    }
    Ok(())
}

fn element(tokens: &[&str], line: usize) -> Result<Element, String> {
    let name = tokens[0];
    let resistor = name.starts_with('R');
    let count = tokens.len();
    let floating = !resistor && count == 6 && tokens[4] == "$" && tokens[5] == "**FLOATING";
    if count != 4 && !floating {
        let form = if resistor { "Rname node node ohms" } else { "Cname node node farads [$ **FLOATING]" };
        return Err(format!("expected '{form}', found {count} fields"));
    }
    let (a, b, text) = (tokens[1], tokens[2], tokens[3]);
    if a == b {
        return Err(format!("{name} has both ends on node {a}"));
    }
    let Some(value) = spice_value(text) else {
        return Err(format!("{name}: '{text}' is not a number"));
    };
    if value < 0.0 {
        return Err(format!("{name}: negative value {text}"));
    }
    if resistor && value == 0.0 {
        return Err(format!("{name}: a resistor of 0 ohm has no conductance to stamp"));
    }
    Ok(Element { name: name.to_string(), a: a.to_string(), b: b.to_string(), value, line })
}

/// A SPICE number with an optional scale suffix (t, g, meg, k, m, u, n,
/// p, f, a, in either case), rounded once to the nearest double of its
/// exact value. Unit letters after the suffix are refused.
pub fn spice_value(token: &str) -> Option<f64> {
    let lower = token.to_ascii_lowercase();
    let (mantissa, shift) = if let Some(rest) = lower.strip_suffix("meg") {
        (rest, 6)
    } else {
        let shift = match lower.as_bytes().last()? {
            b't' => 12,
            b'g' => 9,
            b'k' => 3,
            b'm' => -3,
            b'u' => -6,
            b'n' => -9,
            b'p' => -12,
            b'f' => -15,
            b'a' => -18,
            _ => 0,
        };
        if shift == 0 { (lower.as_str(), 0) } else { (&lower[..lower.len() - 1], shift) }
    };
    decimal_value(mantissa, shift)
}

/// The net that a node split off by extresist belongs to: `net` for
/// `net.n3`, `net.t0` or `net.r1`.
fn split_net(node: &str) -> Option<&str> {
    let (stem, suffix) = node.rsplit_once('.')?;
    let digits = suffix.strip_prefix(['n', 't', 'r'])?;
    (!digits.is_empty() && digits.bytes().all(|b| b.is_ascii_digit())).then_some(stem)
}

/// Whether `node` is `net` itself or one of its split nodes. Magic drops a
/// trailing `#` or `!` of the net's name before it numbers them.
fn belongs_by_name(node: &str, net: &str) -> bool {
    node == net || split_net(node) == Some(net.strip_suffix(['#', '!']).unwrap_or(net))
}

impl Netlist {
    fn refuse(&self, line: Option<usize>, message: String) -> FileError {
        FileError { origin: self.origin.clone(), line, message }
    }

    /// The net `name` with `ports` as its driver and loads. The net holds
    /// the nodes that Magic names after it and every node that its
    /// resistors reach. A capacitor to ground (`0` or `substrate`) stays
    /// grounded, and one to a node of another net becomes a coupling to
    /// that net.
    pub fn to_net(&self, name: &str, ports: &[String], substrate: &str) -> Result<Net, FileError> {
        let ground = |node: &str| node == "0" || node == substrate;

        // the nodes named after the net
        let mut members: Vec<&str> = Vec::new();
        let mut inside: HashSet<&str> = HashSet::new();
        for element in self.resistors.iter().chain(&self.capacitors) {
            for node in [element.a.as_str(), element.b.as_str()] {
                if belongs_by_name(node, name) && inside.insert(node) {
                    members.push(node);
                }
            }
        }
        if members.is_empty() {
            return Err(self.refuse(None, format!("no net {name}: no node is named {name}, {name}.n0 or the like")));
        }

        // take in what their resistors reach
        let mut adjacent: HashMap<&str, Vec<&Element>> = HashMap::new();
        for r in &self.resistors {
            adjacent.entry(r.a.as_str()).or_default().push(r);
            adjacent.entry(r.b.as_str()).or_default().push(r);
        }
        let mut next = 0;
        while next < members.len() {
            let node = members[next];
            next += 1;
            for r in adjacent.get(node).into_iter().flatten() {
                let far = if r.a == node { r.b.as_str() } else { r.a.as_str() };
                if ground(far) {
                    return Err(self.refuse(Some(r.line), format!("{} joins net {name} to ground {far}", r.name)));
                }
                if inside.insert(far) {
                    members.push(far);
                }
            }
        }

        // number the nodes, ports first
        let mut seen = HashSet::new();
        for port in ports {
            if !seen.insert(port.as_str()) {
                return Err(self.refuse(None, format!("port {port} is named twice")));
            }
            if !inside.contains(port.as_str()) {
                return Err(self.refuse(None, format!("port {port} is not a node of net {name}")));
            }
        }
        let mut nodes: Vec<String> = ports.to_vec();
        nodes.extend(members.iter().filter(|m| !seen.contains(*m)).map(|m| m.to_string()));
        let index: HashMap<&str, usize> = nodes.iter().enumerate().map(|(i, n)| (n.as_str(), i)).collect();

        let resistors = self
            .resistors
            .iter()
            .filter(|r| index.contains_key(r.a.as_str()))
            .map(|r| Resistor { a: index[r.a.as_str()], b: index[r.b.as_str()], ohms: r.value })
            .collect();

        // sort the capacitors
        let mut capacitors = Vec::new();
        let mut couplings = Vec::new();
        for c in &self.capacitors {
            let (own_a, own_b) = (index.get(c.a.as_str()), index.get(c.b.as_str()));
            let (node, other) = match (own_a, own_b) {
                (Some(_), Some(_)) => {
                    return Err(self.refuse(Some(c.line), format!("{} joins two nodes of net {name}", c.name)));
                }
                (Some(&node), None) => (node, &c.b),
                (None, Some(&node)) => (node, &c.a),
                (None, None) => continue,
            };
            if ground(other) {
                capacitors.push(Capacitor { node, farads: c.value });
            } else {
                let owner = split_net(other).unwrap_or(other);
                couplings.push(Coupling { node, other: owner.to_string(), farads: c.value });
            }
        }

        let ports = ports
            .iter()
            .enumerate()
            .map(|(k, port)| Port {
                name: port.clone(),
                node: k,
                role: if k == 0 { Role::Driver } else { Role::Load },
            })
            .collect();
        let net = Net { name: name.to_string(), nodes, resistors, capacitors, couplings, inductors: Vec::new(), ports };
        net.validate().map_err(|e| self.refuse(None, e.to_string()))?;
        Ok(net)
    }

    /// The net as SPEF, after two comment lines that name the netlist and
    /// Magic's title line.
    pub fn spef(&self, net: &Net) -> String {
        let file = Path::new(&self.origin).file_name().map(|f| f.to_string_lossy()).unwrap_or_default();
        let ports: Vec<&str> = net.ports.iter().map(|p| p.name.as_str()).collect();
        format!(
            "// odrin import {file} --net {} --ports {}\n// {}\n{}",
            net.name,
            ports.join(","),
            self.title,
            spef::write(std::slice::from_ref(net), &net.name)
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spice_values() {
        for (text, value) in [
            ("0.00263f", 2.63e-18),
            ("9.04082f", 9.04082e-15),
            ("89.1632", 89.1632),
            ("0", 0.0),
            ("4.5m", 4.5e-3),
            ("1.2MEG", 1.2e6),
            ("3k", 3e3),
            ("2u", 2e-6),
            ("7n", 7e-9),
            ("1.5p", 1.5e-12),
            ("1e-15", 1e-15),
            ("2.5e3f", 2.5e-12),
            ("1T", 1e12),
            ("1g", 1e9),
            ("4a", 4e-18),
        ] {
            println!("{text} reads as {value:e}");
            assert_eq!(spice_value(text), Some(value), "{text}");
        }
        for text in ["", "f", "1ff", "1fF", "abc", "1.2.3", "1x", "meg", "1e", "0x10", "inf"] {
            println!("'{text}' refused");
            assert_eq!(spice_value(text), None, "{text}");
        }
    }

    #[test]
    fn magic_names() {
        println!("rnode names of a net, and the net a foreign node belongs to");
        assert!(belongs_by_name("net_a", "net_a"));
        assert!(belongs_by_name("net_a.n12", "net_a"));
        assert!(belongs_by_name("net_a.t0", "net_a"));
        assert!(belongs_by_name("a_1_2.n3", "a_1_2#"));
        assert!(!belongs_by_name("net_a.x1", "net_a"));
        assert!(!belongs_by_name("net_a.n", "net_a"));
        assert!(!belongs_by_name("net_ab.n1", "net_a"));
        assert_eq!(split_net("a_n296_47.t3"), Some("a_n296_47"));
        assert_eq!(split_net("a_n295_203#"), None);
        assert_eq!(split_net("x.y"), None);
        assert_eq!(split_net("x.r"), None);
    }
}
