// Findings for the integrator

use std::fmt::Write;

use crate::findings::compare::{self, Row};
use crate::findings::histogram;
use crate::kit::pairs::Pair;
use crate::kit::{self, Corner, Library};
use crate::kit_tables::{Entry, Kind};
use crate::lists::{largest, once};
use crate::sim::deck::Edge;
use crate::sim::measure::{FLOOR_SECONDS, FLOOR_SHARE, error_ratio};
use crate::sta::CALCULATORS;

/// A kit table disagrees with ngspice at a point where |ngspice - table| /
/// table exceeds this, in percent.
pub const KIT_FLAG_PCT: f64 = 10.0;

/// Where the slew limit of a load pin comes from.
#[derive(Debug, Clone, PartialEq)]
pub enum LimitRule {
    /// The receiving pin's `max_transition`, else the library's `default_max_transition`.
    Liberty,
    /// One limit for every pin, in seconds.
    Given(f64),
}

/// The slew limit of one twin at one load pin, in the receiving library's
/// definition of a transition.
#[derive(Debug, Clone, PartialEq)]
pub struct Limit {
    pub seconds: f64,
    pub source: String,
    /// The library whose definition the limit and the slew take.
    pub receiving: Library,
    /// The receiving cell and pin, or what stands in for them.
    pub receiver: String,
    pub derate: f64,
    pub time_unit: f64,
}

/// The receiving library and pin of a load: the cell that the SPEF names
/// with `*D` on the load's `*I` entry, or the driving twin's own library for a
/// pin with no cell, such as a design port.
pub fn limit_for(rule: &LimitRule, twin: &str, corner: &Corner, receiver: Option<&str>, pin: &str) -> Result<Limit, String> {
    let twin_library = Library::of_cell(twin).map_err(|e| e.to_string())?;
    let known = receiver.and_then(|cell| Library::of_cell(cell).ok().map(|library| (cell, library)));
    let receiving = known.map(|(_, library)| library).unwrap_or(twin_library);
    let path = corner.liberty(receiving);
    let liberty = kit::read_liberty_shared(path).map_err(|e| e.to_string())?;
    let header = liberty.header().map_err(|e| e.to_string())?;
    let named = match (receiver, known) {
        (Some(cell), Some(_)) => format!("{} {}", cell, pin),
        (Some(cell), None) => format!("{} (in neither library)", cell),
        (None, _) => "none named".to_string(),
    };
    let limit = |seconds: f64, source: String| Limit {
        seconds,
        source,
        receiving,
        receiver: named.clone(),
        derate: header.slew_derate_from_library,
        time_unit: header.time_unit,
    };
    if let LimitRule::Given(seconds) = rule {
        return Ok(limit(*seconds, "--slew-limit".into()));
    }
    if let Some((cell, _)) = known {
        let description = liberty.cell(cell).map_err(|e| format!("the receiver of {}: {}", pin, e))?;
        let entry = description.pin(pin).ok_or_else(|| format!("{} has no pin {} in {}", cell, pin, path.display()))?;
        if let Some(value) = entry.max_transition {
            return Ok(limit(value * header.time_unit, format!("max_transition of {} {}", cell, pin)));
        }
    }
    let value = header.default_max_transition.ok_or_else(|| format!("{} states no default_max_transition", path.display()))?;
    let source = match receiver {
        Some(cell) if known.is_none() => format!("default_max_transition of {} ({} is in neither library)", receiving.name(), cell),
        _ => format!("default_max_transition of {}", receiving.name()),
    };
    Ok(limit(value * header.time_unit, source))
}

/// A load pin's slew as the receiving library defines it, from the slew in
/// the driving library's definition.
pub fn receiving_slew(slew: f64, driving_derate: f64, limit: &Limit) -> f64 {
    slew * driving_derate / limit.derate
}

// slew limit

/// One full-net slew at one load pin, edge and grid point, in the driving
/// twin's definition.
#[derive(Debug, Clone, PartialEq)]
pub struct SlewPoint {
    pub net: String,
    pub corner: String,
    pub twin: String,
    pub load: String,
    pub edge: Edge,
    pub transition: f64,
    pub cload: f64,
    pub slew: f64,
}

impl SlewPoint {
    pub fn of(row: &Row) -> SlewPoint {
        SlewPoint {
            net: row.net.clone(),
            corner: row.corner.clone(),
            twin: row.twin.clone(),
            load: row.load.clone(),
            edge: row.edge,
            transition: row.transition,
            cload: row.cload,
            slew: row.full.slew,
        }
    }
}

/// A twin's largest slew at one load pin over the grid and both edges, in
/// the receiving library's definition, against its limit.
#[derive(Debug, Clone, PartialEq)]
pub struct TwinSlew {
    pub cell: String,
    pub worst: f64,
    pub at: SlewPoint,
    pub limit: Limit,
}

impl TwinSlew {
    pub fn margin(&self) -> f64 {
        self.limit.seconds - self.worst
    }

    pub fn meets(&self) -> bool {
        self.worst <= self.limit.seconds
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct SlewRow {
    pub net: String,
    pub corner: String,
    pub pair: String,
    pub load: String,
    /// The hd twin, then the hdll twin.
    pub twins: [TwinSlew; 2],
}

impl SlewRow {
    pub fn verdict(&self) -> &'static str {
        match (self.twins[0].meets(), self.twins[1].meets()) {
            (true, true) => "both",
            (true, false) => "hd only",
            (false, true) => "hdll only",
            (false, false) => "neither",
        }
    }
}

/// The point with the largest slew; the first of equal ones.
pub fn largest_slew<'a>(points: &[&'a SlewPoint], convert: impl Fn(&SlewPoint) -> f64) -> Option<(f64, &'a SlewPoint)> {
    largest(points.iter().copied(), &convert).map(|point| (convert(point), point))
}

fn pair_of<'a>(pairs: &'a [Pair], twin: &str) -> Result<&'a Pair, String> {
    pairs.iter().find(|p| p.hd == twin || p.hdll == twin).ok_or_else(|| format!("{} is a twin of no pair of the list", twin))
}

/// The slew rows of every net, corner, pair and load pin, in the order the
/// points first name them. `limit` gives a twin's limit at a point's load
/// pin, and `derate` the driving twin's derate at the point's corner.
pub fn slew_rows(
    points: &[SlewPoint],
    pairs: &[Pair],
    limit: impl Fn(&SlewPoint) -> Result<Limit, String>,
    derate: impl Fn(&SlewPoint) -> Result<f64, String>,
) -> Result<Vec<SlewRow>, String> {
    let mut keys = Vec::new();
    for point in points {
        let pair = pair_of(pairs, &point.twin)?.name().to_string();
        keys.push((point.net.clone(), point.corner.clone(), pair, point.load.clone()));
    }
    let mut out = Vec::new();
    for (net, corner, pair_name, load) in once(keys) {
        let pair = pairs.iter().find(|p| p.name() == pair_name).expect("a pair found above");
        let mut twins = Vec::new();
        for cell in pair.cells() {
            let chosen: Vec<&SlewPoint> = points.iter().filter(|p| p.net == net && p.corner == corner && p.twin == cell && p.load == load).collect();
            let Some(first) = chosen.first() else {
                return Err(format!("net {} at {}: no slew of {} at {}", net, corner, cell, load));
            };
            let limit = limit(first)?;
            let derate = derate(first)?;
            let (worst, at) = largest_slew(&chosen, |p| receiving_slew(p.slew, derate, &limit)).expect("points chosen above");
            twins.push(TwinSlew { cell: cell.to_string(), worst, at: at.clone(), limit });
        }
        let hdll = twins.pop().expect("two twins");
        let hd = twins.pop().expect("two twins");
        out.push(SlewRow { net, corner, pair: pair_name, load, twins: [hd, hdll] });
    }
    Ok(out)
}

// Elmore

/// How far a measured wire delay lies above the Elmore delay, when that is
/// more than max(2 ps, 5% of the wire delay), so Elmore is optimistic there.
pub fn elmore_shortfall(wire: f64, elmore: f64) -> Option<f64> {
    let shortfall = wire - elmore;
    (shortfall > FLOOR_SECONDS.max(FLOOR_SHARE * wire.abs())).then_some(shortfall)
}

/// One full-net wire delay beside the Elmore delay with that point's load at
/// every load pin.
#[derive(Debug, Clone, PartialEq)]
pub struct ElmorePoint {
    pub row: Row,
    pub elmore: f64,
}

impl ElmorePoint {
    pub fn shortfall(&self) -> f64 {
        self.row.full.wire - self.elmore
    }
}

/// The points of one net at one corner: how many, which are flagged, and the
/// one whose wire delay lies furthest above Elmore (or closest below it).
#[derive(Debug, Clone, PartialEq)]
pub struct ElmoreRow {
    pub net: String,
    pub corner: String,
    pub points: usize,
    pub flagged: Vec<ElmorePoint>,
    pub closest: ElmorePoint,
}

pub fn elmore_rows(rows: &[Row], elmore: impl Fn(&Row) -> Result<f64, String>) -> Result<Vec<ElmoreRow>, String> {
    let mut out = Vec::new();
    for (net, corner) in once(rows.iter().map(|r| (r.net.clone(), r.corner.clone()))) {
        let mut points = Vec::new();
        for row in rows.iter().filter(|r| r.net == net && r.corner == corner) {
            points.push(ElmorePoint { row: row.clone(), elmore: elmore(row)? });
        }
        let closest = largest(&points, ElmorePoint::shortfall).expect("a group holds a row").clone();
        let flagged = points.iter().filter(|p| elmore_shortfall(p.row.full.wire, p.elmore).is_some()).cloned().collect();
        out.push(ElmoreRow { net, corner, points: points.len(), flagged, closest });
    }
    Ok(out)
}

// kit tables

pub fn kit_disagrees(error_pct: f64) -> bool {
    error_pct.abs() > KIT_FLAG_PCT
}

/// One cell, corner, edge and figure of the kit's tables against ngspice.
#[derive(Debug, Clone, PartialEq)]
pub struct KitRow {
    pub cell: String,
    pub corner: String,
    pub edge: Edge,
    pub kind: Kind,
    pub points: usize,
    pub over: usize,
    /// The point of the largest disagreement.
    pub worst: Entry,
    pub median: f64,
}

pub fn kit_rows(corner: &str, entries: &[Entry]) -> Vec<KitRow> {
    let mut out = Vec::new();
    for (cell, edge, kind) in once(entries.iter().map(|e| (e.cell.clone(), e.edge, e.kind))) {
        let chosen: Vec<&Entry> = entries.iter().filter(|e| e.cell == cell && e.edge == edge && e.kind == kind).collect();
        let worst = largest(chosen.iter().copied(), |e| e.error_pct.abs()).expect("a group holds an entry");
        let signed: Vec<f64> = chosen.iter().map(|e| e.error_pct).collect();
        out.push(KitRow {
            cell,
            corner: corner.to_string(),
            edge,
            kind,
            points: chosen.len(),
            over: chosen.iter().filter(|e| kit_disagrees(e.error_pct)).count(),
            worst: (*worst).clone(),
            median: crate::kit_tables::median(&signed).unwrap_or(f64::NAN),
        });
    }
    out
}

// sta

/// The worst departures of one pair at one corner under one calculator:
/// stage delay and slew of the hd twin, then of the hdll twin.
#[derive(Debug, Clone, PartialEq)]
pub struct StaRow {
    pub pair: String,
    pub corner: String,
    pub calculator: usize,
    pub departures: [(f64, Row); 4],
}

pub fn sta_rows(pair: &Pair, rows: &[Row]) -> Result<Vec<StaRow>, String> {
    let worst = compare::worst(rows)?;
    let mut out = Vec::new();
    for corner in once(rows.iter().map(|r| r.corner.clone())) {
        for calculator in 0..CALCULATORS.len() {
            let of = |cell: &str| {
                worst
                    .iter()
                    .find(|w| w.twin == cell && w.corner == corner && w.calculator == calculator)
                    .ok_or_else(|| format!("{} at {}: no rows of {}", pair.name(), corner, cell))
            };
            let (hd, hdll) = (of(&pair.hd)?, of(&pair.hdll)?);
            out.push(StaRow {
                pair: pair.name().to_string(),
                corner: corner.clone(),
                calculator,
                departures: [
                    (hd.stage.0, hd.stage.1.clone()),
                    (hd.slew.0, hd.slew.1.clone()),
                    (hdll.stage.0, hdll.stage.1.clone()),
                    (hdll.slew.0, hdll.slew.1.clone()),
                ],
            });
        }
    }
    Ok(out)
}

// model error

/// One figure's error ratio, reduced model against full net.
#[derive(Debug, Clone, PartialEq)]
pub struct Ratio {
    pub ratio: f64,
    pub figure: &'static str,
    pub row: Row,
}

pub fn ratios(rows: &[Row]) -> Vec<Ratio> {
    let mut out = Vec::new();
    for row in rows {
        for (figure, full, reduced) in
            [("stage", row.full.stage, row.reduced.stage), ("wire", row.full.wire, row.reduced.wire), ("slew", row.full.slew, row.reduced.slew)]
        {
            out.push(Ratio { ratio: error_ratio(full, reduced), figure, row: row.clone() });
        }
    }
    out
}

/// The largest ratio; the first of equal ones.
pub fn largest_ratio(ratios: &[Ratio]) -> Option<&Ratio> {
    largest(ratios, |r| r.ratio)
}

#[derive(Debug, Clone, PartialEq)]
pub struct ModelRow {
    pub pair: String,
    pub counts: [usize; 7],
    pub worst: Ratio,
}

/// A net whose model misses the bound somewhere, with its worst ratio.
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub net: String,
    pub worst: Ratio,
}

/// Nets whose largest error ratio is above 1, in the order the rows name them.
pub fn misses(rows: &[Row]) -> Vec<Miss> {
    let mut out = Vec::new();
    for net in once(rows.iter().map(|r| r.net.clone())) {
        let own: Vec<Row> = rows.iter().filter(|r| r.net == net).cloned().collect();
        let all = ratios(&own);
        if let Some(worst) = largest_ratio(&all) {
            if worst.ratio > 1.0 {
                out.push(Miss { net, worst: worst.clone() });
            }
        }
    }
    out
}

// the whole

/// A net of the report as the findings name it.
#[derive(Debug, Clone, PartialEq)]
pub struct NetSummary {
    pub name: String,
    pub file: String,
    pub loads: usize,
    pub ohms: f64,
    pub farads: f64,
    pub model: String,
    /// Why the net is left out of the sections, if it is.
    pub left_out: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PairSummary {
    pub pair: Pair,
    pub arc: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Findings {
    pub command: String,
    pub nets: Vec<NetSummary>,
    pub pairs: Vec<PairSummary>,
    pub corners: Vec<Corner>,
    pub rule: LimitRule,
    pub slew: Vec<SlewRow>,
    pub elmore: Vec<ElmoreRow>,
    pub kit_points: String,
    pub kit: Vec<KitRow>,
    pub kit_counted: usize,
    pub sta: Vec<StaRow>,
    pub model: Vec<ModelRow>,
    pub misses: Vec<Miss>,
    pub not_run: Vec<(String, String)>,
    /// The folder of the SVG histograms, relative to findings.md.
    pub pictures: String,
}

/// The SVG of a pair's histogram, relative to the results folder.
pub fn picture_name(pair: &str) -> String {
    format!("model_error_{}.svg", pair)
}

fn cell(text: &str) -> String {
    format!("`{}`", text.replace('|', "\\|"))
}

fn ps(seconds: f64) -> String {
    format!("{:.2}", seconds * 1e12)
}

fn pct(fraction: f64) -> String {
    format!("{:+.1}%", 100.0 * fraction)
}

/// A time in a limit's library unit with four decimals.
fn library_time(seconds: f64, limit: &Limit) -> String {
    format!("{:.4}", seconds / limit.time_unit)
}

/// A twin's library label, or the cell's own name for a cell of neither library.
fn label(twin: &str) -> &str {
    Library::of_cell(twin).map(Library::label).unwrap_or(twin)
}

fn place(row: &Row) -> String {
    format!("{} {} {}, {} ps, {} fF", label(&row.twin), row.load, row.edge.name(), (row.transition * 1e12).round(), (row.cload * 1e15).round())
}

/// The heading of the slew table, which `odrin report --verify` reads back.
pub const SLEW_COLUMNS: [&str; 12] =
    ["Net", "Corner", "Pair", "Load pin", "Receiver", "hd slew", "hd limit", "hd margin", "hdll slew", "hdll limit", "hdll margin", "Meets"];

pub const SLEW_HEADING: &str = "## Which twin meets the slew limit";
pub const SUMMARY_HEADING: &str = "## Summary";
pub const NETS_HEADING: &str = "## Nets and pairs";

fn table(out: &mut String, columns: &[&str]) {
    let _ = writeln!(out, "| {} |", columns.join(" | "));
    let _ = writeln!(out, "|{}", "---|".repeat(columns.len()));
}

/// For each net and corner, the pairs whose twins meet the limit at every
/// load pin: both, only one, or neither.
fn summary(findings: &Findings) -> String {
    let mut out = String::new();
    table(&mut out, &["Net", "Corner", "Both twins meet", "Only hd meets", "Only hdll meets", "Neither meets"]);
    let mut groups: Vec<(&str, &str)> = Vec::new();
    for row in &findings.slew {
        if !groups.contains(&(row.net.as_str(), row.corner.as_str())) {
            groups.push((&row.net, &row.corner));
        }
    }
    for (net, corner) in groups {
        let mut columns: [Vec<String>; 4] = Default::default();
        for summary in &findings.pairs {
            let name = summary.pair.name();
            let rows: Vec<&SlewRow> = findings.slew.iter().filter(|r| r.net == net && r.corner == corner && r.pair == name).collect();
            if rows.is_empty() {
                continue;
            }
            let hd = rows.iter().all(|r| r.twins[0].meets());
            let hdll = rows.iter().all(|r| r.twins[1].meets());
            let column = match (hd, hdll) {
                (true, true) => 0,
                (true, false) => 1,
                (false, true) => 2,
                (false, false) => 3,
            };
            columns[column].push(name.to_string());
        }
        let [both, hd, hdll, neither] = columns.map(|names| names.join(", "));
        let _ = writeln!(out, "| {} | {} | {} | {} | {} | {} |", cell(net), corner, both, hd, hdll, neither);
    }
    out
}

/// A limit's time unit as a label: `ns` for Liberty's `1ns`.
fn unit(limit: &Limit) -> String {
    let name = compare::unit_name(limit.time_unit, "s");
    name.strip_prefix('1').filter(|rest| rest.starts_with(|c: char| c.is_ascii_alphabetic())).map(String::from).unwrap_or(name)
}

/// findings.md, from the findings.
pub fn render(findings: &Findings) -> String {
    let mut out = String::new();
    let corners: Vec<&str> = findings.corners.iter().map(|c| c.name.as_str()).collect();
    let _ = writeln!(out, "# Findings: hd and hdll twins on {} nets\n", findings.nets.len());
    let _ = writeln!(out, "Written by `{}`. Do not edit: run the command again.\n", findings.command);
    let _ = writeln!(
        out,
        "Each net was driven from the sky130_fd_sc_hd cell and from its sky130_fd_sc_hdll twin of every pair, in ngspice with the kit's transistor netlists at {}, on the full net and on its PRIMA model. The grid has 12 points (input slews of 15, 60, 250 and 900 ps from 20 to 80%, each with 1, 7 and 33 fF at every load pin) and both output edges. Where a point is named, its input transition is in the driving twin's definition, so hdll's read 20, 80, 333 and 1200 ps. OpenSTA timed the same points with the shipped Liberty and the net's SPEF. Times are in the libraries' units, and a slew is the 20 to 80% time divided by the library's `slew_derate_from_library` (1.0 for hd, 0.75 for hdll).\n",
        corners.join(", ")
    );
    let _ = writeln!(out, "{}\n", SUMMARY_HEADING);
    if findings.slew.is_empty() {
        let _ = writeln!(out, "No net was simulated, so there is no answer. The last section says why.\n");
    } else {
        let _ = writeln!(
            out,
            "A twin meets the slew limit on a net at a corner when the slew at every load pin stays within the limit at every grid point and edge. The limits and the margins are in the section below.\n"
        );
        let _ = writeln!(out, "{}", summary(findings));
    }

    // nets, pairs and corners
    let _ = writeln!(out, "{}\n", NETS_HEADING);
    table(&mut out, &["Net", "File", "Load pins", "R (ohm)", "C (fF)", "Model", "Left out"]);
    for net in &findings.nets {
        let _ = writeln!(
            out,
            "| {} | {} | {} | {:.1} | {:.2} | {} | {} |",
            cell(&net.name),
            cell(&net.file),
            net.loads,
            net.ohms,
            net.farads * 1e15,
            net.model,
            net.left_out.as_deref().unwrap_or("no")
        );
    }
    out.push('\n');
    table(&mut out, &["Pair", "hd cell", "hdll cell", "Arc"]);
    for summary in &findings.pairs {
        let _ = writeln!(out, "| {} | {} | {} | {} |", summary.pair.name(), summary.pair.hd, summary.pair.hdll, summary.arc);
    }
    out.push('\n');
    table(&mut out, &["Corner", "Process", "Supply (V)", "Temperature (C)"]);
    for corner in &findings.corners {
        let _ = writeln!(out, "| {} | {} | {} | {} |", corner.name, corner.process, corner.vdd, corner.temp);
    }
    out.push('\n');

    // slew limit
    let _ = writeln!(out, "{}\n", SLEW_HEADING);
    if findings.slew.is_empty() {
        let _ = writeln!(out, "No net was simulated, so no slew was measured.\n");
    } else {
        let mut sources: Vec<String> = Vec::new();
        for row in &findings.slew {
            for twin in &row.twins {
                let value = library_time(twin.limit.seconds, &twin.limit);
                let text =
                    format!("{} at {}, {} {}", twin.limit.source, row.corner, value.trim_end_matches('0').trim_end_matches('.'), unit(&twin.limit));
                if !sources.contains(&text) {
                    sources.push(text);
                }
            }
        }
        let rule = match &findings.rule {
            LimitRule::Given(seconds) => format!("The limit is the one you gave, {} ps, at every load pin.", seconds * 1e12),
            LimitRule::Liberty => "The limit of a load pin is the receiving pin's `max_transition` where the SPEF names the receiving cell (`*D` on the pin's `*I` entry) and its Liberty gives one, and else the receiving library's `default_max_transition`.".to_string(),
        };
        let _ = writeln!(out, "{} These limits were used: {}.\n", rule, sources.join("; "));
        let _ = writeln!(
            out,
            "Each slew is the largest over the 12 points and both edges of the full net, and the margin is the limit less that slew. A twin meets the limit at a pin when its margin is not negative. Where the Receiver column names no cell, as at a macro's output port, each twin is judged in its own library, so the hd slew is in hd's definition and the hdll slew in hdll's. Where it names a cell, both twins' slews are in that cell's library's definition. Slews, limits and margins are in {}.\n",
            unit(&findings.slew[0].twins[0].limit)
        );
        table(&mut out, &SLEW_COLUMNS);
        for row in &findings.slew {
            let [hd, hdll] = &row.twins;
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} | {} | {} | {} | {:+.4} | {} | {} | {:+.4} | {} |",
                cell(&row.net),
                row.corner,
                row.pair,
                cell(&row.load),
                hd.limit.receiver,
                library_time(hd.worst, &hd.limit),
                library_time(hd.limit.seconds, &hd.limit),
                hd.margin() / hd.limit.time_unit,
                library_time(hdll.worst, &hdll.limit),
                library_time(hdll.limit.seconds, &hdll.limit),
                hdll.margin() / hdll.limit.time_unit,
                row.verdict()
            );
        }
        out.push('\n');
    }

    // Elmore
    let flagged: usize = findings.elmore.iter().map(|r| r.flagged.len()).sum();
    let points: usize = findings.elmore.iter().map(|r| r.points).sum();
    let _ = writeln!(out, "## Where Elmore is optimistic\n");
    if findings.elmore.is_empty() {
        let _ = writeln!(out, "No net was simulated, so no wire delay was measured.\n");
    } else {
        let _ = writeln!(
            out,
            "The Elmore delay of a load pin is the first moment of the net's voltage transfer from the driver's output pin, with the point's load at every load pin. It is optimistic where the wire delay that ngspice measures on the full net, from the driver's output pin to the load pin, exceeds it by more than max(2 ps, 5% of the wire delay). That happened at {} of {} points (every twin, edge and grid point). The table gives, for each net and corner, the point whose wire delay lies furthest above Elmore, or closest below it.\n",
            flagged, points
        );
        table(&mut out, &["Net", "Corner", "Points", "Optimistic", "Wire delay (ps)", "Elmore (ps)", "Wire less Elmore (ps)", "At"]);
    }
    for row in &findings.elmore {
        let point = &row.closest;
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {} | {} | {:+.2} | {} {} |",
            cell(&row.net),
            row.corner,
            row.points,
            row.flagged.len(),
            ps(point.row.full.wire),
            ps(point.elmore),
            point.shortfall() * 1e12,
            kit::short_name(&point.row.twin),
            place(&point.row)
        );
    }
    out.push('\n');
    let listed: Vec<&ElmorePoint> = findings.elmore.iter().flat_map(|r| r.flagged.iter()).collect();
    if !listed.is_empty() {
        let _ = writeln!(out, "Every point where Elmore is optimistic:\n");
        table(&mut out, &["Net", "Corner", "Twin", "Load pin", "Edge", "Input (ps)", "Load (fF)", "Wire delay (ps)", "Elmore (ps)", "Short by"]);
        for point in listed {
            let row = &point.row;
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} | {} | {:.0} | {:.0} | {} | {} | {} ps ({:.1}%) |",
                cell(&row.net),
                row.corner,
                row.twin,
                cell(&row.load),
                row.edge.name(),
                row.transition * 1e12,
                row.cload * 1e15,
                ps(row.full.wire),
                ps(point.elmore),
                ps(point.shortfall()),
                100.0 * point.shortfall() / row.full.wire
            );
        }
        out.push('\n');
    }

    // kit tables
    let _ = writeln!(out, "## Kit tables against ngspice\n");
    let disagreeing: Vec<&KitRow> = findings.kit.iter().filter(|r| r.over > 0).collect();
    if findings.kit.is_empty() {
        let _ = writeln!(out, "The kit tables were not run. The last section says why.\n");
    } else {
        let _ = writeln!(
            out,
            "Each cell of the pairs was driven into a lumped load at its own tables' index points ({}), with an input ramp whose 20 to 80% time is the table's transition times the library's derate. A table value disagrees with ngspice where |ngspice - table| / |table| exceeds {}%. {} of the {} cell, corner, edge and figure groups hold such a point, and those are listed, with the largest disagreement (sign kept, positive where ngspice is slower), the table and ngspice figures there, and the signed median over the group. Note that a delay near zero, which the tables hold for a slow input into a light load, gives a large share from a few picoseconds. These are the kit's own figures: they are reported and never gated.\n",
            findings.kit_points,
            KIT_FLAG_PCT,
            disagreeing.len(),
            findings.kit_counted
        );
    }
    if !disagreeing.is_empty() {
        table(
            &mut out,
            &["Cell", "Corner", "Edge", "Figure", "Over 10%", "Largest", "At index (transition, load)", "Table (ps)", "ngspice (ps)", "Median"],
        );
        for row in disagreeing {
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} | {} of {} | {:+.1}% | ({}, {}): {:.1} ps, {:.2} fF | {} | {} | {:+.1}% |",
                row.cell,
                row.corner,
                row.edge.name(),
                row.kind.name(),
                row.over,
                row.points,
                row.worst.error_pct,
                row.worst.position.0,
                row.worst.position.1,
                row.worst.transition * 1e12,
                row.worst.load * 1e15,
                ps(row.worst.table),
                ps(row.worst.simulated),
                row.median
            );
        }
        out.push('\n');
    }

    // sta
    let _ = writeln!(out, "## sta against ngspice\n");
    let _ = writeln!(
        out,
        "The departure is (sta - ngspice) / ngspice on the full net, of the stage delay (input pin to load pin) and of the load pin's slew. Each entry is the largest over the nets, load pins, edges and points, with its sign, so a positive entry means that sta is slower than the transistors. {}.\n",
        compare::PRIMA_NOTE
    );
    if findings.sta.is_empty() {
        let _ = writeln!(out, "No net was simulated, so sta was not run.\n");
    } else {
        table(&mut out, &["Pair", "Corner", "Calculator", "hd stage", "hd slew", "hdll stage", "hdll slew"]);
    }
    for row in &findings.sta {
        let [a, b, c, d] = &row.departures;
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {} | {} | {} |",
            row.pair,
            row.corner,
            CALCULATORS[row.calculator],
            pct(a.0),
            pct(b.0),
            pct(c.0),
            pct(d.0)
        );
    }
    out.push('\n');

    // model error
    let _ = writeln!(out, "## Model error\n");
    let _ = writeln!(
        out,
        "The error ratio of a figure is |reduced - full| / max(2 ps, 5% of |full|), over the stage delay, the wire delay and the slew, so a ratio above 1 is a miss. The histograms count every figure of both twins at every net, corner, load pin, edge and point, those of a missed net too. Each pair's histogram is also drawn in `{}/`.\n",
        findings.pictures
    );
    if findings.model.is_empty() {
        let _ = writeln!(out, "No net was simulated, so no model was played back.\n");
    } else {
        table(&mut out, &["Pair", "Figures", "Above 1", "Worst ratio", "At"]);
    }
    for row in &findings.model {
        let _ = writeln!(
            out,
            "| {} | {} | {} | {:.4} | {} {} at {}, {} |",
            row.pair,
            row.counts.iter().sum::<usize>(),
            row.counts[6],
            row.worst.ratio,
            cell(&row.worst.row.net),
            row.worst.figure,
            row.worst.row.corner,
            place(&row.worst.row)
        );
    }
    out.push('\n');
    for row in &findings.model {
        let _ = writeln!(out, "{} ([SVG](<{}/{}>)):\n", row.pair, findings.pictures, picture_name(&row.pair));
        let _ = writeln!(out, "```\n{}```\n", histogram::text(&row.counts));
    }

    // what is missing
    let _ = writeln!(out, "## Not run, and left out\n");
    let mut lines = Vec::new();
    for miss in &findings.misses {
        lines.push(format!(
            "- `{}` is left out of the sections above, because its model misses: error ratio {:.3} of the {} at {}, {}.",
            miss.net,
            miss.worst.ratio,
            miss.worst.figure,
            miss.worst.row.corner,
            place(&miss.worst.row)
        ));
    }
    for (what, why) in &findings.not_run {
        lines.push(format!("- {}: {}", what, why));
    }
    lines.push(format!("- OpenSTA's `prima` calculator: {}.", compare::PRIMA_NOTE.trim_start_matches("OpenSTA's prima calculator ")));
    let _ = writeln!(out, "{}", lines.join("\n"));
    out
}

/// The pairs' arcs at one corner, as the decks drive them.
pub fn arc_text(pair: &Pair, corner: &Corner) -> Result<String, String> {
    let (driver, _) = crate::stage::driver(&pair.hd, corner)?;
    let mut text = format!("{} to {}{}", driver.input, driver.output, if driver.inverting { ", inverting" } else { "" });
    if !driver.side.is_empty() {
        let held: Vec<String> = driver.side.iter().map(|(pin, high)| format!("{} = {}", pin, *high as u8)).collect();
        let _ = write!(text, ", {}", held.join(", "));
    }
    Ok(text)
}
