// Ring-oscillator threshold monitor

pub mod accept;
pub mod calibration;
pub mod convergence;
pub mod fit;
pub mod grid;
pub mod inversion_report;
pub mod invert;
pub mod ring;
pub mod shift;
pub mod shift_study;
pub mod states;
