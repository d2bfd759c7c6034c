// Crosstalk benches

use std::fmt::Write;
use std::path::Path;

use crate::files::write_atomic;
use crate::kit::pairs::Pair;
use crate::kit::{self, Corner};
use crate::model::red::{self, OrderRequest, RedFile};
use crate::model::subckt;
use crate::net::group::{self, Group};
use crate::net::{Net, spef};
use crate::playback;
use crate::sim::coupled::{CornerSettle, Coupled, Glitch, SUPPLY_MATCH};
use crate::sim::deck::{Driver, Edge, HELD_OUT_LOADS, HELD_OUT_SLEWS, MAX_STEP, grid_points, output_edges};
use crate::stage;

/// A group of coupled nets with crosstalk benches: its name, its SPEF file,
/// its nets in port order and the index of the victim among them.
#[derive(Debug, Clone, Copy)]
pub struct GroupCase {
    pub name: &'static str,
    pub file: &'static str,
    pub nets: &'static [&'static str],
    pub victim: usize,
}

/// Every group of the full set. The three-line bus has its middle line as
/// the victim. The gcd pair is the two routed nets of the gcd design with
/// the most coupling between them (2.71 fF), which tests/xt.rs finds again.
pub const GROUPS: [GroupCase; 3] = [
    GroupCase { name: "bus2", file: "tests/cases/bus/bus2.spef", nets: &["bus2_0", "bus2_1"], victim: 0 },
    GroupCase { name: "bus3", file: "tests/cases/bus/bus3.spef", nets: &["bus3_0", "bus3_1", "bus3_2"], victim: 1 },
    GroupCase { name: "gcd_pair", file: "tests/fixtures/gcd/6_final.spef", nets: &["_034_", "net314"], victim: 0 },
];

/// The fixed sample: the two-line bus with the inv_1 twins on the corner
/// points of the held-out grid.
pub const SAMPLE_GROUP: &str = "bus2";
pub const SAMPLE_PAIR: &str = "inv_1";
pub const SAMPLE_POINTS: [(f64, f64); 4] = [(15e-12, 1e-15), (15e-12, 33e-15), (900e-12, 1e-15), (900e-12, 33e-15)];

/// The minutes that `signoff` gives one run of a crosstalk deck: an hour in
/// the sample, and four in the full set, where the three-line bus with the
/// ebufn_2 twins holds 26 copies of three drivers for up to 35 ns a transient.
pub const SAMPLE_MINUTES: u32 = 60;
pub const FULL_MINUTES: u32 = 240;

pub fn xt_name(group: &str, hd: &str) -> String {
    format!("xt_{}_{}", group, kit::short_name(hd))
}

pub fn glitch_bench_name(group: &str, hd: &str) -> String {
    format!("glitch_{}_{}", group, kit::short_name(hd))
}

pub fn find_group(name: &str) -> Result<&'static GroupCase, String> {
    GROUPS.iter().find(|g| g.name == name).ok_or_else(|| format!("{} is not a group of the crosstalk benches", name))
}

/// A group's member nets, each read alone with its coupling grounded, and
/// the group made of them.
pub fn read_group(case: &GroupCase) -> Result<(Vec<Net>, Group), String> {
    let file = spef::read(Path::new(case.file)).map_err(|e| e.to_string())?;
    let mut nets = Vec::new();
    for name in case.nets {
        let entry = file.net(name).ok_or_else(|| format!("{}: no net {}", case.file, name))?;
        nets.push(entry.to_net(None).map_err(|e| format!("{}: {}", case.file, e))?);
    }
    let group = group::group(&nets).map_err(|e| format!("{}: {}", case.file, e))?;
    Ok((nets, group))
}

/// The victim's quiet crossing of a driver at each point and output edge:
/// the largest table delay over the corners, at the point's slew and the
/// victim's whole capacitance with the point's load at every load pin.
pub fn crossings(cell: &str, corners: &[Corner], victim: &Net, points: &[(f64, f64)]) -> Result<Vec<[f64; 2]>, String> {
    let ports = crate::kit::netlist(cell).map_err(|e| e.to_string())?.ports;
    let mut arcs = Vec::new();
    for corner in corners {
        arcs.push(stage::table_arc(cell, "", corner, ports.clone())?);
    }
    let mut out = Vec::new();
    for &(slew, cload) in points {
        let load = victim.total_capacitance() + cload * victim.loads().len() as f64;
        let mut crossing = [0.0f64; 2];
        for arc in &arcs {
            let transition = slew / arc.driver.thresholds.slew_derate;
            for (index, edge) in output_edges(arc.driver.inverting).into_iter().enumerate() {
                let table = &arc.raw[if edge == Edge::Rise { 0 } else { 1 }];
                let delay = table.at(transition / arc.time_unit, load / arc.capacitance_unit).map_err(|e| e.to_string())? * arc.time_unit;
                crossing[index] = crossing[index].max(delay);
            }
        }
        out.push(crossing);
    }
    Ok(out)
}

/// The settle time at each point: the longest of the member nets, each with
/// its coupling grounded at twice its value, by the playback's rule.
fn settle(cells: &[&str], corners: &[Corner], members: &[Net], points: &[(f64, f64)]) -> Result<Vec<f64>, String> {
    let mut longest = vec![0.0f64; points.len()];
    for net in members {
        let mut doubled = net.clone();
        for coupling in &mut doubled.couplings {
            coupling.farads *= 2.0;
        }
        let times = playback::settle(cells, corners, &doubled, points).map_err(|e| e.to_string())?;
        for (slot, time) in longest.iter_mut().zip(times) {
            *slot = slot.max(time);
        }
    }
    Ok(longest)
}

/// The coupled and glitch decks of a group and pair at the given points.
pub fn decks(
    case: &GroupCase,
    members: &[Net],
    group: &Group,
    model: &RedFile,
    pair: &Pair,
    drivers: &[Driver],
    corners: &[Corner],
    points: &[(f64, f64)],
) -> Result<(Coupled, Glitch), String> {
    let nets: Vec<(String, std::ops::Range<usize>)> = model.nets().map_err(|e| e.to_string())?;
    if nets.iter().map(|(name, _)| name.as_str()).ne(case.nets.iter().copied()) {
        return Err(format!("the model of {} holds the nets {:?}, not those of the group", case.name, nets));
    }
    let (g, c, b) = (model.g_matrix(), model.c_matrix(), model.b_matrix());
    let (g, c, b) = (g.map_err(|e| e.to_string())?, c.map_err(|e| e.to_string())?, b.map_err(|e| e.to_string())?);
    let ranges: Vec<std::ops::Range<usize>> = nets.iter().map(|(_, r)| r.clone()).collect();
    crate::reduce::passivity::check_nets(&g, &c, &b, &ranges).map_err(|e| format!("the model of {} is not passive: {}", case.name, e))?;
    let full_subckt = subckt::full_net(&group.net, "full");
    let miller_subckt = subckt::full_net(&group::miller(&group.net), "miller");
    let reduced_subckt = subckt::reduced(&g, &c, &b, "reduced");
    let cells = [pair.hd.as_str(), pair.hdll.as_str()];
    // the deck knows its corner by the supply, so no two may share one
    for (i, a) in corners.iter().enumerate() {
        if let Some(b) = corners[i + 1..].iter().find(|b| (a.vdd - b.vdd).abs() < SUPPLY_MATCH) {
            return Err(format!(
                "the corners {} and {} have the same supply ({} V), by which a coupled deck knows its corner",
                a.name, b.name, a.vdd
            ));
        }
    }
    let mut served = Vec::new();
    for corner in corners {
        let own = settle(&cells, std::slice::from_ref(corner), members, points)?;
        served.push(CornerSettle { name: corner.name.clone(), vdd: corner.vdd, settle: own });
    }
    // the glitch deck serves every corner with the longest settle time of each point
    let settle: Vec<f64> = (0..points.len()).map(|p| served.iter().map(|c| c.settle[p]).fold(0.0, f64::max)).collect();
    let victim = &members[case.victim];
    let mut crossing = Vec::new();
    for driver in drivers {
        crossing.push(crossings(&driver.cell, corners, victim, points)?);
    }
    let coupled = Coupled {
        group: case.name.to_string(),
        nets: nets.clone(),
        victim: case.victim,
        full_subckt: full_subckt.clone(),
        miller_subckt,
        reduced_subckt: reduced_subckt.clone(),
        drivers: drivers.to_vec(),
        points: points.to_vec(),
        crossing,
        corners: served,
        max_step: MAX_STEP,
    };
    let glitch = Glitch {
        group: case.name.to_string(),
        nets,
        victim: case.victim,
        full_subckt,
        reduced_subckt,
        drivers: drivers.to_vec(),
        points: points.to_vec(),
        settle,
        max_step: MAX_STEP,
    };
    Ok((coupled, glitch))
}

/// A group's model, as `odrin reduce` builds it.
pub fn model(case: &GroupCase, group: &Group) -> Result<RedFile, String> {
    red::build(&group.net, case.file, OrderRequest::Auto, 0.0, crate::reduce::DEFAULT_FIT_SLEW_S).map_err(|e| e.to_string())
}

/// Writes the decks of the sample (deck names with `sample_`) and of the
/// full set, and each group's model, into `folder`.
pub fn write_decks(folder: &Path, drivers: &[(&Pair, Driver, Driver)], corners: &[Corner]) -> Result<(), String> {
    let full_points = grid_points(&HELD_OUT_SLEWS, &HELD_OUT_LOADS);
    for case in &GROUPS {
        let (members, group) = read_group(case)?;
        let model = model(case, &group)?;
        model.write(&folder.join(format!("{}.red", case.name))).map_err(|e| e.to_string())?;
        crate::say!(
            "{}: {:.3} fF of coupling kept, {:.3} fF grounded, q = {}, order {}{}",
            case.name,
            group.kept * 1e15,
            group.grounded * 1e15,
            model.q,
            model.order,
            if model.full_order { ", full order" } else { "" }
        );
        for (pair, hd, hdll) in drivers {
            let twins = [hd.clone(), hdll.clone()];
            let mut sets: Vec<(&str, &[(f64, f64)])> = vec![("", &full_points)];
            if case.name == SAMPLE_GROUP && pair.name() == SAMPLE_PAIR {
                sets.push(("sample_", &SAMPLE_POINTS));
            }
            for (prefix, points) in sets {
                let (coupled, glitch) = decks(case, &members, &group, &model, pair, &twins, corners, points)?;
                for (name, text) in [(xt_name(case.name, &pair.hd), coupled.render()), (glitch_bench_name(case.name, &pair.hd), glitch.render())] {
                    let path = folder.join(format!("{}{}.sp", prefix, name));
                    write_atomic(&path, &text).map_err(|e| format!("{}: {}", path.display(), e))?;
                    crate::say!("  wrote {}", path.display());
                }
            }
        }
    }
    Ok(())
}

/// The bench and spec rows of one group and pair, whose post steps run `odrin`.
pub fn rows(text: &mut String, group: &str, hd: &str, sample: bool, odrin: &str) {
    let prefix = if sample { "sample_" } else { "" };
    let minutes = if sample { SAMPLE_MINUTES } else { FULL_MINUTES };
    let pair = kit::short_name(hd);
    let xt = xt_name(group, hd);
    let _ = writeln!(
        text,
        "[[bench]]\nname = \"{xt}\"\ndeck = \"build/benches/{prefix}{xt}.sp\"\npost = \"{odrin} measure --coupled --signoff\"\nminutes = {minutes}\n"
    );
    for (figure, about) in [
        ("stage", "victim stage delay, input pin to load pin"),
        ("wire", "victim wire delay, driver output pin to load pin"),
        ("slew", "victim load-pin slew in library units"),
    ] {
        let _ = writeln!(
            text,
            "[[spec]]\nname = \"{xt}_{figure}\"\nfigure = \"{xt}.{figure}_ratio\"\nmax = 1\nabout = \"{about} of {group}, aggressors quiet, same way and at the worst opposite-way offset, group model against full nets, {pair} twins: worst error ratio\"\n"
        );
    }
    let glitch = glitch_bench_name(group, hd);
    let _ = writeln!(
        text,
        "[[bench]]\nname = \"{glitch}\"\ndeck = \"build/benches/{prefix}{glitch}.sp\"\npost = \"{odrin} measure --glitch --signoff\"\nminutes = {minutes}\n"
    );
    let _ = writeln!(
        text,
        "[[spec]]\nname = \"{glitch}\"\nfigure = \"{glitch}.glitch_ratio\"\nmax = 1\nabout = \"glitch peak at the held victim's load pins of {group}, aggressors switching both ways, group model against full nets, {pair} twins: |reduced - full| / max(5% of full, 1% of vdd)\"\n"
    );
}
