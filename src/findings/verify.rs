// Findings against a fresh simulation

use std::path::Path;

use crate::findings::compare::{self, Twin};
use crate::findings::report::{self, LimitRule, SLEW_COLUMNS, SLEW_HEADING, SlewPoint, SlewRow};
use crate::findings::runs::{self, FIT_SLEW};
use crate::kit::{self, Library, pairs};
use crate::model::red::{self, OrderRequest};
use crate::sim::deck::Figure;

/// A slew of findings.md agrees with a fresh simulation within half of its
/// last printed digit (0.1 ps in ns) plus 0.01% of the fresh figure. The
/// same deck gives the same figures on the same ngspice, so the share only
/// covers another host's floating point.
pub const PRINTED: f64 = 0.05e-12;
pub const SHARE: f64 = 1e-4;

/// A margin agrees with its limit less its slew within three printed halves,
/// in library units.
pub const MARGIN_ROUNDING: f64 = 1.5e-4;

pub fn tolerance(fresh: f64) -> f64 {
    PRINTED + SHARE * fresh.abs()
}

/// The cells of a Markdown table line, with `\|` taken as a bar inside a cell
/// and the backticks around a name taken off.
pub fn cells(line: &str) -> Option<Vec<String>> {
    let inner = line.trim().strip_prefix('|')?.strip_suffix('|')?;
    let mut out = Vec::new();
    let mut current = String::new();
    let mut chars = inner.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            '\\' if chars.peek() == Some(&'|') => {
                current.push('|');
                chars.next();
            }
            '|' => out.push(std::mem::take(&mut current)),
            c => current.push(c),
        }
    }
    out.push(current);
    Some(
        out.into_iter()
            .map(|cell| {
                let cell = cell.trim();
                cell.strip_prefix('`').and_then(|c| c.strip_suffix('`')).unwrap_or(cell).to_string()
            })
            .collect(),
    )
}

/// The tables of a section, each as its heading row and body rows.
fn tables(text: &str, heading: &str) -> Result<Vec<(Vec<String>, Vec<Vec<String>>)>, String> {
    let start = text.lines().position(|l| l.trim() == heading).ok_or_else(|| format!("no section '{}'", heading))?;
    let mut out: Vec<(Vec<String>, Vec<Vec<String>>)> = Vec::new();
    let mut lines = text.lines().enumerate().skip(start + 1).peekable();
    while let Some((index, line)) = lines.next() {
        if line.starts_with("## ") {
            break;
        }
        if !line.trim_start().starts_with('|') {
            continue;
        }
        let head = cells(line).ok_or_else(|| format!("line {}: a table row must end with a bar", index + 1))?;
        match lines.next() {
            Some((_, rule)) if rule.trim_start().starts_with("|---") => {}
            _ => return Err(format!("line {}: a table heading without its rule line", index + 1)),
        }
        let mut body = Vec::new();
        while let Some((index, line)) = lines.peek().copied() {
            if !line.trim_start().starts_with('|') {
                break;
            }
            lines.next();
            let row = cells(line).ok_or_else(|| format!("line {}: a table row must end with a bar", index + 1))?;
            if row.len() != head.len() {
                return Err(format!("line {}: {} cells under a heading of {}", index + 1, row.len(), head.len()));
            }
            body.push(row);
        }
        out.push((head, body));
    }
    Ok(out)
}

/// One row of the slew table as findings.md gives it.
#[derive(Debug, Clone, PartialEq)]
pub struct Written {
    pub net: String,
    pub corner: String,
    pub pair: String,
    pub load: String,
    /// hd, then hdll, in library time units.
    pub slews: [f64; 2],
    pub limits: [f64; 2],
    pub margins: [f64; 2],
    /// Whether each margin is printed with a minus sign, so that twin misses.
    pub short: [bool; 2],
    pub verdict: String,
}

/// The rows of the slew table.
pub fn written_slews(text: &str) -> Result<Vec<Written>, String> {
    let found = tables(text, SLEW_HEADING)?;
    let (_, body) = found
        .iter()
        .find(|(head, _)| head.iter().map(String::as_str).eq(SLEW_COLUMNS.iter().copied()))
        .ok_or("the slew section has no table with the slew columns")?;
    let mut out = Vec::new();
    for row in body {
        let number = |index: usize| {
            row[index].parse::<f64>().map_err(|_| format!("{} '{}' of {} at {} is not a number", SLEW_COLUMNS[index], row[index], row[0], row[1]))
        };
        out.push(Written {
            net: row[0].clone(),
            corner: row[1].clone(),
            pair: row[2].clone(),
            load: row[3].clone(),
            slews: [number(5)?, number(8)?],
            limits: [number(6)?, number(9)?],
            margins: [number(7)?, number(10)?],
            short: [row[7].starts_with('-'), row[10].starts_with('-')],
            verdict: row[11].clone(),
        });
    }
    if out.is_empty() {
        return Err("the slew table holds no row".into());
    }
    Ok(out)
}

/// The verdict that a row's margins give.
pub fn verdict_of(short: [bool; 2]) -> &'static str {
    match short {
        [false, false] => "both",
        [false, true] => "hd only",
        [true, false] => "hdll only",
        [true, true] => "neither",
    }
}

/// Every row against itself: each margin is its limit less its slew, and the
/// verdict is the one its margins give. Returns the rows that disagree.
pub fn inconsistent(rows: &[Written]) -> Vec<String> {
    let mut out = Vec::new();
    for row in rows {
        let place = format!("{} at {} with {} on {}", row.net, row.corner, row.pair, row.load);
        for (index, twin) in ["hd", "hdll"].iter().enumerate() {
            let expected = row.limits[index] - row.slews[index];
            if (row.margins[index] - expected).abs() > MARGIN_ROUNDING {
                out.push(format!("{}: the {} margin {} is not the limit {} less the slew {}", place, twin, row.margins[index], row.limits[index], row.slews[index]));
            }
        }
        if row.verdict != verdict_of(row.short) {
            out.push(format!("{}: the margins give '{}', the table says '{}'", place, verdict_of(row.short), row.verdict));
        }
    }
    out
}

/// A net of the nets table: its load pins, and whether it is left out.
#[derive(Debug, Clone, PartialEq)]
pub struct Listed {
    pub net: String,
    pub loads: usize,
    pub left_out: bool,
}

/// The slew table against the nets, pairs and corners that the findings
/// list: one row for every load pin of every net in the sections, every pair
/// and every corner, and none for anything else. Returns what is missing or
/// does not belong.
pub fn incomplete(rows: &[Written], nets: &[Listed], pairs: &[String], corners: &[String]) -> Vec<String> {
    let mut out = Vec::new();
    for row in rows {
        let known = nets.iter().any(|n| n.net == row.net && !n.left_out) && pairs.contains(&row.pair) && corners.contains(&row.corner);
        if !known {
            out.push(format!("{} at {} with {} is not a net, pair and corner of the findings", row.net, row.corner, row.pair));
        }
        if rows.iter().filter(|r| r.net == row.net && r.corner == row.corner && r.pair == row.pair && r.load == row.load).count() > 1 {
            out.push(format!("{} at {} with {} on {} stands more than once", row.net, row.corner, row.pair, row.load));
        }
    }
    for net in nets.iter().filter(|n| !n.left_out) {
        for pair in pairs {
            for corner in corners {
                let found = rows.iter().filter(|r| r.net == net.net && r.corner == *corner && r.pair == *pair).count();
                if found != net.loads {
                    out.push(format!("{} at {} with {}: {} rows for {} load pins", net.net, corner, pair, found, net.loads));
                }
            }
        }
    }
    out
}

/// The summary table against the slew table: for each net and corner, the
/// pairs in each column are those whose rows give that verdict at every pin.
pub fn summary_disagrees(text: &str, rows: &[Written]) -> Result<Vec<String>, String> {
    let found = tables(text, report::SUMMARY_HEADING)?;
    let (_, body) = found.iter().find(|(head, _)| head.first().map(String::as_str) == Some("Net")).ok_or("the summary has no table")?;
    let mut out = Vec::new();
    for line in body {
        let (net, corner) = (&line[0], &line[1]);
        let mut columns: [Vec<String>; 4] = Default::default();
        for pair in crate::lists::once(rows.iter().filter(|r| r.net == *net && r.corner == *corner).map(|r| r.pair.clone())) {
            let own: Vec<&Written> = rows.iter().filter(|r| r.net == *net && r.corner == *corner && r.pair == pair).collect();
            let short = [own.iter().any(|r| r.short[0]), own.iter().any(|r| r.short[1])];
            let column = ["both", "hd only", "hdll only", "neither"].iter().position(|v| *v == verdict_of(short)).expect("a verdict");
            columns[column].push(pair);
        }
        for (index, names) in columns.iter_mut().enumerate() {
            let mut written: Vec<&str> = line[2 + index].split(',').map(str::trim).filter(|n| !n.is_empty()).collect();
            written.sort();
            names.sort();
            if written != names.iter().map(String::as_str).collect::<Vec<_>>() {
                out.push(format!("the summary of {} at {} gives '{}' where the slew table gives '{}'", net, corner, line[2 + index], names.join(", ")));
            }
        }
    }
    for (net, corner) in crate::lists::once(rows.iter().map(|r| (r.net.clone(), r.corner.clone()))) {
        if !body.iter().any(|line| line[0] == net && line[1] == corner) {
            out.push(format!("the summary has no line for {} at {}", net, corner));
        }
    }
    Ok(out)
}

/// The row whose two twins differ most; the first of equal ones.
pub fn most_different(rows: &[Written]) -> Option<&Written> {
    crate::lists::largest(rows, |row| (row.slews[0] - row.slews[1]).abs())
}

/// One column of the table of a section whose first heading is `first`.
fn column_of(text: &[(Vec<String>, Vec<Vec<String>>)], first: &str, column: &str) -> Result<Vec<String>, String> {
    let (head, body) = text.iter().find(|(head, _)| head.first().map(String::as_str) == Some(first)).ok_or_else(|| format!("the section '{}' has no {} table", report::NETS_HEADING, first))?;
    let at = head.iter().position(|h| h == column).ok_or_else(|| format!("the {} table has no column {}", first, column))?;
    Ok(body.iter().map(|row| row[at].clone()).collect())
}

/// The nets of the nets table.
fn listed_nets(text: &[(Vec<String>, Vec<Vec<String>>)]) -> Result<Vec<Listed>, String> {
    let names = column_of(text, "Net", "Net")?;
    let loads = column_of(text, "Net", "Load pins")?;
    let left = column_of(text, "Net", "Left out")?;
    let mut out = Vec::new();
    for ((net, loads), left) in names.into_iter().zip(loads).zip(left) {
        let loads = loads.parse().map_err(|_| format!("the load pins '{}' of {} are not a count", loads, net))?;
        out.push(Listed { net, loads, left_out: left != "no" });
    }
    Ok(out)
}

/// A row of one of the tables of the nets-and-pairs section, by the value of its first cell.
fn lookup<'a>(text: &'a [(Vec<String>, Vec<Vec<String>>)], first: &str, key: &str, column: &str) -> Result<&'a str, String> {
    for (head, body) in text {
        if head.first().map(String::as_str) != Some(first) {
            continue;
        }
        let at = head.iter().position(|h| h == column).ok_or_else(|| format!("the {} table has no column {}", first, column))?;
        return body.iter().find(|row| row[0] == key).map(|row| row[at].as_str()).ok_or_else(|| format!("the {} table has no row {}", first, key));
    }
    Err(format!("the section '{}' has no {} table", report::NETS_HEADING, first))
}

/// The fresh slew row of one net, corner, pair and load pin, the cache bypassed.
pub fn fresh_row(written: &Written, file: &Path, hd: &str, hdll: &str) -> Result<SlewRow, String> {
    let input = runs::read_net_file(file)?;
    if input.net.name != written.net {
        return Err(format!("{} holds net {}, not {}", file.display(), input.net.name, written.net));
    }
    let pair = pairs::parse(&format!("{}:{}", hd, hdll)).map_err(|e| e.to_string())?;
    let corner = kit::corner(&written.corner).map_err(|e| e.to_string())?;
    let model = red::build(&input.net, &file.display().to_string(), OrderRequest::Auto, 0.0, FIT_SLEW).map_err(|e| e.to_string())?;
    let twins: [Twin; 2] = [compare::twin(hd, &corner)?, compare::twin(hdll, &corner)?];
    let checked = compare::simulate(&twins, &model, &input.net, &corner, false)?;

    // the full net's slews at the pin
    let mut points = Vec::new();
    for found in checked.comparisons.iter().filter(|c| c.figure == Figure::Slew && c.load == written.load) {
        let twin = twins.iter().find(|t| t.driver.label == found.driver).ok_or_else(|| format!("ngspice names a driver {}", found.driver))?;
        points.push(SlewPoint {
            net: input.net.name.clone(),
            corner: corner.name.clone(),
            twin: twin.driver.cell.clone(),
            load: found.load.clone(),
            edge: found.edge,
            transition: compare::library_point(twin, (found.slew, found.cload)).0,
            cload: found.cload,
            slew: found.full,
        });
    }
    let (receiver, pin) = input.receiver(&written.load)?;
    let rows = report::slew_rows(
        &points,
        std::slice::from_ref(&pair),
        |point| report::limit_for(&LimitRule::Liberty, &point.twin, &corner, receiver, pin),
        |point| {
            let library = Library::of_cell(&point.twin).map_err(|e| e.to_string())?;
            twins
                .iter()
                .find(|t| Library::of_cell(&t.driver.cell).ok() == Some(library))
                .map(|t| t.header.slew_derate_from_library)
                .ok_or_else(|| format!("{} is neither twin", point.twin))
        },
    )?;
    rows.into_iter().next().ok_or_else(|| format!("ngspice gave no slew at {}", written.load))
}

/// Re-runs the row of the slew table whose twins differ most, with the cache
/// bypassed, and compares both twins' slews with what findings.md says.
pub fn verify(path: &Path, progress: &dyn Fn(&str)) -> Result<String, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    let fail = |e: String| format!("{}: {}", path.display(), e);
    let rows = written_slews(&text).map_err(fail)?;

    // each row against itself, then the row where the twins differ most
    let check = |problems: Vec<String>| -> Result<(), String> {
        if problems.is_empty() {
            return Ok(());
        }
        let shown: Vec<&str> = problems.iter().take(6).map(String::as_str).collect();
        Err(fail(format!("{} disagreements within the findings: {}", problems.len(), shown.join("; "))))
    };
    check(inconsistent(&rows))?;
    let row = most_different(&rows).expect("rows above");
    let corner = kit::corner(&row.corner).map_err(|e| fail(e.to_string()))?;
    let time_unit = kit::read_header(corner.liberty(Library::Hd)).map_err(|e| fail(e.to_string()))?.time_unit;
    let [hd_written, hdll_written] = row.slews.map(|s| s * time_unit);
    let apart = (hd_written - hdll_written).abs();
    if apart <= 2.0 * tolerance(hd_written.max(hdll_written)) {
        return Err(fail(format!(
            "the twins' slews differ by at most {:.2} ps in any row, within what a fresh simulation may move, so a swap of the columns could not be seen",
            apart * 1e12
        )));
    }

    // the slew table against the nets, pairs and corners, and the summary against it
    let section = tables(&text, report::NETS_HEADING).map_err(fail)?;
    let nets = listed_nets(&section).map_err(fail)?;
    let pairs = column_of(&section, "Pair", "Pair").map_err(fail)?;
    let corners = column_of(&section, "Corner", "Corner").map_err(fail)?;
    let mut problems = incomplete(&rows, &nets, &pairs, &corners);
    problems.extend(summary_disagrees(&text, &rows).map_err(fail)?);
    check(problems)?;

    let file = lookup(&section, "Net", &row.net, "File").map_err(fail)?;
    let hd = lookup(&section, "Pair", &row.pair, "hd cell").map_err(fail)?;
    let hdll = lookup(&section, "Pair", &row.pair, "hdll cell").map_err(fail)?;
    progress(&format!(
        "verify: {} at {} with {} on {}, where the twins differ most ({:.2} ps): one ngspice session, the cache bypassed",
        row.net,
        row.corner,
        row.pair,
        row.load,
        apart * 1e12
    ));
    let fresh = fresh_row(row, Path::new(file), hd, hdll)?;
    if fresh.twins.iter().any(|t| t.limit.time_unit != time_unit) {
        return Err(fail(format!("the receiving library's time unit at {} is not that of sky130_fd_sc_hd", row.corner)));
    }
    let mut lines = Vec::new();
    let mut wrong = Vec::new();
    for (twin, written) in fresh.twins.iter().zip([hd_written, hdll_written]) {
        let line = format!("{}: findings {:.4} ns, fresh {:.4} ns", twin.cell, written / time_unit, twin.worst / time_unit);
        if (twin.worst - written).abs() > tolerance(twin.worst) {
            wrong.push(line.clone());
        }
        lines.push(line);
    }
    if !wrong.is_empty() {
        let swapped = (fresh.twins[0].worst - hdll_written).abs() <= tolerance(fresh.twins[0].worst)
            && (fresh.twins[1].worst - hd_written).abs() <= tolerance(fresh.twins[1].worst);
        return Err(format!(
            "{}: the slew row of {} at {} with {} on {} disagrees with a fresh simulation{}: {}",
            path.display(),
            row.net,
            row.corner,
            row.pair,
            row.load,
            if swapped { ", which gives the hd and hdll figures the other way round" } else { "" },
            lines.join("; ")
        ));
    }
    Ok(format!("verified {} at {} with {} on {} against a fresh simulation: {}", row.net, row.corner, row.pair, row.load, lines.join("; ")))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_summary_that_does_not_follow_from_the_slew_table() {
        println!("a summary line that agrees in another order, one with a pair in the wrong column, and a net with no line");
        let rows = vec![written("a", 1.2, 1.6), written("a", 1.0, 1.1), written("b", 1.6, 1.7)];
        let mut rows = rows;
        rows[1].pair = "inv_1".into();
        let text = |lines: &str| {
            format!("{}\n\n| Net | Corner | Both twins meet | Only hd meets | Only hdll meets | Neither meets |\n|---|---|---|---|---|---|\n{}\n## Next\n", report::SUMMARY_HEADING, lines)
        };
        let good = "| `a` | tt_025C_1v80 | inv_1 | buf_4 |  |  |\n| `b` | tt_025C_1v80 |  |  |  | buf_4 |";
        assert!(summary_disagrees(&text(good), &rows).unwrap().is_empty());
        let moved = "| `a` | tt_025C_1v80 | inv_1, buf_4 |  |  |  |\n| `b` | tt_025C_1v80 |  |  |  | buf_4 |";
        assert_eq!(summary_disagrees(&text(moved), &rows).unwrap().len(), 2);
        let missing = "| `a` | tt_025C_1v80 | inv_1 | buf_4 |  |  |";
        assert!(summary_disagrees(&text(missing), &rows).unwrap()[0].contains("no line for b"));
    }

    #[test]
    fn table_cells_with_bars_and_names() {
        println!("cells of a row with an escaped bar and backticks, and a line that is no row");
        assert_eq!(cells("| `net_a` | tt | `u1\\|a:A` | 0.1 |").unwrap(), ["net_a", "tt", "u1|a:A", "0.1"]);
        assert!(cells("| open").is_none());
    }

    fn written(net: &str, hd: f64, hdll: f64) -> Written {
        Written {
            net: net.into(),
            corner: "tt_025C_1v80".into(),
            pair: "buf_4".into(),
            load: "ld0".into(),
            slews: [hd, hdll],
            limits: [1.5, 1.5],
            margins: [1.5 - hd, 1.5 - hdll],
            short: [hd > 1.5, hdll > 1.5],
            verdict: verdict_of([hd > 1.5, hdll > 1.5]).into(),
        }
    }

    #[test]
    fn rows_that_disagree_with_themselves() {
        println!("a margin off by 0.0002, a margin just inside its rounding, a verdict against the margins, a missing and a doubled row");
        let mut rows = vec![written("a", 1.2, 1.6), written("b", 1.0, 1.1)];
        assert!(inconsistent(&rows).is_empty());
        rows[0].margins[0] += 0.0002;
        rows[1].margins[1] += 0.00014;
        let found = inconsistent(&rows);
        assert_eq!(found.len(), 1, "{:?}", found);
        assert!(found[0].starts_with("a at"));
        rows[0].margins[0] -= 0.0002;
        rows[0].verdict = "both".into();
        assert!(inconsistent(&rows)[0].contains("'hd only'"));

        let nets = [Listed { net: "a".into(), loads: 1, left_out: false }, Listed { net: "b".into(), loads: 1, left_out: false }];
        let (pairs, corners) = (vec!["buf_4".to_string()], vec!["tt_025C_1v80".to_string()]);
        let rows = vec![written("a", 1.2, 1.6), written("b", 1.0, 1.1)];
        assert!(incomplete(&rows, &nets, &pairs, &corners).is_empty());
        assert_eq!(incomplete(&rows[..1], &nets, &pairs, &corners).len(), 1);
        let doubled = vec![rows[0].clone(), rows[0].clone(), rows[1].clone()];
        assert!(!incomplete(&doubled, &nets, &pairs, &corners).is_empty());
        let left = [Listed { net: "a".into(), loads: 1, left_out: false }, Listed { net: "b".into(), loads: 1, left_out: true }];
        assert_eq!(incomplete(&rows, &left, &pairs, &corners).len(), 1, "a row of a net that is left out");
    }

    #[test]
    fn the_most_different_row_in_either_order() {
        println!("rows apart by 0.125, 0.375 (hdll above) and 0.375 (hd above), in both orders: the first of equal ones");
        let rows = vec![written("a", 0.125, 0.25), written("b", 0.5, 0.875), written("c", 1.375, 1.0)];
        assert_eq!(most_different(&rows).unwrap().net, "b");
        let reversed: Vec<Written> = rows.iter().rev().cloned().collect();
        assert_eq!(most_different(&reversed).unwrap().net, "c");
        let rows = vec![written("a", 0.10, 0.13), written("b", 0.20, 0.21)];
        assert_eq!(most_different(&rows).unwrap().net, "a");
        let reversed: Vec<Written> = rows.iter().rev().cloned().collect();
        assert_eq!(most_different(&reversed).unwrap().net, "a");
        assert!(most_different(&[]).is_none());
    }

    #[test]
    fn the_tolerance_just_past_its_edge() {
        println!("a fresh 100 ps slew, whose allowance is 0.06 ps, against findings 0.059 ps and 0.061 ps off");
        let fresh: f64 = 100e-12;
        assert!((tolerance(fresh) - 0.06e-12).abs() < 1e-18);
        assert!(0.059e-12 <= tolerance(fresh) && 0.061e-12 > tolerance(fresh));
    }

    #[test]
    fn a_garbled_slew_table_is_refused() {
        println!("findings with no slew section, a short row, a bad number and no rows");
        let head = format!("{}\n\n| {} |\n|{}\n", SLEW_HEADING, SLEW_COLUMNS.join(" | "), "---|".repeat(SLEW_COLUMNS.len()));
        let good = "| `n` | tt_025C_1v80 | buf_4 | `ld0` | none named | 0.1000 | 1.5000 | +1.4000 | 0.1200 | 1.5000 | +1.3800 | both |\n";
        assert_eq!(written_slews(&format!("{}{}", head, good)).unwrap()[0].slews, [0.1, 0.12]);
        for text in [
            "# nothing\n".to_string(),
            format!("{}| `n` | tt | buf_4 |\n", head),
            format!("{}{}", head, good.replace("0.1200", "0.12OO")),
            head.clone(),
        ] {
            assert!(written_slews(&text).is_err(), "{}", text);
        }
    }
}
