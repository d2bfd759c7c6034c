// Findings

pub mod compare;
pub mod histogram;
pub mod report;
pub mod results;
pub mod runs;
pub mod verify;
