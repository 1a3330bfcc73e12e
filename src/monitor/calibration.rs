// Calibration file

use std::fs;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::monitor::fit::{Nested, fit_nested};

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
    /// Simulated ring periods in seconds, [base, pMOS-scaled, nMOS-scaled] at (tp[i], tn[j]) in periods[i][j]
    pub periods: Vec<Vec<[f64; 3]>>,
    pub t0: Nested,
    pub t12: Nested,
    pub split: Split,
}

/// One fitted pair of surfaces
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Surfaces {
    pub t0: Nested,
    pub t12: Nested,
}

/// Two-piece fit: rows 0 to `row` and `row` to the last, sharing row `row`
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Split {
    pub row: usize,
    pub lower: Surfaces,
    pub upper: Surfaces,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Half {
    Lower,
    Upper,
}

impl Half {
    pub fn name(self) -> &'static str {
        match self {
            Half::Lower => "lower",
            Half::Upper => "upper",
        }
    }
}

/// Widening of the grid on every outer edge for a reading, in volts
pub const GUARD_BAND: f64 = 0.002;

/// Lattice over the shared row on which the gap between the halves is sampled
const SEAM_SAMPLES: usize = 33;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Domain {
    pub tp_min: f64,
    pub tp_max: f64,
    pub tn_min: f64,
    pub tn_max: f64,
    /// What the domain bounds, for error messages
    pub what: &'static str,
}

impl Domain {
    pub fn contains(&self, tp: f64, tn: f64) -> bool {
        (self.tp_min..=self.tp_max).contains(&tp) && (self.tn_min..=self.tn_max).contains(&tn)
    }

    /// The edge, or the corner, of the domain nearest to a point outside it
    pub fn nearest_edge(&self, tp: f64, tn: f64) -> String {
        let edge = |value: f64, low: f64, high: f64, name: &str| {
            if value < low {
                Some(format!("{name} = {:+.1} mV", low * 1e3))
            } else if value > high {
                Some(format!("{name} = {:+.1} mV", high * 1e3))
            } else {
                None
            }
        };
        let beyond: Vec<String> = [
            edge(tp, self.tp_min, self.tp_max, "ΔVtp"),
            edge(tn, self.tn_min, self.tn_max, "ΔVtn"),
        ]
        .into_iter()
        .flatten()
        .collect();
        match beyond.as_slice() {
            [] => "none, the point lies inside".to_string(),
            [one] => format!("the edge {one}"),
            many => format!("the corner {}", many.join(", ")),
        }
    }
}

impl Calibration {
    /// Fits T0 and T12 (ns) sampled at values[i][j] = (tp[i], tn[j]), and keeps the periods they came from.
    #[allow(clippy::too_many_arguments)]
    pub fn from_grid(
        geometry: Geometry,
        tp: Vec<f64>,
        tn: Vec<f64>,
        periods: Vec<Vec<[f64; 3]>>,
        t0_ns: &[Vec<f64>],
        t12_ns: &[Vec<f64>],
        generator: &str,
        run: &str,
    ) -> Result<Self> {
        let t0 = fit_nested(&tp, &tn, t0_ns).context("fitting T0")?;
        let t12 = fit_nested(&tp, &tn, t12_ns).context("fitting T12")?;
        let split = fit_split(&tp, &tn, t0_ns, t12_ns)?;
        let calibration = Calibration {
            generator: generator.to_string(),
            run: run.to_string(),
            geometry,
            tp,
            tn,
            periods,
            t0,
            t12,
            split,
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

        // Lay the period table out by grid point in place of the serializer's single line
        let mut replaced = 0;
        for line in body.lines() {
            if line.starts_with("periods = ") {
                text.push_str(&self.period_table());
                replaced += 1;
            } else {
                text.push_str(line);
                text.push('\n');
            }
        }
        if replaced != 1 {
            bail!("serializing calibration file {} gave {replaced} period lines, not 1", path.display());
        }
        crate::report::write_file(path, &text).with_context(|| format!("writing calibration file {}", path.display()))
    }

    /// The period table, one grid point a line
    fn period_table(&self) -> String {
        // Write `{:e}`, the shortest form that reads back to the same bits, because the flow's sample check
        // compares simulated periods with these
        let mut text = String::from(
            "# Ring periods in seconds (base, pMOS-scaled, nMOS-scaled), row i at tp[i] and column j at tn[j]\n\
             periods = [\n",
        );
        for (row, tp) in self.periods.iter().zip(&self.tp) {
            text.push_str(&format!("    # tp = {tp}\n    [\n"));
            for [base, p_scaled, n_scaled] in row {
                text.push_str(&format!("        [{base:e}, {p_scaled:e}, {n_scaled:e}],\n"));
            }
            text.push_str("    ],\n");
        }
        text.push_str("]\n");
        text
    }

    pub fn read(path: impl AsRef<Path>) -> Result<Self> {
        let path = path.as_ref();
        let text = fs::read_to_string(path).with_context(|| format!("reading calibration file {}", path.display()))?;
        Calibration::parse(&text).with_context(|| format!("calibration file {} is not valid", path.display()))
    }

    /// Read a calibration from its text
    pub fn parse(text: &str) -> Result<Self> {
        // Name a missing split fit or period table plainly, because files written before them lack only those parts
        if let Ok(table) = text.parse::<toml::Table>()
            && table.contains_key("t0")
        {
            if !table.contains_key("split") {
                bail!(
                    "it holds no split-fit coefficients ([split] section); run `zigringvth calibrate` to write a \
                     calibration with both fits"
                );
            }
            if !table.contains_key("periods") {
                bail!(
                    "it holds no period table (`periods`); run `zigringvth calibrate` to write a calibration with \
                     the periods of its grid"
                );
            }
        }
        let calibration: Calibration = match toml::from_str(text) {
            Ok(calibration) => calibration,
            Err(error) => bail!("{}", error.to_string().trim_end()),
        };
        calibration.check()?;
        Ok(calibration)
    }

    /// The calibrated grid itself
    pub fn grid_domain(&self) -> Domain {
        let low = |values: &[f64]| values.iter().copied().fold(f64::INFINITY, f64::min);
        let high = |values: &[f64]| values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        Domain {
            tp_min: low(&self.tp),
            tp_max: high(&self.tp),
            tn_min: low(&self.tn),
            tn_max: high(&self.tn),
            what: "calibrated grid",
        }
    }

    /// The grid widened by the guard band on every outer edge: where a single-fit root is accepted
    pub fn domain(&self) -> Domain {
        let grid = self.grid_domain();
        Domain {
            tp_min: grid.tp_min - GUARD_BAND,
            tp_max: grid.tp_max + GUARD_BAND,
            tn_min: grid.tn_min - GUARD_BAND,
            tn_max: grid.tn_max + GUARD_BAND,
            what: "calibrated domain",
        }
    }

    /// The rows of one half on the grid
    pub fn half_grid(&self, half: Half) -> Domain {
        let grid = self.grid_domain();
        let seam = self.seam();
        match half {
            Half::Lower => Domain { tp_max: seam, what: "lower half of the grid", ..grid },
            Half::Upper => Domain { tp_min: seam, what: "upper half of the grid", ..grid },
        }
    }

    /// Where a half accepts a root: its rows with the guard band outside, and one grid step across the shared row
    pub fn half_domain(&self, half: Half) -> Domain {
        let outer = self.domain();
        let row = self.split.row;
        match half {
            Half::Lower => Domain {
                tp_max: self.tp[row] + (self.tp[row + 1] - self.tp[row]),
                what: "lower half's domain",
                ..outer
            },
            Half::Upper => Domain {
                tp_min: self.tp[row] - (self.tp[row] - self.tp[row - 1]),
                what: "upper half's domain",
                ..outer
            },
        }
    }

    /// ΔVtp of the shared row
    pub fn seam(&self) -> f64 {
        self.tp[self.split.row]
    }

    pub fn half(&self, half: Half) -> &Surfaces {
        match half {
            Half::Lower => &self.split.lower,
            Half::Upper => &self.split.upper,
        }
    }

    /// The half that solves a reading whose single-fit root has this ΔVtp; the shared row goes up
    pub fn choose_half(&self, dvtp: f64) -> Half {
        if dvtp >= self.seam() { Half::Upper } else { Half::Lower }
    }

    /// Greatest |lower − upper| of T0 and T12 along the shared row over the ΔVtn span, in ns
    pub fn seam_gap(&self) -> (f64, f64) {
        let grid = self.grid_domain();
        let seam = self.seam();
        let (lower, upper) = (&self.split.lower, &self.split.upper);
        let mut gap: (f64, f64) = (0.0, 0.0);
        for k in 0..SEAM_SAMPLES {
            let tn = grid.tn_min + (grid.tn_max - grid.tn_min) * k as f64 / (SEAM_SAMPLES - 1) as f64;
            gap.0 = gap.0.max((lower.t0.value(seam, tn) - upper.t0.value(seam, tn)).abs());
            gap.1 = gap.1.max((lower.t12.value(seam, tn) - upper.t12.value(seam, tn)).abs());
        }
        gap
    }

    /// Every fitted surface with its name in the file
    pub fn surfaces(&self) -> [(&'static str, &Nested); 6] {
        [
            ("t0", &self.t0),
            ("t12", &self.t12),
            ("split.lower.t0", &self.split.lower.t0),
            ("split.lower.t12", &self.split.lower.t12),
            ("split.upper.t0", &self.split.upper.t0),
            ("split.upper.t12", &self.split.upper.t12),
        ]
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

        // check the period table
        if self.periods.len() != self.tp.len() {
            bail!("the period table has {} rows for the {} values of tp", self.periods.len(), self.tp.len());
        }
        if let Some((row, points)) = self.periods.iter().enumerate().find(|(_, points)| points.len() != self.tn.len()) {
            bail!("row {row} of the period table has {} points for the {} values of tn", points.len(), self.tn.len());
        }
        if let Some(value) = self.periods.iter().flatten().flatten().find(|v| !(v.is_finite() && **v > 0.0)) {
            bail!("the period table holds {value:e}, which is not a positive period");
        }

        // check the shared row
        let row = self.split.row;
        if row < 2 || row + 2 >= self.tp.len() {
            bail!(
                "split.row {row} leaves a half with fewer than 3 rows of the {} on the tp axis",
                self.tp.len()
            );
        }

        // check the coefficients
        for (name, surface) in self.surfaces() {
            if let Some(value) = surface.b.iter().flatten().find(|v| !v.is_finite()) {
                bail!("{name}.b holds the non-finite value {value}");
            }
        }
        Ok(())
    }
}

/// Fit each half of the grid on its own; the halves share the middle row
pub fn fit_split(tp: &[f64], tn: &[f64], t0_ns: &[Vec<f64>], t12_ns: &[Vec<f64>]) -> Result<Split> {
    if tp.len() < 5 || tp.len().is_multiple_of(2) {
        bail!("the split fit needs an odd number of tp rows, at least 5, not {}", tp.len());
    }
    let row = (tp.len() - 1) / 2;
    let fit_half = |rows: std::ops::RangeInclusive<usize>, name: &str| -> Result<Surfaces> {
        let t0 = fit_nested(&tp[rows.clone()], tn, &t0_ns[rows.clone()])
            .with_context(|| format!("fitting T0 on the {name} half"))?;
        let t12 = fit_nested(&tp[rows.clone()], tn, &t12_ns[rows])
            .with_context(|| format!("fitting T12 on the {name} half"))?;
        Ok(Surfaces { t0, t12 })
    };
    if t0_ns.len() != tp.len() || t12_ns.len() != tp.len() {
        bail!("the split fit got {} and {} rows for {} tp values", t0_ns.len(), t12_ns.len(), tp.len());
    }
    Ok(Split {
        row,
        lower: fit_half(0..=row, "lower")?,
        upper: fit_half(row..=tp.len() - 1, "upper")?,
    })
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
        let periods = awkward_periods(&tp, &tn);
        Calibration::from_grid(geometry, tp, tn, periods, &t0, &t12, "zigringvth calibrate --stages 11", "run 7")
            .unwrap()
    }

    /// Periods whose decimal forms need all 17 digits
    fn awkward_periods(tp: &[f64], tn: &[f64]) -> Vec<Vec<[f64; 3]>> {
        tp.iter()
            .map(|&p| {
                tn.iter()
                    .map(|&n| {
                        [(5.0 + p + n / 3.0) * 1e-9, 7e-9 / 3.0 * (1.0 + p), 2f64.sqrt() * 1e-9 * (1.0 + n).exp()]
                    })
                    .collect()
            })
            .collect()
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
        assert!(text.contains("\nperiods = [\n"));
        let read = Calibration::read(&path).unwrap();
        assert_eq!(read, calibration);
        let bits =
            |c: &Calibration| -> Vec<u64> { c.periods.iter().flatten().flatten().map(|v| v.to_bits()).collect() };
        assert_eq!(bits(&read), bits(&calibration));
        assert_eq!(bits(&read).len(), 243);
    }

    /// The sample written to a file, with its text changed
    fn edited(name: &str, edit: impl Fn(&str) -> String) -> PathBuf {
        let path = scratch(name);
        sample().write(&path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        fs::write(&path, edit(&text)).unwrap();
        path
    }

    /// The text with the period table cut out, from its comment to its closing bracket
    fn without_periods(text: &str) -> String {
        let start = text.find("# Ring periods").unwrap();
        let end = start + text[start..].find("\n]\n").unwrap() + 3;
        format!("{}{}", &text[..start], &text[end..])
    }

    /// Byte range of the first point's line in one row of the period table
    fn first_point(text: &str, row: usize) -> (usize, usize) {
        let mut start = 0;
        for _ in 0..=row {
            start += text[start..].find("    # tp = ").unwrap() + 1;
        }
        start += text[start..].find("    [\n").unwrap() + "    [\n".len();
        (start, start + text[start..].find('\n').unwrap() + 1)
    }

    #[test]
    fn refuses_missing_period_table() {
        eprintln!("calibration: file without the period table");
        let path = edited("no-periods.toml", without_periods);
        assert!(!fs::read_to_string(&path).unwrap().contains("periods"));
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "no period table");
    }

    #[test]
    fn refuses_ragged_or_wrongly_sized_period_table() {
        eprintln!("calibration: ragged and wrongly sized period tables");

        // one point fewer in one row
        let path = edited("ragged.toml", |text| {
            let (start, end) = first_point(text, 1);
            format!("{}{}", &text[..start], &text[end..])
        });
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "row 1 of the period table has 8 points");

        // one row more
        let path = edited("long.toml", |text| {
            let row_end = text.find("    ],\n").unwrap() + "    ],\n".len();
            let first_row = &text[text.find("    # tp = ").unwrap()..row_end];
            format!("{}{first_row}{}", &text[..row_end], &text[row_end..])
        });
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "10 rows for the 9 values of tp");

        // two periods at one point
        let path = edited("short-point.toml", |text| {
            let (start, end) = first_point(text, 1);
            let numbers: Vec<&str> = text[start..end].trim().trim_start_matches('[').split(", ").collect();
            format!("{}        [{}, {}],\n{}", &text[..start], numbers[0], numbers[1], &text[end..])
        });
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "not valid");

        // a negative period
        let mut calibration = sample();
        calibration.periods[3][5][2] = -calibration.periods[3][5][2];
        let path = scratch("negative.toml");
        fs::write(&path, toml::to_string(&calibration).unwrap()).unwrap();
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "not a positive period");
    }

    #[test]
    fn refuses_garbled_period() {
        eprintln!("calibration: garbled number in the period table");
        let path = edited("garbled-period.toml", |text| {
            let (start, _) = first_point(text, 4);
            let number = start + "        [".len();
            format!("{}5.2.1e-9{}", &text[..number], &text[number + text[number..].find(',').unwrap()..])
        });
        assert!(fs::read_to_string(&path).unwrap().contains("[5.2.1e-9, "));
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "not valid");
    }

    #[test]
    fn domains_of_the_grid_the_reading_and_the_halves() {
        eprintln!("calibration: domains");
        let calibration = sample();
        let grid = calibration.grid_domain();
        assert_eq!((grid.tp_min, grid.tp_max, grid.tn_min, grid.tn_max), (-0.1, 0.1, -0.1, 0.1));
        let domain = calibration.domain();
        assert!(domain.contains(-0.102, 0.102));
        assert!(domain.contains(0.0, 0.0));
        assert!(!domain.contains(0.102 + 1e-12, 0.0));
        assert!(!domain.contains(0.0, -0.102 - 1e-12));

        // each half reaches one grid step across the shared row and the guard band outside
        let lower = calibration.half_domain(Half::Lower);
        assert!((lower.tp_min + 0.102).abs() < 1e-15 && (lower.tp_max - 0.025).abs() < 1e-15, "{lower:?}");
        let upper = calibration.half_domain(Half::Upper);
        assert!((upper.tp_min + 0.025).abs() < 1e-15 && (upper.tp_max - 0.102).abs() < 1e-15, "{upper:?}");
        assert_eq!((upper.tn_min, upper.tn_max), (domain.tn_min, domain.tn_max));
        assert_eq!(calibration.half_grid(Half::Lower).tp_max, 0.0);
        assert_eq!(calibration.half_grid(Half::Upper).tp_min, 0.0);
    }

    #[test]
    fn shared_row_goes_to_the_upper_half() {
        eprintln!("calibration: half choice at and either side of the shared row");
        let calibration = sample();
        assert_eq!(calibration.choose_half(0.0), Half::Upper);
        assert_eq!(calibration.choose_half(-0.0), Half::Upper);
        assert_eq!(calibration.choose_half(1e-9), Half::Upper);
        assert_eq!(calibration.choose_half(-1e-9), Half::Lower);
        assert_eq!(calibration.choose_half(-0.1), Half::Lower);
        assert_eq!(calibration.choose_half(0.1), Half::Upper);
    }

    #[test]
    fn nearest_edge_names_the_edge_or_corner() {
        eprintln!("calibration: nearest domain edge");
        let domain = sample().domain();
        assert_eq!(domain.nearest_edge(0.0, -0.2), "the edge ΔVtn = -102.0 mV");
        assert_eq!(domain.nearest_edge(0.15, 0.01), "the edge ΔVtp = +102.0 mV");
        assert_eq!(domain.nearest_edge(-0.15, 0.2), "the corner ΔVtp = -102.0 mV, ΔVtn = +102.0 mV");
        assert_eq!(domain.nearest_edge(0.2, -0.15), "the corner ΔVtp = +102.0 mV, ΔVtn = -102.0 mV");
    }

    /// Piecewise surfaces that agree on the shared row ΔVtp = 0 and differ in shape on either side
    fn piecewise(tp: f64, tn: f64) -> (f64, f64) {
        let (t0, t12) = (
            0.89 + 0.52 * tp + 0.58 * tn + 0.66 * tp * tp + 0.37 * tn * tn,
            0.32 - 0.02 * tp + 0.43 * tn + 0.2 * tp * tn - 0.64 * tp * tp,
        );
        if tp >= 0.0 {
            (t0 + 0.3 * tp * tn - 2.1 * tp * tp, t12 + 0.9 * tp * tn * tn)
        } else {
            (t0, t12)
        }
    }

    #[test]
    fn split_recovers_halves_that_differ() {
        eprintln!("calibration: split fit of a piecewise surface");
        let tp: Vec<f64> = (-4..=4).map(|k| k as f64 * 0.025).collect();
        let tn = tp.clone();
        let sampled = |pick: fn((f64, f64)) -> f64| -> Vec<Vec<f64>> {
            tp.iter().map(|&p| tn.iter().map(|&n| pick(piecewise(p, n))).collect()).collect()
        };
        let (t0, t12) = (sampled(|v| v.0), sampled(|v| v.1));
        let split = fit_split(&tp, &tn, &t0, &t12).unwrap();
        assert_eq!(split.row, 4);
        for (half, surfaces) in [(-1.0, &split.lower), (1.0, &split.upper)] {
            for (p, n) in [(0.0371, -0.0822), (0.0913, 0.0477), (0.0, 0.013)] {
                let p = half * p;
                let (want0, want12) = piecewise(p, n);
                assert!((surfaces.t0.value(p, n) - want0).abs() < 1e-12, "T0 at ({p}, {n})");
                assert!((surfaces.t12.value(p, n) - want12).abs() < 1e-12, "T12 at ({p}, {n})");
            }
        }

        // the single fit cannot follow the kink, and the halves meet on the shared row
        let single = fit_nested(&tp, &tn, &t0).unwrap();
        assert!((single.value(0.09, 0.09) - piecewise(0.09, 0.09).0).abs() > 1e-4);
        let geometry = Geometry { stages: 11, k: 4, m: 4, vdd: 1.8 };
        let periods = awkward_periods(&tp, &tn);
        let calibration =
            Calibration::from_grid(geometry, tp.clone(), tn.clone(), periods, &t0, &t12, "test", "test").unwrap();
        let (gap0, gap12) = calibration.seam_gap();
        assert!(gap0 < 1e-12 && gap12 < 1e-12, "{gap0} {gap12}");
    }

    #[test]
    fn seam_gap_is_the_greatest_difference_along_the_shared_row() {
        eprintln!("calibration: shared-row gap");
        let mut calibration = sample();
        calibration.split.upper.t0.b[0][0] += 3e-5;
        calibration.split.lower.t12.b[2][0] -= 0.5;
        let (gap0, gap12) = calibration.seam_gap();
        assert!((gap0 - 3e-5).abs() < 1e-12, "{gap0}");
        // 0.5·ΔVtn² is greatest at either end of the ΔVtn span
        assert!((gap12 - 0.5 * 0.01).abs() < 1e-12, "{gap12}");
    }

    #[test]
    fn split_needs_five_odd_rows() {
        eprintln!("calibration: split fit on short or even grids");
        let rows = |count: usize| -> Vec<f64> { (0..count).map(|k| k as f64 * 0.01).collect() };
        let tn = rows(3);
        for count in [3, 4, 6] {
            let tp = rows(count);
            let values = vec![vec![1.0, 2.0, 3.5]; count];
            assert!(fit_split(&tp, &tn, &values, &values).is_err(), "{count} rows");
        }
        let tp = rows(5);
        let values: Vec<Vec<f64>> = tp.iter().map(|p| tn.iter().map(|n| 1.0 + p + 2.0 * n).collect()).collect();
        assert_eq!(fit_split(&tp, &tn, &values, &values).unwrap().row, 2);
    }

    #[test]
    fn refuses_missing_split() {
        eprintln!("calibration: file without split-fit coefficients");
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/calibration_without_split.toml");
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "no split-fit coefficients");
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

        let mut calibration = sample();
        calibration.split.upper.t0.b[0][1] = f64::INFINITY;
        fs::write(&path, toml::to_string(&calibration).unwrap()).unwrap();
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "split.upper.t0");

        let mut calibration = sample();
        calibration.split.row = 7;
        fs::write(&path, toml::to_string(&calibration).unwrap()).unwrap();
        assert_mentions(Calibration::read(&path).unwrap_err(), &path, "split.row 7");
    }
}
