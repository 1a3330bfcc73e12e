// Cell characterisation

pub mod cell;
pub mod characterise;
pub mod edge;
pub mod function;
pub mod logic;
pub mod netlist;
pub mod refine;
pub mod table;
