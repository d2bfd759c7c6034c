// The .red file and the checks made before a playback

use std::path::PathBuf;
use std::process::Command;

use odrin::model::red::{self, MATCHED_MOMENT_LIMIT, OrderRequest, RECOMPUTED_MOMENT_LIMIT, RedFile, VANISHING_MOMENT};
use odrin::net::{Capacitor, Net, Port, Resistor, Role, spef};
use odrin::playback;

fn branch3() -> odrin::net::Net {
    let file = spef::read(std::path::Path::new("tests/cases/net_branch3.spef")).unwrap();
    file.nets[0].to_net(None).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("red-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

/// Writes a model, reads it back and returns the reason it was refused, which must name the file.
fn refused(model: &RedFile, name: &str) -> String {
    let path = scratch(name);
    model.write(&path).unwrap();
    let error = RedFile::read(&path).err().unwrap_or_else(|| panic!("{} was read", name)).to_string();
    println!("  refused: {}", error);
    assert!(error.starts_with(&path.display().to_string()), "{}", error);
    error
}

/// Writes a model and reads it back.
fn reads(model: &RedFile, name: &str) {
    let path = scratch(name);
    model.write(&path).unwrap();
    if let Err(error) = RedFile::read(&path) {
        panic!("{} was refused: {}", name, error);
    }
}

/// Row and column of the largest entry of a stored matrix.
fn largest_entry(rows: &[Vec<f64>]) -> (usize, usize) {
    let mut at = (0, 0);
    for (i, row) in rows.iter().enumerate() {
        for (j, value) in row.iter().enumerate() {
            if value.abs() > rows[at.0][at.1].abs() {
                at = (i, j);
            }
        }
    }
    at
}

#[test]
fn a_model_reads_back_bit_identical() {
    println!("net_branch3 reduced, written and read back");
    let model = red::build(&branch3(), "tests/cases/net_branch3.spef", OrderRequest::Auto, 0.0, 20e-12).unwrap();
    println!("  q = {}, order {}", model.q, model.order);
    let path = scratch("branch3.red");
    model.write(&path).unwrap();
    let read = RedFile::read(&path).unwrap();
    assert_eq!(read, model);
    for (a, b) in read.g.iter().flatten().zip(model.g.iter().flatten()) {
        assert_eq!(a.to_bits(), b.to_bits());
    }
    assert_eq!(read.moments_full.len(), 2 * read.q + 1);
    assert_eq!(read.elmore.len(), 2);
}

#[test]
fn a_missing_or_garbled_model_fails() {
    println!("missing file, bad JSON, a row of the wrong width, a wrong format number, a NaN");
    let missing = RedFile::read(&scratch("none.red")).unwrap_err().to_string();
    println!("  refused: {}", missing);
    assert!(missing.contains("none.red"), "{}", missing);
    let model = red::build(&branch3(), "x", OrderRequest::Given(2), 0.0, 20e-12).unwrap();
    let text = serde_json::to_string(&model).unwrap();
    let path = scratch("garbled.red");
    std::fs::write(&path, &text[..text.len() / 2]).unwrap();
    let garbled = RedFile::read(&path).unwrap_err().to_string();
    println!("  refused: {}", garbled);
    assert!(garbled.contains("garbled.red"), "{}", garbled);

    let mut narrow = model.clone();
    narrow.g[1].pop();
    narrow.write(&path).unwrap();
    let error = RedFile::read(&path).unwrap_err().to_string();
    assert!(error.contains("matrix g"), "{}", error);

    let mut format = model.clone();
    format.format = 2;
    format.write(&path).unwrap();
    assert!(RedFile::read(&path).is_err());

    let mut loads = model.clone();
    loads.ports[1].role = "driver".into();
    loads.write(&path).unwrap();
    assert!(RedFile::read(&path).is_err());

    let mut nan = model;
    nan.c[0][0] = f64::NAN;
    assert!(nan.validate().is_err());
}

#[test]
fn a_grid_holding_the_fit_slew_is_refused() {
    println!("fit slew at 60 ps (on the held-out grid) and at 61 ps (off it)");
    let net = branch3();
    let on_grid = red::build(&net, "x", OrderRequest::Given(2), 0.0, 60e-12).unwrap();
    let error = playback::playback_deck(&on_grid, &net, Vec::new()).err().unwrap().to_string();
    assert!(error.contains("fit slew"), "{}", error);
    let off_grid = red::build(&net, "x", OrderRequest::Given(2), 0.0, 61e-12).unwrap();
    assert!(playback::playback_deck(&off_grid, &net, Vec::new()).is_ok());
}

#[test]
fn a_model_of_another_net_is_refused() {
    println!("model ports that are not the net's, by name and by role");
    let net = branch3();
    let model = red::build(&net, "x", OrderRequest::Given(2), 0.0, 20e-12).unwrap();
    let mut swapped = model.clone();
    swapped.ports.swap(1, 2);
    let error = playback::playback_deck(&swapped, &net, Vec::new()).err().unwrap().to_string();
    assert!(error.contains("ports"), "{}", error);

    // the same names with the driver moved
    let mut moved = net.clone();
    moved.ports[0].role = Role::Load;
    moved.ports[1].role = Role::Driver;
    let error = playback::check_ports(&model, &moved).unwrap_err().to_string();
    println!("  refused: {}", error);
    assert!(error.contains("drv driver") && error.contains("drv load"), "{}", error);
    assert!(playback::playback_deck(&model, &moved, Vec::new()).is_err());
    assert!(playback::check_ports(&model, &net).is_ok());
}

#[test]
fn a_model_that_is_not_passive_is_refused() {
    println!("C-hat made asymmetric before the playback");
    let net = branch3();
    let mut model = red::build(&net, "x", OrderRequest::Given(2), 0.0, 20e-12).unwrap();
    model.c[0][1] *= 1.5;
    let error = playback::playback_deck(&model, &net, Vec::new()).err().unwrap().to_string();
    assert!(error.contains("passivity"), "{}", error);
}

#[test]
fn changed_matrices_are_refused_by_their_moments() {
    println!("net_branch3 at q = 2 with C-hat doubled or zeroed, G-hat doubled and one B-hat entry changed");
    let model = red::build(&branch3(), "x", OrderRequest::Given(2), 0.0, 20e-12).unwrap();
    reads(&model, "kept.red");

    // change the matrices
    let mut doubled = model.clone();
    doubled.c.iter_mut().flatten().for_each(|v| *v *= 2.0);
    let error = refused(&doubled, "c_doubled.red");
    assert!(error.contains("stored block moment M_1") && error.contains("were changed"), "{}", error);

    let mut zeroed = model.clone();
    zeroed.c.iter_mut().flatten().for_each(|v| *v = 0.0);
    let error = refused(&zeroed, "c_zeroed.red");
    assert!(error.contains("M_1 differs") && error.contains("by 1.0e0"), "{}", error);

    let mut conductance = model.clone();
    conductance.g.iter_mut().flatten().for_each(|v| *v *= 2.0);
    let error = refused(&conductance, "g_doubled.red");
    assert!(error.contains("stored block moment M_0"), "{}", error);

    let mut input = model.clone();
    let (i, j) = largest_entry(&input.b);
    input.b[i][j] *= 1.01;
    let error = refused(&input, "b_entry.red");
    assert!(error.contains("stored block moment M_0"), "{}", error);
}

#[test]
fn changed_or_misshapen_moments_are_refused() {
    println!("net_branch3 at q = 2 with a stored moment changed, a moment missing, a row missing and a row short");
    let model = red::build(&branch3(), "x", OrderRequest::Given(2), 0.0, 20e-12).unwrap();

    // change a moment of the model and one of the net
    let mut changed = model.clone();
    let (i, j) = largest_entry(&changed.moments_model[3]);
    changed.moments_model[3][i][j] *= 1.01;
    let error = refused(&changed, "moment_changed.red");
    assert!(error.contains("stored block moment M_3"), "{}", error);

    let mut net_moment = model.clone();
    let (i, j) = largest_entry(&net_moment.moments_full[1]);
    net_moment.moments_full[1][i][j] *= 1.01;
    let error = refused(&net_moment, "net_moment_changed.red");
    assert!(error.contains("block moment M_1 differs from the net's"), "{}", error);

    // break the shapes
    let mut fewer = model.clone();
    fewer.moments_full.pop();
    let error = refused(&fewer, "moment_missing.red");
    assert!(error.contains("moments_full holds 4 block moments, not the 2q + 1 = 5"), "{}", error);

    let mut row = model.clone();
    row.moments_model[2].pop();
    let error = refused(&row, "moment_row_missing.red");
    assert!(error.contains("moments_model M_2 has 2 rows, not the 3 ports"), "{}", error);

    let mut short = model;
    short.moments_full[0][1].pop();
    let error = refused(&short, "moment_row_short.red");
    assert!(error.contains("moments_full M_0 is not 3 columns wide"), "{}", error);
}

#[test]
fn moment_limits_hold_at_their_edges() {
    println!(
        "a moment entry scaled by 1 + 2 limit and 1 + limit / 2, limits {:.0e} (recomputed) and {:.0e} (matched)",
        RECOMPUTED_MOMENT_LIMIT, MATCHED_MOMENT_LIMIT
    );
    let model = red::build(&branch3(), "x", OrderRequest::Given(2), 0.0, 20e-12).unwrap();

    // stored M_2 of the model against the one of its matrices
    let (i, j) = largest_entry(&model.moments_model[2]);
    let mut past = model.clone();
    past.moments_model[2][i][j] *= 1.0 + 2.0 * RECOMPUTED_MOMENT_LIMIT;
    let error = refused(&past, "recomputed_past.red");
    assert!(error.contains("stored block moment M_2"), "{}", error);
    let mut inside = model.clone();
    inside.moments_model[2][i][j] *= 1.0 + RECOMPUTED_MOMENT_LIMIT / 2.0;
    reads(&inside, "recomputed_inside.red");

    // matched M_0 of the net against the model's
    let (i, j) = largest_entry(&model.moments_full[0]);
    let mut past = model.clone();
    past.moments_full[0][i][j] *= 1.0 + 2.0 * MATCHED_MOMENT_LIMIT;
    let error = refused(&past, "matched_past.red");
    assert!(error.contains("block moment M_0 differs from the net's"), "{}", error);
    let mut inside = model;
    inside.moments_full[0][i][j] *= 1.0 + MATCHED_MOMENT_LIMIT / 2.0;
    reads(&inside, "matched_inside.red");
}

#[test]
fn a_vanishing_moment_counts_as_zero_below_its_floor() {
    println!("a net whose every node is a port, so M_2 .. M_4 vanish, with M_2 set just above and just below its floor");
    let mut net = Net { name: "two_pins".into(), ..Net::default() };
    for name in ["drv", "ld0"] {
        net.intern(name);
    }
    net.resistors.push(Resistor { a: 0, b: 1, ohms: 40.0 });
    net.capacitors.push(Capacitor { node: 0, farads: 0.3e-15 });
    net.capacitors.push(Capacitor { node: 1, farads: 0.5e-15 });
    net.ports.push(Port { name: "drv".into(), node: 0, role: Role::Driver });
    net.ports.push(Port { name: "ld0".into(), node: 1, role: Role::Load });
    let model = red::build(&net, "x", OrderRequest::Given(2), 0.0, 20e-12).unwrap();
    assert!(model.full_order);
    let largest = |k: usize| model.moments_model[k].iter().flatten().fold(0.0, |a: f64, v| a.max(v.abs()));
    println!("  largest entries of M_0 .. M_4: {:?}", (0..5).map(|k| format!("{:.1e}", largest(k))).collect::<Vec<_>>());
    reads(&model, "two_pins.red");

    // M_2 set to a multiple of the floor on its first entry
    let floor = VANISHING_MOMENT * largest(0) * (largest(1) / largest(0)).powi(2);
    assert!(largest(2) < floor / 100.0, "M_2 of {:.1e} is not far below its floor {:.1e}", largest(2), floor);
    let mut above = model.clone();
    above.moments_model[2][0][0] = 2.0 * floor;
    let error = refused(&above, "vanishing_above.red");
    assert!(error.contains("stored block moment M_2"), "{}", error);
    let mut below = model;
    below.moments_model[2][0][0] = floor / 2.0;
    reads(&below, "vanishing_below.red");
}

#[test]
fn check_refuses_a_changed_model_or_other_ports_before_any_playback() {
    println!("odrin check on a model with C-hat doubled, and on a model of net_branch3 against net_tree3");
    let binary = env!("CARGO_BIN_EXE_odrin");
    let model = red::build(&branch3(), "tests/cases/net_branch3.spef", OrderRequest::Given(2), 0.0, 20e-12).unwrap();
    let kept = scratch("check_kept.red");
    model.write(&kept).unwrap();
    let mut doubled = model;
    doubled.c.iter_mut().flatten().for_each(|v| *v *= 2.0);
    let changed = scratch("check_doubled.red");
    doubled.write(&changed).unwrap();

    for (red, spef, reason) in
        [(&changed, "tests/cases/net_branch3.spef", "stored block moment M_1"), (&kept, "tests/cases/net_tree3.spef", "the model is of net net_branch3, and the file gives net net_tree3")]
    {
        let run = Command::new(binary).arg("check").arg(red).args(["--against", spef, "--corner", "tt_025C_1v80"]).output().unwrap();
        let stderr = String::from_utf8_lossy(&run.stderr);
        println!("  {} against {}: {}", red.display(), spef, stderr.trim());
        assert_eq!(run.status.code(), Some(1), "{}", stderr);
        assert!(stderr.starts_with("odrin: ") && stderr.contains(reason), "{}", stderr);
        assert!(!String::from_utf8_lossy(&run.stdout).contains("playing back"));
    }
}
