// Ring grid, calibration and acceptance

use crate::calibration::{Calibration, Domain};
use crate::config::Config;
use crate::invert::{self, InversionError};
use crate::pool::Pool;
use crate::ring::RingPlan;
use crate::states::{self, State};
use anyhow::{Context, Result, bail};
use std::fmt::Write as _;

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

pub fn calibrate(config: &Config, grid: &GridData, generator: &str, run: &str) -> Result<Calibration> {
    let stages = config.geometry.stages;
    let mut t0 = Vec::new();
    let mut t12 = Vec::new();
    for row in &grid.periods {
        let pairs = row.iter().map(|p| t0_t12(stages, p)).collect::<Result<Vec<_>>>()?;
        t0.push(pairs.iter().map(|p| p.0).collect());
        t12.push(pairs.iter().map(|p| p.1).collect());
    }
    Calibration::from_grid(config.geometry.clone(), grid.tp.clone(), grid.tn.clone(), &t0, &t12, generator, run)
}

/// Largest disagreement, in volts, between two calibrations over the grid's own periods
pub fn calibration_agreement(config: &Config, grid: &GridData, first: &Calibration, second: &Calibration) -> Result<f64> {
    if first.geometry != second.geometry {
        bail!("the calibrations are for different geometries: {:?} and {:?}", first.geometry, second.geometry);
    }

    // Widen the domain by 10 mV so the grid's edge points, whose roots can sit just past the edge, solve
    let widen = |d: Domain| Domain {
        tp_min: d.tp_min - 0.01,
        tp_max: d.tp_max + 0.01,
        tn_min: d.tn_min - 0.01,
        tn_max: d.tn_max + 0.01,
    };
    let mut worst: f64 = 0.0;
    for (i, row) in grid.periods.iter().enumerate() {
        for (j, periods) in row.iter().enumerate() {
            let target = t0_t12(config.geometry.stages, periods)?;
            let solve = |c: &Calibration| {
                invert::newton(&c.t0, &c.t12, &widen(c.domain()), target, (0.0, 0.0)).map_err(|e| {
                    anyhow::anyhow!("grid point ({:.0}, {:.0}) mV: {e}", grid.tp[i] * 1e3, grid.tn[j] * 1e3)
                })
            };
            let (a, b) = (solve(first)?, solve(second)?);
            worst = worst.max((a.0 - b.0).abs()).max((a.1 - b.1).abs());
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

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Origin {
    OffGrid,
    Fresh,
    Aged { seconds_e: i32 },
}

#[derive(Debug, Clone)]
pub struct Row {
    pub name: String,
    pub origin: Origin,
    pub truth: State,
    pub periods: [f64; 3],
    pub last_interval: bool,
    pub inferred: Result<State, String>,
}

impl Row {
    pub fn errors_mv(&self) -> Option<(f64, f64)> {
        self.inferred
            .as_ref()
            .ok()
            .map(|s| ((s.dvtp - self.truth.dvtp) * 1e3, (s.dvtn - self.truth.dvtn) * 1e3))
    }
}

#[derive(Debug, Clone)]
pub struct Acceptance {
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

/// Simulate the rings at the acceptance states and read them against a calibration
pub fn run_acceptance(config: &Config, plan: &RingPlan, pool: &Pool, calibration: &Calibration) -> Result<Acceptance> {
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
            let inferred = match t0_t12(config.geometry.stages, &periods) {
                Err(error) => Err(format!("{error:#}")),
                Ok((t0, t12)) => invert::invert(calibration, t0, t12)
                    .map(|s| State { dvtp: s.dvtp, dvtn: s.dvtn })
                    .map_err(|e: InversionError| e.to_string()),
            };
            Row { name, origin, truth, periods, last_interval: states::in_last_interval(truth, &grid, &grid), inferred }
        })
        .collect();
    Ok(Acceptance { rows })
}

/// Greatest absolute value, None for an empty list
pub fn worst(values: impl IntoIterator<Item = f64>) -> Option<f64> {
    values.into_iter().map(f64::abs).fold(None, |acc: Option<f64>, v| Some(acc.map_or(v, |a| a.max(v))))
}

impl Acceptance {
    pub fn unsolved(&self) -> usize {
        self.rows.iter().filter(|r| r.inferred.is_err()).count()
    }

    /// Worst single-fit errors over the solved off-grid states, in mV
    pub fn worst_mv(&self) -> (Option<f64>, Option<f64>) {
        let errors: Vec<(f64, f64)> = self
            .rows
            .iter()
            .filter(|r| r.origin == Origin::OffGrid)
            .filter_map(|r| r.errors_mv())
            .collect();
        (worst(errors.iter().map(|e| e.0)), worst(errors.iter().map(|e| e.1)))
    }

    /// Figure lines for signoff, as name = number
    pub fn figures(&self) -> String {
        let mut text = String::new();
        let (dvtp, dvtn) = self.worst_mv();
        if let Some(value) = dvtp {
            let _ = writeln!(text, "single_worst_dvtp_mv = {value:.4}");
        }
        if let Some(value) = dvtn {
            let _ = writeln!(text, "single_worst_dvtn_mv = {value:.4}");
        }
        let _ = writeln!(text, "unsolved_states = {}", self.unsolved());
        text
    }

    pub fn markdown(&self, config: &Config, calibration_file: &str, run: &str) -> String {
        let g = &config.geometry;
        let (dvtp, dvtn) = self.worst_mv();
        let show = |v: Option<f64>| v.map_or("none solved".to_string(), |v| format!("{v:.3} mV"));
        let off_grid = self.rows.iter().filter(|r| r.origin == Origin::OffGrid).count();
        let mut text = String::new();
        let _ = writeln!(text, "# Threshold inversion\n");
        let _ = writeln!(
            text,
            "The rings ({} stages, k = {}, m = {}, {} V) were simulated at {} off-grid states and at the \
             named states, and each state was read against the committed calibration `{}` with the single \
             nested quadratic fit and Newton's method. The off-grid states never enter the fit. The \
             specification's limit is 10 mV on each shift.\n",
            g.stages, g.k, g.m, g.vdd, off_grid, calibration_file
        );
        let _ = writeln!(text, "| figure | value |\n|---|---|");
        let _ = writeln!(text, "| single_worst_dvtp_mv | {} |", show(dvtp));
        let _ = writeln!(text, "| single_worst_dvtn_mv | {} |", show(dvtn));
        let _ = writeln!(text, "| unsolved_states | {} |\n", self.unsolved());
        let _ = writeln!(text, "## States\n");
        let _ = writeln!(
            text,
            "| state | true ΔVtp (mV) | true ΔVtn (mV) | last interval | inferred ΔVtp (mV) | inferred ΔVtn (mV) | error ΔVtp (mV) | error ΔVtn (mV) |"
        );
        let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
        for row in &self.rows {
            let last = if row.last_interval { "yes" } else { "no" };
            let head = format!("| {} | {:+.2} | {:+.2} | {last} |", row.name, row.truth.dvtp * 1e3, row.truth.dvtn * 1e3);
            match (&row.inferred, row.errors_mv()) {
                (Ok(s), Some((ep, en))) => {
                    let _ = writeln!(
                        text,
                        "{head} {:+.3} | {:+.3} | {ep:+.3} | {en:+.3} |",
                        s.dvtp * 1e3,
                        s.dvtn * 1e3
                    );
                }
                (Err(message), _) => {
                    let _ = writeln!(text, "{head} unsolved: {} | | | |", message.replace('|', "/"));
                }
                (Ok(_), None) => {}
            }
        }
        let _ = writeln!(text, "\nThe named states lie on ΔVtn = 0 and are not part of the worst figures, which cover the off-grid states only. Every state counts in unsolved_states.\n");
        let _ = writeln!(text, "Run: {run}");
        text
    }
}

/// One line naming a run: command, tool version, ngspice, workers, date and commit
pub fn run_line(command: &str, ngspice: &str, workers: usize) -> String {
    let date = std::process::Command::new("date")
        .arg("-u")
        .arg("+%Y-%m-%d %H:%M UTC")
        .output()
        .ok()
        .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
        .unwrap_or_default();
    let commit = std::process::Command::new("git")
        .args(["describe", "--always", "--dirty", "--abbrev=7"])
        .output()
        .ok()
        .filter(|o| o.status.success())
        .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
        .unwrap_or_else(|| "no git commit".to_string());
    let workers = if workers == 1 { "1 worker".to_string() } else { format!("{workers} workers") };
    format!("`{command}`, zigringvth {} at commit {commit}, {ngspice}, {workers}, {date}", env!("CARGO_PKG_VERSION"))
}

pub fn write_file(path: &std::path::Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(origin: Origin, truth: (f64, f64), inferred: Result<(f64, f64), &str>) -> Row {
        Row {
            name: "s".into(),
            origin,
            truth: State { dvtp: truth.0, dvtn: truth.1 },
            periods: [1.0; 3],
            last_interval: false,
            inferred: inferred.map(|s| State { dvtp: s.0, dvtn: s.1 }).map_err(|e| e.to_string()),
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
            rows: vec![
                row(Origin::OffGrid, (0.01, 0.02), Ok((0.0105, 0.0180))),
                row(Origin::OffGrid, (0.03, -0.02), Ok((0.0290, -0.0201))),
                row(Origin::Fresh, (0.0, 0.0), Ok((0.009, 0.0))),
                row(Origin::Aged { seconds_e: 7 }, (0.029, 0.0), Err("outside")),
            ],
        };
        let (p, n) = acceptance.worst_mv();
        assert!((p.unwrap() - 1.0).abs() < 1e-9);
        assert!((n.unwrap() - 2.0).abs() < 1e-9);
        assert_eq!(acceptance.unsolved(), 1);
        let figures = acceptance.figures();
        assert!(figures.contains("single_worst_dvtp_mv = 1.0000\n"), "{figures}");
        assert!(figures.contains("single_worst_dvtn_mv = 2.0000\n"));
        assert!(figures.contains("unsolved_states = 1\n"));
    }

    #[test]
    fn no_solved_state_prints_no_worst_figure() {
        let acceptance = Acceptance { rows: vec![row(Origin::OffGrid, (0.01, 0.02), Err("no convergence"))] };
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
