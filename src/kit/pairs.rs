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
        if Library::of_cell(hd)? != Library::Hd || Library::of_cell(hdll)? != Library::Hdll {
            return Err(refused(path, number, format!("the pair {} {} is not an hd cell followed by its hdll twin", hd, hdll)));
        }
        if super::twin(hd)? != hdll {
            return Err(refused(path, number, format!("{} is not the twin of {}", hdll, hd)));
        }
        super::netlist(hd)?;
        super::netlist(hdll)?;
        if pairs.iter().any(|(_, p)| p.hd == hd) {
            return Err(refused(path, number, format!("the pair of {} stands twice", hd)));
        }
        pairs.push((number, Pair { hd: hd.to_string(), hdll: hdll.to_string() }));
    }
    if pairs.is_empty() {
        return Err(refused(path, 0, "the list holds no pair".into()));
    }

    // each cell in its Liberty at every shipped corner
    for corner in corners::shipped()? {
        for library in Library::ALL {
            let file = corner.liberty(library);
            let parsed = liberty::read_liberty(file)?;
            for (number, pair) in &pairs {
                let cell = match library {
                    Library::Hd => &pair.hd,
                    Library::Hdll => &pair.hdll,
                };
                if parsed.cell_group(cell).is_err() {
                    return Err(refused(path, *number, format!("{} is missing from {}", cell, file.display())));
                }
            }
        }
    }
    Ok(pairs.into_iter().map(|(_, pair)| pair).collect())
}
