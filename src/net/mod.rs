pub mod generate;
pub mod group;
pub mod magic;
pub mod network;
pub mod spef;

pub use network::{Bridge, Capacitor, Coupling, Inductor, Member, Net, NetError, Port, Resistor, Role};
