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

/// Time after `after` at which a waveform last enters a band around a target and stays in it to the end, the band's
/// edge interpolated; None when the waveform ends outside the band
pub fn settled(time: &[f64], value: &[f64], target: f64, band: f64, after: f64) -> Option<f64> {
    let n = time.len().min(value.len());
    let inside = |v: f64| (v - target).abs() <= band;
    if n == 0 || !inside(value[n - 1]) {
        return None;
    }
    let entry = match (0..n).rev().find(|&i| !inside(value[i])) {
        None => time[0],
        Some(i) => {
            let (a, b) = (value[i], value[i + 1]);
            let edge = if a > target { target + band } else { target - band };
            time[i] + (edge - a) * (time[i + 1] - time[i]) / (b - a)
        }
    };
    Some(entry.max(after))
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

    #[test]
    fn settling_is_timed_at_the_last_entry() {
        eprintln!("waveform: a wave that enters the band, leaves it and enters again is timed at its last entry");
        let time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        let value = [0.0, 1.0, 0.6, 1.0, 1.0, 1.0];
        assert_eq!(settled(&time, &value, 1.0, 0.1, 0.0), Some(2.75));
        assert_eq!(settled(&time, &value, 1.0, 0.1, 3.5), Some(3.5));

        eprintln!("waveform: a wave that never enters, or leaves before the end, has no settling");
        assert_eq!(settled(&time, &[0.0, 0.2, 0.3, 0.4, 0.5, 0.6], 1.0, 0.1, 0.0), None);
        assert_eq!(settled(&time, &[0.0, 1.0, 1.0, 1.0, 1.0, 0.5], 1.0, 0.1, 0.0), None);

        eprintln!("waveform: a falling wave inside the band from the start settles at once");
        assert_eq!(settled(&time, &[0.05; 6], 0.0, 0.1, 0.0), Some(0.0));
        let falling = settled(&time, &[1.8, 1.0, 0.2, 0.15, 0.0, 0.0], 0.0, 0.18, 0.0).unwrap();
        assert!((falling - 2.4).abs() < 1e-12, "{falling}");
    }

}
