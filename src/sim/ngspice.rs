// ngspice runs, run folders and the result cache

use std::fmt;
use std::fs;
use std::io;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::{Once, OnceLock};
use std::time::{SystemTime, UNIX_EPOCH};

use sha2::{Digest, Sha256};

use super::measure::figure_line;
use crate::files::write_atomic;

#[derive(Debug)]
pub struct SimError(pub String);

impl fmt::Display for SimError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for SimError {}

impl From<io::Error> for SimError {
    fn from(error: io::Error) -> Self {
        SimError(error.to_string())
    }
}

/// Start-up lines for every run: one thread, and the same compatibility mode
/// that the sign-off runs use, because hsa mode changes how the hdll CDL
/// instance parameters are read.
pub const SPICEINIT: &str = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n";

/// What is put ahead of a deck's body: models, seed, temperature and the
/// supply parameter, then the cells' subcircuits (written to cells.spice).
#[derive(Debug, Clone)]
pub struct Header {
    pub preamble: String,
    pub cells: String,
}

impl Header {
    /// The header of odrin's own runs: one section of the kit's model library.
    pub fn kit(model_library: &Path, section: &str, temperature: f64, vdd: f64, cells: String) -> Header {
        Header {
            preamble: format!(
                ".lib {} {}\n.option seed=1\n.temp {}\n.param vdd={}\n",
                model_library.display(),
                section,
                temperature,
                vdd
            ),
            cells,
        }
    }

    /// The header of a run inside a sign-off bench, which supplies both files.
    pub fn signoff(header: &Path, cells: String) -> Header {
        Header { preamble: format!(".include {}\n", header.display()), cells }
    }

    pub fn text(&self) -> String {
        format!("{}.include cells.spice\n", self.preamble)
    }
}

/// The folder of one odrin run, with one subfolder for each rayon worker.
/// It lies under $SIGNOFF_DIR inside a sign-off bench, else under build/runs.
/// A run that succeeds removes its folder. One that fails keeps it, marked
/// with the file `kept`, so that its message names a folder that stays. A
/// folder without the mark whose process is gone was left by a stopped run,
/// and the first run of a later process removes it.
#[derive(Debug)]
pub struct RunFolder {
    pub root: PathBuf,
}

/// The mark of a run folder that a failed run keeps.
pub const KEPT: &str = "kept";

impl RunFolder {
    pub fn new() -> io::Result<RunFolder> {
        static SWEPT: Once = Once::new();
        let base = match std::env::var_os("SIGNOFF_DIR") {
            Some(dir) => PathBuf::from(dir).join("odrin-runs"),
            None => PathBuf::from("build/runs"),
        };
        SWEPT.call_once(|| crate::files::remove_stale_runs(&base, KEPT));
        let stamp = SystemTime::now().duration_since(UNIX_EPOCH).map(|d| d.as_nanos()).unwrap_or(0);
        let root = base.join(format!("{}-{}", std::process::id(), stamp));
        fs::create_dir_all(&root).map_err(|e| named(&root, e))?;
        Ok(RunFolder { root })
    }

    pub fn worker(&self) -> io::Result<PathBuf> {
        let index = rayon::current_thread_index().map(|i| i + 1).unwrap_or(0);
        let folder = self.root.join(format!("w{}", index));
        fs::create_dir_all(&folder).map_err(|e| named(&folder, e))?;
        Ok(folder)
    }
}

/// An error of a run folder that names it, because the bare error of the
/// system does not.
fn named(folder: &Path, error: io::Error) -> io::Error {
    io::Error::new(error.kind(), format!("cannot make the run folder {}: {}", folder.display(), error))
}

impl Drop for RunFolder {
    fn drop(&mut self) {
        if self.root.is_dir() {
            let _ = fs::write(self.root.join(KEPT), "kept by a run that failed; remove it by hand\n");
        }
    }
}

pub fn ngspice_version() -> Result<String, SimError> {
    static VERSION: OnceLock<Result<String, String>> = OnceLock::new();
    VERSION
        .get_or_init(|| {
            let output = Command::new("ngspice")
                .arg("--version")
                .stdin(Stdio::null())
                .output()
                .map_err(|e| format!("cannot run ngspice: {}", e))?;
            let text = String::from_utf8_lossy(&output.stdout).to_string();
            if !output.status.success() || !text.contains("ngspice") {
                return Err(format!("ngspice --version gave no version: {}", text.trim()));
            }
            Ok(text)
        })
        .clone()
        .map_err(SimError)
}

/// Lines of an ngspice log that make its results worthless.
pub fn log_errors(log: &str) -> Vec<String> {
    log.lines()
        .filter(|line| {
            let l = line.trim_start();
            let lower = l.to_ascii_lowercase();
            (lower.starts_with("error") && !lower.contains("error: measure"))
                || lower.starts_with("fatal")
                || l.contains("Timestep too small")
                || lower.contains("singular matrix")
                || lower.contains("simulation(s) aborted")
                || lower.contains("no such command")
                || lower.contains("unable to open input file")
        })
        .filter(|line| !line.contains("no such variable") && !line.contains("RHS \"\" invalid"))
        .map(|line| line.trim().to_string())
        .collect()
}

/// What `rusage trantime` prints ahead of the seconds of the last transient.
pub const TRANSIENT_TIME: &str = "Transient analysis time";

/// ngspice's transient analysis time, summed over the `runs` transients of a
/// log. A line that is missing, extra or has no number fails the log, so
/// that a lost figure can never be read as a fast run.
pub fn transient_seconds(log: &str, runs: usize) -> Result<f64, SimError> {
    let mut seconds = Vec::new();
    for line in log.lines().map(str::trim).filter(|line| line.starts_with(TRANSIENT_TIME)) {
        let value = line[TRANSIENT_TIME.len()..].trim_start().strip_prefix('=').map(str::trim).and_then(|v| v.parse::<f64>().ok());
        match value {
            Some(v) if v.is_finite() && v >= 0.0 => seconds.push(v),
            _ => return Err(SimError(format!("the log's line '{}' gives no transient time", line))),
        }
    }
    if seconds.len() != runs {
        return Err(SimError(format!("the log has {} '{}' lines for {} transients", seconds.len(), TRANSIENT_TIME, runs)));
    }
    Ok(seconds.iter().sum())
}

#[derive(Debug, Clone)]
pub struct Outcome {
    /// The `name = value` lines of the log.
    pub log: String,
    /// The whole log of a fresh run, none for a cached result.
    pub session_log: Option<String>,
    pub cached: bool,
    /// A cache entry could not be read, was deleted and the run repeated.
    pub repaired: bool,
}

#[derive(Debug, Clone)]
pub struct Simulator {
    pub header: Header,
    pub cache: Option<PathBuf>,
}

fn value_lines(log: &str) -> String {
    let mut out = String::new();
    for line in log.lines().filter(|line| figure_line(line).is_some()) {
        out.push_str(line.trim());
        out.push('\n');
    }
    out
}

const CACHE_MAGIC: &str = "odrin-cache 1";

impl Simulator {
    /// The whole deck of a run: title, header, body and `.end`.
    pub fn deck(&self, body: &str) -> String {
        let (title, rest) = body.split_once('\n').unwrap_or((body, ""));
        format!("{}\n{}{}\n.end\n", title, self.header.text(), rest.trim_end())
    }

    pub fn cache_key(&self, body: &str) -> Result<String, SimError> {
        let mut hash = Sha256::new();
        hash.update(self.deck(body).as_bytes());
        hash.update(b"\0cells\0");
        hash.update(self.header.cells.as_bytes());
        hash.update(b"\0spiceinit\0");
        hash.update(SPICEINIT.as_bytes());
        hash.update(b"\0ngspice\0");
        hash.update(ngspice_version()?.as_bytes());
        Ok(hash.finalize().iter().map(|b| format!("{:02x}", b)).collect())
    }

    /// Runs a deck in the worker's folder, or takes its result from the cache.
    pub fn run(&self, folder: &RunFolder, body: &str) -> Result<Outcome, SimError> {
        let key = self.cache_key(body)?;
        let mut repaired = false;
        if let Some(cache) = &self.cache {
            let entry = cache.join(format!("{}.txt", key));
            if let Ok(text) = fs::read_to_string(&entry) {
                match text.strip_prefix(CACHE_MAGIC).and_then(|rest| rest.strip_prefix(&format!(" {}\n", key))) {
                    Some(lines) if !lines.is_empty() => {
                        return Ok(Outcome { log: lines.to_string(), session_log: None, cached: true, repaired: false });
                    }
                    _ => {
                        fs::remove_file(&entry)?;
                        repaired = true;
                    }
                }
            }
        }

        // run in the worker's own folder
        let work = folder.worker()?;
        fs::write(work.join(".spiceinit"), SPICEINIT)?;
        fs::write(work.join("cells.spice"), &self.header.cells)?;
        fs::write(work.join("run.sp"), self.deck(body))?;
        let output = Command::new("ngspice")
            .args(["-b", "run.sp"])
            .current_dir(&work)
            .env("SPICE_USERINIT_DIR", &work)
            .stdin(Stdio::null())
            .output()
            .map_err(|e| SimError(format!("cannot run ngspice: {}", e)))?;
        let mut log = String::from_utf8_lossy(&output.stdout).to_string();
        log.push_str(&String::from_utf8_lossy(&output.stderr));
        fs::write(work.join("run.log"), &log)?;
        let errors = log_errors(&log);
        if !output.status.success() || !errors.is_empty() {
            let shown: Vec<&str> = errors.iter().take(3).map(|s| s.as_str()).collect();
            return Err(SimError(format!(
                "ngspice failed (exit {}): {}; see {}",
                output.status.code().map(|c| c.to_string()).unwrap_or_else(|| "signal".into()),
                if shown.is_empty() { "no error line".to_string() } else { shown.join(" | ") },
                work.join("run.log").display()
            )));
        }

        // keep the printed figures
        let lines = value_lines(&log);
        if let Some(cache) = &self.cache {
            write_atomic(&cache.join(format!("{}.txt", key)), &format!("{} {}\n{}", CACHE_MAGIC, key, lines))?;
        }
        Ok(Outcome { log: lines, session_log: Some(log), cached: false, repaired })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const RUN: &str = "Transient timepoints = 3144\nTransient analysis time = 0.230078\nTransient load time = 0.157476\n";

    #[test]
    fn transient_time_sums_every_run() {
        println!("two transients of a log, summed");
        let log = format!("{}{}", RUN, RUN.replace("0.230078", "2.08362"));
        let seconds = transient_seconds(&log, 2).unwrap();
        assert!((seconds - 2.313698).abs() < 1e-9, "{}", seconds);
    }

    #[test]
    fn a_missing_or_garbled_transient_time_fails() {
        println!("a log short of one line, with one too many, with no number, a word and a negative time");
        let two = format!("{}{}", RUN, RUN);
        assert!(transient_seconds(RUN, 2).unwrap_err().0.contains("1 'Transient analysis time' lines for 2"));
        assert!(transient_seconds(&two, 1).is_err());
        assert!(transient_seconds("", 1).is_err());
        for garbled in ["=", "= fast", "0.23", "= -0.23"] {
            let log = RUN.replace("= 0.230078", garbled);
            let error = transient_seconds(&log, 1).unwrap_err().0;
            assert!(error.contains("gives no transient time"), "{}: {}", garbled, error);
        }
    }
}
