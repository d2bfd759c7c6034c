pub mod red;
pub mod subckt;
