// Edge measurement

use crate::sim::session::{Probe, Session};
use crate::sim::waveform::{charge, crossing};
use anyhow::{Context, Result, bail};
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

/// Two transients, one for each input edge, each ended once the output has settled
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct EdgeRequest {
    pub input: String,
    pub output: String,
    /// Voltage source driving the input; its pulse is set for each edge and its current gives the input charge
    pub source: String,
    pub input_swing: f64,
    pub output_swing: f64,
    pub thresholds: Thresholds,
    /// Start of the input ramp in each transient
    pub start: f64,
    /// Input ramps from rail to rail
    pub rise_ramp: f64,
    pub fall_ramp: f64,
    /// Longest time after a ramp's end that the output may take to settle
    pub settle: f64,
    /// Largest time step of the transient with the rising and with the falling input
    pub rise_step: f64,
    pub fall_step: f64,
    /// The output rises when the input rises (positive unate)
    pub follows: bool,
    /// Run each transient to its stop time, so that the input charge of inner nodes that settle after the output
    /// is counted too
    pub whole: bool,
}

/// Share of the output swing within which an output counts as settled
pub const SETTLED: f64 = 0.02;

/// Share of the output swing within which the output must start at its rail
const STARTED: f64 = 0.1;

impl EdgeRequest {
    fn ramp(&self, input_rises: bool) -> f64 {
        if input_rises { self.rise_ramp } else { self.fall_ramp }
    }

    fn step(&self, input_rises: bool) -> f64 {
        if input_rises { self.rise_step } else { self.fall_step }
    }

    /// Stop time of one transient, reached only when the output never settles
    pub fn stop(&self, input_rises: bool) -> f64 {
        self.start + self.ramp(input_rises) + self.settle
    }

    /// Input pulse of one transient as the vector that `alter` takes
    pub fn pulse(&self, input_rises: bool) -> String {
        let ramp = self.ramp(input_rises);
        let (from, to) = if input_rises { (0.0, self.input_swing) } else { (self.input_swing, 0.0) };
        let stop = self.stop(input_rises);
        format!("[ {from} {to} {:e} {ramp:e} {ramp:e} {:e} {:e} ]", self.start, 2.0 * stop, 4.0 * stop)
    }

    fn output_rises(&self, input_rises: bool) -> bool {
        input_rises == self.follows
    }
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

/// Watches the output and halts the transient once the ramp is over and the output is within its band
struct Settler {
    output: String,
    ramp_end: f64,
    target: f64,
    band: f64,
    whole: bool,
}

impl Probe for Settler {
    fn names(&self) -> Vec<String> {
        vec!["time".to_string(), format!("v({})", self.output)]
    }

    fn point(&mut self, values: &[f64]) -> bool {
        !self.whole && values[0] >= self.ramp_end && (values[1] - self.target).abs() <= self.band
    }
}

/// Run both transients on the loaded deck and measure both output edges
pub fn measure(session: &Session, request: &EdgeRequest) -> Result<EdgeResult> {
    let rising = transient(session, request, true).context("with the rising input")?;
    let falling = transient(session, request, false).context("with the falling input")?;
    combine(rising, falling)
}

/// One input edge: set the pulse, run until the output settles, read the waveforms
fn transient(session: &Session, request: &EdgeRequest, input_rises: bool) -> Result<Edge> {
    session.command(&format!("alter @{}[pulse] = {}", request.source, request.pulse(input_rises)))?;
    let step = request.step(input_rises);
    let analysis = format!("tran {step:e} {:e} 0 {step:e}", request.stop(input_rises));
    let target = if request.output_rises(input_rises) { request.output_swing } else { 0.0 };
    let settler = Settler {
        output: request.output.clone(),
        ramp_end: request.start + request.ramp(input_rises),
        target,
        band: SETTLED * request.output_swing,
        whole: request.whole,
    };
    session.run_probed(&analysis, settler)?;
    let time = session.vector("time")?;
    let input = session.vector(&format!("v({})", request.input))?;
    let output = session.vector(&format!("v({})", request.output))?;
    let current = session.vector(&format!("i({})", request.source))?;
    session.command("destroy all")?;
    edge(request, input_rises, &time, &input, &output, &current)
}

/// Delay, slew and input charge of one input edge
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    pub delay: f64,
    pub slew: f64,
    pub charge: f64,
    pub output_rises: bool,
}

/// Delay and slew of the output edge that follows one input edge, from its own transient
pub fn edge(request: &EdgeRequest, input_rises: bool, time: &[f64], input: &[f64], output: &[f64], current: &[f64]) -> Result<Edge> {
    let lengths = [input.len(), output.len(), current.len()];
    if time.len() < 3 || lengths.iter().any(|&n| n != time.len()) {
        bail!("the transient vectors are empty or of unequal length");
    }
    let t = &request.thresholds;
    let start = request.start;
    let end = time[time.len() - 1];
    let output_rises = request.output_rises(input_rises);
    let name = if input_rises { "rising" } else { "falling" };

    // Check that the output starts at its rail and settles at the other
    let swing = request.output_swing;
    let (from, to) = if output_rises { (0.0, swing) } else { (swing, 0.0) };
    let before = value_at(time, output, start)?;
    let after = output[output.len() - 1];
    if (before - from).abs() > STARTED * swing {
        bail!("before the {name} input edge the output is at {before:.3} V, not within 10 % of {from} V");
    }
    if (after - to).abs() > SETTLED * swing {
        bail!("the output is at {after:.3} V at {end:e} s after the {name} input edge, not settled within 2 % of {to} V");
    }

    // Input and output crossings; the output can cross before the input does
    let input_level = request.input_swing * if input_rises { t.input_rise } else { t.input_fall };
    let input_at = crossing(time, input, input_level, input_rises, start)?;
    let (output_fraction, lower, upper) = if output_rises {
        (t.output_rise, t.slew_lower_rise, t.slew_upper_rise)
    } else {
        (t.output_fall, t.slew_lower_fall, t.slew_upper_fall)
    };
    let output_at = crossing(time, output, swing * output_fraction, output_rises, start)?;
    let (first, second) = if output_rises { (lower, upper) } else { (upper, lower) };
    let first_at = crossing(time, output, swing * first, output_rises, start)?;
    let second_at = crossing(time, output, swing * second, output_rises, first_at)?;

    // Charge drawn from the source while the input rises, and returned while it falls
    let drawn = charge(time, current, start, end);
    Ok(Edge {
        delay: output_at - input_at,
        slew: (second_at - first_at) / t.slew_derate,
        charge: if input_rises { drawn } else { -drawn },
        output_rises,
    })
}

/// Linear interpolation of a waveform at one time
fn value_at(time: &[f64], value: &[f64], at: f64) -> Result<f64> {
    let index = time.partition_point(|&t| t < at);
    if index == 0 || index >= time.len() {
        bail!("time {at:e} s lies outside the simulated {:e} to {:e} s", time[0], time[time.len() - 1]);
    }
    let (t0, t1) = (time[index - 1], time[index]);
    let (v0, v1) = (value[index - 1], value[index]);
    Ok(v0 + (v1 - v0) * (at - t0) / (t1 - t0))
}

/// Both edges by output edge
pub fn combine(rising: Edge, falling: Edge) -> Result<EdgeResult> {
    if rising.output_rises == falling.output_rises {
        bail!("both input edges move the output the same way");
    }
    let (rise, fall) = if rising.output_rises { (rising, falling) } else { (falling, rising) };
    Ok(EdgeResult {
        cell_rise: rise.delay,
        cell_fall: fall.delay,
        rise_transition: rise.slew,
        fall_transition: fall.slew,
        charge_rise: rising.charge,
        charge_fall: falling.charge,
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

    /// An edge request from node a to node x through source vin; times are ramp start, ramp, settle and step
    pub fn edge_request(follows: bool, swing: f64, times: [f64; 4]) -> EdgeRequest {
        EdgeRequest {
            input: "a".into(),
            output: "x".into(),
            source: "vin".into(),
            input_swing: swing,
            output_swing: swing,
            thresholds: thresholds(),
            start: times[0],
            rise_ramp: times[1],
            fall_ramp: times[1],
            settle: times[2],
            rise_step: times[3],
            fall_step: times[3],
            follows,
            whole: false,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn request(follows: bool) -> EdgeRequest {
        made_up::edge_request(follows, 1.0, [1.0, 1.0, 10.0, 0.01])
    }

    /// Piecewise-linear ramp from 0 to 1 starting at `at` and lasting `width`
    fn ramp(t: f64, at: f64, width: f64) -> f64 {
        ((t - at) / width).clamp(0.0, 1.0)
    }

    /// One transient: the input ramps over 1 s from 1 s, the output moves over `width` from `late` after that
    fn waves(input_rises: bool, output_rises: bool, late: f64, width: f64) -> [Vec<f64>; 4] {
        let time: Vec<f64> = (0..=1000).map(|i| i as f64 * 0.01).collect();
        let input = time.iter().map(|&t| ramp(t, 1.0, 1.0)).map(|v| if input_rises { v } else { 1.0 - v }).collect();
        let output =
            time.iter().map(|&t| ramp(t, 1.0 + late, width)).map(|v| if output_rises { v } else { 1.0 - v }).collect();
        let current = vec![0.0; time.len()];
        [time, input, output, current]
    }

    fn measured(request: &EdgeRequest, input_rises: bool, late: f64, width: f64) -> Result<Edge> {
        let output_rises = input_rises == request.follows;
        let [time, input, output, current] = waves(input_rises, output_rises, late, width);
        edge(request, input_rises, &time, &input, &output, &current)
    }

    #[test]
    fn rise_and_fall_are_told_apart_by_hand() {
        eprintln!("edge: delays and slews of a made-up positive-unate cell");
        let request = request(true);

        // Input crosses 0.5 at 1.5; the output over 2 s from 1.5 crosses at 2.5, and over 1 s from 2 at 2.5
        let rising = measured(&request, true, 0.5, 2.0).unwrap();
        let falling = measured(&request, false, 1.0, 1.0).unwrap();
        let result = combine(rising, falling).unwrap();
        assert!((result.cell_rise - 1.0).abs() < 1e-9, "{result:?}");
        assert!((result.cell_fall - 1.0).abs() < 1e-9, "{result:?}");

        // Rising output 20 to 80 % over a 2 s ramp is 1.2 s; falling over 1 s is 0.6 s
        assert!((result.rise_transition - 1.2).abs() < 1e-9, "{result:?}");
        assert!((result.fall_transition - 0.6).abs() < 1e-9, "{result:?}");

        // Either order of the two transients gives the same result
        assert_eq!(combine(falling, rising).unwrap(), result);
    }

    #[test]
    fn negative_unate_edges_are_named_by_the_output() {
        eprintln!("edge: a negative-unate cell names its edges by the output");
        let request = request(false);
        let rising = measured(&request, true, 0.5, 2.0).unwrap();
        let falling = measured(&request, false, 1.0, 1.0).unwrap();
        assert!(!rising.output_rises && falling.output_rises);

        // The slow 2 s output edge now falls, so it is the fall transition
        let result = combine(rising, falling).unwrap();
        assert!((result.fall_transition - 1.2).abs() < 1e-9, "{result:?}");
        assert!((result.rise_transition - 0.6).abs() < 1e-9, "{result:?}");
        assert!(combine(rising, rising).is_err());
    }

    #[test]
    fn a_negative_delay_is_kept() {
        eprintln!("edge: an output that crosses before the input gives a negative delay");
        let edge = measured(&request(true), true, 0.1, 0.2).unwrap();
        assert!((edge.delay - (1.2 - 1.5)).abs() < 1e-9, "{edge:?}");
    }

    #[test]
    fn an_output_that_does_not_settle_fails() {
        eprintln!("edge: an output 2 % short of its rail, a wrong start and short vectors fail");
        let request = request(true);
        let [time, input, mut output, current] = waves(true, true, 0.5, 2.0);
        let last = output.len() - 1;
        output[last] = 0.981;
        assert!(edge(&request, true, &time, &input, &output, &current).is_ok());
        output[last] = 0.979;
        let error = edge(&request, true, &time, &input, &output, &current).unwrap_err().to_string();
        assert!(error.contains("not settled within 2 %"), "{error}");

        // A positive-unate output judged as negative unate starts at the wrong rail
        let error = measured(&made_up::edge_request(false, 1.0, [1.0, 1.0, 10.0, 0.01]), true, 0.5, 2.0);
        assert!(error.is_ok_and(|e| !e.output_rises));
        let [time, input, output, current] = waves(true, true, 0.5, 2.0);
        let error = edge(&made_up::edge_request(false, 1.0, [1.0, 1.0, 10.0, 0.01]), true, &time, &input, &output, &current)
            .unwrap_err()
            .to_string();
        assert!(error.contains("not within 10 %"), "{error}");
        assert!(edge(&request, true, &time[..2], &input[..2], &output[..2], &current[..2]).is_err());
    }

    #[test]
    fn input_charge_follows_the_source_current() {
        eprintln!("edge: input charge from a made-up source current, drawn on the rise and returned on the fall");
        let request = request(true);

        // 2 uA out of the source during the 1 s rising ramp, and back in during the falling one
        for (input_rises, sign) in [(true, -1.0), (false, 1.0)] {
            let [time, input, output, _] = waves(input_rises, input_rises, 0.5, 2.0);
            let current: Vec<f64> = time.iter().map(|&t| if (1.0..=2.0).contains(&t) { sign * 2e-6 } else { 0.0 }).collect();
            let edge = edge(&request, input_rises, &time, &input, &output, &current).unwrap();
            assert!((edge.charge - 2e-6).abs() < 5e-8, "{edge:?}");
        }
    }

    #[test]
    fn settler_halts_after_the_ramp_within_the_band_unless_whole() {
        eprintln!("edge: the settled output halts a transient, but not one that must run to its stop");
        let mut settler = Settler { output: "x".into(), ramp_end: 2.0, target: 1.0, band: 0.02, whole: false };
        assert!(!settler.point(&[1.9, 1.0]));
        assert!(!settler.point(&[2.1, 0.979]));
        assert!(settler.point(&[2.1, 0.981]));
        settler.whole = true;
        assert!(!settler.point(&[2.1, 1.0]));
    }

    #[test]
    fn pulse_and_stop_follow_the_edge() {
        eprintln!("edge: the pulse of each transient starts at the rail the input leaves");
        let mut request = request(true);
        request.fall_ramp = 2.0;
        assert_eq!(request.pulse(true), "[ 0 1 1e0 1e0 1e0 2.4e1 4.8e1 ]");
        assert_eq!(request.pulse(false), "[ 1 0 1e0 2e0 2e0 2.6e1 5.2e1 ]");
        assert_eq!(request.stop(false), 13.0);
    }
}
