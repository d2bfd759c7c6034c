// Coupled deck against an independent deck

use odrin::kit;
use odrin::kit::pairs::Pair;
use odrin::model::subckt::{self, spice_number};
use odrin::playback;
use odrin::sim::coupled::{Case, OFFSET_THIRDS};
use odrin::sim::crosstalk::{XtPoint, coupled_log};
use odrin::sim::deck::Edge;
use odrin::sim::measure;
use odrin::sim::ngspice::RunFolder;
use odrin::xt_benches::{self, find_group};

const HD: &str = "sky130_fd_sc_hd__inv_1";
const HDLL: &str = "sky130_fd_sc_hdll__inv_1";
const SLEW: f64 = 60e-12;
const LOAD: f64 = 7e-15;
const HAND_DECK: &str = "tests/cases/decks/hand_xt_point.sp";

/// Stage delays agree to this, and push-outs to twice it.
const BOUND: f64 = 0.1e-12;

fn ps(seconds: f64) -> f64 {
    seconds * 1e12
}

fn print_point(point: &XtPoint) {
    let stage = |case: Case| ps(point.full[&case][0]);
    println!(
        "  output {}: quiet {:.3} ps, same {:.3} ps, Miller-2 {:.3} ps",
        point.edge.name(),
        stage(Case::Quiet),
        stage(Case::Same),
        stage(Case::Miller)
    );
    let opposite: Vec<String> = (0..OFFSET_THIRDS.len()).map(|k| format!("{:+}/3 {:.3}", OFFSET_THIRDS[k], stage(Case::Opposite(k)))).collect();
    println!("    opposite ps: {}", opposite.join(", "));
    println!(
        "    worst offset {} ({:+}/3), push-out {:.3} ps, pull-in {:.3} ps, Miller-2 push {:.3} ps",
        point.worst,
        OFFSET_THIRDS[point.worst],
        ps(point.push_out()),
        ps(point.pull_in()),
        ps(point.miller_push())
    );
}

#[test]
fn one_push_out_agrees_with_an_independent_deck() {
    println!("coupled deck of bus2 against {}, hd inv_1 at tt, 60 ps and 7 fF", HAND_DECK);
    let corner = kit::corner("tt_025C_1v80").unwrap();
    let (driver, cell) = odrin::stage::driver(HD, &corner).unwrap();
    assert!(driver.inverting);
    let simulator = playback::simulator(&corner, cell, None);

    // build and run the generated deck
    let case = find_group("bus2").unwrap();
    let (members, group) = xt_benches::read_group(case).unwrap();
    let model = xt_benches::model(case, &group).unwrap();
    let pair = Pair { hd: HD.into(), hdll: HDLL.into() };
    let points = [(SLEW, LOAD)];
    let (coupled, _) =
        xt_benches::decks(case, &members, &group, &model, &pair, std::slice::from_ref(&driver), std::slice::from_ref(&corner), &points).unwrap();
    let folder = RunFolder::new().unwrap();
    let outcome = simulator.run(&folder, &coupled.render()).unwrap();
    let figures = coupled_log(&outcome.log).unwrap();
    println!(
        "  generated deck: settle {:.3} ns, quiet crossings {:.3} ps (fall) and {:.3} ps (rise) from the tables",
        coupled.corners[0].settle[0] * 1e9,
        ps(coupled.crossing[0][0][0]),
        ps(coupled.crossing[0][0][1])
    );
    for edge in [Edge::Fall, Edge::Rise] {
        print_point(figures.iter().find(|p| p.driver == "hd" && p.load == 0 && p.edge == edge).unwrap());
    }
    let point = figures.iter().find(|p| p.driver == "hd" && p.load == 0 && p.edge == Edge::Fall).unwrap();

    // recompute the worst offset from the tables
    let crossing = xt_benches::crossings(HD, std::slice::from_ref(&corner), &members[case.victim], &points).unwrap()[0][0];
    let offset = f64::from(OFFSET_THIRDS[point.worst]) / 3.0 * crossing;
    println!("  worst offset for the rising input: {:+}/3 of {:.3} ps = {:.3} ps", OFFSET_THIRDS[point.worst], ps(crossing), ps(offset));
    assert_eq!(offset, coupled.offset(0, 0, 0, point.worst));

    // run the independent deck with the same cells and the full nets of bus2
    let ports: Vec<&str> = group.net.ports.iter().map(|p| p.name.as_str()).collect();
    println!("  full nets' pins: {}", ports.join(" "));
    assert_eq!(ports, ["bus2_0_drv", "bus2_0_ld0", "bus2_1_drv", "bus2_1_ld0"]);
    let work = folder.worker().unwrap();
    std::fs::write(work.join("bus2_full.spice"), subckt::full_net(&group.net, "bus2_full")).unwrap();
    let text = std::fs::read_to_string(HAND_DECK).unwrap();
    assert!(text.contains("{{OFFSET}}"));
    let hand = simulator.run(&folder, &text.replace("{{OFFSET}}", &spice_number(offset))).unwrap();
    let _ = std::fs::remove_dir_all(&folder.root);
    let values = measure::printed_values(&hand.log);
    let measured = |name: &str| values.get(name).copied().flatten().unwrap_or_else(|| panic!("{} not measured", name));

    // compare each case and the push-out
    let mut misses = Vec::new();
    let cases = [("quiet", Case::Quiet), ("same", Case::Same), ("opposite", Case::Opposite(point.worst))];
    for (name, case) in cases {
        let ours = point.full[&case][0];
        let theirs = measured(&format!("hand_xt_{}", name));
        println!("  {}: generated {:.3} ps, independent {:.3} ps, difference {:+.3} ps", name, ps(ours), ps(theirs), ps(theirs - ours));
        if (ours - theirs).abs() > BOUND {
            misses.push(format!("{}: {} against {}", name, ours, theirs));
        }
    }
    let push_out = measured("hand_xt_opposite") - measured("hand_xt_quiet");
    println!("  push-out: generated {:.3} ps, independent {:.3} ps", ps(point.push_out()), ps(push_out));
    if (point.push_out() - push_out).abs() > 2.0 * BOUND {
        misses.push(format!("push-out: {} against {}", point.push_out(), push_out));
    }

    // check that a swapped edge, sense or offset would show
    let generated: Vec<(Edge, Case, f64)> = figures
        .iter()
        .filter(|p| p.driver == "hd" && p.load == 0)
        .flat_map(|p| p.full.iter().map(move |(&case, values)| (p.edge, case, values[0])))
        .collect();
    for (name, case) in cases {
        let theirs = measured(&format!("hand_xt_{}", name));
        let others = generated.iter().filter(|&&(edge, other, _)| (edge, other) != (Edge::Fall, case));
        let nearest = others.map(|&(_, _, value)| (value - theirs).abs()).fold(f64::INFINITY, f64::min);
        println!("  {}: the nearest other generated stage delay is {:.3} ps away", name, ps(nearest));
        if nearest <= 2.0 * BOUND {
            misses.push(format!("{}: another case lies {} from it", name, nearest));
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("; "));
}

#[test]
fn a_coupled_deck_knows_its_corner_by_the_supply() {
    println!("coupled deck of bus2 for ss and ff, hd inv_1 at 60 ps and 7 fF");
    let tt = kit::corner("tt_025C_1v80").unwrap();
    let corners = [kit::corner("ss_n40C_1v44").unwrap(), kit::corner("ff_100C_1v95").unwrap()];
    let (driver, cell) = odrin::stage::driver(HD, &tt).unwrap();
    let case = find_group("bus2").unwrap();
    let (members, group) = xt_benches::read_group(case).unwrap();
    let model = xt_benches::model(case, &group).unwrap();
    let pair = Pair { hd: HD.into(), hdll: HDLL.into() };
    let points = [(SLEW, LOAD)];
    let drivers = std::slice::from_ref(&driver);
    let (coupled, _) = xt_benches::decks(case, &members, &group, &model, &pair, drivers, &corners, &points).unwrap();

    // each corner ends its transients after its own settle time
    let (ss, ff) = (coupled.stop(0, 0), coupled.stop(1, 0));
    println!("  end of the transient: {:.3} ns at ss, {:.3} ns at ff", ss * 1e9, ff * 1e9);
    assert_eq!(coupled.corners.iter().map(|c| c.name.as_str()).collect::<Vec<_>>(), ["ss_n40C_1v44", "ff_100C_1v95"]);
    assert!(ss > ff, "{} against {}", ss, ff);
    let text = coupled.render();
    for stop in [ss, ff] {
        assert!(text.contains(&format!("set stop = {}", spice_number(stop))), "{}", stop);
    }

    // at a supply of neither corner the run fails and says why
    let simulator = playback::simulator(&tt, cell, None);
    let folder = RunFolder::new().unwrap();
    let error = simulator.run(&folder, &text).unwrap_err().to_string();
    let log = std::fs::read_to_string(folder.worker().unwrap().join("run.log")).unwrap();
    let _ = std::fs::remove_dir_all(&folder.root);
    let said = log.lines().find(|l| l.contains("none of the deck's corners")).unwrap_or_else(|| panic!("no corner line:\n{}", log));
    println!("  at tt: {}\n  the run: {}", said.trim(), error);

    // two corners of one supply are refused
    let mut twin = corners[0].clone();
    twin.name = "nokit_ss".into();
    let error = xt_benches::decks(case, &members, &group, &model, &pair, drivers, &[corners[0].clone(), twin], &points).unwrap_err();
    println!("  ss twice: {}", error);
    assert!(error.contains("same supply"), "{}", error);
}
