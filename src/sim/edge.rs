// Edge measurement

use crate::sim::session::Session;
use crate::sim::waveform::{charge, crossing};
use anyhow::{Result, anyhow, bail};
use serde::{Deserialize, Serialize};

/// Measurement thresholds as fractions of the swing, from the library header
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

/// One transient with a rising then a falling input ramp
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct EdgeRequest {
    pub input: String,
    pub output: String,
    /// Voltage source driving the input; its current gives the input charge
    pub source: String,
    pub input_swing: f64,
    pub output_swing: f64,
    pub thresholds: Thresholds,
    pub rise_start: f64,
    pub fall_start: f64,
    pub tstop: f64,
    pub tmax: f64,
    /// The output rises when the input rises (positive unate)
    pub follows: bool,
}

/// Delays and slews by output edge, in seconds, and the input charge of each input edge, in coulombs
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct EdgeResult {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    pub charge_rise: f64,
    pub charge_fall: f64,
}

/// Run the loaded deck's transient and measure both output edges
pub fn measure(session: &Session, request: &EdgeRequest) -> Result<EdgeResult> {
    session.transient(request.tmax, request.tstop)?;
    let time = session.vector("time")?;
    let input = session.vector(&format!("v({})", request.input))?;
    let output = session.vector(&format!("v({})", request.output))?;
    let current = session.vector(&format!("i({})", request.source))?;
    evaluate(request, &time, &input, &output, &current)
}

struct Edge {
    delay: f64,
    slew: f64,
    output_rises: bool,
}

/// Delay and slew of the output edge that follows one input edge
fn edge(request: &EdgeRequest, time: &[f64], input: &[f64], output: &[f64], input_rises: bool) -> Result<Edge> {
    let t = &request.thresholds;
    let (start, end) = if input_rises {
        (request.rise_start, request.fall_start)
    } else {
        (request.fall_start, request.tstop)
    };
    let output_rises = input_rises == request.follows;
    let name = if input_rises { "rising" } else { "falling" };

    // Check that the output starts and ends at its rails
    let (from, to) = if output_rises { (0.0, request.output_swing) } else { (request.output_swing, 0.0) };
    let before = value_at(time, output, start)?;
    let after = value_at(time, output, end)?;
    let tolerance = 0.1 * request.output_swing;
    if (before - from).abs() > tolerance {
        bail!("before the {name} input edge the output is at {before:.3} V, not within 10 % of {from} V");
    }
    if (after - to).abs() > 0.02 * request.output_swing {
        bail!("the output settles at {after:.3} V by {end:e} s after the {name} input edge, not within 2 % of {to} V");
    }

    // Input and output crossings; the output can cross before the input does
    let input_level = request.input_swing * if input_rises { t.input_rise } else { t.input_fall };
    let input_at = crossing(time, input, input_level, input_rises, start)?;
    let (output_fraction, lower, upper) = if output_rises {
        (t.output_rise, t.slew_lower_rise, t.slew_upper_rise)
    } else {
        (t.output_fall, t.slew_lower_fall, t.slew_upper_fall)
    };
    let output_at = crossing(time, output, request.output_swing * output_fraction, output_rises, start)?;
    let (first, second) = if output_rises { (lower, upper) } else { (upper, lower) };
    let first_at = crossing(time, output, request.output_swing * first, output_rises, start)?;
    let second_at = crossing(time, output, request.output_swing * second, output_rises, first_at)?;
    if output_at > end || second_at > end {
        bail!("the output edge after the {name} input edge ends past {end:e} s");
    }
    Ok(Edge { delay: output_at - input_at, slew: (second_at - first_at) / t.slew_derate, output_rises })
}

/// Linear interpolation of a waveform at one time
fn value_at(time: &[f64], value: &[f64], at: f64) -> Result<f64> {
    let last = time[time.len() - 1];
    if (at - last).abs() <= 1e-9 * last.abs() {
        return Ok(value[value.len() - 1]);
    }
    let index = time.partition_point(|&t| t < at);
    if index == 0 || index >= time.len() {
        bail!("time {at:e} s lies outside the simulated {:e} to {:e} s", time[0], time[time.len() - 1]);
    }
    let (t0, t1) = (time[index - 1], time[index]);
    let (v0, v1) = (value[index - 1], value[index]);
    Ok(v0 + (v1 - v0) * (at - t0) / (t1 - t0))
}

pub fn evaluate(request: &EdgeRequest, time: &[f64], input: &[f64], output: &[f64], current: &[f64]) -> Result<EdgeResult> {
    let lengths = [input.len(), output.len(), current.len()];
    if time.len() < 3 || lengths.iter().any(|&n| n != time.len()) {
        bail!("the transient vectors are empty or of unequal length");
    }
    let rising = edge(request, time, input, output, true).map_err(|e| anyhow!("{e:#}"))?;
    let falling = edge(request, time, input, output, false)?;
    let (rise, fall) = if rising.output_rises { (rising, falling) } else { (falling, rising) };
    debug_assert!(rise.output_rises && !fall.output_rises);
    Ok(EdgeResult {
        cell_rise: rise.delay,
        cell_fall: fall.delay,
        rise_transition: rise.slew,
        fall_transition: fall.slew,
        charge_rise: charge(time, current, request.rise_start, request.fall_start),
        charge_fall: -charge(time, current, request.fall_start, request.tstop),
    })
}

/// A made-up edge request for unit tests
#[cfg(test)]
pub mod made_up {
    use super::{EdgeRequest, Thresholds};

    /// Delay thresholds at 50 % and slew thresholds at 20 and 80 %, with no derate
    pub fn thresholds() -> Thresholds {
        Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_upper_rise: 0.8,
            slew_lower_fall: 0.2,
            slew_upper_fall: 0.8,
            slew_derate: 1.0,
        }
    }

    /// An edge request from node a to node x through source vin; times are rise start, fall start, stop and step
    pub fn edge_request(follows: bool, swing: f64, times: [f64; 4]) -> EdgeRequest {
        EdgeRequest {
            input: "a".into(),
            output: "x".into(),
            source: "vin".into(),
            input_swing: swing,
            output_swing: swing,
            thresholds: thresholds(),
            rise_start: times[0],
            fall_start: times[1],
            tstop: times[2],
            tmax: times[3],
            follows,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn request(follows: bool) -> EdgeRequest {
        made_up::edge_request(follows, 1.0, [1.0, 11.0, 21.0, 0.01])
    }

    /// Piecewise-linear ramp from 0 to 1 starting at `at` lasting `width`, and back down at `back`
    fn ramp(t: f64, at: f64, width: f64, back: f64, back_width: f64) -> f64 {
        let up = ((t - at) / width).clamp(0.0, 1.0);
        let down = ((t - back) / back_width).clamp(0.0, 1.0);
        up - down
    }

    fn waves(follows: bool) -> (Vec<f64>, Vec<f64>, Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=2100).map(|i| i as f64 * 0.01).collect();

        // Input ramps of 1 s; the output moves over 2 s starting 0.5 s late and back over 1 s starting 1 s late
        let input: Vec<f64> = time.iter().map(|&t| ramp(t, 1.0, 1.0, 11.0, 1.0)).collect();
        let output: Vec<f64> = time
            .iter()
            .map(|&t| ramp(t, 1.5, 2.0, 12.0, 1.0))
            .map(|v| if follows { v } else { 1.0 - v })
            .collect();
        let current = vec![0.0; time.len()];
        (time, input, output, current)
    }

    #[test]
    fn rise_and_fall_are_told_apart_by_hand() {
        eprintln!("edge: delays and slews of a made-up positive-unate waveform");
        let (time, input, output, current) = waves(true);
        let result = evaluate(&request(true), &time, &input, &output, &current).unwrap();

        // Input crosses 0.5 at 1.5; output crosses 0.5 at 2.5 rising (1.5 + 2 * 0.5), and at 12.5 falling
        assert!((result.cell_rise - 1.0).abs() < 1e-9, "{result:?}");
        assert!((result.cell_fall - 1.0).abs() < 1e-9, "{result:?}");

        // Rising output 20 to 80 % over 2 s ramp is 1.2 s; falling over 1 s is 0.6 s
        assert!((result.rise_transition - 1.2).abs() < 1e-9, "{result:?}");
        assert!((result.fall_transition - 0.6).abs() < 1e-9, "{result:?}");
    }

    #[test]
    fn negative_unate_edges_are_named_by_the_output() {
        eprintln!("edge: a negative-unate waveform names its edges by the output");
        let (time, input, output, current) = waves(false);
        let result = evaluate(&request(false), &time, &input, &output, &current).unwrap();

        // The slow 2 s output edge now falls, so it is the fall transition
        assert!((result.fall_transition - 1.2).abs() < 1e-9, "{result:?}");
        assert!((result.rise_transition - 0.6).abs() < 1e-9, "{result:?}");
        assert!((result.cell_fall - 1.0).abs() < 1e-9, "{result:?}");
        assert!((result.cell_rise - 1.0).abs() < 1e-9, "{result:?}");
    }

    #[test]
    fn a_negative_delay_is_kept() {
        eprintln!("edge: an output that crosses before the input gives a negative delay");
        let (time, input, _, current) = waves(true);
        let output: Vec<f64> = time.iter().map(|&t| ramp(t, 1.1, 0.2, 11.1, 0.2)).collect();
        let result = evaluate(&request(true), &time, &input, &output, &current).unwrap();
        assert!((result.cell_rise - (1.2 - 1.5)).abs() < 1e-9, "{result:?}");
    }

    #[test]
    fn an_output_that_does_not_settle_fails() {
        eprintln!("edge: unsettled or wrong-sense output fails");
        let (time, input, _, current) = waves(true);
        let slow: Vec<f64> = time.iter().map(|&t| ramp(t, 1.5, 30.0, 40.0, 1.0)).collect();
        let error = evaluate(&request(true), &time, &input, &slow, &current).unwrap_err().to_string();
        assert!(error.contains("settles"), "{error}");

        // A positive-unate output judged as negative unate starts at the wrong rail
        let (time, input, output, current) = waves(true);
        assert!(evaluate(&request(false), &time, &input, &output, &current).is_err());
        assert!(evaluate(&request(true), &time[..2], &input[..2], &output[..2], &current[..2]).is_err());
    }

    #[test]
    fn input_charge_follows_the_source_current() {
        eprintln!("edge: input charge from a made-up source current");
        let (time, input, output, _) = waves(true);

        // 2 uA drawn out of the source during each 1 s input ramp: 2 uC on the rise, 2 uC back on the fall
        let current: Vec<f64> = time
            .iter()
            .map(|&t| if (1.0..=2.0).contains(&t) { -2e-6 } else if (11.0..=12.0).contains(&t) { 2e-6 } else { 0.0 })
            .collect();
        let result = evaluate(&request(true), &time, &input, &output, &current).unwrap();
        assert!((result.charge_rise - 2e-6).abs() < 5e-8, "{result:?}");
        assert!((result.charge_fall - 2e-6).abs() < 5e-8, "{result:?}");
    }
}
