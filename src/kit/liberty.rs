// Liberty reader

use std::fmt;
use std::fs::File;
use std::io::{self, BufRead, BufReader, Read};
use std::path::{Path, PathBuf};

use flate2::read::MultiGzDecoder;

#[derive(Debug)]
pub struct LibertyError {
    pub path: PathBuf,
    pub line: Option<usize>,
    pub kind: LibertyErrorKind,
}

#[derive(Debug)]
pub enum LibertyErrorKind {
    Read(io::Error),
    Syntax(String),
    Truncated {
        group: String,
        opened: usize,
    },
    BadNumber {
        attribute: String,
        found: String,
    },
    BadValue {
        attribute: String,
        found: String,
        expected: String,
    },
    Missing {
        attribute: String,
        owner: String,
    },
    NoCell {
        cell: String,
    },
    NoPin {
        cell: String,
        pin: String,
    },
    NoMaxTransition {
        cell: String,
        pin: String,
    },
    UnknownTemplate {
        table: String,
        template: String,
    },
    TableSize {
        table: String,
        expected: String,
        found: String,
    },
    NotIncreasing {
        attribute: String,
        found: String,
    },
    UnknownVariable {
        template: String,
        variable: String,
    },
}

impl fmt::Display for LibertyError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self.line {
            Some(line) => write!(f, "{}:{line}: ", self.path.display())?,
            None => write!(f, "{}: ", self.path.display())?,
        }
        match &self.kind {
            LibertyErrorKind::Read(error) => write!(f, "cannot read: {error}"),
            LibertyErrorKind::Syntax(message) => f.write_str(message),
            LibertyErrorKind::Truncated { group, opened } => {
                write!(f, "file ends inside group {group} opened on line {opened}")
            }
            LibertyErrorKind::BadNumber { attribute, found } => {
                write!(f, "{attribute} needs a number, found '{found}'")
            }
            LibertyErrorKind::BadValue {
                attribute,
                found,
                expected,
            } => {
                write!(f, "{attribute} is '{found}', expected {expected}")
            }
            LibertyErrorKind::Missing { attribute, owner } => {
                write!(f, "{owner} has no {attribute} attribute")
            }
            LibertyErrorKind::NoCell { cell } => write!(f, "no cell {cell}"),
            LibertyErrorKind::NoPin { cell, pin } => write!(f, "cell {cell} has no pin {pin}"),
            LibertyErrorKind::NoMaxTransition { cell, pin } => write!(
                f,
                "pin {pin} of cell {cell} has no max_transition, and the library has no default_max_transition"
            ),
            LibertyErrorKind::UnknownTemplate { table, template } => write!(
                f,
                "{table} refers to template {template}, which is not an lu_table_template of the library"
            ),
            LibertyErrorKind::TableSize {
                table,
                expected,
                found,
            } => write!(f, "values of {table} has {found}, expected {expected}"),
            LibertyErrorKind::NotIncreasing { attribute, found } => {
                write!(
                    f,
                    "{attribute} must be strictly increasing, found '{found}'"
                )
            }
            LibertyErrorKind::UnknownVariable { template, variable } => write!(
                f,
                "a table of template {template} varies with {variable}, but only input_net_transition and total_output_net_capacitance can be looked up"
            ),
        }
    }
}

impl std::error::Error for LibertyError {
    fn source(&self) -> Option<&(dyn std::error::Error + 'static)> {
        match &self.kind {
            LibertyErrorKind::Read(error) => Some(error),
            _ => None,
        }
    }
}

fn error(path: &Path, line: Option<usize>, kind: LibertyErrorKind) -> LibertyError {
    LibertyError {
        path: path.to_path_buf(),
        line,
        kind,
    }
}

/// One value of an attribute or of a group's argument list.
#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub text: String,
    pub quoted: bool,
}

/// A simple attribute (`name : value ;`) or a complex one (`name (values) ;`).
#[derive(Debug, Clone, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub values: Vec<Value>,
    pub complex: bool,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<Value>,
    pub line: usize,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn name(&self) -> Option<&str> {
        self.args.first().map(|value| value.text.as_str())
    }

    /// The attribute of that name, the last one when it is repeated.
    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes
            .iter()
            .rev()
            .find(|attribute| attribute.name == name)
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups
            .iter()
            .find(|group| group.kind == kind && group.name() == Some(name))
    }

    fn title(&self) -> String {
        match self.name() {
            Some(name) => format!("{} ({name})", self.kind),
            None => self.kind.clone(),
        }
    }
}

/// Parses a Liberty number, refusing words such as `inf` that Rust would accept.
pub fn parse_number(text: &str) -> Option<f64> {
    let text = text.trim();
    if text.is_empty()
        || !text
            .bytes()
            .all(|b| b.is_ascii_digit() || b"+-.eE".contains(&b))
    {
        return None;
    }
    text.parse::<f64>().ok().filter(|number| number.is_finite())
}

impl Attribute {
    /// The single number of a simple attribute.
    pub fn number(&self, path: &Path) -> Result<f64, LibertyError> {
        let text = self.single(path)?;
        parse_number(text).ok_or_else(|| {
            error(
                path,
                Some(self.line),
                LibertyErrorKind::BadNumber {
                    attribute: self.name.clone(),
                    found: text.to_string(),
                },
            )
        })
    }

    /// The single value of a simple attribute.
    pub fn single(&self, path: &Path) -> Result<&str, LibertyError> {
        if self.complex || self.values.len() != 1 {
            return Err(error(
                path,
                Some(self.line),
                LibertyErrorKind::Syntax(format!(
                    "{} must be a simple attribute (name : value ;)",
                    self.name
                )),
            ));
        }
        Ok(&self.values[0].text)
    }
}

// Tokenizer

#[derive(Debug, Clone, Copy, PartialEq)]
enum Kind {
    Word,
    Quoted,
    Punct(u8),
    End,
}

#[derive(Debug)]
struct Token {
    kind: Kind,
    text: String,
    line: usize,
}

/// Why parsing stopped early: the buffer holds only part of the file, or the file is wrong.
enum Stop {
    NeedMore,
    Failed(LibertyError),
}

fn is_punct(byte: u8) -> bool {
    matches!(byte, b'(' | b')' | b'{' | b'}' | b':' | b';' | b',')
}

struct Lexer<'a> {
    data: &'a [u8],
    complete: bool,
    pos: usize,
    line: usize,
    path: &'a Path,
}

impl<'a> Lexer<'a> {
    fn fail(&self, line: usize, message: String) -> Stop {
        Stop::Failed(error(
            self.path,
            Some(line),
            LibertyErrorKind::Syntax(message),
        ))
    }

    /// Ends a scan that ran off the buffer, asking for more when the file goes on.
    fn ran_out(&self, line: usize, what: &str) -> Stop {
        if self.complete {
            self.fail(line, format!("file ends inside {what}"))
        } else {
            Stop::NeedMore
        }
    }

    fn next(&mut self) -> Result<Token, Stop> {
        let data = self.data;
        loop {
            let Some(&byte) = data.get(self.pos) else {
                if !self.complete {
                    return Err(Stop::NeedMore);
                }

                // Report the end on the last line rather than past it
                let line = if data.ends_with(b"\n") && self.line > 1 {
                    self.line - 1
                } else {
                    self.line
                };
                return Ok(Token {
                    kind: Kind::End,
                    text: String::new(),
                    line,
                });
            };
            match byte {
                b'\n' => {
                    self.line += 1;
                    self.pos += 1;
                }
                b' ' | b'\t' | b'\r' | 0x0c => self.pos += 1,

                // Skip a line continuation
                b'\\' => {
                    let mut next = self.pos + 1;
                    while next < data.len() && matches!(data[next], b' ' | b'\t' | b'\r') {
                        next += 1;
                    }
                    match data.get(next) {
                        Some(b'\n') => {
                            self.pos = next + 1;
                            self.line += 1;
                        }
                        Some(_) => {
                            return Err(
                                self.fail(self.line, "stray backslash outside a string".into())
                            );
                        }
                        None => return Err(self.ran_out(self.line, "a line continuation")),
                    }
                }

                // Skip a comment
                b'/' if data.get(self.pos + 1) == Some(&b'*') => {
                    let opened = self.line;
                    let mut at = self.pos + 2;
                    loop {
                        match data.get(at) {
                            None => return Err(self.ran_out(opened, "a comment")),
                            Some(b'*') if data.get(at + 1) == Some(&b'/') => break,
                            Some(b'\n') => self.line += 1,
                            Some(_) => {}
                        }
                        at += 1;
                    }
                    self.pos = at + 2;
                }
                b'/' if self.pos + 1 == data.len() && !self.complete => return Err(Stop::NeedMore),

                b'"' => return self.quoted(),
                _ if is_punct(byte) => {
                    self.pos += 1;
                    return Ok(Token {
                        kind: Kind::Punct(byte),
                        text: String::new(),
                        line: self.line,
                    });
                }
                _ => return self.word(),
            }
        }
    }

    fn quoted(&mut self) -> Result<Token, Stop> {
        let data = self.data;
        let opened = self.line;
        let mut text = Vec::new();
        let mut at = self.pos + 1;
        loop {
            match data.get(at) {
                None => return Err(self.ran_out(opened, "a string")),
                Some(b'"') => break,

                // Drop an escaped newline and keep any other escape as written
                Some(b'\\') => {
                    let mut next = at + 1;
                    while next < data.len() && data[next] == b'\r' {
                        next += 1;
                    }
                    match data.get(next) {
                        None => return Err(self.ran_out(opened, "a string")),
                        Some(b'\n') => {
                            self.line += 1;
                            at = next + 1;
                        }
                        Some(b'"') => {
                            text.push(b'"');
                            at = next + 1;
                        }
                        Some(&other) => {
                            text.extend_from_slice(&[b'\\', other]);
                            at = next + 1;
                        }
                    }
                }
                Some(&byte) => {
                    if byte == b'\n' {
                        self.line += 1;
                    }
                    text.push(byte);
                    at += 1;
                }
            }
        }
        self.pos = at + 1;
        let text = String::from_utf8(text)
            .unwrap_or_else(|bytes| String::from_utf8_lossy(bytes.as_bytes()).into_owned());
        Ok(Token {
            kind: Kind::Quoted,
            text,
            line: opened,
        })
    }

    fn word(&mut self) -> Result<Token, Stop> {
        let data = self.data;
        let start = self.pos;
        let mut end = start;
        while let Some(&byte) = data.get(end) {
            let comment = byte == b'/' && data.get(end + 1) == Some(&b'*');
            if byte.is_ascii_whitespace()
                || is_punct(byte)
                || byte == b'"'
                || byte == b'\\'
                || comment
            {
                break;
            }
            end += 1;
        }

        // Ask for more when a word touches the end of a partial buffer
        if end == data.len() && !self.complete {
            return Err(Stop::NeedMore);
        }
        self.pos = end;
        let text = String::from_utf8_lossy(&data[start..end]).into_owned();
        Ok(Token {
            kind: Kind::Word,
            text,
            line: self.line,
        })
    }
}

// Parser

struct Parser<'a> {
    lexer: Lexer<'a>,
    peeked: Option<Token>,
    header_only: bool,
    stopped: bool,
}

impl<'a> Parser<'a> {
    fn next(&mut self) -> Result<Token, Stop> {
        match self.peeked.take() {
            Some(token) => Ok(token),
            None => self.lexer.next(),
        }
    }

    fn peek(&mut self) -> Result<&Token, Stop> {
        if self.peeked.is_none() {
            self.peeked = Some(self.lexer.next()?);
        }
        Ok(self.peeked.as_ref().unwrap())
    }

    fn fail(&self, line: usize, message: String) -> Stop {
        self.lexer.fail(line, message)
    }

    fn describe(token: &Token) -> String {
        match token.kind {
            Kind::Word => format!("'{}'", token.text),
            Kind::Quoted => format!("\"{}\"", token.text),
            Kind::Punct(byte) => format!("'{}'", byte as char),
            Kind::End => "the end of the file".into(),
        }
    }

    /// Reads the statements of a group up to its closing brace (or the end of the file at the top).
    fn body(&mut self, group: &mut Group, top: bool) -> Result<(), Stop> {
        loop {
            let token = self.next()?;
            match token.kind {
                Kind::End if top => return Ok(()),
                Kind::End => {
                    return Err(Stop::Failed(error(
                        self.lexer.path,
                        Some(token.line),
                        LibertyErrorKind::Truncated {
                            group: group.title(),
                            opened: group.line,
                        },
                    )));
                }
                Kind::Punct(b'}') if !top => return Ok(()),
                Kind::Word => self.statement(group, token)?,
                _ => {
                    return Err(self.fail(
                        token.line,
                        format!(
                            "expected an attribute or a group, found {}",
                            Self::describe(&token)
                        ),
                    ));
                }
            }
            if self.stopped {
                return Ok(());
            }
        }
    }

    fn statement(&mut self, parent: &mut Group, name: Token) -> Result<(), Stop> {
        let after = self.next()?;
        match after.kind {
            Kind::Punct(b':') => {
                let value = self.next()?;
                if !matches!(value.kind, Kind::Word | Kind::Quoted) {
                    return Err(self.fail(
                        value.line,
                        format!(
                            "{} needs a value, found {}",
                            name.text,
                            Self::describe(&value)
                        ),
                    ));
                }

                // Accept a missing semicolon only at the end of a line
                let end = self.peek()?;
                match end.kind {
                    Kind::Punct(b';') => {
                        self.next()?;
                    }
                    Kind::Punct(b'}') | Kind::End => {}
                    _ if end.line > value.line => {}
                    _ => {
                        let (found, line) = (Self::describe(end), end.line);
                        return Err(self.fail(
                            line,
                            format!(
                                "expected ';' after the value of {}, found {found}",
                                name.text
                            ),
                        ));
                    }
                }
                parent.attributes.push(Attribute {
                    name: name.text,
                    values: vec![Value {
                        text: value.text,
                        quoted: value.kind == Kind::Quoted,
                    }],
                    complex: false,
                    line: name.line,
                });
                Ok(())
            }
            Kind::Punct(b'(') => {
                let (values, closed) = self.arguments(&name)?;
                let end = self.peek()?;
                if end.kind == Kind::Punct(b'{') {
                    self.next()?;

                    // Stop a header read at the first cell
                    if self.header_only && parent.kind == "library" && name.text == "cell" {
                        self.stopped = true;
                        return Ok(());
                    }
                    let mut group = Group {
                        kind: name.text,
                        args: values,
                        line: name.line,
                        attributes: Vec::new(),
                        groups: Vec::new(),
                    };
                    self.body(&mut group, false)?;
                    parent.groups.push(group);
                    return Ok(());
                }

                // Accept a missing semicolon only at the end of a line
                match end.kind {
                    Kind::Punct(b';') => {
                        self.next()?;
                    }
                    Kind::Punct(b'}') | Kind::End => {}
                    _ if end.line > closed => {}
                    _ => {
                        let (found, line) = (Self::describe(end), end.line);
                        return Err(self.fail(
                            line,
                            format!("expected ';' after {} (...), found {found}", name.text),
                        ));
                    }
                }
                parent.attributes.push(Attribute {
                    name: name.text,
                    values,
                    complex: true,
                    line: name.line,
                });
                Ok(())
            }
            _ => Err(self.fail(
                after.line,
                format!(
                    "expected ':' or '(' after {}, found {}",
                    name.text,
                    Self::describe(&after)
                ),
            )),
        }
    }

    /// Reads values up to the closing parenthesis and gives the line it is on.
    fn arguments(&mut self, name: &Token) -> Result<(Vec<Value>, usize), Stop> {
        let mut values = Vec::new();
        loop {
            let token = self.next()?;
            match token.kind {
                Kind::Punct(b')') => return Ok((values, token.line)),
                Kind::Punct(b',') => {}
                Kind::Word | Kind::Quoted => values.push(Value {
                    text: token.text,
                    quoted: token.kind == Kind::Quoted,
                }),
                Kind::End => {
                    return Err(self.fail(
                        token.line,
                        format!(
                            "file ends inside the arguments of {} on line {}",
                            name.text, name.line
                        ),
                    ));
                }
                _ => {
                    return Err(self.fail(
                        token.line,
                        format!(
                            "unexpected {} in the arguments of {}",
                            Self::describe(&token),
                            name.text
                        ),
                    ));
                }
            }
        }
    }
}

/// Parses a buffer into the library group, or asks for more of the file.
/// The flag tells whether a header-only parse stopped at a cell group.
fn parse(
    path: &Path,
    data: &[u8],
    complete: bool,
    header_only: bool,
) -> Result<(Group, bool), Stop> {
    let lexer = Lexer {
        data,
        complete,
        pos: 0,
        line: 1,
        path,
    };
    let mut parser = Parser {
        lexer,
        peeked: None,
        header_only,
        stopped: false,
    };
    let mut top = Group {
        kind: String::new(),
        args: Vec::new(),
        line: 1,
        attributes: Vec::new(),
        groups: Vec::new(),
    };
    parser.body(&mut top, true)?;

    if let Some(attribute) = top.attributes.first() {
        return Err(parser.fail(
            attribute.line,
            format!("attribute {} outside the library group", attribute.name),
        ));
    }
    let mut groups = top.groups.into_iter();
    match (groups.next(), groups.next()) {
        (Some(library), None) if library.kind == "library" => Ok((library, parser.stopped)),
        (Some(library), None) => Err(parser.fail(
            library.line,
            format!("expected a library group, found {}", library.kind),
        )),
        (Some(_), Some(second)) => Err(parser.fail(
            second.line,
            format!("a second top-level group {}", second.kind),
        )),
        (None, _) => Err(parser.fail(parser.lexer.line, "no library group".into())),
    }
}

/// Opens a Liberty file, plain or gzipped (told by its first two bytes).
fn open(path: &Path) -> Result<Box<dyn Read>, LibertyError> {
    let file = File::open(path).map_err(read_error(path))?;
    let mut reader = BufReader::with_capacity(1 << 16, file);
    let gzipped = reader
        .fill_buf()
        .map_err(read_error(path))?
        .starts_with(&[0x1f, 0x8b]);
    if gzipped {
        Ok(Box::new(MultiGzDecoder::new(reader)))
    } else {
        Ok(Box::new(reader))
    }
}

fn read_error(path: &Path) -> impl Fn(io::Error) -> LibertyError + '_ {
    move |source| error(path, None, LibertyErrorKind::Read(source))
}

/// A whole Liberty file.
#[derive(Debug, Clone, PartialEq)]
pub struct Liberty {
    pub path: PathBuf,
    pub library: Group,
}

pub fn read_liberty(path: &Path) -> Result<Liberty, LibertyError> {
    let mut data = Vec::new();
    open(path)?
        .read_to_end(&mut data)
        .map_err(read_error(path))?;
    match parse(path, &data, true, false) {
        Ok((library, _)) => Ok(Liberty {
            path: path.to_path_buf(),
            library,
        }),
        Err(Stop::Failed(error)) => Err(error),
        Err(Stop::NeedMore) => unreachable!("a complete buffer never asks for more"),
    }
}

/// A library read once for the whole process and shared from then on,
/// because the bench writer asks for the same few files hundreds of times.
pub fn read_liberty_shared(path: &Path) -> Result<std::sync::Arc<Liberty>, LibertyError> {
    use std::collections::HashMap;
    use std::sync::{Arc, Mutex, OnceLock};
    static READ: OnceLock<Mutex<HashMap<PathBuf, Arc<Liberty>>>> = OnceLock::new();
    let cache = READ.get_or_init(|| Mutex::new(HashMap::new()));
    if let Some(found) = cache.lock().unwrap_or_else(|e| e.into_inner()).get(path) {
        return Ok(found.clone());
    }
    let library = Arc::new(read_liberty(path)?);
    cache.lock().unwrap_or_else(|e| e.into_inner()).insert(path.to_path_buf(), library.clone());
    Ok(library)
}

/// Reads the library header, parsing only as far as the first cell group.
pub fn read_header(path: &Path) -> Result<Header, LibertyError> {
    let mut reader = open(path)?;
    let mut data = Vec::new();
    let mut chunk = 1 << 16;
    loop {
        let got = reader
            .by_ref()
            .take(chunk as u64)
            .read_to_end(&mut data)
            .map_err(read_error(path))?;
        let complete = got < chunk;
        match parse(path, &data, complete, true) {
            // Fall back to the whole file when an attribute might follow the cells
            Ok((library, true)) => {
                return match Header::from_group(path, &library) {
                    Err(LibertyError {
                        kind: LibertyErrorKind::Missing { .. },
                        ..
                    }) => read_liberty(path)?.header(),
                    result => result,
                };
            }
            Ok((library, false)) => return Header::from_group(path, &library),
            Err(Stop::Failed(error)) => return Err(error),
            Err(Stop::NeedMore) => chunk *= 2,
        }
    }
}

// Header

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

/// The library attributes that timing needs. Values are kept as the file
/// states them, in the library's own units. The three unit fields hold the
/// size of one unit in seconds, farads and volts.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub path: PathBuf,
    pub library: String,
    pub time_unit: f64,
    pub capacitive_load_unit: f64,
    pub voltage_unit: f64,
    pub nom_process: Option<f64>,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub default_max_transition: Option<f64>,
}

/// Splits `1ns` or `10mV` into its number and unit.
fn split_unit(text: &str) -> Option<(f64, &str)> {
    let text = text.trim();
    let at = text.find(|c: char| c.is_ascii_alphabetic())?;
    Some((parse_number(&text[..at])?, text[at..].trim()))
}

fn scale_prefix(prefix: &str) -> Option<f64> {
    match prefix {
        "" => Some(1.0),
        "m" => Some(1e-3),
        "u" => Some(1e-6),
        "n" => Some(1e-9),
        "p" => Some(1e-12),
        "f" => Some(1e-15),
        _ => None,
    }
}

impl Header {
    pub fn from_group(path: &Path, library: &Group) -> Result<Header, LibertyError> {
        let owner = match library.name() {
            Some(name) => format!("library {name}"),
            None => {
                return Err(error(
                    path,
                    Some(library.line),
                    LibertyErrorKind::Syntax("the library group has no name".into()),
                ));
            }
        };
        let required = |name: &str| {
            library.attribute(name).ok_or_else(|| {
                error(
                    path,
                    Some(library.line),
                    LibertyErrorKind::Missing {
                        attribute: name.to_string(),
                        owner: owner.clone(),
                    },
                )
            })
        };
        let number = |name: &str| required(name)?.number(path);
        let optional = |name: &str| {
            library
                .attribute(name)
                .map(|attribute| attribute.number(path))
                .transpose()
        };
        let bad_value = |attribute: &Attribute, found: &str, expected: &str| {
            error(
                path,
                Some(attribute.line),
                LibertyErrorKind::BadValue {
                    attribute: attribute.name.clone(),
                    found: found.to_string(),
                    expected: expected.to_string(),
                },
            )
        };

        // Read time and voltage units (`1ns`, `1V`)
        let attribute = required("time_unit")?;
        let text = attribute.single(path)?;
        let time_unit = split_unit(text)
            .and_then(|(size, unit)| Some(size * scale_prefix(unit.strip_suffix('s')?)?))
            .filter(|size| *size > 0.0)
            .ok_or_else(|| bad_value(attribute, text, "a time such as 1ns"))?;
        let attribute = required("voltage_unit")?;
        let text = attribute.single(path)?;
        let voltage_unit = split_unit(text)
            .and_then(|(size, unit)| Some(size * scale_prefix(unit.strip_suffix('V')?)?))
            .filter(|size| *size > 0.0)
            .ok_or_else(|| bad_value(attribute, text, "a voltage such as 1V"))?;

        // Read the capacitance unit, written as a complex attribute (1, pf)
        let attribute = required("capacitive_load_unit")?;
        if !attribute.complex || attribute.values.len() != 2 {
            let found: Vec<&str> = attribute
                .values
                .iter()
                .map(|value| value.text.as_str())
                .collect();
            return Err(bad_value(
                attribute,
                &found.join(", "),
                "two values such as (1, pf)",
            ));
        }
        let size = parse_number(&attribute.values[0].text)
            .filter(|size| *size > 0.0)
            .ok_or_else(|| {
                error(
                    path,
                    Some(attribute.line),
                    LibertyErrorKind::BadNumber {
                        attribute: attribute.name.clone(),
                        found: attribute.values[0].text.clone(),
                    },
                )
            })?;
        let unit = &attribute.values[1].text;
        let capacitive_load_unit = match unit.to_ascii_lowercase().as_str() {
            "ff" => size * 1e-15,
            "pf" => size * 1e-12,
            _ => return Err(bad_value(attribute, unit, "ff or pf")),
        };

        let header = Header {
            path: path.to_path_buf(),
            library: library.name().unwrap_or_default().to_string(),
            time_unit,
            capacitive_load_unit,
            voltage_unit,
            nom_process: optional("nom_process")?,
            nom_voltage: number("nom_voltage")?,
            nom_temperature: number("nom_temperature")?,
            input_threshold_pct_rise: number("input_threshold_pct_rise")?,
            input_threshold_pct_fall: number("input_threshold_pct_fall")?,
            output_threshold_pct_rise: number("output_threshold_pct_rise")?,
            output_threshold_pct_fall: number("output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: number("slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: number("slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: number("slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: number("slew_upper_threshold_pct_fall")?,
            slew_derate_from_library: number("slew_derate_from_library")?,
            default_max_transition: optional("default_max_transition")?,
        };

        // Check ranges
        let percent = [
            ("input_threshold_pct_rise", header.input_threshold_pct_rise),
            ("input_threshold_pct_fall", header.input_threshold_pct_fall),
            (
                "output_threshold_pct_rise",
                header.output_threshold_pct_rise,
            ),
            (
                "output_threshold_pct_fall",
                header.output_threshold_pct_fall,
            ),
            (
                "slew_lower_threshold_pct_rise",
                header.slew_lower_threshold_pct_rise,
            ),
            (
                "slew_lower_threshold_pct_fall",
                header.slew_lower_threshold_pct_fall,
            ),
            (
                "slew_upper_threshold_pct_rise",
                header.slew_upper_threshold_pct_rise,
            ),
            (
                "slew_upper_threshold_pct_fall",
                header.slew_upper_threshold_pct_fall,
            ),
        ];
        for (name, value) in percent {
            if !(value > 0.0 && value < 100.0) {
                return Err(bad_value(
                    required(name)?,
                    &value.to_string(),
                    "a percentage above 0 and below 100",
                ));
            }
        }
        let edges = [
            (
                "rise",
                header.slew_lower_threshold_pct_rise,
                header.slew_upper_threshold_pct_rise,
            ),
            (
                "fall",
                header.slew_lower_threshold_pct_fall,
                header.slew_upper_threshold_pct_fall,
            ),
        ];
        for (edge, lower, upper) in edges {
            if lower >= upper {
                let attribute = required(&format!("slew_upper_threshold_pct_{edge}"))?;
                return Err(bad_value(
                    attribute,
                    &upper.to_string(),
                    &format!("more than slew_lower_threshold_pct_{edge} ({lower})"),
                ));
            }
        }
        if !(header.slew_derate_from_library > 0.0 && header.slew_derate_from_library <= 1.0) {
            let attribute = required("slew_derate_from_library")?;
            return Err(bad_value(
                attribute,
                &header.slew_derate_from_library.to_string(),
                "a factor above 0 and at most 1",
            ));
        }
        Ok(header)
    }

    pub fn time_unit_seconds(&self) -> f64 {
        self.time_unit
    }

    /// Converts seconds to the library's time unit.
    pub fn to_library_time(&self, seconds: f64) -> f64 {
        seconds / self.time_unit
    }

    /// Supply voltage in volts.
    pub fn vdd(&self) -> f64 {
        self.nom_voltage * self.voltage_unit
    }

    /// The library transition, in seconds, of a rising linear ramp with the given 20 to 80% time.
    pub fn transition_from_physical(&self, seconds_20_80: f64) -> f64 {
        self.transition_from_physical_edge(Edge::Rise, seconds_20_80)
    }

    /// The library transition of a linear ramp. The time between the slew
    /// thresholds is scaled from the 20 to 80% time and divided by
    /// slew_derate_from_library, as Liberty defines the derate.
    pub fn transition_from_physical_edge(&self, edge: Edge, seconds_20_80: f64) -> f64 {
        let (lower, upper) = match edge {
            Edge::Rise => (
                self.slew_lower_threshold_pct_rise,
                self.slew_upper_threshold_pct_rise,
            ),
            Edge::Fall => (
                self.slew_lower_threshold_pct_fall,
                self.slew_upper_threshold_pct_fall,
            ),
        };
        seconds_20_80 * (upper - lower) / 60.0 / self.slew_derate_from_library
    }
}

// Cells and pins

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
    Internal,
}

/// A signal pin. Numbers are in the library's own units.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub max_transition: Option<f64>,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub capacitance: Option<f64>,
    pub timing: Vec<Timing>,
    pub line: usize,
}

/// One timing group of a pin, with the four NLDM tables it may hold.
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    /// As written, so it can name several pins separated by spaces. An arc
    /// from a bus gives its `related_bus_pins` here.
    pub related_pin: String,
    pub timing_sense: Option<String>,
    pub timing_type: Option<String>,
    pub when: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
    pub line: usize,
}

impl Timing {
    pub fn related_pins(&self) -> Vec<&str> {
        self.related_pin.split_whitespace().collect()
    }
}

/// An NLDM table in library units. `values[i][j]` belongs to `index_1[i]`
/// and `index_2[j]`. A table with one variable has one column, and a table
/// of the predefined `scalar` template has an empty `variable_1`, no
/// indices and a single value.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub path: PathBuf,
    pub template: String,
    pub variable_1: String,
    pub variable_2: Option<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
    pub line: usize,
}

/// The lower and upper points of the axis interval used for x, and the
/// position of x in it. Outside the axis the edge interval is used and the
/// position falls below 0 or above 1, so the lookup extrapolates.
fn locate(axis: &[f64], x: f64) -> (usize, usize, f64) {
    if axis.len() < 2 {
        return (0, 0, 0.0);
    }
    let lower = axis
        .partition_point(|&point| point <= x)
        .saturating_sub(1)
        .min(axis.len() - 2);
    let upper = lower + 1;
    (
        lower,
        upper,
        (x - axis[lower]) / (axis[upper] - axis[lower]),
    )
}

impl Table {
    /// The table value at `x1` on the first variable and `x2` on the second,
    /// bilinear inside the grid and extrapolated linearly from the edge
    /// interval outside it. An axis with one point or none is constant.
    pub fn lookup(&self, x1: f64, x2: f64) -> f64 {
        let (row_low, row_high, t) = locate(&self.index_1, x1);
        let (column_low, column_high, u) = locate(&self.index_2, x2);
        let values = &self.values;
        (1.0 - t) * (1.0 - u) * values[row_low][column_low]
            + t * (1.0 - u) * values[row_high][column_low]
            + (1.0 - t) * u * values[row_low][column_high]
            + t * u * values[row_high][column_high]
    }

    /// The table value at an input transition and an output load, both in
    /// library units, whatever the order of the template's variables.
    pub fn at(&self, transition: f64, load: f64) -> Result<f64, LibertyError> {
        let fail = |kind| error(&self.path, Some(self.line), kind);
        for (name, value) in [
            ("input_net_transition", transition),
            ("total_output_net_capacitance", load),
        ] {
            if !value.is_finite() {
                return Err(fail(LibertyErrorKind::BadValue {
                    attribute: name.to_string(),
                    found: value.to_string(),
                    expected: "a finite number".into(),
                }));
            }
        }

        // Map each variable to its axis
        let pick = |variable: &str| match variable {
            "" => Ok(0.0),
            "input_net_transition" => Ok(transition),
            "total_output_net_capacitance" => Ok(load),
            other => Err(fail(LibertyErrorKind::UnknownVariable {
                template: self.template.clone(),
                variable: other.to_string(),
            })),
        };
        let x1 = pick(&self.variable_1)?;
        let x2 = match &self.variable_2 {
            Some(variable) if *variable == self.variable_1 => {
                return Err(fail(LibertyErrorKind::BadValue {
                    attribute: "variable_2".into(),
                    found: variable.clone(),
                    expected: "a variable other than variable_1".into(),
                }));
            }
            Some(variable) => pick(variable)?,
            None => 0.0,
        };
        Ok(self.lookup(x1, x2))
    }
}

/// The variables and default indices of an lu_table_template.
struct Template {
    variable_1: String,
    variable_2: Option<String>,
    index_1: Option<Vec<f64>>,
    index_2: Option<Vec<f64>>,
}

/// Splits the strings of an index or a values row into numbers.
fn read_numbers(
    path: &Path,
    attribute: &Attribute,
    text: &str,
    what: &str,
) -> Result<Vec<f64>, LibertyError> {
    text.split(|c: char| c == ',' || c.is_ascii_whitespace())
        .filter(|piece| !piece.is_empty())
        .map(|piece| {
            parse_number(piece).ok_or_else(|| {
                error(
                    path,
                    Some(attribute.line),
                    LibertyErrorKind::BadNumber {
                        attribute: what.to_string(),
                        found: piece.to_string(),
                    },
                )
            })
        })
        .collect()
}

/// Reads an index attribute, which must hold strictly increasing numbers.
fn read_index(path: &Path, attribute: &Attribute, owner: &str) -> Result<Vec<f64>, LibertyError> {
    let what = format!("{} of {owner}", attribute.name);
    let mut index = Vec::new();
    for value in &attribute.values {
        index.extend(read_numbers(path, attribute, &value.text, &what)?);
    }
    let written = || {
        let texts: Vec<&str> = attribute
            .values
            .iter()
            .map(|value| value.text.as_str())
            .collect();
        texts.join(", ")
    };
    if index.is_empty() {
        return Err(error(
            path,
            Some(attribute.line),
            LibertyErrorKind::BadValue {
                attribute: what,
                found: written(),
                expected: "at least one number".into(),
            },
        ));
    }
    if index.windows(2).any(|pair| pair[0] >= pair[1]) {
        return Err(error(
            path,
            Some(attribute.line),
            LibertyErrorKind::NotIncreasing {
                attribute: what,
                found: written(),
            },
        ));
    }
    Ok(index)
}

fn plural(count: usize, noun: &str) -> String {
    if count == 1 {
        format!("1 {noun}")
    } else {
        format!("{count} {noun}s")
    }
}

/// One cell's signal pins, in the order of the file.
#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub line: usize,
    pub pins: Vec<Pin>,
}

impl Cell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }
}

impl Liberty {
    pub fn header(&self) -> Result<Header, LibertyError> {
        Header::from_group(&self.path, &self.library)
    }

    pub fn cell_group(&self, name: &str) -> Result<&Group, LibertyError> {
        self.library.group("cell", name).ok_or_else(|| {
            error(
                &self.path,
                None,
                LibertyErrorKind::NoCell {
                    cell: name.to_string(),
                },
            )
        })
    }

    pub fn cell(&self, name: &str) -> Result<Cell, LibertyError> {
        let group = self.cell_group(name)?;
        let mut pins = Vec::new();
        for pin in group.groups_of("pin") {
            let direction = match pin.attribute("direction") {
                Some(attribute) => match attribute.single(&self.path)? {
                    "input" => Direction::Input,
                    "output" => Direction::Output,
                    "inout" => Direction::Inout,
                    "internal" => Direction::Internal,
                    other => {
                        return Err(error(
                            &self.path,
                            Some(attribute.line),
                            LibertyErrorKind::BadValue {
                                attribute: "direction".into(),
                                found: other.to_string(),
                                expected: "input, output, inout or internal".into(),
                            },
                        ));
                    }
                },
                None => {
                    return Err(error(
                        &self.path,
                        Some(pin.line),
                        LibertyErrorKind::Missing {
                            attribute: "direction".into(),
                            owner: format!("pin {}", pin.title()),
                        },
                    ));
                }
            };
            let number = |name: &str| {
                pin.attribute(name)
                    .map(|attribute| attribute.number(&self.path))
                    .transpose()
            };
            let text = |name: &str| {
                pin.attribute(name)
                    .map(|attribute| attribute.single(&self.path).map(str::to_string))
                    .transpose()
            };
            let max_transition = number("max_transition")?;
            let capacitance = number("capacitance")?;
            let function = text("function")?;
            let three_state = text("three_state")?;
            let timing = pin
                .groups_of("timing")
                .map(|group| self.timing(group))
                .collect::<Result<Vec<_>, _>>()?;

            // Expand a group that names several pins at once
            for name in &pin.args {
                pins.push(Pin {
                    name: name.text.clone(),
                    direction,
                    max_transition,
                    function: function.clone(),
                    three_state: three_state.clone(),
                    capacitance,
                    timing: timing.clone(),
                    line: pin.line,
                });
            }
        }
        Ok(Cell {
            name: name.to_string(),
            line: group.line,
            pins,
        })
    }

    /// Reads a timing group and its delay and transition tables.
    pub fn timing(&self, group: &Group) -> Result<Timing, LibertyError> {
        let text = |name: &str| {
            group
                .attribute(name)
                .map(|attribute| attribute.single(&self.path).map(str::to_string))
                .transpose()
        };

        // Take related_bus_pins, which an arc from a bus has in place of related_pin
        let related_pin = match text("related_pin")? {
            Some(pins) => Some(pins),
            None => text("related_bus_pins")?,
        };
        let related_pin = related_pin.ok_or_else(|| {
            error(
                &self.path,
                Some(group.line),
                LibertyErrorKind::Missing {
                    attribute: "related_pin".into(),
                    owner: "timing group".into(),
                },
            )
        })?;
        let table = |kind: &str| {
            group
                .groups_of(kind)
                .next()
                .map(|table| self.table(table))
                .transpose()
        };
        Ok(Timing {
            related_pin,
            timing_sense: text("timing_sense")?,
            timing_type: text("timing_type")?,
            when: text("when")?,
            cell_rise: table("cell_rise")?,
            cell_fall: table("cell_fall")?,
            rise_transition: table("rise_transition")?,
            fall_transition: table("fall_transition")?,
            line: group.line,
        })
    }

    /// Reads the lu_table_template of that name.
    fn template(&self, name: &str, table: &Group) -> Result<Template, LibertyError> {
        let Some(group) = self.library.group("lu_table_template", name) else {
            return Err(error(
                &self.path,
                Some(table.line),
                LibertyErrorKind::UnknownTemplate {
                    table: table.title(),
                    template: name.to_string(),
                },
            ));
        };
        let owner = group.title();
        let variable = |name: &str| {
            group
                .attribute(name)
                .map(|attribute| attribute.single(&self.path).map(str::to_string))
                .transpose()
        };
        if let Some(attribute) = group.attribute("variable_3") {
            return Err(error(
                &self.path,
                Some(attribute.line),
                LibertyErrorKind::Syntax(format!(
                    "{owner} has a third variable, and only tables of one or two variables are read"
                )),
            ));
        }
        let variable_1 = variable("variable_1")?.ok_or_else(|| {
            error(
                &self.path,
                Some(group.line),
                LibertyErrorKind::Missing {
                    attribute: "variable_1".into(),
                    owner: owner.clone(),
                },
            )
        })?;
        let index = |name: &str| {
            group
                .attribute(name)
                .map(|attribute| read_index(&self.path, attribute, &owner))
                .transpose()
        };
        Ok(Template {
            variable_1,
            variable_2: variable("variable_2")?,
            index_1: index("index_1")?,
            index_2: index("index_2")?,
        })
    }

    /// Reads a table group (`cell_rise (del_1_7_7) { ... }`) with the help of its template.
    pub fn table(&self, group: &Group) -> Result<Table, LibertyError> {
        let title = group.title();
        let fail = |line: usize, kind| error(&self.path, Some(line), kind);
        let template_name = group.name().unwrap_or_default().to_string();

        // Take the predefined scalar template when the library does not define one
        let scalar = template_name == "scalar"
            && self.library.group("lu_table_template", "scalar").is_none();
        let template = if scalar {
            for name in ["index_1", "index_2"] {
                if let Some(attribute) = group.attribute(name) {
                    return Err(fail(
                        attribute.line,
                        LibertyErrorKind::Syntax(format!(
                            "{title} is scalar and cannot have {name}"
                        )),
                    ));
                }
            }
            Template {
                variable_1: String::new(),
                variable_2: None,
                index_1: Some(Vec::new()),
                index_2: Some(Vec::new()),
            }
        } else {
            self.template(&template_name, group)?
        };

        // Let the table's own indices replace the template's
        let index = |name: &str, default: Option<Vec<f64>>| -> Result<Vec<f64>, LibertyError> {
            match group.attribute(name) {
                Some(attribute) => read_index(&self.path, attribute, &title),
                None => default.ok_or_else(|| {
                    fail(
                        group.line,
                        LibertyErrorKind::Missing {
                            attribute: name.to_string(),
                            owner: format!("{title} and its template"),
                        },
                    )
                }),
            }
        };
        let index_1 = index("index_1", template.index_1)?;
        let index_2 = match template.variable_2 {
            Some(_) => index("index_2", template.index_2)?,
            None => {
                if let Some(attribute) = group.attribute("index_2") {
                    return Err(fail(
                        attribute.line,
                        LibertyErrorKind::Syntax(format!(
                            "{title} has index_2, but template {template_name} has no variable_2"
                        )),
                    ));
                }
                Vec::new()
            }
        };

        // Read the values, one string per index_1 point in a two-variable table
        let attribute = group.attribute("values").ok_or_else(|| {
            fail(
                group.line,
                LibertyErrorKind::Missing {
                    attribute: "values".into(),
                    owner: title.clone(),
                },
            )
        })?;
        let rows = index_1.len().max(1);
        let columns = index_2.len().max(1);
        let size_error = |expected: String, found: String| {
            fail(
                attribute.line,
                LibertyErrorKind::TableSize {
                    table: title.clone(),
                    expected,
                    found,
                },
            )
        };
        let values = if template.variable_2.is_some() {
            if attribute.values.len() != rows {
                return Err(size_error(
                    format!(
                        "{} of {} (index_1 by index_2)",
                        plural(rows, "row"),
                        plural(columns, "number")
                    ),
                    plural(attribute.values.len(), "row"),
                ));
            }
            let mut values = Vec::with_capacity(rows);
            for (position, row) in attribute.values.iter().enumerate() {
                let what = format!("values row {} of {title}", position + 1);
                let row_values = read_numbers(&self.path, attribute, &row.text, &what)?;
                if row_values.len() != columns {
                    return Err(size_error(
                        format!("{} in every row (index_2)", plural(columns, "number")),
                        format!(
                            "{} in row {}",
                            plural(row_values.len(), "number"),
                            position + 1
                        ),
                    ));
                }
                values.push(row_values);
            }
            values
        } else {
            let what = format!("values of {title}");
            let mut all = Vec::with_capacity(rows);
            for row in &attribute.values {
                all.extend(read_numbers(&self.path, attribute, &row.text, &what)?);
            }
            if all.len() != rows {
                let expected = if scalar {
                    "1 number".to_string()
                } else {
                    format!("{} (index_1)", plural(rows, "number"))
                };
                return Err(size_error(expected, plural(all.len(), "number")));
            }
            all.into_iter().map(|value| vec![value]).collect()
        };

        Ok(Table {
            path: self.path.clone(),
            template: template_name,
            variable_1: template.variable_1,
            variable_2: template.variable_2,
            index_1,
            index_2,
            values,
            line: group.line,
        })
    }

    /// The slew limit of a pin in library time units: its own max_transition, else the library's default.
    pub fn max_transition(&self, cell: &str, pin: &str) -> Result<f64, LibertyError> {
        let found = self.cell(cell)?;
        let entry = found.pin(pin).ok_or_else(|| {
            error(
                &self.path,
                Some(found.line),
                LibertyErrorKind::NoPin {
                    cell: cell.to_string(),
                    pin: pin.to_string(),
                },
            )
        })?;
        if let Some(limit) = entry.max_transition {
            return Ok(limit);
        }
        match self.library.attribute("default_max_transition") {
            Some(attribute) => attribute.number(&self.path),
            None => Err(error(
                &self.path,
                Some(entry.line),
                LibertyErrorKind::NoMaxTransition {
                    cell: cell.to_string(),
                    pin: pin.to_string(),
                },
            )),
        }
    }
}
