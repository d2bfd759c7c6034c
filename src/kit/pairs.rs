// Twin pairs

use std::path::Path;

use super::{KitError, Library, corners, liberty};

/// A cell of sky130_fd_sc_hd and its twin in sky130_fd_sc_hdll.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pair {
    pub hd: String,
    pub hdll: String,
}

impl Pair {
    /// The cell's name without the library prefix (`buf_4`).
    pub fn name(&self) -> &str {
        &self.hd[Library::Hd.prefix().len()..]
    }

    pub fn cells(&self) -> [&str; 2] {
        [&self.hd, &self.hdll]
    }
}

fn refused(path: &Path, line: usize, message: String) -> KitError {
    KitError::Netlist { path: path.to_path_buf(), line, message }
}

/// Reads a list of pairs, one `HD_CELL HDLL_CELL` a line, and refuses any pair
/// whose twin is missing from either library's netlist or from its Liberty at
/// a shipped corner.
pub fn read(path: &Path) -> Result<Vec<Pair>, KitError> {
    let text = std::fs::read_to_string(path).map_err(|source| KitError::Read { path: path.to_path_buf(), source })?;
    let mut pairs: Vec<(usize, Pair)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let row = line.trim();
        if row.is_empty() || row.starts_with('#') {
            continue;
        }
        let words: Vec<&str> = row.split_whitespace().collect();
        let [hd, hdll] = words[..] else {
            return Err(refused(path, number, format!("a pair is two cell names, not: {}", row)));
        };
        let pair = twins(hd, hdll).map_err(|error| match error {
            KitError::Pair(message) => refused(path, number, message),
            error => refused(path, number, error.to_string()),
        })?;
        if pairs.iter().any(|(_, p)| p.hd == hd) {
            return Err(refused(path, number, format!("the pair of {} stands twice", hd)));
        }
        pairs.push((number, pair));
    }
    if pairs.is_empty() {
        return Err(KitError::Pair(format!("{}: the list holds no pair", path.display())));
    }
    in_every_liberty(&pairs, |number, message| refused(path, number, message))?;
    Ok(pairs.into_iter().map(|(_, pair)| pair).collect())
}

/// An hd cell and its hdll twin, both in their netlists.
fn twins(hd: &str, hdll: &str) -> Result<Pair, KitError> {
    if Library::of_cell(hd)? != Library::Hd || Library::of_cell(hdll)? != Library::Hdll {
        return Err(KitError::Pair(format!("the pair {} {} is not an hd cell followed by its hdll twin", hd, hdll)));
    }
    if super::twin(hd)? != hdll {
        return Err(KitError::Pair(format!("{} is not the twin of {}", hdll, hd)));
    }
    super::netlist(hd)?;
    super::netlist(hdll)?;
    Ok(Pair { hd: hd.to_string(), hdll: hdll.to_string() })
}

/// One pair written `HD_CELL:HDLL_CELL`, held to the rules of a list of pairs.
pub fn parse(text: &str) -> Result<Pair, KitError> {
    let Some((hd, hdll)) = text.split_once(':') else {
        return Err(KitError::Pair(format!("a pair is written HD_CELL:HDLL_CELL, not {}", text)));
    };
    let pairs = [(0, twins(hd.trim(), hdll.trim())?)];
    in_every_liberty(&pairs, |_, message| KitError::Pair(message))?;
    let [(_, pair)] = pairs;
    Ok(pair)
}

/// Checks each cell against its Liberty at every shipped corner.
fn in_every_liberty(pairs: &[(usize, Pair)], refused: impl Fn(usize, String) -> KitError) -> Result<(), KitError> {
    for corner in corners::shipped()? {
        for library in Library::ALL {
            let file = corner.liberty(library);
            let parsed = liberty::read_liberty_shared(file)?;
            for (number, pair) in pairs {
                let cell = match library {
                    Library::Hd => &pair.hd,
                    Library::Hdll => &pair.hdll,
                };
                if parsed.cell_group(cell).is_err() {
                    return Err(refused(*number, format!("{} is missing from {}", cell, file.display())));
                }
            }
        }
    }
    Ok(())
}
