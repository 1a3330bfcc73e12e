// Threshold-shift inversion

use std::fmt;

use anyhow::{Result, bail};

use crate::monitor::calibration::{Calibration, Domain, Half, Surfaces};
use crate::monitor::fit::Nested;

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

/// What ended a Newton run that did not converge
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Stop {
    IterationLimit,
    SingularJacobian,
    NonFiniteStep,
}

/// A Newton run that ended without converging: why, after how many steps, and how many of them the step limit cut
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stall {
    pub stop: Stop,
    pub steps: usize,
    pub limited_steps: usize,
}

impl Stall {
    fn cause(&self) -> String {
        let steps = match self.steps {
            0 => "at its start".to_string(),
            1 => "after 1 step".to_string(),
            n => format!("after {n} steps"),
        };
        match self.stop {
            Stop::IterationLimit => format!("did not converge in {} iterations", self.steps),
            Stop::SingularJacobian => format!("stopped at a singular Jacobian {steps}"),
            Stop::NonFiniteStep => format!("stopped at a step that is not finite {steps}"),
        }
    }

    /// The sentence on the step limit, with a leading space, or nothing when no step was cut
    fn limited(&self) -> String {
        let verb = if self.limited_steps == 1 { "was" } else { "were" };
        match (self.limited_steps, self.steps) {
            (0, _) => String::new(),
            (1, 1) => " Its only step was cut by the step limit, so the last iterate is not a reading.".to_string(),
            (cut, all) if cut == all => {
                format!(" All {all} steps were cut by the step limit, so the last iterate is not a reading.")
            }
            (cut, all) => format!(" {cut} of its {all} steps {verb} cut by the step limit."),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum InversionError {
    Garbled(String),
    OutsideDomain {
        dvtp: f64,
        dvtn: f64,
        /// None when Newton converged there
        stall: Option<Stall>,
        domain: &'static str,
        edge: String,
    },
    NoConvergence { dvtp: f64, dvtn: f64, stall: Stall },
    NotUnique(String),
    NoHalf(String),
}

impl fmt::Display for InversionError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let place = |dvtp: f64, dvtn: f64| format!("ΔVtp = {:.4} mV, ΔVtn = {:.4} mV", dvtp * 1e3, dvtn * 1e3);
        match self {
            InversionError::Garbled(message) => write!(f, "The measurement is garbled ({message})."),
            InversionError::OutsideDomain { dvtp, dvtn, stall: None, domain, edge } => write!(
                f,
                "The reading lies outside the {domain}: its root {} is beyond {edge}.",
                place(*dvtp, *dvtn)
            ),
            InversionError::OutsideDomain { dvtp, dvtn, stall: Some(stall), domain, edge } => write!(
                f,
                "The reading lies outside the {domain}: Newton's method {}, and its last iterate {} lies beyond {edge}.{}",
                stall.cause(),
                place(*dvtp, *dvtn),
                stall.limited()
            ),
            InversionError::NoConvergence { dvtp, dvtn, stall } => write!(
                f,
                "Newton's method {}. Its last iterate was {}.{}",
                stall.cause(),
                place(*dvtp, *dvtn),
                stall.limited()
            ),
            InversionError::NotUnique(message) => write!(f, "The solution is not unique. {message}"),
            InversionError::NoHalf(message) => write!(f, "No half of the split fit can be chosen: {message}"),
        }
    }
}

impl std::error::Error for InversionError {}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Solution {
    pub dvtp: f64,
    pub dvtn: f64,
    pub iterations: usize,
    /// Corner starts that ended outside the domain or did not converge; they do not fail the check
    pub starts_outside: usize,
}

/// Both fits' answers to one reading
#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    pub single: Result<Solution, InversionError>,
    pub split: Result<(Half, Solution), InversionError>,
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

fn outside(domain: &Domain, tp: f64, tn: f64, stall: Option<Stall>) -> InversionError {
    InversionError::OutsideDomain {
        dvtp: tp,
        dvtn: tn,
        stall,
        domain: domain.what,
        edge: domain.nearest_edge(tp, tn),
    }
}

fn stalled(domain: &Domain, stall: Stall, tp: f64, tn: f64) -> InversionError {
    if tp.is_finite() && tn.is_finite() && !domain.contains(tp, tn) {
        outside(domain, tp, tn, Some(stall))
    } else {
        InversionError::NoConvergence { dvtp: tp, dvtn: tn, stall }
    }
}

/// Newton's method on one pair of surfaces; a run that ends beyond the domain says so, converged or not
pub fn newton(
    t0: &Nested,
    t12: &Nested,
    domain: &Domain,
    target: (f64, f64),
    start: (f64, f64),
) -> Result<(f64, f64, usize), InversionError> {
    let (mut tp, mut tn) = start;
    let mut limited_steps = 0;
    for iteration in 1..=MAX_ITERATIONS {
        let stall = |stop| Stall { stop, steps: iteration - 1, limited_steps };

        // solve J·step = -residual
        let residual = (t0.value(tp, tn) - target.0, t12.value(tp, tn) - target.1);
        let (det, scale, [[a, b], [c, d]]) = determinant(t0, t12, tp, tn);
        if is_singular(det, scale) {
            return Err(stalled(domain, stall(Stop::SingularJacobian), tp, tn));
        }
        let full = (
            (-d * residual.0 + b * residual.1) / det,
            (c * residual.0 - a * residual.1) / det,
        );
        if !full.0.is_finite() || !full.1.is_finite() {
            return Err(stalled(domain, stall(Stop::NonFiniteStep), tp, tn));
        }

        // take the limited step
        let step = limit_step(full, domain);
        if step != full {
            limited_steps += 1;
        }
        tp += step.0;
        tn += step.1;

        // stop once the step is below tolerance
        if step.0.abs().max(step.1.abs()) < STEP_TOLERANCE {
            if !domain.contains(tp, tn) {
                return Err(outside(domain, tp, tn, None));
            }
            return Ok((tp, tn, iteration));
        }
    }
    let stall = Stall { stop: Stop::IterationLimit, steps: MAX_ITERATIONS, limited_steps };
    Err(stalled(domain, stall, tp, tn))
}

/// Refuses a pair of surfaces whose Jacobian determinant is zero or changes sign on the domain.
pub fn jacobian_sign_check(t0: &Nested, t12: &Nested, domain: &Domain) -> Result<(), InversionError> {
    let last = (SIGN_LATTICE - 1) as f64;
    let mut first_sign = 0.0;
    for row in 0..SIGN_LATTICE {
        let tp = domain.tp_min + (domain.tp_max - domain.tp_min) * row as f64 / last;
        for column in 0..SIGN_LATTICE {
            let tn = domain.tn_min + (domain.tn_max - domain.tn_min) * column as f64 / last;
            let (det, scale, _) = determinant(t0, t12, tp, tn);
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

/// Refuses a calibration whose single fit or either half has a Jacobian sign change on its domain.
pub fn check_calibration(cal: &Calibration) -> Result<(), InversionError> {
    jacobian_sign_check(&cal.t0, &cal.t12, &cal.domain())?;
    for half in [Half::Lower, Half::Upper] {
        let surfaces = cal.half(half);
        jacobian_sign_check(&surfaces.t0, &surfaces.t12, &cal.half_domain(half)).map_err(|error| {
            InversionError::NotUnique(format!("In the {} half of the split fit: {error}", half.name()))
        })?;
    }
    Ok(())
}

/// Solves one pair of surfaces from the centre of `starts`, then confirms the root from its corners.
///
/// A corner start that leaves the domain, stops without converging or converges outside it is counted in
/// `starts_outside` and does not fail the check, because the fitted surfaces are only defined on the grid.
/// A corner start that converges inside the domain to another root does.
pub fn solve(
    surfaces: &Surfaces,
    starts: &Domain,
    domain: &Domain,
    target: (f64, f64),
) -> Result<Solution, InversionError> {
    let (t0, t12) = (&surfaces.t0, &surfaces.t12);
    jacobian_sign_check(t0, t12, domain)?;

    // solve from the centre
    let centre = (
        0.5 * (starts.tp_min + starts.tp_max),
        0.5 * (starts.tn_min + starts.tn_max),
    );
    let (dvtp, dvtn, iterations) = newton(t0, t12, domain, target, centre)?;

    // repeat from the corners
    let corners = [
        (starts.tp_min, starts.tn_min),
        (starts.tp_min, starts.tn_max),
        (starts.tp_max, starts.tn_min),
        (starts.tp_max, starts.tn_max),
    ];
    let mut starts_outside = 0;
    for start in corners {
        let Ok((tp, tn, _)) = newton(t0, t12, domain, target, start) else {
            starts_outside += 1;
            continue;
        };

        // compare with the centre's root
        let (apart_tp, apart_tn) = ((tp - dvtp).abs(), (tn - dvtn).abs());
        if apart_tp > ROOT_AGREEMENT || apart_tn > ROOT_AGREEMENT {
            return Err(InversionError::NotUnique(format!(
                "Two roots lie inside the {}: ΔVtp = {:.4} mV, ΔVtn = {:.4} mV from the centre start and \
                 ΔVtp = {:.4} mV, ΔVtn = {:.4} mV from the start at ΔVtp = {:.1} mV, ΔVtn = {:.1} mV.",
                domain.what,
                dvtp * 1e3,
                dvtn * 1e3,
                tp * 1e3,
                tn * 1e3,
                start.0 * 1e3,
                start.1 * 1e3
            )));
        }
    }
    Ok(Solution { dvtp, dvtn, iterations, starts_outside })
}

fn check_target(t0_ns: f64, t12_ns: f64) -> Result<(f64, f64), InversionError> {
    if !t0_ns.is_finite() || !t12_ns.is_finite() {
        return Err(InversionError::Garbled(format!("T0 = {t0_ns} ns, T12 = {t12_ns} ns")));
    }
    Ok((t0_ns, t12_ns))
}

/// Solves the single fit for (ΔVtp, ΔVtn) over the calibrated domain.
pub fn invert(cal: &Calibration, t0_ns: f64, t12_ns: f64) -> Result<Solution, InversionError> {
    let target = check_target(t0_ns, t12_ns)?;
    let single = Surfaces { t0: cal.t0.clone(), t12: cal.t12.clone() };
    solve(&single, &cal.grid_domain(), &cal.domain(), target)
}

/// Solves the half of the split fit that the single-fit root picks; there is no second hand-off.
pub fn invert_split(cal: &Calibration, single_dvtp: f64, t0_ns: f64, t12_ns: f64) -> Result<(Half, Solution), InversionError> {
    let target = check_target(t0_ns, t12_ns)?;
    let half = cal.choose_half(single_dvtp);
    solve(cal.half(half), &cal.half_grid(half), &cal.half_domain(half), target)
        .map(|solution| (half, solution))
        .map_err(|error| match error {
            InversionError::NotUnique(message) => {
                InversionError::NotUnique(format!("In the {} half of the split fit: {message}", half.name()))
            }
            other => other,
        })
}

/// Reads (T0, T12) with the single fit and with the half of the split fit that its root picks.
pub fn read(cal: &Calibration, t0_ns: f64, t12_ns: f64) -> Reading {
    let single = invert(cal, t0_ns, t12_ns);
    let split = match &single {
        Ok(solution) => invert_split(cal, solution.dvtp, t0_ns, t12_ns),
        Err(_) => Err(InversionError::NoHalf("the single fit, whose root chooses the half, refused the reading.".into())),
    };
    Reading { single, split }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::monitor::calibration::{Geometry, Split};

    const GRID: Domain = Domain {
        tp_min: -0.1,
        tp_max: 0.1,
        tn_min: -0.1,
        tn_max: 0.1,
        what: "test grid",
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

    /// The surface moved along ΔVtp, so that its value at tp is the original's at tp + offset
    fn moved(surface: &Nested, offset: f64) -> Nested {
        Nested {
            b: surface.b.map(|[c0, c1, c2]| [c0 + c1 * offset + c2 * offset * offset, c1 + 2.0 * c2 * offset, c2]),
        }
    }

    fn pair(offset: f64) -> Surfaces {
        Surfaces { t0: moved(&t0_surface(), offset), t12: moved(&t12_surface(), offset) }
    }

    /// Single fit on the known pair; the lower half's roots lie `lower` and the upper's `upper` above the single's
    fn calibration(t0: Nested, t12: Nested, lower: f64, upper: f64) -> Calibration {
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
            periods: vec![vec![[1e-8; 3]; 9]; 9],
            t0,
            t12,
            split: Split { row: 4, lower: pair(-lower), upper: pair(-upper) },
        }
    }

    fn known() -> Calibration {
        calibration(t0_surface(), t12_surface(), 0.0, 0.0)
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
                Err(InversionError::OutsideDomain { dvtp, dvtn, stall: None, .. }) => {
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
    fn newton_stopped_outside_says_outside() {
        eprintln!("invert: Newton stopped beyond the domain");
        // T0 = ΔVtp and T12 = ΔVtn put the root at ΔVtn = -10 V, which the step limit never reaches in 50 steps
        let t0 = Nested {
            b: [[0.0, 1.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0]],
        };
        let t12 = Nested {
            b: [[0.0, 0.0, 0.0], [1.0, 0.0, 0.0], [0.0, 0.0, 0.0]],
        };
        let error = newton(&t0, &t12, &GRID, (0.0, -10.0), (0.0, 0.0)).unwrap_err();
        let message = error.to_string();
        eprintln!("invert: refused with: {message}");
        assert!(
            matches!(error, InversionError::OutsideDomain { stall: Some(_), .. }),
            "{error:?}"
        );
        assert!(message.contains("outside the test grid"), "{message}");
        assert!(message.contains("did not converge in 50 iterations"), "{message}");
        assert!(
            message.contains("its last iterate ΔVtp = 0.0000 mV, ΔVtn = -5000.0000 mV lies beyond the edge ΔVtn = -100.0 mV."),
            "{message}"
        );
        assert!(message.contains("All 50 steps were cut by the step limit"), "{message}");
    }

    /// T0 = ΔVtp and T12 = ΔVtn
    fn linear() -> (Nested, Nested) {
        (
            Nested { b: [[0.0, 1.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0]] },
            Nested { b: [[0.0, 0.0, 0.0], [1.0, 0.0, 0.0], [0.0, 0.0, 0.0]] },
        )
    }

    #[test]
    fn newton_converges_at_the_iteration_limit_and_not_past_it() {
        eprintln!("invert: Newton converging at iteration 50 and 51");
        // A full step lands on the root of the linear pair, so a start 4.85 V below it takes 48 steps cut to
        // 0.1 V, one full step and one null step (50 iterations), and a start 4.95 V below it takes 51.
        let (t0, t12) = linear();
        let root = (0.05, 0.02);
        let (tp, tn, iterations) = newton(&t0, &t12, &GRID, root, (root.0 - 4.85, root.1)).unwrap();
        assert_eq!(iterations, MAX_ITERATIONS);
        assert!((tp - root.0).abs() < 1e-12 && (tn - root.1).abs() < 1e-12, "({tp}, {tn})");

        let error = newton(&t0, &t12, &GRID, root, (root.0 - 4.95, root.1)).unwrap_err();
        let message = error.to_string();
        eprintln!("invert: refused with: {message}");
        match error {
            InversionError::NoConvergence { stall, .. } => assert_eq!(
                stall,
                Stall { stop: Stop::IterationLimit, steps: MAX_ITERATIONS, limited_steps: MAX_ITERATIONS - 1 }
            ),
            other => panic!("expected NoConvergence, got {other:?}"),
        }
        assert!(message.starts_with("Newton's method did not converge in 50 iterations. Its last iterate was "), "{message}");
        assert!(message.ends_with(" 49 of its 50 steps were cut by the step limit."), "{message}");
    }

    #[test]
    fn unconverged_run_names_its_last_iterate() {
        eprintln!("invert: text of a run stopped inside the domain");
        let (t0, t12) = linear();

        // every step cut, ending 140 mV short of the root
        let error = newton(&t0, &t12, &GRID, (0.09, 0.0), (-5.05, 0.0)).unwrap_err();
        let message = error.to_string();
        eprintln!("invert: refused with: {message}");
        assert!(matches!(error, InversionError::NoConvergence { .. }), "{error:?}");
        assert!(message.contains("Its last iterate was ΔVtp = -50.0000 mV, ΔVtn = 0.0000 mV."), "{message}");
        assert!(
            message.ends_with(" All 50 steps were cut by the step limit, so the last iterate is not a reading."),
            "{message}"
        );

        // singular at the start, and after one cut step
        let flat = Nested { b: [[1.0, 0.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0]] };
        let message = newton(&flat, &t12, &GRID, (0.0, 0.0), (0.0, 0.0)).unwrap_err().to_string();
        eprintln!("invert: refused with: {message}");
        assert_eq!(
            message,
            "Newton's method stopped at a singular Jacobian at its start. Its last iterate was ΔVtp = 0.0000 mV, \
             ΔVtn = 0.0000 mV."
        );
        let stall = Stall { stop: Stop::SingularJacobian, steps: 1, limited_steps: 1 };
        let message = InversionError::NoConvergence { dvtp: 0.1, dvtn: 0.0, stall }.to_string();
        assert!(message.contains("a singular Jacobian after 1 step. "), "{message}");
        assert!(message.ends_with(" Its only step was cut by the step limit, so the last iterate is not a reading."));
        let stall = Stall { stop: Stop::NonFiniteStep, steps: 3, limited_steps: 1 };
        let message = InversionError::NoConvergence { dvtp: 0.1, dvtn: 0.0, stall }.to_string();
        assert!(message.contains("a step that is not finite after 3 steps. "), "{message}");
        assert!(message.ends_with(" 1 of its 3 steps was cut by the step limit."), "{message}");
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
                what: "test grid",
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
        assert_eq!(jacobian_sign_check(&t0_surface(), &t12_surface(), &GRID), Ok(()));
        assert_eq!(check_calibration(&known()), Ok(()));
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
        for result in [
            jacobian_sign_check(&t0, &t12, &GRID),
            check_calibration(&calibration(t0.clone(), t12.clone(), 0.0, 0.0)),
        ] {
            match result {
                Err(InversionError::NotUnique(message)) => {
                    eprintln!("invert: refused with: {message}");
                    assert!(message.contains("changes sign"), "{message}");
                }
                other => panic!("expected NotUnique, got {other:?}"),
            }
        }
    }

    #[test]
    fn invert_solves_and_refuses_garbled() {
        eprintln!("invert: full inversion");
        let cal = known();
        let (t0, t12) = target_at(-0.0433, 0.0581);
        let solution = invert(&cal, t0, t12).unwrap();
        assert!((solution.dvtp + 0.0433).abs() < 1e-9 && (solution.dvtn - 0.0581).abs() < 1e-9);

        for (t0, t12) in [(f64::NAN, t12), (t0, f64::INFINITY), (f64::NEG_INFINITY, f64::NAN)] {
            let result = invert(&cal, t0, t12);
            assert!(matches!(result, Err(InversionError::Garbled(_))), "{result:?}");
            let reading = read(&cal, t0, t12);
            assert!(matches!(reading.split, Err(InversionError::NoHalf(_))), "{reading:?}");
        }
    }

    #[test]
    fn guard_band_edges() {
        eprintln!("invert: roots just inside and just outside the 2 mV guard band");
        let cal = known();
        for (tp, tn) in [(0.1019, 0.03), (-0.1019, 0.03), (0.03, 0.1019), (0.03, -0.1019)] {
            let (t0, t12) = target_at(tp, tn);
            let solution = invert(&cal, t0, t12).unwrap_or_else(|e| panic!("({tp}, {tn}): {e}"));
            assert!((solution.dvtp - tp).abs() < 1e-9 && (solution.dvtn - tn).abs() < 1e-9);
        }
        for ((tp, tn), edge) in [
            ((0.1021, 0.03), "the edge ΔVtp = +102.0 mV"),
            ((-0.1021, 0.03), "the edge ΔVtp = -102.0 mV"),
            ((0.03, 0.1021), "the edge ΔVtn = +102.0 mV"),
            ((0.03, -0.1021), "the edge ΔVtn = -102.0 mV"),
        ] {
            let (t0, t12) = target_at(tp, tn);
            let error = invert(&cal, t0, t12).unwrap_err();
            let message = error.to_string();
            assert!(
                matches!(error, InversionError::OutsideDomain { .. }),
                "({tp}, {tn}): {message}"
            );
            assert!(message.contains("outside the calibrated domain"), "{message}");
            assert!(message.contains(edge), "{message}");
        }
    }

    #[test]
    fn split_reads_the_half_of_the_single_root() {
        eprintln!("invert: split fit on halves moved 1 mV apart");
        // The lower half puts every root 1 mV above the single fit's, the upper half 1 mV below it
        let cal = calibration(t0_surface(), t12_surface(), 0.001, -0.001);
        for (tp, half, expected) in [(-0.05, Half::Lower, -0.049), (0.05, Half::Upper, 0.049)] {
            let (t0, t12) = target_at(tp, 0.02);
            let reading = read(&cal, t0, t12);
            assert!((reading.single.as_ref().unwrap().dvtp - tp).abs() < 1e-9);
            let (got_half, solution) = reading.split.unwrap();
            assert_eq!(got_half, half);
            assert!((solution.dvtp - expected).abs() < 1e-9, "{solution:?}");
            assert!((solution.dvtn - 0.02).abs() < 1e-9, "{solution:?}");
        }
    }

    #[test]
    fn seam_states_solve_from_either_side() {
        eprintln!("invert: fresh and shared-row states across the seam");
        // The upper half puts the fresh die at ΔVtp = -0.08 mV, and the lower half puts a root
        // 0.01 mV below the seam at +0.05 mV
        let cal = calibration(t0_surface(), t12_surface(), 0.00006, -0.00008);
        for (tp, tn, half, expected) in [
            (0.0, 0.0, Half::Upper, -0.00008),
            (0.0, 0.04, Half::Upper, -0.00008),
            (-0.00001, 0.0, Half::Lower, 0.00005),
            (-0.00001, -0.06, Half::Lower, 0.00005),
        ] {
            let (t0, t12) = target_at(tp, tn);
            let (got_half, solution) = read(&cal, t0, t12).split.unwrap_or_else(|e| panic!("({tp}, {tn}): {e}"));
            assert_eq!(got_half, half, "({tp}, {tn})");
            assert!((solution.dvtp - expected).abs() < 1e-9, "({tp}, {tn}): {solution:?}");
            assert!((solution.dvtn - tn).abs() < 1e-9, "({tp}, {tn}): {solution:?}");
        }
    }

    #[test]
    fn split_refuses_a_root_past_one_step_across_the_seam() {
        eprintln!("invert: half roots 24.9 and 25.1 mV across the seam");
        for (offset, solved) in [(-0.0249, true), (-0.0251, false)] {
            let cal = calibration(t0_surface(), t12_surface(), 0.0, offset);
            let (t0, t12) = target_at(0.0, 0.01);
            let split = read(&cal, t0, t12).split;
            assert_eq!(split.is_ok(), solved, "offset {offset}: {split:?}");
            if let Err(error) = split {
                let message = error.to_string();
                assert!(message.contains("upper half's domain"), "{message}");
                assert!(message.contains("the edge ΔVtp = -25.0 mV"), "{message}");
            }
        }
    }

    /// (T0, T12) = ((ΔVtp - a) + i(ΔVtn - b))², which has two roots z0 ± w and a determinant 4|z - z0|² that keeps
    /// its sign on the lattice as long as z0 lies between lattice points
    fn square(a: f64, b: f64) -> Surfaces {
        Surfaces {
            t0: Nested { b: [[a * a - b * b, -2.0 * a, 1.0], [2.0 * b, 0.0, 0.0], [-1.0, 0.0, 0.0]] },
            t12: Nested { b: [[2.0 * a * b, -2.0 * b, 0.0], [-2.0 * a, 2.0, 0.0], [0.0, 0.0, 0.0]] },
        }
    }

    fn square_target(w: (f64, f64)) -> (f64, f64) {
        (w.0 * w.0 - w.1 * w.1, 2.0 * w.0 * w.1)
    }

    #[test]
    fn corner_start_converging_outside_does_not_fail_uniqueness() {
        eprintln!("invert: second root at ΔVtp = 120 mV, outside the domain");
        let surfaces = square(0.03, 0.007);
        let target = square_target((0.09, 0.0));
        let solution = solve(&surfaces, &GRID, &GRID, target).unwrap();
        assert!((solution.dvtp + 0.06).abs() < 1e-9 && (solution.dvtn - 0.007).abs() < 1e-9, "{solution:?}");
        assert!(solution.starts_outside >= 1, "{solution:?}");

        // the far corner alone reaches the outside root
        match newton(&surfaces.t0, &surfaces.t12, &GRID, target, (0.1, 0.1)) {
            Err(InversionError::OutsideDomain { dvtp, stall: None, .. }) => assert!((dvtp - 0.12).abs() < 1e-9),
            other => panic!("expected a root outside, got {other:?}"),
        }
    }

    #[test]
    fn corner_roots_agree_within_ten_microvolts() {
        // The centre start and the corners on the far side of z0 reach roots 9 or 11 µV apart along one axis.
        for (separation, agrees) in [(9e-6, true), (11e-6, false)] {
            for (centre, half) in [
                ((0.0347, 0.0219), (0.5 * separation, 0.0)),
                ((-0.0347, 0.0219), (0.5 * separation, 0.0)),
                ((0.0347, 0.0219), (0.0, 0.5 * separation)),
                ((0.0347, -0.0219), (0.0, 0.5 * separation)),
            ] {
                eprintln!(
                    "invert: roots {:.0} µV apart around z0 = ({:.1}, {:.1}) mV, split along {}",
                    separation * 1e6,
                    centre.0 * 1e3,
                    centre.1 * 1e3,
                    if half.0 > 0.0 { "ΔVtp" } else { "ΔVtn" }
                );
                let surfaces = square(centre.0, centre.1);
                let target = square_target(half);

                // confirm the two roots that the starts reach
                let (centre_tp, centre_tn, _) = newton(&surfaces.t0, &surfaces.t12, &GRID, target, (0.0, 0.0)).unwrap();
                let far = (0.1 * centre.0.signum(), 0.1 * centre.1.signum());
                let (far_tp, far_tn, _) = newton(&surfaces.t0, &surfaces.t12, &GRID, target, far).unwrap();
                let apart = (far_tp - centre_tp, far_tn - centre_tn);
                let expected = (2.0 * half.0 * centre.0.signum(), 2.0 * half.1 * centre.1.signum());
                assert!(
                    (apart.0 - expected.0).abs() < 5e-7 && (apart.1 - expected.1).abs() < 5e-7,
                    "apart {apart:?}, expected {expected:?}"
                );

                match solve(&surfaces, &GRID, &GRID, target) {
                    Ok(solution) => {
                        assert!(agrees, "{solution:?}");
                        assert_eq!((solution.dvtp, solution.dvtn), (centre_tp, centre_tn));
                    }
                    Err(InversionError::NotUnique(message)) => {
                        assert!(!agrees, "{message}");
                        assert!(message.contains("Two roots"), "{message}");
                    }
                    Err(other) => panic!("expected a solution or NotUnique, got {other:?}"),
                }
            }
        }
    }

    #[test]
    fn two_roots_inside_the_domain_fail_uniqueness() {
        eprintln!("invert: roots at z0 ± (50, 20) mV, both inside");
        let surfaces = square(0.0123, 0.0071);
        jacobian_sign_check(&surfaces.t0, &surfaces.t12, &GRID).unwrap();
        match solve(&surfaces, &GRID, &GRID, square_target((0.05, 0.02))) {
            Err(InversionError::NotUnique(message)) => assert!(message.contains("Two roots"), "{message}"),
            other => panic!("expected NotUnique, got {other:?}"),
        }
    }
}
