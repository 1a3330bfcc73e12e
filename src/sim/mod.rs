// Simulation engine

pub mod cache;
pub mod deck;
pub mod edge;
mod ffi;
pub mod job;
pub mod period;
pub mod pool;
pub mod probe;
pub mod session;
pub mod waveform;
