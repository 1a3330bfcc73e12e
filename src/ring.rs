// Ring oscillators

use crate::calibration::Geometry;
use crate::kit::{Kit, RING_CELL};
use crate::job::{Job, Measure, Outcome};
use crate::pool::Pool;
use crate::shift::{self, Shift};
use crate::spice::{Probe, Session};
use crate::states::State;
use anyhow::{Result, anyhow, bail};
use serde::{Deserialize, Serialize};

const RING_TEMPLATE: &str = include_str!("../decks/ring.sp");
const STAGE_TEMPLATE: &str = include_str!("../decks/stage.sp");

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum RingKind {
    Base,
    PScaled,
    NScaled,
}

pub const KINDS: [RingKind; 3] = [RingKind::Base, RingKind::PScaled, RingKind::NScaled];

impl RingKind {
    pub fn name(self) -> &'static str {
        match self {
            RingKind::Base => "base",
            RingKind::PScaled => "pmos-scaled",
            RingKind::NScaled => "nmos-scaled",
        }
    }
}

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
pub struct RingRequest {
    pub node: String,
    pub vdd: f64,
    pub tmax: f64,
    pub tstop: f64,
    pub rule: PeriodRule,
    /// Record max_periods periods and average all past the discarded ones (convergence study)
    pub collect: bool,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct RingResult {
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
    pub fn new(request: &RingRequest) -> Detector {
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

/// Simulate the loaded ring until the period rule decides
pub fn measure(session: &Session, request: &RingRequest) -> Result<RingResult> {
    let analysis = format!("tran {:e} {:e} 0 {:e}", request.tmax, request.tstop, request.tmax);
    let detector = session.run_probed(&analysis, Detector::new(request))?;
    match detector.verdict {
        Verdict::Accept { period, spread } => Ok(RingResult { period, spread, periods: detector.periods.clone() }),
        Verdict::Fail(message) => bail!("{message}"),
        Verdict::Wait if detector.periods.is_empty() => {
            bail!("the ring does not oscillate (no full period by {:e} s)", request.tstop)
        }
        Verdict::Wait => bail!(
            "the transient ended at {:e} s after {} periods, before the rule decided",
            request.tstop,
            detector.periods.len()
        ),
    }
}

/// Fill a deck template; every placeholder must be given
pub fn render(template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut text = template.to_string();
    for (key, value) in values {
        text = text.replace(&format!("{{{key}}}"), value);
    }
    if let Some(start) = text.find('{') {
        let rest = &text[start..];
        let end = rest.find('}').map(|e| e + 1).unwrap_or(rest.len().min(24));
        if rest[1..end.saturating_sub(1)].chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(anyhow!("deck template placeholder {} was not filled", &rest[..end]));
        }
    }
    Ok(text)
}

/// Stage and load cells of one ring kind
pub fn ring_cells(kit: &Kit, geometry: &Geometry, kind: RingKind) -> Result<String> {
    let cell = kit.cell(RING_CELL)?;
    let (p_mult, n_mult) = match kind {
        RingKind::Base => (1, 1),
        RingKind::PScaled => (geometry.m, 1),
        RingKind::NScaled => (1, geometry.m),
    };
    let mut text = shift::derive(&cell, "zr_stage", p_mult, n_mult, Shift::Global);
    text.push_str(&shift::derive(&cell, "zr_load", geometry.k, geometry.k, Shift::Global));
    Ok(text)
}

pub fn ring_deck(kit: &Kit, geometry: &Geometry, kind: RingKind) -> Result<String> {
    let n = geometry.stages;
    if n < 3 || n % 2 == 0 {
        bail!("a ring needs an odd stage count of 3 or more, not {n}");
    }
    let mut instances = String::new();
    for i in 0..n {
        let (input, output) = (format!("s{i}"), format!("s{}", (i + 1) % n));
        instances.push_str(&format!("Xs{i} {input} vdd 0 0 vdd vdd {output} zr_stage\n"));
        instances.push_str(&format!("Xl{i} {output} vdd 0 0 vdd vdd nl{i} zr_load\n"));
    }

    // Name m only where it sizes the stage, so the base ring of one k is one deck for every m
    let sizes = match kind {
        RingKind::Base => format!("k = {}", geometry.k),
        RingKind::PScaled | RingKind::NScaled => format!("k = {}, m = {}", geometry.k, geometry.m),
    };

    // Start from alternating levels so the ring needs no kick
    let initial: Vec<String> = (0..n)
        .map(|i| format!("v(s{i})={}", if i % 2 == 1 { geometry.vdd } else { 0.0 }))
        .collect();
    render(
        RING_TEMPLATE,
        &[
            ("kind", kind.name().to_string()),
            ("stages", n.to_string()),
            ("sizes", sizes),
            ("models", kit.include_lines()),
            ("cells", ring_cells(kit, geometry, kind)?),
            ("shift_sources", shift::shift_sources()),
            ("vdd", geometry.vdd.to_string()),
            ("instances", instances),
            ("initial", initial.join(" ")),
        ],
    )
}

/// One stage driving the load cell, or k separate base-size loads
pub fn stage_deck(kit: &Kit, geometry: &Geometry, separate_loads: bool) -> Result<String> {
    let cell = kit.cell(RING_CELL)?;
    let mut cells = shift::derive(&cell, "zr_stage", 1, 1, Shift::Global);
    let mut instances = String::new();
    if separate_loads {
        for i in 0..geometry.k {
            instances.push_str(&format!("Xl{i} y vdd 0 0 vdd vdd nl{i} zr_stage\n"));
        }
    } else {
        cells.push_str(&shift::derive(&cell, "zr_load", geometry.k, geometry.k, Shift::Global));
        instances.push_str("Xl0 y vdd 0 0 vdd vdd nl0 zr_load\n");
    }
    let loads = if separate_loads {
        format!("{} separate loads", geometry.k)
    } else {
        format!("one load cell of m = {}", geometry.k)
    };
    render(
        STAGE_TEMPLATE,
        &[
            ("loads", loads),
            ("models", kit.include_lines()),
            ("cells", cells),
            ("shift_sources", shift::shift_sources()),
            ("vdd", geometry.vdd.to_string()),
            ("edge", "50p".to_string()),
            ("stage", "zr_stage".to_string()),
            ("instances", instances),
        ],
    )
}

/// Rising and falling 50 % delays from `a` to `y` of the stage deck
pub fn stage_delays(outcome: &Outcome, vdd: f64) -> Result<(f64, f64)> {
    let values = outcome.vectors()?;
    let time = values.get("time").ok_or_else(|| anyhow!("no time vector"))?;
    let a = values.get("v(a)").ok_or_else(|| anyhow!("no v(a)"))?;
    let y = values.get("v(y)").ok_or_else(|| anyhow!("no v(y)"))?;
    let half = vdd / 2.0;
    let a_fall = crossing(time, a, half, false, 0.0)?;
    let y_rise = crossing(time, y, half, true, a_fall)?;
    let a_rise = crossing(time, a, half, true, y_rise)?;
    let y_fall = crossing(time, y, half, false, a_rise)?;
    Ok((y_rise - a_fall, y_fall - a_rise))
}

/// First crossing of a level after a time, linearly interpolated
pub fn crossing(time: &[f64], value: &[f64], level: f64, rising: bool, after: f64) -> Result<f64> {
    for i in 1..time.len().min(value.len()) {
        if time[i] <= after {
            continue;
        }
        let (a, b) = (value[i - 1], value[i]);
        let crosses = if rising { a < level && b >= level } else { a > level && b <= level };
        if crosses {
            let at = time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a);
            if at > after {
                return Ok(at);
            }
        }
    }
    bail!("no {} crossing of {level} V after {after:e} s", if rising { "rising" } else { "falling" })
}

/// Settings that every ring run of a geometry shares
#[derive(Debug, Clone)]
pub struct RingPlan {
    pub geometry: Geometry,
    pub rule: PeriodRule,
    pub step_divisor: f64,
    pub decks: Vec<String>,
    pub expected: Vec<f64>,
}

pub fn state_label(kind: RingKind, state: &State) -> String {
    format!(
        "{} ring at dVtp {:+.2} mV, dVtn {:+.2} mV",
        kind.name(),
        state.dvtp * 1e3,
        state.dvtn * 1e3
    )
}

/// Round to three significant digits so the step is a plain number in the deck
pub fn round3(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(2 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

impl RingPlan {
    /// Find each kind's fresh period with a pilot run; it sets the time step of every later run
    pub fn new(kit: &Kit, geometry: &Geometry, rule: PeriodRule, step_divisor: f64, pool: &Pool) -> Result<RingPlan> {
        let decks: Vec<String> = KINDS.iter().map(|&k| ring_deck(kit, geometry, k)).collect::<Result<_>>()?;
        let fresh = State { dvtp: 0.0, dvtn: 0.0 };
        let pilot_rule = PeriodRule { discard: 3, average: 5, spread: 5e-3, max_periods: 20 };
        let jobs: Vec<Job> = KINDS
            .iter()
            .zip(&decks)
            .map(|(&kind, deck)| Job {
                label: format!("pilot of the {}", state_label(kind, &fresh)),
                deck: deck.clone(),
                alters: shift::shift_alters(0.0, 0.0),
                measure: Measure::Ring(RingRequest {
                    node: "v(s0)".into(),
                    vdd: geometry.vdd,
                    tmax: 10e-12,
                    tstop: 2e-6,
                    rule: pilot_rule,
                    collect: false,
                }),
            })
            .collect();
        let outcomes = pool.run("ring pilots", &jobs)?;
        let expected = outcomes.iter().map(|o| o.ring().map(|r| r.period)).collect::<Result<Vec<_>>>()?;
        Ok(RingPlan { geometry: geometry.clone(), rule, step_divisor, decks, expected })
    }

    pub fn request(&self, kind: RingKind) -> RingRequest {
        let index = KINDS.iter().position(|&k| k == kind).unwrap();
        let expected = self.expected[index];
        RingRequest {
            node: "v(s0)".into(),
            vdd: self.geometry.vdd,
            tmax: round3(expected / self.step_divisor),
            tstop: round3(expected * 2.0 * (self.rule.max_periods + 2) as f64),
            rule: self.rule,
            collect: false,
        }
    }

    pub fn job(&self, kind: RingKind, state: &State) -> Job {
        let index = KINDS.iter().position(|&k| k == kind).unwrap();
        Job {
            label: state_label(kind, state),
            deck: self.decks[index].clone(),
            alters: shift::shift_alters(state.dvtp, state.dvtn),
            measure: Measure::Ring(self.request(kind)),
        }
    }

    /// Results of all three rings at each state: [base, pmos-scaled, nmos-scaled]
    pub fn results(&self, pool: &Pool, title: &str, states: &[State]) -> Result<Vec<[RingResult; 3]>> {
        let mut jobs = Vec::new();
        for state in states {
            for kind in KINDS {
                jobs.push(self.job(kind, state));
            }
        }
        let outcomes = pool.run(title, &jobs)?;
        let mut results = Vec::new();
        for chunk in outcomes.chunks(3) {
            results.push([chunk[0].ring()?.clone(), chunk[1].ring()?.clone(), chunk[2].ring()?.clone()]);
        }
        Ok(results)
    }

    /// Mean periods of all three rings at each state, in seconds
    pub fn periods(&self, pool: &Pool, title: &str, states: &[State]) -> Result<Vec<[f64; 3]>> {
        Ok(self.results(pool, title, states)?.iter().map(|r| [r[0].period, r[1].period, r[2].period]).collect())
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
        let request = RingRequest {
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

    #[test]
    fn crossing_is_interpolated_in_both_senses() {
        let time = [0.0, 1.0, 2.0, 3.0];
        let value = [0.0, 1.0, 0.0, 1.0];
        assert_eq!(crossing(&time, &value, 0.25, true, 0.0).unwrap(), 0.25);
        assert_eq!(crossing(&time, &value, 0.25, false, 0.0).unwrap(), 1.75);
        assert_eq!(crossing(&time, &value, 0.25, true, 1.0).unwrap(), 2.25);
        assert_eq!(crossing(&time, &value, 0.25, true, 0.25).unwrap(), 2.25);
        assert_eq!(crossing(&time, &value, 0.25, true, 0.2).unwrap(), 0.25);
        assert!(crossing(&time, &value, 2.0, true, 0.0).is_err());
    }

    #[test]
    fn render_refuses_unfilled_placeholders() {
        assert_eq!(render("* a {x}\n", &[("x", "1".into())]).unwrap(), "* a 1\n");
        assert!(render("* a {x} {y}\n", &[("x", "1".into())]).is_err());
    }

    #[test]
    fn round3_keeps_three_digits() {
        assert_eq!(round3(1.95789e-11), 1.96e-11);
        assert_eq!(round3(9.994), 9.99);
    }
}
