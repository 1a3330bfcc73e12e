// Ring grid, calibration and acceptance

use crate::calibration::{Calibration, Domain, Half};
use crate::config::Config;
use crate::invert;
use crate::pool::Pool;
use crate::ring::RingPlan;
use crate::states::{self, State};
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::fmt::Write as _;
use std::path::Path;

/// Simulated periods of the three rings over the grid, in seconds
#[derive(Debug, Clone)]
pub struct GridData {
    pub tp: Vec<f64>,
    pub tn: Vec<f64>,
    /// periods[i][j] at (tp[i], tn[j])
    pub periods: Vec<Vec<[f64; 3]>>,
    /// Ring periods simulated over the whole grid, discarded ones included
    pub simulated_periods: usize,
}

/// (T0, T12) in ns from the three periods
pub fn t0_t12(stages: usize, periods: &[f64; 3]) -> Result<(f64, f64)> {
    invert::periods(stages, 1.0 / periods[0], 1.0 / periods[1], 1.0 / periods[2])
}

pub fn run_grid(config: &Config, plan: &RingPlan, pool: &Pool) -> Result<GridData> {
    let values = config.grid_values();
    let mut states = Vec::new();
    for &dvtp in &values {
        for &dvtn in &values {
            states.push(State { dvtp, dvtn });
        }
    }
    let results = plan.results(pool, "ring grid", &states)?;
    let simulated_periods = results.iter().flatten().map(|r| r.periods.len()).sum();
    let flat: Vec<[f64; 3]> = results.iter().map(|r| [r[0].period, r[1].period, r[2].period]).collect();
    let periods = flat.chunks(values.len()).map(|row| row.to_vec()).collect();
    Ok(GridData { tp: values.clone(), tn: values, periods, simulated_periods })
}

/// T0 and T12 in ns over a grid of ring periods
pub fn surfaces(stages: usize, periods: &[Vec<[f64; 3]>]) -> Result<(Vec<Vec<f64>>, Vec<Vec<f64>>)> {
    let mut t0 = Vec::new();
    let mut t12 = Vec::new();
    for row in periods {
        let pairs = row.iter().map(|p| t0_t12(stages, p)).collect::<Result<Vec<_>>>()?;
        t0.push(pairs.iter().map(|p| p.0).collect());
        t12.push(pairs.iter().map(|p| p.1).collect());
    }
    Ok((t0, t12))
}

pub fn calibrate(config: &Config, grid: &GridData, generator: &str, run: &str) -> Result<Calibration> {
    let (t0, t12) = surfaces(config.geometry.stages, &grid.periods)?;
    Calibration::from_grid(config.geometry.clone(), grid.tp.clone(), grid.tn.clone(), &t0, &t12, generator, run)
}

/// Both fits' roots of one reading, on domains widened so that the grid's own edge points solve
fn grid_roots(calibration: &Calibration, target: (f64, f64)) -> Result<[(f64, f64); 2], invert::InversionError> {
    // Widen by 10 mV, because the grid's edge points can invert just past the guard band
    let widen = |d: Domain| Domain {
        tp_min: d.tp_min - 0.01,
        tp_max: d.tp_max + 0.01,
        tn_min: d.tn_min - 0.01,
        tn_max: d.tn_max + 0.01,
        ..d
    };
    let single = invert::newton(&calibration.t0, &calibration.t12, &widen(calibration.domain()), target, (0.0, 0.0))?;
    let half = calibration.choose_half(single.0);
    let starts = calibration.half_grid(half);
    let centre = (0.5 * (starts.tp_min + starts.tp_max), 0.5 * (starts.tn_min + starts.tn_max));
    let surfaces = calibration.half(half);
    let split = invert::newton(&surfaces.t0, &surfaces.t12, &widen(calibration.half_domain(half)), target, centre)?;
    Ok([(single.0, single.1), (split.0, split.1)])
}

/// Largest disagreement, in volts, between two calibrations over the grid's own periods, single and split fit
pub fn calibration_agreement(config: &Config, grid: &GridData, first: &Calibration, second: &Calibration) -> Result<f64> {
    if first.geometry != second.geometry {
        bail!("the calibrations are for different geometries: {:?} and {:?}", first.geometry, second.geometry);
    }
    let mut worst: f64 = 0.0;
    for (i, row) in grid.periods.iter().enumerate() {
        for (j, periods) in row.iter().enumerate() {
            let target = t0_t12(config.geometry.stages, periods)?;
            let solve = |c: &Calibration| {
                grid_roots(c, target).map_err(|e| {
                    anyhow::anyhow!("grid point ({:.0}, {:.0}) mV: {e}", grid.tp[i] * 1e3, grid.tn[j] * 1e3)
                })
            };
            let (a, b) = (solve(first)?, solve(second)?);
            for (x, y) in a.iter().zip(&b) {
                worst = worst.max((x.0 - y.0).abs()).max((x.1 - y.1).abs());
            }
        }
    }
    Ok(worst)
}

/// Largest disagreement allowed between the committed and the rebuilt calibration, in volts
pub const AGREEMENT_LIMIT: f64 = 1e-4;

pub fn check_agreement(worst: f64, committed: &std::path::Path) -> Result<()> {
    if !(worst <= AGREEMENT_LIMIT) {
        bail!(
            "the committed calibration {} disagrees with the one rebuilt from this grid by {:.4} mV \
             (limit {:.1} mV); run `zigringvth calibrate` and commit the file if the change is intended",
            committed.display(),
            worst * 1e3,
            AGREEMENT_LIMIT * 1e3
        );
    }
    Ok(())
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Origin {
    OffGrid,
    Fresh,
    Aged { seconds_e: i32 },
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Row {
    pub name: String,
    pub origin: Origin,
    pub truth: State,
    pub periods: [f64; 3],
    pub last_interval: bool,
    pub single: Result<State, String>,
    pub split: Result<(Half, State), String>,
}

impl Row {
    fn errors_mv(&self, inferred: Option<&State>) -> Option<(f64, f64)> {
        inferred.map(|s| ((s.dvtp - self.truth.dvtp) * 1e3, (s.dvtn - self.truth.dvtn) * 1e3))
    }

    pub fn single_errors_mv(&self) -> Option<(f64, f64)> {
        self.errors_mv(self.single.as_ref().ok())
    }

    pub fn split_errors_mv(&self) -> Option<(f64, f64)> {
        self.errors_mv(self.split.as_ref().ok().map(|(_, state)| state))
    }

    /// Solved by both fits
    pub fn solved(&self) -> bool {
        self.single.is_ok() && self.split.is_ok()
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Fit {
    Single,
    Split,
}

/// One acceptance run: the states read against a calibration file
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Acceptance {
    pub run: String,
    pub calibration: String,
    pub rows: Vec<Row>,
}

/// The acceptance states: off-grid draws, the fresh state and every ageing state
pub fn acceptance_states(config: &Config) -> Vec<(String, Origin, State)> {
    let grid = config.grid_values();
    let mut states: Vec<(String, Origin, State)> =
        states::off_grid_states(&grid, &grid, config.acceptance.states, config.acceptance.seed)
            .into_iter()
            .enumerate()
            .map(|(i, s)| (format!("random {:02}", i + 1), Origin::OffGrid, s))
            .collect();
    states.push(("fresh".into(), Origin::Fresh, State { dvtp: 0.0, dvtn: 0.0 }));
    for (seconds, dvtp) in config.ageing_shifts() {
        let name = format!("aged {seconds:.3e} s");
        states.push((name, Origin::Aged { seconds_e: seconds.log10().round() as i32 }, State { dvtp, dvtn: 0.0 }));
    }
    states
}

/// One state's periods read with both fits
pub fn read_row(calibration: &Calibration, stages: usize, periods: [f64; 3]) -> (Result<State, String>, Result<(Half, State), String>) {
    let (t0, t12) = match t0_t12(stages, &periods) {
        Ok(pair) => pair,
        Err(error) => {
            let message = format!("{error:#}");
            return (Err(message.clone()), Err(message));
        }
    };
    let reading = invert::read(calibration, t0, t12);
    (
        reading.single.map(|s| State { dvtp: s.dvtp, dvtn: s.dvtn }).map_err(|e| e.to_string()),
        reading.split.map(|(half, s)| (half, State { dvtp: s.dvtp, dvtn: s.dvtn })).map_err(|e| e.to_string()),
    )
}

/// Simulate the rings at the acceptance states and read them against a calibration
pub fn run_acceptance(
    config: &Config,
    plan: &RingPlan,
    pool: &Pool,
    calibration: &Calibration,
    calibration_file: &str,
    run: &str,
) -> Result<Acceptance> {
    if calibration.geometry != config.geometry {
        bail!(
            "the calibration is for {:?}, the configuration asks for {:?}",
            calibration.geometry,
            config.geometry
        );
    }
    let named = acceptance_states(config);
    let states: Vec<State> = named.iter().map(|n| n.2).collect();
    let periods = plan.periods(pool, "acceptance rings", &states)?;
    let grid = config.grid_values();
    let rows = named
        .into_iter()
        .zip(periods)
        .map(|((name, origin, truth), periods)| {
            let (single, split) = read_row(calibration, config.geometry.stages, periods);
            let last_interval = states::in_last_interval(truth, &grid, &grid);
            Row { name, origin, truth, periods, last_interval, single, split }
        })
        .collect();
    Ok(Acceptance { run: run.to_string(), calibration: calibration_file.to_string(), rows })
}

/// Greatest absolute value, None for an empty list
pub fn worst(values: impl IntoIterator<Item = f64>) -> Option<f64> {
    values.into_iter().map(f64::abs).fold(None, |acc: Option<f64>, v| Some(acc.map_or(v, |a| a.max(v))))
}

impl Acceptance {
    pub fn write_json(&self, path: &Path) -> Result<()> {
        crate::report::write_file(path, &serde_json::to_string_pretty(self)?)
    }

    pub fn read_json(path: &Path) -> Result<Acceptance> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("{} is not an acceptance record", path.display()))
    }

    /// States that either fit could not invert
    pub fn unsolved(&self) -> usize {
        self.rows.iter().filter(|r| !r.solved()).count()
    }

    /// Errors of one fit over the solved off-grid states, in mV
    pub fn off_grid_errors_mv(&self, fit: Fit) -> Vec<(f64, f64)> {
        self.rows
            .iter()
            .filter(|r| r.origin == Origin::OffGrid)
            .filter_map(|r| match fit {
                Fit::Single => r.single_errors_mv(),
                Fit::Split => r.split_errors_mv(),
            })
            .collect()
    }

    /// Worst errors of one fit over the solved off-grid states, in mV
    pub fn worst_mv(&self, fit: Fit) -> (Option<f64>, Option<f64>) {
        let errors = self.off_grid_errors_mv(fit);
        (worst(errors.iter().map(|e| e.0)), worst(errors.iter().map(|e| e.1)))
    }

    /// Figure lines for signoff, as name = number
    pub fn figures(&self) -> String {
        let mut text = String::new();
        for (fit, prefix) in [(Fit::Single, "single"), (Fit::Split, "split")] {
            let (dvtp, dvtn) = self.worst_mv(fit);
            if let Some(value) = dvtp {
                let _ = writeln!(text, "{prefix}_worst_dvtp_mv = {value:.4}");
            }
            if let Some(value) = dvtn {
                let _ = writeln!(text, "{prefix}_worst_dvtn_mv = {value:.4}");
            }
        }
        let _ = writeln!(text, "unsolved_states = {}", self.unsolved());
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(origin: Origin, truth: (f64, f64), single: Result<(f64, f64), &str>, split: Result<(f64, f64), &str>) -> Row {
        let state = |s: (f64, f64)| State { dvtp: s.0, dvtn: s.1 };
        Row {
            name: "s".into(),
            origin,
            truth: state(truth),
            periods: [1.0; 3],
            last_interval: false,
            single: single.map(state).map_err(|e| e.to_string()),
            split: split.map(|s| (Half::Upper, state(s))).map_err(|e| e.to_string()),
        }
    }

    #[test]
    fn worst_picks_the_greatest_magnitude_in_either_order() {
        assert_eq!(worst([1.0, -3.0, 2.0]), Some(3.0));
        assert_eq!(worst([-3.0, 1.0, 2.0]), Some(3.0));
        assert_eq!(worst([2.0, 1.0, -3.0]), Some(3.0));
        assert_eq!(worst(Vec::<f64>::new()), None);
    }

    #[test]
    fn figures_cover_off_grid_states_and_count_every_unsolved_one() {
        let acceptance = Acceptance {
            run: "test".into(),
            calibration: "test".into(),
            rows: vec![
                row(Origin::OffGrid, (0.01, 0.02), Ok((0.0105, 0.0180)), Ok((0.0097, 0.0203))),
                row(Origin::OffGrid, (0.03, -0.02), Ok((0.0290, -0.0201)), Ok((0.0304, -0.0196))),
                row(Origin::Fresh, (0.0, 0.0), Ok((0.009, 0.0)), Ok((0.0, 0.008))),
                row(Origin::Aged { seconds_e: 7 }, (0.029, 0.0), Err("outside"), Err("no half")),
                row(Origin::OffGrid, (-0.05, 0.01), Ok((-0.0493, 0.0098)), Err("not unique")),
            ],
        };
        let (p, n) = acceptance.worst_mv(Fit::Single);
        assert!((p.unwrap() - 1.0).abs() < 1e-9);
        assert!((n.unwrap() - 2.0).abs() < 1e-9);
        let (p, n) = acceptance.worst_mv(Fit::Split);
        assert!((p.unwrap() - 0.4).abs() < 1e-9, "{p:?}");
        assert!((n.unwrap() - 0.4).abs() < 1e-9, "{n:?}");
        assert_eq!(acceptance.unsolved(), 2);
        let figures = acceptance.figures();
        assert!(figures.contains("single_worst_dvtp_mv = 1.0000\n"), "{figures}");
        assert!(figures.contains("single_worst_dvtn_mv = 2.0000\n"));
        assert!(figures.contains("split_worst_dvtp_mv = 0.4000\n"), "{figures}");
        assert!(figures.contains("split_worst_dvtn_mv = 0.4000\n"));
        assert!(figures.contains("unsolved_states = 2\n"));
    }

    #[test]
    fn no_solved_state_prints_no_worst_figure() {
        let acceptance = Acceptance {
            run: "test".into(),
            calibration: "test".into(),
            rows: vec![row(Origin::OffGrid, (0.01, 0.02), Err("no convergence"), Err("no half"))],
        };
        let figures = acceptance.figures();
        assert!(!figures.contains("worst"), "{figures}");
        assert!(figures.contains("unsolved_states = 1"));
    }

    #[test]
    fn t0_and_t12_from_periods_by_hand() {
        // n = 11, P0 = 11 ns, P1 = 22 ns, P2 = 5.5 ns: T0 = 1 ns, T12 = 2 - 0.5 = 1.5 ns
        let (t0, t12) = t0_t12(11, &[11e-9, 22e-9, 5.5e-9]).unwrap();
        assert!((t0 - 1.0).abs() < 1e-12);
        assert!((t12 - 1.5).abs() < 1e-12);
        assert!(t0_t12(11, &[11e-9, f64::NAN, 5.5e-9]).is_err());
    }

    /// Grid periods of two known quadratic surfaces, moved along dVtp by an offset
    fn synthetic_grid(config: &Config, offset: f64) -> GridData {
        let values = config.grid_values();
        let n = config.geometry.stages as f64;
        let periods = values
            .iter()
            .map(|&tp| {
                values
                    .iter()
                    .map(|&tn| {
                        let (p, q) = (tp + offset, tn);
                        let t0 = 0.89 + 0.52 * p + 0.58 * q + 0.66 * p * p + 0.09 * p * q + 0.37 * q * q;
                        let t12 = 0.32 - 0.64 * p + 0.43 * q + 0.21 * p * q - 0.94 * p * p + 0.45 * q * q;
                        let p2 = 5.3e-9;
                        [n * t0 * 1e-9, n * t12 * 1e-9 + p2, p2]
                    })
                    .collect()
            })
            .collect();
        GridData { tp: values.clone(), tn: values, periods, simulated_periods: 0 }
    }

    #[test]
    fn agreement_measures_a_known_offset() {
        let config = Config::load(None).unwrap();
        let grid = synthetic_grid(&config, 0.0);
        let moved = synthetic_grid(&config, 5e-5);
        let first = calibrate(&config, &grid, "test", "test").unwrap();
        let second = calibrate(&config, &moved, "test", "test").unwrap();
        assert!(calibration_agreement(&config, &grid, &first, &first).unwrap() < 1e-9);
        let worst = calibration_agreement(&config, &grid, &first, &second).unwrap();
        assert!((worst - 5e-5).abs() < 1e-7, "{worst}");
        let worst = calibration_agreement(&config, &grid, &second, &first).unwrap();
        assert!((worst - 5e-5).abs() < 1e-7, "{worst}");
    }

    #[test]
    fn agreement_covers_the_split_fit() {
        let config = Config::load(None).unwrap();
        let grid = synthetic_grid(&config, 0.0);
        let first = calibrate(&config, &grid, "test", "test").unwrap();
        let mut second = first.clone();
        second.split.lower.t0.b[0][0] += 1e-4;
        let worst = calibration_agreement(&config, &grid, &first, &second).unwrap();
        assert!(worst > 1e-5, "{worst}");
        let worst = calibration_agreement(&config, &grid, &second, &first).unwrap();
        assert!(worst > 1e-5, "{worst}");
    }

    #[test]
    fn acceptance_record_round_trips_and_garbled_fails() {
        let acceptance = Acceptance {
            run: "run".into(),
            calibration: "calibration/x.toml".into(),
            rows: vec![
                row(Origin::OffGrid, (0.01, 0.02), Ok((0.0105, 0.0180)), Ok((0.0097, 0.0203))),
                row(Origin::Aged { seconds_e: 7 }, (0.029, 0.0), Err("outside"), Err("no half")),
            ],
        };
        let dir = std::env::temp_dir().join(format!("zigringvth-accept-{}", std::process::id()));
        let path = dir.join("inversion.json");
        acceptance.write_json(&path).unwrap();
        assert_eq!(Acceptance::read_json(&path).unwrap(), acceptance);
        std::fs::write(&path, "{\"run\": 3}").unwrap();
        assert!(Acceptance::read_json(&path).is_err());
        assert!(Acceptance::read_json(&dir.join("absent.json")).is_err());
    }

    #[test]
    fn agreement_limit_is_0_1_mv() {
        let path = std::path::Path::new("calibration/test.toml");
        assert!(check_agreement(0.0999e-3, path).is_ok());
        assert!(check_agreement(0.1001e-3, path).is_err());
        assert!(check_agreement(f64::NAN, path).is_err());
    }

    #[test]
    fn acceptance_states_include_the_named_ones() {
        let config = Config::load(None).unwrap();
        let states = acceptance_states(&config);
        assert_eq!(states.len(), 20 + 1 + 3);
        assert_eq!(states[20].2, State { dvtp: 0.0, dvtn: 0.0 });
        assert!(states[21..].iter().all(|s| s.2.dvtn == 0.0 && s.2.dvtp > 0.0));
        let grid = config.grid_values();
        let last = states[..20].iter().filter(|s| states::in_last_interval(s.2, &grid, &grid)).count();
        assert!(last >= 4, "{last} states in a last interval");
    }
}
