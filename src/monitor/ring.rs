// Ring oscillators

use crate::kit::{Kit, RING_CELL};
use crate::monitor::calibration::Geometry;
use crate::monitor::shift::{self, Shift};
use crate::monitor::states::State;
use crate::sim::deck::{render, round3};
use crate::sim::job::{Job, Measure, Outcome};
use crate::sim::period::{PeriodRequest, PeriodResult, PeriodRule};
use crate::sim::pool::Pool;
use crate::sim::waveform::crossing;
use anyhow::{Result, anyhow, bail};
use serde::{Deserialize, Serialize};

const RING_TEMPLATE: &str = include_str!("../../decks/ring.sp");
const STAGE_TEMPLATE: &str = include_str!("../../decks/stage.sp");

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
                measure: Measure::Period(PeriodRequest {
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
        let expected = outcomes.iter().map(|o| o.period().map(|r| r.period)).collect::<Result<Vec<_>>>()?;
        Ok(RingPlan { geometry: geometry.clone(), rule, step_divisor, decks, expected })
    }

    pub fn request(&self, kind: RingKind) -> PeriodRequest {
        let index = KINDS.iter().position(|&k| k == kind).unwrap();
        let expected = self.expected[index];
        PeriodRequest {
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
            measure: Measure::Period(self.request(kind)),
        }
    }

    /// Results of all three rings at each state: [base, pmos-scaled, nmos-scaled]
    pub fn results(&self, pool: &Pool, title: &str, states: &[State]) -> Result<Vec<[PeriodResult; 3]>> {
        let mut jobs = Vec::new();
        for state in states {
            for kind in KINDS {
                jobs.push(self.job(kind, state));
            }
        }
        let outcomes = pool.run(title, &jobs)?;
        let mut results = Vec::new();
        for chunk in outcomes.chunks(3) {
            results.push([chunk[0].period()?.clone(), chunk[1].period()?.clone(), chunk[2].period()?.clone()]);
        }
        Ok(results)
    }

    /// Mean periods of all three rings at each state, in seconds
    pub fn periods(&self, pool: &Pool, title: &str, states: &[State]) -> Result<Vec<[f64; 3]>> {
        Ok(self.results(pool, title, states)?.iter().map(|r| [r[0].period, r[1].period, r[2].period]).collect())
    }
}

