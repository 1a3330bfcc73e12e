// Cell characterisation

pub mod refine;
pub mod table;
