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

    /// The cases of the model that carry their own names: quiet and same-way.
    /// The model's opposite-way copy runs at the full nets' worst offset only,
    /// and prints its figures under `worst_name`.
    pub fn of_reduced() -> Vec<Case> {
        vec![Case::Quiet, Case::Same]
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
/// as the subcircuit `subckt` and the grid load, the parameter `load`, at
/// every load pin.
fn group_copy(text: &mut String, driver: &Driver, nets: &NetPorts, suffix: &str, inputs: &[String], subckt: &str, load: &str) {
    let (outputs, pins) = net_pins(nets, suffix);
    for (j, input) in inputs.iter().enumerate() {
        let _ = writeln!(text, "Xd_{}_{} {} {}", suffix, j, driver.pin_nodes(input, &outputs[j]).join(" "), driver.cell);
    }
    let _ = writeln!(text, "Xn_{} {} {}", suffix, pins.join(" "), subckt);
    for pin in pins.iter().filter(|p| p.starts_with("l_")) {
        let _ = writeln!(text, "Cl{} {} 0 {{{}}}", &pin[1..], pin, load);
    }
}

/// A corner that a coupled deck serves: its name, the supply by which the
/// deck knows it, and the settle time of each grid point there.
#[derive(Debug, Clone)]
pub struct CornerSettle {
    pub name: String,
    pub vdd: f64,
    pub settle: Vec<f64>,
}

/// Two supplies closer than this are the same corner's.
pub const SUPPLY_MATCH: f64 = 1e-3;

/// Name under which a coupled deck prints the offset index at which it ran
/// the model, for one driver, victim load pin, output edge and point.
pub fn chosen_name(driver: &str, load: usize, edge: Edge, point: usize) -> String {
    format!("{}_worst_l{}_{}_p{}", driver, load, edge.name(), point)
}

/// Name under which a coupled deck prints one figure of the model at the
/// full nets' worst offset.
pub fn worst_name(driver: &str, load: usize, edge: Edge, figure: Figure, point: usize) -> String {
    format!("{}_red_worst_l{}_{}_{}_p{}", driver, load, edge.name(), figure.name(), point)
}

/// A copy of the model: aggressors quiet, switching the same way, or the
/// other way at the full nets' worst offset for one victim load pin.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum ModelCopy {
    Quiet,
    Same,
    Worst(usize),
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
    /// The corners the deck serves, each with its own settle times.
    pub corners: Vec<CornerSettle>,
    pub max_step: f64,
}

impl Coupled {
    fn suffix(driver: &Driver, copy: Kind, case: Case) -> String {
        format!("{}_{}_{}", driver.label, copy.name(), case.name())
    }

    fn model_suffix(driver: &Driver, copy: ModelCopy) -> String {
        match copy {
            ModelCopy::Quiet => Self::suffix(driver, Kind::Reduced, Case::Quiet),
            ModelCopy::Same => Self::suffix(driver, Kind::Reduced, Case::Same),
            ModelCopy::Worst(m) => format!("{}_red_worst{}", driver.label, m),
        }
    }

    fn victim_loads(&self) -> usize {
        self.nets[self.victim].1.len() - 1
    }

    fn model_copies(&self) -> Vec<ModelCopy> {
        let mut copies = vec![ModelCopy::Quiet, ModelCopy::Same];
        copies.extend((0..self.victim_loads()).map(ModelCopy::Worst));
        copies
    }

    /// The offset of each opposite-way copy of a driver at a point and edge.
    pub fn offset(&self, driver: usize, point: usize, edge: usize, k: usize) -> f64 {
        f64::from(OFFSET_THIRDS[k]) / 3.0 * self.crossing[driver][point][edge]
    }

    /// The largest offset either way at a point.
    fn reach(&self, point: usize) -> f64 {
        self.crossing.iter().flat_map(|d| d[point]).fold(0.0, f64::max)
    }

    /// The victim's input edge time at a point: after the lead and the earliest aggressor edge.
    fn start(&self, point: usize) -> f64 {
        LEAD + self.reach(point)
    }

    /// The end of the transient of a point at a corner: the latest aggressor
    /// edge, its ramp, and the corner's settle time.
    pub fn stop(&self, corner: usize, point: usize) -> f64 {
        let (slew, _) = self.points[point];
        self.start(point) + self.reach(point) + slew / 0.6 + self.corners[corner].settle[point]
    }

    /// The grid point and victim edge of each step, in the deck's order.
    fn steps(&self) -> Vec<(usize, usize)> {
        (0..self.points.len()).flat_map(|point| [(point, 0), (point, 1)]).collect()
    }

    /// The full nets' side of a step: the grid point's parameters and every offset.
    fn full_parameters(&self, text: &mut String, (point, edge): (usize, usize)) {
        let (slew, cload) = self.points[point];
        let up = if edge == 0 { 1.0 } else { 0.0 };
        for (name, value) in [("slew", slew), ("cload", cload), ("t0", self.start(point)), ("up", up)] {
            let _ = writeln!(text, "alterparam {}={}", name, spice_number(value));
        }
        for (d, driver) in self.drivers.iter().enumerate() {
            for k in 0..OFFSET_THIRDS.len() {
                let _ = writeln!(text, "alterparam off_{}_{}={}", driver.label, k, spice_number(self.offset(d, point, edge, k)));
            }
        }
    }

    /// The model's side of a step; its offsets were set when the full nets' step ran.
    fn model_parameters(&self, text: &mut String, (point, edge): (usize, usize)) {
        let (slew, cload) = self.points[point];
        let up = if edge == 0 { 1.0 } else { 0.0 };
        for (name, value) in [("slewm", slew), ("cloadm", cload), ("t0m", self.start(point)), ("upm", up)] {
            let _ = writeln!(text, "alterparam {}={}", name, spice_number(value));
        }
    }

    fn choose_worst(&self, text: &mut String, d: usize, load: usize, (point, edge): (usize, usize)) {
        let driver = &self.drivers[d];
        let out = output_edges(driver.inverting)[edge];
        let stages: Vec<String> =
            (0..OFFSET_THIRDS.len()).map(|k| coupled_name(&driver.label, Kind::Full, Case::Opposite(k), load, out, Figure::Stage, point)).collect();
        let offsets: Vec<f64> = (0..OFFSET_THIRDS.len()).map(|k| self.offset(d, point, edge, k)).collect();
        worst_choice(text, &driver.label, load, &stages, &offsets, &chosen_name(&driver.label, load, out, point));
    }

    /// Sets the shell variable `stop` to the longer of the two steps' ends at the deck's corner.
    fn stop_time(&self, text: &mut String, steps: &[(usize, usize)]) {
        let _ = writeln!(text, "set stop = 0");
        for c in 0..self.corners.len() {
            let stop = steps.iter().map(|&(point, _)| self.stop(c, point)).fold(0.0, f64::max);
            let _ = writeln!(text, "if $corner = {}\n  set stop = {}\nend", c, spice_number(stop));
        }
    }

    pub fn render(&self) -> String {
        let victim = &self.nets[self.victim];
        let cells: Vec<&str> = self.drivers.iter().map(|d| d.cell.as_str()).collect();
        let loads = self.victim_loads();

        // offsets and the aggressors' opposite-way inputs
        let mut offsets = String::new();
        let mut sources = String::new();
        for driver in &self.drivers {
            for k in 0..OFFSET_THIRDS.len() {
                aggressor(&mut offsets, &mut sources, &format!("a_{}_{}", driver.label, k), &format!("off_{}_{}", driver.label, k), "");
            }
            for m in 0..loads {
                aggressor(&mut offsets, &mut sources, &format!("w_{}_{}", driver.label, m), &format!("offw_{}_{}", driver.label, m), "m");
            }
        }

        // copies of the group: the full nets at every case, the model at quiet, same-way and the worst offsets
        let mut instances = String::new();
        let mut kept = vec!["inm".to_string()];
        for driver in &self.drivers {
            for case in Case::of_full() {
                let suffix = Self::suffix(driver, Kind::Full, case);
                let inputs: Vec<String> = (0..self.nets.len())
                    .map(|j| match case {
                        _ if j == self.victim => "in".to_string(),
                        Case::Quiet | Case::Miller => "0".to_string(),
                        Case::Same => "in".to_string(),
                        Case::Opposite(k) => format!("a_{}_{}", driver.label, k),
                    })
                    .collect();
                let subckt = if case == Case::Miller { "miller" } else { "full" };
                group_copy(&mut instances, driver, &self.nets, &suffix, &inputs, subckt, "cload");
                kept.push(format!("o_{}_{}", suffix, self.victim));
                kept.extend((0..loads).map(|m| format!("l_{}_{}_{}", suffix, self.victim, m)));
            }
            for copy in self.model_copies() {
                let suffix = Self::model_suffix(driver, copy);
                let inputs: Vec<String> = (0..self.nets.len())
                    .map(|j| match copy {
                        _ if j == self.victim => "inm".to_string(),
                        ModelCopy::Quiet => "0".to_string(),
                        ModelCopy::Same => "inm".to_string(),
                        ModelCopy::Worst(m) => format!("w_{}_{}", driver.label, m),
                    })
                    .collect();
                group_copy(&mut instances, driver, &self.nets, &suffix, &inputs, "reduced", "cloadm");
                kept.push(format!("o_{}_{}", suffix, self.victim));
                match copy {
                    ModelCopy::Worst(m) => kept.push(format!("l_{}_{}_{}", suffix, self.victim, m)),
                    _ => kept.extend((0..loads).map(|m| format!("l_{}_{}_{}", suffix, self.victim, m))),
                }
            }
        }

        // constants the measure step reads back
        let mut constants = String::new();
        for driver in &self.drivers {
            let _ = writeln!(constants, "echo \"derate_{} = {}\"", driver.label, driver.thresholds.slew_derate);
        }
        grid_constants(&mut constants, &self.points);

        // the corner, known by its supply
        let mut text = String::new();
        save(&mut text, &kept);
        let supplies: Vec<String> = self.corners.iter().map(|c| format!("{} V at {}", c.vdd, c.name)).collect();
        let _ = writeln!(text, "* the corner, known by its supply: {}", supplies.join(", "));
        let _ = writeln!(text, "let supply = @vdd[dc]\nset corner = -1");
        for (c, corner) in self.corners.iter().enumerate() {
            let _ = writeln!(text, "if abs(supply - {}) < {}\n  set corner = {}\nend", spice_number(corner.vdd), spice_number(SUPPLY_MATCH), c);
        }
        let _ =
            writeln!(text, "if $corner < 0\n  echo \"odrin: the supply $&supply V is none of the deck's corners ({})\"\nend", supplies.join(", "));

        // one transient a step: the full nets at step j and the model at step j - 1
        let steps = self.steps();
        for j in 0..=steps.len() {
            let full = steps.get(j).copied();
            let model = j.checked_sub(1).map(|i| steps[i]);
            if j > 0 {
                let _ = writeln!(text, "destroy all");
            }
            let describe = |(point, edge): (usize, usize)| {
                let (slew, cload) = self.points[point];
                format!("point {} ({} ps, {} fF), input {}", point, slew * 1e12, cload * 1e15, if edge == 0 { "rising" } else { "falling" })
            };
            let _ = writeln!(
                text,
                "* transient {}: full nets at {}; model at {}",
                j,
                full.map_or("the step before, not measured".to_string(), describe),
                model.map_or("its defaults, not measured".to_string(), describe)
            );
            if let Some(step) = full {
                self.full_parameters(&mut text, step);
            }
            if let Some(step) = model {
                self.model_parameters(&mut text, step);
            }
            let ends: Vec<(usize, usize)> = full.into_iter().chain(model).collect();
            self.stop_time(&mut text, &ends);
            let _ = writeln!(text, "reset");
            let _ = writeln!(text, "tran {} $stop 0 {}", spice_number(self.max_step), spice_number(self.max_step));
            let _ = writeln!(text, "let supply = v(vdd)[0]");
            for (d, driver) in self.drivers.iter().enumerate() {
                if let Some(step) = full {
                    self.measures(&mut text, driver, step, Side::Full);
                    for m in 0..loads {
                        self.choose_worst(&mut text, d, m, step);
                    }
                }
                if let Some(step) = model {
                    self.measures(&mut text, driver, step, Side::Model);
                }
            }
        }

        fill(
            COUPLED_TEMPLATE,
            &[
                ("GROUP", &self.group),
                ("VICTIM", &victim.0),
                ("CONTENTS", "full nets at every case, and the model quiet, same-way and at the full nets' worst offset"),
                ("CELLS", &cells.join(" and ")),
                ("OFFSETS", offsets.trim_end()),
                ("SOURCES", sources.trim_end()),
                ("NETS", &format!("{}{}{}", self.full_subckt, self.miller_subckt, self.reduced_subckt).trim_end()),
                ("INSTANCES", instances.trim_end()),
                ("CONSTANTS", constants.trim_end()),
                ("POINTS", text.trim_end()),
            ],
        )
    }

    /// The victim's stage delay, wire delay and slew at every load pin of
    /// one side's copies. The output crossings are the last ones, because a
    /// neighbour's edge can push a load pin across a threshold and back
    /// before it settles.
    fn measures(&self, text: &mut String, driver: &Driver, (point, index): (usize, usize), side: Side) {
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
        // each copy of the side, its load pins and the names of their figures
        let mut measured: Vec<(String, usize, [String; 3])> = Vec::new();
        match side {
            Side::Full => {
                for case in Case::of_full() {
                    let suffix = Self::suffix(driver, Kind::Full, case);
                    for m in 0..self.victim_loads() {
                        let names = Figure::ALL.map(|f| coupled_name(&driver.label, Kind::Full, case, m, edge, f, point));
                        measured.push((suffix.clone(), m, names));
                    }
                }
            }
            Side::Model => {
                for copy in self.model_copies() {
                    let suffix = Self::model_suffix(driver, copy);
                    match copy {
                        ModelCopy::Worst(m) => measured.push((suffix, m, Figure::ALL.map(|f| worst_name(&driver.label, m, edge, f, point)))),
                        ModelCopy::Quiet | ModelCopy::Same => {
                            let case = if copy == ModelCopy::Quiet { Case::Quiet } else { Case::Same };
                            for m in 0..self.victim_loads() {
                                let names = Figure::ALL.map(|f| coupled_name(&driver.label, Kind::Reduced, case, m, edge, f, point));
                                measured.push((suffix.clone(), m, names));
                            }
                        }
                    }
                }
            }
        }
        let input = if side == Side::Full { "in" } else { "inm" };
        for (suffix, m, names) in measured {
            let out = format!("o_{}_{}", suffix, self.victim);
            let pin = format!("l_{}_{}_{}", suffix, self.victim, m);
            let _ = writeln!(text, "meas tran {} trig v({}) val=$&vin {}=1 targ v({}) val=$&vout {}=last", names[0], input, input_sense, pin, sense);
            let _ = writeln!(text, "meas tran {} trig v({}) val=$&vout {}=last targ v({}) val=$&vout {}=last", names[1], out, sense, pin, sense);
            let _ = writeln!(text, "meas tran {} trig v({}) val=$&vfrom {}=last targ v({}) val=$&vto {}=last", names[2], pin, sense, pin, sense);
            for name in &names {
                let _ = writeln!(text, "echo \"{} = $&{}\"", name, name);
            }
        }
    }
}

/// Control lines that pick the opposite-way offset of the largest stage
/// delay among the measures `stages`, the first of equal ones as
/// `worst_offset` does, print its index under `chosen` and set the model's
/// aggressor offset `offw_LABEL_LOAD` to the matching entry of `offsets`
/// for the next transient.
pub fn worst_choice(text: &mut String, label: &str, load: usize, stages: &[String], offsets: &[f64], chosen: &str) {
    let (k_var, d_var) = (format!("wk_{}_{}", label, load), format!("wd_{}_{}", label, load));
    let _ = writeln!(text, "let {} = 0", k_var);
    let _ = writeln!(text, "let {} = {}", d_var, stages[0]);
    for (k, stage) in stages.iter().enumerate().skip(1) {
        let _ = writeln!(text, "if {} > {}\n  let {} = {}\n  let {} = {}\nend", stage, d_var, d_var, stage, k_var, k);
    }
    let _ = writeln!(text, "echo \"{} = $&{}\"", chosen, k_var);
    for (k, offset) in offsets.iter().enumerate() {
        let _ = writeln!(text, "if {} = {}\n  alterparam offw_{}_{}={}\nend", k_var, k, label, load, spice_number(*offset));
    }
}

/// The copies that a coupled deck measures after a transient.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Full,
    Model,
}

/// An aggressor input that switches the other way from the victim's input,
/// `offset` after it: node `node`, driven by a source named after it, with
/// the parameters of the full nets' side (`side` "") or the model's ("m").
fn aggressor(offsets: &mut String, sources: &mut String, node: &str, offset: &str, side: &str) {
    let _ = writeln!(offsets, ".param {}=0", offset);
    let (up, t0, ramp) = (format!("up{side}"), format!("t0{side}"), format!("ramp{side}"));
    let _ = writeln!(sources, "V{node} {node} 0 pwl(0 {{vdd*{up}}} {{{t0}+{offset}}} {{vdd*{up}}} {{{t0}+{offset}+{ramp}}} {{vdd*(1-{up})}})");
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
                    group_copy(&mut instances, driver, &self.nets, &suffix, &inputs, subckt, "cload");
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
