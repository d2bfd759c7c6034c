// Crosstalk decks and their figures

use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

use odrin::net::spef;
use odrin::sim::coupled::{
    Case, Held, Kind, OFFSET_THIRDS, chosen_name, coupled_name, extreme_measures, glitch_name, peak, worst_choice, worst_name,
};
use odrin::sim::crosstalk::{GlitchPoint, XtPoint, chosen_offset, coupled_log, glitch_log, glitch_ratio, worst_offset};
use odrin::sim::deck::{Edge, Figure};
use odrin::sim::measure::printed_values;
use odrin::xt_benches::GROUPS;

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1e-18)
}

/// A log with every line that starts with `name =` left out, or given `value` instead.
fn with_line(log: &str, name: &str, value: Option<&str>) -> String {
    let mut text = String::new();
    for line in log.lines() {
        if line.starts_with(&format!("{} =", name)) {
            if let Some(value) = value {
                text.push_str(&format!("{} = {}\n", name, value));
            }
        } else {
            text.push_str(line);
            text.push('\n');
        }
    }
    assert_ne!(text, log, "{} is not in the log", name);
    text
}

#[test]
fn the_offsets_are_fixed() {
    println!("seven offsets from -3 to +3 thirds, and case names that round-trip");
    assert_eq!(OFFSET_THIRDS, [-3, -2, -1, 0, 1, 2, 3]);

    // round-trip every case of the full nets
    let full = Case::of_full();
    assert_eq!(full.len(), 10);
    for &case in &full {
        let name = case.name();
        println!("  {}", name);
        assert_eq!(Case::parse(&name), Some(case), "{}", name);
    }

    // refuse names outside the cases
    for text in ["opp7", "opp", "loud", "opp+1", "opp01"] {
        println!("  {} does not parse", text);
        assert_eq!(Case::parse(text), None, "{}", text);
    }

    // name only quiet and same-way in the model, whose opposite-way copy runs at the full nets' worst offset
    assert_eq!(Case::of_reduced(), [Case::Quiet, Case::Same]);
    assert_eq!(worst_name("hd", 0, Edge::Fall, Figure::Wire, 2), "hd_red_worst_l0_fall_wire_p2");
    assert_eq!(chosen_name("hd", 0, Edge::Fall, 2), "hd_worst_l0_fall_p2");
}

#[test]
fn the_worst_offset_is_the_largest_delay_in_either_order() {
    println!("worst opposite-way offset of seven stage delays");
    let early = [100e-12, 105e-12, 101e-12, 102e-12, 99e-12, 103e-12, 100e-12];
    let late: Vec<f64> = early.iter().rev().copied().collect();
    assert_eq!(worst_offset(&early), Ok(1));
    assert_eq!(worst_offset(&late), Ok(5));
    println!("  largest early at 1, reversed at 5");

    // take the first of equal largest delays
    let equal = [100e-12, 105e-12, 101e-12, 105e-12, 99e-12, 105e-12, 100e-12];
    assert_eq!(worst_offset(&equal), Ok(1));
    println!("  three equal largest: 1");

    // refuse a delay that is not a number
    for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        let mut delays = early;
        delays[3] = bad;
        let error = worst_offset(&delays).unwrap_err().0;
        println!("  {}: {}", bad, error);
    }

    // refuse any count but seven
    for count in [6, 8, 0] {
        let delays = vec![100e-12; count];
        let error = worst_offset(&delays).unwrap_err().0;
        println!("  {} delays: {}", count, error);
    }
}

#[test]
fn the_decks_choice_stands_among_equal_printed_delays_and_fails_below_them() {
    println!("the deck's choice against printed opposite-way delays");
    // xt_gcd_pair_buf_4 at ff on 702da2a: offsets 2 and 3 at 136.2836 and 136.2841 ps, both printed as 1.36284E-10
    let printed = [1.35614e-10, 1.35655e-10, 1.36284e-10, 1.36284e-10, 1.35488e-10, 1.35502e-10, 1.35502e-10];
    for chosen in [2.0, 3.0] {
        assert_eq!(chosen_offset(&printed, chosen), Ok(chosen as usize));
        println!("  printed alike at 2 and 3: the deck's {} stands", chosen);
    }

    // a choice one printed digit below the largest fails, with the larger one first and last
    let mut below = printed;
    below[3] = 1.36283e-10;
    let mut above = printed;
    above[2] = 1.36283e-10;
    for (delays, chosen, worst) in [(below, 3.0, 2), (above, 2.0, 3)] {
        let error = chosen_offset(&delays, chosen).unwrap_err().0;
        println!("  {}: {}", chosen, error);
        assert!(error.contains(&format!("at offset {}", worst)), "{}", error);
    }

    // refuse a choice that is no offset's index
    for chosen in [-1.0, 7.0, 2.5, f64::NAN] {
        let error = chosen_offset(&printed, chosen).unwrap_err().0;
        println!("  {}: {}", chosen, error);
        assert!(error.contains("not the index"), "{}", error);
    }
}

#[test]
fn glitch_ratio_floors() {
    println!("glitch ratio just inside and just past 1, at each floor, with vdd 1.8 V");
    for (full, inside, past) in [(0.200, 0.2179, 0.2181), (0.500, 0.5249, 0.5251)] {
        for sign in [1.0, -1.0] {
            let inside = full + sign * (inside - full);
            let past = full + sign * (past - full);
            let (a, b) = (glitch_ratio(full, inside, 1.8), glitch_ratio(full, past, 1.8));
            println!("  full {:.1} mV: reduced {:.1} mV gives {:.4}, {:.1} mV gives {:.4}", full * 1e3, inside * 1e3, a, past * 1e3, b);
            assert!(a < 1.0, "{}", a);
            assert!(b > 1.0, "{}", b);
        }
    }

    // check one ratio on each floor by hand
    assert!(near(glitch_ratio(0.200, 0.209, 1.8), 0.5));
    assert!(near(glitch_ratio(0.500, 0.4875, 1.8), 0.5));

    println!("peak from a held level of 0 and of 1.8 V, the larger departure either side");
    for (highest, lowest, level, expected) in
        [(0.30, -0.10, 0.0, 0.30), (0.10, -0.30, 0.0, 0.30), (1.90, 1.50, 1.8, 0.30), (2.10, 1.70, 1.8, 0.30), (1.80, 1.80, 1.8, 0.0)]
    {
        let value = peak(highest, lowest, level);
        println!("  highest {} V, lowest {} V, level {} V: {:.3} V", highest, lowest, level, value);
        assert!((value - expected).abs() < 1e-12, "{} against {}", value, expected);
    }
}

/// Figures of one output edge, stage, wire and slew of each case. The full
/// nets' opposite-way stage delay is largest at offset `worst`. The model is
/// 1 ps, 0.5 ps and 1 ps off at quiet and same-way, and at the worst offset
/// too, unless `wild`, where it is 60, 20 and 40 ps off.
fn coupled_figures(worst: usize, wild: bool, edge: Edge) -> (BTreeMap<Case, [f64; 3]>, BTreeMap<Case, [f64; 3]>) {
    let shift = if edge == Edge::Fall { 20e-12 } else { 0.0 };
    let mut full = BTreeMap::new();
    full.insert(Case::Quiet, [100e-12 + shift, 10e-12, 50e-12]);
    full.insert(Case::Same, [80e-12 + shift, 8e-12, 45e-12]);
    full.insert(Case::Miller, [140e-12 + shift, 14e-12, 60e-12]);
    for k in 0..OFFSET_THIRDS.len() {
        let stage = if k == worst { 130e-12 } else { 110e-12 + 3e-12 * k as f64 };
        full.insert(Case::Opposite(k), [stage + shift, 12e-12 + 0.5e-12 * k as f64, 55e-12 + 1e-12 * k as f64]);
    }

    let mut reduced = BTreeMap::new();
    for case in [Case::Quiet, Case::Same, Case::Opposite(worst)] {
        let [stage, wire, slew] = full[&case];
        let off = if wild && case == Case::Opposite(worst) { [60e-12, 20e-12, 40e-12] } else { [1e-12, 0.5e-12, 1e-12] };
        reduced.insert(case, [stage + off[0], wire + off[1], slew + off[2]]);
    }
    (full, reduced)
}

/// A coupled log of driver hd at one load and grid point, both edges, whose
/// deck says that it ran the model at offset `chosen`.
fn coupled_text(worst: usize, wild: bool, chosen: usize) -> String {
    let mut text = String::from("derate_hd = 1\ngrid_slew_p0 = 6e-11\ngrid_load_p0 = 7e-15\n");
    for edge in [Edge::Rise, Edge::Fall] {
        let (full, reduced) = coupled_figures(worst, wild, edge);
        for (&case, values) in &full {
            for (figure, value) in Figure::ALL.into_iter().zip(values) {
                text.push_str(&format!("{} = {:e}\n", coupled_name("hd", Kind::Full, case, 0, edge, figure, 0), value));
            }
        }
        text.push_str(&format!("{} = {}\n", chosen_name("hd", 0, edge, 0), chosen));
        for (&case, values) in &reduced {
            for (figure, value) in Figure::ALL.into_iter().zip(values) {
                let name = match case {
                    Case::Opposite(_) => worst_name("hd", 0, edge, figure, 0),
                    _ => coupled_name("hd", Kind::Reduced, case, 0, edge, figure, 0),
                };
                text.push_str(&format!("{} = {:e}\n", name, value));
            }
        }
    }
    text
}

fn point_of(points: &[XtPoint], edge: Edge) -> &XtPoint {
    points.iter().find(|p| p.edge == edge).unwrap_or_else(|| panic!("no {} point", edge.name()))
}

#[test]
fn a_coupled_log_is_compared_at_the_full_nets_worst_offset() {
    println!("coupled log of hd, the model judged only at the full nets' worst offset");
    for (worst, wild) in [(5, false), (1, false), (1, true), (5, true)] {
        let points = coupled_log(&coupled_text(worst, wild, worst)).unwrap();
        assert_eq!(points.len(), 2);
        for edge in [Edge::Rise, Edge::Fall] {
            let point = point_of(&points, edge);
            println!(
                "  worst {}, model {} there, {}: ratios stage {:.4}, wire {:.4}, slew {:.4}",
                worst,
                if wild { "far off" } else { "close" },
                edge.name(),
                point.ratios[0],
                point.ratios[1],
                point.ratios[2]
            );
            assert_eq!(point.worst, worst);
            assert_eq!(point.compared(), [Case::Quiet, Case::Same, Case::Opposite(worst)]);
            assert_eq!((point.driver.as_str(), point.load, point.point), ("hd", 0, 0));
            assert!(near(point.slew, 60e-12) && near(point.cload, 7e-15));
            assert_eq!(point.full.len(), Case::of_full().len());
            assert_eq!(point.reduced.len(), 3);
            let (full, reduced) = coupled_figures(worst, wild, edge);
            for (case, figures) in &full {
                assert!(figures.iter().zip(&point.full[case]).all(|(a, b)| near(*a, *b)), "{:?}", case);
            }
            for (case, figures) in &reduced {
                assert!(figures.iter().zip(&point.reduced[case]).all(|(a, b)| near(*a, *b)), "{:?}", case);
            }

            // check the ratios by hand
            if wild {
                // 60 ps off a 130 ps delay (150 ps falling): 60 / 6.5 and 60 / 7.5
                let stage = if edge == Edge::Rise { 60.0 / 6.5 } else { 8.0 };
                assert!(near(point.ratios[0], stage), "{}", point.ratios[0]);
                assert!(point.ratios.iter().all(|&r| r > 1.0));
            } else {
                // 1 ps off the same-way 80 ps (100 ps falling) governs the stage
                let stage = if edge == Edge::Rise { 0.25 } else { 0.2 };
                assert!(near(point.ratios[0], stage), "{}", point.ratios[0]);
                assert!(near(point.ratios[1], 0.25), "{}", point.ratios[1]);
                assert!(near(point.ratios[2], 1.0 / 2.25), "{}", point.ratios[2]);
            }

            // check the crosstalk figures of the full nets
            assert!(near(point.push_out(), 30e-12), "{}", point.push_out());
            assert!(near(point.pull_in(), 20e-12), "{}", point.pull_in());
            assert!(near(point.miller_push(), 40e-12), "{}", point.miller_push());
        }
    }

    // fail where the deck ran the model at another offset than the worst, in both orders
    for (worst, chosen) in [(5, 1), (1, 5)] {
        let error = coupled_log(&coupled_text(worst, false, chosen)).unwrap_err().0;
        println!("  worst {}, model run at {}: {}", worst, chosen, error);
        assert!(error.contains(&chosen_name("hd", 0, Edge::Rise, 0)) && error.contains(&format!("offset {}", worst)), "{}", error);
    }

    // fail on a missing figure and on one with no number
    let good = coupled_text(5, false, 5);
    for (name, value) in [
        (coupled_name("hd", Kind::Reduced, Case::Same, 0, Edge::Fall, Figure::Wire, 0), None),
        (worst_name("hd", 0, Edge::Fall, Figure::Slew, 0), None),
        (worst_name("hd", 0, Edge::Rise, Figure::Stage, 0), Some("failed")),
        (chosen_name("hd", 0, Edge::Fall, 0), None),
        (chosen_name("hd", 0, Edge::Rise, 0), Some("")),
        (coupled_name("hd", Kind::Full, Case::Quiet, 0, Edge::Rise, Figure::Stage, 0), Some("failed")),
        (coupled_name("hd", Kind::Full, Case::Miller, 0, Edge::Rise, Figure::Slew, 0), Some("")),
    ] {
        let error = coupled_log(&with_line(&good, &name, value)).unwrap_err().0;
        println!("  {} {}: {}", name, if value.is_none() { "left out" } else { "with no number" }, error);
        assert!(error.contains(&name), "{}", error);
    }
}

/// The highest and lowest voltage of the full nets and of the model at
/// each held level and aggressor edge, with the peaks worked by hand for
/// an inverting driver at 1.8 V.
const EXTREMES: [(Held, Edge, [f64; 4], [f64; 2]); 4] = [
    (Held::Low, Edge::Rise, [1.95, 1.79, 1.94, 1.795], [0.15, 0.14]),
    (Held::Low, Edge::Fall, [1.81, 1.45, 1.805, 1.47], [0.35, 0.33]),
    (Held::High, Edge::Rise, [0.42, -0.02, 0.40, -0.01], [0.42, 0.40]),
    (Held::High, Edge::Fall, [0.03, -0.25, 0.02, -0.31], [0.25, 0.31]),
];

fn glitch_text(inverting: bool) -> String {
    let mut text = format!("inverting_hd = {}\nsupply_p0 = 1.8\ngrid_slew_p0 = 6e-11\ngrid_load_p0 = 7e-15\n", u8::from(inverting));
    for (held, edge, values, _) in EXTREMES {
        for (index, kind) in [Kind::Full, Kind::Reduced].into_iter().enumerate() {
            for (extreme, value) in [("max", values[2 * index]), ("min", values[2 * index + 1])] {
                text.push_str(&format!("{} = {}\n", glitch_name("hd", kind, held, 0, edge, extreme, 0), value));
            }
        }
    }
    text
}

fn glitch_of(points: &[GlitchPoint], held: Held, edge: Edge) -> &GlitchPoint {
    points.iter().find(|p| p.held == held && p.edge == edge).unwrap_or_else(|| panic!("no {} {} glitch", held.name(), edge.name()))
}

#[test]
fn a_glitch_log_takes_the_peak_from_the_held_level() {
    println!("glitch log of an inverting hd: input held low keeps the victim at 1.8 V");
    let good = glitch_text(true);
    let points = glitch_log(&good).unwrap();
    assert_eq!(points.len(), 4);
    for (held, edge, _, [full, reduced]) in EXTREMES {
        let point = glitch_of(&points, held, edge);
        let ratio = (reduced - full).abs() / (0.05 * full).max(0.018);
        println!(
            "  held {}, {}: full {:.0} mV, model {:.0} mV, ratio {:.4}",
            held.name(),
            edge.name(),
            point.full * 1e3,
            point.reduced * 1e3,
            point.ratio
        );
        assert!((point.full - full).abs() < 1e-12, "{}", point.full);
        assert!((point.reduced - reduced).abs() < 1e-12, "{}", point.reduced);
        assert!((point.ratio - ratio).abs() < 1e-9, "{} against {}", point.ratio, ratio);
        assert!(near(point.supply, 1.8) && near(point.slew, 60e-12) && near(point.cload, 7e-15));
        assert_eq!((point.driver.as_str(), point.load, point.point), ("hd", 0, 0));
    }

    // move the held level with a buffer
    let buffer = glitch_log(&glitch_text(false)).unwrap();
    let point = glitch_of(&buffer, Held::Low, Edge::Rise);
    println!("  a buffer held low: full {:.0} mV from 0 V", point.full * 1e3);
    assert!((point.full - 1.95).abs() < 1e-12, "{}", point.full);

    // fail without a supply or a min line
    let error = glitch_log(&with_line(&good, "supply_p0", None)).unwrap_err().0;
    println!("  no supply line: {}", error);
    assert!(error.contains("supply_p0"), "{}", error);
    let name = glitch_name("hd", Kind::Reduced, Held::High, 0, Edge::Fall, "min", 0);
    let error = glitch_log(&with_line(&good, &name, None)).unwrap_err().0;
    println!("  no {}: {}", name, error);
    assert!(error.contains(&name), "{}", error);

    // refuse a sense that is neither 0 nor 1
    let error = glitch_log(&good.replace("inverting_hd = 1", "inverting_hd = 0.5")).unwrap_err().0;
    println!("  inverting 0.5: {}", error);
    assert!(error.contains("neither 0 nor 1"), "{}", error);
}

/// A victim coupled to an ideal ramp, with its own measure of the extremes.
#[derive(Clone, Copy)]
struct Ramp {
    name: &'static str,
    vdd: f64,
    rise: f64,
    ohms: f64,
    coupling: f64,
    ground: f64,
    /// Victim held at vdd and the aggressor falling, instead of held at 0 with a rising aggressor.
    high: bool,
}

impl Ramp {
    fn closed_form(&self) -> f64 {
        let tau = self.ohms * (self.coupling + self.ground);
        self.vdd * self.ohms * self.coupling / self.rise * (1.0 - (-self.rise / tau).exp())
    }

    fn simulate(&self) -> f64 {
        let start = 100e-12;
        let end = start + self.rise;
        let to = end + 5.0 * self.ohms * (self.coupling + self.ground);
        let (from_level, to_level, held) = if self.high { (self.vdd, 0.0, "hold") } else { (0.0, self.vdd, "0") };

        // write the deck
        let mut deck = format!("* victim {} of an ideal ramp through a coupling capacitor\n", self.name);
        deck.push_str(&format!("Va agg 0 pwl(0 {from_level} {start:e} {from_level} {end:e} {to_level})\n"));
        deck.push_str(&format!("Vh hold 0 {}\n", self.vdd));
        deck.push_str(&format!("Cc agg v {:e}\nCv v 0 {:e}\nR v {} {:e}\n", self.coupling, self.ground, held, self.ohms));
        deck.push_str(".control\nset num_threads=1\n");
        deck.push_str(&format!("tran 0.1p {:e} 0 0.1p\n", to + 50e-12));
        extreme_measures(&mut deck, "v", start, to, "victim_max", "victim_min");
        deck.push_str(".endc\n.end\n");

        // run it in a scratch folder
        let log = run_ngspice(self.name, &deck);

        // read the extremes back
        let values = printed_values(&log);
        let value = |name: &str| values.get(name).copied().flatten().unwrap_or_else(|| panic!("{} not measured:\n{}", name, log));
        let (highest, lowest) = (value("victim_max"), value("victim_min"));
        let level = if self.high { self.vdd } else { 0.0 };
        println!("  {}: highest {:.4} V, lowest {:.4} V, held at {} V", self.name, highest, lowest, level);
        peak(highest, lowest, level)
    }
}

#[test]
fn the_glitch_measure_agrees_with_the_closed_form() {
    println!("glitch of an RC victim under an ideal ramp, ngspice against the closed form");
    let base = Ramp { name: "fast", vdd: 1.8, rise: 100e-12, ohms: 2e3, coupling: 40e-15, ground: 20e-15, high: false };
    for ramp in [base, Ramp { name: "slow", rise: 900e-12, ..base }, Ramp { name: "falling", high: true, ..base }] {
        let simulated = ramp.simulate();
        let closed = ramp.closed_form();
        let error = 100.0 * (simulated - closed) / closed;
        println!("  {}: ngspice {:.2} mV, closed form {:.2} mV, {:+.3}%", ramp.name, simulated * 1e3, closed * 1e3, error);
        assert!(error.abs() < 2.0, "{}: {} against {}", ramp.name, simulated, closed);
    }
}

#[test]
fn the_gcd_pair_is_the_most_strongly_coupled_pair() {
    println!("coupling between every pair of nets of the gcd SPEF");
    let file = spef::read(Path::new("tests/fixtures/gcd/6_final.spef")).unwrap_or_else(|e| panic!("{e}"));

    // sum each pair's coupling as each of its nets lists it
    let mut listed: BTreeMap<(String, String), [f64; 2]> = BTreeMap::new();
    let mut refused = 0;
    let mut own = 0;
    for entry in &file.nets {
        let net = match entry.to_net(None) {
            Ok(net) => net,
            Err(_) => {
                refused += 1;
                continue;
            }
        };
        for coupling in &net.couplings {
            if coupling.other == net.name {
                own += 1;
                continue;
            }
            let (key, side) = if net.name < coupling.other {
                ((net.name.clone(), coupling.other.clone()), 0)
            } else {
                ((coupling.other.clone(), net.name.clone()), 1)
            };
            listed.entry(key).or_insert([0.0; 2])[side] += coupling.farads;
        }
    }
    println!("  {} nets, {} refused by to_net, {} couplings to the own net, {} pairs", file.nets.len(), refused, own, listed.len());

    // rank the pairs by the larger listing
    let mut pairs: Vec<((String, String), f64)> = listed.into_iter().map(|(key, sums)| (key, sums[0].max(sums[1]))).collect();
    pairs.sort_by(|a, b| b.1.total_cmp(&a.1));
    for ((a, b), farads) in pairs.iter().take(3) {
        println!("  {} and {}: {:.4} fF", a, b, farads * 1e15);
    }

    // compare with the group of the benches
    let group = GROUPS.iter().find(|g| g.name == "gcd_pair").expect("gcd_pair group");
    let mut expected = [group.nets[0].to_string(), group.nets[1].to_string()];
    expected.sort();
    let ((a, b), farads) = &pairs[0];
    assert_eq!([a.clone(), b.clone()], expected);
    assert_eq!(expected, ["_034_".to_string(), "net314".to_string()]);
    assert!((farads - 2.71e-15).abs() < 0.005e-15, "{} fF", farads * 1e15);
}

/// A point of driver `driver` whose full nets push out by `push` and whose
/// Miller-2 case pushes by `miller`.
fn pushed(driver: &str, push: f64, miller: f64) -> XtPoint {
    let mut full = BTreeMap::new();
    full.insert(Case::Quiet, [100e-12, 10e-12, 50e-12]);
    full.insert(Case::Same, [90e-12, 9e-12, 48e-12]);
    full.insert(Case::Miller, [100e-12 + miller, 10e-12, 50e-12]);
    for k in 0..OFFSET_THIRDS.len() {
        full.insert(Case::Opposite(k), [if k == 2 { 100e-12 + push } else { 100e-12 }, 10e-12, 50e-12]);
    }
    XtPoint {
        driver: driver.into(),
        load: 0,
        edge: Edge::Rise,
        point: 0,
        slew: 15e-12,
        cload: 1e-15,
        worst: 2,
        reduced: full.clone(),
        full,
        ratios: [0.0; 3],
    }
}

fn glitch_at(driver: &str, full: f64) -> odrin::sim::crosstalk::GlitchPoint {
    odrin::sim::crosstalk::GlitchPoint {
        driver: driver.into(),
        held: Held::Low,
        load: 0,
        edge: Edge::Rise,
        point: 0,
        slew: 15e-12,
        cload: 1e-15,
        supply: 1.8,
        full,
        reduced: full,
        ratio: 0.0,
    }
}

#[test]
fn the_summary_takes_each_twins_largest_push_out_and_glitch_in_either_order() {
    println!("push-outs of 10 and 30 ps and glitches of 0.2 and 0.5 V, in both orders, and twins that the logs do not share");
    let low = pushed("hd", 10e-12, 50e-12);
    let high = pushed("hd", 30e-12, 20e-12);
    for (points, glitches) in [
        (vec![low.clone(), high.clone()], vec![glitch_at("hd", 0.2), glitch_at("hd", 0.5)]),
        (vec![high.clone(), low.clone()], vec![glitch_at("hd", 0.5), glitch_at("hd", 0.2)]),
    ] {
        let summary = odrin::sim::crosstalk::summarize(&points, &glitches).unwrap();
        let twin = &summary[0];
        println!(
            "  push-out {:.1} ps, Miller-2 there {:.1} ps, pull-in {:.1} ps, glitch {:.0} mV",
            twin.push_out * 1e12,
            twin.miller_at_push * 1e12,
            twin.pull_in * 1e12,
            twin.glitch * 1e3
        );
        assert!(near(twin.push_out, 30e-12) && near(twin.miller_at_push, 20e-12) && near(twin.pull_in, 10e-12));
        assert!(near(twin.glitch, 0.5) && near(twin.supply, 1.8));
        assert_eq!(twin.push_offset, OFFSET_THIRDS[2]);
    }
    let error = odrin::sim::crosstalk::summarize(&[low], &[glitch_at("hdll", 0.2)]).unwrap_err().0;
    println!("  {}", error);
    assert!(error.contains("hdll"), "{}", error);
}

#[test]
fn miller_2_falls_short_just_past_its_bound_on_each_side() {
    println!("worst opposite-way delay against Miller-2: 2 ps floor at a 30 ps quiet delay, 5% at 100 ps, in both orders");
    use odrin::sim::crosstalk::miller_short;
    for (worst, miller, quiet, expected) in [
        (52.1e-12, 50e-12, 30e-12, true),
        (51.9e-12, 50e-12, 30e-12, false),
        (155.1e-12, 150e-12, 100e-12, true),
        (154.9e-12, 150e-12, 100e-12, false),
        (150e-12, 155.1e-12, 100e-12, false),
        (50e-12, 52.1e-12, 30e-12, false),
    ] {
        let flagged = miller_short(worst, miller, quiet);
        println!(
            "  worst {:.1} ps, Miller-2 {:.1} ps, quiet {:.0} ps: {}",
            worst * 1e12,
            miller * 1e12,
            quiet * 1e12,
            if flagged { "short" } else { "covers" }
        );
        assert_eq!(flagged, expected);
    }

    // count the flagged points of a twin
    let covered = pushed("hd", 30e-12, 40e-12);
    let short = pushed("hd", 30e-12, 20e-12);
    let summary = odrin::sim::crosstalk::summarize(&[covered, short], &[glitch_at("hd", 0.2)]).unwrap();
    assert_eq!((summary[0].miller_short, summary[0].points), (1, 2));
}

/// Runs the deck's choice of the worst offset in ngspice on given stage
/// delays, and returns the index that it printed and the offset that it set.
fn deck_choice(name: &str, delays: &[f64; 7]) -> (f64, f64) {
    let stages: Vec<String> = (0..7).map(|k| format!("stage_{}", k)).collect();
    let offsets: Vec<f64> = (0..7).map(|k| (k as f64 - 3.0) * 10e-12).collect();
    let mut deck = String::from("* the deck's choice of the worst offset\n.param offw_hd_0=1\nVo o 0 {offw_hd_0}\nR o 0 1k\n.control\n");
    for (stage, delay) in stages.iter().zip(delays) {
        deck.push_str(&format!("let {} = {:e}\n", stage, delay));
    }
    worst_choice(&mut deck, "hd", 0, &stages, &offsets, "chosen");
    deck.push_str("reset\nop\nlet applied = @vo[dc]\necho \"applied = $&applied\"\n.endc\n.end\n");

    let log = run_ngspice(name, &deck);
    let values = printed_values(&log);
    let value = |key: &str| values.get(key).copied().flatten().unwrap_or_else(|| panic!("{} not printed:\n{}", key, log));
    (value("chosen"), value("applied"))
}

#[test]
fn the_decks_choice_of_the_worst_offset_agrees_with_worst_offset_in_either_order() {
    println!("the coupled deck's choice in ngspice against worst_offset, offsets of (k - 3) x 10 ps");
    let early = [100e-12, 105e-12, 101e-12, 102e-12, 99e-12, 103e-12, 100e-12];
    let mut late = early;
    late.reverse();
    let equal = [100e-12, 105e-12, 101e-12, 105e-12, 99e-12, 105e-12, 100e-12];
    let last = [100e-12, 100e-12, 100e-12, 100e-12, 100e-12, 100e-12, 100.001e-12];
    for (name, delays) in [("early", early), ("late", late), ("equal", equal), ("last", last)] {
        let expected = worst_offset(&delays).unwrap();
        let (chosen, applied) = deck_choice(name, &delays);
        println!("  {}: worst_offset {}, deck {} with offset {:.1} ps", name, expected, chosen, applied * 1e12);
        assert_eq!(chosen, expected as f64, "{}", name);
        assert!(near(applied, (expected as f64 - 3.0) * 10e-12), "{}: {}", name, applied);
    }
}

/// Runs a deck in ngspice in a scratch folder of its own and returns the log.
fn run_ngspice(name: &str, deck: &str) -> String {
    let folder = std::env::temp_dir().join(format!("odrin-xt-{}-{}", std::process::id(), name));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let output = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&folder).output().expect("ngspice runs");
    let log = String::from_utf8_lossy(&output.stdout).into_owned();
    let _ = std::fs::remove_dir_all(&folder);
    assert!(output.status.success(), "{}\n{}", log, String::from_utf8_lossy(&output.stderr));
    log
}

#[test]
fn xt_table_reads_every_group_pair_and_corner_and_refuses_a_gap() {
    println!("odrin xt-table on a run folder written here, with one coupled and one glitch log a group, pair and corner");
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = std::env::temp_dir().join(format!("odrin-xt-table-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let table = |folder: &Path| Command::new(env!("CARGO_BIN_EXE_odrin")).arg("xt-table").arg(folder).current_dir(root).output().unwrap();

    // a folder with no spec folder
    let output = table(&folder);
    let error = String::from_utf8_lossy(&output.stderr).into_owned();
    println!("  empty folder: {}", error.trim());
    assert!(!output.status.success() && error.contains("no spec folder"), "{}", error);

    // every log
    let pairs = odrin::kit::pairs::read(Path::new(&root.join(odrin::benches::CELLS))).unwrap();
    let corners = odrin::kit::shipped().unwrap();
    let mut written = Vec::new();
    for group in &GROUPS {
        for pair in &pairs {
            for corner in &corners {
                for (bench, text) in [
                    (odrin::xt_benches::xt_name(group.name, &pair.hd), coupled_text(5, false, 5)),
                    (odrin::xt_benches::glitch_bench_name(group.name, &pair.hd), glitch_text(true)),
                ] {
                    let path = folder.join("spec").join(&bench).join(&corner.name).join("run.log");
                    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
                    std::fs::write(&path, text).unwrap();
                    written.push(path);
                }
            }
        }
    }
    let output = table(&folder);
    let text = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let rows: Vec<&str> = text.lines().filter(|l| l.starts_with("| ")).collect();
    assert_eq!(rows.len(), 1 + GROUPS.len() * pairs.len() * corners.len(), "{}", text);
    let row = rows.iter().find(|r| r.starts_with("| bus2 | inv_1 | tt_025C_1v80 |")).expect("a row of bus2, inv_1 and tt");
    println!("  {}", row);
    // push-out 130 - 100 ps at +2/3, pull-in 100 - 80 ps, Miller-2 140 - 100 ps, never short; the largest glitch 0.42 V of 1.8 V
    assert!(row.contains("| 30.0 (+2/3) | 20.0 | 40.0 | 0 of 2 | 420 (23.3%) |"), "{}", row);

    // a garbled log, then a missing one
    let garbled = &written[0];
    std::fs::write(garbled, coupled_text(5, false, 1)).unwrap();
    let output = table(&folder);
    let error = String::from_utf8_lossy(&output.stderr).into_owned();
    println!("  a log whose model ran at another offset: {}", error.trim());
    assert!(!output.status.success() && error.contains("xt_bus2_"), "{}", error);
    std::fs::remove_file(garbled).unwrap();
    let output = table(&folder);
    let error = String::from_utf8_lossy(&output.stderr).into_owned();
    println!("  a log left out: {}", error.trim());
    assert!(!output.status.success() && error.contains("holds no logs of bus2 inv_1 at ff_100C_1v95"), "{}", error);
    let _ = std::fs::remove_dir_all(&folder);
}
