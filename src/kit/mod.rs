// sky130 kit

pub mod arcs;
pub mod cells;
pub mod corners;
pub mod liberty;
pub mod pairs;

use std::env;
use std::fmt;
use std::io;
use std::path::{Path, PathBuf};

pub use cells::{CellNetlist, netlist, twin};
pub use corners::{Corner, corner, liberty_for, model_library, shipped};
pub use liberty::{Header, LibertyError, read_header, read_liberty, read_liberty_shared};

/// The PDK root, `$PDK_ROOT` when it is set and not empty, else `/opt/pdk`.
pub fn pdk_root() -> PathBuf {
    match env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => PathBuf::from(root),
        _ => PathBuf::from("/opt/pdk"),
    }
}

/// The two standard cell libraries whose cells are paired as twins.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Library {
    Hd,
    Hdll,
}

impl Library {
    pub const ALL: [Library; 2] = [Library::Hd, Library::Hdll];

    pub fn name(self) -> &'static str {
        match self {
            Library::Hd => "sky130_fd_sc_hd",
            Library::Hdll => "sky130_fd_sc_hdll",
        }
    }

    /// Short label of the library, used in figure names and tables (hd, hdll).
    pub fn label(self) -> &'static str {
        match self {
            Library::Hd => "hd",
            Library::Hdll => "hdll",
        }
    }

    /// Cell name prefix, for example `sky130_fd_sc_hd__`.
    pub fn prefix(self) -> &'static str {
        match self {
            Library::Hd => "sky130_fd_sc_hd__",
            Library::Hdll => "sky130_fd_sc_hdll__",
        }
    }

    pub fn other(self) -> Library {
        match self {
            Library::Hd => Library::Hdll,
            Library::Hdll => Library::Hd,
        }
    }

    /// The library of a cell, from its name prefix.
    pub fn of_cell(cell: &str) -> Result<Library, KitError> {
        Library::ALL
            .into_iter()
            .find(|library| {
                cell.starts_with(library.prefix()) && cell.len() > library.prefix().len()
            })
            .ok_or_else(|| KitError::UnknownLibrary {
                cell: cell.to_string(),
            })
    }

    /// Folder of the shipped Liberty files under a PDK root.
    pub fn liberty_folder(self, root: &Path) -> PathBuf {
        match self {
            Library::Hd => root.join("sky130A/libs.ref/sky130_fd_sc_hd/lib"),
            Library::Hdll => root.join("sky130_fd_sc_hdll/nldm"),
        }
    }

    /// Transistor netlist of the library under a PDK root (SPICE for hd, CDL for hdll).
    pub fn netlist_file(self, root: &Path) -> PathBuf {
        match self {
            Library::Hd => {
                root.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
            }
            Library::Hdll => root.join("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"),
        }
    }
}

/// A cell's name without its library's prefix (`buf_4`), or the whole name
/// for a cell of neither library.
pub fn short_name(cell: &str) -> &str {
    Library::ALL.iter().find_map(|library| cell.strip_prefix(library.prefix())).unwrap_or(cell)
}

impl fmt::Display for Library {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}

#[derive(Debug)]
pub enum KitError {
    Liberty(LibertyError),
    Read {
        path: PathBuf,
        source: io::Error,
    },
    UnknownLibrary {
        cell: String,
    },
    MissingCell {
        cell: String,
        path: PathBuf,
    },
    MissingTwin {
        cell: String,
        twin: String,
        path: PathBuf,
    },
    UnknownCorner {
        name: String,
        shipped: Vec<String>,
    },
    NoSharedCorner {
        hd_folder: PathBuf,
        hdll_folder: PathBuf,
    },
    Netlist {
        path: PathBuf,
        line: usize,
        message: String,
    },
    Corner {
        corner: String,
        message: String,
    },
    Pair(String),
}

impl fmt::Display for KitError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            KitError::Liberty(error) => write!(f, "{error}"),
            KitError::Read { path, source } => {
                write!(f, "{}: cannot read: {source}", path.display())
            }
            KitError::UnknownLibrary { cell } => write!(
                f,
                "cell {cell} belongs to neither {} nor {} (its name must start with {} or {})",
                Library::Hd,
                Library::Hdll,
                Library::Hd.prefix(),
                Library::Hdll.prefix()
            ),
            KitError::MissingCell { cell, path } => write!(f, "{}: no cell {cell}", path.display()),
            KitError::MissingTwin { cell, twin, path } => {
                write!(
                    f,
                    "cell {cell} has no twin: {} has no cell {twin}",
                    path.display()
                )
            }
            KitError::UnknownCorner { name, shipped } => write!(
                f,
                "corner {name} is not shipped by both {} and {} (shipped: {})",
                Library::Hd,
                Library::Hdll,
                shipped.join(", ")
            ),
            KitError::NoSharedCorner {
                hd_folder,
                hdll_folder,
            } => write!(
                f,
                "no corner is shipped in both {} and {}",
                hd_folder.display(),
                hdll_folder.display()
            ),
            KitError::Netlist {
                path,
                line,
                message,
            } => write!(f, "{}:{line}: {message}", path.display()),
            KitError::Corner { corner, message } => write!(f, "corner {corner}: {message}"),
            KitError::Pair(message) => f.write_str(message),
        }
    }
}

impl std::error::Error for KitError {
    fn source(&self) -> Option<&(dyn std::error::Error + 'static)> {
        match self {
            KitError::Liberty(error) => Some(error),
            KitError::Read { source, .. } => Some(source),
            _ => None,
        }
    }
}

impl From<LibertyError> for KitError {
    fn from(error: LibertyError) -> Self {
        KitError::Liberty(error)
    }
}
