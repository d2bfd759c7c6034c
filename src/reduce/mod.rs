pub mod mna;
pub mod moments;
pub mod passivity;
pub mod prima;
