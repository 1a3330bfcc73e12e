// Latch bench measurement

use crate::charz::constraint::Sequence;
use anyhow::{Result, bail, ensure};
use serde::{Deserialize, Serialize};

/// Largest push-out, and largest hold excursion in percent of the swing, that still passes
pub const LIMIT_PCT: f64 = 10.0;

/// Half-width of the settling band around the new rail, in percent of the swing
pub const BAND_PCT: f64 = 10.0;

/// Thresholds as fractions of the swing, swings in V
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub input_swing: f64,
    pub output_swing: f64,
}

/// One bench run on a shared time base, in s and V
#[derive(Debug, Clone, Copy)]
pub struct Waves<'a> {
    pub time: &'a [f64],
    pub data: &'a [f64],
    pub enable: &'a [f64],
    pub output: &'a [f64],
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Measured {
    /// Input threshold to output threshold, in s
    pub delay: Option<f64>,
    /// Input threshold to the last entry into the settling band, in s
    pub settling: Option<f64>,
    /// Largest distance of the output from the rail it held at the start, in V
    pub excursion: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Judged {
    pub passes: bool,
    pub delay_pushout_pct: Option<f64>,
    pub settling_pushout_pct: Option<f64>,
    pub excursion_pct: Option<f64>,
}

impl Levels {
    fn check(&self) -> Result<()> {
        let fractions = [
            ("input rise", self.input_rise),
            ("input fall", self.input_fall),
            ("output rise", self.output_rise),
            ("output fall", self.output_fall),
        ];
        for (name, fraction) in fractions {
            ensure!(fraction > 0.0 && fraction < 1.0, "{name} threshold {fraction} is not a fraction of the swing");
        }
        for (name, swing) in [("input", self.input_swing), ("output", self.output_swing)] {
            ensure!(swing.is_finite() && swing > 0.0, "{name} swing {swing} V is not positive");
        }
        Ok(())
    }
}

/// Delay, settling and excursion of one run
pub fn measure(sequence: Sequence, levels: &Levels, waves: &Waves) -> Result<Measured> {
    levels.check()?;
    check_time(waves.time)?;
    for (name, wave) in [("data", waves.data), ("enable", waves.enable), ("output", waves.output)] {
        check_wave(name, waves.time, wave)?;
    }

    // Pick the moving input and the output's new level
    let (name, input, input_rises, output_rises) = match sequence {
        Sequence::Setup { data_rises } | Sequence::Hold { data_rises } => ("data", waves.data, data_rises, data_rises),
        Sequence::Pulse { output_rises } => ("enable", waves.enable, true, output_rises),
    };
    let fraction = if input_rises { levels.input_rise } else { levels.input_fall };
    let level = fraction * levels.input_swing;
    let Some(start) = crossing(waves.time, input, level, input_rises, f64::NEG_INFINITY) else {
        bail!("{name} never {} through {level} V", if input_rises { "rises" } else { "falls" });
    };

    // Measure the excursion from the old rail
    let swing = levels.output_swing;
    let (old_rail, new_rail) = if output_rises { (0.0, swing) } else { (swing, 0.0) };
    let excursion = waves.output.iter().map(|v| (v - old_rail).abs()).fold(0.0, f64::max);
    if let Sequence::Hold { .. } = sequence {
        return Ok(Measured { delay: None, settling: None, excursion });
    }

    // Time the output's first move toward the new level from the input crossing. Q starts at the old rail and can
    // cross before a slow input does, so the crossing is looked for over the whole run.
    let fraction = if output_rises { levels.output_rise } else { levels.output_fall };
    let delay = crossing(waves.time, waves.output, fraction * swing, output_rises, f64::NEG_INFINITY).map(|at| at - start);
    let band = BAND_PCT / 100.0 * swing;
    let settling = last_entry(waves.time, waves.output, new_rail, band)?.map(|at| at - start);
    Ok(Measured { delay, settling, excursion })
}

/// Pass or fail of one run against the reference run of the same sequence
pub fn judge(sequence: Sequence, levels: &Levels, seen: &Measured, reference: &Measured) -> Result<Judged> {
    levels.check()?;

    // Judge hold by excursion
    if let Sequence::Hold { .. } = sequence {
        ensure!(seen.excursion.is_finite() && seen.excursion >= 0.0, "excursion {} V is not a distance", seen.excursion);
        let figure = 100.0 * seen.excursion / levels.output_swing;
        return Ok(Judged {
            passes: figure <= LIMIT_PCT,
            delay_pushout_pct: None,
            settling_pushout_pct: None,
            excursion_pct: Some(figure),
        });
    }

    // Judge setup and pulse width by push-out
    let reference_delay = positive("reference delay", reference.delay)?;
    let reference_settling = positive("reference settling", reference.settling)?;
    for (name, value) in [("delay", seen.delay), ("settling", seen.settling)] {
        if let Some(value) = value {
            ensure!(value.is_finite(), "{name} {value} s is not finite");
        }
    }
    let delay = seen.delay.map(|delay| pushout(delay, reference_delay));
    let settling = seen.settling.map(|settling| pushout(settling, reference_settling));
    let passes = delay.zip(settling).is_some_and(|(delay, settling)| delay <= LIMIT_PCT && settling <= LIMIT_PCT);
    Ok(Judged { passes, delay_pushout_pct: delay, settling_pushout_pct: settling, excursion_pct: None })
}

/// Time at which a waveform last enters a band and stays in it to the end
pub fn last_entry(time: &[f64], wave: &[f64], target: f64, band: f64) -> Result<Option<f64>> {
    check_time(time)?;
    check_wave("waveform", time, wave)?;
    ensure!(target.is_finite(), "band target {target} V is not finite");
    ensure!(band.is_finite() && band > 0.0, "band {band} V is not positive");

    let (lower, upper) = (target - band, target + band);
    let inside = |value: f64| lower <= value && value <= upper;
    let last = wave.len() - 1;
    if !inside(wave[last]) {
        return Ok(None);
    }

    // Walk back to the last sample outside the band
    let Some(i) = (1..=last).rev().find(|&i| !inside(wave[i - 1])) else {
        return Ok(Some(time[0]));
    };
    let edge = if wave[i - 1] > upper { upper } else { lower };
    Ok(Some(interpolate(time[i - 1], time[i], wave[i - 1], wave[i], edge)))
}

/// First crossing of a level in one direction, at or after a time
fn crossing(time: &[f64], wave: &[f64], level: f64, rising: bool, after: f64) -> Option<f64> {
    for i in 1..time.len() {
        if time[i] < after {
            continue;
        }
        let (a, b) = (wave[i - 1], wave[i]);
        let crosses = if rising { a < level && b >= level } else { a > level && b <= level };
        if crosses {
            let at = interpolate(time[i - 1], time[i], a, b, level);
            if at >= after {
                return Some(at);
            }
        }
    }
    None
}

fn interpolate(t0: f64, t1: f64, a: f64, b: f64, level: f64) -> f64 {
    t0 + (t1 - t0) * ((level - a) / (b - a))
}

/// Push-out in percent. Subtract before dividing to keep a run exactly 10 % late from rounding past the limit.
fn pushout(seen: f64, reference: f64) -> f64 {
    100.0 * (seen - reference) / reference
}

fn positive(name: &str, value: Option<f64>) -> Result<f64> {
    match value {
        Some(value) if value.is_finite() && value > 0.0 => Ok(value),
        Some(value) => bail!("{name} {value} s is not positive"),
        None => bail!("{name} is missing"),
    }
}

fn check_time(time: &[f64]) -> Result<()> {
    ensure!(time.len() >= 3, "{} time points are too few", time.len());
    ensure!(time.iter().all(|t| t.is_finite()), "time is not finite");
    ensure!(time.windows(2).all(|pair| pair[1] > pair[0]), "time does not increase");
    Ok(())
}

fn check_wave(name: &str, time: &[f64], wave: &[f64]) -> Result<()> {
    ensure!(wave.len() == time.len(), "{name} has {} points against {} time points", wave.len(), time.len());
    ensure!(wave.iter().all(|v| v.is_finite()), "{name} is not finite");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    // Place breakpoints on a binary step (2^-34 s, about 58 ps) so that the grid times and their differences are exact.
    const STEP: f64 = 1.0 / (1u64 << 34) as f64;
    const END: f64 = 300.0;
    const VDD: f64 = 1.8;
    const EDGE: f64 = VDD - 0.1 * VDD;

    fn levels(swing: f64) -> Levels {
        Levels { input_rise: 0.5, input_fall: 0.5, output_rise: 0.5, output_fall: 0.5, input_swing: swing, output_swing: swing }
    }

    fn skewed() -> Levels {
        Levels { input_rise: 0.4, input_fall: 0.6, output_rise: 0.3, output_fall: 0.7, input_swing: VDD, output_swing: VDD }
    }

    /// Piecewise-linear waves, in steps and V, sampled on the union of their breakpoints
    struct Run {
        time: Vec<f64>,
        data: Vec<f64>,
        enable: Vec<f64>,
        output: Vec<f64>,
    }

    impl Run {
        fn new(data: &[(f64, f64)], enable: &[(f64, f64)], output: &[(f64, f64)]) -> Run {
            let mut steps: Vec<f64> = data.iter().chain(enable).chain(output).map(|point| point.0).collect();
            steps.push(END);
            steps.sort_by(f64::total_cmp);
            steps.dedup();
            Run {
                time: steps.iter().map(|step| step * STEP).collect(),
                data: sample(data, &steps),
                enable: sample(enable, &steps),
                output: sample(output, &steps),
            }
        }

        fn waves(&self) -> Waves<'_> {
            Waves { time: &self.time, data: &self.data, enable: &self.enable, output: &self.output }
        }
    }

    fn sample(points: &[(f64, f64)], steps: &[f64]) -> Vec<f64> {
        let value = |step: f64| {
            for pair in points.windows(2) {
                let ((s0, v0), (s1, v1)) = (pair[0], pair[1]);
                if step == s1 {
                    return v1;
                }
                if step > s0 && step < s1 {
                    return v0 + (v1 - v0) * ((step - s0) / (s1 - s0));
                }
            }
            if step <= points[0].0 { points[0].1 } else { points[points.len() - 1].1 }
        };
        steps.iter().map(|&step| value(step)).collect()
    }

    /// Rising data crossing at step 11, enable closing at step 101
    fn setup_rising(output: &[(f64, f64)]) -> Run {
        let data = [(0.0, 0.0), (10.0, 0.0), (12.0, VDD), (200.0, VDD), (202.0, 0.0)];
        let enable = [(0.0, VDD), (100.0, VDD), (102.0, 0.0)];
        Run::new(&data, &enable, output)
    }

    fn measured(sequence: Sequence, levels: &Levels, run: &Run) -> Measured {
        measure(sequence, levels, &run.waves()).unwrap()
    }

    fn close(a: Option<f64>, b: f64) -> bool {
        a.is_some_and(|a| (a - b).abs() <= 1e-9 * b.abs())
    }

    #[test]
    fn last_entry_is_the_final_one() {
        eprintln!("latch measure: last entry into a band, never inside, inside from the start, garbled input");
        let time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];

        // Enter from below, overshoot, enter again from above through 1.125 V
        let wave = [0.0, 0.9375, 1.25, 1.0, 1.0625, 0.9375];
        assert_eq!(last_entry(&time, &wave, 1.0, 0.125).unwrap(), Some(2.5));

        // Leave at the last sample
        let wave = [0.0, 0.9375, 1.25, 1.0, 1.0625, 0.5];
        assert_eq!(last_entry(&time, &wave, 1.0, 0.125).unwrap(), None);

        // Never enter
        let wave = [0.0, 0.5, 0.7, 0.8, 0.85, 0.87];
        assert_eq!(last_entry(&time, &wave, 1.0, 0.125).unwrap(), None);

        // Inside from the start
        let late = [0.5, 1.0, 2.0, 3.0, 4.0, 5.0];
        let wave = [1.0, 1.05, 0.95, 1.0, 1.125, 0.875];
        assert_eq!(last_entry(&late, &wave, 1.0, 0.125).unwrap(), Some(0.5));

        // Reject garbled input
        assert!(last_entry(&time, &wave[..5], 1.0, 0.125).is_err());
        assert!(last_entry(&time[..2], &wave[..2], 1.0, 0.125).is_err());
        assert!(last_entry(&[0.0, 1.0, 1.0, 2.0, 3.0, 4.0], &wave, 1.0, 0.125).is_err());
        assert!(last_entry(&[0.0, 2.0, 1.0, 3.0, 4.0, 5.0], &wave, 1.0, 0.125).is_err());
        assert!(last_entry(&time, &[1.0, f64::NAN, 1.0, 1.0, 1.0, 1.0], 1.0, 0.125).is_err());
        assert!(last_entry(&time, &wave, 1.0, 0.0).is_err());
    }

    #[test]
    fn setup_push_out_is_judged_on_delay_and_settling() {
        eprintln!("latch measure: rising setup, exactly 10 % late passes, 10.01 % fails, slow settling fails");
        let sequence = Sequence::Setup { data_rises: true };
        let levels = levels(VDD);

        // Reference crosses 50 % at step 31 and enters the band at step 41
        let reference = measured(sequence, &levels, &setup_rising(&[(0.0, 0.0), (20.0, 0.0), (31.0, 0.9), (41.0, EDGE), (60.0, VDD)]));
        assert_eq!(reference.delay, Some(20.0 * STEP));
        assert_eq!(reference.settling, Some(30.0 * STEP));
        assert_eq!(reference.excursion, VDD);
        let judged = judge(sequence, &levels, &reference, &reference).unwrap();
        assert!(judged.passes);
        assert_eq!(judged.delay_pushout_pct, Some(0.0));
        assert_eq!(judged.excursion_pct, None);

        // Check delay and settling exactly 10 % late
        let late = measured(sequence, &levels, &setup_rising(&[(0.0, 0.0), (20.0, 0.0), (33.0, 0.9), (44.0, EDGE), (60.0, VDD)]));
        let judged = judge(sequence, &levels, &late, &reference).unwrap();
        assert_eq!(judged.delay_pushout_pct, Some(10.0));
        assert_eq!(judged.settling_pushout_pct, Some(10.0));
        assert!(judged.passes);

        // Check settling 10.01 % late
        let later = measured(sequence, &levels, &setup_rising(&[(0.0, 0.0), (20.0, 0.0), (33.0, 0.9), (44.003, EDGE), (60.0, VDD)]));
        let judged = judge(sequence, &levels, &later, &reference).unwrap();
        assert!(close(judged.settling_pushout_pct, 10.01), "{judged:?}");
        assert!(!judged.passes);

        // Cross 50 % through the open path, then resolve slowly
        let output = [(0.0, 0.0), (20.0, 0.0), (31.0, 0.9), (33.0, 1.08), (50.0, 1.1), (59.3, EDGE), (80.0, VDD)];
        let slow = measured(sequence, &levels, &setup_rising(&output));
        let judged = judge(sequence, &levels, &slow, &reference).unwrap();
        assert_eq!(judged.delay_pushout_pct, Some(0.0));
        assert!(close(judged.settling_pushout_pct, 61.0), "{judged:?}");
        assert!(!judged.passes);
    }

    #[test]
    fn falling_setup_uses_the_falling_thresholds() {
        eprintln!("latch measure: falling setup with skewed thresholds, and the swapped data edge");
        let levels = skewed();
        let data = [(0.0, VDD), (10.0, VDD), (12.0, 0.0), (200.0, 0.0), (202.0, VDD)];
        let enable = [(0.0, VDD), (100.0, VDD), (102.0, 0.0)];
        let run = Run::new(&data, &enable, &[(0.0, VDD), (20.0, VDD), (40.0, 0.0)]);

        // Data through 1.08 V at step 10.8, output through 1.26 V at 26 and into 0.18 V at 38
        let falling = measured(Sequence::Setup { data_rises: false }, &levels, &run);
        assert!(close(falling.delay, 15.2 * STEP), "{falling:?}");
        assert!(close(falling.settling, 27.2 * STEP), "{falling:?}");

        // Time from the data returning, after which the output never rises
        let swapped = measured(Sequence::Setup { data_rises: true }, &levels, &run);
        assert_ne!(swapped, falling);
        assert_eq!(swapped.delay, None);
        assert_eq!(swapped.settling, None);
        let judged = judge(Sequence::Setup { data_rises: true }, &levels, &swapped, &falling).unwrap();
        assert!(!judged.passes);
        assert_eq!(judged.delay_pushout_pct, None);
        assert_eq!(judged.settling_pushout_pct, None);
    }

    #[test]
    fn pulse_is_timed_from_the_enable_rising() {
        eprintln!("latch measure: falling and rising output pulse with skewed thresholds, and the swapped output edge");
        let levels = skewed();
        let enable = [(0.0, VDD), (10.0, VDD), (12.0, 0.0), (50.0, 0.0), (54.0, VDD), (80.0, VDD), (82.0, 0.0)];
        for output_rises in [false, true] {
            let old = if output_rises { 0.0 } else { VDD };
            let new = VDD - old;
            let data = [(0.0, old), (30.0, old), (32.0, new), (100.0, new), (102.0, old)];
            let run = Run::new(&data, &enable, &[(0.0, old), (56.0, old), (66.0, new)]);

            // Enable through 0.72 V at step 51.6, output through its threshold at 59 and into the band at 65
            let sequence = Sequence::Pulse { output_rises };
            let pulse = measured(sequence, &levels, &run);
            assert!(close(pulse.delay, 7.4 * STEP), "{pulse:?}");
            assert!(close(pulse.settling, 13.4 * STEP), "{pulse:?}");
            assert!(judge(sequence, &levels, &pulse, &pulse).unwrap().passes);

            let swapped = measured(Sequence::Pulse { output_rises: !output_rises }, &levels, &run);
            assert_ne!(swapped, pulse);
            assert_eq!(swapped.delay, None);
        }
    }

    #[test]
    fn hold_excursion_limit_is_inclusive() {
        eprintln!("latch measure: hold excursion of exactly 10 % passes and just past fails, both data edges");

        // Use a 1.25 V swing so that 10 % of it (0.125 V) is exact in binary
        let swing = 1.25;
        let levels = levels(swing);
        let enable = [(0.0, swing), (10.0, swing), (12.0, 0.0)];
        for data_rises in [true, false] {
            let sequence = Sequence::Hold { data_rises };
            let stored = if data_rises { 0.0 } else { swing };
            let toward = if data_rises { 1.0 } else { -1.0 };
            let data = [(0.0, stored), (14.0, stored), (16.0, swing - stored)];
            for (bump, passes) in [(0.125, true), (0.12501, false)] {
                let output = [(0.0, stored), (20.0, stored), (25.0, stored + toward * bump), (30.0, stored)];
                let hold = measured(sequence, &levels, &Run::new(&data, &enable, &output));
                assert_eq!(hold.delay, None);
                let judged = judge(sequence, &levels, &hold, &hold).unwrap();
                assert_eq!(judged.passes, passes, "{data_rises} {bump} {judged:?}");
                if passes {
                    assert_eq!(judged.excursion_pct, Some(10.0));
                }
                assert_eq!(judged.delay_pushout_pct, None);
            }
        }
    }

    #[test]
    fn garbled_runs_are_errors() {
        eprintln!("latch measure: missing reference delay, data that never moves, unequal lengths");
        let sequence = Sequence::Setup { data_rises: true };
        let levels = levels(VDD);
        let run = setup_rising(&[(0.0, 0.0), (20.0, 0.0), (31.0, 0.9), (41.0, EDGE), (60.0, VDD)]);
        let seen = measured(sequence, &levels, &run);

        // Reject a reference without a delay, or with no settling time
        let missing = Measured { delay: None, ..seen };
        assert!(judge(sequence, &levels, &seen, &missing).is_err());
        let instant = Measured { settling: Some(0.0), ..seen };
        assert!(judge(sequence, &levels, &seen, &instant).is_err());

        // Reject data that never crosses its threshold
        let flat = vec![0.0; run.time.len()];
        let waves = Waves { data: &flat, ..run.waves() };
        assert!(measure(sequence, &levels, &waves).is_err());
        assert!(measure(Sequence::Hold { data_rises: true }, &levels, &waves).is_err());

        // Reject an output one point short
        let waves = Waves { output: &run.output[1..], ..run.waves() };
        assert!(measure(sequence, &levels, &waves).is_err());
    }
}
