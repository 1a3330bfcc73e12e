// Period measurement

use crate::sim::session::{Probe, Session};
use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

/// Acceptance rule for the period average
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct PeriodRule {
    pub discard: usize,
    pub average: usize,
    pub spread: f64,
    pub max_periods: usize,
}

impl Default for PeriodRule {
    fn default() -> Self {
        PeriodRule { discard: 3, average: 10, spread: 5e-4, max_periods: 40 }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Verdict {
    Wait,
    Accept { period: f64, spread: f64 },
    Fail(String),
}

/// Mean of a window of periods and its spread relative to the mean
pub fn window_stats(window: &[f64]) -> (f64, f64) {
    let mean = window.iter().sum::<f64>() / window.len() as f64;
    let low = window.iter().cloned().fold(f64::INFINITY, f64::min);
    let high = window.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    (mean, (high - low) / mean)
}

/// Judge the periods seen so far: the newest window after the discarded ones
pub fn judge(rule: &PeriodRule, periods: &[f64]) -> Verdict {
    let count = periods.len();
    if count >= rule.discard + rule.average {
        let (mean, spread) = window_stats(&periods[count - rule.average..]);
        if spread < rule.spread {
            return Verdict::Accept { period: mean, spread };
        }
        if count >= rule.max_periods {
            return Verdict::Fail(format!(
                "period spread {spread:.2e} still above {:.1e} after {count} periods",
                rule.spread
            ));
        }
    }
    Verdict::Wait
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PeriodRequest {
    pub node: String,
    pub vdd: f64,
    pub tmax: f64,
    pub tstop: f64,
    pub rule: PeriodRule,
    /// Record max_periods periods and average all past the discarded ones (convergence study)
    pub collect: bool,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PeriodResult {
    pub period: f64,
    pub spread: f64,
    pub periods: Vec<f64>,
}

/// Rising crossings of vdd/2, interpolated between accepted points
pub struct Detector {
    node: String,
    threshold: f64,
    rule: PeriodRule,
    collect: bool,
    last: Option<(f64, f64)>,
    crossings: Vec<f64>,
    pub periods: Vec<f64>,
    pub verdict: Verdict,
}

impl Detector {
    pub fn new(request: &PeriodRequest) -> Detector {
        Detector {
            node: request.node.clone(),
            threshold: request.vdd / 2.0,
            rule: request.rule,
            collect: request.collect,
            last: None,
            crossings: Vec::new(),
            periods: Vec::new(),
            verdict: Verdict::Wait,
        }
    }

    /// Take one point; true once a verdict is reached
    pub fn take(&mut self, time: f64, value: f64) -> bool {
        if self.verdict != Verdict::Wait {
            return true;
        }
        if let Some((t0, v0)) = self.last
            && v0 < self.threshold
            && value >= self.threshold
            && time > t0
        {
            let crossing = t0 + (self.threshold - v0) * (time - t0) / (value - v0);
            if let Some(previous) = self.crossings.last() {
                self.periods.push(crossing - previous);
                self.verdict = if self.collect {
                    if self.periods.len() >= self.rule.max_periods {
                        let (period, spread) =
                            window_stats(&self.periods[self.rule.discard.min(self.periods.len() - 1)..]);
                        Verdict::Accept { period, spread }
                    } else {
                        Verdict::Wait
                    }
                } else {
                    judge(&self.rule, &self.periods)
                };
            }
            self.crossings.push(crossing);
        }
        self.last = Some((time, value));
        self.verdict != Verdict::Wait
    }
}

impl Probe for Detector {
    fn names(&self) -> Vec<String> {
        vec!["time".to_string(), self.node.clone()]
    }

    fn point(&mut self, values: &[f64]) -> bool {
        self.take(values[0], values[1])
    }
}

/// Simulate the loaded oscillator until the period rule decides
pub fn measure(session: &Session, request: &PeriodRequest) -> Result<PeriodResult> {
    let analysis = format!("tran {:e} {:e} 0 {:e}", request.tmax, request.tstop, request.tmax);
    let detector = session.run_probed(&analysis, Detector::new(request))?;
    match detector.verdict {
        Verdict::Accept { period, spread } => Ok(PeriodResult { period, spread, periods: detector.periods.clone() }),
        Verdict::Fail(message) => bail!("{message}"),
        Verdict::Wait if detector.periods.is_empty() => {
            bail!("the circuit does not oscillate (no full period by {:e} s)", request.tstop)
        }
        Verdict::Wait => bail!(
            "the transient ended at {:e} s after {} periods, before the rule decided",
            request.tstop,
            detector.periods.len()
        ),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rule() -> PeriodRule {
        PeriodRule::default()
    }

    #[test]
    fn judge_waits_for_discard_and_average() {
        let periods = vec![1.0; 12];
        assert_eq!(judge(&rule(), &periods), Verdict::Wait);
        let periods = vec![1.0; 13];
        assert!(matches!(judge(&rule(), &periods), Verdict::Accept { .. }));
    }

    #[test]
    fn spread_just_under_and_just_over_the_limit() {
        let mut periods = vec![1.0; 13];
        periods[12] = 1.0 + 4.99e-4;
        assert!(matches!(judge(&rule(), &periods), Verdict::Accept { .. }));
        periods[12] = 1.0 + 5.01e-4;
        assert_eq!(judge(&rule(), &periods), Verdict::Wait);

        // The same outlier first in the window, then the low one high
        let mut periods = vec![1.0; 13];
        periods[3] = 1.0 - 5.01e-4;
        assert_eq!(judge(&rule(), &periods), Verdict::Wait);
        periods[3] = 1.0 - 4.99e-4;
        assert!(matches!(judge(&rule(), &periods), Verdict::Accept { .. }));
    }

    #[test]
    fn window_slides_past_an_early_outlier() {
        let mut periods = vec![1.0; 13];
        periods[3] = 1.01;
        assert_eq!(judge(&rule(), &periods), Verdict::Wait);
        periods.push(1.0);
        match judge(&rule(), &periods) {
            Verdict::Accept { period, spread } => {
                assert_eq!(period, 1.0);
                assert_eq!(spread, 0.0);
            }
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn fails_at_the_period_limit_and_not_before() {
        let periods: Vec<f64> = (0..39).map(|i| if i % 2 == 0 { 1.0 } else { 1.01 }).collect();
        assert_eq!(judge(&rule(), &periods), Verdict::Wait);
        let periods: Vec<f64> = (0..40).map(|i| if i % 2 == 0 { 1.0 } else { 1.01 }).collect();
        assert!(matches!(judge(&rule(), &periods), Verdict::Fail(_)));
    }

    #[test]
    fn mean_is_taken_over_the_window() {
        let mut periods = vec![5.0, 5.0, 5.0];
        periods.extend((0..10).map(|i| 2.0 + 1e-5 * i as f64));
        match judge(&rule(), &periods) {
            Verdict::Accept { period, .. } => assert!((period - 2.000045).abs() < 1e-12),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn detector_interpolates_rising_crossings() {
        let request = PeriodRequest {
            node: "v(s0)".into(),
            vdd: 1.8,
            tmax: 1e-12,
            tstop: 1e-9,
            rule: PeriodRule { discard: 0, average: 2, spread: 1e-3, max_periods: 10 },
            collect: false,
        };
        let mut detector = Detector::new(&request);

        // Sawtooth of period 1.0 crossing 0.9 V at 0.25 + i
        let mut done = false;
        for i in 0..40 {
            let t = i as f64 * 0.125;
            let phase = t.fract();
            let v = if phase < 0.5 { 3.6 * phase } else { 3.6 * (1.0 - phase) };
            done = detector.take(t, v);
            if done {
                break;
            }
        }
        assert!(done);
        assert_eq!(detector.periods.len(), 2);
        match detector.verdict {
            Verdict::Accept { period, .. } => assert!((period - 1.0).abs() < 1e-12),
            ref other => panic!("{other:?}"),
        }
    }

}
