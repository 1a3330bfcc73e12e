// Waveform crossings

use anyhow::{Result, bail};

/// First crossing of a level after a time, linearly interpolated
pub fn crossing(time: &[f64], value: &[f64], level: f64, rising: bool, after: f64) -> Result<f64> {
    for i in 1..time.len().min(value.len()) {
        if time[i] <= after {
            continue;
        }
        let (a, b) = (value[i - 1], value[i]);
        let crosses = if rising { a < level && b >= level } else { a > level && b <= level };
        if crosses {
            let at = time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a);
            if at > after {
                return Ok(at);
            }
        }
    }
    bail!("no {} crossing of {level} V after {after:e} s", if rising { "rising" } else { "falling" })
}

/// Charge delivered by a source between two times, by the trapezoid rule
pub fn charge(time: &[f64], current: &[f64], from: f64, to: f64) -> f64 {
    let mut total = 0.0;
    for i in 1..time.len() {
        let (t0, t1) = (time[i - 1].max(from), time[i].min(to));
        if t1 > t0 {
            // ngspice counts a source's current as flowing into its positive terminal
            total -= 0.5 * (current[i - 1] + current[i]) * (t1 - t0);
        }
    }
    total
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn crossing_is_interpolated_in_both_senses() {
        let time = [0.0, 1.0, 2.0, 3.0];
        let value = [0.0, 1.0, 0.0, 1.0];
        assert_eq!(crossing(&time, &value, 0.25, true, 0.0).unwrap(), 0.25);
        assert_eq!(crossing(&time, &value, 0.25, false, 0.0).unwrap(), 1.75);
        assert_eq!(crossing(&time, &value, 0.25, true, 1.0).unwrap(), 2.25);
        assert_eq!(crossing(&time, &value, 0.25, true, 0.25).unwrap(), 2.25);
        assert_eq!(crossing(&time, &value, 0.25, true, 0.2).unwrap(), 0.25);
        assert!(crossing(&time, &value, 2.0, true, 0.0).is_err());
    }

}
