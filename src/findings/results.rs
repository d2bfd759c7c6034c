// Results read back

use std::path::Path;

use crate::findings::compare::{self, Figures, Row};
use crate::kit::Library;
use crate::kit_tables::{self, Entry, Kind};
use crate::sim::deck::Edge;
use crate::sta::CALCULATORS;

/// The fields of one CSV line. A field in double quotes may hold commas and
/// doubled quotes.
pub fn split_line(line: &str) -> Result<Vec<String>, String> {
    let mut fields = Vec::new();
    let mut chars = line.chars().peekable();
    loop {
        let mut field = String::new();
        if chars.peek() == Some(&'"') {
            chars.next();
            loop {
                match chars.next() {
                    Some('"') if chars.peek() == Some(&'"') => {
                        chars.next();
                        field.push('"');
                    }
                    Some('"') => break,
                    Some(c) => field.push(c),
                    None => return Err("a quoted field is not closed".into()),
                }
            }
            match chars.next() {
                None => {
                    fields.push(field);
                    return Ok(fields);
                }
                Some(',') => fields.push(field),
                Some(c) => return Err(format!("'{}' follows a quoted field", c)),
            }
        } else {
            loop {
                match chars.next() {
                    None => {
                        fields.push(field);
                        return Ok(fields);
                    }
                    Some(',') => break,
                    Some('"') => return Err("a quote inside an unquoted field".into()),
                    Some(c) => field.push(c),
                }
            }
            fields.push(field);
        }
    }
}

/// The size in SI of a Liberty unit as the CSV spells it (`1ns`, `1pF`).
pub fn unit_value(text: &str, base: &str) -> Option<f64> {
    let stem = text.strip_suffix(base)?;
    let at = stem.find(|c: char| !(c.is_ascii_digit() || c == '.'))?;
    let count: f64 = stem[..at].parse().ok()?;
    let scale = match &stem[at..] {
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    };
    (count > 0.0).then_some(count * scale)
}

fn number(text: &str, column: &str) -> Result<f64, String> {
    text.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| format!("{} '{}' is not a number", column, text))
}

fn edge(text: &str) -> Result<Edge, String> {
    match text {
        "rise" => Ok(Edge::Rise),
        "fall" => Ok(Edge::Fall),
        other => Err(format!("edge '{}' is neither rise nor fall", other)),
    }
}

/// The rows of a compare CSV, as `compare::csv` writes them. A missing file,
/// another header, a short line or a field that does not parse fails, with
/// the file and line. Grid points are numbered in the order of each group.
pub fn read_compare(path: &Path) -> Result<Vec<Row>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    parse_compare(&text).map_err(|e| format!("{}:{}", path.display(), e))
}

/// The fields of every line under a header that must be `columns`, with the
/// number of each line. A table with no line under its header fails.
fn records(text: &str, columns: &str, what: &str) -> Result<Vec<(usize, Vec<String>)>, String> {
    let count = columns.split(',').count();
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header == columns => {}
        Some((_, header)) => return Err(format!("1: the header is not that of a {}: {}", what, header)),
        None => return Err("1: the file is empty".into()),
    }
    let mut out = Vec::new();
    for (index, line) in lines {
        let fields = split_line(line).map_err(|e| format!("{}: {}", index + 1, e))?;
        if fields.len() != count {
            return Err(format!("{}: {} fields where the header has {}", index + 1, fields.len(), count));
        }
        out.push((index + 1, fields));
    }
    if out.is_empty() {
        return Err(format!("2: the {} holds no line under its header", what));
    }
    Ok(out)
}

pub fn parse_compare(text: &str) -> Result<Vec<Row>, String> {
    let columns = compare::columns();
    let mut rows: Vec<Row> = Vec::new();
    for (number_of_line, fields) in records(text, &columns.join(","), "compare table")? {
        let fail = |message: String| format!("{}: {}", number_of_line, message);
        let value = |column: usize| number(&fields[column], &columns[column]).map_err(fail);
        let time_unit = unit_value(&fields[7], "s").ok_or_else(|| fail(format!("time unit '{}'", fields[7])))?;
        let capacitance_unit = unit_value(&fields[8], "F").ok_or_else(|| fail(format!("capacitive unit '{}'", fields[8])))?;
        let figures = |first: usize| -> Result<Figures, String> {
            Ok(Figures { stage: value(first)? * time_unit, wire: value(first + 1)? * time_unit, slew: value(first + 2)? * time_unit })
        };
        let mut sta = Vec::new();
        for calculator in 0..CALCULATORS.len() {
            sta.push(figures(15 + 3 * calculator)?);
        }
        let departures_at = 15 + 3 * CALCULATORS.len();
        for column in departures_at..columns.len() {
            value(column)?;
        }
        let mut row = Row {
            net: fields[0].clone(),
            corner: fields[1].clone(),
            twin: fields[2].clone(),
            load: fields[3].clone(),
            edge: edge(&fields[4]).map_err(fail)?,
            point: 0,
            transition: value(5)? * time_unit,
            cload: value(6)? * capacitance_unit,
            time_unit,
            capacitance_unit,
            full: figures(9)?,
            reduced: figures(12)?,
            sta,
        };
        Library::of_cell(&row.twin).map_err(|e| fail(e.to_string()))?;
        if row.full.stage <= 0.0 || row.full.slew <= 0.0 {
            return Err(fail(format!("the full net's stage delay {} and slew {} must be positive", fields[9], fields[11])));
        }
        row.point = rows
            .iter()
            .filter(|r| r.net == row.net && r.corner == row.corner && r.twin == row.twin && r.load == row.load && r.edge == row.edge)
            .count();
        rows.push(row);
    }
    Ok(rows)
}

/// The entries of a kit-table CSV, as `kit_tables::run` writes them, with
/// the same refusals as `read_compare`.
pub fn read_kit(path: &Path) -> Result<Vec<Entry>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    parse_kit(&text).map_err(|e| format!("{}:{}", path.display(), e))
}

pub fn parse_kit(text: &str) -> Result<Vec<Entry>, String> {
    let columns: Vec<&str> = kit_tables::CSV_COLUMNS.split(',').collect();
    let mut entries = Vec::new();
    for (number_of_line, fields) in records(text, kit_tables::CSV_COLUMNS, "kit-table CSV")? {
        let fail = |message: String| format!("{}: {}", number_of_line, message);
        let value = |column: usize| number(&fields[column], columns[column]).map_err(fail);
        let position = |column: usize| {
            fields[column]
                .parse::<usize>()
                .ok()
                .filter(|&p| p > 0)
                .ok_or_else(|| fail(format!("{} '{}' is not an index position", columns[column], fields[column])))
        };
        let cell = fields[0].clone();
        let library = Library::of_cell(&cell).map_err(|e| fail(e.to_string()))?;
        let label = library.label();
        if fields[1] != label {
            return Err(fail(format!("{} is a cell of {}, not of {}", cell, label, fields[1])));
        }
        let kind = match fields[3].as_str() {
            "delay" => Kind::Delay,
            "transition" => Kind::Transition,
            other => return Err(fail(format!("figure '{}' is neither delay nor transition", other))),
        };
        let table = value(8)? * 1e-12;
        if table == 0.0 {
            return Err(fail("table value 0 ps, so no relative error can be taken".into()));
        }
        entries.push(Entry {
            pair: crate::kit::short_name(&cell).to_string(),
            cell,
            label: label.to_string(),
            edge: edge(&fields[2]).map_err(fail)?,
            kind,
            position: (position(4)?, position(5)?),
            transition: value(6)? * 1e-12,
            load: value(7)? * 1e-15,
            table,
            simulated: value(9)? * 1e-12,
            error_pct: value(10)?,
        });
    }
    Ok(entries)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fields_with_quotes_and_commas() {
        println!("plain, quoted, doubled quotes, an empty last field, and an unclosed quote");
        assert_eq!(split_line("a,b,c").unwrap(), ["a", "b", "c"]);
        assert_eq!(split_line("\"u1,a\",\"say \"\"x\"\"\",").unwrap(), ["u1,a", "say \"x\"", ""]);
        assert!(split_line("\"open,b").is_err());
        assert!(split_line("a\"b,c").is_err());
        assert!(split_line("\"a\"b,c").is_err());
    }

    #[test]
    fn units_as_liberty_spells_them() {
        println!("1ns, 1pF, 10ps, and units that are not");
        assert_eq!(unit_value("1ns", "s"), Some(1e-9));
        assert_eq!(unit_value("1pF", "F"), Some(1e-12));
        assert_eq!(unit_value("10ps", "s"), Some(10e-12));
        for bad in ["ns", "1xs", "1n", "0ns", "1.2.3ns"] {
            assert_eq!(unit_value(bad, "s"), None, "{}", bad);
        }
    }

    #[test]
    fn a_compare_table_reads_back_as_written() {
        println!("a written row read back, and a table with a short line, a bad number, a bad edge and no row");
        let figures = |stage: f64| Figures { stage, wire: stage / 10.0, slew: stage / 2.0 };
        let row = Row {
            net: "net_branch3".into(),
            corner: "tt_025C_1v80".into(),
            twin: "sky130_fd_sc_hdll__buf_4".into(),
            load: "u1,a".into(),
            edge: Edge::Fall,
            point: 0,
            transition: 20e-12,
            cload: 7e-15,
            time_unit: 1e-9,
            capacitance_unit: 1e-12,
            full: figures(100e-12),
            reduced: figures(101e-12),
            sta: vec![figures(110e-12), figures(90e-12)],
        };
        let text = compare::csv(&[row.clone(), row.clone()]);
        let back = parse_compare(&text).unwrap();
        assert_eq!(back.len(), 2);
        assert_eq!((back[0].point, back[1].point), (0, 1));
        assert_eq!(back[0].load, "u1,a");
        assert!((back[0].full.stage - 100e-12).abs() < 1e-18 && (back[0].sta[1].slew - 45e-12).abs() < 1e-18);
        assert!((back[0].cload - 7e-15).abs() < 1e-21 && (back[0].transition - 20e-12).abs() < 1e-18);

        let header = text.lines().next().unwrap();
        let line = text.lines().nth(1).unwrap();
        for (what, garbled) in [
            ("short line", format!("{}\n{}\n", header, &line[..line.len() - 6])),
            ("bad number", format!("{}\n{}\n", header, line.replace(",0.100000,", ",0.1O0000,"))),
            ("bad edge", format!("{}\n{}\n", header, line.replace(",fall,", ",down,"))),
            ("other header", format!("{}\n{}\n", header.replace("full_wire", "full_wires"), line)),
            ("no row", format!("{}\n", header)),
            ("empty", String::new()),
        ] {
            let error = parse_compare(&garbled).unwrap_err();
            println!("  {}: {}", what, error);
        }
    }

    #[test]
    fn a_kit_table_reads_back_and_refuses_garbled_lines() {
        println!("a kit-table CSV line read back, a negative table delay, then a wrong library, a bad figure, a zero or garbled table value and position 0");
        let line = "sky130_fd_sc_hd__inv_1,hd,fall,delay,3,5,53.1329,25.4232,101.2000,95.1000,-6.028";
        let text = format!("{}\n{}\n", kit_tables::CSV_COLUMNS, line);
        let entries = parse_kit(&text).unwrap();
        assert_eq!(entries[0].pair, "inv_1");
        assert_eq!(entries[0].position, (3, 5));
        assert!((entries[0].table - 101.2e-12).abs() < 1e-18 && (entries[0].error_pct + 6.028).abs() < 1e-12);
        let negative = line.replace(",101.2000,95.1000,-6.028", ",-4.7199,-3.1000,34.320");
        assert!((parse_kit(&format!("{}\n{}\n", kit_tables::CSV_COLUMNS, negative)).unwrap()[0].table + 4.7199e-12).abs() < 1e-18);
        for garbled in [
            line.replace(",hd,", ",hdll,"),
            line.replace(",delay,", ",slew,"),
            line.replace(",101.2000,", ",0.0000,"),
            line.replace(",101.2000,", ",x,"),
            line.replace(",3,5,", ",0,5,"),
            line.replace("-6.028", "-6.028,1"),
        ] {
            let error = parse_kit(&format!("{}\n{}\n", kit_tables::CSV_COLUMNS, garbled)).unwrap_err();
            println!("  {}", error);
        }
        assert!(read_kit(Path::new("tests/cases/no_such_kit_tables.csv")).is_err());
    }
}
