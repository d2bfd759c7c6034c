pub mod cells;
pub mod corners;
pub mod liberty;
