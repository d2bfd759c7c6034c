// Cell netlists and twins

use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};

use super::{KitError, Library, pdk_root};

/// One cell's transistor netlist, ready for ngspice.
#[derive(Debug, Clone, PartialEq)]
pub struct CellNetlist {
    pub cell: String,
    pub library: Library,
    pub ports: Vec<String>,
    /// The `.subckt ... .ends` text, preceded by any library subcircuits it instantiates.
    pub text: String,
    pub source: PathBuf,
}

/// Parameters that the sky130_fd_pr transistor subcircuits take.
const KEPT_PARAMETERS: [&str; 14] = [
    "m", "w", "l", "mult", "sa", "sb", "sd", "nf", "ad", "as", "pd", "ps", "nrd", "nrs",
];

/// CDL layout annotations that ngspice's sky130 models refuse.
const DROPPED_PARAMETERS: [&str; 3] = ["topography", "area", "perim"];

const MODEL_PREFIX: &str = "sky130_fd_pr__";

/// A statement with its `+` continuations joined.
struct Statement {
    text: String,
    first: usize,
    last: usize,
}

struct Subckt {
    ports: Vec<String>,
    statements: std::ops::Range<usize>,
}

struct NetlistFile {
    path: PathBuf,
    lines: Vec<String>,
    statements: Vec<Statement>,
    subckts: HashMap<String, Subckt>,
}

fn keyword(text: &str) -> String {
    text.split_whitespace()
        .next()
        .unwrap_or("")
        .to_ascii_lowercase()
}

impl NetlistFile {
    fn read(path: &Path) -> Result<NetlistFile, KitError> {
        let content = fs::read_to_string(path).map_err(|source| KitError::Read {
            path: path.to_path_buf(),
            source,
        })?;
        let lines: Vec<String> = content
            .lines()
            .map(|line| line.trim_end_matches('\r').to_string())
            .collect();

        // Join continuation lines
        let mut statements: Vec<Statement> = Vec::new();
        for (index, line) in lines.iter().enumerate() {
            if let (Some(rest), Some(previous)) = (line.strip_prefix('+'), statements.last_mut()) {
                previous.text.push(' ');
                previous.text.push_str(rest.trim());
                previous.last = index;
                continue;
            }
            statements.push(Statement {
                text: line.trim().to_string(),
                first: index,
                last: index,
            });
        }

        // Index the subcircuits
        let mut subckts = HashMap::new();
        let mut open: Option<(String, Vec<String>, usize)> = None;
        for (index, statement) in statements.iter().enumerate() {
            match keyword(&statement.text).as_str() {
                ".subckt" => {
                    if let Some((name, _, _)) = &open {
                        return Err(KitError::Netlist {
                            path: path.to_path_buf(),
                            line: statement.first + 1,
                            message: format!(
                                ".subckt inside subcircuit {name}, which has no .ends"
                            ),
                        });
                    }
                    let mut fields = statement.text.split_whitespace().skip(1);
                    let Some(name) = fields.next() else {
                        return Err(KitError::Netlist {
                            path: path.to_path_buf(),
                            line: statement.first + 1,
                            message: ".subckt without a name".into(),
                        });
                    };
                    let ports = fields
                        .filter(|field| !field.contains('='))
                        .map(str::to_string)
                        .collect();
                    open = Some((name.to_string(), ports, index));
                }
                ".ends" => match open.take() {
                    Some((name, ports, start)) => {
                        subckts.insert(
                            name,
                            Subckt {
                                ports,
                                statements: start..index + 1,
                            },
                        );
                    }
                    None => {
                        return Err(KitError::Netlist {
                            path: path.to_path_buf(),
                            line: statement.first + 1,
                            message: ".ends without a .subckt".into(),
                        });
                    }
                },
                _ => {}
            }
        }
        if let Some((name, _, start)) = open {
            return Err(KitError::Netlist {
                path: path.to_path_buf(),
                line: statements[start].first + 1,
                message: format!("subcircuit {name} has no .ends"),
            });
        }
        Ok(NetlistFile {
            path: path.to_path_buf(),
            lines,
            statements,
            subckts,
        })
    }

    fn has(&self, name: &str) -> bool {
        self.subckts.contains_key(name)
    }

    fn missing(&self, cell: &str) -> KitError {
        KitError::MissingCell {
            cell: cell.to_string(),
            path: self.path.clone(),
        }
    }

    /// Appends a SPICE subcircuit as written, after the library subcircuits it instantiates.
    fn append_spice(
        &self,
        name: &str,
        text: &mut String,
        done: &mut Vec<String>,
    ) -> Result<(), KitError> {
        if done.iter().any(|seen| seen == name) {
            return Ok(());
        }
        done.push(name.to_string());
        let subckt = self.subckts.get(name).ok_or_else(|| self.missing(name))?;
        let statements = &self.statements[subckt.statements.clone()];

        // Add nested cells first
        for statement in statements {
            if statement.text.starts_with(['X', 'x']) {
                let model = statement
                    .text
                    .split_whitespace()
                    .rfind(|field| !field.contains('='));
                if let Some(model) = model.filter(|model| *model != name && self.has(model)) {
                    self.append_spice(model, text, done)?;
                }
            }
        }

        let first = statements
            .first()
            .map(|statement| statement.first)
            .unwrap_or(0);
        let last = statements
            .last()
            .map(|statement| statement.last)
            .unwrap_or(0);
        for line in &self.lines[first..=last] {
            text.push_str(line);
            text.push('\n');
        }
        Ok(())
    }

    /// Writes a CDL subcircuit for ngspice, with every M card rewritten.
    fn rewrite_cdl(&self, name: &str) -> Result<String, KitError> {
        let subckt = self.subckts.get(name).ok_or_else(|| self.missing(name))?;
        let mut text = String::new();
        for statement in &self.statements[subckt.statements.clone()] {
            let card = statement.text.as_str();
            let line = match card.chars().next() {
                None | Some('*') => continue,
                Some('M' | 'm') => rewrite_cdl_card(card).map_err(|message| KitError::Netlist {
                    path: self.path.clone(),
                    line: statement.first + 1,
                    message: format!("{name}: {message}"),
                })?,
                Some('.') if matches!(keyword(card).as_str(), ".subckt" | ".ends") => {
                    card.to_string()
                }
                Some(_) => {
                    let element = card.split_whitespace().next().unwrap_or(card);
                    return Err(KitError::Netlist {
                        path: self.path.clone(),
                        line: statement.first + 1,
                        message: format!(
                            "{name}: card {element} is not a transistor, and only M cards are rewritten for ngspice"
                        ),
                    });
                }
            };
            text.push_str(&line);
            text.push('\n');
        }
        Ok(text)
    }
}

/// Rewrites one CDL transistor card for ngspice's sky130 models: the M card
/// becomes an X card of the sky130_fd_pr subcircuit, and layout-only
/// parameters are dropped. An unknown parameter is refused so that nothing is
/// lost silently.
pub fn rewrite_cdl_card(card: &str) -> Result<String, String> {
    let fields: Vec<&str> = card.split_whitespace().collect();
    let positional = fields
        .iter()
        .take_while(|field| !field.contains('='))
        .count();
    if positional != 6 || !fields[0].starts_with(['M', 'm']) {
        return Err(format!(
            "'{card}' is not an M card with four terminals and a model"
        ));
    }

    let model = fields[5];
    let model = if model.starts_with(MODEL_PREFIX) {
        model.to_string()
    } else {
        format!("{MODEL_PREFIX}{model}")
    };
    let mut out = vec![format!("X{}", fields[0]), fields[1..5].join(" "), model];

    for field in &fields[6..] {
        let Some((key, value)) = field.split_once('=') else {
            return Err(format!("'{field}' after the parameters of {}", fields[0]));
        };
        let lower = key.to_ascii_lowercase();
        if KEPT_PARAMETERS.contains(&lower.as_str()) {
            out.push(format!("{key}={value}"));
        } else if !DROPPED_PARAMETERS.contains(&lower.as_str()) {
            return Err(format!(
                "parameter {key} of {} is not known to the ngspice rewrite",
                fields[0]
            ));
        }
    }
    Ok(out.join(" "))
}

/// The netlist of a cell, from the hd SPICE (as written) or the hdll CDL (rewritten).
pub fn netlist(cell: &str) -> Result<CellNetlist, KitError> {
    netlist_under(&pdk_root(), cell)
}

pub fn netlist_under(root: &Path, cell: &str) -> Result<CellNetlist, KitError> {
    let library = Library::of_cell(cell)?;
    let file = NetlistFile::read(&library.netlist_file(root))?;
    let subckt = file.subckts.get(cell).ok_or_else(|| file.missing(cell))?;
    let text = match library {
        Library::Hd => {
            let mut text = String::new();
            file.append_spice(cell, &mut text, &mut Vec::new())?;
            text
        }
        Library::Hdll => file.rewrite_cdl(cell)?,
    };
    Ok(CellNetlist {
        cell: cell.to_string(),
        library,
        ports: subckt.ports.clone(),
        text,
        source: file.path.clone(),
    })
}

/// The same cell in the other library (hd to hdll and back). Both must exist.
pub fn twin(cell: &str) -> Result<String, KitError> {
    twin_under(&pdk_root(), cell)
}

pub fn twin_under(root: &Path, cell: &str) -> Result<String, KitError> {
    let library = Library::of_cell(cell)?;
    let own = NetlistFile::read(&library.netlist_file(root))?;
    if !own.has(cell) {
        return Err(own.missing(cell));
    }

    let other = library.other();
    let twin = format!("{}{}", other.prefix(), &cell[library.prefix().len()..]);
    let file = NetlistFile::read(&other.netlist_file(root))?;
    if !file.has(&twin) {
        return Err(KitError::MissingTwin {
            cell: cell.to_string(),
            twin,
            path: file.path,
        });
    }
    Ok(twin)
}
