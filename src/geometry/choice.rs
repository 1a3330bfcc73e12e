// Geometry figures and choice

use crate::geometry::orthogonality::{self, Reach};
use crate::geometry::record::{ErrorLimit, GridRun, StateRun, StudyRun};
use crate::monitor::calibration::Calibration;
use crate::monitor::grid::t0_t12;
use crate::monitor::invert;
use crate::report::stats::{median, worst};
use anyhow::{Context, Result};

/// Least contour angle of a readable point, in degrees
pub const MIN_ANGLE_DEG: f64 = 20.0;

/// Relative error of each ring period for the propagated error
pub const PERIOD_NOISE: f64 = 1e-4;

/// Worst errors of both fits over a set of acceptance states, in mV
#[derive(Debug, Clone, PartialEq)]
pub struct Inversion {
    pub single_mv: (Option<f64>, Option<f64>),
    pub split_mv: (Option<f64>, Option<f64>),
    pub unsolved: usize,
    pub states: usize,
    /// Solved states for which a corner start of either fit ended outside the domain, which the old
    /// uniqueness rule refused
    pub starts_outside: usize,
}

impl Inversion {
    /// Worst of both shifts and both fits; None unless every state was solved by both
    pub fn worst_mv(&self) -> Option<f64> {
        if self.unsolved > 0 {
            return None;
        }
        worst([self.single_mv.0?, self.single_mv.1?, self.split_mv.0?, self.split_mv.1?])
    }

    /// Worst of the split fit's two shifts; None unless every state was solved
    pub fn split_worst_mv(&self) -> Option<f64> {
        if self.unsolved > 0 {
            return None;
        }
        worst([self.split_mv.0?, self.split_mv.1?])
    }
}

/// Read acceptance states against a calibration
pub fn inversion(calibration: &Calibration, stages: usize, acceptance: &[StateRun]) -> Inversion {
    let mut single = Vec::new();
    let mut split = Vec::new();
    let mut unsolved = 0;
    let mut starts_outside = 0;
    for state in acceptance {
        let Ok((t0, t12)) = t0_t12(stages, &state.periods) else {
            unsolved += 1;
            continue;
        };
        let reading = invert::read(calibration, t0, t12);
        match (reading.single, reading.split) {
            (Ok(a), Ok((_, b))) => {
                single.push(((a.dvtp - state.truth.dvtp) * 1e3, (a.dvtn - state.truth.dvtn) * 1e3));
                split.push(((b.dvtp - state.truth.dvtp) * 1e3, (b.dvtn - state.truth.dvtn) * 1e3));
                if a.starts_outside + b.starts_outside > 0 {
                    starts_outside += 1;
                }
            }
            _ => unsolved += 1,
        }
    }
    let pair = |errors: &[(f64, f64)]| (worst(errors.iter().map(|e| e.0)), worst(errors.iter().map(|e| e.1)));
    Inversion { single_mv: pair(&single), split_mv: pair(&split), unsolved, states: acceptance.len(), starts_outside }
}

/// Calibration, reach and inversion of one simulated grid with its acceptance states
#[derive(Debug, Clone)]
pub struct GridFigures {
    pub calibration: Calibration,
    /// The calibration's own Jacobian sign check
    pub check: Result<(), String>,
    pub reach: Reach,
    pub inversion: Inversion,
}

pub fn grid_figures(record: &StudyRun, k: usize, m: usize, grid: &GridRun, acceptance: &[StateRun]) -> Result<GridFigures> {
    let (t0, t12) = grid.surfaces(record.stages)?;
    let calibration = Calibration::from_grid(
        record.ring_geometry(k, m),
        grid.tp.clone(),
        grid.tn.clone(),
        grid.periods.clone(),
        &t0,
        &t12,
        &record.generator,
        &record.run,
    )
    .with_context(|| format!("calibrating k = {k}, m = {m} on the grid up to {:?} V", grid.tp.last()))?;
    let check = invert::check_calibration(&calibration).map_err(|e| e.to_string());
    let reach = orthogonality::reach(&grid.tp, &grid.tn, &t0, &t12, MIN_ANGLE_DEG)?;
    let inversion = inversion(&calibration, record.stages, acceptance);
    Ok(GridFigures { calibration, check, reach, inversion })
}

/// The figures of one geometry
#[derive(Debug, Clone)]
pub struct GeometryFigures {
    pub k: usize,
    pub m: usize,
    pub area_um2: f64,
    /// Contour angles from the single fit's gradients at the grid points, degrees
    pub angle_min: f64,
    pub angle_median: f64,
    /// Worst propagated errors (ΔVtp, ΔVtn) in mV over the grid points
    pub propagated_mv: (f64, f64),
    pub grid: GridFigures,
    pub wide: Reach,
}

impl GeometryFigures {
    /// A geometry can be chosen when its calibration passes its own check and both fits solve every
    /// acceptance state; readability is judged on the candidate spans of the chosen geometry
    pub fn eligible(&self) -> bool {
        self.grid.check.is_ok() && self.grid.inversion.unsolved == 0
    }
}

/// Active area of the three rings in µm²: each stage is one cell, each load k cells, and a scaled stage is
/// counted as m cells, because its larger device sets its footprint
pub fn ring_area(cell_area: f64, stages: usize, k: usize, m: usize) -> f64 {
    let cells = stages * ((1 + k) + 2 * (m + k));
    cells as f64 * cell_area
}

/// Worst shift errors in volts at one point for PERIOD_NOISE on each ring period (in seconds), through the
/// single fit's Jacobian there
pub fn propagated_at(calibration: &Calibration, periods: [f64; 3], stages: usize, at: (f64, f64)) -> Result<(f64, f64)> {
    let (g0, g12) = (calibration.t0.gradient(at.0, at.1), calibration.t12.gradient(at.0, at.1));

    // Per-stage periods in ns, as T0 and T12 are formed
    let per_stage = periods.map(|p| p * 1e9 / stages as f64);
    orthogonality::propagated_error([[g0.0, g0.1], [g12.0, g12.1]], per_stage, PERIOD_NOISE)
}

/// Angles of the single fit and the worst propagated error over the calibration grid
fn fit_figures(calibration: &Calibration, grid: &GridRun, stages: usize) -> Result<(Vec<f64>, (f64, f64))> {
    let mut angles = Vec::new();
    let mut propagated: (f64, f64) = (0.0, 0.0);
    for (i, &tp) in grid.tp.iter().enumerate() {
        for (j, &tn) in grid.tn.iter().enumerate() {
            let (g0, g12) = (calibration.t0.gradient(tp, tn), calibration.t12.gradient(tp, tn));
            let (v0, v12) = (calibration.t0.value(tp, tn), calibration.t12.value(tp, tn));
            let angle = orthogonality::angle_deg(g0, v0, g12, v12).with_context(|| {
                format!("the fitted T0 or T12 has no gradient at ({:.1}, {:.1}) mV", tp * 1e3, tn * 1e3)
            })?;
            angles.push(angle);

            let (tp_error, tn_error) = propagated_at(calibration, grid.periods[i][j], stages, (tp, tn))
                .with_context(|| format!("at ({:.1}, {:.1}) mV", tp * 1e3, tn * 1e3))?;
            propagated = (propagated.0.max(tp_error * 1e3), propagated.1.max(tn_error * 1e3));
        }
    }
    Ok((angles, propagated))
}

/// Figures of every geometry, in the study's order
pub fn geometry_figures(record: &StudyRun) -> Result<Vec<GeometryFigures>> {
    let mut figures = Vec::new();
    for (k, m) in record.study.pairs() {
        let run = record.geometry(k, m).with_context(|| format!("the results have no geometry k = {k}, m = {m}"))?;
        let grid = grid_figures(record, k, m, &run.grid, &run.acceptance)?;
        let (angles, propagated_mv) = fit_figures(&grid.calibration, &run.grid, record.stages)?;
        let (wide_t0, wide_t12) = run.wide.surfaces(record.stages)?;
        let wide = orthogonality::reach(&run.wide.tp, &run.wide.tn, &wide_t0, &wide_t12, MIN_ANGLE_DEG)
            .with_context(|| format!("reach map of k = {k}, m = {m}"))?;
        figures.push(GeometryFigures {
            k,
            m,
            area_um2: ring_area(record.cell_area_um2, record.stages, k, m),
            angle_min: angles.iter().copied().fold(f64::INFINITY, f64::min),
            angle_median: median(&angles).context("the grid has no points")?,
            propagated_mv,
            grid,
            wide,
        });
    }
    Ok(figures)
}

/// One geometry as the choice rule sees it
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Candidate {
    pub area: f64,
    pub split_worst_mv: Option<f64>,
    pub eligible: bool,
}

/// The smallest area among eligible geometries whose worst split-fit error is below the limit; a tie in
/// area goes to the smaller error
pub fn choose(candidates: &[Candidate], limit_mv: f64) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, candidate) in candidates.iter().enumerate() {
        let Some(error) = candidate.split_worst_mv else { continue };
        if !candidate.eligible || !(error < limit_mv) {
            continue;
        }
        let better = match best {
            None => true,
            Some(b) => {
                let current = &candidates[b];
                candidate.area < current.area
                    || (candidate.area == current.area && error < current.split_worst_mv.unwrap_or(f64::INFINITY))
            }
        };
        if better {
            best = Some(index);
        }
    }
    best
}

pub fn candidates(figures: &[GeometryFigures]) -> Vec<Candidate> {
    figures
        .iter()
        .map(|f| Candidate { area: f.area_um2, split_worst_mv: f.grid.inversion.split_worst_mv(), eligible: f.eligible() })
        .collect()
}

pub fn choose_geometry(figures: &[GeometryFigures], limit: &ErrorLimit) -> Option<usize> {
    choose(&candidates(figures), limit.mv)
}

/// Figures of one candidate span of the chosen geometry
#[derive(Debug, Clone)]
pub struct SpanFigures {
    pub span: f64,
    pub grid: GridFigures,
}

impl SpanFigures {
    /// Readable at every point of its own grid, its calibration checked, and both fits within the limit
    pub fn passes(&self, limit: &ErrorLimit) -> bool {
        self.grid.check.is_ok()
            && self.grid.reach.all_readable()
            && self.grid.inversion.worst_mv().is_some_and(|w| w < limit.mv)
    }
}

pub fn span_figures(record: &StudyRun) -> Result<Vec<SpanFigures>> {
    let Some((k, m)) = record.chosen else { return Ok(Vec::new()) };
    record
        .spans
        .iter()
        .map(|run| {
            Ok(SpanFigures { span: run.span, grid: grid_figures(record, k, m, &run.grid, &run.acceptance)? })
        })
        .collect()
}

/// The widest span that passes
pub fn choose_span(spans: &[(f64, bool)]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, &(span, passes)) in spans.iter().enumerate() {
        if passes && best.is_none_or(|b| span > spans[b].0) {
            best = Some(index);
        }
    }
    best
}

#[cfg(test)]
mod tests {
    use super::*;

    fn candidate(area: f64, error: Option<f64>, eligible: bool) -> Candidate {
        Candidate { area, split_worst_mv: error, eligible }
    }

    #[test]
    fn smallest_area_within_the_limit_in_either_order() {
        eprintln!("geometry choice: unequal candidates in both orders");
        let small = candidate(100.0, Some(4.0), true);
        let large = candidate(200.0, Some(0.5), true);
        assert_eq!(choose(&[small, large], 5.0), Some(0));
        assert_eq!(choose(&[large, small], 5.0), Some(1));

        // just past the limit, the larger area wins
        let small = candidate(100.0, Some(5.001), true);
        assert_eq!(choose(&[small, large], 5.0), Some(1));
        assert_eq!(choose(&[large, small], 5.0), Some(0));
        assert_eq!(choose(&[candidate(100.0, Some(4.999), true)], 5.0), Some(0));
        assert_eq!(choose(&[candidate(100.0, Some(5.0), true)], 5.0), None);
    }

    #[test]
    fn unsolved_or_unchecked_geometries_are_passed_over() {
        eprintln!("geometry choice: unsolved and unchecked candidates");
        let large = candidate(200.0, Some(1.0), true);
        assert_eq!(choose(&[candidate(100.0, None, true), large], 5.0), Some(1));
        assert_eq!(choose(&[candidate(100.0, Some(1.0), false), large], 5.0), Some(1));
        assert_eq!(choose(&[candidate(100.0, None, true)], 5.0), None);
        assert_eq!(choose(&[], 5.0), None);

        // equal areas go to the smaller error, in either order
        let (a, b) = (candidate(100.0, Some(2.0), true), candidate(100.0, Some(1.0), true));
        assert_eq!(choose(&[a, b], 5.0), Some(1));
        assert_eq!(choose(&[b, a], 5.0), Some(0));
    }

    #[test]
    fn widest_passing_span_in_either_order() {
        eprintln!("geometry choice: widest passing span");
        assert_eq!(choose_span(&[(0.1, true), (0.15, true), (0.2, false), (0.25, false)]), Some(1));
        assert_eq!(choose_span(&[(0.25, false), (0.2, false), (0.15, true), (0.1, true)]), Some(2));
        assert_eq!(choose_span(&[(0.15, true), (0.1, true)]), Some(0));
        assert_eq!(choose_span(&[(0.1, false)]), None);
    }

    #[test]
    fn ring_area_by_hand() {
        eprintln!("geometry choice: ring area");

        // 11 stages: base 1 + 20, each scaled ring 30 + 20, so 11 · 121 cells of 3.7536 µm²
        assert!((ring_area(3.7536, 11, 20, 30) - 4996.0416).abs() < 1e-9);
    }

    #[test]
    fn worst_needs_every_state_solved() {
        eprintln!("geometry choice: worst error of a partly unsolved set");
        let mut inversion =
            Inversion {
            single_mv: (Some(1.0), Some(-2.0)),
            split_mv: (Some(0.5), Some(0.25)),
            unsolved: 0,
            states: 3,
            starts_outside: 0,
        };
        assert_eq!(inversion.worst_mv(), Some(2.0));
        assert_eq!(inversion.split_worst_mv(), Some(0.5));
        inversion.unsolved = 1;
        assert_eq!(inversion.worst_mv(), None);
        assert_eq!(inversion.split_worst_mv(), None);
    }
}
