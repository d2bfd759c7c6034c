// Liberty pins, timing groups and NLDM tables

mod kit_paths;

use std::fs;
use std::io::Read;
use std::path::Path;
use std::sync::OnceLock;
use std::time::Instant;

use flate2::read::MultiGzDecoder;

use kit_paths::{SIX, case, hd_tt, hdll_tt};
use odrin::kit::liberty::{Direction, Liberty, LibertyError, LibertyErrorKind, Table, Timing};
use odrin::kit::{Library, read_liberty, shipped};


fn read(path: &Path) -> Liberty {
    let start = Instant::now();
    let library = read_liberty(path).unwrap_or_else(|error| panic!("{error}"));
    println!(
        "parsed {} in {:.0} ms",
        path.display(),
        start.elapsed().as_secs_f64() * 1e3
    );
    library
}

/// The hd tt library, parsed once for this test binary.
fn hd_tt_library() -> &'static Liberty {
    static LIBRARY: OnceLock<Liberty> = OnceLock::new();
    LIBRARY.get_or_init(|| read(&hd_tt()))
}

/// The hdll tt library, parsed once for this test binary.
fn hdll_tt_library() -> &'static Liberty {
    static LIBRARY: OnceLock<Liberty> = OnceLock::new();
    LIBRARY.get_or_init(|| read(&hdll_tt()))
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1.0)
}

fn assert_close(found: f64, expected: f64, what: &str) {
    println!("{what}: {found} (expected {expected})");
    assert!(close(found, expected), "{what}: {found} is not {expected}");
}

/// The 1-based line of the only line of a file that contains the text.
fn line_of(path: &Path, text: &str) -> usize {
    let file = fs::read_to_string(path).unwrap();
    let lines: Vec<usize> = file
        .lines()
        .enumerate()
        .filter(|(_, line)| line.contains(text))
        .map(|(number, _)| number + 1)
        .collect();
    assert_eq!(
        lines.len(),
        1,
        "'{text}' is not on exactly one line of {}",
        path.display()
    );
    lines[0]
}

/// Checks that an error names the file and line and prints it.
fn assert_at(error: &LibertyError, path: &Path, line: usize) {
    let message = error.to_string();
    println!("error: {message}");
    assert_eq!(error.line, Some(line), "{message}");
    assert!(
        message.starts_with(&format!("{}:{line}: ", path.display())),
        "{message}"
    );
}

fn made_up_table(cell: &str, pick: impl Fn(&Timing) -> Option<&Table>) -> Table {
    let library = read_liberty(&case("tables.lib")).unwrap_or_else(|error| panic!("{error}"));
    let cell = library.cell(cell).unwrap_or_else(|error| panic!("{error}"));
    let output = cell
        .pins
        .iter()
        .find(|pin| pin.direction == Direction::Output)
        .unwrap();
    pick(&output.timing[0]).cloned().unwrap()
}

// Lookup on a made-up table

#[test]
fn lookup_interpolates_and_extrapolates_like_opensta() {
    let table = made_up_table("nokit_fd_sc_tables__buf_1", |timing| {
        timing.cell_rise.as_ref()
    });
    assert_eq!(table.template, "delay_3x4");
    assert_eq!(table.variable_1, "input_net_transition");
    assert_eq!(
        table.variable_2.as_deref(),
        Some("total_output_net_capacitance")
    );
    assert_eq!(table.index_1, [0.1, 0.3, 0.7]);
    assert_eq!(table.index_2, [0.01, 0.02, 0.05, 0.1]);
    assert_eq!(table.values.len(), 3);
    assert_eq!(table.values[2], [2.0, 2.9, 4.6, 7.2]);

    // Interpolate off the grid in both axes, with unequal weights so a swapped axis shows.
    // At (0.15, 0.0175) t = (0.15 - 0.1) / 0.2 = 0.25 and u = (0.0175 - 0.01) / 0.01 = 0.75,
    // so 0.75 * 0.25 * 1.0 + 0.25 * 0.25 * 1.4 + 0.75 * 0.75 * 1.5 + 0.25 * 0.75 * 2.1
    // = 0.1875 + 0.0875 + 0.84375 + 0.39375 = 1.5125.
    assert_close(
        table.lookup(0.15, 0.0175),
        1.5125,
        "first interval of both axes",
    );
    assert_close(table.lookup(0.5, 0.035), 3.225, "middle of an inner cell");

    // Interpolate in the last interval of each axis
    assert_close(table.lookup(0.6, 0.08), 5.7, "last interval of both axes");

    // Hit grid points exactly, corners and inside
    for (row, &x1) in table.index_1.iter().enumerate() {
        for (column, &x2) in table.index_2.iter().enumerate() {
            assert_eq!(
                table.lookup(x1, x2),
                table.values[row][column],
                "grid point ({x1}, {x2})"
            );
        }
    }
    println!("all 12 grid points read back exactly");

    // Extrapolate past each end of each axis, then past two ends at once
    assert_close(table.lookup(0.0, 0.02), 1.2, "below index_1");
    assert_close(table.lookup(0.9, 0.02), 3.3, "above index_1");
    assert_close(table.lookup(0.3, 0.0), 0.7, "below index_2");
    assert_close(table.lookup(0.3, 0.2), 8.4, "above index_2");
    assert_close(table.lookup(0.0, 0.0), 0.4, "below both");
    assert_close(table.lookup(0.9, 0.2), 14.4, "above both");

    // Map transition and load to the axes
    assert_close(
        table.at(0.15, 0.0175).unwrap(),
        1.5125,
        "at() on the first interval",
    );
    assert_close(table.at(0.9, 0.2).unwrap(), 14.4, "at() above both");
}

#[test]
fn template_in_the_other_order_gives_the_same_values() {
    let table = made_up_table("nokit_fd_sc_tables__buf_1", |timing| {
        timing.cell_rise.as_ref()
    });
    let swapped = made_up_table("nokit_fd_sc_tables__buf_1", |timing| {
        timing.cell_fall.as_ref()
    });

    // Take the swapped table's indices from its template
    assert_eq!(swapped.variable_1, "total_output_net_capacitance");
    assert_eq!(swapped.variable_2.as_deref(), Some("input_net_transition"));
    assert_eq!(swapped.index_1, table.index_2);
    assert_eq!(swapped.index_2, table.index_1);
    assert_eq!(swapped.values.len(), 4);

    // Compare inside, on the grid and outside in every direction
    let transitions = [0.0, 0.1, 0.15, 0.3, 0.5, 0.6, 0.7, 0.9];
    let loads = [0.0, 0.01, 0.0175, 0.035, 0.05, 0.08, 0.1, 0.2];
    for transition in transitions {
        for load in loads {
            let straight = table.at(transition, load).unwrap();
            let other = swapped.at(transition, load).unwrap();
            assert!(
                close(straight, other),
                "at({transition}, {load}): {straight} against {other}"
            );
            assert!(close(swapped.lookup(load, transition), straight));
        }
    }
    println!(
        "{} points agree between the two variable orders",
        transitions.len() * loads.len()
    );
}

#[test]
fn one_dimensional_scalar_and_single_point_tables() {
    // Look up a table of load alone
    let load_only = made_up_table("nokit_fd_sc_tables__buf_1", |timing| {
        timing.rise_transition.as_ref()
    });
    assert_eq!(load_only.variable_2, None);
    assert!(load_only.index_2.is_empty());
    assert_eq!(load_only.values, [[0.5], [0.7], [1.3], [2.3]]);
    assert_close(load_only.at(5.0, 0.035).unwrap(), 1.0, "load table, inner");
    assert_close(load_only.at(0.0, 0.2).unwrap(), 4.3, "load table, above");
    assert_close(load_only.at(0.0, 0.0).unwrap(), 0.3, "load table, below");

    // Look up a table of transition alone
    let slew_only = made_up_table("nokit_fd_sc_tables__ebufn_1", |timing| {
        timing.cell_fall.as_ref()
    });
    assert_eq!(slew_only.index_1, [0.1, 0.3, 0.7]);
    assert_close(
        slew_only.at(0.5, 9.0).unwrap(),
        0.7,
        "transition table, inner",
    );
    assert_close(
        slew_only.at(0.9, 0.0).unwrap(),
        1.1,
        "transition table, above",
    );

    // Read a scalar as a constant
    let scalar = made_up_table("nokit_fd_sc_tables__buf_1", |timing| {
        timing.fall_transition.as_ref()
    });
    assert_eq!(scalar.template, "scalar");
    assert_eq!(scalar.variable_1, "");
    assert!(scalar.index_1.is_empty() && scalar.index_2.is_empty());
    assert_eq!(scalar.values, [[0.25]]);
    assert_eq!(scalar.at(0.0, 0.0).unwrap(), 0.25);
    assert_eq!(scalar.at(7.0, 3.0).unwrap(), 0.25);

    // Hold a table with one transition point constant in transition
    let single = made_up_table("nokit_fd_sc_tables__ebufn_1", |timing| {
        timing.cell_rise.as_ref()
    });
    assert_eq!(single.index_1, [0.2]);
    assert_eq!(single.values, [[1.0, 1.5, 2.5, 4.0]]);
    for transition in [0.0, 0.2, 5.0] {
        assert_close(
            single.at(transition, 0.035).unwrap(),
            2.0,
            "single transition point",
        );
        assert_close(
            single.at(transition, 0.2).unwrap(),
            7.0,
            "single transition point, above",
        );
    }
}

#[test]
fn made_up_pins_and_timing_groups() {
    let library = read_liberty(&case("tables.lib")).unwrap_or_else(|error| panic!("{error}"));

    // Read the buffer, leaving the pg_pin out
    let cell = library.cell("nokit_fd_sc_tables__buf_1").unwrap();
    let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(names, ["A", "X"]);
    let input = cell.pin("A").unwrap();
    assert_eq!(input.capacitance, Some(0.002));
    assert_eq!(input.function, None);
    assert!(input.timing.is_empty());
    let output = cell.pin("X").unwrap();
    assert_eq!(output.function.as_deref(), Some("(A)"));
    assert_eq!(output.three_state, None);
    assert_eq!(output.capacitance, None);
    assert_eq!(output.max_transition, Some(1.2));
    assert_eq!(output.timing.len(), 1);
    let timing = &output.timing[0];
    assert_eq!(timing.related_pins(), ["A"]);
    assert_eq!(timing.timing_sense.as_deref(), Some("positive_unate"));
    assert_eq!(timing.timing_type.as_deref(), Some("combinational"));
    assert_eq!(timing.when, None);
    assert_eq!(
        timing.line,
        line_of(&library.path, "related_pin : \"A\" ;") - 1
    );

    // Expand a pin group of two names and split a related_pin of two
    let cell = library.cell("nokit_fd_sc_tables__ebufn_1").unwrap();
    let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(names, ["A", "TE_B", "Z"]);
    assert_eq!(cell.pin("TE_B").unwrap().capacitance, Some(0.003));
    let output = cell.pin("Z").unwrap();
    assert_eq!(output.three_state.as_deref(), Some("(TE_B)"));
    let timing = &output.timing[0];
    assert_eq!(timing.related_pin, "A TE_B");
    assert_eq!(timing.related_pins(), ["A", "TE_B"]);
    assert_eq!(timing.when.as_deref(), Some("!TE_B"));
    assert_eq!(timing.timing_type, None);
    assert!(timing.fall_transition.is_none());
    println!(
        "ebufn_1 Z: {} arcs from {:?}",
        output.timing.len(),
        timing.related_pins()
    );

    // Refuse a lookup on variables other than transition and load
    let table = timing.rise_transition.as_ref().unwrap();
    assert_eq!(table.values.len(), 3);
    let error = table.at(0.1, 0.01).unwrap_err();
    assert_at(
        &error,
        &library.path,
        line_of(&library.path, "rise_transition (hold_3x3)"),
    );
    assert!(matches!(
        error.kind,
        LibertyErrorKind::UnknownVariable { ref variable, .. } if variable == "related_pin_transition"
    ));

    // Refuse a lookup at a non-finite point
    let table = timing.cell_rise.as_ref().unwrap();
    for (transition, load) in [(f64::NAN, 0.01), (0.1, f64::INFINITY)] {
        let error = table.at(transition, load).unwrap_err();
        assert!(matches!(error.kind, LibertyErrorKind::BadValue { .. }));
        println!("error: {error}");
    }
}

// Tables of the shipped libraries

/// Finds the number at (row, column) of the cell_rise table of a cell, with
/// its index points, by plain string searches in the file text.
fn cell_rise_from_text(text: &str, cell: &str, row: usize, column: usize) -> (f64, f64, f64) {
    let start = text
        .find(&format!("cell (\"{cell}\")"))
        .unwrap_or_else(|| panic!("no cell {cell} in the text"));
    let body = &text[start..];
    let end = body[1..]
        .find("\n    cell (")
        .map_or(body.len(), |at| at + 1);
    let body = &body[..end];
    let table = &body[body.find("cell_rise (").expect("no cell_rise in the cell")..];
    let table = &table[..table.find('}').unwrap()];
    let quoted_after = |key: &str| -> Vec<String> {
        let from = &table[table.find(key).unwrap()..];
        let list = &from[..from.find(");").unwrap()];
        list.split('"')
            .skip(1)
            .step_by(2)
            .map(str::to_string)
            .collect()
    };
    let pick = |text: &str, position: usize| -> f64 {
        text.split(',')
            .nth(position)
            .unwrap()
            .trim()
            .parse()
            .unwrap()
    };
    let index_1 = quoted_after("index_1");
    let index_2 = quoted_after("index_2");
    let values = quoted_after("values");
    (
        pick(&index_1[0], row),
        pick(&index_2[0], column),
        pick(&values[row], column),
    )
}

fn check_shipped_point(library: &Liberty, text: &str, cell: &str) {
    // Take zero-based positions 3 of index_1 and 5 of index_2
    let (transition, load, expected) = cell_rise_from_text(text, cell, 3, 5);
    println!("{cell} cell_rise text at ({transition}, {load}): {expected}");

    let read = library.cell(cell).unwrap_or_else(|error| panic!("{error}"));
    let output = read.pin("X").unwrap();
    let timing = output
        .timing
        .iter()
        .find(|timing| timing.related_pins() == ["A"])
        .unwrap();
    let table = timing.cell_rise.as_ref().unwrap();
    assert_eq!(table.index_1[3], transition);
    assert_eq!(table.index_2[5], load);
    assert_eq!(table.values[3][5], expected);
    let found = table.at(transition, load).unwrap();
    println!("{cell} cell_rise read back: {found}");
    assert_eq!(found, expected);
}

#[test]
fn hd_buf_4_cell_rise_matches_the_file_text() {
    let text = fs::read_to_string(hd_tt()).unwrap();
    check_shipped_point(hd_tt_library(), &text, "sky130_fd_sc_hd__buf_4");
}

#[test]
fn hdll_buf_4_cell_rise_matches_the_file_text() {
    let mut text = String::new();
    MultiGzDecoder::new(fs::File::open(hdll_tt()).unwrap())
        .read_to_string(&mut text)
        .unwrap();
    check_shipped_point(hdll_tt_library(), &text, "sky130_fd_sc_hdll__buf_4");
}

fn shape(table: &Table) -> String {
    if table.template == "scalar" {
        "scalar".into()
    } else {
        format!("{}x{}", table.index_1.len(), table.index_2.len())
    }
}

#[test]
fn six_cells_of_both_libraries() {
    let expected_functions = [
        ("inv_1", "Y", "(!A)"),
        ("clkbuf_8", "X", "(A)"),
        ("mux2_4", "X", "(A0&!S) | (A1&S)"),
        ("a21oi_2", "Y", "(!A1&!B1) | (!A2&!B1)"),
        ("ebufn_2", "Z", "(A)"),
        ("buf_4", "X", "(A)"),
    ];
    let libraries = [
        ("sky130_fd_sc_hd__", hd_tt_library()),
        ("sky130_fd_sc_hdll__", hdll_tt_library()),
    ];
    for (prefix, library) in libraries {
        for (short, output_name, function) in expected_functions {
            assert!(SIX.contains(&short));
            let name = format!("{prefix}{short}");
            let cell = library
                .cell(&name)
                .unwrap_or_else(|error| panic!("{error}"));

            // Check the pins and the output function
            let inputs: Vec<&str> = cell
                .pins
                .iter()
                .filter(|pin| pin.direction == Direction::Input)
                .map(|pin| pin.name.as_str())
                .collect();
            let outputs: Vec<&str> = cell
                .pins
                .iter()
                .filter(|pin| pin.direction == Direction::Output)
                .map(|pin| pin.name.as_str())
                .collect();
            assert_eq!(outputs, [output_name], "{name}");
            assert!(!inputs.is_empty(), "{name}");
            for input in &inputs {
                let pin = cell.pin(input).unwrap();
                assert!(
                    pin.capacitance.is_some_and(|value| value > 0.0),
                    "{name} {input}"
                );
                assert!(
                    pin.function.is_none() && pin.timing.is_empty(),
                    "{name} {input}"
                );
            }
            let output = cell.pin(output_name).unwrap();
            assert_eq!(output.function.as_deref(), Some(function), "{name}");
            let three_state = (short == "ebufn_2").then_some("(TE_B)");
            assert_eq!(output.three_state.as_deref(), three_state, "{name}");

            // Check every arc, and four 7x7 tables on every combinational one
            let mut arcs = Vec::new();
            for timing in &output.timing {
                for pin in timing.related_pins() {
                    assert!(inputs.contains(&pin), "{name}: arc from {pin}");
                }
                let tables = [
                    &timing.cell_rise,
                    &timing.cell_fall,
                    &timing.rise_transition,
                    &timing.fall_transition,
                ];
                let mut shapes = Vec::new();
                for table in tables.iter().copied().flatten() {
                    let text = shape(table);
                    assert!(text == "7x7" || text == "scalar", "{name}: a {text} table");
                    if text == "7x7" {
                        assert_eq!(table.variable_1, "input_net_transition");
                        assert_eq!(
                            table.variable_2.as_deref(),
                            Some("total_output_net_capacitance")
                        );
                        assert!(table.values.iter().all(|row| row.len() == 7));
                    }
                    shapes.push(text);
                }
                let kind = timing.timing_type.as_deref().unwrap_or("combinational");
                if kind == "combinational" {
                    assert_eq!(
                        shapes, ["7x7"; 4],
                        "{name}: arc from {}",
                        timing.related_pin
                    );
                }
                assert!(!shapes.is_empty(), "{name}: arc without tables");
                arcs.push(format!(
                    "{} {kind} [{}]",
                    timing.related_pin,
                    shapes.join(" ")
                ));
            }
            for input in &inputs {
                assert!(
                    output
                        .timing
                        .iter()
                        .any(|timing| timing.related_pins().contains(input)),
                    "{name}: no arc from {input}"
                );
            }
            println!(
                "{name}: {} -> {output_name} = {function}{}; {} arcs: {}",
                inputs.join(" "),
                three_state.map_or(String::new(), |enable| format!(", three_state {enable}")),
                arcs.len(),
                arcs.join(", ")
            );
        }
    }
}

/// Reads every cell of a library with its pins and tables, and counts them.
fn read_every_cell(library: &Liberty) -> (usize, usize) {
    let mut cells = 0;
    let mut tables = 0;
    for group in library.library.groups_of("cell") {
        let cell = library
            .cell(group.name().unwrap())
            .unwrap_or_else(|error| panic!("{error}"));
        cells += 1;
        for pin in &cell.pins {
            for timing in &pin.timing {
                tables += [
                    &timing.cell_rise,
                    &timing.cell_fall,
                    &timing.rise_transition,
                    &timing.fall_transition,
                ]
                .iter()
                .filter(|table| table.is_some())
                .count();
            }
        }
    }
    (cells, tables)
}

#[test]
fn every_cell_of_every_shipped_corner_reads() {
    let corners = shipped().unwrap_or_else(|error| panic!("{error}"));
    assert!(!corners.is_empty());
    for corner in &corners {
        for library in Library::ALL {
            let path = corner.liberty(library);
            let parsed;
            let liberty = if path == hd_tt() {
                hd_tt_library()
            } else if path == hdll_tt() {
                hdll_tt_library()
            } else {
                parsed = read(path);
                &parsed
            };
            let start = Instant::now();
            let (cells, tables) = read_every_cell(liberty);
            println!(
                "{}: {cells} cells with {tables} delay and transition tables read in {:.0} ms",
                path.display(),
                start.elapsed().as_secs_f64() * 1e3
            );
            assert!(cells > 300, "only {cells} cells in {}", path.display());
            assert!(
                tables > 4 * cells,
                "only {tables} tables in {}",
                path.display()
            );
        }
    }
}

#[test]
fn hd_tt_parse_stays_fast() {
    let start = Instant::now();
    let library = read_liberty(&hd_tt()).unwrap_or_else(|error| panic!("{error}"));
    let parse = start.elapsed().as_secs_f64();
    for short in SIX {
        library.cell(&format!("sky130_fd_sc_hd__{short}")).unwrap();
    }
    let total = start.elapsed().as_secs_f64();
    println!(
        "hd tt parsed in {:.0} ms, six cells read by {:.0} ms",
        parse * 1e3,
        total * 1e3
    );
    assert!(total < 2.0, "hd tt took {total:.2} s");
}

// Garbled and missing input

#[test]
fn values_that_disagree_with_the_indices() {
    let path = case("table_size.lib");
    let library = read_liberty(&path).unwrap_or_else(|error| panic!("{error}"));
    let cases = [
        (
            "nokit_fd_sc_tables__rows",
            "values (\"1.0, 1.5, 2.5, 4.0\", \\",
            "2 rows",
        ),
        (
            "nokit_fd_sc_tables__columns",
            "values (\"1.0, 1.5, 2.5, 4.0\", \\",
            "5 numbers in row 2",
        ),
        (
            "nokit_fd_sc_tables__list",
            "values (\"0.5, 0.7, 1.3\")",
            "3 numbers",
        ),
    ];
    for (cell, marker, found_text) in cases {
        let error = library.cell(cell).unwrap_err();
        let lines: Vec<usize> = fs::read_to_string(&path)
            .unwrap()
            .lines()
            .enumerate()
            .filter(|(_, line)| line.contains(marker))
            .map(|(number, _)| number + 1)
            .collect();

        // Take the marker line that belongs to this cell
        let cell_line = line_of(&path, &format!("cell ({cell})"));
        let line = *lines.iter().find(|&&line| line > cell_line).unwrap();
        assert_at(&error, &path, line);
        match &error.kind {
            LibertyErrorKind::TableSize { found, .. } => assert_eq!(found, found_text),
            other => panic!("{cell}: {other:?}"),
        }
    }
}

#[test]
fn unknown_template() {
    let path = case("unknown_template.lib");
    let library = read_liberty(&path).unwrap_or_else(|error| panic!("{error}"));
    let error = library.cell("nokit_fd_sc_tables__inv_1").unwrap_err();
    assert_at(&error, &path, line_of(&path, "cell_fall (delay_9x9)"));
    assert!(matches!(
        error.kind,
        LibertyErrorKind::UnknownTemplate { ref template, .. } if template == "delay_9x9"
    ));
}

#[test]
fn index_that_does_not_increase() {
    let path = case("not_increasing.lib");
    let library = read_liberty(&path).unwrap_or_else(|error| panic!("{error}"));

    // Refuse a repeated point, the case just past a strictly increasing index
    let error = library.cell("nokit_fd_sc_tables__repeated").unwrap_err();
    assert_at(&error, &path, line_of(&path, "0.01, 0.05, 0.05, 0.1"));
    assert!(matches!(error.kind, LibertyErrorKind::NotIncreasing { .. }));

    // Refuse a falling index taken from the template
    let error = library.cell("nokit_fd_sc_tables__falling").unwrap_err();
    assert_at(&error, &path, line_of(&path, "0.7, 0.3, 0.1"));
    assert!(matches!(error.kind, LibertyErrorKind::NotIncreasing { .. }));
}

#[test]
fn bad_number_in_a_table() {
    let path = case("bad_table_number.lib");
    let library = read_liberty(&path).unwrap_or_else(|error| panic!("{error}"));

    // Report a values row by the line of its values attribute
    let error = library.cell("nokit_fd_sc_tables__value").unwrap_err();
    let values_line = line_of(&path, "2.1x") - 1;
    assert_at(&error, &path, values_line);
    match &error.kind {
        LibertyErrorKind::BadNumber { attribute, found } => {
            assert_eq!(found, "2.1x");
            assert!(attribute.contains("row 2"), "{attribute}");
        }
        other => panic!("{other:?}"),
    }

    // Report a garbled index point
    let error = library.cell("nokit_fd_sc_tables__index").unwrap_err();
    assert_at(&error, &path, line_of(&path, "0..3"));
    assert!(matches!(
        error.kind,
        LibertyErrorKind::BadNumber { ref found, .. } if found == "0..3"
    ));
}

#[test]
fn truncated_table_group() {
    // Stop after the values attribute, inside the open table group
    let path = case("truncated_table.lib");
    let error = read_liberty(&path).unwrap_err();
    let last = fs::read_to_string(&path).unwrap().lines().count();
    assert_at(&error, &path, last);
    match &error.kind {
        LibertyErrorKind::Truncated { group, opened } => {
            assert_eq!(group, "cell_rise (delay_3x4)");
            assert_eq!(*opened, line_of(&path, "cell_rise (delay_3x4)"));
        }
        other => panic!("{other:?}"),
    }

    // Stop inside the values strings
    let text = fs::read_to_string(&path).unwrap();
    let cut = &text[..text.find("3.3, 5.0").unwrap()];
    let scratch = std::env::temp_dir().join(format!("odrin-tables-{}", std::process::id()));
    fs::create_dir_all(&scratch).unwrap();
    let cut_path = scratch.join("cut_in_values.lib");
    fs::write(&cut_path, cut).unwrap();
    let result = read_liberty(&cut_path);
    let _ = fs::remove_dir_all(&scratch);
    let error = result.unwrap_err();
    let message = error.to_string();
    println!("error: {message}");
    assert!(
        message.starts_with(&format!("{}:", cut_path.display())),
        "{message}"
    );
    assert!(error.line.is_some(), "{message}");
}

#[test]
fn missing_file() {
    let path = case("nokit_missing.lib");
    let error = read_liberty(&path).unwrap_err();
    let message = error.to_string();
    println!("error: {message}");
    assert!(matches!(error.kind, LibertyErrorKind::Read(_)));
    assert!(
        message.starts_with(&format!("{}: cannot read", path.display())),
        "{message}"
    );
}

#[test]
fn timing_group_from_a_bus_and_from_nothing() {
    let path = case("timing_groups.lib");
    let library = read_liberty(&path).unwrap_or_else(|error| panic!("{error}"));

    // Take related_bus_pins when related_pin is absent
    let cell = library.cell("nokit_fd_sc_tables__bus").unwrap();
    let timing = &cell.pin("Z").unwrap().timing[0];
    println!("bus arc from {:?}", timing.related_pins());
    assert_eq!(timing.related_pins(), ["D"]);
    assert!(timing.cell_rise.is_none());

    // Refuse an arc that names no pin
    let error = library.cell("nokit_fd_sc_tables__unrelated").unwrap_err();
    let timing_line = line_of(&path, "cell (nokit_fd_sc_tables__unrelated)") + 3;
    assert_at(&error, &path, timing_line);
    assert!(matches!(error.kind, LibertyErrorKind::Missing { .. }));
}
