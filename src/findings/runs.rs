// Report runs

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

use rayon::prelude::*;

use crate::files::{replace_folder, write_atomic};
use crate::findings::compare::{self, Row, net_folder};
use crate::findings::histogram;
use crate::findings::report::{self, Findings, LimitRule, ModelRow, NetSummary, PairSummary, SlewPoint};
use crate::findings::results;
use crate::kit::pairs::Pair;
use crate::kit::{self, Corner, Library};
use crate::kit_tables::{self, Source};
use crate::model::red::{self, OrderRequest, RedFile};
use crate::net::{Net, spef};
use crate::reduce::moments;
use crate::sim::ngspice::RunFolder;

/// The fit slew of every model of the report, as `odrin compare` makes them.
pub const FIT_SLEW: f64 = 20e-12;

/// A net of the report, with the receiving cell of each load pin where the
/// SPEF names one.
#[derive(Debug, Clone)]
pub struct NetInput {
    pub net: Net,
    pub file: PathBuf,
    pub receivers: Vec<Option<String>>,
    pub delimiter: char,
}

impl NetInput {
    /// The receiving cell and pin of a load pin, by its name.
    pub fn receiver<'a>(&'a self, load: &'a str) -> Result<(Option<&'a str>, &'a str), String> {
        let index =
            self.net.loads().iter().position(|p| p.name == load).ok_or_else(|| format!("{} is not a load pin of net {}", load, self.net.name))?;
        let pin = load.rsplit(self.delimiter).next().unwrap_or(load);
        Ok((self.receivers[index].as_deref(), pin))
    }
}

/// One net of a SPEF file that holds exactly one.
pub fn read_net_file(path: &Path) -> Result<NetInput, String> {
    let file = spef::read(path).map_err(|e| e.to_string())?;
    let entry = match &file.nets[..] {
        [one] => one,
        [] => return Err(format!("{}: the file holds no net", path.display())),
        many => {
            return Err(format!(
                "{}: the file holds {} nets, and odrin report takes one net a file (odrin compare --net-name takes one net of a larger file)",
                path.display(),
                many.len()
            ));
        }
    };
    let net = entry.to_net(None).map_err(|e| {
        let message = e.to_string();
        if message.contains("--ports") {
            format!("{}: {} (odrin report takes the driver from the *CONN entries; odrin compare takes --ports for one net)", path.display(), message)
        } else {
            format!("{}: {}", path.display(), message)
        }
    })?;
    crate::reduce::mna::check_net(&net).map_err(|e| format!("{}: {}", path.display(), e))?;
    let receivers =
        net.loads().iter().map(|load| entry.connections.iter().find(|c| c.name == load.name).and_then(|c| c.attributes.cell.clone())).collect();
    Ok(NetInput { net, file: path.to_path_buf(), receivers, delimiter: file.delimiter })
}

/// The nets of the folders and files given: every `.spef` file of a folder,
/// in name order, and each file as it is. A folder with no SPEF, a file that
/// does not read and two nets that would share a folder name all fail.
pub fn read_nets(paths: &[PathBuf]) -> Result<Vec<NetInput>, String> {
    let mut files = Vec::new();
    for path in paths {
        if path.is_dir() {
            let mut found: Vec<PathBuf> = std::fs::read_dir(path)
                .map_err(|e| format!("{}: {}", path.display(), e))?
                .filter_map(|entry| entry.ok().map(|e| e.path()))
                .filter(|p| p.is_file() && p.extension().and_then(|e| e.to_str()) == Some("spef"))
                .collect();
            if found.is_empty() {
                return Err(format!("{}: the folder holds no .spef file", path.display()));
            }
            found.sort();
            files.extend(found);
        } else if path.is_file() {
            files.push(path.clone());
        } else {
            return Err(format!("{}: no such folder or file", path.display()));
        }
    }
    let mut nets: Vec<NetInput> = Vec::new();
    for file in files {
        let input = read_net_file(&file)?;
        if let Some(other) = nets.iter().find(|n| net_folder(&n.net.name) == net_folder(&input.net.name)) {
            return Err(format!("{} and {} both hold a net named {}", other.file.display(), file.display(), input.net.name));
        }
        nets.push(input);
    }
    Ok(nets)
}

/// What a report is run on.
pub struct Plan {
    pub pairs: Vec<Pair>,
    pub nets: Vec<NetInput>,
    pub corners: Vec<Corner>,
    /// Index positions of the kit tables, from 1, or None for all.
    pub kit_positions: Option<Vec<usize>>,
    pub cache: bool,
    pub rule: LimitRule,
    pub command: String,
}

enum Job<'a> {
    Kit(&'a Corner),
    Playback { pair: &'a Pair, net: usize, corner: &'a Corner },
}

enum Done {
    Kit(String, Result<(), String>),
    Playback { pair: String, net: usize, corner: String, rows: Result<Vec<Row>, String> },
}

/// Whether an existing results folder may be replaced: it must hold nothing
/// but the files that a report writes there.
pub fn replaceable(folder: &Path) -> Result<(), String> {
    let ours = |path: &[String], is_folder: bool| match path {
        [name] => {
            !is_folder
                && ((name.starts_with("compare_") && name.ends_with(".csv"))
                    || (name.starts_with("kit_tables.") && name.ends_with(".csv"))
                    || (name.starts_with("model_error_") && name.ends_with(".svg")))
        }
        _ => false,
    };
    crate::files::holds_only_own(folder, "odrin report", &ours)
}

/// The results folder of a findings file: `out/findings.md` keeps its
/// results in `out/findings`. The file must end in `.md`.
pub fn results_folder(output: &Path) -> Result<PathBuf, String> {
    if output.as_os_str().to_string_lossy().ends_with('/') || output.is_dir() {
        return Err(format!(
            "-o {}: that is a folder; give the findings file, such as {}/findings.md",
            output.display(),
            output.display().to_string().trim_end_matches('/')
        ));
    }
    let name = output.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    if !name.ends_with(".md") {
        return Err(format!("-o {}: the findings file is Markdown, so its name ends in .md", output.display()));
    }
    if output.extension().is_none() {
        return Err(format!("-o {}: give the findings file a name before .md, such as findings.md", output.display()));
    }
    Ok(output.with_extension(""))
}

/// Refuses a findings file that is one of the report's inputs or a file in a
/// folder of nets, and a results folder that holds an input, because the
/// report would replace them.
pub fn keeps_inputs(output: &Path, cells: &Path, nets: &[PathBuf]) -> Result<(), String> {
    let mut inputs = vec![cells.to_path_buf()];
    inputs.extend(nets.iter().cloned());
    let named: Vec<&Path> = inputs.iter().map(PathBuf::as_path).collect();
    crate::files::not_an_input(output, &named)?;

    // any file in a folder of nets, which may be the user's own
    if let Ok(target) = output.canonicalize() {
        for folder in nets.iter().filter(|path| path.is_dir()) {
            let entries = std::fs::read_dir(folder).map_err(|e| format!("{}: {}", folder.display(), e))?;
            for path in entries.filter_map(|entry| entry.ok().map(|e| e.path())) {
                if path.canonicalize().is_ok_and(|source| source == target) {
                    return Err(format!(
                        "-o {}: that is a file of the net folder {}, which the findings would replace; give a file outside it",
                        output.display(),
                        folder.display()
                    ));
                }
            }
        }
    }
    let folder = results_folder(output)?;
    if let Ok(place) = folder.canonicalize() {
        for input in &inputs {
            if input.canonicalize().is_ok_and(|source| source.starts_with(&place)) {
                return Err(format!(
                    "-o {}: its results folder {} holds the input {}, which the results would replace; give another file",
                    output.display(),
                    folder.display(),
                    input.display()
                ));
            }
        }
    }
    Ok(())
}

/// Checks the output places before any run, so that a run that cannot write
/// its findings does not start.
pub fn check_output(output: &Path) -> Result<PathBuf, String> {
    let folder = results_folder(output)?;
    if folder.is_dir() {
        replaceable(&folder)?;
    } else if folder.exists() {
        return Err(format!("-o {}: the results folder {} is a file", output.display(), folder.display()));
    }
    Ok(folder)
}

/// Runs the report and writes findings.md with its results folder beside it.
/// The results are staged under a hidden name and put in place whole, then
/// findings.md is written, so a failed run leaves no new file behind.
pub fn write(plan: &Plan, output: &Path, progress: &(dyn Fn(&str) + Sync)) -> Result<Findings, String> {
    let folder = check_output(output)?;
    let name = folder.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    crate::files::remove_stale_stages(&folder);
    let staged = folder.with_file_name(format!(".{}.partial.{}", name, std::process::id()));
    std::fs::create_dir_all(&staged).map_err(|e| format!("-o {}: cannot write there: {}", output.display(), e))?;
    let result = run(plan, &staged, &name, progress).and_then(|findings| {
        replace_folder(&staged, &folder).map_err(|e| format!("{}: {}", folder.display(), e))?;
        write_atomic(output, &report::render(&findings)).map_err(|e| format!("{}: {}", output.display(), e))?;
        Ok(findings)
    });
    if result.is_err() {
        let _ = std::fs::remove_dir_all(&staged);
    }
    result
}

/// The ngspice sessions of a plan: the kit tables at each corner, and each
/// pair on each net at each corner.
pub fn sessions(plan: &Plan) -> usize {
    plan.corners.len() * (1 + plan.pairs.len() * plan.nets.len())
}

/// A count with its noun, plural where it is not one.
pub fn count(number: usize, noun: &str) -> String {
    if number == 1 { format!("1 {}", noun) } else { format!("{} {}s", number, noun) }
}

fn describe(plan: &Plan, job: &Job) -> String {
    match job {
        Job::Kit(corner) => format!("kit tables at {}", corner.name),
        Job::Playback { pair, net, corner } => format!("{} on {} at {}", pair.name(), plan.nets[*net].net.name, corner.name),
    }
}

fn seconds(started: Instant) -> String {
    format!("{:.0} s", started.elapsed().as_secs_f64())
}

/// Runs what the cache lacks, writes the results into `results` (compare
/// tables, kit tables and histograms) and reads them back into findings.
pub fn run(plan: &Plan, results: &Path, pictures: &str, progress: &(dyn Fn(&str) + Sync)) -> Result<Findings, String> {
    let mut not_run: Vec<(String, String)> = Vec::new();

    // models
    let mut models: Vec<Option<RedFile>> = Vec::new();
    let mut nets = Vec::new();
    for input in &plan.nets {
        let net = &input.net;
        let mut summary = NetSummary {
            name: net.name.clone(),
            file: input.file.display().to_string(),
            loads: net.loads().len(),
            ohms: net.total_resistance(),
            farads: net.total_capacitance(),
            model: String::new(),
            left_out: None,
        };
        progress(&format!("net {}: reducing ({} nodes, {} load pins)", net.name, net.nodes.len(), net.loads().len()));
        match red::build(net, &summary.file, OrderRequest::Auto, 0.0, FIT_SLEW) {
            Ok(model) => {
                summary.model =
                    if model.full_order { format!("full order ({} states)", model.order) } else { format!("q = {}, order {}", model.q, model.order) };
                progress(&format!("net {}: {}", net.name, summary.model));
                models.push(Some(model));
            }
            Err(error) => {
                summary.model = "not reduced".into();
                summary.left_out = Some("yes: not reduced".into());
                let reason = crate::net::network::after_net(&net.name, &error.0);
                progress(&format!("net {}: not reduced: {}", net.name, reason));
                not_run.push((format!("`{}`", net.name), format!("the reduction refused it ({}), so it was not simulated", reason)));
                models.push(None);
            }
        }
        nets.push(summary);
    }

    // jobs, the kit tables first because they take longest
    let mut jobs: Vec<Job> = plan.corners.iter().map(Job::Kit).collect();
    let mut corners: Vec<&Corner> = plan.corners.iter().collect();
    corners.sort_by_key(|c| c.process != "ss");
    for corner in corners {
        for pair in &plan.pairs {
            for (net, model) in models.iter().enumerate() {
                if model.is_some() {
                    jobs.push(Job::Playback { pair, net, corner });
                }
            }
        }
    }
    let scratch = RunFolder::new().map_err(|e| e.to_string())?;
    let sta_folder = scratch.root.join("sta");
    let total = jobs.len();
    let finished = AtomicUsize::new(0);
    progress(&format!(
        "{}: kit tables at {}, and playback of {} on {} at {}",
        count(total, "ngspice session"),
        count(plan.corners.len(), "corner"),
        count(plan.pairs.len(), "pair"),
        count(models.iter().filter(|m| m.is_some()).count(), "net"),
        count(plan.corners.len(), "corner")
    ));
    let cache = plan.cache.then(|| PathBuf::from("build/cache"));
    // one job a task, so that no session waits behind a long one on the same worker
    let done: Vec<Done> = jobs
        .par_iter()
        .with_max_len(1)
        .map(|job| {
            let started = Instant::now();
            progress(&format!("started: {}", describe(plan, job)));
            let (done, line) = match job {
                Job::Kit(corner) => {
                    let outcome =
                        kit_tables::run(&plan.pairs, &Source::Kit((*corner).clone()), plan.kit_positions.as_deref(), results, cache.clone());
                    let line = match &outcome {
                        Ok(o) if o.cached => format!("kit tables at {}: from build/cache", corner.name),
                        Ok(_) => format!("kit tables at {}: done in {}", corner.name, seconds(started)),
                        Err(e) => format!("kit tables at {}: failed: {}", corner.name, e),
                    };
                    (Done::Kit(corner.name.clone(), outcome.map(|_| ())), line)
                }
                Job::Playback { pair, net, corner } => {
                    let input = &plan.nets[*net];
                    let model = models[*net].as_ref().expect("only reduced nets are run");
                    let place = sta_folder.join(pair.name()).join(net_folder(&input.net.name));
                    let result = compare::corner_rows(pair, model, &input.net, corner, plan.cache, &place);
                    let what = format!("{} on {} at {}", pair.name(), input.net.name, corner.name);
                    let line = match &result {
                        Ok((_, checked)) if checked.cached => format!("{}: ngspice from build/cache, sta done", what),
                        Ok((_, checked)) if checked.repaired => {
                            format!("{}: a cache entry could not be read, so ngspice ran again; done in {}", what, seconds(started))
                        }
                        Ok(_) => format!("{}: ngspice and sta done in {}", what, seconds(started)),
                        Err(e) => format!("{}: failed: {}", what, e),
                    };
                    (
                        Done::Playback { pair: pair.name().to_string(), net: *net, corner: corner.name.clone(), rows: result.map(|(rows, _)| rows) },
                        line,
                    )
                }
            };
            let count = finished.fetch_add(1, Ordering::SeqCst) + 1;
            progress(&format!("[{}/{}] {}", count, total, line));
            done
        })
        .collect();
    let _ = std::fs::remove_dir_all(&scratch.root);

    // write the tables of each pair, nets then corners, and note what failed
    let mut kit_corners = Vec::new();
    let mut by_pair: HashMap<String, Vec<(usize, usize, Vec<Row>)>> = HashMap::new();
    for item in done {
        match item {
            Done::Kit(corner, Ok(())) => kit_corners.push(corner),
            Done::Kit(corner, Err(e)) => not_run.push((format!("kit tables at {}", corner), e)),
            Done::Playback { pair, net, corner, rows } => match rows {
                Ok(rows) => {
                    let order = plan.corners.iter().position(|c| c.name == corner).unwrap_or(0);
                    by_pair.entry(pair).or_default().push((net, order, rows));
                }
                Err(e) => not_run.push((format!("{} on `{}` at {}", pair, plan.nets[net].net.name, corner), e)),
            },
        }
    }
    let mut rows: Vec<Row> = Vec::new();
    for pair in &plan.pairs {
        let Some(mut parts) = by_pair.remove(pair.name()) else { continue };
        parts.sort_by_key(|(net, corner, _)| (*net, *corner));
        let own: Vec<Row> = parts.into_iter().flat_map(|(_, _, rows)| rows).collect();
        let path = results.join(format!("compare_{}.csv", pair.name()));
        write_atomic(&path, &compare::csv(&own)).map_err(|e| format!("{}: {}", path.display(), e))?;
        rows.extend(results::read_compare(&path)?);
    }
    let mut entries = Vec::new();
    for corner in &plan.corners {
        if kit_corners.contains(&corner.name) {
            let path = results.join(format!("kit_tables.{}.csv", corner.name));
            entries.push((corner.name.clone(), results::read_kit(&path)?));
        }
    }
    let mut findings = build(plan, &rows, &entries, nets, not_run)?;
    findings.pictures = pictures.to_string();

    // one histogram picture a pair
    for row in &findings.model {
        let title = format!("{}: error ratio of the reduced models", row.pair);
        let path = results.join(report::picture_name(&row.pair));
        write_atomic(&path, &histogram::svg(&title, &row.counts)?).map_err(|e| format!("{}: {}", path.display(), e))?;
    }
    Ok(findings)
}

/// The findings of rows read back from the results, with the net summaries
/// and what was not run.
pub fn build(
    plan: &Plan,
    rows: &[Row],
    entries: &[(String, Vec<kit_tables::Entry>)],
    nets: Vec<NetSummary>,
    not_run: Vec<(String, String)>,
) -> Result<Findings, String> {
    let misses = report::misses(rows);
    let kept: Vec<Row> = rows.iter().filter(|r| !misses.iter().any(|m| m.net == r.net)).cloned().collect();
    let corner = |name: &str| plan.corners.iter().find(|c| c.name == name).ok_or_else(|| format!("corner {} is not one of the report's", name));
    let input = |name: &str| plan.nets.iter().find(|n| n.net.name == name).ok_or_else(|| format!("net {} is not one of the report's", name));

    // slew limits
    let mut derates: HashMap<(Library, String), f64> = HashMap::new();
    for c in &plan.corners {
        for library in Library::ALL {
            let header = kit::read_header(c.liberty(library)).map_err(|e| e.to_string())?;
            derates.insert((library, c.name.clone()), header.slew_derate_from_library);
        }
    }
    let points: Vec<SlewPoint> = kept.iter().map(SlewPoint::of).collect();
    let slew = report::slew_rows(
        &points,
        &plan.pairs,
        |point| {
            let (receiver, pin) = input(&point.net)?.receiver(&point.load)?;
            report::limit_for(&plan.rule, &point.twin, corner(&point.corner)?, receiver, pin)
        },
        |point| {
            let library = Library::of_cell(&point.twin).map_err(|e| e.to_string())?;
            derates.get(&(library, point.corner.clone())).copied().ok_or_else(|| format!("no derate of {} at {}", library, point.corner))
        },
    )?;

    // Elmore with each point's load at every load pin
    let mut elmore: HashMap<(String, u64), Vec<f64>> = HashMap::new();
    for row in &kept {
        let key = (row.net.clone(), row.cload.to_bits());
        if !elmore.contains_key(&key) {
            let delays = moments::elmore(&input(&row.net)?.net, row.cload).map_err(|e| e.to_string())?;
            elmore.insert(key, delays);
        }
    }
    let elmore = report::elmore_rows(&kept, |row| {
        let net = &input(&row.net)?.net;
        let index =
            net.loads().iter().position(|p| p.name == row.load).ok_or_else(|| format!("{} is not a load pin of net {}", row.load, row.net))?;
        Ok(elmore[&(row.net.clone(), row.cload.to_bits())][index])
    })?;

    // kit tables, sta and model error
    let mut kit = Vec::new();
    for (corner, found) in entries {
        kit.extend(report::kit_rows(corner, found));
    }
    let mut sta = Vec::new();
    let mut model = Vec::new();
    let mut pairs = Vec::new();
    for pair in &plan.pairs {
        let first = plan.corners.first().ok_or("no corner to run")?;
        pairs.push(PairSummary { pair: pair.clone(), arc: report::arc_text(pair, first)? });
        let own: Vec<Row> = kept.iter().filter(|r| r.twin == pair.hd || r.twin == pair.hdll).cloned().collect();
        if !own.is_empty() {
            sta.extend(report::sta_rows(pair, &own)?);
        }
        let all: Vec<Row> = rows.iter().filter(|r| r.twin == pair.hd || r.twin == pair.hdll).cloned().collect();
        let ratios = report::ratios(&all);
        if let Some(worst) = report::largest_ratio(&ratios) {
            let values: Vec<f64> = ratios.iter().map(|r| r.ratio).collect();
            model.push(ModelRow { pair: pair.name().to_string(), counts: histogram::bins(&values)?, worst: worst.clone() });
        }
    }
    let kit_points = match &plan.kit_positions {
        None => "every index point of both axes".to_string(),
        Some(list) => {
            let text: Vec<String> = list.iter().map(|p| p.to_string()).collect();
            format!("index positions {} of each axis", text.join(", "))
        }
    };
    Ok(Findings {
        command: plan.command.clone(),
        nets,
        pairs,
        corners: plan.corners.clone(),
        rule: plan.rule.clone(),
        slew,
        elmore,
        kit_points,
        kit_counted: kit.len(),
        kit,
        sta,
        model,
        misses,
        not_run,
        pictures: String::new(),
    })
}
