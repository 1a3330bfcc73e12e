// Latch constraint searches

use crate::charz::cell::CellPlan;
use crate::charz::latch::{
    ConstraintKind, ConstraintTable, GAP, LEAD, LatchPlan, LatchTables, PulseWidth, Ramps, Wave, step_limit,
};
use crate::charz::search::{Bracket, Method};
use crate::charz::table::Table;
use crate::charz::timing::settle_time;
use crate::kit::Kit;
use crate::kit::liberty::Header;
use crate::sim::edge::SETTLED;
use crate::sim::job::{Job, Measure, Outcome};
use crate::sim::pool::Pool;
use crate::sim::probe::{Halt, Probe, ProbeRequest, ProbeResult, Rails};
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

pub use crate::charz::search::RESOLUTION;

/// Push-out of the delay and of the settling time that setup and pulse width allow, and excursion that hold
/// allows, in percent: the rule that the bench judges by
pub const PUSHOUT_LIMIT_PCT: f64 = 10.0;

/// Figure that every search aims at, half a point inside the rule, so that the bench, which measures with code of
/// its own and steps differently, can judge the written values at the rule itself
pub const AIM_PCT: f64 = 9.5;

/// Figure at which a search's margin is capped, and that a run whose output never switches or settles is given, so
/// that the secant stays inside the bracket. Beyond twice the rule a figure tells nothing of how far the edge is,
/// so a lost run and a passing one put the first secant near the middle, as bisection would.
pub const SCORE_CAP_PCT: f64 = 20.0;

/// Share of the swing within which the output must sit at its rail
pub const RAIL_SHARE: f64 = 0.1;

/// Half-width of a search window around an earlier library's setup or hold, in ns
pub const NARROW: f64 = 0.1;

/// How the searches run
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Mode {
    /// Regula falsi over runs that end once the latch has settled after its last move, as the flow searches
    Fast,
    /// Bisection over runs at their whole length, which the benchmark compares with the fast mode
    Reference,
}

impl Mode {
    fn method(self) -> Method {
        match self {
            Mode::Fast => Method::RegulaFalsi,
            Mode::Reference => Method::Bisection,
        }
    }
}

/// One sequence of the latch's data and enable
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Sequence {
    /// The data moves before the enable falls, and the output must follow it in time
    Setup { data_rises: bool },
    /// The data moves after the enable falls, and the output must stay stored
    Hold { data_rises: bool },
    /// The data moved while the latch was closed, and one enable pulse must pass it
    Pulse { output_rises: bool },
}

/// A constraint point: the sequence and the slews it runs at, in ns
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Point {
    pub sequence: Sequence,
    pub enable_slew: f64,
    pub data_slew: f64,
}

/// What one run showed: the output's delay and settling time in ns from the input's crossing, its level at the
/// end and its largest excursion from the rail it must end at (hold: the stored rail), in volts
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Observation {
    pub delay: Option<f64>,
    pub settling: Option<f64>,
    pub end: f64,
    pub excursion: f64,
    /// The output and the storage node lie within 2 % of a rail at the run's last point
    pub settled: bool,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Verdict {
    /// The figure is within the search's aim
    pub passes: bool,
    /// The larger of the delay's and the settling time's push-out in percent (setup, pulse width), or the
    /// excursion in percent of the swing (hold); infinite where the output never switches or settles
    pub figure_pct: f64,
    /// The figure, capped, less the aim: a run passes at a margin of zero or less
    pub margin: f64,
}

/// A found constraint
#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    pub point: Point,
    pub value: f64,
    pub figure_pct: f64,
    pub runs: usize,
}

impl Point {
    pub fn describe(&self, latch: &LatchPlan) -> String {
        let edge = |rises: bool| if rises { "rising" } else { "falling" };
        let what = match self.sequence {
            Sequence::Setup { data_rises } => format!("setup of {} {}", edge(data_rises), latch.data),
            Sequence::Hold { data_rises } => format!("hold of {} {}", edge(data_rises), latch.data),
            Sequence::Pulse { output_rises } => format!("{} pulse width, output {}", latch.enable, edge(output_rises)),
        };
        format!("{what} at {} {} ns, {} {} ns", latch.enable, self.enable_slew, latch.data, self.data_slew)
    }

    /// Search window in ns as (failing end, passing end)
    pub fn window(&self, header: &Header) -> (f64, f64) {
        let enable = Ramps::of(header, self.enable_slew);
        let data = Ramps::of(header, self.data_slew);
        let half = data.longer() + enable.longer() + GAP;
        match self.sequence {
            Sequence::Setup { .. } | Sequence::Hold { .. } => (-half, half),
            Sequence::Pulse { .. } => {
                let narrowest = 0.5 * (enable.rise + enable.fall);
                (narrowest, narrowest + half)
            }
        }
    }

    /// The run that a point is judged against, and whose settling sets when a shorter run may end: setup and hold
    /// take the setup with the data settled long before, the pulse width a pulse as wide as its window allows
    pub fn reference(&self, header: &Header) -> (Point, f64) {
        let sequence = match self.sequence {
            Sequence::Setup { data_rises } | Sequence::Hold { data_rises } => Sequence::Setup { data_rises },
            pulse @ Sequence::Pulse { .. } => pulse,
        };
        let point = Point { sequence, ..*self };
        (point, point.window(header).1)
    }
}

/// Every point of a latch's tables: setup and hold on the constraint grid, pulse width at the fastest data slew
pub fn points(latch: &LatchPlan) -> Vec<Point> {
    let grid = &latch.constraint_grid;
    let mut points = Vec::new();
    for sequence in [
        Sequence::Setup { data_rises: true },
        Sequence::Setup { data_rises: false },
        Sequence::Hold { data_rises: true },
        Sequence::Hold { data_rises: false },
    ] {
        for &enable_slew in &grid.index_1 {
            for &data_slew in &grid.index_2 {
                points.push(Point { sequence, enable_slew, data_slew });
            }
        }
    }
    for output_rises in [true, false] {
        for &enable_slew in &latch.pulse_slews {
            points.push(Point { sequence: Sequence::Pulse { output_rises }, enable_slew, data_slew: grid.index_2[0] });
        }
    }
    points
}

/// Time in ns at which a ramp centred on `middle` crosses a share of its swing
pub fn ramp_crossing(middle: f64, ramp: f64, share: f64, rising: bool) -> f64 {
    if rising { middle + (share - 0.5) * ramp } else { middle + (0.5 - share) * ramp }
}

/// Times of a sequence in ns, and the input crossing that its delay and settling are taken from
#[derive(Debug, Clone)]
pub struct Timeline {
    pub enable: Wave,
    pub data: Wave,
    /// The output edge is looked for after this time
    pub watch: f64,
    /// Input crossing that starts the delay and the settling time
    pub input_at: f64,
    /// End of the last ramp of the data or the enable
    pub last_move: f64,
    /// End of the whole run, a generous settling time after the last move
    pub stop: f64,
}

/// The sequence of one run: `at` is the offset (setup, hold) or the width (pulse) in ns. The first ramp starts at
/// the lead time, so that no run simulates a quiet stretch before its first edge.
pub fn timeline(header: &Header, plan: &CellPlan, latch: &LatchPlan, point: &Point, at: f64) -> Result<Timeline> {
    let high = plan.level(&latch.data)?;
    let enable_high = plan.level(&latch.enable)?;
    let enable = Ramps::of(header, point.enable_slew);
    let data = Ramps::of(header, point.data_slew);
    let (_, pass_end) = point.window(header);
    let settle = settle_time(data.longer().max(enable.longer()) * 1e-9, latch.load) * 1e9;
    let threshold = |rising: bool| {
        if rising { header.input_threshold_pct_rise / 100.0 } else { header.input_threshold_pct_fall / 100.0 }
    };
    let level = |rises: bool| if rises { high } else { 0.0 };

    match point.sequence {
        Sequence::Setup { data_rises } => {
            // Data arrives `at` ns before the enable falls, and goes back once the latch is closed. The return only
            // shows that the latch holds, so it takes the fastest data ramp of the grid to keep the run short.
            let ramp = data.toward(data_rises);
            let start = (enable.fall / 2.0).max(ramp / 2.0 + at);
            let closing = LEAD + start;
            let arrival = closing - at;
            let back_ramp = Ramps::of(header, latch.constraint_grid.index_2[0]).toward(!data_rises);
            let back = (arrival + ramp / 2.0).max(closing + enable.fall / 2.0) + GAP + back_ramp / 2.0;
            let last_move = back + back_ramp / 2.0;
            Ok(Timeline {
                enable: Wave::new(enable_high).ramp(closing, enable.fall, 0.0)?,
                data: Wave::new(level(!data_rises))
                    .ramp(arrival, ramp, level(data_rises))?
                    .ramp(back, back_ramp, level(!data_rises))?,
                watch: arrival - ramp / 2.0,
                input_at: ramp_crossing(arrival, ramp, threshold(data_rises), data_rises),
                last_move,
                stop: last_move + settle,
            })
        }
        Sequence::Hold { data_rises } => {
            // Data moves `at` ns after the enable falls
            let ramp = data.toward(data_rises);
            let start = (enable.fall / 2.0).max(ramp / 2.0 - at);
            let closing = LEAD + start;
            let change = closing + at;
            let last_move = (change + ramp / 2.0).max(closing + enable.fall / 2.0);
            Ok(Timeline {
                enable: Wave::new(enable_high).ramp(closing, enable.fall, 0.0)?,
                data: Wave::new(level(!data_rises)).ramp(change, ramp, level(data_rises))?,
                watch: 0.0,
                input_at: ramp_crossing(change, ramp, threshold(data_rises), data_rises),
                last_move,
                stop: last_move + settle,
            })
        }
        Sequence::Pulse { output_rises } => {
            // Store the old data, move the data, then open for `at` ns between the enable's 50 % crossings
            if at > pass_end + RESOLUTION {
                bail!("pulse of {at} ns is past the search window");
            }
            let closing = LEAD + enable.fall / 2.0;
            let change = closing + enable.fall / 2.0 + GAP + data.toward(output_rises) / 2.0;
            let opening = change + data.toward(output_rises) / 2.0 + GAP + enable.rise / 2.0;
            let shut = opening + at;
            let back = shut + enable.fall / 2.0 + GAP + data.toward(!output_rises) / 2.0;
            let last_move = back + data.toward(!output_rises) / 2.0;
            Ok(Timeline {
                enable: Wave::new(enable_high)
                    .ramp(closing, enable.fall, 0.0)?
                    .ramp(opening, enable.rise, enable_high)?
                    .ramp(shut, enable.fall, 0.0)?,
                data: Wave::new(level(!output_rises))
                    .ramp(change, data.toward(output_rises), level(output_rises))?
                    .ramp(back, data.toward(!output_rises), level(!output_rises))?,
                watch: opening - enable.rise / 2.0,
                input_at: ramp_crossing(opening, enable.rise, threshold(true), true),
                last_move,
                stop: last_move + settle,
            })
        }
    }
}

/// Whether the output ends high, and whether it moves at all
pub fn output_edge(sequence: Sequence) -> (bool, bool) {
    match sequence {
        Sequence::Setup { data_rises } => (data_rises, true),
        Sequence::Hold { data_rises } => (!data_rises, false),
        Sequence::Pulse { output_rises } => (output_rises, true),
    }
}

/// Sources, step and whole length of one run, for a bench that measures the waveforms itself
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub alters: Vec<String>,
    /// Largest time step, in seconds
    pub step: f64,
    /// Whole length, in seconds
    pub stop: f64,
}

/// The run of one point at the fine step: a tenth of the fastest ramp, at most 2 ps. A 10 ps step sampled a
/// hold run's disturbance too sparsely, and moved a written hold past its rule.
pub fn stimulus(header: &Header, plan: &CellPlan, latch: &LatchPlan, point: &Point, at: f64) -> Result<Stimulus> {
    let line = timeline(header, plan, latch, point, at).with_context(|| point.describe(latch))?;
    Ok(sources(header, latch, point, &line))
}

fn sources(header: &Header, latch: &LatchPlan, point: &Point, line: &Timeline) -> Stimulus {
    let step = step_limit(&[Ramps::of(header, point.enable_slew), Ramps::of(header, point.data_slew)]);
    let alters = vec![
        line.enable.alter(&format!("v{}", latch.enable.to_lowercase())),
        line.data.alter(&format!("v{}", latch.data.to_lowercase())),
        format!("alter cload = {:e}", latch.load * 1e-12),
    ];
    Stimulus { alters, step, stop: line.stop * 1e-9 }
}

/// The job of one run. With a reference settling time, in ns, the run ends once the last move is over, that
/// settling time and its allowance have passed, and the output and the storage node sit within 2 % of a rail.
/// A run must not end at the last move, because a hold run's disturbance reaches the output only after the data's
/// delay.
pub fn job(
    header: &Header,
    plan: &CellPlan,
    latch: &LatchPlan,
    deck: &str,
    point: &Point,
    at: f64,
    reference_settling: Option<f64>,
) -> Result<Job> {
    let line = timeline(header, plan, latch, point, at).with_context(|| point.describe(latch))?;
    let stimulus = sources(header, latch, point, &line);
    let output = plan.output.to_lowercase();
    let storage = plan.storage_vector()?;
    let swing = plan.level(&plan.output)?;
    let (ends_high, moves) = output_edge(point.sequence);
    let rail = if ends_high { swing } else { 0.0 };
    let fraction = if ends_high { header.output_threshold_pct_rise } else { header.output_threshold_pct_fall } / 100.0;
    let watch = line.watch * 1e-9;
    let mut probes = if moves {
        vec![
            Probe::Crossing { node: output.clone(), level: swing * fraction, rising: ends_high, after: watch },
            Probe::Settled { node: output.clone(), target: rail, band: RAIL_SHARE * swing, after: watch },
        ]
    } else if ends_high {
        vec![Probe::Least { node: output.clone(), from: 0.0 }]
    } else {
        vec![Probe::Greatest { node: output.clone(), from: 0.0 }]
    };
    probes.extend([Probe::Final { node: output.clone() }, Probe::Final { node: storage.clone() }]);
    let halt = match reference_settling {
        Some(settling) if settling > 0.0 => Some(Halt {
            after: (line.last_move + (1.0 + PUSHOUT_LIMIT_PCT / 100.0) * settling) * 1e-9,
            nodes: vec![Rails::either(&output, swing, SETTLED), Rails::either(&storage, swing, SETTLED)],
        }),
        Some(settling) => bail!("{}: the reference settling time of {settling} ns is not positive", point.describe(latch)),
        None => None,
    };
    let request = ProbeRequest { tstop: stimulus.stop, tmax: stimulus.step, probes, halt };
    Ok(Job {
        label: format!("{} {} at {at:.4} ns", plan.name(), point.describe(latch)),
        deck: deck.to_string(),
        alters: stimulus.alters,
        measure: Measure::Probe(request),
    })
}

/// Read one run's probes
pub fn observe(header: &Header, plan: &CellPlan, latch: &LatchPlan, point: &Point, at: f64, result: &ProbeResult) -> Result<Observation> {
    let line = timeline(header, plan, latch, point, at)?;
    let swing = plan.level(&plan.output)?;
    let (ends_high, moves) = output_edge(point.sequence);
    let rail = if ends_high { swing } else { 0.0 };
    let at_rail = |volts: f64| volts.abs() <= SETTLED * swing || (volts - swing).abs() <= SETTLED * swing;
    let count = if moves { 2 } else { 1 };
    let end = result.get(count, "the output's level at the end")?;
    let storage = result.get(count + 1, "the storage node's level at the end")?;
    let settled = at_rail(end) && at_rail(storage);
    if moves {
        let since_input = |index: usize| -> Result<Option<f64>> { Ok(result.optional(index)?.map(|t| t * 1e9 - line.input_at)) };
        Ok(Observation { delay: since_input(0)?, settling: since_input(1)?, end, excursion: (end - rail).abs(), settled })
    } else {
        let extreme = result.get(0, "the output's extreme")?;
        Ok(Observation { delay: None, settling: None, end, excursion: (extreme - rail).abs(), settled })
    }
}

/// Push-out of a run's figure over the reference's, in percent
fn pushout(seen: Option<f64>, reference: f64) -> f64 {
    seen.map_or(f64::INFINITY, |value| 100.0 * (value / reference - 1.0))
}

/// Judge one run against the reference run, at the search's aim
pub fn judge(sequence: Sequence, swing: f64, observation: &Observation, reference: &Observation) -> Result<Verdict> {
    let figure_pct = if let Sequence::Hold { .. } = sequence {
        100.0 * observation.excursion / swing
    } else {
        let (Some(delay), Some(settling)) = (reference.delay, reference.settling) else {
            bail!("the output never switches and settles, even with the data settled long before or a wide pulse");
        };
        if !(delay > 0.0 && settling > 0.0) {
            bail!("the reference's delay of {delay} ns and settling time of {settling} ns are not both positive");
        }
        pushout(observation.delay, delay).max(pushout(observation.settling, settling))
    };
    if figure_pct.is_nan() {
        bail!("the run's figure is not a number");
    }
    Ok(Verdict { passes: figure_pct <= AIM_PCT, figure_pct, margin: figure_pct.min(SCORE_CAP_PCT) - AIM_PCT })
}

/// Refuse a run whose output or storage node has not come to a rail by its end
fn check_settled(observation: &Observation, place: &str, at: f64) -> Result<()> {
    if !observation.settled {
        bail!("{place}: the latch has not settled within 2 % of a rail by the end of the run at {at:.4} ns (Q at {:.3} V)", observation.end);
    }
    Ok(())
}

/// One search as it runs in step with the others
struct Search {
    point: Point,
    window: (f64, f64),
    bracket: Option<Bracket>,
    reference: usize,
    figure_pct: f64,
    runs: usize,
    value: Option<f64>,
}

/// Find every point's constraint, all searches stepping together so that each batch fills the pool
pub fn search(
    kit: &Kit,
    header: &Header,
    pool: &Pool,
    plan: &CellPlan,
    latch: &LatchPlan,
    points: &[(Point, (f64, f64))],
    mode: Mode,
) -> Result<Vec<Found>> {
    let deck = plan.latch_deck(kit, latch)?;
    let swing = plan.level(&plan.output)?;
    let name = plan.name();

    // Run each reference once at its whole length: the setup with D settled long before, or the widest pulse
    let mut references: Vec<(Point, f64)> = Vec::new();
    let mut searches = Vec::new();
    for &(point, window) in points {
        let reference = point.reference(header);
        let index = match references.iter().position(|r| r.0 == reference.0) {
            Some(index) => index,
            None => {
                references.push(reference);
                references.len() - 1
            }
        };
        searches.push(Search { point, window, bracket: None, reference: index, figure_pct: 0.0, runs: 0, value: None });
    }
    let jobs = references
        .iter()
        .map(|(point, at)| job(header, plan, latch, &deck, point, *at, None))
        .collect::<Result<Vec<_>>>()?;
    let outcomes = pool.run(&format!("{name} constraint references"), &jobs)?;
    let mut observed = Vec::new();
    for (index, ((point, at), outcome)) in references.iter().zip(outcomes).enumerate() {
        // Count the run with the first search that uses it, and name that search in an error
        let first = searches.iter_mut().find(|s| s.reference == index).expect("every reference has a search");
        first.runs += 1;
        let place = format!("{name}: {}: the reference run, {} at {at:.4} ns", first.point.describe(latch), point.describe(latch));
        let seen = observe(header, plan, latch, point, *at, outcome.probe()?)?;
        check_settled(&seen, &place, *at)?;
        judge(point.sequence, swing, &seen, &seen).with_context(|| place.clone())?;
        observed.push(seen);
    }
    let settling = |search: &Search| match mode {
        Mode::Fast => observed[search.reference].settling,
        Mode::Reference => None,
    };
    let verdict = |search: &Search, at: f64, outcome: &Outcome| -> Result<Verdict> {
        let place = format!("{name}: {}", search.point.describe(latch));
        let seen = observe(header, plan, latch, &search.point, at, outcome.probe()?)?;
        check_settled(&seen, &place, at)?;
        judge(search.point.sequence, swing, &seen, &observed[search.reference]).with_context(|| place)
    };

    // Run both window ends; a passing end at the reference's own offset takes the reference run
    let mut jobs = Vec::new();
    let mut ends = Vec::new();
    for (index, search) in searches.iter().enumerate() {
        let (fail, pass) = search.window;
        let (reference, reference_at) = references[search.reference];
        for (at, passing) in [(fail, false), (pass, true)] {
            if passing && reference == search.point && reference_at == at {
                continue;
            }
            jobs.push(job(header, plan, latch, &deck, &search.point, at, settling(search))?);
            ends.push((index, at, passing));
        }
    }
    let outcomes = pool.run(&format!("{name} constraint windows"), &jobs)?;
    let mut margins: BTreeMap<(usize, bool), (f64, Verdict)> = BTreeMap::new();
    for (&(index, at, passing), outcome) in ends.iter().zip(outcomes) {
        margins.insert((index, passing), (at, verdict(&searches[index], at, &outcome)?));
        searches[index].runs += 1;
    }
    for (index, search) in searches.iter_mut().enumerate() {
        let place = format!("{name}: {}", search.point.describe(latch));
        let (pass_at, at_pass) = match margins.get(&(index, true)) {
            Some(&(at, verdict)) => (at, verdict),
            None => {
                let reference = &observed[search.reference];
                (search.window.1, judge(search.point.sequence, swing, reference, reference)?)
            }
        };
        let (fail_at, at_fail) = margins[&(index, false)];
        if !at_pass.passes {
            bail!("{place}: the window does not bracket the rule's edge, because it fails even at {pass_at:.4} ns");
        }
        search.figure_pct = at_pass.figure_pct;
        if at_fail.passes {
            // The narrowest full-swing pulse is the shortest the driver waveform makes
            if let Sequence::Pulse { .. } = search.point.sequence {
                search.value = Some(fail_at);
                search.figure_pct = at_fail.figure_pct;
                continue;
            }
            bail!("{place}: the window does not bracket the rule's edge, because it passes already at {fail_at:.4} ns");
        }
        let bracket = Bracket::new(mode.method(), (fail_at, at_fail.margin), (pass_at, at_pass.margin)).with_context(|| place.clone())?;
        search.bracket = Some(bracket);
    }

    // Narrow every open search by one run a batch
    let mut round = 0;
    loop {
        let open: Vec<(usize, f64)> = searches
            .iter()
            .enumerate()
            .filter_map(|(index, s)| s.bracket.as_ref().and_then(Bracket::next).map(|at| (index, at)))
            .collect();
        if open.is_empty() {
            break;
        }
        round += 1;
        let jobs = open
            .iter()
            .map(|&(index, at)| job(header, plan, latch, &deck, &searches[index].point, at, settling(&searches[index])))
            .collect::<Result<Vec<_>>>()?;
        let outcomes = pool.run(&format!("{name} constraint search, step {round}"), &jobs)?;
        for (&(index, at), outcome) in open.iter().zip(outcomes) {
            let verdict = verdict(&searches[index], at, &outcome)?;
            let search = &mut searches[index];
            let place = format!("{name}: {}", search.point.describe(latch));
            search.bracket.as_mut().expect("open search").record(at, verdict.margin).with_context(|| place)?;
            search.runs += 1;
            if verdict.passes {
                search.figure_pct = verdict.figure_pct;
            }
        }
    }
    Ok(searches
        .into_iter()
        .map(|s| {
            let value = s.value.or(s.bracket.map(|b| b.pass())).expect("every search ends with a value");
            Found { point: s.point, value, figure_pct: s.figure_pct, runs: s.runs }
        })
        .collect())
}

/// Arrange the found constraints as Liberty tables
pub fn tables(latch: &LatchPlan, found: &[Found]) -> Result<LatchTables> {
    let grid = &latch.constraint_grid;
    let find = |sequence: Sequence, enable_slew: f64, data_slew: f64| -> Result<&Found> {
        found
            .iter()
            .find(|f| f.point.sequence == sequence && f.point.enable_slew == enable_slew && f.point.data_slew == data_slew)
            .ok_or_else(|| anyhow::anyhow!("no constraint found for {sequence:?} at ({enable_slew}, {data_slew}) ns"))
    };
    let mut constraints = Vec::new();
    for (kind, data_rises) in
        [(ConstraintKind::Setup, true), (ConstraintKind::Setup, false), (ConstraintKind::Hold, true), (ConstraintKind::Hold, false)]
    {
        let sequence = match kind {
            ConstraintKind::Setup => Sequence::Setup { data_rises },
            ConstraintKind::Hold => Sequence::Hold { data_rises },
        };
        let mut values = Vec::new();
        let mut figure_pct = Vec::new();
        for &enable_slew in &grid.index_1 {
            for &data_slew in &grid.index_2 {
                let found = find(sequence, enable_slew, data_slew)?;
                values.push(found.value);
                figure_pct.push(found.figure_pct);
            }
        }
        let table = Table::new(grid.index_1.clone(), grid.index_2.clone(), values)?;
        constraints.push(ConstraintTable { kind, data_rises, table, figure_pct });
    }

    // Take the wider of the two output edges' pulses
    let mut pulse = PulseWidth { slews: latch.pulse_slews.clone(), values: vec![], pushout_pct: vec![], output_rises: vec![] };
    for &slew in &latch.pulse_slews {
        let rising = find(Sequence::Pulse { output_rises: true }, slew, grid.index_2[0])?;
        let falling = find(Sequence::Pulse { output_rises: false }, slew, grid.index_2[0])?;
        let wider = if falling.value > rising.value { falling } else { rising };
        pulse.values.push(wider.value);
        pulse.pushout_pct.push(wider.figure_pct);
        pulse.output_rises.push(wider == rising);
    }
    Ok(LatchTables { plan: latch.clone(), constraints, pulse_width: pulse })
}

/// Window of a point as (failing end, passing end): the whole window, or a narrow one around an earlier library's
/// setup or hold. A narrow window must still bracket the rule's edge, or the search fails.
pub fn window(header: &Header, point: &Point, earlier: Option<&LatchTables>) -> Result<(f64, f64)> {
    let whole = point.window(header);
    let (kind, data_rises) = match point.sequence {
        Sequence::Setup { data_rises } => (ConstraintKind::Setup, data_rises),
        Sequence::Hold { data_rises } => (ConstraintKind::Hold, data_rises),
        Sequence::Pulse { .. } => return Ok(whole),
    };
    let Some(earlier) = earlier else {
        return Ok(whole);
    };
    let table = earlier
        .constraints
        .iter()
        .find(|c| c.kind == kind && c.data_rises == data_rises)
        .map(|c| &c.table)
        .ok_or_else(|| anyhow::anyhow!("the earlier library has no {} table", kind.timing_type()))?;
    let i = table.index_1.iter().position(|&s| s == point.enable_slew);
    let j = table.index_2.iter().position(|&s| s == point.data_slew);
    let (Some(i), Some(j)) = (i, j) else {
        bail!("the earlier {} table has no point at ({}, {}) ns", kind.timing_type(), point.enable_slew, point.data_slew);
    };
    let centre = table.value(i, j);
    if !(whole.0 < centre && centre < whole.1) {
        bail!("the earlier {} of {centre} ns lies outside the whole window {whole:?} ns", kind.timing_type());
    }
    Ok(((centre - NARROW).max(whole.0), (centre + NARROW).min(whole.1)))
}

/// Setup, hold and pulse width of one latch, searched near an earlier library's constraints when one is given
pub fn latch_tables(
    kit: &Kit,
    header: &Header,
    pool: &Pool,
    plan: &CellPlan,
    latch: &LatchPlan,
    earlier: Option<&LatchTables>,
) -> Result<LatchTables> {
    let points = points(latch)
        .into_iter()
        .map(|point| Ok((point, window(header, &point, earlier)?)))
        .collect::<Result<Vec<_>>>()?;
    let started = std::time::Instant::now();
    let found = search(kit, header, pool, plan, latch, &points, Mode::Fast)?;
    let runs: usize = found.iter().map(|f| f.runs).sum();
    eprintln!("{}: {} constraints found in {runs} runs in {:.0} s", plan.name(), found.len(), started.elapsed().as_secs_f64());
    let tables = tables(latch, &found)?;

    // Print each table row by enable slew
    for constraint in &tables.constraints {
        let table = &constraint.table;
        for (i, slew) in table.index_1.iter().enumerate() {
            let row: Vec<String> = (0..table.index_2.len())
                .map(|j| format!("{:.4} ({:.1} %)", table.value(i, j), constraint.figure_pct[i * table.index_2.len() + j]))
                .collect();
            eprintln!("  {} {} at {} {slew} ns: {}", constraint.kind.timing_type(), constraint.group(), latch.enable, row.join(", "));
        }
    }
    let pulse = &tables.pulse_width;
    for (k, slew) in pulse.slews.iter().enumerate() {
        eprintln!("  min_pulse_width at {} {slew} ns: {:.4} ns ({:.1} %)", latch.enable, pulse.values[k], pulse.pushout_pct[k]);
    }
    Ok(tables)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn seen(delay: Option<f64>, settling: Option<f64>, end_error: f64) -> Observation {
        Observation { delay, settling, end: 1.8 - end_error, excursion: end_error, settled: true }
    }

    #[test]
    fn the_search_aims_half_a_point_inside_the_rule() {
        eprintln!("constraint: a push-out of exactly 9.5 % passes the search, just past it fails");
        let setup = Sequence::Setup { data_rises: true };
        let reference = seen(Some(2.0), Some(4.0), 0.0);
        let exact = judge(setup, 1.8, &seen(Some(2.19), Some(4.0), 0.0), &reference).unwrap();
        assert!(exact.passes && (exact.figure_pct - 9.5).abs() < 1e-9 && exact.margin.abs() < 1e-9, "{exact:?}");
        let past = judge(setup, 1.8, &seen(Some(2.1901), Some(4.0), 0.0), &reference).unwrap();
        assert!(!past.passes && past.margin > 0.0, "{past:?}");

        eprintln!("constraint: the settling time's push-out counts as the delay's does, whichever is larger");
        let settling = judge(setup, 1.8, &seen(Some(2.0), Some(4.3801), 0.0), &reference).unwrap();
        assert!(!settling.passes && (settling.figure_pct - 9.5025).abs() < 1e-9, "{settling:?}");
        let delay_late = judge(setup, 1.8, &seen(Some(2.3), Some(3.0), 0.0), &reference).unwrap();
        assert!(!delay_late.passes && (delay_late.figure_pct - 15.0).abs() < 1e-9, "{delay_late:?}");

        eprintln!("constraint: the DR29 case, a delay 1.1 % early with the settling 61 % late, fails");
        let lost = judge(setup, 1.8, &seen(Some(1.978), Some(6.44), 0.0), &reference).unwrap();
        assert!(!lost.passes && (lost.figure_pct - 61.0).abs() < 1e-9, "{lost:?}");
    }

    #[test]
    fn an_output_that_never_switches_gets_a_finite_margin() {
        eprintln!("constraint: no crossing or no settling is an infinite figure and a capped margin");
        let pulse = Sequence::Pulse { output_rises: false };
        let reference = seen(Some(0.2), Some(0.3), 0.0);
        for run in [seen(None, None, 1.8), seen(Some(0.21), None, 0.5)] {
            let verdict = judge(pulse, 1.8, &run, &reference).unwrap();
            assert!(!verdict.passes && verdict.figure_pct.is_infinite(), "{verdict:?}");
            assert_eq!(verdict.margin, SCORE_CAP_PCT - AIM_PCT);
        }
        let far = judge(pulse, 1.8, &seen(Some(2.0), Some(3.0), 0.0), &reference).unwrap();
        assert!((far.figure_pct - 900.0).abs() < 1e-9 && far.margin == SCORE_CAP_PCT - AIM_PCT, "{far:?}");

        eprintln!("constraint: a figure just under the cap keeps its margin");
        let near = judge(pulse, 1.8, &seen(Some(0.2), Some(0.3 * 1.199), 0.0), &reference).unwrap();
        assert!((near.margin - (19.9 - AIM_PCT)).abs() < 1e-9, "{near:?}");
    }

    #[test]
    fn a_hold_is_judged_on_its_excursion() {
        eprintln!("constraint: an excursion of 9.5 % of the swing passes the search, just past fails");
        let hold = Sequence::Hold { data_rises: false };
        let reference = seen(Some(0.2), Some(0.3), 0.0);
        let held = judge(hold, 1.8, &Observation { delay: None, settling: None, end: 1.8, excursion: 0.171, settled: true }, &reference).unwrap();
        assert!(held.passes && (held.figure_pct - 9.5).abs() < 1e-9);
        let moved = Observation { delay: None, settling: None, end: 1.8, excursion: 0.1711, settled: true };
        assert!(!judge(hold, 1.8, &moved, &reference).unwrap().passes);
        let lost = Observation { delay: None, settling: None, end: 0.0, excursion: 1.9, settled: true };
        assert_eq!(judge(hold, 1.8, &lost, &reference).unwrap().margin, SCORE_CAP_PCT - AIM_PCT);
    }

    #[test]
    fn a_search_follows_the_settling_where_the_delay_passes() {
        eprintln!("constraint: a setup whose delay is 1.1 % early everywhere is searched on its settling time");
        let setup = Sequence::Setup { data_rises: false };
        let reference = seen(Some(0.2), Some(0.3), 0.0);
        let edge = 0.1726;

        // Settling pushes out by 0.4 % a picosecond as D arrives later, and Q loses the data 50 ps past the edge
        let run = |at: f64| {
            let settling = (at > edge - 0.05).then(|| 0.3 * (1.0 + (AIM_PCT + 400.0 * (edge - at)) / 100.0));
            seen(Some(0.2 * 0.989), settling, if settling.is_some() { 0.0 } else { 1.8 })
        };
        let margin = |at: f64| Ok(judge(setup, 1.8, &run(at), &reference)?.margin);
        let (fail, pass) = (-1.85, 1.85);
        let (found, runs) =
            crate::charz::search::solve(Method::RegulaFalsi, (fail, margin(fail).unwrap()), (pass, margin(pass).unwrap()), margin)
                .unwrap();
        eprintln!("  found {found:.5} ns in {runs} runs, the edge at {edge} ns");
        assert!(found >= edge && found - edge <= RESOLUTION, "{found}");
        let delay_only = judge(setup, 1.8, &run(edge - 0.01), &reference).unwrap();
        assert!(!delay_only.passes && (delay_only.figure_pct - 13.5).abs() < 1e-9, "{delay_only:?}");
    }

    #[test]
    fn a_falling_ramp_crosses_its_threshold_by_hand() {
        eprintln!("constraint: a 1 ns ramp centred on 5 ns crosses 30 % at 4.8 ns rising and 5.2 ns falling");
        assert!((ramp_crossing(5.0, 1.0, 0.3, true) - 4.8).abs() < 1e-12);
        assert!((ramp_crossing(5.0, 1.0, 0.3, false) - 5.2).abs() < 1e-12);
        assert_eq!(ramp_crossing(5.0, 1.0, 0.5, false), 5.0);
        let wave = Wave::new(1.8).ramp(5.0, 1.0, 0.0).unwrap();
        assert!(wave.alter("vd").contains("4.5e-9 1.8 5.5e-9 0"), "{}", wave.alter("vd"));
    }

    #[test]
    fn a_narrow_window_sits_around_the_earlier_value() {
        eprintln!("constraint: windows around an earlier setup and hold, clipped to the whole window");
        let latch = made_up_latch();
        let header = crate::charz::made_up::header();
        let earlier = tables(&latch, &found(&latch, |_, _| 0.3)).unwrap();
        let hold = Point { sequence: Sequence::Hold { data_rises: false }, enable_slew: 0.5, data_slew: 1.5 };
        let value = earlier.constraints[3].table.value(1, 1);
        let (fail, pass) = window(&header, &hold, Some(&earlier)).unwrap();
        assert!((fail - (value - NARROW)).abs() < 1e-12 && (pass - (value + NARROW)).abs() < 1e-12, "{fail} {pass}");
        assert_eq!(window(&header, &hold, None).unwrap(), hold.window(&header));

        // A pulse keeps its whole window, and a window never reaches past the whole one
        let pulse = Point { sequence: Sequence::Pulse { output_rises: true }, enable_slew: 0.5, data_slew: 0.01 };
        assert_eq!(window(&header, &pulse, Some(&earlier)).unwrap(), pulse.window(&header));
        let whole = hold.window(&header);
        let mut near_end = earlier.clone();
        near_end.constraints[3].table = Table::new(vec![0.01, 0.5], vec![0.01, 1.5], vec![whole.1 - 0.05; 4]).unwrap();
        assert_eq!(window(&header, &hold, Some(&near_end)).unwrap(), (whole.1 - 0.05 - NARROW, whole.1));
        let mut outside = earlier.clone();
        outside.constraints[3].table = Table::new(vec![0.01, 0.5], vec![0.01, 1.5], vec![whole.1 + 0.05; 4]).unwrap();
        assert!(window(&header, &hold, Some(&outside)).unwrap_err().to_string().contains("outside the whole window"));

        eprintln!("constraint: an earlier library without the table or the point fails");
        let off_grid = Point { enable_slew: 0.2, ..hold };
        assert!(window(&header, &off_grid, Some(&earlier)).unwrap_err().to_string().contains("no point at (0.2, 1.5)"));
        let mut none = earlier.clone();
        none.constraints.retain(|c| c.kind != ConstraintKind::Hold);
        assert!(window(&header, &hold, Some(&none)).unwrap_err().to_string().contains("no hold_falling table"));
    }

    fn made_up_latch() -> LatchPlan {
        LatchPlan {
            variables: ("IQ".into(), "IQ_N".into()),
            data: "D".into(),
            enable: "SLEEP_B".into(),
            constraint_grid: crate::charz::refine::Grid { index_1: vec![0.01, 0.5], index_2: vec![0.01, 1.5] },
            pulse_slews: vec![0.01, 0.5],
            load: 0.0005,
        }
    }

    /// Every point found, its value made from its place so that no two are equal
    fn found(latch: &LatchPlan, pulse: impl Fn(bool, usize) -> f64) -> Vec<Found> {
        points(latch)
            .into_iter()
            .enumerate()
            .map(|(k, point)| {
                let value = match point.sequence {
                    Sequence::Pulse { output_rises } => {
                        pulse(output_rises, latch.pulse_slews.iter().position(|s| *s == point.enable_slew).unwrap())
                    }
                    _ => (k as f64 - 10.0) / 1000.0,
                };
                Found { point, value, figure_pct: k as f64, runs: 1 }
            })
            .collect()
    }

    #[test]
    fn tables_take_the_wider_pulse_in_either_order() {
        eprintln!("constraint: the wider of the two output edges' pulses is written, whichever edge it is");
        let latch = made_up_latch();
        let rising_wider = tables(&latch, &found(&latch, |rises, k| if rises { 0.3 + k as f64 } else { 0.2 + k as f64 })).unwrap();
        assert_eq!(rising_wider.pulse_width.values, vec![0.3, 1.3]);
        assert_eq!(rising_wider.pulse_width.output_rises, vec![true, true]);
        let falling_wider = tables(&latch, &found(&latch, |rises, k| if rises { 0.2 + k as f64 } else { 0.3 + k as f64 })).unwrap();
        assert_eq!(falling_wider.pulse_width.values, vec![0.3, 1.3]);
        assert_eq!(falling_wider.pulse_width.output_rises, vec![false, false]);

        // Setup rising is the first table, row-major by enable slew
        let setup = &rising_wider.constraints[0];
        assert_eq!((setup.kind, setup.data_rises), (ConstraintKind::Setup, true));
        assert_eq!(setup.table.values, vec![-0.01, -0.009, -0.008, -0.007]);
        assert_eq!(rising_wider.constraints[3].group(), "fall_constraint");
    }

    #[test]
    fn a_missing_point_fails_the_tables() {
        eprintln!("constraint: a table with a point never searched is an error");
        let latch = made_up_latch();
        let mut all = found(&latch, |_, _| 0.2);
        all.remove(5);
        assert!(tables(&latch, &all).unwrap_err().to_string().contains("no constraint found"));
    }

    #[test]
    fn a_reference_without_an_edge_fails() {
        eprintln!("constraint: a reference run whose output never moves or settles is an error");
        let setup = Sequence::Setup { data_rises: false };
        let run = seen(Some(0.2), Some(0.3), 0.0);
        assert!(judge(setup, 1.8, &run, &seen(None, Some(0.3), 1.8)).is_err());
        assert!(judge(setup, 1.8, &run, &seen(Some(0.2), None, 1.8)).is_err());
        assert!(judge(setup, 1.8, &run, &seen(Some(0.0), Some(0.3), 0.0)).is_err());
    }
}
