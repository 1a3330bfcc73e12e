// Latch constraint searches

use crate::charz::cell::CellPlan;
use crate::charz::latch::{
    ConstraintKind, ConstraintTable, GAP, LEAD, LatchPlan, LatchTables, PulseWidth, Ramps, Wave, step_limit,
};
use crate::charz::table::Table;
use crate::charz::timing::settle_time;
use crate::kit::Kit;
use crate::kit::liberty::Header;
use crate::sim::job::{Job, Measure};
use crate::sim::pool::Pool;
use crate::sim::probe::{Probe, ProbeRequest, ProbeResult};
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

/// Resolution of every search, in ns
pub const RESOLUTION: f64 = 0.001;

/// Push-out of the later delay that setup and pulse width allow, in percent
pub const PUSHOUT_LIMIT_PCT: f64 = 10.0;

/// Share of the swing within which the output must sit at its rail
pub const RAIL_SHARE: f64 = 0.1;

/// Half-width of a search window around an earlier library's setup or hold, in ns
pub const NARROW: f64 = 0.1;

/// Largest time step of a coarse run, in seconds
pub const COARSE_STEP: f64 = 10e-12;

/// How finely a constraint run is stepped
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stepping {
    /// A tenth of the fastest ramp and at most 2 ps, as a table point without an expected edge is stepped. The
    /// searches and the bench run this way.
    Fine,
    /// A 10 ps largest step, which the benchmark compares with the fine one. It samples a hold run's disturbance too
    /// sparsely: a hold found this way moved Q 11.5 %
    /// off its rail in the finer second simulation of tests/cells.rs, past the 10 % rule.
    Coarse,
}

impl Stepping {
    fn step(self, header: &Header, point: &Point) -> f64 {
        match self {
            Stepping::Coarse => COARSE_STEP,
            Stepping::Fine => step_limit(&[Ramps::of(header, point.enable_slew), Ramps::of(header, point.data_slew)]),
        }
    }
}

/// One sequence of the latch's data and enable
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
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

/// What one run showed: the output delay in ns, the output's level at the end and its largest excursion from
/// the stored rail, in volts
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Observation {
    pub delay: Option<f64>,
    pub end: f64,
    pub excursion: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Verdict {
    pub passes: bool,
    /// Push-out in percent (setup, pulse width) or excursion in percent of the swing (hold)
    pub figure_pct: f64,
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

/// Times of a sequence in ns, and the input crossing that its delay is taken from
struct Timeline {
    enable: Wave,
    data: Wave,
    /// The output edge is looked for after this time
    watch: f64,
    /// Input crossing that starts the delay
    input_at: f64,
    stop: f64,
}

fn timeline(header: &Header, plan: &CellPlan, latch: &LatchPlan, point: &Point, at: f64) -> Result<Timeline> {
    let high = plan.level(&latch.data)?;
    let enable_high = plan.level(&latch.enable)?;
    let enable = Ramps::of(header, point.enable_slew);
    let data = Ramps::of(header, point.data_slew);
    let (_, pass_end) = point.window(header);
    let half = data.longer() + enable.longer() + GAP;
    let settle = settle_time(data.longer().max(enable.longer()) * 1e-9, latch.load) * 1e9;
    let threshold = |rising: bool| {
        if rising { header.input_threshold_pct_rise / 100.0 } else { header.input_threshold_pct_fall / 100.0 }
    };
    let level = |rises: bool| if rises { high } else { 0.0 };

    match point.sequence {
        Sequence::Setup { data_rises } => {
            // Data arrives `at` ns before the enable falls, and goes back once the latch is closed
            let closing = LEAD + data.longer() + half;
            let arrival = closing - at;
            let back = closing + half + data.longer() + GAP;
            let stop = back + data.longer() / 2.0 + settle;
            let ramp = data.toward(data_rises);
            Ok(Timeline {
                enable: Wave::new(enable_high).ramp(closing, enable.fall, 0.0)?,
                data: Wave::new(level(!data_rises))
                    .ramp(arrival, ramp, level(data_rises))?
                    .ramp(back, data.toward(!data_rises), level(!data_rises))?,
                watch: arrival - ramp / 2.0,
                input_at: arrival + (threshold(data_rises) - 0.5) * ramp,
                stop,
            })
        }
        Sequence::Hold { data_rises } => {
            // Data moves `at` ns after the enable falls
            let closing = LEAD + data.longer() + half;
            let change = closing + at;
            let stop = closing + half + data.longer() / 2.0 + settle;
            let ramp = data.toward(data_rises);
            Ok(Timeline {
                enable: Wave::new(enable_high).ramp(closing, enable.fall, 0.0)?,
                data: Wave::new(level(!data_rises)).ramp(change, ramp, level(data_rises))?,
                watch: 0.0,
                input_at: change + (threshold(data_rises) - 0.5) * ramp,
                stop,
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
            let stop = back + data.longer() / 2.0 + settle;
            Ok(Timeline {
                enable: Wave::new(enable_high)
                    .ramp(closing, enable.fall, 0.0)?
                    .ramp(opening, enable.rise, enable_high)?
                    .ramp(shut, enable.fall, 0.0)?,
                data: Wave::new(level(!output_rises))
                    .ramp(change, data.toward(output_rises), level(output_rises))?
                    .ramp(back, data.toward(!output_rises), level(!output_rises))?,
                watch: opening - enable.rise / 2.0,
                input_at: opening + (threshold(true) - 0.5) * enable.rise,
                stop,
            })
        }
    }
}

/// Whether the output ends high, and whether it moves at all
fn output_edge(sequence: Sequence) -> (bool, bool) {
    match sequence {
        Sequence::Setup { data_rises } => (data_rises, true),
        Sequence::Hold { data_rises } => (!data_rises, false),
        Sequence::Pulse { output_rises } => (output_rises, true),
    }
}

/// The job of one run: `at` is the offset (setup, hold) or the width (pulse) in ns
#[allow(clippy::too_many_arguments)]
pub fn job(
    header: &Header,
    plan: &CellPlan,
    latch: &LatchPlan,
    deck: &str,
    point: &Point,
    at: f64,
    stepping: Stepping,
) -> Result<Job> {
    let line = timeline(header, plan, latch, point, at).with_context(|| point.describe(latch))?;
    let output = plan.output.to_lowercase();
    let swing = plan.level(&plan.output)?;
    let (ends_high, moves) = output_edge(point.sequence);
    let fraction = if ends_high { header.output_threshold_pct_rise } else { header.output_threshold_pct_fall } / 100.0;
    let stop = line.stop * 1e-9;
    let watched = if moves {
        Probe::Crossing { node: output.clone(), level: swing * fraction, rising: ends_high, after: line.watch * 1e-9 }
    } else if ends_high {
        Probe::Least { node: output.clone(), from: 0.0, to: stop }
    } else {
        Probe::Greatest { node: output.clone(), from: 0.0, to: stop }
    };
    let request = ProbeRequest {
        tstop: stop,
        tmax: stepping.step(header, point),
        probes: vec![watched, Probe::Value { node: output, at: stop }],
    };
    let alters = vec![
        line.enable.alter(&format!("v{}", latch.enable.to_lowercase())),
        line.data.alter(&format!("v{}", latch.data.to_lowercase())),
        format!("alter cload = {:e}", latch.load * 1e-12),
    ];
    Ok(Job {
        label: format!("{} {} at {at:.4} ns", plan.name(), point.describe(latch)),
        deck: deck.to_string(),
        alters,
        measure: Measure::Probe(request),
    })
}

/// Read one run's probes
pub fn observe(header: &Header, plan: &CellPlan, latch: &LatchPlan, point: &Point, at: f64, result: &ProbeResult) -> Result<Observation> {
    let line = timeline(header, plan, latch, point, at)?;
    let swing = plan.level(&plan.output)?;
    let (ends_high, moves) = output_edge(point.sequence);
    let rail = if ends_high { swing } else { 0.0 };
    let end = result.get(1, "the output's level at the end")?;
    if moves {
        let delay = result.optional(0)?.map(|t| t * 1e9 - line.input_at);
        Ok(Observation { delay, end, excursion: (end - rail).abs() })
    } else {
        let extreme = result.get(0, "the output's extreme")?;
        Ok(Observation { delay: None, end, excursion: (extreme - rail).abs() })
    }
}

/// Judge one run against the run at the window's passing end
pub fn judge(sequence: Sequence, swing: f64, observation: &Observation, reference: &Observation) -> Result<Verdict> {
    let held = observation.excursion <= RAIL_SHARE * swing;
    if let Sequence::Hold { .. } = sequence {
        return Ok(Verdict { passes: held, figure_pct: 100.0 * observation.excursion / swing });
    }
    let Some(settled) = reference.delay else {
        bail!("the output never switches, even with the data settled long before");
    };
    if !(settled > 0.0) {
        bail!("the settled delay is {settled} ns, not positive");
    }
    match observation.delay {
        Some(delay) => {
            let passes = held && delay <= settled * (1.0 + PUSHOUT_LIMIT_PCT / 100.0);
            Ok(Verdict { passes, figure_pct: 100.0 * (delay / settled - 1.0) })
        }
        None => Ok(Verdict { passes: false, figure_pct: f64::INFINITY }),
    }
}

/// An interval whose low end fails and whose high end passes
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bisection {
    pub fail: f64,
    pub pass: f64,
}

impl Bisection {
    /// The next trial, or None once the interval is within the resolution
    pub fn next(&self) -> Option<f64> {
        (self.pass - self.fail > RESOLUTION).then(|| 0.5 * (self.fail + self.pass))
    }

    pub fn record(&mut self, at: f64, passes: bool) {
        if passes {
            self.pass = at;
        } else {
            self.fail = at;
        }
    }
}

/// Bisect a pass/fail test whose window ends must fail and pass, and return the passing end
pub fn bisect(fail: f64, pass: f64, mut test: impl FnMut(f64) -> Result<bool>) -> Result<f64> {
    if test(fail)? {
        bail!("the window does not bracket the edge: {fail} already passes");
    }
    if !test(pass)? {
        bail!("the window does not bracket the edge: {pass} still fails");
    }
    let mut interval = Bisection { fail, pass };
    while let Some(at) = interval.next() {
        interval.record(at, test(at)?);
    }
    Ok(interval.pass)
}

/// One search as it runs in step with the others
struct Search {
    point: Point,
    interval: Bisection,
    reference: Option<Observation>,
    figure_pct: f64,
    runs: usize,
    done: bool,
}

/// Find every point's constraint, all searches stepping together so that each batch fills the pool
pub fn search(
    kit: &Kit,
    header: &Header,
    pool: &Pool,
    plan: &CellPlan,
    latch: &LatchPlan,
    points: &[(Point, (f64, f64))],
    stepping: Stepping,
) -> Result<Vec<Found>> {
    let deck = plan.latch_deck(kit, latch)?;
    let swing = plan.level(&plan.output)?;
    let mut searches: Vec<Search> = points
        .iter()
        .map(|(point, (fail, pass))| {
            let (point, fail, pass) = (point, *fail, *pass);
            Search { point: *point, interval: Bisection { fail, pass }, reference: None, figure_pct: 0.0, runs: 0, done: false }
        })
        .collect();

    // Run both window ends, and the whole window's passing end, where D has settled long before, as the reference
    let mut jobs = Vec::new();
    let mut first = Vec::new();
    for search in &searches {
        first.push(jobs.len());
        let settled = search.point.window(header).1;
        if search.interval.pass != settled {
            jobs.push(job(header, plan, latch, &deck, &search.point, settled, stepping)?);
        }
        jobs.push(job(header, plan, latch, &deck, &search.point, search.interval.pass, stepping)?);
        jobs.push(job(header, plan, latch, &deck, &search.point, search.interval.fail, stepping)?);
    }
    let outcomes = pool.run(&format!("{} constraint windows", plan.name()), &jobs)?;
    for (search, &at) in searches.iter_mut().zip(&first) {
        let place = search.point.describe(latch);
        let (pass_at, fail_at) = (search.interval.pass, search.interval.fail);
        let settled = search.point.window(header).1;
        let narrow = usize::from(pass_at != settled);
        let runs = &outcomes[at..at + 2 + narrow];
        let reference = observe(header, plan, latch, &search.point, settled, runs[0].probe()?)?;
        let at_settled = judge(search.point.sequence, swing, &reference, &reference).with_context(|| place.clone())?;
        if !at_settled.passes {
            bail!("{}: {place}: the whole window does not bracket the rule's edge, because it fails even at {settled:.4} ns", plan.name());
        }
        let high = observe(header, plan, latch, &search.point, pass_at, runs[narrow].probe()?)?;
        let at_pass = judge(search.point.sequence, swing, &high, &reference).with_context(|| place.clone())?;
        if !at_pass.passes {
            bail!("{}: {place}: the window does not bracket the rule's edge, because it fails even at {pass_at:.4} ns", plan.name());
        }
        let low = observe(header, plan, latch, &search.point, fail_at, runs[narrow + 1].probe()?)?;
        let at_fail = judge(search.point.sequence, swing, &low, &reference)?;
        search.reference = Some(reference);
        search.figure_pct = at_pass.figure_pct;
        search.runs = 2 + narrow;
        if at_fail.passes {
            // The narrowest full-swing pulse is the shortest the driver waveform makes
            if let Sequence::Pulse { .. } = search.point.sequence {
                search.interval.pass = fail_at;
                search.figure_pct = at_fail.figure_pct;
                search.done = true;
                continue;
            }
            bail!("{}: {place}: the window does not bracket the rule's edge, because it passes already at {fail_at:.4} ns", plan.name());
        }
    }

    // Bisect every open search by one step a batch
    let mut round = 0;
    loop {
        let open: Vec<(usize, f64)> = searches
            .iter()
            .enumerate()
            .filter(|(_, s)| !s.done)
            .filter_map(|(index, s)| s.interval.next().map(|at| (index, at)))
            .collect();
        if open.is_empty() {
            break;
        }
        round += 1;
        let jobs = open
            .iter()
            .map(|&(index, at)| job(header, plan, latch, &deck, &searches[index].point, at, stepping))
            .collect::<Result<Vec<_>>>()?;
        let outcomes = pool.run(&format!("{} constraint bisection, step {round}", plan.name()), &jobs)?;
        for (&(index, at), outcome) in open.iter().zip(outcomes) {
            let search = &mut searches[index];
            let seen = observe(header, plan, latch, &search.point, at, outcome.probe()?)?;
            let reference = search.reference.expect("reference run");
            let verdict = judge(search.point.sequence, swing, &seen, &reference)?;
            search.interval.record(at, verdict.passes);
            search.runs += 1;
            if verdict.passes {
                search.figure_pct = verdict.figure_pct;
            }
        }
    }
    Ok(searches
        .into_iter()
        .map(|s| Found { point: s.point, value: s.interval.pass, figure_pct: s.figure_pct, runs: s.runs })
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
    let found = search(kit, header, pool, plan, latch, &points, Stepping::Fine)?;
    let runs: usize = found.iter().map(|f| f.runs).sum();
    eprintln!("{}: {} constraints found in {runs} runs", plan.name(), found.len());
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

    fn seen(delay: Option<f64>, end_error: f64) -> Observation {
        Observation { delay, end: 1.8 - end_error, excursion: end_error }
    }

    #[test]
    fn bisection_ends_within_the_resolution() {
        eprintln!("constraint: bisection of a made-up edge at 0.3337 ns");
        let edge = 0.3337;
        let mut trials = 0;
        let found = bisect(-2.0, 2.0, |at| {
            trials += 1;
            Ok(at >= edge)
        })
        .unwrap();
        assert!(found >= edge && found - edge <= RESOLUTION, "found {found}");
        assert!(trials <= 2 + 13, "{trials} trials");
    }

    #[test]
    fn bisection_stops_at_the_resolution() {
        eprintln!("constraint: a window just inside the resolution needs no trial, one just past needs one");
        let inside = Bisection { fail: 0.0, pass: 0.0009 };
        assert_eq!(inside.next(), None);
        let past = Bisection { fail: 0.0, pass: 0.0011 };
        assert_eq!(past.next(), Some(0.00055));
        let mut trials = Vec::new();
        let found = bisect(0.0, 0.0011, |at| {
            trials.push(at);
            Ok(at >= 0.0005)
        })
        .unwrap();
        assert_eq!(trials, vec![0.0, 0.0011, 0.00055]);
        assert_eq!(found, 0.00055);
    }

    #[test]
    fn a_window_that_does_not_bracket_fails() {
        eprintln!("constraint: both window ends passing, or both failing, are errors");
        let error = bisect(-1.0, 1.0, |_| Ok(true)).unwrap_err().to_string();
        assert!(error.contains("-1 already passes"), "{error}");
        let error = bisect(-1.0, 1.0, |_| Ok(false)).unwrap_err().to_string();
        assert!(error.contains("1 still fails"), "{error}");
        assert!(bisect(-1.0, 1.0, |_| bail!("simulation failed")).is_err());
    }

    #[test]
    fn pushout_of_exactly_ten_percent_passes() {
        eprintln!("constraint: push-out of exactly 10 % passes and just past it fails");
        let setup = Sequence::Setup { data_rises: true };
        let reference = seen(Some(2.0), 0.0);
        let exact = judge(setup, 1.8, &seen(Some(2.2), 0.0), &reference).unwrap();
        assert!(exact.passes && (exact.figure_pct - 10.0).abs() < 1e-9, "{exact:?}");
        let past = judge(setup, 1.8, &seen(Some(2.2001), 0.0), &reference).unwrap();
        assert!(!past.passes, "{past:?}");
        let none = judge(setup, 1.8, &seen(None, 1.8), &reference).unwrap();
        assert!(!none.passes && none.figure_pct.is_infinite());
    }

    #[test]
    fn the_output_must_end_at_its_rail() {
        eprintln!("constraint: an output 10 % from its rail passes, just past fails");
        let pulse = Sequence::Pulse { output_rises: true };
        let reference = seen(Some(0.2), 0.0);
        assert!(judge(pulse, 1.8, &seen(Some(0.2), 0.18), &reference).unwrap().passes);
        assert!(!judge(pulse, 1.8, &seen(Some(0.2), 0.1801), &reference).unwrap().passes);
        let hold = Sequence::Hold { data_rises: false };
        let held = judge(hold, 1.8, &Observation { delay: None, end: 1.8, excursion: 0.18 }, &reference).unwrap();
        assert!(held.passes && (held.figure_pct - 10.0).abs() < 1e-9);
        assert!(!judge(hold, 1.8, &Observation { delay: None, end: 1.8, excursion: 0.1801 }, &reference).unwrap().passes);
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
        eprintln!("constraint: a reference run whose output never moves is an error");
        let setup = Sequence::Setup { data_rises: false };
        assert!(judge(setup, 1.8, &seen(Some(0.2), 0.0), &seen(None, 1.8)).is_err());
        assert!(judge(setup, 1.8, &seen(Some(0.2), 0.0), &seen(Some(0.0), 0.0)).is_err());
    }
}
