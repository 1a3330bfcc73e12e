// Liberty files

pub mod constraints;
pub mod derate_scripts;
pub mod derates;
pub mod latch_bench;
pub mod latch_measure;
pub mod latch_report;
pub mod lpflow;
pub mod mapping;
pub mod report;
pub mod sample;
pub mod writer;
