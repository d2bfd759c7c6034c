pub mod generate;
pub mod magic;
pub mod network;
pub mod spef;

pub use network::{Capacitor, Coupling, Inductor, Net, NetError, Port, Resistor, Role};
