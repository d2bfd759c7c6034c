// Arc and function tests

use std::fs;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use std::time::Instant;

use odrin::kit::arcs::{Arc, ArcError, ArcErrorKind, Expression, Function, arc, parse_function};
use odrin::kit::liberty::{Liberty, LibertyErrorKind};
use odrin::kit::{Library, pdk_root, read_liberty};

fn made_up_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/arcs.lib")
}

fn load(path: PathBuf) -> Liberty {
    let start = Instant::now();
    let library = read_liberty(&path).unwrap_or_else(|error| panic!("{error}"));
    println!(
        "parsed {} in {:.0} ms",
        path.display(),
        start.elapsed().as_secs_f64() * 1e3
    );
    library
}

fn hd_tt() -> &'static Liberty {
    static LIBRARY: OnceLock<Liberty> = OnceLock::new();
    LIBRARY.get_or_init(|| {
        load(
            pdk_root()
                .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
        )
    })
}

fn hdll_tt() -> &'static Liberty {
    static LIBRARY: OnceLock<Liberty> = OnceLock::new();
    LIBRARY.get_or_init(|| {
        load(pdk_root().join("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"))
    })
}

fn made_up() -> &'static Liberty {
    static LIBRARY: OnceLock<Liberty> = OnceLock::new();
    LIBRARY.get_or_init(|| load(made_up_path()))
}

fn parsed(text: &str) -> Function {
    parse_function(text).unwrap_or_else(|message| panic!("{message}"))
}

/// Evaluates a function of A and B, or of A alone.
fn value(function: &Function, a: bool, b: bool) -> bool {
    let lookup = move |name: &str| match name {
        "A" => Some(a),
        "B" => Some(b),
        _ => None,
    };
    function
        .eval(&lookup)
        .unwrap_or_else(|message| panic!("{function}: {message}"))
}

fn truth_table(text: &str) -> Vec<bool> {
    let function = parsed(text);
    let table = [(false, false), (false, true), (true, false), (true, true)]
        .iter()
        .map(|&(a, b)| value(&function, a, b))
        .collect();
    println!("{text:>12} reads as {function}, table {table:?}");
    table
}

// Function parser

#[test]
fn each_operator() {
    let and = vec![false, false, false, true];
    let or = vec![false, true, true, true];
    let xor = vec![false, true, true, false];
    let not_a = vec![true, true, false, false];
    let a = vec![false, false, true, true];

    for text in ["A&B", "A*B", "A B", "A  B", "(A)(B)", "A&(B)", "\"A & B\""] {
        assert_eq!(truth_table(text), and, "{text}");
    }
    for text in ["A|B", "A+B", " \"A + B\" "] {
        assert_eq!(truth_table(text), or, "{text}");
    }
    assert_eq!(truth_table("A^B"), xor);
    for text in ["!A", "A'", "(A)'", "!!!A", "A'''", "!(A)"] {
        assert_eq!(truth_table(text), not_a, "{text}");
    }
    for text in ["A", "(A)", "((A))", "!A'", "\"(A)\""] {
        assert_eq!(truth_table(text), a, "{text}");
    }
    assert_eq!(truth_table("0"), vec![false; 4]);
    assert_eq!(truth_table("1"), vec![true; 4]);
    assert_eq!(truth_table("A & 1 | 0"), a);
    assert_eq!(truth_table("A' B"), vec![false, true, false, false]);
    assert_eq!(truth_table("!A B"), vec![false, true, false, false]);
}

#[test]
fn precedence_is_not_and_xor_or() {
    let cases = [
        ("A | B & C", "(A | (B & C))"),
        ("A & B | C", "((A & B) | C)"),
        ("A ^ B & C", "(A ^ (B & C))"),
        ("A & B ^ C", "((A & B) ^ C)"),
        ("A | B ^ C", "(A | (B ^ C))"),
        ("A ^ B | C", "((A ^ B) | C)"),
        ("!A & B", "(!A & B)"),
        ("A & B'", "(A & !B)"),
        ("!(A & B)", "!(A & B)"),
        ("(A & B)'", "!(A & B)"),
        ("A B + C", "((A & B) | C)"),
        ("A + B C", "(A | (B & C))"),
        ("A B ^ C D", "((A & B) ^ (C & D))"),
        ("A | B ^ C D'", "(A | (B ^ (C & !D)))"),
        ("A ^ B ^ C", "((A ^ B) ^ C)"),
        ("(A | B) & C", "((A | B) & C)"),
    ];
    for (text, expected) in cases {
        let function = parsed(text);
        println!("{text:>14} reads as {function}");
        assert_eq!(function.to_string(), expected, "{text}");
    }

    // Check one point where the two bindings of OR and AND disagree
    let lookup = |name: &str| match name {
        "A" => Some(true),
        "B" | "C" => Some(false),
        _ => None,
    };
    assert_eq!(parsed("A | B & C").eval(&lookup), Ok(true));
    assert_eq!(parsed("(A | B) & C").eval(&lookup), Ok(false));
}

#[test]
fn inputs_in_order_of_first_use() {
    assert_eq!(parsed("B & A | B' ^ C0").inputs(), ["B", "A", "C0"]);
    assert_eq!(parsed("(A0&!S) | (A1&S)").inputs(), ["A0", "S", "A1"]);
    assert!(parsed("1 ^ 0").inputs().is_empty());
}

#[test]
fn garbled_functions_are_refused() {
    let cases = [
        ("(A & B", "'(' at column 1 is never closed"),
        ("A & (B", "'(' at column 5 is never closed"),
        ("A & B)", "')' at column 6 has no matching '('"),
        (")A", "')' at column 1 has no matching '('"),
        ("A &", "'&' at column 3 has no right operand"),
        ("A |", "'|' at column 3 has no right operand"),
        ("A ^ ^ B", "'^' at column 3 has no right operand"),
        ("| A", "'|' at column 1 has no left operand"),
        ("A !", "'!' at column 3 has no operand"),
        ("' A", "''' at column 1 follows no operand"),
        ("A & ()", "empty parentheses at column 5"),
        ("", "empty function"),
        ("   ", "empty function"),
        ("\"\"", "empty function"),
        ("\"A & B", "unbalanced quote"),
        ("A & B\"", "unbalanced quote"),
        ("\"A & \"", "'&' at column 4 has no right operand"),
        ("A $ B", "unexpected character '$' at column 3"),
        (
            "A & 2",
            "'2' at column 5 is neither a name nor the constant 0 or 1",
        ),
    ];
    for (text, expected) in cases {
        let message = parse_function(text).expect_err(text);
        println!("{text:>10} refused: {message}");
        assert!(
            message.contains(expected),
            "{text}: expected '{expected}' in '{message}'"
        );
        assert!(
            message.starts_with(&format!("function \"{text}\"")),
            "{message}"
        );
    }
}

#[test]
fn unknown_name_is_refused() {
    let function = parsed("A & Q");
    for a in [false, true] {
        let lookup = move |name: &str| (name == "A").then_some(a);
        let result = function.eval(&lookup);
        println!("A={} Q unset: {result:?}", u8::from(a));
        assert_eq!(result, Err("unknown name Q".to_string()));
    }
    let lookup = |name: &str| (name == "Q").then_some(true);
    assert_eq!(
        parsed("Q | A").eval(&lookup),
        Err("unknown name A".to_string())
    );
}

// Arcs of the kit's cells

struct Expected {
    cell: &'static str,
    input: &'static str,
    output: &'static str,
    side: &'static [(&'static str, bool)],
    inverting: bool,
}

const EXPECTED: [Expected; 6] = [
    Expected {
        cell: "inv_1",
        input: "A",
        output: "Y",
        side: &[],
        inverting: true,
    },
    Expected {
        cell: "clkbuf_8",
        input: "A",
        output: "X",
        side: &[],
        inverting: false,
    },
    Expected {
        cell: "buf_4",
        input: "A",
        output: "X",
        side: &[],
        inverting: false,
    },
    Expected {
        cell: "mux2_4",
        input: "A0",
        output: "X",
        side: &[("A1", false), ("S", false)],
        inverting: false,
    },
    Expected {
        cell: "a21oi_2",
        input: "A1",
        output: "Y",
        side: &[("A2", true), ("B1", false)],
        inverting: true,
    },
    Expected {
        cell: "ebufn_2",
        input: "A",
        output: "Z",
        side: &[("TE_B", false)],
        inverting: false,
    },
];

fn check_kit(library: Library, liberty: &Liberty) {
    for expected in &EXPECTED {
        let cell = format!("{}{}", library.prefix(), expected.cell);
        let found = arc(liberty, &cell).unwrap_or_else(|error| panic!("{error}"));
        println!("{found}");
        let wanted = Arc {
            cell: cell.clone(),
            input: expected.input.to_string(),
            output: expected.output.to_string(),
            side: expected
                .side
                .iter()
                .map(|(pin, value)| (pin.to_string(), *value))
                .collect(),
            inverting: expected.inverting,
        };
        assert_eq!(found, wanted);
    }
}

#[test]
fn hd_arcs_at_tt() {
    check_kit(Library::Hd, hd_tt());
}

#[test]
fn hdll_arcs_at_tt() {
    check_kit(Library::Hdll, hdll_tt());
}

// Made-up cells

fn made_up_arc(cell: &str) -> Arc {
    let name = format!("nokit_fd_sc_arcs__{cell}");
    let found = arc(made_up(), &name).unwrap_or_else(|error| panic!("{error}"));
    println!("{found}");
    found
}

fn made_up_error(cell: &str) -> ArcError {
    let name = format!("nokit_fd_sc_arcs__{cell}");
    match arc(made_up(), &name) {
        Ok(found) => panic!("{name} gave the arc {found}, expected a refusal"),
        Err(error) => {
            println!("{name} refused: {error}");
            assert!(error.to_string().contains(&name), "{error}");
            error
        }
    }
}

/// The line, in the made-up file, of the first line inside a cell that contains `text`.
fn line_in_cell(cell: &str, text: &str) -> usize {
    let file = fs::read_to_string(made_up_path()).unwrap();
    let opening = format!("cell (nokit_fd_sc_arcs__{cell})");
    let lines: Vec<&str> = file.lines().collect();
    let start = lines
        .iter()
        .position(|line| line.contains(&opening))
        .unwrap_or_else(|| panic!("no {opening} in the made-up file"));
    start
        + 1
        + lines[start..]
            .iter()
            .position(|line| line.contains(text))
            .unwrap_or_else(|| panic!("no '{text}' in {opening}"))
}

fn sides(found: &Arc) -> Vec<(&str, bool)> {
    found
        .side
        .iter()
        .map(|(pin, value)| (pin.as_str(), *value))
        .collect()
}

#[test]
fn first_sensitizing_assignment_wins_in_both_pin_orders() {
    // Count B C as 00, 01: B=0 C=1 comes before B=1 C=0
    let found = made_up_arc("order_bc");
    assert_eq!((found.input.as_str(), found.output.as_str()), ("A", "Y"));
    assert_eq!(sides(&found), [("B", false), ("C", true)]);
    assert!(!found.inverting);

    // Count C B as 00, 01: C=0 B=1 comes before C=1 B=0
    let found = made_up_arc("order_cb");
    assert_eq!((found.input.as_str(), found.output.as_str()), ("A", "Y"));
    assert_eq!(sides(&found), [("C", false), ("B", true)]);
    assert!(!found.inverting);
}

#[test]
fn first_timed_input_follows_pin_order_in_both_orders() {
    let found = made_up_arc("timed_bc");
    assert_eq!(found.input, "B");
    assert_eq!(sides(&found), [("A", true), ("C", true)]);
    assert!(found.inverting);

    let found = made_up_arc("timed_cb");
    assert_eq!(found.input, "C");
    assert_eq!(sides(&found), [("A", true), ("B", true)]);
    assert!(found.inverting);
}

#[test]
fn enable_is_held_active() {
    let found = made_up_arc("ebuf");
    assert_eq!((found.input.as_str(), found.output.as_str()), ("A", "Z"));
    assert_eq!(found.side_value("OE"), Some(true));
    assert_eq!(sides(&found), [("OE", true)]);
}

#[test]
fn disabled_output_is_refused() {
    let error = made_up_error("ebuf_disabled");
    assert!(
        matches!(&error.kind, ArcErrorKind::Disabled { input, output } if input == "A" && output == "Z"),
        "{error:?}"
    );
    assert_eq!(
        error.line,
        Some(line_in_cell("ebuf_disabled", "three_state"))
    );
}

#[test]
fn two_outputs_are_refused() {
    let error = made_up_error("two_outputs");
    assert!(
        matches!(&error.kind, ArcErrorKind::SeveralOutputs { pins } if pins == &["X", "Y"]),
        "{error:?}"
    );
    assert!(error.to_string().contains("2 output pins (X, Y)"));
    assert_eq!(error.line, Some(line_in_cell("two_outputs", "pin (Y)")));
}

#[test]
fn function_that_ignores_first_timed_input_is_refused() {
    let error = made_up_error("ignores_a");
    assert!(
        matches!(&error.kind, ArcErrorKind::Insensitive { input, output } if input == "A" && output == "Y"),
        "{error:?}"
    );
    assert_eq!(error.line, Some(line_in_cell("ignores_a", "function")));
}

#[test]
fn missing_or_garbled_cells_are_refused() {
    let path = made_up_path().display().to_string();

    let error = made_up_error("untimed");
    assert!(matches!(&error.kind, ArcErrorKind::NoTimedInput { output } if output == "Y"));

    let error = made_up_error("no_output");
    assert!(matches!(error.kind, ArcErrorKind::NoOutput));

    let error = made_up_error("no_function");
    assert!(matches!(&error.kind, ArcErrorKind::NoFunction { pin } if pin == "Y"));
    assert_eq!(error.line, Some(line_in_cell("no_function", "pin (Y)")));

    let error = made_up_error("no_direction");
    assert!(matches!(&error.kind, ArcErrorKind::NoDirection { pin } if pin == "A"));
    assert_eq!(error.line, Some(line_in_cell("no_direction", "pin (A)")));

    let error = made_up_error("bad_direction");
    assert!(matches!(
        &error.kind,
        ArcErrorKind::BadDirection { pin, found } if pin == "A" && found == "sideways"
    ));
    assert_eq!(
        error.line,
        Some(line_in_cell("bad_direction", "direction : sideways"))
    );

    // Report a garbled function with the file and line
    let error = made_up_error("garbled");
    let line = line_in_cell("garbled", "function");
    assert!(matches!(
        &error.kind,
        ArcErrorKind::Function { pin, attribute: Expression::Function, .. } if pin == "Y"
    ));
    assert_eq!(error.line, Some(line));
    let message = error.to_string();
    assert!(
        message.starts_with(&format!("{path}:{line}: ")),
        "{message}"
    );
    assert!(message.contains("never closed"), "{message}");

    let error = made_up_error("garbled_enable");
    let line = line_in_cell("garbled_enable", "three_state");
    assert!(matches!(
        &error.kind,
        ArcErrorKind::Function { pin, attribute: Expression::ThreeState, .. } if pin == "Z"
    ));
    assert_eq!(error.line, Some(line));
    let message = error.to_string();
    assert!(
        message.starts_with(&format!("{path}:{line}: ")),
        "{message}"
    );
    assert!(message.contains("three_state of pin Z"), "{message}");

    let error = made_up_error("reads_state");
    assert!(matches!(&error.kind, ArcErrorKind::NotAnInput { name, .. } if name == "IQ"));
    assert_eq!(error.line, Some(line_in_cell("reads_state", "function")));

    // Name the library file when the cell is not there
    let name = "nokit_fd_sc_arcs__missing";
    let error = arc(made_up(), name).expect_err(name);
    println!("{name} refused: {error}");
    assert!(
        matches!(&error.kind, ArcErrorKind::Liberty(inner) if matches!(&inner.kind, LibertyErrorKind::NoCell { cell } if cell == name))
    );
    assert!(error.to_string().contains(&path));
    assert!(error.to_string().contains(name));
}
