// Cell characterisation

pub mod arc;
pub mod capacitance_check;
pub mod cell;
pub mod characterise;
pub mod constraint;
pub mod function;
pub mod latch;
pub mod logic;
#[cfg(test)]
pub mod made_up;
pub mod netlist;
pub mod opening;
pub mod refine;
pub mod search;
pub mod table;
pub mod timing;
