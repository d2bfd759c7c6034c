// Kit tests

mod kit_paths;

use std::fs;
use std::io::Write;
use std::path::PathBuf;
use std::sync::OnceLock;
use std::time::Instant;

use flate2::Compression;
use flate2::write::GzEncoder;

use kit_paths::{SIX, case, hd_tt, hdll_tt};
use odrin::kit::cells::{netlist_under, rewrite_cdl_card};
use odrin::kit::corners::{corner_under, model_library_under, shipped_under};
use odrin::kit::liberty::{Direction, Edge, Liberty, LibertyErrorKind};
use odrin::kit::{
    KitError, Library, corner, liberty_for, model_library, netlist, read_header,
    read_liberty, shipped, twin,
};


/// The whole hd tt Liberty, parsed once for this test binary.
fn hd_tt_library() -> &'static Liberty {
    static LIBRARY: OnceLock<Liberty> = OnceLock::new();
    LIBRARY.get_or_init(|| {
        let start = Instant::now();
        let library = read_liberty(&hd_tt()).unwrap_or_else(|error| panic!("{error}"));
        println!(
            "parsed {} in {:.0} ms",
            hd_tt().display(),
            start.elapsed().as_secs_f64() * 1e3
        );
        library
    })
}

/// A scratch folder that is removed when the test ends.
struct Scratch(PathBuf);

impl Scratch {
    fn new(name: &str) -> Scratch {
        let path = std::env::temp_dir().join(format!("odrin-kit-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&path);
        fs::create_dir_all(&path).unwrap();
        Scratch(path)
    }

    fn write(&self, name: &str, text: &str) -> PathBuf {
        let path = self.0.join(name);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(&path, text).unwrap();
        path
    }

    fn write_gz(&self, name: &str, text: &str) -> PathBuf {
        let path = self.0.join(name);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        let mut encoder = GzEncoder::new(fs::File::create(&path).unwrap(), Compression::default());
        encoder.write_all(text.as_bytes()).unwrap();
        encoder.finish().unwrap();
        path
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1e-30)
}

fn made_up_text() -> String {
    fs::read_to_string(case("made_up.lib")).unwrap()
}

/// The made-up library with every line that sets an attribute removed.
fn without(text: &str, attribute: &str) -> String {
    text.lines()
        .filter(|line| {
            let line = line.trim_start();
            !(line.starts_with(attribute)
                && line[attribute.len()..].trim_start().starts_with([':', '(']))
        })
        .map(|line| format!("{line}\n"))
        .collect()
}

fn replace_line(text: &str, attribute: &str, replacement: &str) -> String {
    let edited = without(text, attribute);
    edited.replacen(
        "library (nokit_fd_sc_test) {\n",
        &format!("library (nokit_fd_sc_test) {{\n{replacement}\n"),
        1,
    )
}

// Liberty headers of the kit

#[test]
fn hd_tt_header() {
    let header = read_header(&hd_tt()).unwrap_or_else(|error| panic!("{error}"));
    println!("hd tt: {header:?}");
    assert_eq!(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
    assert!(close(header.time_unit, 1e-9));
    assert!(close(header.capacitive_load_unit, 1e-12));
    assert!(close(header.voltage_unit, 1.0));
    assert_eq!(header.nom_process, Some(1.0));
    assert!(close(header.vdd(), 1.8));
    assert_eq!(header.nom_temperature, 25.0);
    assert_eq!(header.slew_derate_from_library, 1.0);
    for value in [
        header.input_threshold_pct_rise,
        header.input_threshold_pct_fall,
        header.output_threshold_pct_rise,
        header.output_threshold_pct_fall,
    ] {
        assert_eq!(value, 50.0);
    }
    assert_eq!(
        (
            header.slew_lower_threshold_pct_rise,
            header.slew_lower_threshold_pct_fall
        ),
        (20.0, 20.0)
    );
    assert_eq!(
        (
            header.slew_upper_threshold_pct_rise,
            header.slew_upper_threshold_pct_fall
        ),
        (80.0, 80.0)
    );
    assert_eq!(header.default_max_transition, Some(1.5));
}

#[test]
fn hdll_tt_header_from_gzip() {
    let header = read_header(&hdll_tt()).unwrap_or_else(|error| panic!("{error}"));
    println!("hdll tt: {header:?}");
    assert_eq!(header.library, "sky130_fd_sc_hdll__tt_025C_1v80");
    assert!(close(header.time_unit, 1e-9));
    assert!(close(header.capacitive_load_unit, 1e-12));
    assert!(close(header.vdd(), 1.8));
    assert_eq!(header.nom_temperature, 25.0);
    assert_eq!(header.slew_derate_from_library, 0.75);
    assert_eq!(
        (
            header.input_threshold_pct_rise,
            header.output_threshold_pct_fall
        ),
        (50.0, 50.0)
    );
    assert_eq!(
        (
            header.slew_lower_threshold_pct_fall,
            header.slew_upper_threshold_pct_rise
        ),
        (20.0, 80.0)
    );
    assert_eq!(header.default_max_transition, Some(1.5));
}

#[test]
fn derate_of_a_100ps_ramp() {
    let hd = read_header(&hd_tt()).unwrap();
    let hdll = read_header(&hdll_tt()).unwrap();
    let physical = 100e-12;

    // Compare with the hand values 100 ps and 100 / 0.75 = 133.33 ps
    let hd_transition = hd.transition_from_physical(physical);
    let hdll_transition = hdll.transition_from_physical(physical);
    println!(
        "100 ps ramp: hd {:.3} ps, hdll {:.3} ps",
        hd_transition * 1e12,
        hdll_transition * 1e12
    );
    assert!(close(hd_transition, 100e-12));
    assert!((hdll_transition - 133.333_333e-12).abs() < 1e-18);
    assert!(close(hd.to_library_time(hd_transition), 0.1));
    assert!((hdll.to_library_time(hdll_transition) - 0.133_333_333).abs() < 1e-9);
    assert!(close(hd.time_unit_seconds(), 1e-9) && close(hdll.time_unit_seconds(), 1e-9));
}

#[test]
fn full_hd_parse_agrees_with_header_and_reads_pins() {
    let library = hd_tt_library();
    assert_eq!(library.header().unwrap(), read_header(&hd_tt()).unwrap());

    // Read buf_4 pins, which leave out the pg_pin groups
    let cell = library.cell("sky130_fd_sc_hd__buf_4").unwrap();
    let pins: Vec<(&str, Direction)> = cell
        .pins
        .iter()
        .map(|pin| (pin.name.as_str(), pin.direction))
        .collect();
    println!("hd buf_4 pins: {pins:?}");
    assert_eq!(pins, [("A", Direction::Input), ("X", Direction::Output)]);
    assert_eq!(
        library
            .max_transition("sky130_fd_sc_hd__buf_4", "A")
            .unwrap(),
        1.5
    );
    assert_eq!(
        library
            .max_transition("sky130_fd_sc_hd__buf_4", "X")
            .unwrap(),
        1.51239
    );

    // Refuse a cell and a pin that are not there
    let error = library.cell("nokit_fd_sc_hd__inv_1").unwrap_err();
    println!("refused: {error}");
    assert!(matches!(error.kind, LibertyErrorKind::NoCell { .. }));
    assert!(error.to_string().contains("nokit_fd_sc_hd__inv_1"));
    let error = library
        .max_transition("sky130_fd_sc_hd__buf_4", "Y")
        .unwrap_err();
    println!("refused: {error}");
    assert!(matches!(error.kind, LibertyErrorKind::NoPin { .. }));
}

#[test]
fn hdll_buf_4_pins() {
    let library = read_liberty(&hdll_tt()).unwrap_or_else(|error| panic!("{error}"));
    let cell = library.cell("sky130_fd_sc_hdll__buf_4").unwrap();
    let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
    println!("hdll buf_4 pins: {names:?}");
    assert_eq!(names, ["A", "X"]);
    assert_eq!(cell.pin("X").unwrap().direction, Direction::Output);
    assert!(
        library
            .max_transition("sky130_fd_sc_hdll__buf_4", "X")
            .unwrap()
            > 0.0
    );
}

// Liberty reader on made-up files

#[test]
fn made_up_header_units_and_transition() {
    let header = read_header(&case("made_up.lib")).unwrap_or_else(|error| panic!("{error}"));
    println!("made-up header: {header:?}");
    assert_eq!(header.library, "nokit_fd_sc_test");
    assert!(close(header.time_unit, 1e-12));
    assert!(close(header.capacitive_load_unit, 1e-15));
    assert!(close(header.voltage_unit, 1e-3));
    assert!(close(header.vdd(), 1.2));
    assert_eq!(header.nom_temperature, -5.5);
    assert_eq!(header.default_max_transition, Some(900.0));

    // Scale to 10/90 (rise) and 20/80 (fall), then divide by 0.8: 100 * 80 / 60 / 0.8 and 100 / 0.8
    let rise = header.transition_from_physical_edge(Edge::Rise, 100e-12);
    let fall = header.transition_from_physical_edge(Edge::Fall, 100e-12);
    println!(
        "100 ps ramp: rise {:.3} ps, fall {:.3} ps",
        rise * 1e12,
        fall * 1e12
    );
    assert!((rise - 166.666_667e-12).abs() < 1e-18);
    assert!(close(fall, 125e-12));
    assert!(close(header.transition_from_physical(100e-12), rise));
    assert!(close(header.to_library_time(fall), 125.0));
}

#[test]
fn made_up_groups_pins_and_default_max_transition() {
    let library = read_liberty(&case("made_up.lib")).unwrap_or_else(|error| panic!("{error}"));
    let define = library.library.attribute("define").unwrap();
    assert!(define.complex);
    assert_eq!(define.values.len(), 3);

    // Read the table whose values run over a line continuation
    let cell = library.cell_group("nokit_fd_sc_test__buf_1").unwrap();
    let timing = cell
        .group("pin", "X")
        .unwrap()
        .groups_of("timing")
        .next()
        .unwrap();
    let table = timing.group("cell_rise", "grid_2x2").unwrap();
    let values: Vec<&str> = table
        .attribute("values")
        .unwrap()
        .values
        .iter()
        .map(|value| value.text.as_str())
        .collect();
    println!("cell_rise values: {values:?}");
    assert_eq!(values, ["11, 12", "13, 14"]);

    // Take the pin limit when given, else the library default
    assert_eq!(
        library
            .max_transition("nokit_fd_sc_test__buf_1", "A")
            .unwrap(),
        750.0
    );
    assert_eq!(
        library
            .max_transition("nokit_fd_sc_test__buf_1", "X")
            .unwrap(),
        900.0
    );

    // Refuse a pin with neither limit
    let scratch = Scratch::new("no-default");
    let path = scratch.write(
        "no_default.lib",
        &without(&made_up_text(), "default_max_transition"),
    );
    let library = read_liberty(&path).unwrap();
    assert_eq!(library.header().unwrap().default_max_transition, None);
    let error = library
        .max_transition("nokit_fd_sc_test__buf_1", "X")
        .unwrap_err();
    println!("refused: {error}");
    assert!(matches!(
        error.kind,
        LibertyErrorKind::NoMaxTransition { .. }
    ));
}

#[test]
fn missing_header_attribute_is_named() {
    let scratch = Scratch::new("missing");
    let text = made_up_text();
    let required = [
        "time_unit",
        "voltage_unit",
        "capacitive_load_unit",
        "nom_voltage",
        "nom_temperature",
        "input_threshold_pct_rise",
        "input_threshold_pct_fall",
        "output_threshold_pct_rise",
        "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
    ];
    for attribute in required {
        let edited = without(&text, attribute);
        assert_ne!(edited, text, "{attribute} was not in the made-up file");
        let path = scratch.write(&format!("no_{attribute}.lib"), &edited);
        let error = read_header(&path).unwrap_err();
        println!("refused: {error}");
        assert!(
            matches!(&error.kind, LibertyErrorKind::Missing { attribute: name, .. } if name == attribute)
        );
        let message = error.to_string();
        assert!(message.contains(attribute) && message.contains(&format!("no_{attribute}.lib")));
    }

    // Accept a header without the optional attributes
    for attribute in ["nom_process", "default_max_transition"] {
        let path = scratch.write(&format!("no_{attribute}.lib"), &without(&text, attribute));
        let header = read_header(&path).unwrap_or_else(|error| panic!("{error}"));
        println!("accepted without {attribute}");
        let value = if attribute == "nom_process" {
            header.nom_process
        } else {
            header.default_max_transition
        };
        assert_eq!(value, None);
    }
}

#[test]
fn truncated_group_is_refused_with_line() {
    let error = read_liberty(&case("truncated.lib")).unwrap_err();
    println!("refused: {error}");
    assert!(
        matches!(&error.kind, LibertyErrorKind::Truncated { group, opened: 7 } if group == "pin (X)")
    );
    assert_eq!(error.line, Some(8));
    assert!(error.to_string().contains("truncated.lib:8:"));

    // Cut the made-up file inside its template group, which read_header parses
    let scratch = Scratch::new("truncated");
    let text = made_up_text();
    let cut = text.find("    index_2").unwrap();
    let path = scratch.write("cut.lib", &text[..cut]);
    let error = read_header(&path).unwrap_err();
    println!("refused: {error}");
    assert!(
        matches!(&error.kind, LibertyErrorKind::Truncated { group, .. } if group == "lu_table_template (grid_2x2)")
    );
}

#[test]
fn bad_number_is_refused_with_line() {
    for error in [
        read_header(&case("bad_number.lib")).unwrap_err(),
        read_liberty(&case("bad_number.lib"))
            .unwrap()
            .header()
            .unwrap_err(),
    ] {
        println!("refused: {error}");
        assert!(
            matches!(&error.kind, LibertyErrorKind::BadNumber { attribute, found } if attribute == "nom_voltage" && found == "1.8x")
        );
        assert_eq!(error.line, Some(5));
    }

    // Refuse words that a float parser would take
    let scratch = Scratch::new("bad-number");
    for word in ["inf", "NaN", "1,8"] {
        let path = scratch.write(
            "word.lib",
            &replace_line(
                &made_up_text(),
                "nom_temperature",
                &format!("  nom_temperature : \"{word}\" ;"),
            ),
        );
        let error = read_header(&path).unwrap_err();
        println!("refused: {error}");
        assert!(matches!(error.kind, LibertyErrorKind::BadNumber { .. }));
        assert_eq!(error.line, Some(4));
    }
}

#[test]
fn missing_file_is_named() {
    let path = case("nokit_absent.lib");
    for error in [
        read_header(&path).unwrap_err(),
        read_liberty(&path).unwrap_err(),
    ] {
        println!("refused: {error}");
        assert!(matches!(error.kind, LibertyErrorKind::Read(_)));
        assert!(error.to_string().contains("nokit_absent.lib"));
    }
}

#[test]
fn gzip_reads_like_plain_text() {
    let scratch = Scratch::new("gzip");
    let path = scratch.write_gz("made_up.lib.gz", &made_up_text());
    let plain = read_liberty(&case("made_up.lib")).unwrap();
    let zipped = read_liberty(&path).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(plain.library, zipped.library);
    let mut header = read_header(&path).unwrap();
    assert_eq!(header.path, path);
    header.path = case("made_up.lib");
    assert_eq!(header, read_header(&case("made_up.lib")).unwrap());
    println!(
        "gzipped copy read the same as {}",
        case("made_up.lib").display()
    );

    // Refuse a gzip stream cut short
    let bytes = fs::read(&path).unwrap();
    let cut = scratch.write("cut.lib.gz", "");
    fs::write(&cut, &bytes[..bytes.len() / 2]).unwrap();
    let error = read_liberty(&cut).unwrap_err();
    println!("refused: {error}");
    assert!(matches!(error.kind, LibertyErrorKind::Read(_)));
}

#[test]
fn header_reader_stops_before_the_cells() {
    let scratch = Scratch::new("cells");
    let garbled = made_up_text().replace("area : 3.5 ;", "area : 3.5 3.6 ;");
    let path = scratch.write("garbled_cell.lib", &garbled);
    let header = read_header(&path).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(header.library, "nokit_fd_sc_test");
    let error = read_liberty(&path).unwrap_err();
    println!("header read, whole file refused: {error}");
    assert!(matches!(error.kind, LibertyErrorKind::Syntax(_)));
    assert_eq!(error.line, Some(30));

    // Read the whole file when a required attribute follows the cells
    let text = without(&made_up_text(), "nom_temperature");
    let end = text.rfind('}').unwrap();
    let moved = format!("{}  nom_temperature : 71.5 ;\n}}\n", &text[..end]);
    let path = scratch.write("late_attribute.lib", &moved);
    let header = read_header(&path).unwrap_or_else(|error| panic!("{error}"));
    println!(
        "nom_temperature after the cells: {}",
        header.nom_temperature
    );
    assert_eq!(header.nom_temperature, 71.5);
}

#[test]
fn syntax_errors_are_refused_with_line() {
    let scratch = Scratch::new("syntax");
    let text = made_up_text();
    let last = text.lines().count() + 1;
    let cases = [
        (
            "two values",
            text.replace("nom_process : 1.0 ;", "nom_process : 1.0 2.0 ;"),
            10,
            true,
        ),
        (
            "open comment",
            text.replace("nom_process : 1.0 ;", "nom_process : 1.0 ; /* never closed"),
            10,
            true,
        ),
        (
            "stray brace",
            text.replace("nom_process : 1.0 ;", "nom_process { 1.0 ;"),
            10,
            true,
        ),
        (
            "complex then more",
            text.replace("(1, ff) ;", "(1, ff) nom_process : 1.0 ;"),
            8,
            true,
        ),
        (
            "stray backslash",
            text.replace("nom_process : 1.0 ;", "nom_process : 1.0 ; \\ x"),
            10,
            true,
        ),
        (
            "open string",
            format!("{text}\"never closed\n"),
            last,
            false,
        ),
        (
            "second library",
            format!("{text}library (nokit_other) {{\n}}\n"),
            last,
            false,
        ),
    ];
    for (name, edited, line, in_header) in cases {
        let path = scratch.write("syntax.lib", &edited);
        let error = read_liberty(&path).unwrap_err();
        println!("{name}: {error}");
        assert!(matches!(error.kind, LibertyErrorKind::Syntax(_)), "{name}");
        assert_eq!(error.line, Some(line), "{name}");
        assert_eq!(read_header(&path).is_err(), in_header, "{name}");
    }
}

#[test]
fn header_values_out_of_range_are_refused() {
    let scratch = Scratch::new("range");
    let text = made_up_text();
    let cases = [
        ("slew_derate_from_library", "0", false),
        ("slew_derate_from_library", "1.0001", false),
        ("slew_derate_from_library", "1.0", true),
        ("input_threshold_pct_rise", "100", false),
        ("input_threshold_pct_rise", "99.9", true),
        ("output_threshold_pct_fall", "0", false),
        ("slew_upper_threshold_pct_rise", "10", false),
        ("slew_upper_threshold_pct_rise", "10.5", true),
        ("slew_lower_threshold_pct_fall", "80", false),
        ("slew_lower_threshold_pct_fall", "79.5", true),
    ];
    for (attribute, value, accepted) in cases {
        let path = scratch.write(
            "range.lib",
            &replace_line(&text, attribute, &format!("  {attribute} : {value} ;")),
        );
        let result = read_header(&path);
        match &result {
            Ok(_) => println!("{attribute} = {value}: accepted"),
            Err(error) => println!("{attribute} = {value}: {error}"),
        }
        assert_eq!(result.is_ok(), accepted, "{attribute} = {value}");
    }

    // Refuse units that Liberty does not define
    let units = [
        ("time_unit", "  time_unit : \"1 furlong\" ;"),
        ("time_unit", "  time_unit : \"0ns\" ;"),
        ("voltage_unit", "  voltage_unit : \"1A\" ;"),
        ("capacitive_load_unit", "  capacitive_load_unit (1, nf) ;"),
        ("capacitive_load_unit", "  capacitive_load_unit : 1pf ;"),
    ];
    for (attribute, line) in units {
        let path = scratch.write("unit.lib", &replace_line(&text, attribute, line));
        let error = read_header(&path).unwrap_err();
        println!("refused: {error}");
        assert!(error.to_string().contains(attribute));
        assert_eq!(error.line, Some(4));
    }
}

// Cell netlists

#[test]
fn buf_4_netlists_in_both_libraries() {
    let ports = ["A", "VGND", "VNB", "VPB", "VPWR", "X"];

    let hd = netlist("sky130_fd_sc_hd__buf_4").unwrap_or_else(|error| panic!("{error}"));
    println!("{}", hd.text);
    assert_eq!(hd.library, Library::Hd);
    assert_eq!(hd.ports, ports);
    assert!(
        hd.text
            .starts_with(".subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X\n")
    );
    assert!(hd.text.ends_with(".ends\n"));
    assert_eq!(
        hd.text.lines().filter(|line| line.starts_with('X')).count(),
        10
    );

    let hdll = netlist("sky130_fd_sc_hdll__buf_4").unwrap_or_else(|error| panic!("{error}"));
    println!("{}", hdll.text);
    assert_eq!(hdll.library, Library::Hdll);
    assert_eq!(hdll.ports, ports);
    assert!(
        hdll.text
            .starts_with(".SUBCKT sky130_fd_sc_hdll__buf_4 A VGND VNB VPB VPWR X\n")
    );
    assert!(hdll.text.ends_with(".ENDS sky130_fd_sc_hdll__buf_4\n"));
    let cards: Vec<&str> = hdll
        .text
        .lines()
        .filter(|line| !line.starts_with('.'))
        .collect();
    assert_eq!(cards.len(), 4);
    for card in &cards {
        assert!(card.starts_with("XM"), "{card}");
        let model = card.split_whitespace().nth(5).unwrap();
        assert!(
            ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"].contains(&model),
            "{card}"
        );
    }
    for dropped in ["PININFO", "topography", "area=", "perim", "\n+"] {
        assert!(!hdll.text.contains(dropped), "{dropped}");
    }
}

#[test]
fn cdl_card_rewrite() {
    let card = "MMIN2 X Ab VGND VNB nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14";
    let rewritten = rewrite_cdl_card(card).unwrap();
    println!("{card}\n  -> {rewritten}");
    assert_eq!(
        rewritten,
        "XMMIN2 X Ab VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28"
    );

    // Keep a model that already has its prefix, and the geometry parameters
    let card = "MI5 net35 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.18 nf=2 ad=0.1 as=0.1 pd=1 ps=1";
    assert_eq!(
        rewrite_cdl_card(card).unwrap(),
        "XMI5 net35 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.18 nf=2 ad=0.1 as=0.1 pd=1 ps=1"
    );

    // Refuse unknown parameters and malformed cards
    for card in [
        "MMIN1 Ab A VGND VNB nfet_01v8 w=0.65 l=0.15 dtemp=5",
        "MMIN1 Ab A VGND nfet_01v8 w=0.65 l=0.15",
        "MMIN1 Ab A VGND VNB nfet_01v8 w=0.65 extra",
        "rI12 VGND LO sky130_fd_pr__res_generic_po",
    ] {
        let error = rewrite_cdl_card(card).unwrap_err();
        println!("refused: {error}");
    }
}

#[test]
fn six_pairs_are_twins() {
    for base in SIX {
        let hd = format!("sky130_fd_sc_hd__{base}");
        let hdll = format!("sky130_fd_sc_hdll__{base}");
        assert_eq!(twin(&hd).unwrap(), hdll);
        assert_eq!(twin(&hdll).unwrap(), hd);
        let hd_netlist = netlist(&hd).unwrap_or_else(|error| panic!("{error}"));
        let hdll_netlist = netlist(&hdll).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(hd_netlist.ports, hdll_netlist.ports);
        assert!(!hdll_netlist.text.contains("topography"));
        println!("{hd} / {hdll}: ports {:?}", hd_netlist.ports);
    }
}

#[test]
fn hd_netlist_keeps_continuations_and_includes_children() {
    let cell = netlist("sky130_fd_sc_hd__lpflow_isobufsrckapwr_16").unwrap();
    assert_eq!(
        cell.ports,
        ["A", "SLEEP", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"]
    );
    assert!(cell.text.contains("\n+ X\n"));

    // Check that each instantiated library cell comes ahead of the cell itself
    let spare = netlist("sky130_fd_sc_hd__macro_sparecell").unwrap();
    let own = spare
        .text
        .find(".subckt sky130_fd_sc_hd__macro_sparecell")
        .unwrap();
    for child in ["conb_1", "nand2_2", "nor2_2", "inv_2"] {
        let at = spare
            .text
            .find(&format!(".subckt sky130_fd_sc_hd__{child} "))
            .unwrap_or_else(|| panic!("{child}"));
        assert!(at < own, "{child}");
    }
    println!(
        "macro_sparecell carries its children ({} lines)",
        spare.text.lines().count()
    );
}

#[test]
fn cells_outside_the_kit_are_refused() {
    for error in [
        netlist("nokit_fd_sc_hd__inv_1").unwrap_err(),
        twin("nokit_fd_sc_hd__inv_1").unwrap_err(),
    ] {
        println!("refused: {error}");
        assert!(
            matches!(&error, KitError::UnknownLibrary { cell } if cell == "nokit_fd_sc_hd__inv_1")
        );
        assert!(error.to_string().contains("nokit_fd_sc_hd__inv_1"));
    }
    assert_eq!(
        Library::of_cell("sky130_fd_sc_hdll__inv_1").unwrap(),
        Library::Hdll
    );
    assert_eq!(
        Library::of_cell("sky130_fd_sc_hd__inv_1").unwrap(),
        Library::Hd
    );
    assert!(Library::of_cell("sky130_fd_sc_hd__").is_err());
}

#[test]
fn cells_missing_from_a_library_are_refused() {
    // Refuse an hd-only cell under the hdll name
    let error = netlist("sky130_fd_sc_hdll__dfxtp_1").unwrap_err();
    println!("refused: {error}");
    assert!(
        matches!(&error, KitError::MissingCell { cell, .. } if cell == "sky130_fd_sc_hdll__dfxtp_1")
    );

    // Refuse twins missing in either direction
    let error = twin("sky130_fd_sc_hd__dfxtp_1").unwrap_err();
    println!("refused: {error}");
    assert!(
        matches!(&error, KitError::MissingTwin { twin, .. } if twin == "sky130_fd_sc_hdll__dfxtp_1")
    );
    let error = twin("sky130_fd_sc_hdll__clkmux2_1").unwrap_err();
    println!("refused: {error}");
    assert!(
        matches!(&error, KitError::MissingTwin { twin, .. } if twin == "sky130_fd_sc_hd__clkmux2_1")
    );
    let error = twin("sky130_fd_sc_hd__nokit_1").unwrap_err();
    println!("refused: {error}");
    assert!(matches!(&error, KitError::MissingCell { .. }));

    // Refuse a CDL cell with a card that is not a transistor
    let error = netlist("sky130_fd_sc_hdll__conb_1").unwrap_err();
    println!("refused: {error}");
    assert!(matches!(&error, KitError::Netlist { message, .. } if message.contains("rI12")));
}

#[test]
fn made_up_netlist_files_are_checked() {
    let scratch = Scratch::new("netlists");
    let root = &scratch.0;
    let cdl = "\
.SUBCKT sky130_fd_sc_hdll__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65
+ l=0.15 topography=normal
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 nokit=1
.ENDS sky130_fd_sc_hdll__inv_1
.SUBCKT sky130_fd_sc_hdll__buf_1 A VGND VNB VPB VPWR X
";
    scratch.write("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl", cdl);
    let error = netlist_under(root, "sky130_fd_sc_hdll__inv_1").unwrap_err();
    println!("refused: {error}");
    assert!(matches!(&error, KitError::Netlist { line: 7, .. }));

    let cdl = cdl.replace(
        ".SUBCKT sky130_fd_sc_hdll__buf_1 A VGND VNB VPB VPWR X\n",
        "",
    );
    scratch.write("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl", &cdl);
    let error = netlist_under(root, "sky130_fd_sc_hdll__inv_1").unwrap_err();
    println!("refused: {error}");
    assert!(
        matches!(&error, KitError::Netlist { line: 5, message, .. } if message.contains("nokit"))
    );

    let cdl = cdl.replace(" nokit=1", "");
    scratch.write("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl", &cdl);
    let cell =
        netlist_under(root, "sky130_fd_sc_hdll__inv_1").unwrap_or_else(|error| panic!("{error}"));
    println!("{}", cell.text);
    assert!(
        cell.text
            .contains("XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15\n")
    );
}

// Corners

#[test]
fn shipped_corners_of_the_kit() {
    let corners = shipped().unwrap_or_else(|error| panic!("{error}"));
    let expected = [
        ("ff_100C_1v95", "ff", 1.95, 100.0),
        ("ss_n40C_1v44", "ss", 1.44, -40.0),
        ("tt_025C_1v80", "tt", 1.8, 25.0),
    ];
    assert_eq!(corners.len(), expected.len());
    for (corner, (name, process, vdd, temp)) in corners.iter().zip(expected) {
        println!(
            "{} {} {} V {} C",
            corner.name, corner.process, corner.vdd, corner.temp
        );
        assert_eq!(
            (
                corner.name.as_str(),
                corner.process.as_str(),
                corner.model_section()
            ),
            (name, process, process)
        );
        assert!(close(corner.vdd, vdd) && corner.temp == temp);
        assert!(corner.hd_liberty.is_file() && corner.hdll_liberty.is_file());
        assert!(!corner.hd_liberty.to_string_lossy().contains("ccsnoise"));
    }

    let tt = corner("tt_025C_1v80").unwrap();
    assert_eq!(liberty_for("sky130_fd_sc_hd__buf_4", &tt).unwrap(), hd_tt());
    assert_eq!(
        liberty_for("sky130_fd_sc_hdll__buf_4", &tt).unwrap(),
        hdll_tt()
    );
    assert!(liberty_for("nokit_fd_sc_hd__inv_1", &tt).is_err());
}

#[test]
fn unknown_corners_are_refused() {
    // Refuse a corner that only hd ships, and a made-up one
    for name in ["tt_100C_1v80", "nokit_025C_1v80"] {
        let error = corner(name).unwrap_err();
        println!("refused: {error}");
        assert!(matches!(&error, KitError::UnknownCorner { name: refused, .. } if refused == name));
        assert!(error.to_string().contains(name));
    }
}

#[test]
fn model_library_has_a_section_per_process() {
    let path = model_library();
    let text =
        fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    for section in ["tt", "ss", "ff"] {
        assert!(
            text.lines()
                .any(|line| line.trim() == format!(".lib {section}")),
            "{section}"
        );
    }
    println!("{} has sections tt, ss and ff", path.display());
}

/// A header in the form the kit ships, with made-up supply and temperature.
fn kit_like_header(library: &str, vdd: f64, temp: f64) -> String {
    let body = without(&made_up_text(), "nom_voltage");
    let body = without(&body, "nom_temperature");
    body.replace("nokit_fd_sc_test", library).replace(
        "voltage_unit : \"1mV\" ;",
        &format!("voltage_unit : \"1V\" ;\n  nom_voltage : {vdd} ;\n  nom_temperature : {temp} ;"),
    )
}

struct MadeUpRoot {
    scratch: Scratch,
}

impl MadeUpRoot {
    fn new(name: &str) -> MadeUpRoot {
        let scratch = Scratch::new(name);
        scratch.write(
            "sky130A/libs.tech/combined/sky130.lib.spice",
            ".lib tt\n.endl tt\n.lib ss\n.endl ss\n",
        );
        MadeUpRoot { scratch }
    }

    fn hd(&self, corner: &str, vdd: f64, temp: f64) {
        let library = format!("sky130_fd_sc_hd__{corner}");
        self.scratch.write(
            &format!("sky130A/libs.ref/sky130_fd_sc_hd/lib/{library}.lib"),
            &kit_like_header(&library, vdd, temp),
        );
    }

    fn hdll(&self, corner: &str, vdd: f64, temp: f64) {
        let library = format!("sky130_fd_sc_hdll__{corner}");
        self.scratch.write_gz(
            &format!("sky130_fd_sc_hdll/nldm/{library}.lib.gz"),
            &kit_like_header(&library, vdd, temp),
        );
    }
}

#[test]
fn made_up_roots_intersect_corners() {
    let root = MadeUpRoot::new("corners");
    root.hd("tt_025C_1v80", 1.8, 25.0);
    root.hd("tt_100C_1v80", 1.8, 100.0);
    root.hd("ss_n40C_1v44", 1.44, -40.0);
    root.hdll("tt_025C_1v80", 1.8, 25.0);
    root.hdll("ss_n40C_1v44", 1.44, -40.0);

    // Plant a noise file that cannot be parsed, so reading it would fail
    root.scratch.write(
        "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib",
        "not liberty {",
    );
    root.scratch.write_gz(
        "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80_ccsnoise.lib.gz",
        "not liberty {",
    );

    let corners = shipped_under(&root.scratch.0).unwrap_or_else(|error| panic!("{error}"));
    let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
    println!("made-up root ships {names:?}");
    assert_eq!(names, ["ss_n40C_1v44", "tt_025C_1v80"]);
    assert!(close(corners[0].vdd, 1.44) && corners[0].temp == -40.0);
    let error = corner_under(&root.scratch.0, "tt_100C_1v80").unwrap_err();
    println!("refused: {error}");
    assert!(matches!(error, KitError::UnknownCorner { .. }));
    assert_eq!(
        model_library_under(&root.scratch.0),
        root.scratch
            .0
            .join("sky130A/libs.tech/combined/sky130.lib.spice")
    );
}

#[test]
fn made_up_roots_with_disagreeing_headers_are_refused() {
    // Refuse a supply or temperature that differs, whichever library states the larger
    let cases = [
        ("hd higher vdd", (1.8, 25.0), (1.75, 25.0), "nom_voltage"),
        ("hdll higher vdd", (1.75, 25.0), (1.8, 25.0), "nom_voltage"),
        (
            "hd higher temp",
            (1.8, 26.0),
            (1.8, 25.0),
            "nom_temperature",
        ),
        (
            "hdll higher temp",
            (1.8, 25.0),
            (1.8, 26.0),
            "nom_temperature",
        ),
    ];
    for (name, (hd_vdd, hd_temp), (hdll_vdd, hdll_temp), attribute) in cases {
        let root = MadeUpRoot::new("disagree");
        root.hd("tt_025C_1v80", hd_vdd, hd_temp);
        root.hdll("tt_025C_1v80", hdll_vdd, hdll_temp);
        let error = shipped_under(&root.scratch.0).unwrap_err();
        println!("{name}: {error}");
        assert!(
            matches!(&error, KitError::Corner { corner, message } if corner == "tt_025C_1v80" && message.contains(attribute))
        );
    }

    // Refuse a library name that disagrees with the file name
    let root = MadeUpRoot::new("renamed");
    root.hd("tt_025C_1v80", 1.8, 25.0);
    let library = "sky130_fd_sc_hdll__tt_025C_1v80";
    let text =
        kit_like_header(library, 1.8, 25.0).replace(library, "sky130_fd_sc_hdll__tt_100C_1v80");
    root.scratch
        .write(&format!("sky130_fd_sc_hdll/nldm/{library}.lib"), &text);
    let error = shipped_under(&root.scratch.0).unwrap_err();
    println!("refused: {error}");
    assert!(
        error
            .to_string()
            .contains("sky130_fd_sc_hdll__tt_100C_1v80")
    );

    // Refuse a process with no model section, and a root with no shared corner
    let root = MadeUpRoot::new("no-section");
    root.hd("ff_100C_1v95", 1.95, 100.0);
    root.hdll("ff_100C_1v95", 1.95, 100.0);
    let error = shipped_under(&root.scratch.0).unwrap_err();
    println!("refused: {error}");
    assert!(error.to_string().contains(".lib section ff"));

    let root = MadeUpRoot::new("nothing-shared");
    root.hd("tt_025C_1v80", 1.8, 25.0);
    root.hdll("ss_n40C_1v44", 1.44, -40.0);
    let error = shipped_under(&root.scratch.0).unwrap_err();
    println!("refused: {error}");
    assert!(matches!(error, KitError::NoSharedCorner { .. }));

    // Refuse a root with no Liberty folder
    let empty = Scratch::new("empty-root");
    let error = shipped_under(&empty.0).unwrap_err();
    println!("refused: {error}");
    assert!(matches!(error, KitError::Read { .. }));
}

#[test]
fn a_shared_library_is_read_once() {
    println!("the hdll tt Liberty read twice through the shared reader, and a missing file twice");
    let first = odrin::kit::read_liberty_shared(&hdll_tt()).unwrap();
    let second = odrin::kit::read_liberty_shared(&hdll_tt()).unwrap();
    assert!(std::sync::Arc::ptr_eq(&first, &second));
    let missing = case("no_such_library.lib");
    assert!(odrin::kit::read_liberty_shared(&missing).is_err());
    assert!(odrin::kit::read_liberty_shared(&missing).is_err());
}

#[test]
fn a_pair_on_the_command_line_is_held_to_the_list_rules() {
    println!("HD:HDLL pairs: the buf_4 twins, then reversed, mismatched, unparsed and outside the kit");
    let pair = odrin::kit::pairs::parse("sky130_fd_sc_hd__buf_4:sky130_fd_sc_hdll__buf_4").unwrap();
    assert_eq!(pair.cells(), ["sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hdll__buf_4"]);
    for text in [
        "sky130_fd_sc_hdll__buf_4:sky130_fd_sc_hd__buf_4",
        "sky130_fd_sc_hd__buf_4:sky130_fd_sc_hdll__inv_1",
        "sky130_fd_sc_hd__buf_4 sky130_fd_sc_hdll__buf_4",
        "sky130_fd_sc_hd__dfxtp_1:sky130_fd_sc_hdll__dfxtp_1",
        "nokit_fd_sc_hd__buf_4:nokit_fd_sc_hdll__buf_4",
        "",
    ] {
        let error = odrin::kit::pairs::parse(text).unwrap_err();
        println!("  {:?} refused: {}", text, error);
    }
}
