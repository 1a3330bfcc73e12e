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

/// Share of the faster of the input ramp and the expected output edge that one time step may take
pub const STEP_SHARE: f64 = 1.0 / 15.0;

/// Largest step of a transient: a share of the input ramp and of the output edge it drives, never finer than
/// needed. Without an expected edge, the step is held to 2 ps, because a fast output edge after a slow input
/// ramp reads up to 2 ps slow at a 10 ps step.
pub fn step_limit(ramp: f64, expected_edge: Option<f64>) -> f64 {
    let fine = (ramp / 10.0).min(MAX_STEP);
    let step = match expected_edge {
        Some(edge) if edge > 0.0 => fine.max(STEP_SHARE * ramp.min(edge)),
        _ => fine,
    };
    crate::sim::deck::round3(step)
}

/// Time for the output to settle after a ramp, in seconds: generous, because the measurement refuses an unsettled edge
pub fn settle_time(ramp: f64, load_pf: f64) -> f64 {
    1e-9 + 1.5 * ramp + 25e-9 * load_pf
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn step_follows_the_faster_of_ramp_and_edge() {
        eprintln!("timing: step limits by hand");
        assert_eq!(step_limit(1e-9, None), 2e-12);
        assert_eq!(step_limit(1e-11, None), 1e-12);

        // A 2 ns ramp driving a 450 ps edge steps by 30 ps, and a 150 ps edge by the 10 ps share
        assert_eq!(step_limit(2e-9, Some(450e-12)), 30e-12);
        assert_eq!(step_limit(2e-9, Some(150e-12)), 10e-12);
        assert_eq!(step_limit(150e-12, Some(2e-9)), 10e-12);

        // A fast edge never makes the step finer than the 2 ps rule, and a bad edge is ignored
        assert_eq!(step_limit(2e-9, Some(15e-12)), 2e-12);
        assert_eq!(step_limit(2e-9, Some(-1.0)), 2e-12);
    }

    #[test]
    fn settle_time_grows_with_ramp_and_load() {
        assert!((settle_time(0.0, 0.0) - 1e-9).abs() < 1e-21);
        assert!(settle_time(1e-9, 0.1) > settle_time(1e-9, 0.01));
        assert!(settle_time(2e-9, 0.1) > settle_time(1e-9, 0.1));
    }
}
