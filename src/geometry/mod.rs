// Ring geometry study

pub mod choice;
pub mod orthogonality;
pub mod plot;
pub mod record;
pub mod report;
pub mod study;
