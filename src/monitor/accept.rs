// Acceptance run

use crate::monitor::calibration::{Calibration, Half};
use crate::monitor::grid::t0_t12;
use crate::monitor::invert;
use crate::monitor::ring::RingPlan;
use crate::monitor::states::{self, State};
use crate::report::stats::worst;
use crate::sim::pool::Pool;
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::fmt::Write as _;
use std::path::Path;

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
    /// Seed of the off-grid draw
    pub seed: u64,
    pub rows: Vec<Row>,
}

/// Where the acceptance states come from: the grid axis, the random draw and the ageing shifts
#[derive(Debug, Clone, PartialEq)]
pub struct AcceptanceSet {
    pub grid: Vec<f64>,
    pub count: usize,
    pub seed: u64,
    /// (stress time in s, dVtp in V)
    pub ageing: Vec<(f64, f64)>,
}

/// The acceptance states: off-grid draws, the fresh state and every ageing state
pub fn acceptance_states(set: &AcceptanceSet) -> Vec<(String, Origin, State)> {
    let grid = &set.grid;
    let mut states: Vec<(String, Origin, State)> = states::off_grid_states(grid, grid, set.count, set.seed)
        .into_iter()
        .enumerate()
        .map(|(i, s)| (format!("random {:02}", i + 1), Origin::OffGrid, s))
        .collect();
    states.push(("fresh".into(), Origin::Fresh, State { dvtp: 0.0, dvtn: 0.0 }));
    for &(seconds, dvtp) in &set.ageing {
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
    set: &AcceptanceSet,
    plan: &RingPlan,
    pool: &Pool,
    calibration: &Calibration,
    calibration_file: &str,
    run: &str,
) -> Result<Acceptance> {
    if calibration.geometry != plan.geometry {
        bail!(
            "the calibration is for {:?}, the configuration asks for {:?}",
            calibration.geometry,
            plan.geometry
        );
    }
    let named = acceptance_states(set);
    let states: Vec<State> = named.iter().map(|n| n.2).collect();
    let periods = plan.periods(pool, "acceptance rings", &states)?;
    let grid = &set.grid;
    let rows = named
        .into_iter()
        .zip(periods)
        .map(|((name, origin, truth), periods)| {
            let (single, split) = read_row(calibration, plan.geometry.stages, periods);
            let last_interval = states::in_last_interval(truth, grid, grid);
            Row { name, origin, truth, periods, last_interval, single, split }
        })
        .collect();
    Ok(Acceptance { run: run.to_string(), calibration: calibration_file.to_string(), seed: set.seed, rows })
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
    fn figures_cover_off_grid_states_and_count_every_unsolved_one() {
        let acceptance = Acceptance {
            run: "test".into(),
            calibration: "test".into(),
            seed: 1,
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
            seed: 1,
            rows: vec![row(Origin::OffGrid, (0.01, 0.02), Err("no convergence"), Err("no half"))],
        };
        let figures = acceptance.figures();
        assert!(!figures.contains("worst"), "{figures}");
        assert!(figures.contains("unsolved_states = 1"));
    }

    #[test]
    fn acceptance_record_round_trips_and_garbled_fails() {
        let acceptance = Acceptance {
            run: "run".into(),
            calibration: "calibration/x.toml".into(),
            seed: 17,
            rows: vec![
                row(Origin::OffGrid, (0.01, 0.02), Ok((0.0105, 0.0180)), Ok((0.0097, 0.0203))),
                row(Origin::Aged { seconds_e: 7 }, (0.029, 0.0), Err("outside"), Err("no half")),
            ],
        };
        let dir = std::env::temp_dir().join(format!("zigringvth-accept-{}", std::process::id()));
        let path = dir.join("inversion.json");
        acceptance.write_json(&path).unwrap();
        assert_eq!(Acceptance::read_json(&path).unwrap(), acceptance);
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("\"seed\": 17"), "{text}");
        std::fs::write(&path, text.replace("\"seed\": 17,", "")).unwrap();
        assert!(Acceptance::read_json(&path).is_err(), "a record without its seed");
        std::fs::write(&path, "{\"run\": 3}").unwrap();
        assert!(Acceptance::read_json(&path).is_err());
        assert!(Acceptance::read_json(&dir.join("absent.json")).is_err());
    }

}
