// Import of a net that Magic drew and extracted: the plain extraction's
// .ext and extresist's .res.ext of one run
//
// Magic 8.3.629's extresist keeps a drawn wire's resistance and loses its
// capacitance to the substrate (README, section Drawn nets). So the
// resistor network and its node coordinates come from the .res.ext file,
// the net's substrate and coupling capacitance from the .ext file, and the
// capacitance is spread over the network by length.

use std::collections::{HashMap, HashSet};
use std::path::Path;

use super::network::{Capacitor, Coupling, Net, Port, Resistor, Role};
use super::spef::{self, FARADS, FileError, OHMS, cut, decimal_value, shown};

/// A run of wire is cut into sections of at most this length, in um.
pub const SECTION_UM: f64 = 10.0;

/// A resistor whose ends lie at most this far apart (Manhattan, in um) is
/// inside a pad or a contact stack, and carries no capacitance.
pub const PAD_UM: f64 = 1.0;

/// The `scale RSCALE CSCALE LSCALE` line of both files. Capacitances are in
/// attofarads times CSCALE, resist values in ohms times RSCALE / 1000, and
/// a coordinate unit is LSCALE times 1e-8 um (5 nm for sky130A, where
/// LSCALE is 500000; tests/import.rs pins it by the drawn 400 um line).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Scale {
    pub resist: f64,
    pub cap: f64,
    pub length: f64,
}

impl Scale {
    pub fn farads(&self, value: f64) -> f64 {
        value * self.cap * 1e-18
    }

    pub fn ohms(&self, value: f64) -> f64 {
        value * self.resist / 1000.0
    }

    pub fn microns(&self, value: f64) -> f64 {
        value * self.length * 1e-8
    }
}

/// A `node` line of the .ext file: the node's name and its capacitance to
/// the substrate.
#[derive(Debug, Clone, PartialEq)]
pub struct ExtNode {
    pub name: String,
    pub farads: f64,
    pub line: usize,
}

/// A `cap` line of the .ext file: a coupling capacitance between two nodes.
#[derive(Debug, Clone, PartialEq)]
pub struct ExtCap {
    pub a: String,
    pub b: String,
    pub farads: f64,
    pub line: usize,
}

/// The plain extraction of one flat cell.
#[derive(Debug, Clone)]
pub struct Extraction {
    pub origin: String,
    pub scale: Scale,
    pub nodes: Vec<ExtNode>,
    pub equivalent: Vec<(String, String)>,
    pub caps: Vec<ExtCap>,
    pub substrate: Option<String>,
}

/// An `rnode` of extresist: a node of the split net at a point of the layout.
#[derive(Debug, Clone, PartialEq)]
pub struct RNode {
    pub name: String,
    pub x: f64,
    pub y: f64,
    pub line: usize,
}

/// A `resist` line of extresist, in ohms.
#[derive(Debug, Clone, PartialEq)]
pub struct RResistor {
    pub a: String,
    pub b: String,
    pub ohms: f64,
    pub line: usize,
}

/// The resistor networks of a .res.ext file: every rnode and every resist
/// line, of all the nets that extresist split. A net is found by its names
/// and its resistors (see `to_net`), because extresist writes a `killnode`
/// line only where the net's own node is gone.
#[derive(Debug, Clone)]
pub struct Networks {
    pub origin: String,
    pub scale: Scale,
    pub nodes: Vec<RNode>,
    pub resistors: Vec<RResistor>,
}

fn refuse(origin: &str, line: Option<usize>, message: String) -> FileError {
    FileError { origin: origin.to_string(), line, message }
}

/// The fields of a line, with the quotes of a quoted name taken off.
fn fields(raw: &str) -> Result<Vec<&str>, String> {
    let mut out = Vec::new();
    for token in raw.split_ascii_whitespace() {
        let quoted = token.starts_with('"');
        if quoted != (token.len() >= 2 && token.ends_with('"')) {
            return Err(format!("unbalanced quote in {}", shown(token)));
        }
        out.push(if quoted { &token[1..token.len() - 1] } else { token });
    }
    Ok(out)
}

fn number(token: &str, what: &str) -> Result<f64, String> {
    decimal_value(token, 0).ok_or_else(|| format!("{what} {} is not a number", shown(token)))
}

fn scale(tokens: &[&str]) -> Result<Scale, String> {
    if tokens.len() != 4 {
        return Err(format!("expected 'scale RSCALE CSCALE LSCALE', found {} fields", tokens.len()));
    }
    let mut values = [0.0; 3];
    for (value, token) in values.iter_mut().zip(&tokens[1..]) {
        *value = number(token, "scale")?;
        if *value <= 0.0 {
            return Err(format!("scale {} is not above 0", shown(token)));
        }
    }
    Ok(Scale { resist: values[0], cap: values[1], length: values[2] })
}

/// Keywords of a .ext file that hold nothing the import needs.
const EXT_UNUSED: [&str; 9] = ["timestamp", "version", "tech", "style", "resistclasses", "parameters", "port", "device", "attr"];

pub fn read_ext(path: &Path) -> Result<Extraction, FileError> {
    let text = spef::read_text(path)?;
    parse_ext(&text, &path.display().to_string())
}

/// Reads the plain extraction of one flat cell as Magic 8.3 writes it. Lines
/// whose keyword names nothing the import needs are passed over; a
/// hierarchical cell (`use`, `merge`) and any other keyword are refused with
/// the line.
pub fn parse_ext(text: &str, origin: &str) -> Result<Extraction, FileError> {
    if text.trim().is_empty() {
        return Err(refuse(origin, None, "the file is empty".to_string()));
    }
    let mut scale_seen: Option<Scale> = None;
    let mut nodes = Vec::new();
    let mut equivalent = Vec::new();
    let mut caps = Vec::new();
    let mut substrate = None;
    let mut names = HashSet::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let fail = |message: String| refuse(origin, Some(line), message);
        let tokens = fields(raw).map_err(fail)?;
        let Some(&keyword) = tokens.first() else { continue };
        if EXT_UNUSED.contains(&keyword) {
            continue;
        }
        if keyword == "scale" {
            scale_seen = Some(scale(&tokens).map_err(fail)?);
            continue;
        }
        if matches!(keyword, "use" | "merge") {
            return Err(fail(format!("{}: the cell is not flat, and the import reads a flattened cell", shown(keyword))));
        }
        let Some(scale) = scale_seen else {
            return Err(fail(format!("{} before the scale line", shown(keyword))));
        };
        match keyword {
            "node" | "substrate" => {
                if tokens.len() < 7 {
                    return Err(fail(format!("expected '{keyword} NAME R C X Y TYPE ...', found {} fields", tokens.len())));
                }
                let name = tokens[1];
                if !names.insert(name.to_string()) {
                    return Err(fail(format!("a second node named {}", shown(name))));
                }
                let value = number(tokens[3], "capacitance").map_err(fail)?;
                FARADS.check(scale.farads(value), tokens[3]).map_err(|e| fail(format!("node {}: {e}", shown(name))))?;
                if keyword == "substrate" {
                    substrate = Some(name.to_string());
                } else {
                    nodes.push(ExtNode { name: name.to_string(), farads: scale.farads(value), line });
                }
            }
            "equiv" => {
                if tokens.len() != 3 {
                    return Err(fail(format!("expected 'equiv NAME NAME', found {} fields", tokens.len())));
                }
                equivalent.push((tokens[1].to_string(), tokens[2].to_string()));
            }
            "cap" => {
                if tokens.len() != 4 {
                    return Err(fail(format!("expected 'cap NAME NAME C', found {} fields", tokens.len())));
                }
                let value = number(tokens[3], "capacitance").map_err(fail)?;
                FARADS.check(scale.farads(value), tokens[3]).map_err(|e| fail(format!("cap between {} and {}: {e}", shown(tokens[1]), shown(tokens[2]))))?;
                caps.push(ExtCap { a: tokens[1].to_string(), b: tokens[2].to_string(), farads: scale.farads(value), line });
            }
            _ => return Err(fail(format!("unparsed line: {}", shown(raw.trim())))),
        }
    }
    let Some(scale) = scale_seen else {
        return Err(refuse(origin, None, "no scale line".to_string()));
    };
    Ok(Extraction { origin: origin.to_string(), scale, nodes, equivalent, caps, substrate })
}

pub fn read_res_ext(path: &Path) -> Result<Networks, FileError> {
    let text = spef::read_text(path)?;
    parse_res_ext(&text, &path.display().to_string())
}

/// Reads extresist's .res.ext file: the scale line, then `rnode` and
/// `resist` lines, with `killnode` lines and the `device` lines of the
/// devices whose terminals moved, which are passed over. Anything else is
/// refused with the line. A name written twice, or a resistor with both ends
/// on one node, is refused by `to_net` when it is in the net imported.
pub fn parse_res_ext(text: &str, origin: &str) -> Result<Networks, FileError> {
    if text.trim().is_empty() {
        return Err(refuse(origin, None, "the file is empty".to_string()));
    }
    let mut scale_seen: Option<Scale> = None;
    let mut nodes = Vec::new();
    let mut resistors = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let fail = |message: String| refuse(origin, Some(line), message);
        let tokens = fields(raw).map_err(fail)?;
        let Some(&keyword) = tokens.first() else { continue };
        match keyword {
            "scale" => scale_seen = Some(scale(&tokens).map_err(fail)?),
            "device" | "attr" => {}
            "killnode" => {
                if tokens.len() != 2 {
                    return Err(fail(format!("expected 'killnode NAME', found {} fields", tokens.len())));
                }
            }
            "rnode" | "resist" => {
                let Some(scale) = scale_seen else {
                    return Err(fail(format!("{} before the scale line", shown(keyword))));
                };
                if keyword == "rnode" {
                    if tokens.len() != 7 {
                        return Err(fail(format!("expected 'rnode NAME R C X Y TYPE', found {} fields", tokens.len())));
                    }
                    let x = number(tokens[4], "x").map_err(fail)?;
                    let y = number(tokens[5], "y").map_err(fail)?;
                    nodes.push(RNode { name: tokens[1].to_string(), x, y, line });
                } else {
                    if tokens.len() != 4 {
                        return Err(fail(format!("expected 'resist NAME NAME R', found {} fields", tokens.len())));
                    }
                    let value = number(tokens[3], "resistance").map_err(fail)?;
                    if value <= 0.0 {
                        return Err(fail(format!("resist {} {}: {} ohm has no conductance to stamp", shown(tokens[1]), shown(tokens[2]), shown(tokens[3]))));
                    }
                    OHMS.check(scale.ohms(value), tokens[3]).map_err(|e| fail(format!("resist {} {}: {e}", shown(tokens[1]), shown(tokens[2]))))?;
                    resistors.push(RResistor { a: tokens[1].to_string(), b: tokens[2].to_string(), ohms: scale.ohms(value), line });
                }
            }
            _ => return Err(fail(format!("unparsed line: {}", shown(raw.trim())))),
        }
    }
    let Some(scale) = scale_seen else {
        return Err(refuse(origin, None, "no scale line".to_string()));
    };
    Ok(Networks { origin: origin.to_string(), scale, nodes, resistors })
}

/// The net that an rnode of extresist belongs to by its name: `net` for
/// `net.n3`, `net.t0` or `net.r1`, else the name itself.
pub fn stem(node: &str) -> &str {
    if let Some((stem, suffix)) = node.rsplit_once('.')
        && let Some(digits) = suffix.strip_prefix(['n', 't', 'r'])
        && !digits.is_empty()
        && digits.bytes().all(|b| b.is_ascii_digit())
    {
        return stem;
    }
    node
}

/// What the import did with the capacitance, for its report.
#[derive(Debug, Clone, PartialEq)]
pub struct Spread {
    /// The net's capacitance to the substrate in the .ext file, in farads.
    pub substrate: f64,
    /// Its coupling capacitance to other nodes, in farads.
    pub coupled: f64,
    /// The length of wire that carries it, in um.
    pub length: f64,
    /// Resistors that are runs of wire, and the sections they were cut into.
    pub runs: usize,
    pub sections: usize,
}

impl Extraction {
    /// Whether a node line or an equiv line names `name`.
    fn names_node(&self, name: &str) -> bool {
        self.nodes.iter().any(|n| n.name == name) || self.equivalent.iter().any(|(a, b)| a == name || b == name)
    }

    /// Every name that the .ext file gives the net `name` by its equiv lines.
    fn aliases<'a>(&'a self, name: &'a str) -> HashSet<&'a str> {
        let mut set: HashSet<&str> = HashSet::from([name]);
        loop {
            let before = set.len();
            for (a, b) in &self.equivalent {
                if set.contains(a.as_str()) || set.contains(b.as_str()) {
                    set.insert(a);
                    set.insert(b);
                }
            }
            if set.len() == before {
                return set;
            }
        }
    }
}

/// The net `name` with `ports` as its driver and loads: the resistor
/// network that extresist split it into, with the substrate capacitance of
/// the .ext file spread by length. A resistor whose ends lie more than
/// PAD_UM apart is a run of wire of that Manhattan length, cut into sections
/// of at most SECTION_UM, and each section carries its share of the
/// capacitance, half at each end. The coupling capacitance to each other
/// node is spread the same way, and capacitance to the substrate node in a
/// cap line is grounded with the rest.
pub fn to_net(extraction: &Extraction, networks: &Networks, name: &str, ports: &[String]) -> Result<(Net, Spread), FileError> {
    let res_fail = |line: Option<usize>, message: String| refuse(&networks.origin, line, message);
    let ext_fail = |line: Option<usize>, message: String| refuse(&extraction.origin, line, message);

    // the net's rnodes: those named after it or one of its equiv names
    // (Magic drops a trailing '#' or '!' before it numbers them), and every
    // rnode that their resistors reach
    let hashed = format!("{name}#");
    let own = if !extraction.names_node(name) && extraction.names_node(&hashed) { hashed.as_str() } else { name };
    let aliases = extraction.aliases(own);
    let named = |node: &str| {
        let stem = stem(node);
        aliases.iter().any(|alias| alias.trim_end_matches(['#', '!']) == stem || *alias == node)
    };
    let mut members: Vec<&str> = Vec::new();
    let mut inside: HashSet<&str> = HashSet::new();
    for node in &networks.nodes {
        if named(&node.name) && inside.insert(&node.name) {
            members.push(&node.name);
        }
    }
    if members.is_empty() {
        let mut stems: Vec<&str> = networks.nodes.iter().map(|n| stem(&n.name)).collect();
        stems.sort();
        stems.dedup();
        return Err(res_fail(None, format!("no net {}: no rnode is named after it or its equiv names; extresist split {}", shown(name), cut(&stems.join(", ")))));
    }
    let mut adjacent: HashMap<&str, Vec<&RResistor>> = HashMap::new();
    for r in &networks.resistors {
        adjacent.entry(r.a.as_str()).or_default().push(r);
        adjacent.entry(r.b.as_str()).or_default().push(r);
    }
    let mut next = 0;
    while next < members.len() {
        let node = members[next];
        next += 1;
        for r in adjacent.get(node).into_iter().flatten() {
            let far = if r.a == node { r.b.as_str() } else { r.a.as_str() };
            if inside.insert(far) {
                members.push(far);
            }
        }
    }
    let mut by_name: HashMap<&str, &RNode> = HashMap::new();
    for node in &networks.nodes {
        if inside.contains(node.name.as_str())
            && let Some(first) = by_name.insert(&node.name, node)
        {
            return Err(res_fail(
                Some(node.line),
                format!(
                    "rnode {} of net {} is written twice (lines {} and {}), so its resistors can't be placed",
                    cut(&node.name),
                    cut(name),
                    first.line,
                    node.line
                ),
            ));
        }
    }
    let resistors_of: Vec<&RResistor> = networks.resistors.iter().filter(|r| inside.contains(r.a.as_str())).collect();
    for r in &resistors_of {
        if r.a == r.b {
            return Err(res_fail(Some(r.line), format!("resist has both ends on node {} of net {}", cut(&r.a), cut(name))));
        }
        for end in [&r.a, &r.b] {
            if !by_name.contains_key(end.as_str()) {
                return Err(res_fail(Some(r.line), format!("resist joins net {} to {}, which is no rnode", cut(name), cut(end))));
            }
        }
    }
    let first_line = members.iter().map(|m| by_name[m].line).min().unwrap_or(0);

    // ports first, then the other nodes in the file's order
    let mut seen = HashSet::new();
    for port in ports {
        if !seen.insert(port.as_str()) {
            return Err(res_fail(None, format!("port {} is named twice", shown(port))));
        }
        if !by_name.contains_key(port.as_str()) {
            return Err(res_fail(None, format!("port {} is not a node of net {}", shown(port), cut(name))));
        }
    }
    let mut order: Vec<&RNode> = ports.iter().map(|p| by_name[p.as_str()]).collect();
    order.extend(networks.nodes.iter().filter(|n| by_name.contains_key(n.name.as_str()) && !seen.contains(n.name.as_str())));
    let mut nodes: Vec<String> = order.iter().map(|n| n.name.clone()).collect();
    let index: HashMap<&str, usize> = order.iter().enumerate().map(|(i, n)| (n.name.as_str(), i)).collect();

    // the net in the plain extraction, under any of its names
    let found: Vec<&ExtNode> = extraction.nodes.iter().filter(|n| aliases.contains(n.name.as_str())).collect();
    let node = match found.as_slice() {
        [one] => *one,
        [] => return Err(ext_fail(None, format!("no node {}: no node line names the net or one of its equiv names", shown(name)))),
        [_, second, ..] => return Err(ext_fail(Some(second.line), format!("a second node line for net {}", cut(name)))),
    };
    let substrate = extraction.substrate.as_deref();
    let mut grounded = node.farads;
    let mut others: Vec<(String, f64)> = Vec::new();
    for cap in &extraction.caps {
        let (ours_a, ours_b) = (aliases.contains(cap.a.as_str()), aliases.contains(cap.b.as_str()));
        let other = match (ours_a, ours_b) {
            (true, true) => return Err(ext_fail(Some(cap.line), format!("a cap line joins net {} to itself", cut(name)))),
            (true, false) => &cap.b,
            (false, true) => &cap.a,
            (false, false) => continue,
        };
        if Some(other.as_str()) == substrate {
            grounded += cap.farads;
        } else if let Some(entry) = others.iter_mut().find(|(n, _)| n == other) {
            entry.1 += cap.farads;
        } else {
            others.push((other.clone(), cap.farads));
        }
    }

    // runs of wire and their length
    let at = |name: &str| order[index[name]];
    let mut pieces = Vec::new();
    for r in &resistors_of {
        let (a, b) = (at(&r.a), at(&r.b));
        let length = networks.scale.microns((a.x - b.x).abs() + (a.y - b.y).abs());
        let sections = if length > PAD_UM { (length / SECTION_UM).ceil() as usize } else { 0 };
        pieces.push((index[r.a.as_str()], index[r.b.as_str()], r.ohms, length, sections));
    }
    let total: f64 = pieces.iter().filter(|p| p.4 > 0).map(|p| p.3).sum();
    let coupled: f64 = others.iter().map(|(_, c)| c).sum();
    if grounded + coupled == 0.0 {
        return Err(ext_fail(
            Some(node.line),
            format!("net {} has no capacitance in the plain extraction, so it has no delay to reduce", cut(name)),
        ));
    }
    if total == 0.0 && grounded + coupled > 0.0 {
        return Err(res_fail(
            Some(first_line),
            format!("net {name} has no resistor whose ends lie more than {PAD_UM} um apart, so no run of wire to carry its capacitance"),
        ));
    }

    // cut the runs, and give each section its share
    let mut resistors = Vec::new();
    let mut share = vec![0.0; nodes.len()];
    for &(a, b, ohms, length, sections) in &pieces {
        if sections == 0 {
            resistors.push(Resistor { a, b, ohms });
            continue;
        }
        let mut from = a;
        for k in 1..=sections {
            let to = if k == sections {
                b
            } else {
                nodes.push(format!("{}.w{}", name, nodes.len()));
                share.push(0.0);
                nodes.len() - 1
            };
            resistors.push(Resistor { a: from, b: to, ohms: ohms / sections as f64 });
            let fraction = length / sections as f64 / total;
            share[from] += fraction / 2.0;
            share[to] += fraction / 2.0;
            from = to;
        }
    }
    // every node gets a line in *CAP, 0 inside pads, so that a SPEF reader
    // sees the ends of the pads' resistors
    let capacitors = (0..nodes.len()).map(|i| Capacitor { node: i, farads: grounded * share[i] }).collect();
    let mut couplings = Vec::new();
    for (other, farads) in &others {
        couplings.extend((0..nodes.len()).filter(|&i| share[i] > 0.0).map(|i| Coupling { node: i, other: other.clone(), far: None, farads: farads * share[i] }));
    }

    let ports = ports
        .iter()
        .enumerate()
        .map(|(k, port)| Port { name: port.clone(), node: k, role: if k == 0 { Role::Driver } else { Role::Load } })
        .collect();
    let runs = pieces.iter().filter(|p| p.4 > 0).count();
    let sections = pieces.iter().map(|p| p.4).sum();
    let net = Net { name: name.to_string(), nodes: std::mem::take(&mut nodes), resistors, capacitors, couplings, ports, ..Net::default() };
    net.validate().map_err(|e| res_fail(None, e.to_string()))?;
    Ok((net, Spread { substrate: grounded, coupled, length: total, runs, sections }))
}

/// The net as SPEF, after comment lines that say what it was made from.
pub fn spef_text(net: &Net, spread: &Spread, ext: &Path, res_ext: &Path) -> String {
    let file = |p: &Path| p.file_name().map(|f| f.to_string_lossy().into_owned()).unwrap_or_default();
    let ports: Vec<&str> = net.ports.iter().map(|p| p.name.as_str()).collect();
    format!(
        "// odrin import {} {} --net {} --ports {}\n\
         // {:.4} fF to the substrate and {:.4} fF of coupling from {}, spread by length over {} um of wire in {} runs and {} sections of at most {} um\n{}",
        file(ext),
        file(res_ext),
        net.name,
        ports.join(","),
        spread.substrate * 1e15,
        spread.coupled * 1e15,
        file(ext),
        format_length(spread.length),
        spread.runs,
        spread.sections,
        SECTION_UM,
        spef::write(std::slice::from_ref(net), &net.name)
    )
}

fn format_length(um: f64) -> String {
    format!("{um:.3}")
}

#[cfg(test)]
mod tests {
    use super::*;

    const SCALE: &str = "scale 1000 1 500000\n";

    /// A 21 um run from drv (0, 0) to ld0 (4200, 0) and a pad resistor of
    /// 0.5 um from ld0 to a gate at (4200, 100).
    fn small() -> (Extraction, Networks) {
        let ext = format!(
            "tech sky130A\n{SCALE}node \"w\" 10 2100 0 0 m2 0 0\nequiv \"w\" \"ld0\"\nsubstrate \"VSUBS\" 0 0 0 0 space\ncap \"w\" \"x\" 300\ncap \"VSUBS\" \"ld0\" 21\n"
        );
        let res = format!(
            "{SCALE}killnode \"w\"\nrnode \"drv\" 0 1 0 0 0\nrnode \"ld0\" 0 1 4200 0 0\nrnode \"w.t0\" 0 1 4200 100 0\nresist \"drv\" \"ld0\" 21\nresist \"ld0\" \"w.t0\" 5\n"
        );
        (parse_ext(&ext, "w.ext").unwrap(), parse_res_ext(&res, "w.res.ext").unwrap())
    }

    #[test]
    fn a_run_of_21_um_is_cut_into_three_sections() {
        let (ext, res) = small();
        let ports = vec!["drv".to_string(), "ld0".to_string()];
        let (net, spread) = to_net(&ext, &res, "w", &ports).unwrap();
        println!("{} nodes, {} resistors; {spread:?}", net.nodes.len(), net.resistors.len());
        assert_eq!(spread.length, 21.0);
        assert_eq!((spread.runs, spread.sections), (1, 3));
        assert_eq!(net.nodes.len(), 5);
        assert_eq!(net.resistors.len(), 4);
        for r in &net.resistors[..3] {
            assert!((r.ohms - 7.0).abs() < 1e-12);
        }
        // 2,100 aF of the node and 21 aF of the substrate cap line, grounded
        let grounded: f64 = net.capacitors.iter().map(|c| c.farads).sum();
        assert!((grounded - 2.121e-15).abs() < 1e-27, "{grounded:e}");
        // a third of it at each inner node, a sixth at each end, none at the gate
        let at = |i: usize| net.capacitors[i].farads;
        assert!((at(0) - 2.121e-15 / 6.0).abs() < 1e-27);
        assert!((at(3) - 2.121e-15 / 3.0).abs() < 1e-27);
        assert_eq!(at(2), 0.0);
        // coupling to x spread the same way
        let coupled: f64 = net.couplings.iter().filter(|c| c.other == "x").map(|c| c.farads).sum();
        assert!((coupled - 0.3e-15).abs() < 1e-28);
    }
}
