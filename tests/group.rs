// Groups of coupled nets reduced together

use std::path::Path;
use std::process::Command;

use nalgebra::{Complex, DMatrix};
use odrin::model::red::{self, OrderRequest, RedFile};
use odrin::net::group::{self, Group};
use odrin::net::{Capacitor, Coupling, Net, Port, Resistor, Role, spef};
use odrin::reduce::{mna, moments, passivity};

const PAIR: &str = "tests/cases/group/coupled_pair.spef";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// A ladder of `sections` from `NAME_drv` to `NAME_ld0`, its internal nodes
/// `NAME:1` onwards, with values that vary along the line so that no two
/// nets of a test are alike. Each section's node couples to the same
/// section of each net in `neighbours` with `coupling` farads.
fn ladder(name: &str, sections: usize, ohms: f64, farads: f64, neighbours: &[&str], coupling: f64) -> Net {
    let mut net = Net { name: name.into(), ..Net::default() };
    let driver = net.intern(&format!("{name}_drv"));
    net.ports.push(Port { name: format!("{name}_drv"), node: driver, role: Role::Driver });
    let mut previous = driver;
    for k in 1..=sections {
        let node = if k == sections { net.intern(&format!("{name}_ld0")) } else { net.intern(&format!("{name}:{k}")) };
        let shape = 1.0 + 0.3 * ((k as f64) * 0.7).sin();
        net.resistors.push(Resistor { a: previous, b: node, ohms: ohms * shape });
        net.capacitors.push(Capacitor { node, farads: farads / shape });
        for other in neighbours {
            let far = if k == sections { format!("{other}_ld0") } else { format!("{other}:{k}") };
            net.couplings.push(Coupling { node, other: other.to_string(), far: Some(far), farads: coupling });
        }
        previous = node;
    }
    net.ports.push(Port { name: format!("{name}_ld0"), node: previous, role: Role::Load });
    net
}

fn pair(coupling: f64) -> Group {
    let a = ladder("a", 30, 9.0, 0.4e-15, &["b"], coupling);
    let b = ladder("b", 30, 11.0, 0.3e-15, &["a"], coupling);
    group::group(&[a, b]).unwrap()
}

fn largest(m: &DMatrix<f64>) -> f64 {
    m.amax()
}

fn odrin(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_odrin")).args(args).current_dir(root()).output().unwrap()
}

#[test]
fn the_group_model_matches_the_moments_of_the_groups_own_admittance() {
    println!("two coupled ladders of 30 sections reduced at q = 3 against the block moments of the group's dense Y(s)");
    let group = pair(0.5e-15);
    let model = red::build(&group.net, "test", OrderRequest::Given(3), 0.0, 20e-12).unwrap();
    assert!(!model.full_order && model.order == 12, "order {}", model.order);

    // block moments of the dense admittance form
    let system = mna::admittance(&group.net).unwrap();
    let direct = moments::block_moments(&system.g, &system.c, &system.b, 7).unwrap();
    for (k, expected) in direct.iter().enumerate() {
        let full = DMatrix::from_row_iterator(5 - 1, 4, model.moments_full[k].iter().flatten().copied());
        let departure = largest(&(&full - expected)) / largest(expected);
        println!("  M_{k}: the net's stored moment is {departure:.1e} from the direct one");
        assert!(departure < 1e-10, "M_{k}: {departure:e}");
        if k < 3 {
            let reduced = DMatrix::from_row_iterator(4, 4, model.moments_model[k].iter().flatten().copied());
            let matched = largest(&(&reduced - expected)) / largest(expected);
            println!("  M_{k}: the model's moment is {matched:.1e} from the direct one");
            assert!(matched < 1e-9, "M_{k}: {matched:e}");
        }
    }
    let reduced = DMatrix::from_row_iterator(4, 4, model.moments_model[3].iter().flatten().copied());
    let unmatched = largest(&(&reduced - &direct[3])) / largest(&direct[3]);
    println!("  M_3 is not matched at q = 3: {unmatched:.1e}");
    assert!(unmatched > 1e-9, "M_3 is matched too, so the comparison above proves nothing");
}

#[test]
fn with_no_coupling_the_group_model_is_its_nets_side_by_side() {
    println!("two ladders with no coupling, reduced as a group and alone at q = 3, Y-hat(s) at five points");
    let group = pair(0.0);
    // no coupling at all is +0, which prints as 0.000 and not -0.000
    assert!(group.kept == 0.0 && group.kept.is_sign_positive(), "{}", group.kept);
    assert!(group.grounded == 0.0 && group.grounded.is_sign_positive(), "{}", group.grounded);
    let together = red::build(&group.net, "test", OrderRequest::Given(3), 0.0, 20e-12).unwrap();
    let a = red::build(&ladder("a", 30, 9.0, 0.4e-15, &[], 0.0), "test", OrderRequest::Given(3), 0.0, 20e-12).unwrap();
    let b = red::build(&ladder("b", 30, 11.0, 0.3e-15, &[], 0.0), "test", OrderRequest::Given(3), 0.0, 20e-12).unwrap();
    let admittance =
        |m: &RedFile, s: Complex<f64>| moments::transfer(&m.g_matrix().unwrap(), &m.c_matrix().unwrap(), &m.b_matrix().unwrap(), s).unwrap();
    for w in [1e8, 1e9, 1e10, 1e11, 1e12] {
        let s = Complex::new(0.2 * w, w);
        let (y, y_a, y_b) = (admittance(&together, s), admittance(&a, s), admittance(&b, s));
        let mut side = DMatrix::zeros(4, 4);
        side.view_mut((0, 0), (2, 2)).copy_from(&y_a);
        side.view_mut((2, 2), (2, 2)).copy_from(&y_b);
        let scale = side.iter().map(|v| v.norm()).fold(0.0, f64::max);
        let departure = (&y - &side).iter().map(|v| v.norm()).fold(0.0, f64::max) / scale;
        println!("  w = {w:.0e} rad/s: {departure:.1e} of max |Y|");
        assert!(departure < 1e-9, "{departure:e}");
    }
    let elmore = |m: &RedFile| m.elmore.iter().map(|e| e.seconds).collect::<Vec<_>>();
    assert_eq!(elmore(&together).len(), 2);
    assert!((elmore(&together)[0] - elmore(&a)[0]).abs() < 1e-12 * elmore(&a)[0]);
    assert!((elmore(&together)[1] - elmore(&b)[0]).abs() < 1e-12 * elmore(&b)[0]);
}

#[test]
fn each_net_of_the_group_keeps_its_dc_conditions_and_the_model_is_positive_real() {
    println!("the coupled pair's model: DC conditions net by net, and the Hermitian part of H-hat at the seeded points");
    let group = pair(0.5e-15);
    let model = red::build(&group.net, "test", OrderRequest::Given(3), 0.0, 20e-12).unwrap();
    let (g, c, b) = (model.g_matrix().unwrap(), model.c_matrix().unwrap(), model.b_matrix().unwrap());
    let report = passivity::check_nets(&g, &c, &b, &[0..2, 2..4]).unwrap();
    println!(
        "  common mode {:.1e}, gain {:.1e}, Hermitian margin {:.1e} at {} points",
        report.dc_common_mode.unwrap(),
        report.dc_gain_error.unwrap(),
        report.h_margin,
        report.points
    );
    assert!(report.dc_common_mode.unwrap() <= passivity::DC_LIMIT && report.dc_gain_error.unwrap() <= passivity::DC_LIMIT);
    assert!(report.h_margin >= -passivity::H_LIMIT && report.points == passivity::POINTS);

    // judged as one net, the other net's load follows no driver
    let whole = passivity::check(&g, &c, &b, true).unwrap_err().to_string();
    println!("  as one net: {whole}");
    assert!(whole.contains("DC gain"), "{whole}");

    // with the nets' ports split wrongly, the gain to b's load is 0 where 1 is expected
    let split = passivity::check_nets(&g, &c, &b, &[0..3, 3..4]).unwrap_err().to_string();
    println!("  split after port 3: {split}");
    assert!(split.contains("needs a driver and a load"), "{split}");
}

#[test]
fn the_worst_dc_gain_names_the_load_with_the_larger_leak_in_either_order() {
    println!("the pair's full-order system with a conductance to ground at a's load and a smaller one at b's, then swapped");
    let group = pair(0.5e-15);
    let system = mna::admittance(&group.net).unwrap();
    let (load_a, load_b) = (group.net.ports[1].node, group.net.ports[3].node);
    for (leak_a, leak_b, worse) in [(1e-9, 1e-10, 1), (1e-10, 1e-9, 3)] {
        let mut g = system.g.clone();
        g[(load_a, load_a)] += leak_a;
        g[(load_b, load_b)] += leak_b;
        let failure = passivity::check_nets(&g, &system.c, &system.b, &[0..2, 2..4]).unwrap_err().to_string();
        println!("  leaks {leak_a:e} and {leak_b:e} S: {failure}");
        assert!(failure.contains(&format!("to load port {worse} is off 1")), "{failure}");
    }
}

#[test]
fn the_elmore_delay_of_a_group_by_hand() {
    println!("two one-section nets with a coupling capacitor between their loads: R1 (C1 + Cc), with b's driver held");
    let (r1, c1, r2, c2, cc) = (100.0, 2e-15, 150.0, 3e-15, 1.5e-15);
    let one = |name: &str, ohms: f64, farads: f64, other: &str| {
        let mut net = Net { name: name.into(), ..Net::default() };
        let (d, l) = (net.intern(&format!("{name}_drv")), net.intern(&format!("{name}_ld0")));
        net.ports =
            vec![Port { name: format!("{name}_drv"), node: d, role: Role::Driver }, Port { name: format!("{name}_ld0"), node: l, role: Role::Load }];
        net.resistors.push(Resistor { a: d, b: l, ohms });
        net.capacitors.push(Capacitor { node: l, farads });
        net.couplings.push(Coupling { node: l, other: other.into(), far: Some(format!("{other}_ld0")), farads: cc });
        net
    };
    let group = group::group(&[one("a", r1, c1, "b"), one("b", r2, c2, "a")]).unwrap();
    let delays = odrin::reduce::sparse::group_elmore(&group.net, 1.0, "test").unwrap();
    let by_hand = [r1 * (c1 + 1e-15 + cc) * 1e12, r2 * (c2 + 1e-15 + cc) * 1e12];
    println!("  {:?} ps against {:?} ps by hand, with 1 fF at each load", delays, by_hand);
    for (found, expected) in delays.iter().zip(by_hand) {
        assert!((found - expected).abs() < 1e-9 * expected, "{found} against {expected}");
    }

    // moments::elmore takes a group through the same delays, and the single-net solver refuses it
    let seconds = moments::elmore(&group.net, 1e-15).unwrap();
    println!("  moments::elmore: {:?} s", seconds);
    for (found, expected) in seconds.iter().zip(by_hand) {
        assert!((found * 1e12 - expected).abs() < 1e-9 * expected, "{found} against {expected} ps");
    }
    let system = odrin::reduce::sparse::SparseSystem::from_net(&group.net).unwrap();
    let refused = system.elmore(1.0, "test").unwrap_err().to_string();
    println!("  SparseSystem::elmore: {refused}");
    assert!(refused.contains("group_elmore"), "{refused}");
}

#[test]
fn a_coupling_listed_by_both_nets_is_kept_once_and_the_rest_is_grounded() {
    println!("{PAIR}: 15.5 fF listed by both nets, 3 fF to a net outside the group");
    let file = spef::read(&root().join(PAIR)).unwrap();
    let nets: Vec<Net> = ["a", "b"].iter().map(|n| file.net(n).unwrap().to_net(None).unwrap()).collect();
    let group = group::group(&nets).unwrap();
    println!(
        "  kept {:.4} fF in {} bridges, grounded {:.4} fF, total {:.4} fF",
        group.kept * 1e15,
        group.net.bridges.len(),
        group.grounded * 1e15,
        group.net.total_capacitance() * 1e15
    );
    assert_eq!(group.net.bridges.len(), 3);
    assert!((group.kept - 15.5e-15).abs() < 1e-27 && (group.grounded - 3e-15).abs() < 1e-27);
    assert!((group.net.total_capacitance() - 36e-15).abs() < 1e-26);
    assert_eq!(group.net.members.iter().map(|m| (m.name.as_str(), m.ports.clone())).collect::<Vec<_>>(), [("a", 0..3), ("b", 3..5)]);

    // the nets written and read back make the same group
    let text = spef::write(&nets, "pair");
    let again = spef::parse(&text, "written").unwrap();
    let read: Vec<Net> = ["a", "b"].iter().map(|n| again.net(n).unwrap().to_net(None).unwrap()).collect();
    let regrouped = group::group(&read).unwrap();
    assert_eq!((regrouped.net.bridges.len(), regrouped.kept, regrouped.grounded), (3, group.kept, group.grounded));
}

#[test]
fn a_group_that_cannot_be_made_is_refused() {
    println!("one net, a net named twice, listings that disagree, and a far node that the other net lacks");
    let file = spef::read(&root().join(PAIR)).unwrap();
    let net = |f: &spef::Spef, n: &str| f.net(n).unwrap().to_net(None).unwrap();
    let (a, b) = (net(&file, "a"), net(&file, "b"));
    let cases: Vec<(Vec<Net>, &str)> = vec![
        (vec![a.clone()], "two or more nets"),
        (vec![a.clone(), a.clone()], "named twice"),
        (
            vec![a.clone(), {
                let mut edited = b.clone();
                edited.couplings[1].farads = 5.01e-15;
                edited
            }],
            "5e-15 F in one net and 5.01e-15 F",
        ),
        (
            vec![a.clone(), {
                let mut edited = b.clone();
                edited.couplings[0].far = Some("a:9".into());
                edited
            }],
            "not a node of that net",
        ),
    ];
    for (nets, expected) in cases {
        let error = group::group(&nets).unwrap_err().to_string();
        println!("  {error}");
        assert!(error.contains(expected), "{error}");
    }

    // just inside the listing limit, the first listing is kept
    let mut close = b.clone();
    close.couplings[1].farads = 5e-15 * (1.0 + 0.5 * group::LISTING_LIMIT);
    assert!(group::group(&[a.clone(), close.clone()]).is_ok());
    close.couplings[1].farads = 5e-15 * (1.0 + 2.0 * group::LISTING_LIMIT);
    assert!(group::group(&[a, close]).is_err());
}

#[test]
fn odrin_reduce_takes_a_group_from_the_command_line() {
    println!("odrin reduce {PAIR} --net a --net b, its .red file read back, and the refusals");
    let folder = std::env::temp_dir().join(format!("odrin-group-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let output = folder.join("pair.red");
    let run = odrin(&["reduce", PAIR, "--net", "a", "--net", "b", "-o", output.to_str().unwrap()]);
    let said = String::from_utf8_lossy(&run.stdout).to_string();
    println!("{said}");
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    assert!(said.contains("group a+b: 2 nets, 15.5000 fF of coupling kept between them, 3.0000 fF to other nets grounded"), "{said}");
    let model = RedFile::read(&output).unwrap();
    let nets: Vec<(String, std::ops::Range<usize>)> = model.nets().unwrap();
    assert_eq!(nets, [("a".to_string(), 0..3), ("b".to_string(), 3..5)]);
    assert_eq!(model.elmore.len(), 3);

    // a model whose nets' ports are interleaved is refused on read
    let mut text: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&output).unwrap()).unwrap();
    text["ports"][2]["net"] = "b".into();
    text["ports"][3]["net"] = "a".into();
    let edited = folder.join("edited.red");
    std::fs::write(&edited, serde_json::to_string(&text).unwrap()).unwrap();
    let error = RedFile::read(&edited).unwrap_err().to_string();
    println!("  interleaved: {error}");
    assert!(error.contains("one after another") || error.contains("one driver followed by loads"), "{error}");

    // odrin check plays back one net
    let run = odrin(&["check", output.to_str().unwrap(), "--against", PAIR, "--net", "a"]);
    let error = String::from_utf8_lossy(&run.stderr).to_string();
    println!("  check: {}", error.trim());
    assert!(!run.status.success() && error.contains("the model is of the group a+b"), "{error}");

    // --ports with a group, and a net that the file lacks
    for (args, expected) in [
        (vec!["reduce", PAIR, "--net", "a", "--net", "b", "--ports", "a_drv,a_ld0", "-o"], "--ports names the ports of one net"),
        (vec!["reduce", PAIR, "--net", "a", "--net", "nokit_net", "-o"], "no net nokit_net"),
    ] {
        let mut all = args.clone();
        let target = folder.join("refused.red");
        all.push(target.to_str().unwrap());
        let run = odrin(&all);
        let error = String::from_utf8_lossy(&run.stderr).to_string();
        println!("  {}", error.trim());
        assert!(!run.status.success() && error.contains(expected), "{error}");
        assert!(!target.exists());
    }
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn a_long_three_line_bus_reduces_as_a_group() {
    println!("three met2 lines of 4,000 um in 5,000 sections each (odrin gen bus), reduced together with --q auto");
    let nets = odrin::net::generate::bus("long", 3, 4000.0, 5000, 1).unwrap();
    let group = group::group(&nets).unwrap();
    println!("  {} nodes, {:.3} fF of coupling kept", group.net.nodes.len(), group.kept * 1e15);
    assert_eq!(group.net.nodes.len(), 3 * 5001);

    // faer's general LU of the admittance form refused this group on 702da2a (G is singular: residual 1.719e-11 against 4.952e-3)
    let model = red::build(&group.net, "test", OrderRequest::Auto, 0.0, 20e-12).unwrap();
    println!("  q = {}, order {}", model.q, model.order);
    let (g, c, b) = (model.g_matrix().unwrap(), model.c_matrix().unwrap(), model.b_matrix().unwrap());
    let report = passivity::check_nets(&g, &c, &b, &[0..2, 2..4, 4..6]).unwrap();
    println!(
        "  common mode {:.1e}, gain {:.1e}, Hermitian margin {:.1e}",
        report.dc_common_mode.unwrap(),
        report.dc_gain_error.unwrap(),
        report.h_margin
    );

    // the model matches the group's first q block moments
    for k in 0..model.q {
        let full = DMatrix::from_row_iterator(6, 6, model.moments_full[k].iter().flatten().copied());
        let reduced = DMatrix::from_row_iterator(6, 6, model.moments_model[k].iter().flatten().copied());
        let departure = largest(&(&reduced - &full)) / largest(&full);
        println!("  M_{k}: the model's moment is {departure:.1e} from the net's");
        assert!(departure < 1e-8, "M_{k}: {departure:e}");
    }
}
