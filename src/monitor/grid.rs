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
    Calibration::from_grid(geometry.clone(), grid.tp.clone(), grid.tn.clone(), &t0, &t12, generator, run)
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

    #[test]
    fn agreement_limit_is_0_1_mv() {
        let path = std::path::Path::new("calibration/test.toml");
        assert!(check_agreement(0.0999e-3, path).is_ok());
        assert!(check_agreement(0.1001e-3, path).is_err());
        assert!(check_agreement(f64::NAN, path).is_err());
    }
}
