// Files

//! Writing files whole, beneath every other module.

use std::fs;
use std::io;
use std::path::{Path, PathBuf};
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
    let written = fs::write(&temporary, text).and_then(|()| fs::rename(&temporary, path));
    if written.is_err() {
        let _ = fs::remove_file(&temporary);
    }
    written
}

/// Refuses an output that names a folder, before any work is done for it.
pub fn output_file(path: &Path, example: &str) -> Result<(), String> {
    if path.as_os_str().to_string_lossy().ends_with('/') || path.is_dir() {
        let folder = path.display().to_string();
        return Err(format!("-o {folder}: that is a folder; give a file, such as {}/{example}", folder.trim_end_matches('/')));
    }
    Ok(())
}

/// Refuses an output that is one of the command's own inputs, which the
/// write would replace.
pub fn not_an_input(output: &Path, inputs: &[&Path]) -> Result<(), String> {
    let Ok(target) = output.canonicalize() else { return Ok(()) };
    for input in inputs {
        if input.canonicalize().is_ok_and(|source| source == target) {
            return Err(format!("-o {}: that is the input {}, which the output would replace; give another file", output.display(), input.display()));
        }
    }
    Ok(())
}

/// Removes the staged folders `.NAME.partial.PID` beside `folder` that a
/// process left when it was stopped, where that process is gone.
pub fn remove_stale_stages(folder: &Path) {
    let name = folder.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    let parent = match folder.parent() {
        Some(p) if !p.as_os_str().is_empty() => p.to_path_buf(),
        _ => Path::new(".").to_path_buf(),
    };
    let prefix = format!(".{}.partial.", name);
    let Ok(entries) = fs::read_dir(&parent) else { return };
    for entry in entries.flatten() {
        let file = entry.file_name().to_string_lossy().to_string();
        let Some(pid) = file.strip_prefix(&prefix).and_then(|p| p.parse::<u32>().ok()) else { continue };
        if pid != std::process::id() && !Path::new("/proc").join(pid.to_string()).exists() {
            let _ = fs::remove_dir_all(entry.path());
        }
    }
}

/// Removes the run folders `PID-STAMP` under `base` whose process is gone
/// and that hold no file named `kept`, which a stopped run leaves behind.
pub fn remove_stale_runs(base: &Path, kept: &str) {
    let Ok(entries) = fs::read_dir(base) else { return };
    for entry in entries.flatten() {
        let file = entry.file_name().to_string_lossy().to_string();
        let Some(pid) = file.split_once('-').and_then(|(pid, stamp)| stamp.parse::<u128>().ok().and(pid.parse::<u32>().ok())) else { continue };
        if pid != std::process::id() && !Path::new("/proc").join(pid.to_string()).exists() && !entry.path().join(kept).exists() {
            let _ = fs::remove_dir_all(entry.path());
        }
    }
}

/// The first entry under `folder`, level by level in name order, that a
/// command did not write there. `ours` is given the entry's path below the
/// folder as names and whether it is a folder, and says whether the command
/// writes such an entry. A link is never taken for one of the command's own.
pub fn foreign_entry(folder: &Path, ours: &dyn Fn(&[String], bool) -> bool) -> io::Result<Option<PathBuf>> {
    fn walk(folder: &Path, above: &mut Vec<String>, ours: &dyn Fn(&[String], bool) -> bool) -> io::Result<Option<PathBuf>> {
        let mut entries = Vec::new();
        for entry in fs::read_dir(folder)? {
            let entry = entry?;
            entries.push((entry.file_name().to_string_lossy().to_string(), entry.file_type()?));
        }
        entries.sort_by(|a, b| a.0.cmp(&b.0));
        for (name, kind) in entries {
            let path = folder.join(&name);
            above.push(name);
            let taken = !kind.is_symlink() && (kind.is_dir() || kind.is_file()) && ours(above, kind.is_dir());
            if !taken {
                return Ok(Some(path));
            }
            if kind.is_dir() {
                if let Some(found) = walk(&path, above, ours)? {
                    return Ok(Some(found));
                }
            }
            above.pop();
        }
        Ok(None)
    }
    walk(folder, &mut Vec::new(), ours)
}

/// Refuses to replace a folder that holds an entry which `command` did not
/// write there, and names the first one.
pub fn holds_only_own(folder: &Path, command: &str, ours: &dyn Fn(&[String], bool) -> bool) -> Result<(), String> {
    match foreign_entry(folder, ours).map_err(|e| format!("{}: {}", folder.display(), e))? {
        None => Ok(()),
        Some(entry) => Err(format!(
            "{} holds {}, which {} did not write, so the folder is not replaced; move it or give another -o",
            folder.display(),
            entry.display(),
            command
        )),
    }
}

/// Puts the staged folder in place of `folder`, so that a reader never finds
/// a half-written output. An old folder is moved aside first and put back
/// when the staged one cannot take its place.
pub fn replace_folder(staged: &Path, folder: &Path) -> io::Result<()> {
    if !folder.exists() {
        return fs::rename(staged, folder);
    }
    let name = folder.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    let old = folder.with_file_name(format!(".{}.old.{}", name, std::process::id()));
    fs::rename(folder, &old)?;
    if let Err(error) = fs::rename(staged, folder) {
        fs::rename(&old, folder)?;
        return Err(error);
    }
    fs::remove_dir_all(&old)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// An empty folder of the system's temporary space for one test.
    fn scratch(name: &str) -> std::path::PathBuf {
        let root = std::env::temp_dir().join(format!("odrin-{}-{}", name, std::process::id()));
        let _ = fs::remove_dir_all(&root);
        fs::create_dir_all(&root).unwrap();
        root
    }

    #[test]
    fn a_stage_left_by_a_stopped_process_is_removed() {
        println!("stages of a process that is gone and of this one, beside an output folder");
        let root = scratch("stale");
        let gone = root.join(".out.partial.999999999");
        let own = root.join(format!(".out.partial.{}", std::process::id()));
        let other = root.join(".other.partial.999999999");
        for folder in [&gone, &own, &other] {
            fs::create_dir_all(folder).unwrap();
        }
        remove_stale_stages(&root.join("out"));
        assert!(!gone.exists() && own.exists() && other.exists());
        fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn a_run_folder_of_a_process_that_is_gone_is_removed() {
        println!("run folders of a process that is gone, kept by a failed run, of this one, and a folder of another name");
        let root = scratch("runs");
        let gone = root.join("999999999-1766312345000000000");
        let failed = root.join("999999999-1766312345000000001");
        let own = root.join(format!("{}-1766312345000000000", std::process::id()));
        let other = root.join("notes-1");
        for folder in [&gone, &failed, &own, &other] {
            fs::create_dir_all(folder.join("w1")).unwrap();
        }
        fs::write(failed.join("kept"), "").unwrap();
        remove_stale_runs(&root, "kept");
        assert!(!gone.exists() && failed.exists() && own.exists() && other.exists());
        remove_stale_runs(&root.join("missing"), "kept");
        fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn an_output_over_an_input_is_refused() {
        println!("an output that is the input by another path, and one beside it");
        let root = scratch("over");
        fs::create_dir_all(root.join("sub")).unwrap();
        fs::write(root.join("net.spef"), "text").unwrap();
        let error = not_an_input(&root.join("sub/../net.spef"), &[Path::new("/nonexistent"), &root.join("net.spef")]).unwrap_err();
        assert!(error.contains("which the output would replace"), "{error}");
        assert!(not_an_input(&root.join("net.red"), &[&root.join("net.spef")]).is_ok());
        fs::remove_dir_all(&root).unwrap();
    }

    /// A command that writes `table.csv` and, in `runs/NAME/`, `run.tcl`.
    fn ours(path: &[String], is_folder: bool) -> bool {
        match path {
            [name] => (name == "table.csv" && !is_folder) || (name == "runs" && is_folder),
            [_, _] => is_folder,
            [_, _, name] => name == "run.tcl" && !is_folder,
            _ => false,
        }
    }

    #[test]
    fn a_foreign_entry_is_found_at_every_level_and_by_kind() {
        println!("entries of a replaced folder: the command's own, a stranger's file two levels down, a folder where a file goes, a link");
        let root = scratch("foreign");
        fs::create_dir_all(root.join("runs/a")).unwrap();
        fs::write(root.join("table.csv"), "").unwrap();
        fs::write(root.join("runs/a/run.tcl"), "").unwrap();
        assert_eq!(foreign_entry(&root, &ours).unwrap(), None);

        // a stranger's file below a folder of the command's
        fs::write(root.join("runs/a/notes.txt"), "").unwrap();
        assert_eq!(foreign_entry(&root, &ours).unwrap(), Some(root.join("runs/a/notes.txt")));
        fs::remove_file(root.join("runs/a/notes.txt")).unwrap();

        // a folder and a link under the names of files
        fs::create_dir_all(root.join("runs/b/run.tcl")).unwrap();
        assert_eq!(foreign_entry(&root, &ours).unwrap(), Some(root.join("runs/b/run.tcl")));
        fs::remove_dir_all(root.join("runs/b")).unwrap();
        fs::remove_file(root.join("runs/a/run.tcl")).unwrap();
        std::os::unix::fs::symlink(root.join("table.csv"), root.join("runs/a/run.tcl")).unwrap();
        assert_eq!(foreign_entry(&root, &ours).unwrap(), Some(root.join("runs/a/run.tcl")));
        fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn the_first_foreign_entry_is_the_first_by_name_whichever_was_made_first() {
        println!("two strangers' files, made in both orders");
        for order in [["b.txt", "a.txt"], ["a.txt", "b.txt"]] {
            let root = scratch("first");
            for name in order {
                fs::write(root.join(name), "").unwrap();
            }
            assert_eq!(foreign_entry(&root, &ours).unwrap(), Some(root.join("a.txt")));
            fs::remove_dir_all(&root).unwrap();
        }
        assert!(foreign_entry(&std::env::temp_dir().join("odrin-no-such-folder"), &ours).is_err());
    }

    #[test]
    fn a_failed_write_leaves_no_temporary_file() {
        println!("a write onto a folder fails and leaves nothing beside it");
        let root = scratch("atomic");
        fs::create_dir_all(root.join("model.red")).unwrap();
        assert!(write_atomic(&root.join("model.red"), "text").is_err());
        let names: Vec<_> = fs::read_dir(&root).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert_eq!(names, vec![std::ffi::OsString::from("model.red")]);
        fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn a_staged_folder_takes_the_place_of_the_old_one() {
        println!("staged folder into a new place, then over an old folder");
        let root = scratch("replace");
        let (staged, folder) = (root.join(".out.partial"), root.join("out"));
        for text in ["first", "second"] {
            fs::create_dir_all(&staged).unwrap();
            fs::write(staged.join("compare.csv"), text).unwrap();
            replace_folder(&staged, &folder).unwrap();
            assert_eq!(fs::read_to_string(folder.join("compare.csv")).unwrap(), text);
            assert!(!staged.exists());
        }
        let names: Vec<_> = fs::read_dir(&root).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert_eq!(names, vec![std::ffi::OsString::from("out")]);

        // a missing staged folder fails and leaves the old one in place
        assert!(replace_folder(&staged, &folder).is_err());
        assert_eq!(fs::read_to_string(folder.join("compare.csv")).unwrap(), "second");
        fs::remove_dir_all(&root).unwrap();
    }
}
