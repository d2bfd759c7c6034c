// Two-stage path decks

use std::fmt::Write;

use crate::model::subckt::spice_number;
use crate::sim::deck::{
    Driver, Edge, Instance, fill, grid_constants, grid_points, input_edge, load_key, node, output_edges, save, settle_times, transient,
};

pub const PATH_TEMPLATE: &str = include_str!("../../decks/path.sp");

/// One net of a path, in both realizations.
#[derive(Debug, Clone)]
pub struct PathNet {
    pub name: String,
    /// Subcircuits named by `subckt_name`, pins in port order.
    pub full_subckt: String,
    pub reduced_subckt: String,
    /// SPEF names of the load pins, in port order.
    pub loads: Vec<String>,
}

/// Everything a path deck is filled from.
#[derive(Debug, Clone)]
pub struct PathDeck {
    /// Net A, from the driver to the receiver, and net B, from the receiver to the loads.
    pub nets: [PathNet; 2],
    pub drivers: Vec<Driver>,
    /// The cell at net A's first load pin, which drives net B.
    pub receiver: Driver,
    pub slews: Vec<f64>,
    pub cloads: Vec<f64>,
    pub max_step: f64,
    /// Time from each input edge until net B has settled, one figure for
    /// each grid point; never less than `settle_floor` of its slew.
    pub settle: Vec<f64>,
}

const STAGES: [&str; 2] = ["a", "b"];

/// The deck's subcircuit name of net A (stage 0) or net B (stage 1).
pub fn subckt_name(stage: usize, instance: Instance) -> String {
    format!("net_{}_{}", STAGES[stage], instance.name())
}

/// Name under which a path deck prints one path delay.
pub fn path_figure_name(driver: &str, instance: Instance, edge: Edge, point: usize) -> String {
    format!("path_{}_{}_{}_p{}", driver, instance.name(), edge.name(), point)
}

/// Edges at net B's load pins in the order the deck produces them.
pub fn path_edges(driver: &Driver, receiver: &Driver) -> [Edge; 2] {
    output_edges(driver.inverting != receiver.inverting)
}

impl PathDeck {
    /// The deck's title and body, without models, cells, temperature, the
    /// supply parameter or `.end`, as a `signoff` bench wants it.
    pub fn render(&self) -> String {
        let grid = self.points();
        let settles = settle_times(&self.settle, &grid);
        let cells: Vec<&str> = self.drivers.iter().map(|d| d.cell.as_str()).collect();

        // nets
        let mut nets = String::new();
        for net in &self.nets {
            nets.push_str(&net.full_subckt);
            nets.push_str(&net.reduced_subckt);
        }

        // driver, net A, receiver and net B of every chain
        let mut instances = String::new();
        for driver in &self.drivers {
            for instance in [Instance::Full, Instance::Reduced] {
                let chain = format!("{}_{}", driver.label, instance.name());
                let a_drv = node(STAGES[0], &driver.label, instance, "drv");
                let b_drv = node(STAGES[1], &driver.label, instance, "drv");
                let a_first = node(STAGES[0], &driver.label, instance, &load_key(0));
                let pins = driver.pin_nodes("in", &a_drv);
                let _ = writeln!(instances, "Xd_{} {} {}", chain, pins.join(" "), driver.cell);
                self.wire(&mut instances, 0, driver, instance);
                let pins = self.receiver.pin_nodes(&a_first, &b_drv);
                let _ = writeln!(instances, "Xr_{} {} {}", chain, pins.join(" "), self.receiver.cell);
                self.wire(&mut instances, 1, driver, instance);
            }
        }

        // constants the measure step reads back
        let mut constants = String::new();
        for (index, driver) in self.drivers.iter().enumerate() {
            let _ = writeln!(constants, "echo \"driver_{} = {}\"", driver.label, index);
        }
        grid_constants(&mut constants, &grid);

        // one transient for each grid point
        let mut points = String::new();
        let mut kept = Vec::new();
        for driver in &self.drivers {
            for instance in [Instance::Full, Instance::Reduced] {
                kept.push(node(STAGES[1], &driver.label, instance, &load_key(0)));
            }
        }
        save(&mut points, &kept);
        for (point, &at) in grid.iter().enumerate() {
            transient(&mut points, point, at, self.max_step, settles[point]);
            for driver in &self.drivers {
                self.measures(&mut points, driver, point);
            }
        }

        fill(
            PATH_TEMPLATE,
            &[
                ("NET_A", &self.nets[0].name),
                ("NET_B", &self.nets[1].name),
                ("CELLS", &cells.join(" and ")),
                ("RECEIVER", &self.receiver.cell),
                ("SETTLE", &spice_number(settles.first().copied().unwrap_or(0.0))),
                ("NETS", nets.trim_end()),
                ("INSTANCES", instances.trim_end()),
                ("CONSTANTS", constants.trim_end()),
                ("POINTS", points.trim_end()),
            ],
        )
    }

    pub fn points(&self) -> Vec<(f64, f64)> {
        grid_points(&self.slews, &self.cloads)
    }

    /// One net of a chain and the grid load at its load pins. Net A's first
    /// load pin carries the receiver instead.
    fn wire(&self, text: &mut String, stage: usize, driver: &Driver, instance: Instance) {
        let kind = STAGES[stage];
        let chain = format!("{}_{}", driver.label, instance.name());
        let mut ports = vec![node(kind, &driver.label, instance, "drv")];
        for index in 0..self.nets[stage].loads.len() {
            ports.push(node(kind, &driver.label, instance, &load_key(index)));
        }
        let _ = writeln!(text, "X{}_{} {} {}", kind, chain, ports.join(" "), subckt_name(stage, instance));
        let first = if stage == 0 { 1 } else { 0 };
        for index in first..self.nets[stage].loads.len() {
            let load = load_key(index);
            let _ = writeln!(text, "C{}_{}_{} {} 0 {{cload}}", kind, chain, load, node(kind, &driver.label, instance, &load));
        }
    }

    fn measures(&self, text: &mut String, driver: &Driver, point: usize) {
        let receiver = &self.receiver.thresholds;
        for instance in [Instance::Full, Instance::Reduced] {
            let pin = node(STAGES[1], &driver.label, instance, &load_key(0));
            for (index, edge) in path_edges(driver, &self.receiver).into_iter().enumerate() {
                let (input_sense, input_pct) = input_edge(&driver.thresholds, index);
                let output_pct = match edge {
                    Edge::Rise => receiver.output_rise,
                    Edge::Fall => receiver.output_fall,
                };
                let name = path_figure_name(&driver.label, instance, edge, point);
                let _ = writeln!(text, "let vin = supply*{}", input_pct / 100.0);
                let _ = writeln!(text, "let vout = supply*{}", output_pct / 100.0);
                let _ = writeln!(
                    text,
                    "meas tran {} trig v(in) val=$&vin {}=1 targ v({}) val=$&vout {}=1",
                    name,
                    input_sense,
                    pin,
                    edge.name()
                );
                let _ = writeln!(text, "echo \"{} = $&{}\"", name, name);
            }
        }
    }
}
