// Threshold-shift inversion

use std::fmt;

use anyhow::{Result, bail};

use crate::calibration::{Calibration, Domain};
use crate::fit::Nested;

pub const MAX_ITERATIONS: usize = 50;
pub const STEP_TOLERANCE: f64 = 1e-6;
pub const ROOT_AGREEMENT: f64 = 1e-5;
pub const STEP_LIMIT: f64 = 0.5;
pub const SIGN_LATTICE: usize = 33;
pub const SINGULAR_RATIO: f64 = 1e-12;

/// Periods (T0, T12) in ns from ring frequencies in Hz.
pub fn periods(stages: usize, f0: f64, f1: f64, f2: f64) -> Result<(f64, f64)> {
    if stages == 0 {
        bail!("ring has 0 stages");
    }
    for (name, frequency) in [("F0", f0), ("F1", f1), ("F2", f2)] {
        if !frequency.is_finite() || frequency <= 0.0 {
            bail!("ring frequency {name} is {frequency} Hz, a positive finite value is needed");
        }
    }
    let n = stages as f64;
    let t0 = 1e9 / (n * f0);
    let t12 = 1e9 / (n * f1) - 1e9 / (n * f2);
    Ok((t0, t12))
}

#[derive(Debug, Clone, PartialEq)]
pub enum InversionError {
    Garbled(String),
    OutsideDomain { dvtp: f64, dvtn: f64 },
    NoConvergence { iterations: usize, dvtp: f64, dvtn: f64 },
    NotUnique(String),
}

impl fmt::Display for InversionError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            InversionError::Garbled(message) => write!(f, "The measurement is garbled ({message})."),
            InversionError::OutsideDomain { dvtp, dvtn } => write!(
                f,
                "The solution ΔVtp = {:.4} mV, ΔVtn = {:.4} mV lies outside the calibrated grid.",
                dvtp * 1e3,
                dvtn * 1e3
            ),
            InversionError::NoConvergence { iterations, dvtp, dvtn } => write!(
                f,
                "Newton's method did not converge after {iterations} iterations. \
                 The last estimate was ΔVtp = {:.4} mV, ΔVtn = {:.4} mV.",
                dvtp * 1e3,
                dvtn * 1e3
            ),
            InversionError::NotUnique(message) => write!(f, "The solution is not unique. {message}"),
        }
    }
}

impl std::error::Error for InversionError {}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Solution {
    pub dvtp: f64,
    pub dvtn: f64,
    pub iterations: usize,
}

/// Determinant of the (T0, T12) Jacobian, the size of its two products and the Jacobian itself.
fn determinant(t0: &Nested, t12: &Nested, tp: f64, tn: f64) -> (f64, f64, [[f64; 2]; 2]) {
    let (a, b) = t0.gradient(tp, tn);
    let (c, d) = t12.gradient(tp, tn);
    (a * d - b * c, (a * d).abs() + (b * c).abs(), [[a, b], [c, d]])
}

fn is_singular(det: f64, scale: f64) -> bool {
    !det.is_finite() || det.abs() <= SINGULAR_RATIO * scale
}

/// Scales a Newton step down so neither component exceeds half the domain span on its axis.
fn limit_step(step: (f64, f64), domain: &Domain) -> (f64, f64) {
    let limit_tp = STEP_LIMIT * (domain.tp_max - domain.tp_min);
    let limit_tn = STEP_LIMIT * (domain.tn_max - domain.tn_min);
    let factor = [(step.0.abs(), limit_tp), (step.1.abs(), limit_tn)]
        .into_iter()
        .filter(|&(size, limit)| size > limit)
        .map(|(size, limit)| limit / size)
        .fold(1.0, f64::min);
    (step.0 * factor, step.1 * factor)
}

pub fn newton(
    t0: &Nested,
    t12: &Nested,
    domain: &Domain,
    target: (f64, f64),
    start: (f64, f64),
) -> Result<(f64, f64, usize), InversionError> {
    let (mut tp, mut tn) = start;
    for iteration in 1..=MAX_ITERATIONS {
        let stalled = |tp, tn| InversionError::NoConvergence {
            iterations: iteration,
            dvtp: tp,
            dvtn: tn,
        };

        // solve J·step = -residual
        let residual = (t0.value(tp, tn) - target.0, t12.value(tp, tn) - target.1);
        let (det, scale, [[a, b], [c, d]]) = determinant(t0, t12, tp, tn);
        if is_singular(det, scale) {
            return Err(stalled(tp, tn));
        }
        let full = (
            (-d * residual.0 + b * residual.1) / det,
            (c * residual.0 - a * residual.1) / det,
        );
        if !full.0.is_finite() || !full.1.is_finite() {
            return Err(stalled(tp, tn));
        }

        // take the limited step
        let step = limit_step(full, domain);
        tp += step.0;
        tn += step.1;

        // stop once the step is below tolerance
        if step.0.abs().max(step.1.abs()) < STEP_TOLERANCE {
            if !domain.contains(tp, tn) {
                return Err(InversionError::OutsideDomain { dvtp: tp, dvtn: tn });
            }
            return Ok((tp, tn, iteration));
        }
    }
    Err(InversionError::NoConvergence {
        iterations: MAX_ITERATIONS,
        dvtp: tp,
        dvtn: tn,
    })
}

/// Refuses a calibration whose Jacobian determinant is zero or changes sign on the domain.
pub fn jacobian_sign_check(cal: &Calibration) -> Result<(), InversionError> {
    let domain = cal.domain();
    let last = (SIGN_LATTICE - 1) as f64;
    let mut first_sign = 0.0;
    for row in 0..SIGN_LATTICE {
        let tp = domain.tp_min + (domain.tp_max - domain.tp_min) * row as f64 / last;
        for column in 0..SIGN_LATTICE {
            let tn = domain.tn_min + (domain.tn_max - domain.tn_min) * column as f64 / last;
            let (det, scale, _) = determinant(&cal.t0, &cal.t12, tp, tn);
            let place = format!("ΔVtp = {:.3} mV, ΔVtn = {:.3} mV", tp * 1e3, tn * 1e3);
            if is_singular(det, scale) {
                return Err(InversionError::NotUnique(format!(
                    "The Jacobian determinant of (T0, T12) is zero at {place}."
                )));
            }
            if first_sign == 0.0 {
                first_sign = det.signum();
            } else if det.signum() != first_sign {
                return Err(InversionError::NotUnique(format!(
                    "The Jacobian determinant of (T0, T12) changes sign at {place}."
                )));
            }
        }
    }
    Ok(())
}

/// Solves for (ΔVtp, ΔVtn) and confirms that Newton reaches the same root from every corner.
pub fn invert(cal: &Calibration, t0_ns: f64, t12_ns: f64) -> Result<Solution, InversionError> {
    if !t0_ns.is_finite() || !t12_ns.is_finite() {
        return Err(InversionError::Garbled(format!("T0 = {t0_ns} ns, T12 = {t12_ns} ns")));
    }
    jacobian_sign_check(cal)?;

    // solve from the grid centre
    let domain = cal.domain();
    let target = (t0_ns, t12_ns);
    let centre = (
        0.5 * (domain.tp_min + domain.tp_max),
        0.5 * (domain.tn_min + domain.tn_max),
    );
    let (dvtp, dvtn, iterations) = newton(&cal.t0, &cal.t12, &domain, target, centre)?;

    // repeat from the corners
    let starts = [
        centre,
        (domain.tp_min, domain.tn_min),
        (domain.tp_min, domain.tn_max),
        (domain.tp_max, domain.tn_min),
        (domain.tp_max, domain.tn_max),
    ];
    let mut roots = Vec::with_capacity(starts.len());
    for start in starts {
        match newton(&cal.t0, &cal.t12, &domain, target, start) {
            Ok((tp, tn, _)) => roots.push((tp, tn)),
            Err(error) => {
                return Err(InversionError::NotUnique(format!(
                    "Newton started at ΔVtp = {:.1} mV, ΔVtn = {:.1} mV fails although the start at the centre converges. {error}",
                    start.0 * 1e3,
                    start.1 * 1e3
                )));
            }
        }
    }

    // compare the roots
    let spread = |pick: fn(&(f64, f64)) -> f64| {
        let low = roots.iter().map(pick).fold(f64::INFINITY, f64::min);
        let high = roots.iter().map(pick).fold(f64::NEG_INFINITY, f64::max);
        high - low
    };
    let (spread_tp, spread_tn) = (spread(|root| root.0), spread(|root| root.1));
    if spread_tp > ROOT_AGREEMENT || spread_tn > ROOT_AGREEMENT {
        return Err(InversionError::NotUnique(format!(
            "Newton started at the centre and the corners reaches roots spread over {:.4} mV in ΔVtp \
             and {:.4} mV in ΔVtn.",
            spread_tp * 1e3,
            spread_tn * 1e3
        )));
    }
    Ok(Solution { dvtp, dvtn, iterations })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::calibration::Geometry;

    const GRID: Domain = Domain {
        tp_min: -0.1,
        tp_max: 0.1,
        tn_min: -0.1,
        tn_max: 0.1,
    };

    fn t0_surface() -> Nested {
        Nested {
            b: [[0.9, 1.6, 2.2], [1.1, 0.4, -0.8], [2.5, -1.2, 0.7]],
        }
    }

    fn t12_surface() -> Nested {
        Nested {
            b: [[-0.05, 2.4, -1.5], [-1.9, 0.3, 0.6], [0.8, 0.5, -0.9]],
        }
    }

    fn calibration(t0: Nested, t12: Nested) -> Calibration {
        let axis: Vec<f64> = (-4..=4).map(|k| k as f64 * 0.025).collect();
        Calibration {
            generator: "test".into(),
            run: "test".into(),
            geometry: Geometry {
                stages: 11,
                k: 4,
                m: 4,
                vdd: 1.8,
            },
            tp: axis.clone(),
            tn: axis,
            t0,
            t12,
        }
    }

    fn target_at(tp: f64, tn: f64) -> (f64, f64) {
        (t0_surface().value(tp, tn), t12_surface().value(tp, tn))
    }

    #[test]
    fn periods_by_hand() {
        eprintln!("invert: periods at n = 11");
        let (t0, t12) = periods(11, 1e8, 2e8, 5e7).unwrap();
        assert!((t0 - 10.0 / 11.0).abs() < 1e-12, "T0 = {t0}");
        assert!((t12 - (5.0 / 11.0 - 20.0 / 11.0)).abs() < 1e-12, "T12 = {t12}");
        assert!((t12 + 1.363_636_363_636).abs() < 1e-9, "T12 = {t12}");
    }

    #[test]
    fn periods_refuse_bad_input() {
        eprintln!("invert: periods refuse bad input");
        assert!(periods(0, 1e8, 2e8, 5e7).is_err());
        assert!(periods(11, 0.0, 2e8, 5e7).is_err());
        assert!(periods(11, 1e8, -2e8, 5e7).is_err());
        assert!(periods(11, 1e8, 2e8, f64::NAN).is_err());
        assert!(periods(11, f64::INFINITY, 2e8, 5e7).is_err());
    }

    #[test]
    fn newton_recovers_known_root() {
        eprintln!("invert: Newton on a known root");
        let (tp, tn) = (0.0371, -0.0614);
        let (got_tp, got_tn, iterations) =
            newton(&t0_surface(), &t12_surface(), &GRID, target_at(tp, tn), (0.0, 0.0)).unwrap();
        assert!(
            (got_tp - tp).abs() < 1e-9 && (got_tn - tn).abs() < 1e-9,
            "({got_tp}, {got_tn})"
        );
        assert!(iterations <= 10, "{iterations} iterations");
    }

    #[test]
    fn newton_refuses_root_just_outside() {
        eprintln!("invert: root 0.1 mV outside the domain");
        for (tp, tn) in [(0.1001, 0.02), (-0.1001, 0.02), (0.03, 0.1001), (0.03, -0.1001)] {
            let result = newton(&t0_surface(), &t12_surface(), &GRID, target_at(tp, tn), (0.0, 0.0));
            match result {
                Err(InversionError::OutsideDomain { dvtp, dvtn }) => {
                    assert!((dvtp - tp).abs() < 1e-9 && (dvtn - tn).abs() < 1e-9);
                }
                other => panic!("expected OutsideDomain for ({tp}, {tn}), got {other:?}"),
            }
        }
    }

    #[test]
    fn newton_solves_root_just_inside() {
        eprintln!("invert: root 0.1 mV inside the domain");
        for (tp, tn) in [(0.0999, 0.02), (-0.0999, 0.02), (0.03, 0.0999), (0.03, -0.0999)] {
            let (got_tp, got_tn, _) =
                newton(&t0_surface(), &t12_surface(), &GRID, target_at(tp, tn), (0.0, 0.0)).unwrap();
            assert!((got_tp - tp).abs() < 1e-9 && (got_tn - tn).abs() < 1e-9);
        }
    }

    #[test]
    fn newton_reports_singular_jacobian() {
        eprintln!("invert: singular Jacobian");
        let t0 = Nested {
            b: [[1.0, 2.0, 0.0], [3.0, 0.0, 0.0], [0.0, 0.0, 0.0]],
        };
        let t12 = Nested {
            b: [[0.5, 4.0, 0.0], [6.0, 0.0, 0.0], [0.0, 0.0, 0.0]],
        };
        let result = newton(&t0, &t12, &GRID, (1.1, 0.7), (0.0, 0.0));
        assert!(
            matches!(result, Err(InversionError::NoConvergence { .. })),
            "{result:?}"
        );
    }

    #[test]
    fn newton_limits_the_step() {
        eprintln!("invert: step limit");
        assert_eq!(limit_step((0.04, -0.03), &GRID), (0.04, -0.03));
        let (tp, tn) = limit_step((0.4, -0.1), &GRID);
        assert!((tp - 0.1).abs() < 1e-15 && (tn + 0.025).abs() < 1e-15, "({tp}, {tn})");
        let (tp, tn) = limit_step(
            (0.05, 0.3),
            &Domain {
                tp_min: -0.1,
                tp_max: 0.1,
                tn_min: 0.0,
                tn_max: 0.1,
            },
        );
        assert!(
            (tp - 0.05 / 6.0).abs() < 1e-15 && (tn - 0.05).abs() < 1e-15,
            "({tp}, {tn})"
        );

        // A linear pair lands on its root in one full step, so the clipped first step costs one extra iteration.
        let t0 = Nested {
            b: [[10.0, 1.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0]],
        };
        let t12 = Nested {
            b: [[2.0, 0.0, 0.0], [1.0, 0.0, 0.0], [0.0, 0.0, 0.0]],
        };
        let (tp, tn, iterations) = newton(&t0, &t12, &GRID, (10.09, 2.0), (-0.1, -0.1)).unwrap();
        assert!((tp - 0.09).abs() < 1e-12 && tn.abs() < 1e-12, "({tp}, {tn})");
        assert_eq!(iterations, 3);
        let (_, _, iterations) = newton(&t0, &t12, &GRID, (10.09, 2.0), (0.0, -0.05)).unwrap();
        assert_eq!(iterations, 2);
    }

    #[test]
    fn sign_check_passes_monotone_pair() {
        eprintln!("invert: Jacobian sign check on a monotone pair");
        assert_eq!(jacobian_sign_check(&calibration(t0_surface(), t12_surface())), Ok(()));
    }

    #[test]
    fn sign_check_fails_folded_pair() {
        eprintln!("invert: Jacobian sign check on a folded pair");
        // T0 = tp + tn and T12 = tn + 15·tp² give det = 1 - 30·tp, which crosses zero off the lattice
        let t0 = Nested {
            b: [[0.0, 1.0, 0.0], [1.0, 0.0, 0.0], [0.0, 0.0, 0.0]],
        };
        let t12 = Nested {
            b: [[0.0, 0.0, 15.0], [1.0, 0.0, 0.0], [0.0, 0.0, 0.0]],
        };
        let result = jacobian_sign_check(&calibration(t0, t12));
        match result {
            Err(InversionError::NotUnique(message)) => {
                eprintln!("invert: refused with: {message}");
                assert!(message.contains("changes sign"), "{message}");
            }
            other => panic!("expected NotUnique, got {other:?}"),
        }
    }

    #[test]
    fn invert_solves_and_refuses_garbled() {
        eprintln!("invert: full inversion");
        let cal = calibration(t0_surface(), t12_surface());
        let (t0, t12) = target_at(-0.0433, 0.0581);
        let solution = invert(&cal, t0, t12).unwrap();
        assert!((solution.dvtp + 0.0433).abs() < 1e-9 && (solution.dvtn - 0.0581).abs() < 1e-9);

        for (t0, t12) in [(f64::NAN, t12), (t0, f64::INFINITY), (f64::NEG_INFINITY, f64::NAN)] {
            let result = invert(&cal, t0, t12);
            assert!(matches!(result, Err(InversionError::Garbled(_))), "{result:?}");
        }
    }
}
