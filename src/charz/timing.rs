// Measurement thresholds and times

use crate::kit::liberty::Header;
use crate::sim::edge::Thresholds;

/// Largest transient time step, in seconds
pub const MAX_STEP: f64 = 2e-12;

pub fn thresholds(header: &Header) -> Thresholds {
    Thresholds {
        input_rise: header.input_threshold_pct_rise / 100.0,
        input_fall: header.input_threshold_pct_fall / 100.0,
        output_rise: header.output_threshold_pct_rise / 100.0,
        output_fall: header.output_threshold_pct_fall / 100.0,
        slew_lower_rise: header.slew_lower_threshold_pct_rise / 100.0,
        slew_upper_rise: header.slew_upper_threshold_pct_rise / 100.0,
        slew_lower_fall: header.slew_lower_threshold_pct_fall / 100.0,
        slew_upper_fall: header.slew_upper_threshold_pct_fall / 100.0,
        slew_derate: header.slew_derate_from_library,
    }
}

/// Time for the output to settle after a ramp, in seconds: generous, because the measurement refuses an unsettled edge
pub fn settle_time(ramp: f64, load_pf: f64) -> f64 {
    1e-9 + 1.5 * ramp + 25e-9 * load_pf
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn settle_time_grows_with_ramp_and_load() {
        assert!((settle_time(0.0, 0.0) - 1e-9).abs() < 1e-21);
        assert!(settle_time(1e-9, 0.1) > settle_time(1e-9, 0.01));
        assert!(settle_time(2e-9, 0.1) > settle_time(1e-9, 0.1));
    }
}
