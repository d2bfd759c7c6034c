// Findings

pub mod compare;
