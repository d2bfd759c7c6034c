// SPEF reader and writer

use std::collections::hash_map::Entry;
use std::collections::{HashMap, HashSet};
use std::fmt;
use std::hash::{BuildHasherDefault, Hasher};
use std::path::Path;

use rayon::prelude::*;

use super::network::{Capacitor, Coupling, Inductor, Net, NetError, Port, Resistor, Role};

/// A refusal of an input file, printed as `path:line: message`.
#[derive(Debug, Clone, PartialEq)]
pub struct FileError {
    pub origin: String,
    pub line: Option<usize>,
    pub message: String,
}

pub type SpefError = FileError;

impl fmt::Display for FileError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self.line {
            Some(line) => write!(f, "{}:{}: {}", self.origin, line, self.message),
            None => write!(f, "{}: {}", self.origin, self.message),
        }
    }
}

impl std::error::Error for FileError {}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Bidirectional,
}

impl Direction {
    fn parse(token: &str) -> Option<Direction> {
        match token {
            "I" => Some(Direction::Input),
            "O" => Some(Direction::Output),
            "B" => Some(Direction::Bidirectional),
            _ => None,
        }
    }

    pub fn letter(self) -> char {
        match self {
            Direction::Input => 'I',
            Direction::Output => 'O',
            Direction::Bidirectional => 'B',
        }
    }
}

/// `*P` (a design port) or `*I` (an instance pin).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ConnKind {
    Port,
    Pin,
}

/// Optional `*C`, `*L`, `*S` and `*D` attributes, in SI units.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Attributes {
    pub coordinates: Option<[f64; 2]>,
    pub load: Option<f64>,
    pub slew: Option<[f64; 2]>,
    pub cell: Option<String>,
}

/// One `*P` or `*I` entry of a net's `*CONN` section.
#[derive(Debug, Clone, PartialEq)]
pub struct Connection {
    pub kind: ConnKind,
    pub name: String,
    pub direction: Direction,
    pub attributes: Attributes,
    pub line: usize,
}

impl Connection {
    /// Whether the entry drives its net, or None for a bidirectional entry.
    /// A design port is seen from outside the design, so an input port
    /// drives its net and an output port loads it.
    pub fn drives(&self) -> Option<bool> {
        match (self.kind, self.direction) {
            (_, Direction::Bidirectional) => None,
            (ConnKind::Pin, Direction::Output) | (ConnKind::Port, Direction::Input) => Some(true),
            (ConnKind::Pin, Direction::Input) | (ConnKind::Port, Direction::Output) => Some(false),
        }
    }
}

impl fmt::Display for Connection {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let kind = match self.kind {
            ConnKind::Port => "*P",
            ConnKind::Pin => "*I",
        };
        write!(f, "{} {} {}", kind, self.name, self.direction.letter())
    }
}

/// One entry of the `*PORTS` section.
#[derive(Debug, Clone, PartialEq)]
pub struct SpefPort {
    pub name: String,
    pub direction: Direction,
    pub attributes: Attributes,
    pub line: usize,
}

/// The far node of a coupling capacitor and the net that owns it.
#[derive(Debug, Clone, PartialEq)]
pub struct CoupledNode {
    pub node: String,
    pub net: String,
}

/// A `*CAP` entry. `node` is always the node of this net.
#[derive(Debug, Clone, PartialEq)]
pub struct SpefCapacitor {
    pub node: String,
    pub coupled: Option<CoupledNode>,
    pub farads: f64,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SpefResistor {
    pub a: String,
    pub b: String,
    pub ohms: f64,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SpefInductor {
    pub a: String,
    pub b: String,
    pub henries: f64,
    pub line: usize,
}

/// One `*D_NET`, with names after the name map and values in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct SpefNet {
    pub name: String,
    pub total_capacitance: f64,
    pub line: usize,
    pub connections: Vec<Connection>,
    pub node_coordinates: Vec<(String, [f64; 2])>,
    pub capacitors: Vec<SpefCapacitor>,
    pub resistors: Vec<SpefResistor>,
    pub inductors: Vec<SpefInductor>,
}

/// SI value of one unit of the file, for each unit line that was present.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Units {
    pub time: Option<f64>,
    pub capacitance: Option<f64>,
    pub resistance: Option<f64>,
    pub inductance: Option<f64>,
}

#[derive(Debug, Clone)]
pub struct Spef {
    pub origin: String,
    pub design: String,
    /// Header keywords other than the units, with their raw values.
    pub header: Vec<(String, String)>,
    pub divider: char,
    pub delimiter: char,
    pub bus_delimiter: String,
    pub units: Units,
    pub power_nets: Vec<String>,
    pub ground_nets: Vec<String>,
    pub ports: Vec<SpefPort>,
    pub nets: Vec<SpefNet>,
    name_map: HashMap<u64, String>,
    index: HashMap<String, usize>,
}

impl Spef {
    /// A net by its name after the name map, as written in the file with its
    /// escapes (`resp_msg\[6\]`) or without them, or by its `*N` index.
    pub fn net(&self, name: &str) -> Option<&SpefNet> {
        if let Some(&i) = self.index.get(name).or_else(|| self.index.get(&unescape(name))) {
            return Some(&self.nets[i]);
        }
        let mapped = name.strip_prefix('*')?.parse::<u64>().ok()?;
        let i = *self.index.get(self.name_map.get(&mapped)?)?;
        Some(&self.nets[i])
    }
}

pub fn read(path: &Path) -> Result<Spef, SpefError> {
    let text = read_text(path)?;
    parse(&text, &path.display().to_string())
}

/// The whole of a UTF-8 text file.
pub(super) fn read_text(path: &Path) -> Result<String, FileError> {
    let refuse = |message: String| FileError { origin: path.display().to_string(), line: None, message };
    let bytes = std::fs::read(path).map_err(|e| refuse(format!("cannot read the file: {e}")))?;
    String::from_utf8(bytes).map_err(|_| refuse("the file is not UTF-8 text".to_string()))
}

/// Element lines are held back in batches of BATCH and read in parallel, CHUNK lines a task.
const BATCH: usize = 1 << 16;
const CHUNK: usize = 1 << 12;

pub fn parse(text: &str, origin: &str) -> Result<Spef, SpefError> {
    let mut reader = Reader::new(origin);
    let mut tokens = Vec::new();
    let mut batch: Vec<(usize, &str)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        reader.line = index + 1;

        // hold back the element lines of a *CAP, *RES or *INDUC section
        if reader.in_elements() && !raw.trim_ascii_start().starts_with('*') {
            batch.push((reader.line, raw));
            if batch.len() == BATCH {
                reader.elements(&batch)?;
                batch.clear();
            }
            continue;
        }
        reader.elements(&batch)?;
        batch.clear();

        let content = strip_comment(raw);
        if dangling_backslash(content) {
            return Err(reader.fail(DANGLING_BACKSLASH));
        }
        tokens.clear();
        tokens.extend(Tokens::new(content));
        if !tokens.is_empty() {
            reader.take(content, &tokens)?;
        }
    }
    reader.elements(&batch)?;
    reader.finish()
}

// Numbers and names

/// A unit line as a decimal shift and a factor. With a multiplier of 1 the
/// power of ten is folded into the exponent before the text is converted,
/// so a value reads to the nearest double of its exact SI value and a
/// written file reads back bit for bit.
#[derive(Debug, Clone, Copy)]
struct Scale {
    shift: i32,
    factor: f64,
}

impl Scale {
    fn parse(multiplier: &str, unit: &str, table: &[(&str, i32)]) -> Option<Scale> {
        let upper = unit.to_ascii_uppercase();
        let shift = table.iter().find(|(name, _)| *name == upper)?.1;
        let factor = decimal_value(multiplier, 0).filter(|m| *m > 0.0)?;
        Some(Scale { shift, factor })
    }

    fn si(&self) -> f64 {
        self.factor * format!("1e{}", self.shift).parse::<f64>().expect("power of ten")
    }

    fn apply(&self, token: &str) -> Option<f64> {
        let value = decimal_value(token, self.shift)?;
        if self.factor == 1.0 { Some(value) } else { Some(value * self.factor) }
    }
}

/// The values that odrin reads from a net. Past them no on-chip wire is
/// meant, and a spread of conductances wider than 1e15 leaves the admittance
/// matrix singular in double precision.
pub struct ValueRange {
    pub quantity: &'static str,
    pub unit: &'static str,
    pub least: f64,
    pub most: f64,
}

pub const OHMS: ValueRange = ValueRange { quantity: "resistance", unit: "ohm", least: 1e-6, most: 1e9 };
pub const FARADS: ValueRange = ValueRange { quantity: "capacitance", unit: "F", least: 0.0, most: 1e-9 };
pub const HENRIES: ValueRange = ValueRange { quantity: "inductance", unit: "H", least: 0.0, most: 1e-6 };

impl ValueRange {
    /// Refuses a value outside the range, naming the token it was read from.
    pub fn check(&self, value: f64, token: &str) -> Result<(), String> {
        if value < 0.0 {
            return Err(format!("negative {} {}", self.quantity, shown(token)));
        }
        if !(self.least..=self.most).contains(&value) {
            return Err(format!(
                "{} {} is {} {}, outside the range of {} to {} {} that odrin reads",
                self.quantity,
                shown(token),
                exponent(value),
                self.unit,
                exponent(self.least),
                exponent(self.most),
                self.unit
            ));
        }
        Ok(())
    }
}

/// A value in a message, as 1e9 or 0.
fn exponent(value: f64) -> String {
    if value == 0.0 { "0".to_string() } else { format!("{value:e}") }
}

/// Characters of a token that a message quotes before it cuts the rest.
const SHOWN_CHARS: usize = 60;

/// The head of a long text and its length in characters, or None when it is short.
fn long_text(text: &str) -> Option<(&str, usize)> {
    text.char_indices().nth(SHOWN_CHARS).map(|(end, _)| (&text[..end], text.chars().count()))
}

/// A token quoted for a message, cut short when it is long.
pub fn shown(token: &str) -> String {
    match long_text(token) {
        None => format!("'{token}'"),
        Some((head, count)) => format!("'{head}...' ({count} characters)"),
    }
}

/// A name for a message, cut short when it is long.
pub fn cut(name: &str) -> String {
    match long_text(name) {
        None => name.to_string(),
        Some((head, count)) => format!("{head}... ({count} characters)"),
    }
}

const TIME_UNITS: &[(&str, i32)] = &[("S", 0), ("MS", -3), ("US", -6), ("NS", -9), ("PS", -12), ("FS", -15)];
const CAPACITANCE_UNITS: &[(&str, i32)] = &[("F", 0), ("UF", -6), ("NF", -9), ("PF", -12), ("FF", -15)];
const RESISTANCE_UNITS: &[(&str, i32)] = &[("OHM", 0), ("KOHM", 3)];
const INDUCTANCE_UNITS: &[(&str, i32)] = &[("HENRY", 0), ("H", 0), ("MH", -3), ("UH", -6), ("NH", -9), ("PH", -12)];

/// A decimal number times ten to the power `shift`, rounded once.
pub(super) fn decimal_value(token: &str, shift: i32) -> Option<f64> {
    let (mantissa, exponent) = match token.find(['e', 'E']) {
        Some(at) => (&token[..at], token[at + 1..].parse::<i32>().ok()?),
        None => (token, 0),
    };
    let body = mantissa.strip_prefix(['+', '-']).unwrap_or(mantissa);
    let (mut digits, mut points) = (0, 0);
    for byte in body.bytes() {
        match byte {
            b'0'..=b'9' => digits += 1,
            b'.' => points += 1,
            _ => return None,
        }
    }
    if digits == 0 || points > 1 {
        return None;
    }
    let value = if shift == 0 && exponent == 0 {
        mantissa.parse::<f64>().ok()?
    } else {
        scientific(mantissa, exponent.checked_add(shift)?)?
    };
    value.is_finite().then_some(value)
}

/// `MANTISSAeEXPONENT` read as one number, spelled out on the stack when it fits.
fn scientific(mantissa: &str, exponent: i32) -> Option<f64> {
    let mut buffer = [0u8; 48];
    let length = mantissa.len();
    if length > 32 {
        return format!("{mantissa}e{exponent}").parse::<f64>().ok();
    }
    buffer[..length].copy_from_slice(mantissa.as_bytes());
    buffer[length] = b'e';
    let mut end = length + 1;
    if exponent < 0 {
        buffer[end] = b'-';
        end += 1;
    }

    // write the exponent's digits backwards, then turn them round
    let start = end;
    let mut magnitude = exponent.unsigned_abs();
    loop {
        buffer[end] = b'0' + (magnitude % 10) as u8;
        end += 1;
        magnitude /= 10;
        if magnitude == 0 {
            break;
        }
    }
    buffer[start..end].reverse();
    std::str::from_utf8(&buffer[..end]).ok()?.parse::<f64>().ok()
}

/// The shortest text that reads back to `value`, divided by ten to the
/// power `shift`, in plain notation where that stays short.
fn decimal_text(value: f64, shift: i32) -> String {
    let mut text = String::new();
    push_decimal(&mut text, value, shift);
    text
}

fn push_decimal(out: &mut String, value: f64, shift: i32) {
    if value == 0.0 {
        out.push('0');
        return;
    }
    let scientific = format!("{value:e}");
    let (mantissa, exponent) = scientific.split_once('e').expect("scientific notation");
    let exponent = exponent.parse::<i32>().expect("exponent") - shift;
    let mantissa = match mantissa.strip_prefix('-') {
        Some(rest) => {
            out.push('-');
            rest
        }
        None => mantissa,
    };

    // split off the leading digit
    let (lead, rest) = mantissa.split_once('.').unwrap_or((mantissa, ""));
    let count = (lead.len() + rest.len()) as i32;
    if !(-7..16).contains(&exponent) {
        out.push_str(lead);
        if !rest.is_empty() {
            out.push('.');
            out.push_str(rest);
        }
        out.push('e');
        out.push_str(&exponent.to_string());
        return;
    }
    let before = exponent + 1;
    if before <= 0 {
        out.push_str("0.");
        out.extend(std::iter::repeat_n('0', (-before) as usize));
        out.push_str(lead);
        out.push_str(rest);
    } else if before >= count {
        out.push_str(lead);
        out.push_str(rest);
        out.extend(std::iter::repeat_n('0', (before - count) as usize));
    } else {
        let (whole, fraction) = rest.split_at(before as usize - lead.len());
        out.push_str(lead);
        out.push_str(whole);
        out.push('.');
        out.push_str(fraction);
    }
}

/// Drops a `//` comment that starts a line or follows white space.
fn strip_comment(line: &str) -> &str {
    let bytes = line.as_bytes();
    let mut from = 0;
    while let Some(at) = line[from..].find('/') {
        let at = from + at;
        if bytes.get(at + 1) == Some(&b'/') && (at == 0 || bytes[at - 1].is_ascii_whitespace()) {
            return &line[..at];
        }
        from = at + 1;
    }
    line
}

/// Tokens of a line, split at ASCII white space that no backslash escapes.
enum Tokens<'a> {
    Plain(std::str::SplitAsciiWhitespace<'a>),
    Escaped { text: &'a str, at: usize },
}

impl<'a> Tokens<'a> {
    fn new(text: &'a str) -> Tokens<'a> {
        // split plainly unless the line holds a backslash
        if text.as_bytes().contains(&b'\\') { Tokens::Escaped { text, at: 0 } } else { Tokens::Plain(text.split_ascii_whitespace()) }
    }
}

impl<'a> Iterator for Tokens<'a> {
    type Item = &'a str;

    // ASCII white space never occurs inside a multi-byte UTF-8 sequence, so a
    // token cut at white space or at the end of the text lies on char boundaries.
    fn next(&mut self) -> Option<&'a str> {
        let (text, at) = match self {
            Tokens::Plain(split) => return split.next(),
            Tokens::Escaped { text, at } => (*text, at),
        };
        let bytes = text.as_bytes();
        while *at < bytes.len() && bytes[*at].is_ascii_whitespace() {
            *at += 1;
        }
        if *at == bytes.len() {
            return None;
        }
        let start = *at;
        while *at < bytes.len() && !bytes[*at].is_ascii_whitespace() {
            // step over the escaped byte, which may be white space
            let step = if bytes[*at] == b'\\' { 2 } else { 1 };
            *at = (*at + step).min(bytes.len());
        }
        Some(&text[start..*at])
    }
}

const DANGLING_BACKSLASH: &str = "the line ends in a backslash that escapes nothing";

/// Whether the text ends in a backslash that no other backslash escapes.
fn dangling_backslash(text: &str) -> bool {
    text.bytes().rev().take_while(|&b| b == b'\\').count() % 2 == 1
}

fn unescape(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    unescape_into(text, &mut out);
    out
}

fn unescape_into(text: &str, out: &mut String) {
    let mut chars = text.chars();
    while let Some(c) = chars.next() {
        if c == '\\' {
            if let Some(next) = chars.next() {
                out.push(next);
            }
        } else {
            out.push(c);
        }
    }
}

fn escape(name: &str) -> String {
    let mut out = String::with_capacity(name.len());
    for c in name.chars() {
        if !(c.is_ascii_alphanumeric() || matches!(c, '_' | '[' | ']' | '/')) {
            out.push('\\');
        }
        out.push(c);
    }
    out
}

/// Splits a name at its first delimiter that is not escaped.
fn split_delimiter(token: &str, delimiter: char) -> (&str, Option<&str>) {
    let mut escaped = false;
    for (at, c) in token.char_indices() {
        if escaped {
            escaped = false;
        } else if c == '\\' {
            escaped = true;
        } else if c == delimiter {
            return (&token[..at], Some(&token[at + c.len_utf8()..]));
        }
    }
    (token, None)
}

fn is_keyword(token: &str) -> bool {
    let bytes = token.as_bytes();
    bytes.len() > 1 && bytes[0] == b'*' && (bytes[1].is_ascii_alphabetic() || bytes[1] == b'_')
}

fn is_internal_node(node: &str, net: &str, delimiter: char) -> bool {
    node.strip_prefix(net).is_some_and(|rest| rest.starts_with(delimiter))
}

// Node tables

/// Node names hash with this in place of SipHash, because a large net
/// holds millions of them. It takes eight bytes a step and mixes the sum
/// at the end, so names that differ only in their last digits spread over
/// the table. A file made to collide would only read slowly.
#[derive(Default, Clone, Copy)]
struct NameHasher(u64);

impl NameHasher {
    fn add(&mut self, word: u64) {
        self.0 = (self.0.rotate_left(5) ^ word).wrapping_mul(0x517c_c1b7_2722_0a95);
    }
}

impl Hasher for NameHasher {
    fn write(&mut self, bytes: &[u8]) {
        let mut chunks = bytes.chunks_exact(8);
        for chunk in &mut chunks {
            self.add(u64::from_le_bytes(chunk.try_into().expect("eight bytes")));
        }
        let rest = chunks.remainder();
        if !rest.is_empty() {
            let mut last = [0u8; 8];
            last[..rest.len()].copy_from_slice(rest);
            self.add(u64::from_le_bytes(last));
        }
    }

    fn write_u8(&mut self, byte: u8) {
        self.add(byte as u64);
    }

    fn finish(&self) -> u64 {
        let mut z = self.0;
        z = (z ^ (z >> 33)).wrapping_mul(0xff51_afd7_ed55_8ccd);
        z = (z ^ (z >> 33)).wrapping_mul(0xc4ce_b9fe_1a85_ec53);
        z ^ (z >> 33)
    }
}

type NameMap<'a, V> = HashMap<&'a str, V, BuildHasherDefault<NameHasher>>;

const UNSEEN: usize = usize::MAX;

/// Numbers the nodes of one net in the order they are first named. An
/// internal node `NET:INDEX` is found by its index in a plain array, which
/// spares the hash of most names of an extracted net. Other names, and
/// indices far beyond the net's size, go through a hash table.
struct NodeTable<'a> {
    net: &'a str,
    delimiter: char,
    limit: usize,
    numbered: Vec<usize>,
    named: NameMap<'a, usize>,
    order: Vec<&'a str>,
}

impl<'a> NodeTable<'a> {
    /// A table for a net of about `size` nodes.
    fn new(net: &'a str, delimiter: char, size: usize) -> NodeTable<'a> {
        NodeTable {
            net,
            delimiter,
            limit: 4 * size + 1024,
            numbered: Vec::new(),
            named: NameMap::default(),
            order: Vec::with_capacity(size),
        }
    }

    fn len(&self) -> usize {
        self.order.len()
    }

    /// The index of `NET:INDEX`, where INDEX has no leading zero, so that
    /// each index stands for exactly one name.
    fn number(&self, name: &str) -> Option<usize> {
        let digits = name.strip_prefix(self.net)?.strip_prefix(self.delimiter)?.as_bytes();
        let plain = matches!(digits, [b'0'] | [b'1'..=b'9', ..]) && digits.len() <= 9;
        if !plain || !digits.iter().all(u8::is_ascii_digit) {
            return None;
        }
        let index = digits.iter().fold(0, |sum, digit| 10 * sum + usize::from(digit - b'0'));
        (index < self.limit).then_some(index)
    }

    fn get(&self, name: &str) -> Option<usize> {
        match self.number(name) {
            Some(index) => self.numbered.get(index).copied().filter(|&node| node != UNSEEN),
            None => self.named.get(name).copied(),
        }
    }

    fn intern(&mut self, name: &'a str) -> usize {
        let next = self.order.len();
        let node = match self.number(name) {
            Some(index) => {
                if index >= self.numbered.len() {
                    self.numbered.resize(index + 1, UNSEEN);
                }
                let slot = &mut self.numbered[index];
                if *slot == UNSEEN {
                    *slot = next;
                }
                *slot
            }
            None => *self.named.entry(name).or_insert(next),
        };
        if node == next {
            self.order.push(name);
        }
        node
    }
}

// Reader

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Block {
    Header,
    NameMap,
    Ports,
    Nets,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Part {
    Opened,
    Conn,
    Cap,
    Res,
    Induc,
}

struct OpenNet {
    net: SpefNet,
    part: Part,
    seen: Vec<Part>,
    /// element numbers with their lines, a list for each of *CAP, *RES and *INDUC
    numbers: [Vec<(u64, usize)>; 3],
}

#[derive(Default)]
struct Elements {
    capacitors: Vec<SpefCapacitor>,
    resistors: Vec<SpefResistor>,
    inductors: Vec<SpefInductor>,
    numbers: Vec<(u64, usize)>,
}

struct Reader<'a> {
    origin: &'a str,
    line: usize,
    started: bool,
    block: Block,
    seen_blocks: Vec<Block>,
    seen_header: HashSet<String>,
    time: Option<Scale>,
    capacitance: Option<Scale>,
    resistance: Option<Scale>,
    inductance: Option<Scale>,
    open: Option<OpenNet>,
    spef: Spef,
}

impl<'a> Reader<'a> {
    fn new(origin: &'a str) -> Reader<'a> {
        Reader {
            origin,
            line: 0,
            started: false,
            block: Block::Header,
            seen_blocks: Vec::new(),
            seen_header: HashSet::new(),
            time: None,
            capacitance: None,
            resistance: None,
            inductance: None,
            open: None,
            spef: Spef {
                origin: origin.to_string(),
                design: String::new(),
                header: Vec::new(),
                divider: '/',
                delimiter: ':',
                bus_delimiter: "[]".to_string(),
                units: Units::default(),
                power_nets: Vec::new(),
                ground_nets: Vec::new(),
                ports: Vec::new(),
                nets: Vec::new(),
                name_map: HashMap::new(),
                index: HashMap::new(),
            },
        }
    }

    fn fail(&self, message: impl Into<String>) -> SpefError {
        SpefError { origin: self.origin.to_string(), line: Some(self.line), message: message.into() }
    }

    fn fail_at(&self, line: usize, message: impl Into<String>) -> SpefError {
        SpefError { origin: self.origin.to_string(), line: Some(line), message: message.into() }
    }

    fn take(&mut self, content: &str, tokens: &[&str]) -> Result<(), SpefError> {
        let first = tokens[0];
        if !self.started {
            if first != "*SPEF" {
                return Err(self.fail(format!("not a SPEF file: expected *SPEF, found {}", shown(first))));
            }
            self.started = true;
            self.spef.header.push(("*SPEF".to_string(), rest_of_line(content, first)));
            return Ok(());
        }
        if is_keyword(first) { self.keyword(content, tokens) } else { self.entry(tokens) }
    }

    fn keyword(&mut self, content: &str, tokens: &[&str]) -> Result<(), SpefError> {
        let first = tokens[0];
        match first {
            "*DESIGN" | "*DATE" | "*VENDOR" | "*PROGRAM" | "*VERSION" | "*DESIGN_FLOW" | "*DIVIDER" | "*DELIMITER"
            | "*BUS_DELIMITER" | "*T_UNIT" | "*C_UNIT" | "*R_UNIT" | "*L_UNIT" | "*POWER_NETS" | "*GROUND_NETS" => {
                self.header(content, tokens)
            }
            "*NAME_MAP" => self.begin_block(Block::NameMap, tokens),
            "*PORTS" => self.begin_block(Block::Ports, tokens),
            "*D_NET" => self.open_net(tokens),
            "*CONN" => self.begin_part(Part::Conn, tokens),
            "*CAP" => self.begin_part(Part::Cap, tokens),
            "*RES" => self.begin_part(Part::Res, tokens),
            "*INDUC" => self.begin_part(Part::Induc, tokens),
            "*END" => self.close_net(tokens),
            "*P" | "*I" | "*N" => self.connection(tokens),
            "*SPEF" => Err(self.fail("a second *SPEF line")),
            "*R_NET" | "*D_PNET" | "*R_PNET" | "*DEFINE" | "*PDEFINE" | "*PHYSICAL_PORTS" | "*VARIATION_PARAMETERS" => {
                Err(self.fail(format!("{} is not supported", cut(first))))
            }
            _ => Err(self.fail(format!("unknown keyword {}", cut(first)))),
        }
    }

    fn header(&mut self, content: &str, tokens: &[&str]) -> Result<(), SpefError> {
        let keyword = tokens[0];
        if self.block == Block::Nets {
            return Err(self.fail(format!("{keyword} after the first *D_NET")));
        }
        if !self.seen_header.insert(keyword.to_string()) {
            return Err(self.fail(format!("a second {keyword} line")));
        }
        let value = rest_of_line(content, keyword);
        let bad = |reader: &Self| reader.fail(format!("bad {keyword} line: {}", shown(&value)));
        match keyword {
            "*DESIGN" => self.spef.design = unquote(&value),
            "*DIVIDER" | "*DELIMITER" => {
                let mut chars = value.chars();
                let (Some(c), None) = (chars.next(), chars.next()) else { return Err(bad(self)) };
                if keyword == "*DIVIDER" {
                    self.spef.divider = c;
                } else {
                    self.spef.delimiter = c;
                }
            }
            "*BUS_DELIMITER" => {
                let compact: String = value.chars().filter(|c| !c.is_whitespace()).collect();
                if compact.is_empty() || compact.chars().count() > 2 {
                    return Err(bad(self));
                }
                self.spef.bus_delimiter = compact;
            }
            "*T_UNIT" | "*C_UNIT" | "*R_UNIT" | "*L_UNIT" => {
                let table = match keyword {
                    "*T_UNIT" => TIME_UNITS,
                    "*C_UNIT" => CAPACITANCE_UNITS,
                    "*R_UNIT" => RESISTANCE_UNITS,
                    _ => INDUCTANCE_UNITS,
                };
                let scale = match tokens {
                    [_, multiplier, unit] => Scale::parse(multiplier, unit, table),
                    _ => None,
                };
                let Some(scale) = scale else { return Err(bad(self)) };
                let (slot, si) = match keyword {
                    "*T_UNIT" => (&mut self.time, &mut self.spef.units.time),
                    "*C_UNIT" => (&mut self.capacitance, &mut self.spef.units.capacitance),
                    "*R_UNIT" => (&mut self.resistance, &mut self.spef.units.resistance),
                    _ => (&mut self.inductance, &mut self.spef.units.inductance),
                };
                *slot = Some(scale);
                *si = Some(scale.si());
                return Ok(());
            }
            "*POWER_NETS" | "*GROUND_NETS" => {
                let mut names = Vec::new();
                for token in &tokens[1..] {
                    names.push(self.name(token)?);
                }
                if keyword == "*POWER_NETS" {
                    self.spef.power_nets = names;
                } else {
                    self.spef.ground_nets = names;
                }
                return Ok(());
            }
            _ => {}
        }
        self.spef.header.push((keyword.to_string(), value));
        Ok(())
    }

    fn begin_block(&mut self, block: Block, tokens: &[&str]) -> Result<(), SpefError> {
        if tokens.len() > 1 {
            return Err(self.fail(format!("unexpected {} after {}", shown(tokens[1]), shown(tokens[0]))));
        }
        if self.block == Block::Nets {
            return Err(self.fail(format!("{} after the first *D_NET", tokens[0])));
        }
        if self.seen_blocks.contains(&block) {
            return Err(self.fail(format!("a second {} section", tokens[0])));
        }
        if block == Block::NameMap && self.seen_blocks.contains(&Block::Ports) {
            return Err(self.fail("*NAME_MAP after *PORTS"));
        }
        self.seen_blocks.push(block);
        self.block = block;
        Ok(())
    }

    fn entry(&mut self, tokens: &[&str]) -> Result<(), SpefError> {
        match self.block {
            Block::NameMap => self.name_map_entry(tokens),
            Block::Ports => self.port_entry(tokens),
            Block::Header => Err(self.fail(format!("unexpected {} in the header", shown(tokens[0])))),
            Block::Nets => {
                let Some(open) = &self.open else {
                    return Err(self.fail(format!("unexpected {} between nets", shown(tokens[0]))));
                };
                match open.part {
                    Part::Opened => Err(self.fail(format!("unexpected {} before *CONN, *CAP or *RES", shown(tokens[0])))),
                    Part::Conn => Err(self.fail(format!("expected *P, *I or *N in *CONN, found {}", shown(tokens[0])))),
                    part => {
                        let mut one = Elements::default();
                        self.element(part, tokens, self.line, &mut one)?;
                        self.append(one);
                        Ok(())
                    }
                }
            }
        }
    }

    fn name_map_entry(&mut self, tokens: &[&str]) -> Result<(), SpefError> {
        let index = tokens[0].strip_prefix('*').and_then(|digits| digits.parse::<u64>().ok());
        let (Some(index), [_, name]) = (index, tokens) else {
            return Err(self.fail(format!("bad *NAME_MAP entry {}, expected '*INDEX NAME'", shown(&tokens.join(" ")))));
        };
        let name = unescape(name);
        if self.spef.name_map.insert(index, name).is_some() {
            return Err(self.fail(format!("*{index} is mapped twice")));
        }
        Ok(())
    }

    fn port_entry(&mut self, tokens: &[&str]) -> Result<(), SpefError> {
        let [name, direction, rest @ ..] = tokens else {
            return Err(self.fail(format!("bad *PORTS entry {}, expected 'NAME DIRECTION'", shown(&tokens.join(" ")))));
        };
        let name = self.name(name)?;
        let direction = self.direction(direction)?;
        let attributes = self.attributes(rest)?;
        self.spef.ports.push(SpefPort { name, direction, attributes, line: self.line });
        Ok(())
    }

    fn direction(&self, token: &str) -> Result<Direction, SpefError> {
        Direction::parse(token).ok_or_else(|| self.fail(format!("bad direction {}, expected I, O or B", shown(token))))
    }

    /// Applies the name map to each side of the delimiter and removes escapes.
    fn name(&self, token: &str) -> Result<String, SpefError> {
        if !token.bytes().any(|b| b == b'\\' || b == b'*') {
            return Ok(token.to_string());
        }
        let (head, tail) = split_delimiter(token, self.spef.delimiter);
        let mut name = String::with_capacity(token.len() + 32);
        self.mapped(head, &mut name)?;
        if let Some(tail) = tail {
            name.push(self.spef.delimiter);
            self.mapped(tail, &mut name)?;
        }
        Ok(name)
    }

    fn mapped(&self, part: &str, name: &mut String) -> Result<(), SpefError> {
        let Some(rest) = part.strip_prefix('*') else {
            unescape_into(part, name);
            return Ok(());
        };
        let digits = rest.bytes().take_while(u8::is_ascii_digit).count();
        let index = rest[..digits].parse::<u64>().map_err(|_| self.fail(format!("bad name {}", shown(part))))?;
        let Some(mapped) = self.spef.name_map.get(&index) else {
            return Err(self.fail(format!("*{index} is not in the *NAME_MAP")));
        };
        name.push_str(mapped);
        unescape_into(&rest[digits..], name);
        Ok(())
    }

    fn value(&self, token: &str, scale: Option<Scale>, unit: &str) -> Result<f64, SpefError> {
        let Some(scale) = scale else {
            return Err(self.fail(format!("a value in {unit} before the {unit} line")));
        };
        if token.contains(':') {
            return Err(self.fail(format!("min:typ:max triplet {} is not supported", shown(token))));
        }
        scale.apply(token).ok_or_else(|| self.fail(format!("bad number {}", shown(token))))
    }

    fn plain(&self, token: &str) -> Result<f64, SpefError> {
        decimal_value(token, 0).ok_or_else(|| self.fail(format!("bad number {}", shown(token))))
    }

    fn attributes(&self, tokens: &[&str]) -> Result<Attributes, SpefError> {
        let mut attributes = Attributes::default();
        let mut at = 0;
        while at < tokens.len() {
            let keyword = tokens[at];
            let arguments: Vec<&str> = tokens[at + 1..].iter().copied().take_while(|t| !is_keyword(t)).collect();
            let repeated = match keyword {
                "*C" => {
                    let [x, y] = arguments[..] else { return Err(self.fail("*C needs two coordinates")) };
                    attributes.coordinates.replace([self.plain(x)?, self.plain(y)?]).is_some()
                }
                "*L" => {
                    let [load] = arguments[..] else { return Err(self.fail("*L needs one value")) };
                    attributes.load.replace(self.value(load, self.capacitance, "*C_UNIT")?).is_some()
                }
                "*S" => {
                    let (rise, fall) = match arguments[..] {
                        [rise, fall] => (rise, fall),
                        [rise, fall, low, high] => {
                            self.plain(low)?;
                            self.plain(high)?;
                            (rise, fall)
                        }
                        _ => return Err(self.fail("*S needs two slews and optionally two thresholds")),
                    };
                    let slew = [self.value(rise, self.time, "*T_UNIT")?, self.value(fall, self.time, "*T_UNIT")?];
                    attributes.slew.replace(slew).is_some()
                }
                "*D" => {
                    let [cell] = arguments[..] else { return Err(self.fail("*D needs one cell name")) };
                    attributes.cell.replace(unescape(cell)).is_some()
                }
                _ => return Err(self.fail(format!("unknown attribute {}", shown(keyword)))),
            };
            if repeated {
                return Err(self.fail(format!("{keyword} given twice")));
            }
            at += 1 + arguments.len();
        }
        Ok(attributes)
    }

    fn open_net(&mut self, tokens: &[&str]) -> Result<(), SpefError> {
        if let Some(open) = &self.open {
            return Err(self.fail(format!("*D_NET before the *END of net {} (line {})", open.net.name, open.net.line)));
        }
        let [_, name, total] = tokens else {
            return Err(self.fail("bad *D_NET line, expected '*D_NET NAME TOTAL_CAP'"));
        };
        let total_capacitance = self.value(total, self.capacitance, "*C_UNIT")?;
        self.in_range(total_capacitance, total, &FARADS)?;
        let net = SpefNet {
            name: self.name(name)?,
            total_capacitance,
            line: self.line,
            connections: Vec::new(),
            node_coordinates: Vec::new(),
            capacitors: Vec::new(),
            resistors: Vec::new(),
            inductors: Vec::new(),
        };
        if let Some(&earlier) = self.spef.index.get(&net.name) {
            let first = self.spef.nets[earlier].line;
            return Err(self.fail(format!("net {} is given twice (first at line {first})", net.name)));
        }
        self.block = Block::Nets;
        self.open = Some(OpenNet { net, part: Part::Opened, seen: Vec::new(), numbers: Default::default() });
        Ok(())
    }

    fn begin_part(&mut self, part: Part, tokens: &[&str]) -> Result<(), SpefError> {
        let keyword = tokens[0];
        let Some(open) = &self.open else {
            return Err(self.fail(format!("{keyword} outside a *D_NET")));
        };
        if tokens.len() > 1 {
            return Err(self.fail(format!("unexpected {} after {keyword}", shown(tokens[1]))));
        }
        if open.seen.contains(&part) {
            return Err(self.fail(format!("a second {keyword} section in net {}", open.net.name)));
        }
        if part == Part::Conn && !open.seen.is_empty() {
            return Err(self.fail(format!("*CONN after *CAP, *RES or *INDUC in net {}", open.net.name)));
        }
        let open = self.open.as_mut().expect("open net");
        open.seen.push(part);
        open.part = part;
        Ok(())
    }

    fn connection(&mut self, tokens: &[&str]) -> Result<(), SpefError> {
        if self.open.as_ref().map(|open| open.part) != Some(Part::Conn) {
            return Err(self.fail(format!("{} outside a *CONN section", tokens[0])));
        }
        if tokens[0] == "*N" {
            let [_, name, "*C", x, y] = tokens else {
                return Err(self.fail("bad *N entry, expected '*N NAME *C X Y'"));
            };
            let entry = (self.name(name)?, [self.plain(x)?, self.plain(y)?]);
            self.open.as_mut().expect("open net").net.node_coordinates.push(entry);
            return Ok(());
        }
        let [kind, name, direction, rest @ ..] = tokens else {
            return Err(self.fail(format!("bad {} entry, expected '{} NAME DIRECTION'", tokens[0], tokens[0])));
        };
        let connection = Connection {
            kind: if *kind == "*P" { ConnKind::Port } else { ConnKind::Pin },
            name: self.name(name)?,
            direction: self.direction(direction)?,
            attributes: self.attributes(rest)?,
            line: self.line,
        };
        self.open.as_mut().expect("open net").net.connections.push(connection);
        Ok(())
    }

    fn element_id(&self, token: &str) -> Result<u64, SpefError> {
        if token.is_empty() || !token.bytes().all(|b| b.is_ascii_digit()) {
            return Err(self.fail(format!("bad element id {}", shown(token))));
        }
        token.parse::<u64>().map_err(|_| self.fail(format!("element id {} is too large", shown(token))))
    }

    fn in_elements(&self) -> bool {
        self.open.as_ref().is_some_and(|open| matches!(open.part, Part::Cap | Part::Res | Part::Induc))
    }

    /// Reads held-back lines of the open net's section, in parallel when
    /// there are many. Their first refusal is returned with its own line,
    /// as a read line by line would give it, since no element line changes
    /// how the next one is read.
    fn elements(&mut self, batch: &[(usize, &str)]) -> Result<(), SpefError> {
        let Some(part) = self.open.as_ref().map(|open| open.part) else { return Ok(()) };
        let reader = &*self;
        let read = |lines: &[(usize, &str)]| -> Result<Elements, SpefError> {
            let mut elements = Elements::default();
            for &(line, raw) in lines {
                let content = strip_comment(raw);
                if dangling_backslash(content) {
                    return Err(reader.fail_at(line, DANGLING_BACKSLASH));
                }

                // take five tokens at most, which is already one too many for any element
                let mut tokens = [""; 5];
                let mut count = 0;
                for token in Tokens::new(content).take(tokens.len()) {
                    tokens[count] = token;
                    count += 1;
                }
                if count > 0 {
                    let at_line = |error: SpefError| SpefError { line: Some(line), ..error };
                    reader.element(part, &tokens[..count], line, &mut elements).map_err(at_line)?;
                }
            }
            Ok(elements)
        };
        let chunks: Vec<Result<Elements, SpefError>> =
            if batch.len() <= CHUNK { vec![read(batch)] } else { batch.par_chunks(CHUNK).map(read).collect() };
        for chunk in chunks {
            self.append(chunk?);
        }
        Ok(())
    }

    /// Reads one line of a *CAP, *RES or *INDUC section. A refusal carries
    /// the reader's line, which the caller corrects for a held-back line.
    fn element(&self, part: Part, tokens: &[&str], line: usize, into: &mut Elements) -> Result<(), SpefError> {
        let number = match part {
            Part::Cap => {
                let (number, capacitor) = self.capacitor(tokens, line)?;
                into.capacitors.push(capacitor);
                number
            }
            Part::Induc => {
                let (number, a, b, henries) = self.branch(true, tokens)?;
                into.inductors.push(SpefInductor { a, b, henries, line });
                number
            }
            _ => {
                let (number, a, b, ohms) = self.branch(false, tokens)?;
                into.resistors.push(SpefResistor { a, b, ohms, line });
                number
            }
        };
        into.numbers.push((number, line));
        Ok(())
    }

    fn append(&mut self, mut elements: Elements) {
        let open = self.open.as_mut().expect("open net");
        let section = match open.part {
            Part::Cap => 0,
            Part::Res => 1,
            _ => 2,
        };
        open.numbers[section].append(&mut elements.numbers);
        let net = &mut open.net;
        net.capacitors.append(&mut elements.capacitors);
        net.resistors.append(&mut elements.resistors);
        net.inductors.append(&mut elements.inductors);
    }

    fn capacitor(&self, tokens: &[&str], line: usize) -> Result<(u64, SpefCapacitor), SpefError> {
        let (id, node, other, value) = match tokens {
            [id, node, value] => (id, node, None, value),
            [id, node, other, value] => (id, node, Some(other), value),
            _ => return Err(self.fail("bad *CAP entry, expected 'ID NODE VALUE' or 'ID NODE NODE VALUE'")),
        };
        let number = self.element_id(id)?;
        let farads = self.value(value, self.capacitance, "*C_UNIT")?;
        self.in_range(farads, value, &FARADS)?;
        let coupled = match other {
            Some(other) => Some(CoupledNode { node: self.name(other)?, net: String::new() }),
            None => None,
        };
        Ok((number, SpefCapacitor { node: self.name(node)?, coupled, farads, line }))
    }

    /// The number, nodes and value of a resistor or inductor.
    fn branch(&self, inductor: bool, tokens: &[&str]) -> Result<(u64, String, String, f64), SpefError> {
        let [id, a, b, value] = tokens else {
            let section = if inductor { "*INDUC" } else { "*RES" };
            return Err(self.fail(format!("bad {section} entry, expected 'ID NODE NODE VALUE'")));
        };
        let number = self.element_id(id)?;
        let (a, b) = (self.name(a)?, self.name(b)?);
        let (unit, scale, range) =
            if inductor { ("*L_UNIT", self.inductance, &HENRIES) } else { ("*R_UNIT", self.resistance, &OHMS) };
        let value_si = self.value(value, scale, unit)?;
        self.in_range(value_si, value, range)?;
        Ok((number, a, b, value_si))
    }

    /// Refuses a value with a minus sign, -0 among them, and one outside the range.
    fn in_range(&self, value: f64, token: &str, range: &ValueRange) -> Result<(), SpefError> {
        if token.starts_with('-') {
            let message = format!("{} {} has a minus sign, but SPEF values of R, C and L are never negative", range.quantity, shown(token));
            return Err(self.fail(message));
        }
        range.check(value, token).map_err(|message| self.fail(message))
    }

    fn close_net(&mut self, tokens: &[&str]) -> Result<(), SpefError> {
        let Some(open) = self.open.take() else {
            return Err(self.fail("*END outside a *D_NET"));
        };
        if tokens.len() > 1 {
            return Err(self.fail(format!("unexpected {} after *END", shown(tokens[1]))));
        }
        let mut net = open.net;
        for (section, numbers) in ["*CAP", "*RES", "*INDUC"].iter().zip(open.numbers) {
            repeated_number(numbers, section, &net.name).map_err(|(line, message)| self.fail_at(line, message))?;
        }
        check_net(&mut net, self.spef.delimiter).map_err(|(line, message)| self.fail_at(line, message))?;
        self.spef.index.insert(net.name.clone(), self.spef.nets.len());
        self.spef.nets.push(net);
        Ok(())
    }

    fn finish(mut self) -> Result<Spef, SpefError> {
        if !self.started {
            return Err(SpefError {
                origin: self.origin.to_string(),
                line: None,
                message: "not a SPEF file: no *SPEF line".to_string(),
            });
        }
        if let Some(open) = &self.open {
            return Err(self.fail(format!(
                "the file ends inside net {} (line {}), which has no *END",
                open.net.name, open.net.line
            )));
        }
        if self.spef.nets.is_empty() {
            return Err(self.fail("the file holds no *D_NET"));
        }
        resolve_couplings(&mut self.spef.nets, self.spef.delimiter)
            .map_err(|(line, message)| self.fail_at(line, message))?;
        Ok(self.spef)
    }
}

fn rest_of_line(content: &str, keyword: &str) -> String {
    let trimmed = content.trim_start();
    trimmed[keyword.len()..].trim().to_string()
}

fn unquote(value: &str) -> String {
    let inner = value.strip_prefix('"').and_then(|v| v.strip_suffix('"')).unwrap_or(value);
    unescape(inner)
}

/// Refuses an element number that a section gives twice, at its second
/// line. Files number their elements in order, so a sort is rarely needed.
fn repeated_number(mut numbers: Vec<(u64, usize)>, section: &str, net: &str) -> Result<(), (usize, String)> {
    if numbers.windows(2).all(|pair| pair[0].0 < pair[1].0) {
        return Ok(());
    }
    numbers.sort_unstable();
    match numbers.windows(2).find(|pair| pair[0].0 == pair[1].0) {
        Some(pair) => Err((
            pair[1].1.max(pair[0].1),
            format!("{section} element {} of net {} is given twice (lines {} and {})", pair[0].0, cut(net), pair[0].1.min(pair[1].1), pair[0].1.max(pair[1].1)),
        )),
        None => Ok(()),
    }
}

#[derive(Default)]
struct NodeUse {
    branches: u32,
    pin: bool,
    capacitor: bool,
}

/// Orients every coupling capacitor so that `node` is this net's own and
/// refuses nodes that nothing connects.
fn check_net(net: &mut SpefNet, delimiter: char) -> Result<(), (usize, String)> {
    let mut swaps = Vec::new();
    {
        let size = net.connections.len() + net.resistors.len() + net.inductors.len() + 1;
        let mut table = NodeTable::new(&net.name, delimiter, size);
        let mut uses: Vec<NodeUse> = Vec::with_capacity(size);
        for connection in &net.connections {
            let node = table.intern(&connection.name);
            uses.resize_with(table.len(), NodeUse::default);
            uses[node].pin = true;
        }
        let branches = net.resistors.iter().map(|r| (&r.a, &r.b, r.line, "resistor"));
        let inductors = net.inductors.iter().map(|l| (&l.a, &l.b, l.line, "inductor"));
        for (a, b, line, what) in branches.clone().chain(inductors.clone()) {
            if a == b {
                return Err((line, format!("{what} from node {a} to itself in net {}", net.name)));
            }
            for end in [a, b] {
                let node = table.intern(end);
                uses.resize_with(table.len(), NodeUse::default);
                uses[node].branches += 1;
            }
        }

        // classify capacitors
        for (i, capacitor) in net.capacitors.iter().enumerate() {
            let node = capacitor.node.as_str();
            let member = table.get(node).is_some();
            let dangling = |name: &str| {
                (
                    capacitor.line,
                    format!("node {} of net {} has a capacitor but no resistor or *CONN entry", cut(name), cut(&net.name)),
                )
            };
            let own = match &capacitor.coupled {
                None if member => node,
                None => return Err(dangling(node)),
                Some(other) => {
                    let far = other.node.as_str();
                    let far_member = table.get(far).is_some();
                    for (name, known) in [(node, member), (far, far_member)] {
                        if !known && is_internal_node(name, &net.name, delimiter) {
                            return Err(dangling(name));
                        }
                    }
                    match (member, far_member) {
                        (true, true) => {
                            return Err((
                                capacitor.line,
                                format!(
                                    "capacitor between nodes {} and {}, both of net {}, is not supported",
                                    cut(node),
                                    cut(far),
                                    cut(&net.name)
                                ),
                            ));
                        }
                        (true, false) => node,
                        (false, true) => {
                            swaps.push(i);
                            far
                        }
                        (false, false) => {
                            return Err((
                                capacitor.line,
                                format!(
                                    "neither {} nor {} is connected in net {}, so the capacitor dangles",
                                    cut(node),
                                    cut(far),
                                    cut(&net.name)
                                ),
                            ));
                        }
                    }
                }
            };
            uses[table.get(own).expect("member node")].capacitor = true;
        }

        // refuse stubs that only one branch reaches, the first in file order
        let stub = |usage: &NodeUse| usage.branches == 1 && !usage.pin && !usage.capacitor;
        if uses.iter().any(stub) {
            for (a, b, line, what) in branches.chain(inductors) {
                for node in [a, b] {
                    if stub(&uses[table.get(node).expect("member node")]) {
                        return Err((
                            line,
                            format!(
                                "node {} of net {} is reached by this {what} only and has no capacitor or *CONN entry",
                                cut(node),
                                cut(&net.name)
                            ),
                        ));
                    }
                }
            }
        }
    }
    for i in swaps {
        let capacitor = &mut net.capacitors[i];
        let other = capacitor.coupled.as_mut().expect("coupling");
        std::mem::swap(&mut capacitor.node, &mut other.node);
    }
    Ok(())
}

/// Names the net on the far side of every coupling capacitor. A node that
/// no net of the file claims is taken as an internal node `NET:INDEX` of a
/// net outside the file, or else as the net's own name.
fn resolve_couplings(nets: &mut [SpefNet], delimiter: char) -> Result<(), (usize, String)> {
    let mut names = Vec::new();
    {
        // Claim every node for its net. A file of one net is left out, because check_net has
        // already kept the far node of each coupling off that net.
        let mut owner: NameMap<usize> = NameMap::default();
        for (j, net) in nets.iter().enumerate().filter(|_| nets.len() > 1) {
            let pins = net.connections.iter().map(|c| (&c.name, c.line));
            let resistors = net.resistors.iter().flat_map(|r| [(&r.a, r.line), (&r.b, r.line)]);
            let inductors = net.inductors.iter().flat_map(|l| [(&l.a, l.line), (&l.b, l.line)]);
            for (node, line) in pins.chain(resistors).chain(inductors) {
                match owner.entry(node) {
                    Entry::Vacant(slot) => {
                        slot.insert(j);
                    }
                    Entry::Occupied(slot) if *slot.get() != j => {
                        let first = &nets[*slot.get()];
                        return Err((
                            line,
                            format!(
                                "node {node} of net {} already belongs to net {} (line {})",
                                net.name, first.name, first.line
                            ),
                        ));
                    }
                    Entry::Occupied(_) => {}
                }
            }
        }
        for (j, net) in nets.iter().enumerate() {
            for (i, capacitor) in net.capacitors.iter().enumerate() {
                let Some(other) = &capacitor.coupled else { continue };
                let name = match owner.get(other.node.as_str()) {
                    Some(&k) => nets[k].name.clone(),
                    None => match split_delimiter(&other.node, delimiter) {
                        (head, Some(tail)) if !tail.is_empty() && tail.bytes().all(|b| b.is_ascii_digit()) => {
                            head.to_string()
                        }
                        _ => other.node.clone(),
                    },
                };
                names.push((j, i, name));
            }
        }
    }
    for (j, i, name) in names {
        nets[j].capacitors[i].coupled.as_mut().expect("coupling").net = name;
    }
    Ok(())
}

// Conversion to a Net

impl SpefNet {
    /// Builds the net with the driver as its first port and the loads
    /// after it. `ports` names nodes of the net, driver first; without it
    /// the `*CONN` directions decide.
    pub fn to_net(&self, ports: Option<&[String]>) -> Result<Net, NetError> {
        let refuse = |message: String| NetError(format!("net {}: {message}", cut(&self.name)));

        // refuse a net with nothing to charge
        if self.capacitors.is_empty() {
            return Err(refuse(format!("no *CAP section (the net starts at line {}), so it has no capacitance and no delay to reduce", self.line)));
        }
        if self.capacitors.iter().all(|c| c.farads == 0.0) {
            return Err(refuse(format!("every *CAP entry is 0 (the net starts at line {}), so it has no delay to reduce", self.line)));
        }

        // Number the nodes, pins first. The net does not keep the file's delimiter, so ':' is
        // taken. Internal names under another delimiter are hashed, which is slower but the same.
        let size = self.connections.len() + self.resistors.len() + self.inductors.len() + 1;
        let mut table = NodeTable::new(&self.name, ':', size);
        for connection in &self.connections {
            table.intern(&connection.name);
        }
        let mut resistors = Vec::with_capacity(self.resistors.len());
        for r in &self.resistors {
            resistors.push(Resistor { a: table.intern(&r.a), b: table.intern(&r.b), ohms: r.ohms });
        }
        let mut inductors = Vec::with_capacity(self.inductors.len());
        for l in &self.inductors {
            inductors.push(Inductor { a: table.intern(&l.a), b: table.intern(&l.b), henries: l.henries });
        }
        let mut capacitors = Vec::new();
        let mut couplings = Vec::new();
        for c in &self.capacitors {
            let node = table.intern(&c.node);
            match &c.coupled {
                Some(other) => couplings.push(Coupling { node, other: other.net.clone(), far: Some(other.node.clone()), farads: c.farads }),
                None => capacitors.push(Capacitor { node, farads: c.farads }),
            }
        }

        // pick driver and loads
        let chosen: Vec<(String, Role)> = match ports {
            Some(names) => {
                let mut seen = HashSet::new();
                for name in names {
                    if table.get(name).is_none() {
                        return Err(refuse(format!("no node named {}", shown(name))));
                    }
                    if !seen.insert(name.as_str()) {
                        return Err(refuse(format!("port {} is named twice", shown(name))));
                    }
                }
                names
                    .iter()
                    .enumerate()
                    .map(|(i, name)| (name.clone(), if i == 0 { Role::Driver } else { Role::Load }))
                    .collect()
            }
            None => {
                let listed = |entries: &[&Connection]| {
                    if entries.is_empty() {
                        "none".to_string()
                    } else {
                        entries.iter().map(|c| c.to_string()).collect::<Vec<_>>().join(", ")
                    }
                };
                let all: Vec<&Connection> = self.connections.iter().collect();
                let bidirectional: Vec<&Connection> =
                    self.connections.iter().filter(|c| c.drives().is_none()).collect();
                if !bidirectional.is_empty() {
                    return Err(refuse(format!(
                        "bidirectional entry {}, so the ports must be given with --ports",
                        listed(&bidirectional)
                    )));
                }
                let drivers: Vec<&Connection> = self.connections.iter().filter(|c| c.drives() == Some(true)).collect();
                match drivers.len() {
                    1 => {}
                    0 => {
                        return Err(refuse(format!(
                            "no driver among the *CONN entries ({}), so the ports must be given with --ports",
                            listed(&all)
                        )));
                    }
                    count => {
                        return Err(refuse(format!(
                            "{count} drivers ({}), so the ports must be given with --ports",
                            listed(&drivers)
                        )));
                    }
                }
                let loads = self.connections.iter().filter(|c| c.drives() == Some(false));
                std::iter::once((drivers[0].name.clone(), Role::Driver))
                    .chain(loads.map(|c| (c.name.clone(), Role::Load)))
                    .collect()
            }
        };
        let ports =
            chosen.into_iter().map(|(name, role)| Port { node: table.get(&name).expect("named node"), name, role }).collect();

        let nodes = table.order.iter().map(|name| name.to_string()).collect();
        let net = Net { name: self.name.clone(), nodes, resistors, capacitors, couplings, inductors, ports, ..Net::default() };
        net.validate()?;
        Ok(net)
    }
}

// Writer

/// Writes the nets as one SPEF file in picoseconds, femtofarads, ohms and
/// henries. Every port becomes a design port (the driver an input, the
/// loads outputs), so port names must differ between the nets. Internal
/// nodes are renamed `NET:INDEX`, because OpenSTA takes a node that is
/// neither a port nor an instance pin only in that form.
pub fn write(nets: &[Net], design: &str) -> String {
    let mut out = String::new();
    write_header(&mut out, design);

    // list the design ports
    out.push_str("\n*PORTS\n");
    for net in nets {
        for port in &net.ports {
            out.push_str(&format!("{} {}\n", escape(&port.name), port_direction(port.role)));
        }
    }

    // name the far node of a coupling as its own net is written
    let written: Vec<Vec<String>> = nets.iter().map(written_names).collect();
    let mut far_names: HashMap<(&str, &str), &str> = HashMap::new();
    for (net, names) in nets.iter().zip(&written) {
        for (node, name) in net.nodes.iter().zip(names) {
            far_names.insert((net.name.as_str(), node.as_str()), name.as_str());
        }
    }
    let far = |c: &Coupling| match &c.far {
        Some(node) => far_names.get(&(c.other.as_str(), node.as_str())).map(|n| n.to_string()).unwrap_or_else(|| escape(node)),
        None => escape(&c.other),
    };

    for (net, names) in nets.iter().zip(&written) {
        let connections: Vec<String> =
            net.ports.iter().map(|port| format!("*P {} {}", names[port.node], port_direction(port.role))).collect();
        write_net(&mut out, net, &escape(&net.name), names, &connections, Some(&far));
    }
    out
}

/// Writes one net as `sta` reads it beside a Verilog top that instantiates
/// its driver. The driver becomes the instance pin `INSTANCE:PIN`, the loads
/// become the design's output ports named by `loads` in the net's order,
/// and every other node becomes `NAME:INDEX`, so none of the net's own pin
/// names reaches the file. Coupling capacitors are written to ground,
/// because the nets on their far side are not in the design.
pub fn write_driven(
    net: &Net,
    name: &str,
    driver: (&str, &str),
    loads: &[String],
    design: &str,
) -> Result<String, NetError> {
    let refuse = |message: String| NetError(format!("net {}: {message}", net.name));

    // check the names and the ports
    net.validate()?;
    let (instance, pin) = driver;
    for word in [name, instance, pin].into_iter().chain(loads.iter().map(String::as_str)) {
        let plain = word.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !plain || !word.starts_with(|c: char| c.is_ascii_alphabetic()) {
            return Err(refuse(format!("{} is not a plain name", shown(word))));
        }
    }
    if loads.len() != net.loads().len() {
        return Err(refuse(format!("{} load names for {} loads", loads.len(), net.loads().len())));
    }
    let mut nodes = HashSet::new();
    for port in &net.ports {
        if !nodes.insert(port.node) {
            return Err(refuse(format!("port {} shares its node with another port", port.name)));
        }
    }
    if !net.inductors.is_empty() {
        return Err(refuse("it holds inductors, which sta does not take".to_string()));
    }

    // rename the net and its ports
    let mut renamed = net.clone();
    renamed.name = name.to_string();
    for (port, load) in renamed.ports.iter_mut().skip(1).zip(loads) {
        port.name = load.clone();
    }
    renamed.ports[0].name = instance.to_string();
    let mut names = written_names(&renamed);
    names[renamed.ports[0].node] = format!("{instance}:{pin}");

    let mut out = String::new();
    write_header(&mut out, design);
    out.push_str("\n*PORTS\n");
    for load in loads {
        out.push_str(&format!("{load} O\n"));
    }
    let mut connections = vec![format!("*I {} O", names[renamed.ports[0].node])];
    connections.extend(renamed.loads().iter().map(|port| format!("*P {} O", names[port.node])));
    write_net(&mut out, &renamed, name, &names, &connections, None);
    Ok(out)
}

fn write_header(out: &mut String, design: &str) {
    out.push_str("*SPEF \"IEEE 1481-1998\"\n");
    out.push_str(&format!("*DESIGN \"{}\"\n", design.replace('\\', "\\\\").replace('"', "\\\"")));
    out.push_str("*DATE \"\"\n");
    out.push_str("*VENDOR \"odrin\"\n");
    out.push_str("*PROGRAM \"odrin\"\n");
    out.push_str(&format!("*VERSION \"{}\"\n", env!("CARGO_PKG_VERSION")));
    out.push_str("*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n");
    out.push_str("*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n");
    out.push_str("*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n");
}

fn port_direction(role: Role) -> char {
    match role {
        Role::Driver => 'I',
        Role::Load => 'O',
    }
}

const FEMTO: i32 = -15;

fn write_net(
    out: &mut String,
    net: &Net,
    net_name: &str,
    names: &[String],
    connections: &[String],
    far: Option<&dyn Fn(&Coupling) -> String>,
) {
    out.push_str(&format!("\n*D_NET {net_name} {}\n", decimal_text(net.total_capacitance(), FEMTO)));

    out.push_str("*CONN\n");
    for line in connections {
        out.push_str(line);
        out.push('\n');
    }

    if !net.capacitors.is_empty() || !net.couplings.is_empty() {
        out.push_str("*CAP\n");
        let mut id = 0;
        for c in &net.capacitors {
            id += 1;
            push_entry(out, id, &[&names[c.node]], c.farads, FEMTO);
        }
        for c in &net.couplings {
            id += 1;
            match far {
                None => out.push_str(&format!("{id} {} {}\n", names[c.node], decimal_text(c.farads, FEMTO))),
                Some(far) => out.push_str(&format!("{id} {} {} {}\n", names[c.node], far(c), decimal_text(c.farads, FEMTO))),
            }
        }
    }

    if !net.resistors.is_empty() {
        out.push_str("*RES\n");
        for (i, r) in net.resistors.iter().enumerate() {
            push_entry(out, i + 1, &[&names[r.a], &names[r.b]], r.ohms, 0);
        }
    }

    if !net.inductors.is_empty() {
        out.push_str("*INDUC\n");
        for (i, l) in net.inductors.iter().enumerate() {
            out.push_str(&format!("{} {} {} {}\n", i + 1, names[l.a], names[l.b], decimal_text(l.henries, 0)));
        }
    }
    out.push_str("*END\n");
}

/// One line of *CAP, *RES or *INDUC, written piece by piece because a
/// large net has millions of them.
fn push_entry(out: &mut String, id: usize, nodes: &[&str], value: f64, shift: i32) {
    out.push_str(&id.to_string());
    for node in nodes {
        out.push(' ');
        out.push_str(node);
    }
    out.push(' ');
    push_decimal(out, value, shift);
    out.push('\n');
}

/// Port nodes take the port's name. Other nodes keep a name of the form
/// `NET:INDEX` and the rest are numbered after the highest such index.
fn written_names(net: &Net) -> Vec<String> {
    let net_name = escape(&net.name);
    let mut names: Vec<Option<String>> = vec![None; net.nodes.len()];
    for port in &net.ports {
        names[port.node].get_or_insert_with(|| escape(&port.name));
    }

    // keep canonical internal names
    let prefix = format!("{}:", net.name);
    let canonical = |name: &str| {
        name.strip_prefix(&prefix)
            .filter(|digits| {
                !digits.is_empty() && !digits.starts_with('0') && digits.bytes().all(|b| b.is_ascii_digit())
            })
            .and_then(|digits| digits.parse::<u64>().ok())
    };
    let mut taken: HashSet<u64> = net.ports.iter().filter_map(|port| canonical(&port.name)).collect();
    for (i, node) in net.nodes.iter().enumerate() {
        if names[i].is_some() {
            continue;
        }
        if let Some(index) = canonical(node)
            && taken.insert(index)
        {
            names[i] = Some(format!("{net_name}:{index}"));
        }
    }

    // number the rest
    let mut next = 1;
    names
        .into_iter()
        .map(|name| {
            name.unwrap_or_else(|| {
                while taken.contains(&next) {
                    next += 1;
                }
                taken.insert(next);
                format!("{net_name}:{next}")
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn decimal_text_reads_back_exactly() {
        let values =
            [2.2e-14, 1.0e-15, 123.456e-15, 5e-12, 3.3e-20, 0.1, 1e300, 7.0, 1234.5678e3, 9.999999999999999e-16];
        for &value in &values {
            for shift in [FEMTO, 0] {
                let text = decimal_text(value, shift);
                let back = decimal_value(&text, shift).expect("number");
                println!("{value:e} at shift {shift}: '{text}'");
                assert_eq!(back.to_bits(), value.to_bits(), "{text}");
            }
        }
        assert_eq!(decimal_text(2.2e-14, FEMTO), "22");
        assert_eq!(decimal_text(1.5e-18, FEMTO), "0.0015");
        assert_eq!(decimal_text(-500.0, 0), "-500");
        assert_eq!(decimal_text(3.3e-20, FEMTO), "0.000033");
        assert_eq!(decimal_text(5e-12, FEMTO), "5000");
        assert_eq!(decimal_text(1234.5678e3, 0), "1234567.8");
        assert_eq!(decimal_text(1e300, 0), "1e300");
        assert_eq!(decimal_text(-2.5e-30, 0), "-2.5e-30");
    }

    #[test]
    fn scientific_matches_the_formatted_text() {
        let long = "0.000000000000000000000000000000000001234";
        let cases = [("2.5", -15), ("-0.1", 3), ("7", 0), ("1", i32::MIN), ("9.75", i32::MAX), (long, -15), ("1.", -300)];
        for (mantissa, exponent) in cases {
            let expected = format!("{mantissa}e{exponent}").parse::<f64>().ok();
            println!("{mantissa}e{exponent}: {expected:?}");
            assert_eq!(scientific(mantissa, exponent).map(f64::to_bits), expected.map(f64::to_bits));
        }
    }

    #[test]
    fn decimal_value_refuses_garbage() {
        for token in ["", "-", ".", "1.2.3", "1e", "e5", "abc", "1x", "inf", "NaN", "1e999", "0x10", "1,5"] {
            println!("'{token}' refused");
            assert_eq!(decimal_value(token, FEMTO), None, "{token}");
        }
        assert_eq!(decimal_value("+1.5E3", 0), Some(1500.0));
    }

    fn routed_net() -> Net {
        let mut net = Net { name: "u1/d[3]".to_string(), ..Net::default() };
        let driver = net.intern("u1/_7_:X");
        let middle = net.intern("u1/d[3]:4");
        let load = net.intern("col\\[2\\]:A");
        net.resistors =
            vec![Resistor { a: driver, b: middle, ohms: 40.0 }, Resistor { a: middle, b: load, ohms: 60.0 }];
        net.capacitors = vec![Capacitor { node: middle, farads: 2e-15 }];
        net.couplings = vec![Coupling { node: load, other: "victim".to_string(), far: None, farads: 5e-16 }];
        net.ports = vec![
            Port { name: "u1/_7_:X".to_string(), node: driver, role: Role::Driver },
            Port { name: "col\\[2\\]:A".to_string(), node: load, role: Role::Load },
        ];
        net
    }

    #[test]
    fn a_driven_net_names_only_its_instance_pin_and_ports() {
        println!("a routed net written for sta with the driver drv:X and the load ld0");
        let loads = vec!["ld0".to_string()];
        let text = write_driven(&routed_net(), "w", ("drv", "X"), &loads, "top").unwrap();
        println!("{text}");
        for line in [
            "*PORTS\nld0 O\n",
            "*D_NET w 2.5",
            "*CONN\n*I drv:X O\n*P ld0 O\n",
            "1 w:1 2\n2 ld0 0.5\n",
            "1 drv:X w:1 40\n",
        ] {
            assert!(text.contains(line), "{line}");
        }
        for word in ["u1", "col", "victim", "\\"] {
            assert!(!text.contains(word), "{word}");
        }
    }

    #[test]
    fn a_driven_net_refuses_what_sta_cannot_take() {
        println!("an escaped name, a wrong load count, shared port nodes and an inductor");
        let net = routed_net();
        let loads = vec!["ld0".to_string()];
        assert!(write_driven(&net, "w", ("drv", "X"), &["ld[0]".to_string()], "top").unwrap_err().0.contains("ld[0]"));
        assert!(write_driven(&net, "w", ("u1/drv", "X"), &loads, "top").is_err());
        assert!(write_driven(&net, "w", ("drv", "X"), &[], "top").unwrap_err().0.contains("0 load names for 1 loads"));
        let mut shared = net.clone();
        shared.ports[1].node = shared.ports[0].node;
        assert!(write_driven(&shared, "w", ("drv", "X"), &loads, "top").is_err());
        let mut coiled = net.clone();
        coiled.inductors = vec![Inductor { a: 0, b: 1, henries: 1e-9 }];
        assert!(write_driven(&coiled, "w", ("drv", "X"), &loads, "top").unwrap_err().0.contains("inductors"));
    }

    #[test]
    fn comments_and_escapes() {
        println!("comments stripped, escapes removed and added, delimiter split");
        assert_eq!(strip_comment("1 a 0.5 // note"), "1 a 0.5 ");
        assert_eq!(strip_comment("// all"), "");
        assert_eq!(strip_comment("top//x 1"), "top//x 1");
        assert_eq!(strip_comment("a///b // c"), "a///b ");
        assert_eq!(strip_comment("a/b /"), "a/b /");
        assert_eq!(unescape(r"a\[3\]\.b"), "a[3].b");
        assert_eq!(escape("a.b[3]"), r"a\.b[3]");
        assert_eq!(split_delimiter(r"a\:b:c", ':'), (r"a\:b", Some("c")));
    }

    #[test]
    fn tokens_split_at_white_space_that_no_backslash_escapes() {
        let split = |text: &'static str| Tokens::new(text).collect::<Vec<_>>();
        let cases: [(&str, &[&str]); 8] = [
            (" 1  a:1\t0.5 ", &["1", "a:1", "0.5"]),
            (r"1 net\ a:1 0.5", &["1", r"net\ a:1", "0.5"]),
            ("*D_NET net\\\ta 0.1", &["*D_NET", "net\\\ta", "0.1"]),
            (r"a\\ b", &[r"a\\", "b"]),
            (r"a\\\ b", &[r"a\\\ b"]),
            ("\\\u{e9}x y", &["\\\u{e9}x", "y"]),
            (r"  \  ", &[r"\ "]),
            (r"1 a:1 0.5\", &["1", "a:1", r"0.5\"]),
        ];
        for (text, expected) in cases {
            println!("{text:?} splits into {expected:?}");
            assert_eq!(split(text), expected, "{text:?}");
        }

        // find a backslash that escapes nothing at the end
        for (text, dangling) in [(r"0.5\", true), (r"a\\", false), (r"a\\\", true), (r"a\ ", false), ("", false)] {
            println!("{text:?} ends in a lone backslash: {dangling}");
            assert_eq!(dangling_backslash(text), dangling, "{text:?}");
        }
        assert_eq!(unescape(r"net\ a:1"), "net a:1");
        assert_eq!(escape("net a"), r"net\ a");
    }
}
