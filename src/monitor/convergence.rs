// Ring period convergence study

use crate::monitor::calibration::Geometry;
use crate::monitor::ring::{KINDS, RingKind, RingPlan};
use crate::monitor::states::State;
use crate::sim::deck::round3;
use crate::sim::job::Measure;
use crate::sim::period::{PeriodRule, Verdict, judge, window_stats};
use crate::sim::pool::Pool;
use anyhow::Result;
use std::fmt::Write as _;

pub const DIVISORS: [f64; 3] = [200.0, 500.0, 1000.0];

#[derive(Debug, Clone)]
pub struct Case {
    pub kind: RingKind,
    pub corner: State,
    pub divisor: f64,
    pub periods: Vec<f64>,
}

/// Spread of one window of periods, relative to its mean
pub fn spread(window: &[f64]) -> f64 {
    window_stats(window).1
}

/// Periods simulated until the rule accepts, and the accepted mean
pub fn accepted(rule: &PeriodRule, periods: &[f64]) -> Option<(usize, f64)> {
    (1..=periods.len()).find_map(|count| match judge(rule, &periods[..count]) {
        Verdict::Accept { period, .. } => Some((count, period)),
        _ => None,
    })
}

pub fn corners(config_grid: &[f64]) -> Vec<State> {
    let low = config_grid[0];
    let high = config_grid[config_grid.len() - 1];
    vec![
        State { dvtp: low, dvtn: low },
        State { dvtp: low, dvtn: high },
        State { dvtp: high, dvtn: low },
        State { dvtp: high, dvtn: high },
    ]
}

/// Record 40 periods at each corner, kind and step divisor
pub fn run(plan: &RingPlan, pool: &Pool, grid: &[f64]) -> Result<Vec<Case>> {
    let mut jobs = Vec::new();
    let mut cases = Vec::new();
    for kind in KINDS {
        for corner in corners(grid) {
            for divisor in DIVISORS {
                let mut job = plan.job(kind, &corner);
                let mut request = plan.request(kind);
                request.tmax = round3(plan.expected[KINDS.iter().position(|&k| k == kind).unwrap()] / divisor);
                request.collect = true;
                job.label = format!("{} at step P/{divisor}", job.label);
                job.measure = Measure::Period(request);
                jobs.push(job);
                cases.push(Case { kind, corner, divisor, periods: Vec::new() });
            }
        }
    }
    let outcomes = pool.run("convergence study", &jobs)?;
    for (case, outcome) in cases.iter_mut().zip(outcomes) {
        case.periods = outcome.period()?.periods.clone();
    }
    Ok(cases)
}

pub fn markdown(cases: &[Case], rule: &PeriodRule, geometry: &Geometry, run: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "# Ring period convergence\n");
    let _ = writeln!(
        text,
        "Each ring kind of the geometry k = {}, m = {} ({} stages, {} V) was simulated at the four corners of \
         the shift grid for {} periods, with the maximum time step set to 1/200, 1/500 and 1/1000 of the \
         kind's fresh period. The table gives the spread of \
         the first window of {} periods after {} discarded ones, the smallest spread of any later window, the \
         number of periods the rule (spread below {:.0e}) needs, and the accepted mean period against the \
         1/1000 run's, in parts per million.\n",
        geometry.k,
        geometry.m,
        geometry.stages,
        geometry.vdd,
        cases.first().map_or(0, |c| c.periods.len()),
        rule.average,
        rule.discard,
        rule.spread
    );
    let _ = writeln!(
        text,
        "| ring | ΔVtp (mV) | ΔVtn (mV) | step | first spread | least spread | periods to accept | mean vs P/1000 (ppm) |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    for case in cases {
        let first = &case.periods[rule.discard..(rule.discard + rule.average).min(case.periods.len())];
        let least = case
            .periods
            .windows(rule.average)
            .skip(rule.discard)
            .map(spread)
            .fold(f64::INFINITY, f64::min);
        let reference = cases
            .iter()
            .find(|c| c.kind == case.kind && c.corner == case.corner && c.divisor == 1000.0)
            .and_then(|c| accepted(rule, &c.periods));
        let mine = accepted(rule, &case.periods);
        let (count, bias) = match (mine, reference) {
            (Some((count, mean)), Some((_, reference))) => {
                (count.to_string(), format!("{:+.0}", (mean / reference - 1.0) * 1e6))
            }
            (Some((count, _)), None) => (count.to_string(), "no reference".into()),
            (None, _) => ("never".into(), "".into()),
        };
        let _ = writeln!(
            text,
            "| {} | {:+.0} | {:+.0} | P/{:.0} | {:.1e} | {:.1e} | {count} | {bias} |",
            case.kind.name(),
            case.corner.dvtp * 1e3,
            case.corner.dvtn * 1e3,
            case.divisor,
            spread(first),
            least
        );
    }
    // Summarise each step
    let _ = writeln!(text, "\n## Summary by step\n");
    let _ = writeln!(text, "| step | worst first spread | cases accepted at {} periods | most periods to accept | largest mean offset (ppm) |", rule.discard + rule.average);
    let _ = writeln!(text, "|---|---|---|---|---|");
    for divisor in DIVISORS {
        let chosen: Vec<&Case> = cases.iter().filter(|c| c.divisor == divisor).collect();
        let first = chosen
            .iter()
            .map(|c| spread(&c.periods[rule.discard..(rule.discard + rule.average).min(c.periods.len())]))
            .fold(0.0, f64::max);
        let counts: Vec<Option<usize>> = chosen.iter().map(|c| accepted(rule, &c.periods).map(|a| a.0)).collect();
        let at_once = counts.iter().filter(|c| **c == Some(rule.discard + rule.average)).count();
        let most = if counts.iter().any(|c| c.is_none()) {
            "never (some case)".to_string()
        } else {
            counts.iter().flatten().max().map_or("none".into(), |m| m.to_string())
        };
        let offset = chosen
            .iter()
            .filter_map(|c| {
                let reference = cases.iter().find(|r| r.kind == c.kind && r.corner == c.corner && r.divisor == 1000.0)?;
                Some((accepted(rule, &c.periods)?.1 / accepted(rule, &reference.periods)?.1 - 1.0).abs() * 1e6)
            })
            .fold(0.0, f64::max);
        let _ = writeln!(text, "| P/{divisor:.0} | {first:.1e} | {at_once} of {} | {most} | {offset:.0} |", chosen.len());
    }
    let _ = writeln!(text, "\nRun: {run}");
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spread_and_acceptance_count() {
        assert!((spread(&[1.0, 1.001, 0.999]) - 0.002).abs() < 1e-12);
        let rule = PeriodRule::default();
        let mut periods = vec![1.0; 40];
        periods[5] = 1.01;
        // The outlier leaves the window once 9 more periods follow it
        assert_eq!(accepted(&rule, &periods).map(|a| a.0), Some(16));
        let noisy: Vec<f64> = (0..40).map(|i| if i % 2 == 0 { 1.0 } else { 1.01 }).collect();
        assert_eq!(accepted(&rule, &noisy), None);
    }
}
