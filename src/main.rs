// odrin command line

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};
use rayon::prelude::*;

use odrin::benches;
use odrin::files::write_atomic;
use odrin::findings::compare::{self as comparing, Row};
use odrin::findings::report::LimitRule;
use odrin::findings::{runs, verify};
use odrin::kit;
use odrin::kit_tables;
use odrin::model::red::{self, OrderRequest, RedFile};
use odrin::net::{Net, generate, magic, spef};
use odrin::pending;
use odrin::playback;
use odrin::say;
use odrin::sim::deck::Figure;
use odrin::sim::{crosstalk, measure};

/// The net that `odrin check` plays back when it is given no model.
const DEFAULT_NET: &str = include_str!("../tests/cases/net_branch3.spef");
const DEFAULT_CELL: &str = "sky130_fd_sc_hd__buf_4";
const DEFAULT_CORNER: &str = "tt_025C_1v80";

#[derive(Parser)]
#[command(name = "odrin", version, about = "PRIMA models of port nets, played back in ngspice against the full net")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Reduce one net of a SPEF file with PRIMA and write the .red model
    Reduce(ReduceArgs),
    /// Play a model back against its full net with one driver cell in ngspice
    Check(CheckArgs),
    /// Write a generated RC net as SPEF
    #[command(subcommand)]
    Gen(GenCommand),
    /// Read and check one net of a SPEF file and print its size and totals
    Info(InfoArgs),
    /// Write one net that Magic drew and extracted as SPEF, from NAME.ext and NAME.res.ext of one run
    Import(ImportArgs),
    /// Write the sign-off bench files, decks and models
    SignoffBenches(BenchArgs),
    /// Error ratios of a playback log, or the worst error of a path log, as `name = value` lines
    Measure(MeasureArgs),
    /// Check the open list against the rules of the sign-off
    PendingCheck(PendingArgs),
    /// Simulate every twin into lumped loads at its own tables' index points and compare
    KitTables(KitTableArgs),
    /// Drive a net from both twins of a pair at every shipped corner, in ngspice and in sta
    Compare(CompareArgs),
    /// Findings for every net of a folder and every pair of a list, at every shipped corner
    Report(ReportArgs),
    /// The crosstalk of every group, pair and corner of a sign-off run's folder, as a Markdown table
    XtTable(XtTableArgs),
}

#[derive(Args)]
struct XtTableArgs {
    /// The folder of a `signoff run`, such as build/signoff/odrin-full
    folder: PathBuf,
}

#[derive(Args)]
struct ReportArgs {
    /// The list of twin pairs
    #[arg(long, required_unless_present = "verify")]
    cells: Option<PathBuf>,
    /// A folder of one-net SPEF files, or a SPEF file; give it again for more
    #[arg(long, required_unless_present = "verify")]
    nets: Vec<PathBuf>,
    /// The findings file, NAME.md; its results go into the folder NAME beside it
    #[arg(short, long, required_unless_present = "verify")]
    output: Option<PathBuf>,
    /// Shipped corners, separated by commas, or all
    #[arg(long, default_value = "all")]
    corner: String,
    /// One slew limit in ps for every load pin, in place of the Liberty's
    #[arg(long)]
    slew_limit: Option<f64>,
    /// Index positions of the kit tables on each axis, from 1, separated by commas, or all
    #[arg(long, default_value = "all")]
    kit_points: String,
    /// ngspice sessions run at once (default: one a core)
    #[arg(long)]
    jobs: Option<usize>,
    /// Run ngspice even when the cache holds the result
    #[arg(long)]
    no_cache: bool,
    /// Simulate again, with the cache bypassed, the slew row of this findings file whose twins differ most, and compare
    #[arg(long, conflicts_with_all = ["cells", "nets", "output", "corner", "slew_limit", "kit_points", "no_cache"])]
    verify: Option<PathBuf>,
}

#[derive(Args)]
struct CompareArgs {
    /// The twins, written HD_CELL:HDLL_CELL
    #[arg(long)]
    pair: String,
    /// The SPEF file of the net; give it again for more nets
    #[arg(long, required = true)]
    net: Vec<PathBuf>,
    /// Net of the SPEF file (needed when the file holds several)
    #[arg(long)]
    net_name: Option<String>,
    /// SPEF nodes of the ports, the driver first (one net only)
    #[arg(long, value_delimiter = ',', value_parser = port_name)]
    ports: Option<Vec<String>>,
    /// Shipped corners, separated by commas, or all
    #[arg(long, default_value = "all")]
    corner: String,
    /// Number of Krylov blocks of the reduced model, 2 to 8, or auto
    #[arg(long, default_value = "auto")]
    q: String,
    /// Run ngspice even when the cache holds the result
    #[arg(long)]
    no_cache: bool,
    /// Write the files for sta and run sta, without ngspice
    #[arg(long)]
    sta_only: bool,
    /// Output folder (default: compare_NET_PAIR, or compare_PAIR for several nets)
    #[arg(short, long)]
    output: Option<PathBuf>,
}

#[derive(Args)]
struct KitTableArgs {
    /// The list of twin pairs
    #[arg(long, default_value = "tests/cases/cells.txt")]
    cells: PathBuf,
    /// Index positions of each axis, from 1, separated by commas, or all
    #[arg(long, default_value = "1,3,5,7")]
    points: String,
    /// Shipped corner, or all
    #[arg(long, default_value = DEFAULT_CORNER)]
    corner: String,
    /// Inside a sign-off bench: cells, models and corner from $SIGNOFF_NETLIST, $SIGNOFF_HEADER and $SIGNOFF_CORNER
    #[arg(long)]
    signoff: bool,
}

#[derive(Args)]
struct NetChoice {
    /// Net of the SPEF file (needed when the file holds several)
    #[arg(long)]
    net: Option<String>,
    /// SPEF nodes of the ports, the driver first
    #[arg(long, value_delimiter = ',', value_parser = port_name)]
    ports: Option<Vec<String>>,
}

#[derive(Args)]
struct ReduceArgs {
    spef: PathBuf,
    /// Net of the SPEF file (needed when the file holds several); give it again to reduce a group of nets together
    #[arg(long)]
    net: Vec<String>,
    /// SPEF nodes of the ports, the driver first (one net only)
    #[arg(long, value_delimiter = ',', value_parser = port_name)]
    ports: Option<Vec<String>>,
    /// Number of Krylov blocks, 2 to 8, or auto
    #[arg(long, default_value = "auto")]
    q: String,
    /// Expansion point of the blocks after the first, in rad/s
    #[arg(long, default_value_t = 0.0)]
    s0: f64,
    /// Slew the order choice is fitted at, in ps
    #[arg(long, default_value_t = 20.0)]
    fit_slew: f64,
    #[arg(short, long)]
    output: PathBuf,
}

#[derive(Args)]
struct InfoArgs {
    spef: PathBuf,
    #[command(flatten)]
    choice: NetChoice,
}

#[derive(Args)]
struct CheckArgs {
    /// The model; without it, the embedded net_branch3 is reduced and played back
    red: Option<PathBuf>,
    /// The full net the model was made from
    #[arg(long)]
    against: Option<PathBuf>,
    #[command(flatten)]
    choice: NetChoice,
    #[arg(long, default_value = DEFAULT_CELL)]
    cell: String,
    /// Shipped corners, separated by commas, or all
    #[arg(long, default_value = DEFAULT_CORNER)]
    corner: String,
    /// Run ngspice even when the cache holds the result
    #[arg(long)]
    no_cache: bool,
    /// Run the full net and the model in an ngspice session each, never from the cache, and print each one's transient time
    #[arg(long)]
    time_ngspice: bool,
}

#[derive(Args)]
struct ImportArgs {
    /// The plain extraction's NAME.ext, which holds the net's capacitance
    ext: PathBuf,
    /// extresist's NAME.res.ext of the same Magic run, which holds its resistor network
    res_ext: PathBuf,
    /// The net, as Magic names it
    #[arg(long)]
    net: String,
    /// Nodes of the ports, the driver first
    #[arg(long, value_delimiter = ',', required = true, value_parser = port_name)]
    ports: Vec<String>,
    #[arg(short, long)]
    output: PathBuf,
}

#[derive(Subcommand)]
enum GenCommand {
    /// An RC ladder from drv to ld0
    Ladder(LadderArgs),
    /// A branched RC tree with two or more loads
    Tree(TreeArgs),
    /// A routed signal net of a given node count: long chains, a branch now and then, a load at every leaf
    RoutedTree(SizedArgs),
    /// A clock mesh of a given node count: straps crossing on a grid of junctions, so the net has loops
    Mesh(SizedArgs),
    /// Parallel met2 lines at minimum spacing, each its own net, coupled section by section
    Bus(BusArgs),
}

#[derive(Args)]
struct BusArgs {
    #[arg(long)]
    name: String,
    /// Lines side by side, 2 or 3, named NAME_0 and up
    #[arg(long, default_value_t = 2)]
    lines: usize,
    /// Length of every line, in um
    #[arg(long, default_value_t = 400.0)]
    length: f64,
    /// Sections of every line
    #[arg(long, default_value_t = 40)]
    sections: usize,
    #[arg(long, default_value_t = 1)]
    seed: u64,
    #[arg(short, long)]
    output: PathBuf,
}

#[derive(Args)]
struct SizedArgs {
    #[arg(long)]
    name: String,
    /// Nodes of the net, the ports included
    #[arg(long)]
    nodes: usize,
    /// Ports: the driver drv, then the loads ld0, ld1 and so on
    #[arg(long)]
    ports: usize,
    /// Resistance of one section, in ohms
    #[arg(long, default_value_t = 2.0)]
    ohms: f64,
    /// Capacitance of one section, in fF
    #[arg(long, default_value_t = 0.1)]
    ff: f64,
    #[arg(long, default_value_t = 1)]
    seed: u64,
    #[arg(short, long)]
    output: PathBuf,
}

#[derive(Args)]
struct SectionArgs {
    #[arg(long)]
    name: String,
    /// Resistance of one section, in ohms
    #[arg(long)]
    ohms: f64,
    /// Capacitance of one section, in fF
    #[arg(long)]
    ff: f64,
    #[arg(long, default_value_t = 1)]
    seed: u64,
    #[arg(short, long)]
    output: PathBuf,
}

#[derive(Args)]
struct LadderArgs {
    #[arg(long)]
    sections: usize,
    #[command(flatten)]
    common: SectionArgs,
}

#[derive(Args)]
struct TreeArgs {
    #[arg(long)]
    loads: usize,
    /// Sections of the trunk
    #[arg(long)]
    trunk_sections: usize,
    /// Sections of every branch, or of each branch in load order (6,12)
    #[arg(long, value_delimiter = ',', required = true)]
    branch_sections: Vec<usize>,
    #[command(flatten)]
    common: SectionArgs,
}

#[derive(Args)]
struct BenchArgs {
    /// Folder of the decks and models
    #[arg(long, default_value = "build/benches")]
    folder: PathBuf,
}

#[derive(Args)]
struct MeasureArgs {
    /// The ngspice log; with --signoff, $SIGNOFF_DIR/run.log
    log: Option<PathBuf>,
    #[arg(long)]
    signoff: bool,
    /// The log is of a path deck: print its worst path error in percent
    #[arg(long)]
    path: bool,
    /// The log is of a coupled deck: print the victim's worst stage, wire and slew ratios
    #[arg(long, conflicts_with_all = ["path", "glitch"])]
    coupled: bool,
    /// The log is of a glitch deck: print the worst glitch ratio
    #[arg(long, conflicts_with_all = ["path", "coupled"])]
    glitch: bool,
}

#[derive(Args)]
struct PendingArgs {
    #[arg(default_value = "signoff/pending")]
    file: PathBuf,
}

/// One name of a --ports list. No node name holds white space, so the
/// space after a comma is dropped.
fn port_name(text: &str) -> Result<String, String> {
    let name = text.trim();
    if name.is_empty() {
        return Err("an empty name in the list; give node names separated by commas".into());
    }
    Ok(name.to_string())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Reduce(args) => reduce(args),
        Command::Check(args) => check(args),
        Command::Gen(command) => gen_net(command),
        Command::Info(args) => info(args),
        Command::Import(args) => import(args),
        Command::SignoffBenches(args) => benches::write_all(&args.folder).map_err(|e| e.to_string()),
        Command::Measure(args) => measure_log(args),
        Command::PendingCheck(args) => pending::check_file(&args.file).map(|summary| say!("{}", summary)),
        Command::KitTables(args) => kit_tables(args),
        Command::Compare(args) => compare(args),
        Command::Report(args) => report_findings(args),
        Command::XtTable(args) => xt_table(&args.folder),
    };
    if let Err(message) = &result {
        eprintln!("odrin: {}", message);
    }
    if let Some(error) = say::failure() {
        eprintln!(
            "odrin: the standard output could not be written ({}), so odrin went on without it to its end; what it would have printed there is lost",
            error
        );
        return ExitCode::FAILURE;
    }
    if result.is_ok() { ExitCode::SUCCESS } else { ExitCode::FAILURE }
}

/// Shipped corners named by a comma list, or all of them.
fn corners(names: &str) -> Result<Vec<kit::Corner>, String> {
    if names == "all" {
        return kit::shipped().map_err(|e| e.to_string());
    }
    let mut found: Vec<kit::Corner> = Vec::new();
    for name in names.split(',') {
        let corner = kit::corner(name.trim()).map_err(|e| e.to_string())?;
        if found.contains(&corner) {
            return Err(format!("corner {} is named twice", corner.name));
        }
        found.push(corner);
    }
    Ok(found)
}

/// One net of a SPEF text; `option` is the command's option that names the net.
fn load_net(text: &str, origin: &str, choice: &NetChoice, option: &str) -> Result<Net, String> {
    let file = spef::parse(text, origin).map_err(|e| e.to_string())?;
    pick_net(&file, origin, choice, option)
}

fn pick_net(file: &spef::Spef, origin: &str, choice: &NetChoice, option: &str) -> Result<Net, String> {
    let net = match &choice.net {
        Some(name) => file.net(name).ok_or_else(|| format!("{}: no net {}", origin, name))?,
        None if file.nets.len() == 1 => &file.nets[0],
        None => return Err(format!("{}: {} nets, so {} must name one", origin, file.nets.len(), option)),
    };
    net.to_net(choice.ports.as_deref()).map_err(|e| format!("{}: {}", origin, e))
}

/// One net of a SPEF file. The text is dropped before the net is built,
/// which lowers the peak memory of a large file.
fn read_net(path: &Path, choice: &NetChoice, option: &str) -> Result<Net, String> {
    let origin = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", origin, e))?;
    let file = spef::parse(&text, &origin).map_err(|e| e.to_string())?;
    drop(text);
    pick_net(&file, &origin, choice, option)
}

fn order_request(text: &str) -> Result<OrderRequest, String> {
    if text == "auto" {
        return Ok(OrderRequest::Auto);
    }
    // q = 1 goes through, so that the reduction refuses it with its reason
    match text.parse::<usize>() {
        Ok(q) if q <= 8 => Ok(OrderRequest::Given(q)),
        Ok(_) => Err(format!("--q {}: give 2 to 8, or auto", text)),
        Err(_) => Err(format!("--q {}: give a whole number from 2 to 8, or auto", text)),
    }
}

fn reduce(args: ReduceArgs) -> Result<(), String> {
    odrin::files::output_file(&args.output, "NAME.red")?;
    odrin::files::not_an_input(&args.output, &[&args.spef])?;
    let order = order_request(&args.q)?;
    let net = match &args.net[..] {
        [] | [_] => read_net(&args.spef, &NetChoice { net: args.net.first().cloned(), ports: args.ports.clone() }, "--net")?,
        names => {
            if args.ports.is_some() {
                return Err("--ports names the ports of one net, and a group takes every net's driver and loads from the file".into());
            }
            read_group(&args.spef, names)?
        }
    };
    let model = red::build(&net, &args.spef.display().to_string(), order, args.s0, args.fit_slew * 1e-12)
        .map_err(|e| format!("{}: {}", args.spef.display(), e))?;
    model.write(&args.output).map_err(|e| e.to_string())?;
    print_model(&model);
    say!("wrote {}", args.output.display());
    Ok(())
}

/// The named nets of a SPEF file as one group, with how much coupling it
/// keeps and grounds printed.
fn read_group(path: &Path, names: &[String]) -> Result<Net, String> {
    let origin = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", origin, e))?;
    let file = spef::parse(&text, &origin).map_err(|e| e.to_string())?;
    drop(text);
    let mut nets = Vec::with_capacity(names.len());
    for name in names {
        nets.push(pick_net(&file, &origin, &NetChoice { net: Some(name.clone()), ports: None }, "--net")?);
    }
    let group = odrin::net::group::group(&nets).map_err(|e| format!("{}: {}", origin, e))?;
    say!(
        "group {}: {} nets, {:.4} fF of coupling kept between them, {:.4} fF to other nets grounded",
        group.net.name,
        nets.len(),
        group.kept * 1e15,
        group.grounded * 1e15
    );
    Ok(group.net)
}

/// Reads and checks the net as `reduce` does, and stops there.
fn info(args: InfoArgs) -> Result<(), String> {
    let net = read_net(&args.spef, &args.choice, "--net")?;
    odrin::reduce::mna::check_net(&net).map_err(|e| format!("{}: {}", args.spef.display(), e))?;
    say!(
        "net {}: {} nodes, {} resistors, {} capacitors, {} couplings, {} ports, {:.3} ohm, {:.4} fF",
        net.name,
        net.nodes.len(),
        net.resistors.len(),
        net.capacitors.len(),
        net.couplings.len(),
        net.ports.len(),
        net.total_resistance(),
        net.total_capacitance() * 1e15
    );
    Ok(())
}

fn print_model(model: &RedFile) {
    say!("net {}: {} ports, q = {} ({}), order {}", model.net, model.ports.len(), model.q, model.q_criterion, model.order);
    if model.full_order {
        say!("  q times the port count reaches the net's nodes, so the net is written unreduced (full order)");
    }
    if model.deflated > 0 {
        say!("  {} vectors deflated", model.deflated);
    }
    say!("  total capacitance {:.3} fF", model.total_capacitance * 1e15);
    if let Some(coupling) = model.coupling {
        say!("  coupling {:.4} fF kept between the nets, {:.4} fF to other nets grounded", coupling.kept * 1e15, coupling.grounded * 1e15);
    }
    let held = if model.coupling.is_some() { ", the other drivers held" } else { "" };
    for entry in &model.elmore {
        say!("  Elmore delay to {} {:.3} ps (no load{})", entry.load, entry.seconds * 1e12, held);
    }
}

fn check(args: CheckArgs) -> Result<(), String> {
    // model and net
    let (model, net, label) = match (&args.red, &args.against) {
        (Some(path), Some(spef_path)) => {
            let model = RedFile::read(path).map_err(|e| e.to_string())?;
            if model.coupling.is_some() {
                return Err(format!(
                    "{}: the model is of the group {}, and odrin check plays back one net with its coupling grounded; reduce one net for it",
                    path.display(),
                    model.net
                ));
            }
            let net = read_net(spef_path, &args.choice, "--net")?;
            let pairing = |e: String| format!("{} against {}: {}", path.display(), spef_path.display(), e);
            if model.net != net.name {
                return Err(pairing(format!("the model is of net {}, and the file gives net {}", model.net, net.name)));
            }
            playback::check_ports(&model, &net).map_err(|e| pairing(e.to_string()))?;
            (model, net, path.display().to_string())
        }
        (None, None) => {
            say!("no model given: reducing the embedded net_branch3 (q auto)");
            let net = load_net(DEFAULT_NET, "net_branch3.spef", &args.choice, "--net")?;
            let model = red::build(&net, "net_branch3.spef", OrderRequest::Auto, 0.0, 20e-12).map_err(|e| e.to_string())?;
            (model, net, "net_branch3.spef".to_string())
        }
        _ => return Err("give both a model and --against NET.spef, or neither".into()),
    };
    print_model(&model);

    // playback at each corner, in parallel
    let corners = corners(&args.corner)?;
    let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
    say!("playing back with {} at {} (12 points, both edges, 10 s to a few minutes a corner)", args.cell, names.join(", "));
    if args.time_ngspice {
        say!("the full net and the model run in an ngspice session each, with the cache bypassed");
    }
    let results: Vec<Result<playback::Checked, String>> = corners
        .par_iter()
        .map(|corner| {
            let result = if args.time_ngspice {
                playback::check_timed(&model, &net, &args.cell, corner)
            } else {
                playback::check(&model, &net, &args.cell, corner, !args.no_cache)
            };
            let result = result.map_err(|e| format!("{} at {}: {}", label, corner.name, e));
            say!("  {} {}", corner.name, if result.is_ok() { "done" } else { "failed" });
            result
        })
        .collect();
    let mut failed = Vec::new();
    let mut missed = Vec::new();
    for (corner, result) in corners.iter().zip(results) {
        match result {
            Ok(checked) => {
                say!("\n== {} at {}", args.cell, corner.name);
                if checked.repaired {
                    say!("a cache entry could not be read; it was deleted and the run repeated");
                }
                if checked.cached {
                    say!("result taken from build/cache");
                }
                match report(&checked.comparisons, &net) {
                    Ok(0) => {}
                    Ok(misses) => missed.push(format!("{} of {} figures at {} with {}", misses, checked.comparisons.len(), corner.name, args.cell)),
                    Err(message) => failed.push(format!("{} at {}: {}", label, corner.name, message)),
                }
                if let Some(times) = checked.times {
                    say!(
                        "ngspice transient time of the {} points: full net {:.3} s, model {:.3} s, full/model {:.2}",
                        times.runs,
                        times.full,
                        times.model,
                        times.full / times.model
                    );
                }
            }
            Err(message) => failed.push(message),
        }
    }
    if !missed.is_empty() {
        failed.push(format!("{}: {} miss the bound of max(2 ps, 5%)", label, missed.join(", ")));
    }
    if !failed.is_empty() {
        return Err(failed.join("\n"));
    }
    Ok(())
}

/// Prints the tables of one corner and returns how many figures miss the bound.
fn report(comparisons: &[measure::Comparison], net: &Net) -> Result<usize, String> {
    // loaded Elmore delay at each grid load
    let mut cloads: Vec<f64> = comparisons.iter().map(|c| c.cload).collect();
    cloads.sort_by(f64::total_cmp);
    cloads.dedup();
    let elmore = playback::loaded_elmore(net, &cloads).map_err(|e| e.to_string())?;
    let elmore_at = |load: &str, cload: f64| -> Option<f64> {
        let index = net.loads().iter().position(|p| p.name == load)?;
        elmore.iter().find(|(c, _)| *c == cload).map(|(_, delays)| delays[index])
    };

    let width = net.loads().iter().map(|p| p.name.len()).max().unwrap_or(4).max(6);
    say!(
        "\n{:<width$} {:<5} {:>6} {:>6}  {:>10} {:>10} {:>10} {:>10} {:>10} {:>10} {:>10}",
        "load",
        "edge",
        "slew",
        "load",
        "stage",
        "ratio",
        "wire",
        "ratio",
        "Elmore",
        "slew",
        "ratio"
    );
    say!(
        "{:<width$} {:<5} {:>6} {:>6}  {:>10} {:>10} {:>10} {:>10} {:>10} {:>10} {:>10}",
        "",
        "",
        "ps",
        "fF",
        "full ps",
        "",
        "full ps",
        "",
        "ps",
        "full ps",
        ""
    );
    let rows: Vec<&measure::Comparison> = comparisons.iter().filter(|c| c.figure == Figure::Stage).collect();
    for row in rows {
        let find = |figure: Figure| {
            comparisons
                .iter()
                .find(|c| c.figure == figure && c.driver == row.driver && c.load == row.load && c.edge == row.edge && c.point == row.point)
        };
        let (Some(wire), Some(slew)) = (find(Figure::Wire), find(Figure::Slew)) else { continue };
        let delay = elmore_at(&row.load, row.cload).ok_or_else(|| format!("load {} is not a load pin of net {}", row.load, net.name))?;
        say!(
            "{:<width$} {:<5} {:>6.0} {:>6.0}  {:>10.2} {:>10.3} {:>10.2} {:>10.3} {:>10.2} {:>10.2} {:>10.3}",
            row.load,
            row.edge.name(),
            row.slew * 1e12,
            row.cload * 1e15,
            row.full * 1e12,
            row.ratio,
            wire.full * 1e12,
            wire.ratio,
            delay * 1e12,
            slew.full * 1e12,
            slew.ratio
        );
    }
    say!();
    for figure in Figure::ALL {
        if let Some(worst) = measure::worst(comparisons, figure) {
            say!(
                "worst {} error ratio {:.3} at {} {} slew {:.0} ps load {:.0} fF (full {:.2} ps, reduced {:.2} ps)",
                figure.name(),
                worst.ratio,
                worst.load,
                worst.edge.name(),
                worst.slew * 1e12,
                worst.cload * 1e15,
                worst.full * 1e12,
                worst.reduced * 1e12
            );
        }
    }
    let ratios: Vec<f64> = comparisons.iter().map(|c| c.ratio).collect();
    say!("\nerror ratio histogram ({} figures; above 1 is a miss)\n{}", ratios.len(), measure::histogram(&ratios));
    let misses = ratios.iter().filter(|&&r| r > 1.0).count();
    if misses > 0 {
        say!("{} of {} figures miss the bound of max(2 ps, 5%)", misses, ratios.len());
    } else {
        say!("every figure is within max(2 ps, 5%)");
    }
    say!("The Elmore column is the first moment from the driver pin with the row's load at every load pin.");
    Ok(misses)
}

/// Bytes a generated node takes while its net is built and written, from
/// the 263 MB peak of a 1,000,000-node routed tree, with room to spare.
const GEN_BYTES_PER_NODE: u64 = 400;

/// Refuses a net too large to generate before any of it is built.
fn gen_fits(nodes: usize) -> Result<(), String> {
    let needed = nodes as f64 * GEN_BYTES_PER_NODE as f64;
    let free = odrin::reduce::memory::available().map_err(|e| e.to_string())?;
    if needed > free as f64 {
        return Err(format!("{} nodes need about {:.1} GB to generate and the machine has {:.1} GB free", nodes, needed / 1e9, free as f64 / 1e9));
    }
    Ok(())
}

fn gen_net(command: GenCommand) -> Result<(), String> {
    let nodes = match &command {
        GenCommand::RoutedTree(a) | GenCommand::Mesh(a) => a.nodes,
        GenCommand::Ladder(a) => a.sections.saturating_add(1),
        GenCommand::Bus(a) => a.sections.saturating_add(1).saturating_mul(a.lines),
        GenCommand::Tree(a) => {
            let branches = match a.branch_sections.as_slice() {
                [every] => every.saturating_mul(a.loads),
                each => each.iter().fold(0usize, |sum, &b| sum.saturating_add(b)),
            };
            a.trunk_sections.saturating_add(branches)
        }
    };
    let output = match &command {
        GenCommand::RoutedTree(a) | GenCommand::Mesh(a) => &a.output,
        GenCommand::Ladder(a) => &a.common.output,
        GenCommand::Tree(a) => &a.common.output,
        GenCommand::Bus(a) => &a.output,
    };
    odrin::files::output_file(output, "NAME.spef")?;
    gen_fits(nodes)?;
    let (net, output) = match command {
        GenCommand::RoutedTree(a) => {
            let net = generate::routed_tree(&a.name, a.nodes, a.ports, a.ohms, a.ff * 1e-15, a.seed).map_err(|e| e.to_string())?;
            return write_sized(&net, &a.output, "routed tree");
        }
        GenCommand::Mesh(a) => {
            let side = generate::mesh_side(&a.name, a.nodes, a.ports).map_err(|e| e.to_string())?;
            let net = generate::mesh(&a.name, a.nodes, a.ports, a.ohms, a.ff * 1e-15, a.seed).map_err(|e| e.to_string())?;
            return write_sized(&net, &a.output, &format!("mesh of {side} by {side} junctions"));
        }
        GenCommand::Bus(a) => {
            let nets = generate::bus(&a.name, a.lines, a.length, a.sections, a.seed).map_err(|e| e.to_string())?;
            return write_bus(&nets, &a);
        }
        GenCommand::Ladder(a) => {
            let c = a.common;
            (generate::ladder(&c.name, a.sections, c.ohms, c.ff * 1e-15, c.seed).map_err(|e| e.to_string())?, c.output)
        }
        GenCommand::Tree(a) => {
            let c = a.common;
            let branches = match a.branch_sections.as_slice() {
                [every] => vec![*every; a.loads],
                each if each.len() == a.loads => each.to_vec(),
                each => {
                    return Err(format!(
                        "--branch-sections gives {} branches for {} loads; give one number or one for each load",
                        each.len(),
                        a.loads
                    ));
                }
            };
            let shape = generate::TreeShape { trunk: a.trunk_sections, branches };
            (generate::tree(&c.name, &shape, c.ohms, c.ff * 1e-15, c.seed).map_err(|e| e.to_string())?, c.output)
        }
    };
    let text = spef::write(std::slice::from_ref(&net), &net.name);
    write_atomic(&output, &text).map_err(|e| format!("{}: {}", output.display(), e))?;
    say!("wrote {} ({} nodes, {:.1} ohm, {:.2} fF)", output.display(), net.nodes.len(), net.total_resistance(), net.total_capacitance() * 1e15);
    Ok(())
}

fn write_sized(net: &Net, output: &Path, shape: &str) -> Result<(), String> {
    let text = spef::write(std::slice::from_ref(net), &net.name);
    write_atomic(output, &text).map_err(|e| format!("{}: {}", output.display(), e))?;
    say!(
        "wrote {} ({}, {} nodes, {} ports, {} resistors, {:.1} ohm, {:.2} fF)",
        output.display(),
        shape,
        net.nodes.len(),
        net.ports.len(),
        net.resistors.len(),
        net.total_resistance(),
        net.total_capacitance() * 1e15
    );
    Ok(())
}

fn write_bus(nets: &[Net], args: &BusArgs) -> Result<(), String> {
    let text = spef::write(nets, &args.name);
    write_atomic(&args.output, &text).map_err(|e| format!("{}: {}", args.output.display(), e))?;
    let sections = if args.sections == 1 { "section" } else { "sections" };
    say!("wrote {} ({} met2 lines of {} um, {} {sections} each)", args.output.display(), nets.len(), args.length, args.sections);
    for net in nets {
        say!(
            "  {}: {} nodes, {:.1} ohm, {:.2} fF to ground, {:.2} fF coupled",
            net.name,
            net.nodes.len(),
            net.total_resistance(),
            net.capacitors.iter().map(|c| c.farads).sum::<f64>() * 1e15,
            net.couplings.iter().map(|c| c.farads).sum::<f64>() * 1e15
        );
    }
    Ok(())
}

fn import(args: ImportArgs) -> Result<(), String> {
    odrin::files::output_file(&args.output, "NAME.spef")?;
    odrin::files::not_an_input(&args.output, &[&args.ext, &args.res_ext])?;
    if args.ext.to_string_lossy().ends_with(".res.ext") {
        return Err(format!("{}: give the plain extraction's NAME.ext first, then NAME.res.ext", args.ext.display()));
    }
    let extraction = magic::read_ext(&args.ext).map_err(|e| e.to_string())?;
    let networks = magic::read_res_ext(&args.res_ext).map_err(|e| e.to_string())?;
    let (net, spread) = magic::to_net(&extraction, &networks, &args.net, &args.ports).map_err(|e| e.to_string())?;
    write_atomic(&args.output, &magic::spef_text(&net, &spread, &args.ext, &args.res_ext))
        .map_err(|e| format!("{}: {}", args.output.display(), e))?;
    say!(
        "wrote {} ({} nodes, {} resistors, {:.3} ohm, {:.4} fF grounded, {:.4} fF coupled, {:.3} um of wire in {} sections)",
        args.output.display(),
        net.nodes.len(),
        net.resistors.len(),
        net.total_resistance(),
        net.capacitors.iter().map(|c| c.farads).sum::<f64>() * 1e15,
        net.couplings.iter().map(|c| c.farads).sum::<f64>() * 1e15,
        spread.length,
        spread.sections
    );
    Ok(())
}

fn measure_log(args: MeasureArgs) -> Result<(), String> {
    let path = match (args.log, args.signoff) {
        (Some(path), false) => path,
        (None, true) => PathBuf::from(std::env::var_os("SIGNOFF_DIR").ok_or("--signoff needs $SIGNOFF_DIR")?).join("run.log"),
        _ => return Err("give a log, or --signoff".into()),
    };
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {}", path.display(), e))?;
    if args.path {
        let comparisons = measure::compare_path_log(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
        let worst = measure::worst_path(&comparisons).ok_or_else(|| format!("{}: no path delay", path.display()))?;
        eprintln!(
            "worst path error at {} {}, slew {:.0} ps, load {:.0} fF: full {:.2} ps, reduced {:.2} ps",
            worst.driver,
            worst.edge.name(),
            worst.slew * 1e12,
            worst.cload * 1e15,
            worst.full * 1e12,
            worst.reduced * 1e12
        );
        say!("path_error_pct = {:.4}", worst.error_pct);
        return Ok(());
    }
    if args.coupled {
        let points = crosstalk::coupled_log(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
        for (f, figure) in Figure::ALL.into_iter().enumerate() {
            let worst = points.iter().max_by(|a, b| a.ratios[f].total_cmp(&b.ratios[f])).ok_or_else(|| format!("{}: no figure", path.display()))?;
            eprintln!(
                "worst {} ratio at {} l{} {}, slew {:.0} ps, load {:.0} fF (worst offset {} thirds)",
                figure.name(),
                worst.driver,
                worst.load,
                worst.edge.name(),
                worst.slew * 1e12,
                worst.cload * 1e15,
                odrin::sim::coupled::OFFSET_THIRDS[worst.worst]
            );
            say!("{}_ratio = {:.6}", figure.name(), worst.ratios[f]);
        }
        return Ok(());
    }
    if args.glitch {
        let points = crosstalk::glitch_log(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
        let worst = points.iter().max_by(|a, b| a.ratio.total_cmp(&b.ratio)).ok_or_else(|| format!("{}: no glitch", path.display()))?;
        eprintln!(
            "worst glitch ratio at {} held {} l{} {}, slew {:.0} ps, load {:.0} fF: full {:.2} mV, reduced {:.2} mV",
            worst.driver,
            worst.held.name(),
            worst.load,
            worst.edge.name(),
            worst.slew * 1e12,
            worst.cload * 1e15,
            worst.full * 1e3,
            worst.reduced * 1e3
        );
        say!("glitch_ratio = {:.6}", worst.ratio);
        return Ok(());
    }
    let comparisons = measure::compare_log(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
    for c in &comparisons {
        say!("{}_ratio = {:.6}", c.figure.name(), c.ratio);
    }
    Ok(())
}

/// Index positions such as 1,3,5,7, or None for all.
fn positions(text: &str, option: &str) -> Result<Option<Vec<usize>>, String> {
    if text == "all" {
        return Ok(None);
    }
    let list: Vec<usize> = text
        .split(',')
        .map(|p| p.trim().parse().map_err(|_| format!("{} {}: give positions such as 1,3,5,7, or all", option, text)))
        .collect::<Result<_, _>>()?;
    Ok(Some(list))
}

fn kit_tables(args: KitTableArgs) -> Result<(), String> {
    let pairs = kit::pairs::read(&args.cells).map_err(|e| e.to_string())?;
    let positions = positions(&args.points, "--points")?;
    let env = |name: &str| std::env::var_os(name).map(PathBuf::from).ok_or_else(|| format!("--signoff needs ${}", name));

    // the corners and where their cells come from
    let (sources, folder) = if args.signoff {
        let corner = kit::corner(&env("SIGNOFF_CORNER")?.to_string_lossy()).map_err(|e| e.to_string())?;
        let source = kit_tables::Source::Signoff { corner, header: env("SIGNOFF_HEADER")?, netlist: env("SIGNOFF_NETLIST")? };
        (vec![source], env("SIGNOFF_DIR")?)
    } else {
        let corners = corners(&args.corner)?;
        (corners.into_iter().map(kit_tables::Source::Kit).collect(), PathBuf::from("build"))
    };
    let count = match &positions {
        Some(list) => (list.len() * list.len()).to_string(),
        None => "all".to_string(),
    };
    eprintln!("kit tables: {} cells, {} index points each, both edges, at {} corner(s)", 2 * pairs.len(), count, sources.len());

    // one ngspice session a corner, in parallel
    let results: Vec<Result<kit_tables::Outcome, String>> = sources
        .par_iter()
        .map(|source| {
            let name = source.corner().name.clone();
            let result = kit_tables::run(&pairs, source, positions.as_deref(), &folder, None).map_err(|e| format!("{}: {}", name, e));
            eprintln!("  {} {}", name, if result.is_ok() { "done" } else { "failed" });
            result
        })
        .collect();
    for result in results {
        let outcome = result?;
        if !args.signoff {
            say!("\n== {}", outcome.csv.display());
        }
        for (name, value) in &outcome.medians {
            say!("{} = {:.4}", name, value);
        }
    }
    Ok(())
}

fn compare(args: CompareArgs) -> Result<(), String> {
    // pair, nets, corners
    let pair = kit::pairs::parse(&args.pair).map_err(|e| format!("--pair {}: {}", args.pair, e))?;
    if args.net.len() > 1 && args.ports.is_some() {
        return Err("--ports names the ports of one net, so give one --net with it".into());
    }
    if args.net.len() > 1 && args.net_name.is_some() {
        return Err("--net-name names the net of one file, so give one --net with it".into());
    }
    let choice = NetChoice { net: args.net_name.clone(), ports: args.ports.clone() };
    let mut nets: Vec<(Net, PathBuf)> = Vec::new();
    for path in &args.net {
        let net = read_net(path, &choice, "--net-name")?;
        odrin::reduce::mna::check_net(&net).map_err(|e| format!("{}: {}", path.display(), e))?;
        let place = comparing::net_folder(&net.name);
        if let Some((other, _)) = nets.iter().find(|(n, _)| comparing::net_folder(&n.name) == place) {
            return Err(format!(
                "{}: the nets {} and {} would both write their files for sta to sta/{}",
                path.display(),
                other.name,
                net.name,
                place
            ));
        }
        nets.push((net, path.clone()));
    }
    let corners = corners(&args.corner)?;
    let folder = match (&args.output, &nets[..]) {
        (Some(folder), _) => folder.clone(),
        (None, [(net, _)]) => PathBuf::from(format!("compare_{}_{}", comparing::net_folder(&net.name), pair.name())),
        (None, _) => PathBuf::from(format!("compare_{}", pair.name())),
    };
    let name = folder.file_name().ok_or_else(|| format!("-o {}: not a folder name", folder.display()))?.to_string_lossy().to_string();
    if folder.is_dir() {
        comparing::replaceable(&folder)?;
    } else if folder.exists() {
        return Err(format!("-o {}: a file of that name is in the way", folder.display()));
    }

    // stage the output beside the folder, which also finds an unwritable place before ngspice runs
    odrin::files::remove_stale_stages(&folder);
    let staged = folder.with_file_name(format!(".{}.partial.{}", name, std::process::id()));
    std::fs::create_dir_all(&staged).map_err(|e| format!("-o {}: cannot write there: {}", folder.display(), e))?;
    let result = if args.sta_only { compare_sta_only(&pair, &nets, &corners, &staged) } else { compare_all(&args, &pair, &nets, &corners, &staged) };
    match result {
        Ok(()) => {
            odrin::files::replace_folder(&staged, &folder).map_err(|e| format!("{}: {}", folder.display(), e))?;
            say!("wrote {}", folder.display());
            Ok(())
        }
        Err(message) => {
            let _ = std::fs::remove_dir_all(&staged);
            Err(message)
        }
    }
}

fn corner_names(corners: &[kit::Corner]) -> String {
    corners.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", ")
}

fn compare_sta_only(pair: &kit::pairs::Pair, nets: &[(Net, PathBuf)], corners: &[kit::Corner], staged: &Path) -> Result<(), String> {
    let names: Vec<&str> = nets.iter().map(|(n, _)| n.name.as_str()).collect();
    say!("sta on {} with {} and {} at {} (no ngspice)", names.join(", "), pair.hd, pair.hdll, corner_names(corners));
    say!("{}", comparing::PRIMA_NOTE);
    let plain: Vec<Net> = nets.iter().map(|(n, _)| n.clone()).collect();
    let figures = comparing::time_only(pair, &plain, corners, &staged.join("sta"))?;
    say!(
        "sta read the files of {} runs (nets, twins and corners) and gave {} figures with no warning or error",
        nets.len() * 2 * corners.len(),
        figures
    );
    Ok(())
}

fn compare_all(args: &CompareArgs, pair: &kit::pairs::Pair, nets: &[(Net, PathBuf)], corners: &[kit::Corner], staged: &Path) -> Result<(), String> {
    // models
    let mut models = Vec::new();
    for (net, path) in nets {
        let model =
            red::build(net, &path.display().to_string(), order_request(&args.q)?, 0.0, 20e-12).map_err(|e| format!("{}: {}", path.display(), e))?;
        print_model(&model);
        models.push((net.clone(), model));
    }

    // ngspice and sta at every corner
    say!(
        "driving {} net(s) from {} and {} at {} (one ngspice session a net and corner, 12 points, both edges; then sta with {})",
        nets.len(),
        pair.hd,
        pair.hdll,
        corner_names(corners),
        comparing::CALCULATORS_TEXT
    );
    say!("{}", comparing::PRIMA_NOTE);
    let rows = comparing::compare(pair, &models, corners, !args.no_cache, &staged.join("sta"), |line| say!("  {}", line))?;
    let worst = comparing::worst(&rows)?;

    // table and CSV
    if nets.len() == 1 {
        print_compare(&rows);
        say!("Input transitions and slews are library transitions: the 20 to 80% time divided by the library's slew_derate_from_library.");
    } else {
        say!("\nthe {} rows of the {} nets are in compare.csv", rows.len(), nets.len());
    }
    say!();
    for entry in &worst {
        let (stage, stage_row) = entry.stage;
        let (slew, slew_row) = entry.slew;
        let place = |row: &Row| {
            format!("{} {} {}, input transition {:.0} ps, {:.0} fF", row.net, row.load, row.edge.name(), row.transition * 1e12, row.cload * 1e15)
        };
        say!(
            "{} at {} with {}: worst stage delay departure {:+.1}% ({}), worst slew departure {:+.1}% ({})",
            entry.twin,
            entry.corner,
            odrin::sta::CALCULATORS[entry.calculator],
            100.0 * stage,
            place(stage_row),
            100.0 * slew,
            place(slew_row)
        );
    }
    say!("A departure is (sta - ngspice) / ngspice on the full net. It is reported and not gated, because the Liberty is the kit's.");
    write_atomic(&staged.join("compare.csv"), &comparing::csv(&rows)).map_err(|e| e.to_string())?;
    Ok(())
}

fn print_compare(rows: &[Row]) {
    let width = rows.iter().map(|r| r.load.len()).max().unwrap_or(4).max(8);
    let mut heading = format!(
        "\n{:<13} {:<5} {:<width$} {:<4} {:>7} {:>5}  {:>8} {:>8} {:>8}",
        "corner", "twin", "load pin", "edge", "input", "load", "stage", "wire", "slew"
    );
    let mut units =
        format!("{:<13} {:<5} {:<width$} {:<4} {:>7} {:>5}  {:>8} {:>8} {:>8}", "", "", "", "", "tr ps", "fF", "full ps", "full ps", "full ps");
    for calculator in odrin::sta::CALCULATORS {
        let short = &calculator[..calculator.find('_').unwrap_or(calculator.len())];
        heading.push_str(&format!(" {:>8} {:>8} {:>7} {:>7}", short, short, "stage", "slew"));
        units.push_str(&format!(" {:>8} {:>8} {:>7} {:>7}", "stage ps", "slew ps", "%", "%"));
    }
    say!("{}\n{}", heading, units);
    for row in rows {
        let label = if row.twin.starts_with(kit::Library::Hdll.prefix()) { "hdll" } else { "hd" };
        let mut line = format!(
            "{:<13} {:<5} {:<width$} {:<4} {:>7.1} {:>5.0}  {:>8.2} {:>8.2} {:>8.2}",
            row.corner,
            label,
            row.load,
            row.edge.name(),
            row.transition * 1e12,
            row.cload * 1e15,
            row.full.stage * 1e12,
            row.full.wire * 1e12,
            row.full.slew * 1e12
        );
        for (calculator, figures) in row.sta.iter().enumerate() {
            let (stage, slew) = row.departures(calculator);
            line.push_str(&format!(" {:>8.2} {:>8.2} {:>+7.1} {:>+7.1}", figures.stage * 1e12, figures.slew * 1e12, 100.0 * stage, 100.0 * slew));
        }
        say!("{}", line);
    }
}

fn report_findings(args: ReportArgs) -> Result<(), String> {
    if args.jobs == Some(0) {
        return Err("--jobs 0: give one or more".into());
    }
    if let Some(findings) = &args.verify {
        let said = verify::verify(findings, &|line| say!("{}", line))?;
        say!("{}", said);
        return Ok(());
    }
    let (Some(cells), Some(output)) = (&args.cells, &args.output) else {
        return Err("give --cells, --nets and -o, or --verify FINDINGS".into());
    };

    // inputs and output places, all before the first run
    runs::keeps_inputs(output, cells, &args.nets)?;
    runs::check_output(output)?;
    let rule = match args.slew_limit {
        Some(ps) if ps.is_finite() && ps > 0.0 => LimitRule::Given(ps * 1e-12),
        Some(ps) => return Err(format!("--slew-limit {}: give a time in ps above 0", ps)),
        None => LimitRule::Liberty,
    };
    let pairs = kit::pairs::read(cells).map_err(|e| e.to_string())?;
    let nets = runs::read_nets(&args.nets)?;
    let corners = corners(&args.corner)?;
    let kit_positions = positions(&args.kit_points, "--kit-points")?;
    let mut arcs = Vec::new();
    for pair in &pairs {
        for cell in pair.cells() {
            let ports = kit::netlist(cell).map_err(|e| e.to_string())?.ports;
            arcs.push(odrin::stage::table_arc(cell, pair.name(), &corners[0], ports)?);
        }
    }
    kit_tables::points(&arcs, kit_positions.as_deref()).map_err(|e| format!("--kit-points {}: {}", args.kit_points, e))?;
    let words: Vec<String> = std::env::args()
        .skip(1)
        .map(|word| if word.contains(char::is_whitespace) || word.is_empty() { format!("'{}'", word) } else { word })
        .collect();
    let plan = runs::Plan { pairs, nets, corners, kit_positions, cache: !args.no_cache, rule, command: format!("odrin {}", words.join(" ")) };

    // workers, no more than the sessions
    let sessions = runs::sessions(&plan);
    let workers = args.jobs.unwrap_or_else(rayon::current_num_threads).min(sessions);
    if let Some(asked) = args.jobs.filter(|&asked| asked > sessions) {
        say!("report: --jobs {}: the report has {}, so {} run at once", asked, runs::count(sessions, "ngspice session"), workers);
    }
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build().map_err(|e| e.to_string())?;
    say!(
        "report: {} and {} at {}; {} at once",
        runs::count(plan.nets.len(), "net"),
        runs::count(plan.pairs.len(), "pair"),
        corner_names(&plan.corners),
        runs::count(pool.current_num_threads(), "session")
    );

    let findings = pool.install(|| runs::write(&plan, output, &|line| say!("report: {}", line)))?;
    let folder = runs::results_folder(output)?;
    say!("wrote {}, and its results and histograms in {}", output.display(), folder.display());
    let mut open = Vec::new();
    if !findings.misses.is_empty() {
        let names: Vec<String> = findings.misses.iter().map(|m| format!("{} ({:.3})", m.net, m.worst.ratio)).collect();
        open.push(format!("the models of {} miss the bound and are left out", names.join(", ")));
    }
    if !findings.not_run.is_empty() {
        open.push(format!("{} failed or were refused", runs::count(findings.not_run.len(), "run")));
    }
    if open.is_empty() {
        Ok(())
    } else {
        Err(format!("{}: {}; the section 'Not run, and left out' says which and why", output.display(), open.join(", and ")))
    }
}

/// One row a group, pair and corner from the logs of a sign-off run: the
/// worst ratios, and each twin's push-out, pull-in, Miller-2 push and glitch.
fn xt_table(folder: &Path) -> Result<(), String> {
    let spec = folder.join("spec");
    if !spec.is_dir() {
        return Err(format!("{}: no spec folder in it; give the folder of a `signoff run`, such as build/signoff/odrin-full", folder.display()));
    }
    let log = |bench: &str, corner: &str| -> Result<String, String> {
        let path = spec.join(bench).join(corner).join("run.log");
        std::fs::read_to_string(&path).map_err(|e| format!("{}: {}", path.display(), e))
    };
    let pairs = kit::pairs::read(Path::new(benches::CELLS))
        .map_err(|e| format!("{} (the pairs of the benches; run odrin xt-table from the project's root)", e))?;
    let corners = kit::shipped().map_err(|e| e.to_string())?;
    say!(
        "| Group | Pair | Corner | Worst ratio: stage, wire, slew, glitch | Push-out hd, hdll (ps, at the offset in thirds) | Pull-in hd, hdll (ps) | Miller-2 push at the worst push-out, hd, hdll (ps) | Points where Miller-2 falls short, hd, hdll | Glitch hd, hdll (mV, share of vdd) |"
    );
    say!("|---|---|---|---|---|---|---|---|---|");
    let mut missing = Vec::new();
    for group in &odrin::xt_benches::GROUPS {
        for pair in &pairs {
            let (xt, glitch) = (odrin::xt_benches::xt_name(group.name, &pair.hd), odrin::xt_benches::glitch_bench_name(group.name, &pair.hd));
            for corner in &corners {
                let (Ok(coupled), Ok(glitches)) = (log(&xt, &corner.name), log(&glitch, &corner.name)) else {
                    missing.push(format!("{} {} at {}", group.name, pair.name(), corner.name));
                    continue;
                };
                let context = |e: measure::MeasureError| format!("{} or {} at {}: {}", xt, glitch, corner.name, e);
                let points = crosstalk::coupled_log(&coupled).map_err(context)?;
                let peaks = crosstalk::glitch_log(&glitches).map_err(context)?;
                let twins = crosstalk::summarize(&points, &peaks).map_err(context)?;
                let worst = |f: usize| points.iter().map(|p| p.ratios[f]).fold(0.0, f64::max);
                let glitch_ratio = peaks.iter().map(|g| g.ratio).fold(0.0, f64::max);
                let both = |value: &dyn Fn(&crosstalk::TwinSummary) -> String| twins.iter().map(value).collect::<Vec<_>>().join(", ");
                say!(
                    "| {} | {} | {} | {:.3}, {:.3}, {:.3}, {:.3} | {} | {} | {} | {} | {} |",
                    group.name,
                    pair.name(),
                    corner.name,
                    worst(0),
                    worst(1),
                    worst(2),
                    glitch_ratio,
                    both(&|t| format!("{:.1} ({:+}/3)", t.push_out * 1e12, t.push_offset)),
                    both(&|t| format!("{:.1}", t.pull_in * 1e12)),
                    both(&|t| format!("{:.1}", t.miller_at_push * 1e12)),
                    both(&|t| format!("{} of {}", t.miller_short, t.points)),
                    both(&|t| format!("{:.0} ({:.1}%)", t.glitch * 1e3, 100.0 * t.glitch / t.supply))
                );
            }
        }
    }
    if !missing.is_empty() {
        return Err(format!("{} holds no logs of {}", folder.display(), missing.join(", ")));
    }
    Ok(())
}
