// Calibration file

use std::fs;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::fit::{Nested, fit_nested};

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Geometry {
    pub stages: usize,
    pub k: usize,
    pub m: usize,
    pub vdd: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Calibration {
    pub generator: String,
    pub run: String,
    pub geometry: Geometry,
    pub tp: Vec<f64>,
    pub tn: Vec<f64>,
    pub t0: Nested,
    pub t12: Nested,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Domain {
    pub tp_min: f64,
    pub tp_max: f64,
    pub tn_min: f64,
    pub tn_max: f64,
}

impl Domain {
    pub fn contains(&self, tp: f64, tn: f64) -> bool {
        (self.tp_min..=self.tp_max).contains(&tp) && (self.tn_min..=self.tn_max).contains(&tn)
    }
}

impl Calibration {
    /// Fits T0 and T12 (ns) sampled at values[i][j] = (tp[i], tn[j]).
    pub fn from_grid(
        geometry: Geometry,
        tp: Vec<f64>,
        tn: Vec<f64>,
        t0_ns: &[Vec<f64>],
        t12_ns: &[Vec<f64>],
        generator: &str,
        run: &str,
    ) -> Result<Self> {
        let t0 = fit_nested(&tp, &tn, t0_ns).context("fitting T0")?;
        let t12 = fit_nested(&tp, &tn, t12_ns).context("fitting T12")?;
        let calibration = Calibration {
            generator: generator.to_string(),
            run: run.to_string(),
            geometry,
            tp,
            tn,
            t0,
            t12,
        };
        calibration.check()?;
        Ok(calibration)
    }

    pub fn write(&self, path: impl AsRef<Path>) -> Result<()> {
        let path = path.as_ref();
        self.check()
            .with_context(|| format!("refusing to write calibration file {}", path.display()))?;
        let body = toml::to_string(self).with_context(|| format!("serializing calibration file {}", path.display()))?;
        let mut text = String::new();
        text.push_str("# Generated file. Run the generator below again to change it.\n");
        for line in self.generator.lines() {
            text.push_str(&format!("# Generator: {line}\n"));
        }
        for line in self.run.lines() {
            text.push_str(&format!("# Run: {line}\n"));
        }
        text.push('\n');
        text.push_str(&body);
        fs::write(path, text).with_context(|| format!("writing calibration file {}", path.display()))
    }

    pub fn read(path: impl AsRef<Path>) -> Result<Self> {
        let path = path.as_ref();
        let text = fs::read_to_string(path).with_context(|| format!("reading calibration file {}", path.display()))?;
        let calibration: Calibration = match toml::from_str(&text) {
            Ok(calibration) => calibration,
            Err(error) => bail!(
                "calibration file {} is not valid: {}",
                path.display(),
                error.to_string().trim_end()
            ),
        };
        calibration
            .check()
            .with_context(|| format!("calibration file {} is not valid", path.display()))?;
        Ok(calibration)
    }

    pub fn domain(&self) -> Domain {
        let low = |values: &[f64]| values.iter().copied().fold(f64::INFINITY, f64::min);
        let high = |values: &[f64]| values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        Domain {
            tp_min: low(&self.tp),
            tp_max: high(&self.tp),
            tn_min: low(&self.tn),
            tn_max: high(&self.tn),
        }
    }

    fn check(&self) -> Result<()> {
        // check the geometry
        let geometry = &self.geometry;
        if geometry.stages == 0 {
            bail!("geometry.stages is 0");
        }
        if !geometry.vdd.is_finite() || geometry.vdd <= 0.0 {
            bail!("geometry.vdd is {}", geometry.vdd);
        }

        // check the grid axes
        for (name, axis) in [("tp", &self.tp), ("tn", &self.tn)] {
            if axis.len() < 3 {
                bail!("grid axis {name} has {} points, at least 3 are needed", axis.len());
            }
            if let Some(value) = axis.iter().find(|v| !v.is_finite()) {
                bail!("grid axis {name} holds the non-finite value {value}");
            }
            if let Some(pair) = axis.windows(2).find(|pair| pair[1] <= pair[0]) {
                bail!(
                    "grid axis {name} is not strictly increasing ({} then {})",
                    pair[0],
                    pair[1]
                );
            }
        }

        // check the coefficients
        for (name, surface) in [("t0", &self.t0), ("t12", &self.t12)] {
            if let Some(value) = surface.b.iter().flatten().find(|v| !v.is_finite()) {
                bail!("{name}.b holds the non-finite value {value}");
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("zigringvth-calibration-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        folder.join(name)
    }

    fn sample() -> Calibration {
        let tp: Vec<f64> = (-4..=4).map(|k| k as f64 * 0.025).collect();
        let tn = tp.clone();
        let t0: Vec<Vec<f64>> = tp
            .iter()
            .map(|&p| {
                tn.iter()
                    .map(|&n| 0.4123 + 1.7 * p + 2.3 * n + 0.9 * p * n + 3.1 * p * p)
                    .collect()
            })
            .collect();
        let t12: Vec<Vec<f64>> = tp
            .iter()
            .map(|&p| {
                tn.iter()
                    .map(|&n| -0.0371 + 0.83 * p - 1.19 * n - 0.4 * n * n + 0.1 * p * n)
                    .collect()
            })
            .collect();
        let geometry = Geometry {
            stages: 11,
            k: 4,
            m: 4,
            vdd: 1.8,
        };
        Calibration::from_grid(geometry, tp, tn, &t0, &t12, "zigringvth calibrate --stages 11", "run 7").unwrap()
    }

    fn assert_mentions(error: anyhow::Error, path: &Path, problem: &str) {
        let message = format!("{error:#}");
        eprintln!("calibration: refused with: {message}");
        assert!(message.contains(&path.display().to_string()), "{message}");
        assert!(message.contains(problem), "{message}");
    }

    #[test]
    fn round_trip_is_exact() {
        eprintln!("calibration: round trip");
        let path = scratch("round-trip.toml");
        let calibration = sample();
        calibration.write(&path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("# Generated file. Run the generator below again to change it.\n"));
        assert!(text.contains("# Generator: zigringvth calibrate --stages 11"));
        assert!(text.contains("# Run: run 7"));
        assert_eq!(Calibration::read(&path).unwrap(), calibration);
    }

    #[test]
    fn domain_is_closed() {
        eprintln!("calibration: domain");
        let domain = sample().domain();
        assert_eq!(
            (domain.tp_min, domain.tp_max, domain.tn_min, domain.tn_max),
            (-0.1, 0.1, -0.1, 0.1)
        );
        assert!(domain.contains(-0.1, 0.1));
        assert!(domain.contains(0.0, 0.0));
        assert!(!domain.contains(0.1 + 1e-12, 0.0));
        assert!(!domain.contains(0.0, -0.1 - 1e-12));
    }

    #[test]
    fn refuses_missing_file() {
        eprintln!("calibration: missing file");
        let path = scratch("absent.toml");
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "reading");
    }

    #[test]
    fn refuses_garbled_file() {
        eprintln!("calibration: garbled file");
        let path = scratch("garbled.toml");
        fs::write(&path, "generator = \"x\"\ntp = [0.1, \n").unwrap();
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "not valid");
    }

    #[test]
    fn refuses_missing_key() {
        eprintln!("calibration: missing key");
        let path = scratch("missing-key.toml");
        sample().write(&path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        let trimmed: String = text
            .lines()
            .filter(|line| !line.starts_with("run ="))
            .map(|line| format!("{line}\n"))
            .collect();
        fs::write(&path, trimmed).unwrap();
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "missing field `run`");
    }

    #[test]
    fn refuses_unsorted_grid() {
        eprintln!("calibration: unsorted grid");
        let path = scratch("unsorted.toml");
        let mut calibration = sample();
        calibration.tn.swap(3, 4);
        let text = toml::to_string(&calibration).unwrap();
        fs::write(&path, text).unwrap();
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "strictly increasing");
    }

    #[test]
    fn refuses_short_grid_and_non_finite() {
        eprintln!("calibration: short grid and non-finite values");
        let path = scratch("short.toml");
        let mut calibration = sample();
        calibration.tp.truncate(2);
        fs::write(&path, toml::to_string(&calibration).unwrap()).unwrap();
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "at least 3");

        let path = scratch("non-finite.toml");
        let mut calibration = sample();
        calibration.t12.b[1][2] = f64::NAN;
        fs::write(&path, toml::to_string(&calibration).unwrap()).unwrap();
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "non-finite");
    }
}
