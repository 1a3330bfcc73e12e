// Pin capacitance against a second simulation

use anyhow::{Result, anyhow, bail};

/// Largest relative difference between a written pin capacitance and its second simulation
pub const CAPACITANCE_BOUND: f64 = 0.02;

/// A written pin capacitance beside its second simulation, both in the same unit
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Comparison {
    pub written: f64,
    pub second: f64,
    /// (written - second) / second
    pub difference: f64,
}

impl Comparison {
    pub fn passes(&self) -> bool {
        self.difference.abs() <= CAPACITANCE_BOUND
    }
}

/// Compare one written value with its second simulation; a missing, zero, negative or non-finite value is refused
pub fn compare(written: Option<f64>, second: Option<f64>) -> Result<Comparison> {
    let written = written.ok_or_else(|| anyhow!("the written capacitance is missing"))?;
    let second = second.ok_or_else(|| anyhow!("the second simulation gave no capacitance"))?;
    for (what, value) in [("written", written), ("second simulation's", second)] {
        if !(value.is_finite() && value > 0.0) {
            bail!("the {what} capacitance {value:e} is not a positive number");
        }
    }
    Ok(Comparison { written, second, difference: (written - second) / second })
}

/// The value of one `.meas` result in ngspice's printed output, such as `charge_rise = -2.79e-15 from= ... to= ...`
pub fn measured(output: &str, name: &str) -> Result<f64> {
    let lines: Vec<&str> = output
        .lines()
        .filter(|line| line.split_once('=').is_some_and(|(key, _)| key.trim().eq_ignore_ascii_case(name)))
        .collect();
    let line = match lines[..] {
        [line] => line,
        [] => bail!("ngspice printed no measurement {name}"),
        _ => bail!("ngspice printed the measurement {name} {} times", lines.len()),
    };
    let (_, rest) = line.split_once('=').unwrap_or_default();
    let text = rest.split_whitespace().next().unwrap_or("");
    let value: f64 = text.parse().map_err(|_| anyhow!("the measurement line `{}` holds no number", line.trim()))?;
    if !value.is_finite() {
        bail!("the measurement line `{}` holds {value}", line.trim());
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_is_two_percent_either_way() {
        eprintln!("capacitance check: written values just inside and just past 2 % above and below");
        for (written, passes) in [(1.0199, true), (1.0201, false), (0.9801, true), (0.9799, false)] {
            let comparison = compare(Some(written * 2.5e-15), Some(2.5e-15)).unwrap();
            eprintln!("  written {written} times the second run: difference {:+.4} %", comparison.difference * 100.0);
            assert_eq!(comparison.passes(), passes, "{comparison:?}");
        }
    }

    #[test]
    fn difference_is_signed_from_the_second_run() {
        eprintln!("capacitance check: the sign follows the written value, in both orders");
        let above = compare(Some(1.01), Some(1.0)).unwrap();
        let below = compare(Some(1.0), Some(1.01)).unwrap();
        assert!((above.difference - 0.01).abs() < 1e-12, "{above:?}");
        assert!((below.difference + 0.01 / 1.01).abs() < 1e-12, "{below:?}");
    }

    #[test]
    fn missing_zero_or_negative_values_are_refused() {
        eprintln!("capacitance check: missing, zero, negative and non-finite values fail");
        let refused = [
            (None, Some(1.0)),
            (Some(1.0), None),
            (Some(0.0), Some(1.0)),
            (Some(1.0), Some(0.0)),
            (Some(-1.0), Some(-1.0)),
            (Some(f64::NAN), Some(1.0)),
            (Some(1.0), Some(f64::INFINITY)),
        ];
        for (written, second) in refused {
            assert!(compare(written, second).is_err(), "{written:?} against {second:?} was accepted");
        }
    }

    #[test]
    fn measurement_lines_are_read() {
        eprintln!("capacitance check: a .meas line as ngspice prints it");
        let output = "No. of Data Rows : 1014\n  Measurements for Transient Analysis\n\
                      charge_rise         =  -2.79224e-15 from=  1.00000e-10 to=  1.00000e-09\n\
                      charge_fall         =   2.79001e-15 from=  1.00000e-09 to=  3.00000e-09\n";
        assert_eq!(measured(output, "charge_rise").unwrap(), -2.79224e-15);
        assert_eq!(measured(output, "charge_fall").unwrap(), 2.79001e-15);
    }

    #[test]
    fn garbled_or_missing_measurements_are_refused() {
        eprintln!("capacitance check: garbled, failed, repeated and missing .meas lines fail");
        let cases = [
            ("charge_rise = -2.79x24e-15 from= 1.0e-10 to= 1.0e-09\n", "no number"),
            ("charge_rise = failed\n", "no number"),
            ("charge_rise =\n", "no number"),
            ("charge_rise = nan from= 1.0e-10 to= 1.0e-09\n", "holds NaN"),
            ("charge_rise = 1e-15\ncharge_rise = 2e-15\n", "2 times"),
            ("charge_fall = 1e-15\n", "no measurement"),
        ];
        for (output, named) in cases {
            let error = measured(output, "charge_rise").unwrap_err().to_string();
            eprintln!("  {}: {error}", output.trim().replace('\n', " | "));
            assert!(error.contains(named), "{error}");
        }
    }
}
