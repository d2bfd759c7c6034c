// Files

//! Writing files whole, beneath every other module.

use std::fs;
use std::io;
use std::path::Path;
use std::time::{SystemTime, UNIX_EPOCH};

/// Writes a file under a temporary name and renames it, so that no reader
/// sees half of it.
pub fn write_atomic(path: &Path, text: &str) -> io::Result<()> {
    let stamp = SystemTime::now().duration_since(UNIX_EPOCH).map(|d| d.as_nanos()).unwrap_or(0);
    let name = path.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    let temporary = path.with_file_name(format!(".{}.{}.{}.tmp", name, std::process::id(), stamp));
    if let Some(parent) = path.parent() {
        if !parent.as_os_str().is_empty() {
            fs::create_dir_all(parent)?;
        }
    }
    fs::write(&temporary, text)?;
    fs::rename(&temporary, path)
}
