// Coupled and glitch decks

use std::fmt::Write;
use std::ops::Range;

use super::deck::{Driver, Edge, Figure, fill, grid_constants, input_edge, output_edges, save};
use crate::model::subckt::spice_number;

pub const COUPLED_TEMPLATE: &str = include_str!("../../decks/coupled.sp");
pub const GLITCH_TEMPLATE: &str = include_str!("../../decks/glitch.sp");

/// Offsets of an opposite-way aggressor's input edge from the victim's, in
/// thirds of the victim's quiet crossing: from -1 to +1 times it.
pub const OFFSET_THIRDS: [i32; 7] = [-3, -2, -1, 0, 1, 2, 3];

/// Time before the first input edge, and before the earliest aggressor edge.
pub const LEAD: f64 = 100e-12;

/// What the aggressors do in one copy of the group.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Case {
    Quiet,
    Same,
    /// Switching the other way, at the offset of this index of OFFSET_THIRDS.
    Opposite(usize),
    /// Quiet, on the full nets with every coupling capacitor grounded at twice its value.
    Miller,
}

impl Case {
    pub fn name(self) -> String {
        match self {
            Case::Quiet => "quiet".into(),
            Case::Same => "same".into(),
            Case::Opposite(k) => format!("opp{}", k),
            Case::Miller => "miller".into(),
        }
    }

    pub fn parse(text: &str) -> Option<Case> {
        match text {
            "quiet" => Some(Case::Quiet),
            "same" => Some(Case::Same),
            "miller" => Some(Case::Miller),
            _ => {
                let digits = text.strip_prefix("opp")?;
                let k: usize = digits.parse().ok()?;
                (k < OFFSET_THIRDS.len() && digits == k.to_string()).then_some(Case::Opposite(k))
            }
        }
    }

    /// Every case of the full nets: quiet, same, the seven offsets and Miller-2.
    pub fn of_full() -> Vec<Case> {
        let mut cases = vec![Case::Quiet, Case::Same];
        cases.extend((0..OFFSET_THIRDS.len()).map(Case::Opposite));
        cases.push(Case::Miller);
        cases
    }

    /// Every case of the model. It runs at all seven offsets in the same
    /// transient, and is compared at the full nets' worst one.
    pub fn of_reduced() -> Vec<Case> {
        let mut cases = vec![Case::Quiet, Case::Same];
        cases.extend((0..OFFSET_THIRDS.len()).map(Case::Opposite));
        cases
    }
}

/// The nets of a copy: the full nets (Miller-2 among them) or the model.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Kind {
    Full,
    Reduced,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Full => "full",
            Kind::Reduced => "red",
        }
    }
}

/// Name under which a coupled deck prints one figure of the victim.
pub fn coupled_name(driver: &str, copy: Kind, case: Case, load: usize, edge: Edge, figure: Figure, point: usize) -> String {
    format!("{}_{}_{}_l{}_{}_{}_p{}", driver, copy.name(), case.name(), load, edge.name(), figure.name(), point)
}

/// The victim's level in a glitch copy: its driver's input held low or high.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Held {
    Low,
    High,
}

impl Held {
    pub const BOTH: [Held; 2] = [Held::Low, Held::High];

    pub fn name(self) -> &'static str {
        match self {
            Held::Low => "low",
            Held::High => "high",
        }
    }

    /// The victim's output level, high or not, with this input.
    pub fn output_high(self, inverting: bool) -> bool {
        (self == Held::High) != inverting
    }
}

/// Name of the highest (`max`) or lowest (`min`) voltage at a victim load
/// pin while the aggressors make one output edge.
pub fn glitch_name(driver: &str, copy: Kind, held: Held, load: usize, edge: Edge, extreme: &str, point: usize) -> String {
    format!("{}_{}_{}_l{}_{}_{}_p{}", driver, copy.name(), held.name(), load, edge.name(), extreme, point)
}

/// The measures of the highest and lowest voltage at `pin` from `from` to
/// `to` seconds, echoed under the two names.
pub fn extreme_measures(text: &mut String, pin: &str, from: f64, to: f64, max_name: &str, min_name: &str) {
    for (name, kind) in [(max_name, "max"), (min_name, "min")] {
        let _ = writeln!(text, "meas tran {} {} v({}) from={} to={}", name, kind, pin, spice_number(from), spice_number(to));
        let _ = writeln!(text, "echo \"{} = $&{}\"", name, name);
    }
}

/// The glitch: the largest departure from the held level, either way.
pub fn peak(highest: f64, lowest: f64, level: f64) -> f64 {
    (highest - level).abs().max((lowest - level).abs())
}

/// A group's nets in the subcircuits' pin order: each net's name and the
/// range of its ports, driver first.
pub type NetPorts = Vec<(String, Range<usize>)>;

fn net_pins(nets: &NetPorts, suffix: &str) -> (Vec<String>, Vec<String>) {
    let mut drivers = Vec::new();
    let mut pins = Vec::new();
    for (j, (_, ports)) in nets.iter().enumerate() {
        let out = format!("o_{}_{}", suffix, j);
        drivers.push(out.clone());
        pins.push(out);
        pins.extend((1..ports.len()).map(|m| format!("l_{}_{}_{}", suffix, j, m - 1)));
    }
    (drivers, pins)
}

/// One copy of the group: a driver on each net, fed from `inputs`, the nets
/// as the subcircuit `subckt` and the grid load at every load pin.
fn group_copy(text: &mut String, driver: &Driver, nets: &NetPorts, suffix: &str, inputs: &[String], subckt: &str) {
    let (outputs, pins) = net_pins(nets, suffix);
    for (j, input) in inputs.iter().enumerate() {
        let _ = writeln!(text, "Xd_{}_{} {} {}", suffix, j, driver.pin_nodes(input, &outputs[j]).join(" "), driver.cell);
    }
    let _ = writeln!(text, "Xn_{} {} {}", suffix, pins.join(" "), subckt);
    for pin in pins.iter().filter(|p| p.starts_with("l_")) {
        let _ = writeln!(text, "Cl{} {} 0 {{cload}}", &pin[1..], pin);
    }
}

/// Everything a coupled deck is filled from.
#[derive(Debug, Clone)]
pub struct Coupled {
    pub group: String,
    pub nets: NetPorts,
    pub victim: usize,
    /// Subcircuits named `full`, `miller` and `reduced`, pins in port order.
    pub full_subckt: String,
    pub miller_subckt: String,
    pub reduced_subckt: String,
    pub drivers: Vec<Driver>,
    pub points: Vec<(f64, f64)>,
    /// The victim's quiet crossing from its driver's input to its output, for
    /// each driver, grid point and output edge in the order the deck makes them.
    pub crossing: Vec<Vec<[f64; 2]>>,
    pub settle: Vec<f64>,
    pub max_step: f64,
}

impl Coupled {
    fn copies(&self) -> Vec<(Kind, Case)> {
        let mut copies: Vec<(Kind, Case)> = Case::of_full().into_iter().map(|c| (Kind::Full, c)).collect();
        copies.extend(Case::of_reduced().into_iter().map(|c| (Kind::Reduced, c)));
        copies
    }

    fn suffix(driver: &Driver, copy: Kind, case: Case) -> String {
        format!("{}_{}_{}", driver.label, copy.name(), case.name())
    }

    /// The offset of each opposite-way copy of a driver at a point and edge.
    pub fn offset(&self, driver: usize, point: usize, edge: usize, k: usize) -> f64 {
        f64::from(OFFSET_THIRDS[k]) / 3.0 * self.crossing[driver][point][edge]
    }

    /// The largest offset either way at a point.
    fn reach(&self, point: usize) -> f64 {
        self.crossing.iter().flat_map(|d| d[point]).fold(0.0, f64::max)
    }

    pub fn render(&self) -> String {
        let victim = &self.nets[self.victim];
        let cells: Vec<&str> = self.drivers.iter().map(|d| d.cell.as_str()).collect();
        let victim_loads = victim.1.len() - 1;

        // offsets and the aggressors' opposite-way inputs
        let mut offsets = String::new();
        let mut sources = String::new();
        for driver in &self.drivers {
            for k in 0..OFFSET_THIRDS.len() {
                let name = format!("off_{}_{}", driver.label, k);
                let _ = writeln!(offsets, ".param {}=0", name);
                let _ = writeln!(
                    sources,
                    "Va_{}_{} a_{}_{} 0 pwl(0 {{vdd*up}} {{t0+{}}} {{vdd*up}} {{t0+{}+ramp}} {{vdd*(1-up)}})",
                    driver.label, k, driver.label, k, name, name
                );
            }
        }

        // copies of the group, each driver and case
        let mut instances = String::new();
        let mut kept = Vec::new();
        for driver in &self.drivers {
            for (copy, case) in self.copies() {
                let suffix = Self::suffix(driver, copy, case);
                let inputs: Vec<String> = (0..self.nets.len())
                    .map(|j| match case {
                        _ if j == self.victim => "in".to_string(),
                        Case::Quiet | Case::Miller => "0".to_string(),
                        Case::Same => "in".to_string(),
                        Case::Opposite(k) => format!("a_{}_{}", driver.label, k),
                    })
                    .collect();
                let subckt = match (copy, case) {
                    (Kind::Reduced, _) => "reduced",
                    (Kind::Full, Case::Miller) => "miller",
                    (Kind::Full, _) => "full",
                };
                group_copy(&mut instances, driver, &self.nets, &suffix, &inputs, subckt);
                kept.push(format!("o_{}_{}", suffix, self.victim));
                kept.extend((0..victim_loads).map(|m| format!("l_{}_{}_{}", suffix, self.victim, m)));
            }
        }

        // constants the measure step reads back
        let mut constants = String::new();
        for driver in &self.drivers {
            let _ = writeln!(constants, "echo \"derate_{} = {}\"", driver.label, driver.thresholds.slew_derate);
        }
        grid_constants(&mut constants, &self.points);

        // two transients a point, one for each victim input edge
        let mut text = String::new();
        save(&mut text, &kept);
        for (point, &(slew, cload)) in self.points.iter().enumerate() {
            let reach = self.reach(point);
            let t0 = LEAD + reach;
            let settle = self.settle[point];
            for edge in 0..2 {
                if point > 0 || edge > 0 {
                    let _ = writeln!(text, "destroy all");
                }
                let _ = writeln!(
                    text,
                    "* point {}: slew {} ps, load {} fF, input {}",
                    point,
                    slew * 1e12,
                    cload * 1e15,
                    if edge == 0 { "rising" } else { "falling" }
                );
                for (name, value) in [("slew", slew), ("cload", cload), ("settle", settle), ("t0", t0), ("up", if edge == 0 { 1.0 } else { 0.0 })] {
                    let _ = writeln!(text, "alterparam {}={}", name, spice_number(value));
                }
                for (d, driver) in self.drivers.iter().enumerate() {
                    for k in 0..OFFSET_THIRDS.len() {
                        let _ = writeln!(text, "alterparam off_{}_{}={}", driver.label, k, spice_number(self.offset(d, point, edge, k)));
                    }
                }
                let stop = t0 + reach + slew / 0.6 + settle;
                let _ = writeln!(text, "reset");
                let _ = writeln!(text, "tran {} {} 0 {}", spice_number(self.max_step), spice_number(stop), spice_number(self.max_step));
                let _ = writeln!(text, "let supply = v(vdd)[0]");
                for driver in &self.drivers {
                    self.measures(&mut text, driver, point, edge, victim_loads);
                }
            }
        }

        fill(
            COUPLED_TEMPLATE,
            &[
                ("GROUP", &self.group),
                ("VICTIM", &victim.0),
                ("CONTENTS", "full nets at every case and the model at every case but Miller-2"),
                ("CELLS", &cells.join(" and ")),
                ("SETTLE", &spice_number(self.settle.first().copied().unwrap_or(0.0))),
                ("OFFSETS", offsets.trim_end()),
                ("SOURCES", sources.trim_end()),
                ("NETS", &format!("{}{}{}", self.full_subckt, self.miller_subckt, self.reduced_subckt).trim_end()),
                ("INSTANCES", instances.trim_end()),
                ("CONSTANTS", constants.trim_end()),
                ("POINTS", text.trim_end()),
            ],
        )
    }

    /// The victim's stage delay, wire delay and slew at every load pin. The
    /// output crossings are the last ones, because a neighbour's edge can
    /// push a load pin across a threshold and back before it settles.
    fn measures(&self, text: &mut String, driver: &Driver, point: usize, index: usize, loads: usize) {
        let t = &driver.thresholds;
        let edge = output_edges(driver.inverting)[index];
        let (input_sense, input_pct) = input_edge(t, index);
        let (output_pct, lower, upper) = match edge {
            Edge::Rise => (t.output_rise, t.slew_lower_rise, t.slew_upper_rise),
            Edge::Fall => (t.output_fall, t.slew_lower_fall, t.slew_upper_fall),
        };
        let (from, to) = match edge {
            Edge::Rise => (lower, upper),
            Edge::Fall => (upper, lower),
        };
        let sense = edge.name();
        let _ = writeln!(text, "let vin = supply*{}", input_pct / 100.0);
        let _ = writeln!(text, "let vout = supply*{}", output_pct / 100.0);
        let _ = writeln!(text, "let vfrom = supply*{}", from / 100.0);
        let _ = writeln!(text, "let vto = supply*{}", to / 100.0);
        for (copy, case) in self.copies() {
            let suffix = Self::suffix(driver, copy, case);
            let out = format!("o_{}_{}", suffix, self.victim);
            for m in 0..loads {
                let pin = format!("l_{}_{}_{}", suffix, self.victim, m);
                let names: Vec<String> = Figure::ALL.iter().map(|&f| coupled_name(&driver.label, copy, case, m, edge, f, point)).collect();
                let _ = writeln!(text, "meas tran {} trig v(in) val=$&vin {}=1 targ v({}) val=$&vout {}=last", names[0], input_sense, pin, sense);
                let _ = writeln!(text, "meas tran {} trig v({}) val=$&vout {}=last targ v({}) val=$&vout {}=last", names[1], out, sense, pin, sense);
                let _ = writeln!(text, "meas tran {} trig v({}) val=$&vfrom {}=last targ v({}) val=$&vto {}=last", names[2], pin, sense, pin, sense);
                for name in &names {
                    let _ = writeln!(text, "echo \"{} = $&{}\"", name, name);
                }
            }
        }
    }
}

/// Everything a glitch deck is filled from.
#[derive(Debug, Clone)]
pub struct Glitch {
    pub group: String,
    pub nets: NetPorts,
    pub victim: usize,
    /// Subcircuits named `full` and `reduced`, pins in port order.
    pub full_subckt: String,
    pub reduced_subckt: String,
    pub drivers: Vec<Driver>,
    pub points: Vec<(f64, f64)>,
    pub settle: Vec<f64>,
    pub max_step: f64,
}

impl Glitch {
    pub fn render(&self) -> String {
        let victim = &self.nets[self.victim];
        let loads = victim.1.len() - 1;
        let cells: Vec<&str> = self.drivers.iter().map(|d| d.cell.as_str()).collect();

        // copies: each driver, held level, full nets and model
        let mut instances = String::new();
        let mut kept = Vec::new();
        for driver in &self.drivers {
            for held in Held::BOTH {
                for copy in [Kind::Full, Kind::Reduced] {
                    let suffix = format!("{}_{}_{}", driver.label, copy.name(), held.name());
                    let level = if held == Held::High { "vdd" } else { "0" };
                    let inputs: Vec<String> =
                        (0..self.nets.len()).map(|j| if j == self.victim { level.to_string() } else { "in".to_string() }).collect();
                    let subckt = if copy == Kind::Full { "full" } else { "reduced" };
                    group_copy(&mut instances, driver, &self.nets, &suffix, &inputs, subckt);
                    kept.extend((0..loads).map(|m| format!("l_{}_{}_{}", suffix, self.victim, m)));
                }
            }
        }

        // constants the measure step reads back
        let mut constants = String::new();
        for driver in &self.drivers {
            let _ = writeln!(constants, "echo \"inverting_{} = {}\"", driver.label, u8::from(driver.inverting));
        }
        grid_constants(&mut constants, &self.points);

        // one transient a point, a window for each aggressor edge
        let mut text = String::new();
        save(&mut text, &kept);
        for (point, &(slew, cload)) in self.points.iter().enumerate() {
            let settle = self.settle[point];
            let ramp = slew / 0.6;
            let t1 = LEAD + ramp + settle;
            let stop = t1 + ramp + settle;
            if point > 0 {
                let _ = writeln!(text, "destroy all");
            }
            let _ = writeln!(text, "* point {}: slew {} ps, load {} fF", point, slew * 1e12, cload * 1e15);
            for (name, value) in [("slew", slew), ("cload", cload), ("settle", settle)] {
                let _ = writeln!(text, "alterparam {}={}", name, spice_number(value));
            }
            let _ = writeln!(text, "reset");
            let _ = writeln!(text, "tran {} {} 0 {}", spice_number(self.max_step), spice_number(stop), spice_number(self.max_step));
            let _ = writeln!(text, "let supply = v(vdd)[0]");
            let _ = writeln!(text, "echo \"supply_p{} = $&supply\"", point);
            for driver in &self.drivers {
                let edges = output_edges(driver.inverting);
                for held in Held::BOTH {
                    for copy in [Kind::Full, Kind::Reduced] {
                        let suffix = format!("{}_{}_{}", driver.label, copy.name(), held.name());
                        for m in 0..loads {
                            let pin = format!("l_{}_{}_{}", suffix, self.victim, m);
                            for (window, (from, to)) in [(LEAD, t1), (t1, stop)].into_iter().enumerate() {
                                let edge = edges[window];
                                let max_name = glitch_name(&driver.label, copy, held, m, edge, "max", point);
                                let min_name = glitch_name(&driver.label, copy, held, m, edge, "min", point);
                                extreme_measures(&mut text, &pin, from, to, &max_name, &min_name);
                            }
                        }
                    }
                }
            }
        }

        fill(
            GLITCH_TEMPLATE,
            &[
                ("GROUP", &self.group),
                ("VICTIM", &victim.0),
                ("CONTENTS", "full nets against the model"),
                ("CELLS", &cells.join(" and ")),
                ("SETTLE", &spice_number(self.settle.first().copied().unwrap_or(0.0))),
                ("NETS", &format!("{}{}", self.full_subckt, self.reduced_subckt).trim_end()),
                ("INSTANCES", instances.trim_end()),
                ("CONSTANTS", constants.trim_end()),
                ("POINTS", text.trim_end()),
            ],
        )
    }
}
