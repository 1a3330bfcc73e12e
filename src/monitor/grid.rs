// Ring grid and calibration

use crate::monitor::calibration::{Calibration, Domain, Geometry};
use crate::monitor::invert;
use crate::monitor::ring::RingPlan;
use crate::monitor::states::State;
use crate::sim::pool::Pool;
use anyhow::{Result, bail};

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

/// Simulate the three rings at every point of a square grid of shifts
pub fn run_grid(values: &[f64], plan: &RingPlan, pool: &Pool) -> Result<GridData> {
    let mut states = Vec::new();
    for &dvtp in values {
        for &dvtn in values {
            states.push(State { dvtp, dvtn });
        }
    }
    let results = plan.results(pool, "ring grid", &states)?;
    let simulated_periods = results.iter().flatten().map(|r| r.periods.len()).sum();
    let flat: Vec<[f64; 3]> = results.iter().map(|r| [r[0].period, r[1].period, r[2].period]).collect();
    let periods = flat.chunks(values.len()).map(|row| row.to_vec()).collect();
    Ok(GridData { tp: values.to_vec(), tn: values.to_vec(), periods, simulated_periods })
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

pub fn calibrate(geometry: &Geometry, grid: &GridData, generator: &str, run: &str) -> Result<Calibration> {
    let (t0, t12) = surfaces(geometry.stages, &grid.periods)?;
    let (tp, tn, periods) = (grid.tp.clone(), grid.tn.clone(), grid.periods.clone());
    Calibration::from_grid(geometry.clone(), tp, tn, periods, &t0, &t12, generator, run)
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
pub fn calibration_agreement(grid: &GridData, first: &Calibration, second: &Calibration) -> Result<f64> {
    if first.geometry != second.geometry {
        bail!("the calibrations are for different geometries: {:?} and {:?}", first.geometry, second.geometry);
    }
    let mut worst: f64 = 0.0;
    for (i, row) in grid.periods.iter().enumerate() {
        for (j, periods) in row.iter().enumerate() {
            let target = t0_t12(first.geometry.stages, periods)?;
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

/// The grid of the periods stored in a calibration
pub fn stored_grid(calibration: &Calibration) -> GridData {
    GridData {
        tp: calibration.tp.clone(),
        tn: calibration.tn.clone(),
        periods: calibration.periods.clone(),
        simulated_periods: 0,
    }
}

/// The committed calibration must be of the configured geometry and grid, or the sample would compare other rings
pub fn check_layout(
    calibration: &Calibration,
    geometry: &Geometry,
    values: &[f64],
    committed: &std::path::Path,
) -> Result<()> {
    if calibration.geometry != *geometry {
        bail!(
            "{} is a calibration of {:?}, but the configuration asks for {:?}",
            committed.display(),
            calibration.geometry,
            geometry
        );
    }
    if calibration.tp != values || calibration.tn != values {
        bail!(
            "the grid of {} (tp {:?}, tn {:?}) is not the configuration's ({values:?} on both axes)",
            committed.display(),
            calibration.tp,
            calibration.tn
        );
    }
    Ok(())
}

/// Grid indices (row, column) of the sample: the four corners, the four edge midpoints and the centre
pub fn sample_points(rows: usize, columns: usize) -> Vec<(usize, usize)> {
    let picks = |count: usize| [0, count / 2, count - 1];
    picks(rows).into_iter().flat_map(|row| picks(columns).map(|column| (row, column))).collect()
}

/// Ring periods simulated at one grid point of the sample, in seconds
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SamplePoint {
    pub row: usize,
    pub column: usize,
    pub periods: [f64; 3],
}

/// Simulate the three rings at the sample points of a calibration's grid
pub fn run_sample(calibration: &Calibration, plan: &RingPlan, pool: &Pool) -> Result<Vec<SamplePoint>> {
    let points = sample_points(calibration.tp.len(), calibration.tn.len());
    let states: Vec<State> =
        points.iter().map(|&(row, column)| State { dvtp: calibration.tp[row], dvtn: calibration.tn[column] }).collect();
    let periods = plan.periods(pool, "calibration sample", &states)?;
    Ok(points.into_iter().zip(periods).map(|((row, column), periods)| SamplePoint { row, column, periods }).collect())
}

/// Largest relative difference allowed between a period of the sample and the stored one
pub const SAMPLE_LIMIT: f64 = 1e-5;

/// Largest relative difference of the sample from the stored periods, if every one is within the limit
pub fn check_sample(calibration: &Calibration, sample: &[SamplePoint], committed: &std::path::Path) -> Result<f64> {
    let mut worst: f64 = 0.0;
    for (row, column) in sample_points(calibration.tp.len(), calibration.tn.len()) {
        let place = format!("({:+.0}, {:+.0}) mV", calibration.tp[row] * 1e3, calibration.tn[column] * 1e3);
        let Some(point) = sample.iter().find(|p| (p.row, p.column) == (row, column)) else {
            bail!("the calibration sample has no run at the grid point {place}");
        };
        for (ring, kind) in crate::monitor::ring::KINDS.into_iter().enumerate() {
            let (simulated, stored) = (point.periods[ring], calibration.periods[row][column][ring]);
            let difference = (simulated - stored).abs() / stored;
            if !(difference <= SAMPLE_LIMIT) {
                bail!(
                    "the {} ring at the grid point {place} has a period of {simulated:e} s, but {} stores {stored:e} s \
                     (relative difference {difference:.3e}, limit {SAMPLE_LIMIT:e}); run `zigringvth calibrate` and \
                     commit the file if the change is intended",
                    kind.name(),
                    committed.display()
                );
            }
            worst = worst.max(difference);
        }
    }
    Ok(worst)
}

// Allow 1e-12 of each coefficient. The refit matches exactly on this build, but another compiler or library
// may round an ulp or so differently, and a change in the data shows about 800 times larger in the most
// sensitive coefficient. Moving any one stored period of the committed calibration by 1e-11 of itself moves
// some coefficient by 8e-9 of itself or more, so such a change still fails.
/// Largest relative difference allowed between a refit coefficient and the committed one
pub const REFIT_LIMIT: f64 = 1e-12;

pub fn check_refit(committed: &Calibration, refit: &Calibration, path: &std::path::Path) -> Result<()> {
    if committed.split.row != refit.split.row {
        bail!(
            "refitting the periods stored in {} shares row {} between the halves, but the file names row {}",
            path.display(),
            refit.split.row,
            committed.split.row
        );
    }
    for ((name, kept), (_, fresh)) in committed.surfaces().into_iter().zip(refit.surfaces()) {
        for (j, (kept_row, fresh_row)) in kept.b.iter().zip(&fresh.b).enumerate() {
            for (i, (&kept, &fresh)) in kept_row.iter().zip(fresh_row).enumerate() {
                let scale = kept.abs().max(fresh.abs());
                if !((fresh - kept).abs() <= REFIT_LIMIT * scale) {
                    bail!(
                        "refitting the periods stored in {} gives {name}.b[{j}][{i}] = {fresh:e}, but the file holds \
                         {kept:e} (relative difference {:.1e}, limit {REFIT_LIMIT:e}); run `zigringvth calibrate` and \
                         commit the file if the change is intended",
                        path.display(),
                        (fresh - kept).abs() / scale
                    );
                }
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn geometry() -> Geometry {
        Geometry { stages: 11, k: 10, m: 30, vdd: 1.8 }
    }

    /// Grid periods of two known quadratic surfaces, moved along dVtp by an offset
    fn synthetic_grid(offset: f64) -> GridData {
        let values: Vec<f64> = (0..9).map(|i| -0.1 + 0.025 * i as f64).collect();
        let n = geometry().stages as f64;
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
    fn t0_and_t12_from_periods_by_hand() {
        // n = 11, P0 = 11 ns, P1 = 22 ns, P2 = 5.5 ns: T0 = 1 ns, T12 = 2 - 0.5 = 1.5 ns
        let (t0, t12) = t0_t12(11, &[11e-9, 22e-9, 5.5e-9]).unwrap();
        assert!((t0 - 1.0).abs() < 1e-12);
        assert!((t12 - 1.5).abs() < 1e-12);
        assert!(t0_t12(11, &[11e-9, f64::NAN, 5.5e-9]).is_err());
    }

    #[test]
    fn agreement_measures_a_known_offset() {
        let grid = synthetic_grid(0.0);
        let moved = synthetic_grid(5e-5);
        let first = calibrate(&geometry(), &grid, "test", "test").unwrap();
        let second = calibrate(&geometry(), &moved, "test", "test").unwrap();
        assert!(calibration_agreement(&grid, &first, &first).unwrap() < 1e-9);
        let worst = calibration_agreement(&grid, &first, &second).unwrap();
        assert!((worst - 5e-5).abs() < 1e-7, "{worst}");
        let worst = calibration_agreement(&grid, &second, &first).unwrap();
        assert!((worst - 5e-5).abs() < 1e-7, "{worst}");
    }

    #[test]
    fn agreement_covers_the_split_fit() {
        let grid = synthetic_grid(0.0);
        let first = calibrate(&geometry(), &grid, "test", "test").unwrap();
        let mut second = first.clone();
        second.split.lower.t0.b[0][0] += 1e-4;
        let worst = calibration_agreement(&grid, &first, &second).unwrap();
        assert!(worst > 1e-5, "{worst}");
        let worst = calibration_agreement(&grid, &second, &first).unwrap();
        assert!(worst > 1e-5, "{worst}");
    }

    fn synthetic_calibration() -> Calibration {
        calibrate(&geometry(), &synthetic_grid(0.0), "test", "test").unwrap()
    }

    /// The stored periods at the sample points, each scaled by its own factor
    fn scaled_sample(calibration: &Calibration, factor: impl Fn(usize, usize, usize) -> f64) -> Vec<SamplePoint> {
        sample_points(calibration.tp.len(), calibration.tn.len())
            .into_iter()
            .map(|(row, column)| SamplePoint {
                row,
                column,
                periods: std::array::from_fn(|ring| calibration.periods[row][column][ring] * factor(row, column, ring)),
            })
            .collect()
    }

    #[test]
    fn sample_is_the_corners_the_edge_midpoints_and_the_centre() {
        eprintln!("grid: sample points of a 9×9 and a 5×7 grid");
        let points = sample_points(9, 9);
        assert_eq!(points, [(0, 0), (0, 4), (0, 8), (4, 0), (4, 4), (4, 8), (8, 0), (8, 4), (8, 8)]);
        assert_eq!(sample_points(5, 7), [(0, 0), (0, 3), (0, 6), (2, 0), (2, 3), (2, 6), (4, 0), (4, 3), (4, 6)]);
    }

    #[test]
    fn sample_period_just_inside_and_just_past_the_limit() {
        eprintln!("grid: sample periods 0.999e-5 and 1.001e-5 from the stored ones, both signs, every ring");
        let calibration = synthetic_calibration();
        let path = std::path::Path::new("calibration/test.toml");
        check_sample(&calibration, &scaled_sample(&calibration, |_, _, _| 1.0), path).unwrap();
        for sign in [1.0, -1.0] {
            let inside = scaled_sample(&calibration, |_, _, _| 1.0 + sign * 0.999e-5);
            check_sample(&calibration, &inside, path).unwrap();
            for (ring, name) in ["base", "pmos-scaled", "nmos-scaled"].into_iter().enumerate() {
                let past = scaled_sample(&calibration, |row, column, moved| {
                    if (row, column, moved) == (8, 4, ring) { 1.0 + sign * 1.001e-5 } else { 1.0 }
                });
                let message = check_sample(&calibration, &past, path).unwrap_err().to_string();
                eprintln!("  refused: {message}");
                let stored = calibration.periods[8][4][ring];
                for part in [
                    format!("the {name} ring at the grid point (+100, +0) mV"),
                    format!("{:e} s", past[7].periods[ring]),
                    format!("stores {stored:e} s"),
                    "calibration/test.toml".to_string(),
                    "run `zigringvth calibrate`".to_string(),
                ] {
                    assert!(message.contains(&part), "{message} lacks {part}");
                }
            }
        }
    }

    #[test]
    fn sample_difference_is_the_largest_in_either_order() {
        eprintln!("grid: largest sample difference with 3e-6 and 5e-6 at two points, both orders");
        let calibration = synthetic_calibration();
        let path = std::path::Path::new("calibration/test.toml");
        for (first, second) in [(3e-6, 5e-6), (5e-6, 3e-6)] {
            let sample = scaled_sample(&calibration, |row, column, ring| match (row, column, ring) {
                (0, 0, 2) => 1.0 + first,
                (8, 8, 0) => 1.0 - second,
                _ => 1.0,
            });
            let worst = check_sample(&calibration, &sample, path).unwrap();
            assert!((worst - 5e-6).abs() < 1e-12, "{worst}");
        }
    }

    #[test]
    fn sample_with_a_missing_or_garbled_point_fails() {
        eprintln!("grid: sample without the centre, and with a NaN period");
        let calibration = synthetic_calibration();
        let path = std::path::Path::new("calibration/test.toml");
        let mut sample = scaled_sample(&calibration, |_, _, _| 1.0);
        sample.remove(4);
        let message = check_sample(&calibration, &sample, path).unwrap_err().to_string();
        assert!(message.contains("no run at the grid point (+0, +0) mV"), "{message}");
        assert!(check_sample(&calibration, &[], path).is_err());

        let garbled =
            scaled_sample(&calibration, |row, column, ring| if (row, column, ring) == (0, 8, 1) { f64::NAN } else { 1.0 });
        assert!(check_sample(&calibration, &garbled, path).is_err());
    }

    #[test]
    fn refit_of_the_stored_periods_must_give_the_committed_coefficients() {
        eprintln!("grid: refit of unchanged and of moved stored periods, both orders");
        let path = std::path::Path::new("calibration/test.toml");
        let committed = synthetic_calibration();
        let refit = calibrate(&committed.geometry, &stored_grid(&committed), "refit", "refit").unwrap();
        check_refit(&committed, &refit, path).unwrap();

        // one stored period moved by 1e-9 of itself
        let mut moved = stored_grid(&committed);
        moved.periods[6][2][1] *= 1.0 + 1e-9;
        let refit = calibrate(&committed.geometry, &moved, "refit", "refit").unwrap();
        for (first, second) in [(&committed, &refit), (&refit, &committed)] {
            let message = check_refit(first, second, path).unwrap_err().to_string();
            eprintln!("  refused: {message}");
            assert!(message.contains("calibration/test.toml"), "{message}");
            assert!(message.contains("run `zigringvth calibrate`"), "{message}");
        }
    }

    #[test]
    fn refit_coefficient_just_inside_and_just_past_the_limit() {
        eprintln!("grid: one coefficient 0.9e-12 and 1.1e-12 from the committed one, both orders");
        let path = std::path::Path::new("calibration/test.toml");
        let committed = synthetic_calibration();
        let mut inside = committed.clone();
        inside.split.upper.t12.b[1][2] *= 1.0 + 0.9e-12;
        check_refit(&committed, &inside, path).unwrap();
        check_refit(&inside, &committed, path).unwrap();
        let mut past = committed.clone();
        past.split.upper.t12.b[1][2] *= 1.0 + 1.1e-12;
        for (first, second) in [(&committed, &past), (&past, &committed)] {
            let message = check_refit(first, second, path).unwrap_err().to_string();
            assert!(message.contains("split.upper.t12.b[1][2]"), "{message}");
        }
        let mut garbled = committed.clone();
        garbled.t0.b[0][0] = f64::NAN;
        assert!(check_refit(&committed, &garbled, path).is_err());
        let mut other_row = committed.clone();
        other_row.split.row = 3;
        assert!(check_refit(&committed, &other_row, path).is_err());
    }

    #[test]
    fn calibration_of_another_geometry_or_grid_fails_the_layout_check() {
        eprintln!("grid: calibration against another geometry and another grid");
        let path = std::path::Path::new("calibration/test.toml");
        let calibration = synthetic_calibration();
        let values = calibration.tp.clone();
        check_layout(&calibration, &geometry(), &values, path).unwrap();
        let other = Geometry { m: 40, ..geometry() };
        let message = check_layout(&calibration, &other, &values, path).unwrap_err().to_string();
        assert!(message.contains("configuration asks"), "{message}");
        let shorter: Vec<f64> = values.iter().copied().step_by(2).collect();
        assert!(check_layout(&calibration, &geometry(), &shorter, path).is_err());
        let mut moved = values.clone();
        moved[3] += 1e-6;
        assert!(check_layout(&calibration, &geometry(), &moved, path).is_err());
    }

    #[test]
    fn agreement_limit_is_0_1_mv() {
        let path = std::path::Path::new("calibration/test.toml");
        assert!(check_agreement(0.0999e-3, path).is_ok());
        assert!(check_agreement(0.1001e-3, path).is_err());
        assert!(check_agreement(f64::NAN, path).is_err());
    }
}
