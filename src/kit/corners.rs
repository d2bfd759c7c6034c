// Shipped corners

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use super::liberty::{Header, read_header};
use super::{KitError, Library, pdk_root};

/// A corner that both libraries ship. The supply is in volts and the temperature in degrees Celsius.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub hd_liberty: PathBuf,
    pub hdll_liberty: PathBuf,
}

impl Corner {
    /// The `.lib` section of the model library for this corner.
    pub fn model_section(&self) -> &str {
        &self.process
    }

    pub fn liberty(&self, library: Library) -> &Path {
        match library {
            Library::Hd => &self.hd_liberty,
            Library::Hdll => &self.hdll_liberty,
        }
    }
}

/// sky130A's combined device models, one `.lib` section per process.
pub fn model_library() -> PathBuf {
    model_library_under(&pdk_root())
}

pub fn model_library_under(root: &Path) -> PathBuf {
    root.join("sky130A/libs.tech/combined/sky130.lib.spice")
}

/// Liberty files of one library by corner name (`tt_025C_1v80`).
fn liberty_files(root: &Path, library: Library) -> Result<BTreeMap<String, PathBuf>, KitError> {
    let folder = library.liberty_folder(root);
    let read_error = |source| KitError::Read {
        path: folder.clone(),
        source,
    };
    let mut names = Vec::new();
    for entry in fs::read_dir(&folder).map_err(read_error)? {
        let entry = entry.map_err(read_error)?;
        if let Some(name) = entry.file_name().to_str() {
            names.push(name.to_string());
        }
    }
    names.sort();

    let prefix = format!("{}__", library.name());
    let mut files = BTreeMap::new();
    for name in names {
        let Some(rest) = name.strip_prefix(&prefix) else {
            continue;
        };
        let Some(corner) = rest
            .strip_suffix(".lib.gz")
            .or_else(|| rest.strip_suffix(".lib"))
        else {
            continue;
        };

        // Skip the CCS noise variants because they repeat an NLDM corner with extra tables
        if corner.ends_with("_ccsnoise") {
            continue;
        }

        // Prefer the plain file when a corner is also shipped gzipped
        let path = folder.join(&name);
        if !name.ends_with(".gz") || !files.contains_key(corner) {
            files.insert(corner.to_string(), path);
        }
    }
    Ok(files)
}

/// Sections named by `.lib NAME` lines.
fn model_sections(path: &Path) -> Result<Vec<String>, KitError> {
    let text = fs::read_to_string(path).map_err(|source| KitError::Read {
        path: path.to_path_buf(),
        source,
    })?;
    Ok(text
        .lines()
        .filter_map(|line| {
            let mut fields = line.split_whitespace();
            match (fields.next(), fields.next(), fields.next()) {
                (Some(keyword), Some(section), None) if keyword.eq_ignore_ascii_case(".lib") => {
                    Some(section.to_string())
                }
                _ => None,
            }
        })
        .collect())
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

/// The corners that both libraries ship, sorted by name.
pub fn shipped() -> Result<Vec<Corner>, KitError> {
    shipped_under(&pdk_root())
}

pub fn shipped_under(root: &Path) -> Result<Vec<Corner>, KitError> {
    let hd = liberty_files(root, Library::Hd)?;
    let hdll = liberty_files(root, Library::Hdll)?;
    let models = model_library_under(root);
    let sections = model_sections(&models)?;

    let mut corners = Vec::new();
    for (name, hd_liberty) in &hd {
        let Some(hdll_liberty) = hdll.get(name) else {
            continue;
        };
        let fail = |message: String| KitError::Corner {
            corner: name.clone(),
            message,
        };

        // Read both headers and check that they name this corner
        let headers: [(Library, Header); 2] = [
            (Library::Hd, read_header(hd_liberty)?),
            (Library::Hdll, read_header(hdll_liberty)?),
        ];
        for (library, header) in &headers {
            let expected = format!("{}__{name}", library.name());
            if header.library != expected {
                return Err(fail(format!(
                    "{} names library {}, expected {expected}",
                    header.path.display(),
                    header.library
                )));
            }
        }

        // Take the supply and temperature from the headers, which must agree
        let (hd_header, hdll_header) = (&headers[0].1, &headers[1].1);
        if !same(hd_header.vdd(), hdll_header.vdd()) {
            return Err(fail(format!(
                "nom_voltage differs between {} ({} V) and {} ({} V)",
                hd_header.path.display(),
                hd_header.vdd(),
                hdll_header.path.display(),
                hdll_header.vdd()
            )));
        }
        if !same(hd_header.nom_temperature, hdll_header.nom_temperature) {
            return Err(fail(format!(
                "nom_temperature differs between {} ({} C) and {} ({} C)",
                hd_header.path.display(),
                hd_header.nom_temperature,
                hdll_header.path.display(),
                hdll_header.nom_temperature
            )));
        }

        let process = name.split('_').next().unwrap_or_default().to_string();
        if !sections.contains(&process) {
            return Err(fail(format!(
                "{} has no .lib section {process}",
                models.display()
            )));
        }
        corners.push(Corner {
            name: name.clone(),
            process,
            vdd: hd_header.vdd(),
            temp: hd_header.nom_temperature,
            hd_liberty: hd_liberty.clone(),
            hdll_liberty: hdll_liberty.clone(),
        });
    }

    if corners.is_empty() {
        return Err(KitError::NoSharedCorner {
            hd_folder: Library::Hd.liberty_folder(root),
            hdll_folder: Library::Hdll.liberty_folder(root),
        });
    }
    Ok(corners)
}

/// One shipped corner by name.
pub fn corner(name: &str) -> Result<Corner, KitError> {
    corner_under(&pdk_root(), name)
}

pub fn corner_under(root: &Path, name: &str) -> Result<Corner, KitError> {
    let corners = shipped_under(root)?;
    let names = corners.iter().map(|corner| corner.name.clone()).collect();
    corners
        .into_iter()
        .find(|corner| corner.name == name)
        .ok_or_else(|| KitError::UnknownCorner {
            name: name.to_string(),
            shipped: names,
        })
}

/// The Liberty file of a cell's library at a corner.
pub fn liberty_for(cell: &str, corner: &Corner) -> Result<PathBuf, KitError> {
    Ok(corner.liberty(Library::of_cell(cell)?).to_path_buf())
}
