// Liberty files

pub mod lpflow;
pub mod mapping;
pub mod report;
pub mod writer;
