pub mod coupled;
pub mod crosstalk;
pub mod deck;
pub mod measure;
pub mod ngspice;
pub mod path;
