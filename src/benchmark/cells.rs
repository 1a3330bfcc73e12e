// Cell table benchmark

use crate::charz::cell::{self, CellPlan};
use crate::charz::characterise::{self, TABLES, point_job};
use crate::kit::liberty::KitLibrary;
use crate::kit::{Kit, TEMP_C};
use crate::liberty::lpflow::FRESH_STATE;
use crate::report::{run_line, table};
use crate::setup::{Options, Setup};
use crate::charz::timing::STEP_SHARE;
use crate::sim::edge::{EdgeRequest, SETTLED};
use crate::sim::job::{Job, Measure};
use anyhow::{Context, Result, anyhow, bail};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

pub const CELL: &str = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
pub const ARC: &str = "A->X";

/// Largest difference of a worker value from the 2 ps-step value of a child process: 0.5 % or 0.2 ps
pub const AGREEMENT: f64 = 0.005;
pub const AGREEMENT_ABS: f64 = 0.2e-12;

/// Names of the `meas` results of a child deck, in the order of the tables
const MEASURES: [&str; 4] = ["cell_rise", "cell_fall", "rise_slew", "fall_slew"];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Way {
    Worker,
    IncludeSet,
    FullLibrary,
}

impl Way {
    pub fn name(self) -> &'static str {
        match self {
            Way::Worker => "worker",
            Way::IncludeSet => "include set",
            Way::FullLibrary => "full library",
        }
    }

    fn folder(self) -> &'static str {
        match self {
            Way::Worker => "worker",
            Way::IncludeSet => "include",
            Way::FullLibrary => "full",
        }
    }
}

/// One way over every point: times in seconds, values in seconds in the order of the tables
#[derive(Debug, Clone)]
pub struct WayRun {
    pub way: Way,
    pub wall: f64,
    pub cpu: f64,
    pub values: Vec<[f64; 4]>,
}

#[derive(Debug, Clone)]
pub struct CellBenchmark {
    pub cell: String,
    pub arc: String,
    pub side: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// Input slew in ns and load in pF
    pub points: Vec<(f64, f64)>,
    pub runs: Vec<WayRun>,
    pub child_ngspice: String,
    pub full_library: PathBuf,
    /// One-minute load averages before and after the runs
    pub load_average: (f64, f64),
    pub run: String,
}

pub fn points_per_core_second(points: usize, wall: f64, cores: usize) -> Result<f64> {
    if points == 0 || cores == 0 || !(wall > 0.0 && wall.is_finite()) {
        bail!("{points} points in {wall} s on {cores} cores give no rate");
    }
    Ok(points as f64 / (wall * cores as f64))
}

/// Relative difference of a value from its reference; a zero reference gives infinity
pub fn relative_difference(value: f64, reference: f64) -> f64 {
    if value == reference {
        return 0.0;
    }
    (value - reference).abs() / reference.abs()
}

/// Largest relative difference of one table over every point, and the point's index
pub fn worst_difference(reference: &[[f64; 4]], values: &[[f64; 4]], table: usize) -> Result<(f64, usize)> {
    if reference.is_empty() || reference.len() != values.len() {
        bail!("{} reference points against {} points", reference.len(), values.len());
    }
    let mut worst = (0.0, 0);
    for (index, (a, b)) in reference.iter().zip(values).enumerate() {
        let difference = relative_difference(b[table], a[table]);
        if difference.is_nan() || difference > worst.0 {
            worst = (difference, index);
        }
    }
    Ok(worst)
}

/// True when a worker value lies within 0.5 % or 0.2 ps of its 2 ps-step value
pub fn agrees(value: f64, reference: f64) -> bool {
    (value - reference).abs() <= (AGREEMENT * reference.abs()).max(AGREEMENT_ABS)
}

/// Fail unless every value of the worker lies within 0.5 % or 0.2 ps of the 2 ps-step value of a way
pub fn check_agreement(worker: &WayRun, other: &WayRun, points: &[(f64, f64)]) -> Result<()> {
    if worker.values.len() != other.values.len() || worker.values.len() != points.len() {
        bail!("{} has {} points and the worker {}", other.way.name(), other.values.len(), worker.values.len());
    }
    let mut misses = Vec::new();
    for table in 0..TABLES.len() {
        for (index, (a, b)) in worker.values.iter().zip(&other.values).enumerate() {
            if !agrees(a[table], b[table]) {
                misses.push(format!(
                    "{} at ({} ns, {} pF): the worker's {:.3} ps against {:.3} ps",
                    TABLES[table],
                    points[index].0,
                    points[index].1,
                    a[table] * 1e12,
                    b[table] * 1e12
                ));
            }
        }
    }
    if !misses.is_empty() {
        bail!(
            "the worker differs from the 2 ps-step values of the {} way by more than {} % or {} ps:\n  {}",
            other.way.name(),
            AGREEMENT * 100.0,
            AGREEMENT_ABS * 1e12,
            misses.join("\n  ")
        );
    }
    Ok(())
}

/// Lines that load the kit's full library at tt in place of the include set
pub fn full_library_lines(library: &Path) -> String {
    format!(".temp {TEMP_C}\n.lib \"{}\" tt\n", library.display())
}

pub fn full_library_path(kit: &Kit) -> PathBuf {
    kit.root.join("libs.tech/combined/sky130.lib.spice")
}

/// Swap the one line whose element name is `element` for the given text
fn swap_line(deck: &str, element: &str, replace: impl Fn(&[&str]) -> String) -> Result<String> {
    let mut found = 0;
    let mut text = String::new();
    for line in deck.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first().is_some_and(|w| w.eq_ignore_ascii_case(element)) {
            if words.len() < 3 {
                bail!("the deck line `{line}` has no nodes");
            }
            found += 1;
            text.push_str(&replace(&words));
        } else {
            text.push_str(line);
        }
        text.push('\n');
    }
    if found != 1 {
        bail!("the deck has {found} lines for {element}, not one");
    }
    Ok(text)
}

/// One transient of both input edges, each followed by the whole settling time, held to the 2 ps step
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timeline {
    pub fall_start: f64,
    pub stop: f64,
    pub step: f64,
}

impl Timeline {
    pub fn of(request: &EdgeRequest) -> Timeline {
        let fall_start = request.start + request.rise_ramp + request.settle;
        Timeline {
            fall_start,
            stop: fall_start + request.fall_ramp + request.settle,
            step: crate::charz::timing::step_limit(request.rise_ramp.min(request.fall_ramp), None),
        }
    }

    /// The input pulse of both edges
    fn pulse(&self, request: &EdgeRequest) -> String {
        format!(
            "0 {} {:e} {:e} {:e} {:e} {:e}",
            request.input_swing,
            request.start,
            request.rise_ramp,
            request.fall_ramp,
            request.settle,
            2.0 * self.stop
        )
    }
}

/// `meas` commands for both output edges, at the thresholds of the worker's measurement
fn measure_lines(request: &EdgeRequest, timeline: &Timeline) -> String {
    let t = &request.thresholds;
    let mut text = String::new();
    for output_rises in [true, false] {
        let input_rises = output_rises == request.follows;
        let start = if input_rises { request.start } else { timeline.fall_start };
        let input_level = request.input_swing * if input_rises { t.input_rise } else { t.input_fall };
        let (output_fraction, first, second) = if output_rises {
            (t.output_rise, t.slew_lower_rise, t.slew_upper_rise)
        } else {
            (t.output_fall, t.slew_upper_fall, t.slew_lower_fall)
        };
        let input_edge = if input_rises { "rise" } else { "fall" };
        let edge = if output_rises { "rise" } else { "fall" };
        let (input, output, swing) = (&request.input, &request.output, request.output_swing);
        text.push_str(&format!(
            "meas tran cell_{edge} trig v({input}) val={input_level} {input_edge}=1 td={start:e} \
             targ v({output}) val={} {edge}=1 td={start:e}\n",
            swing * output_fraction
        ));
        text.push_str(&format!(
            "meas tran {edge}_slew trig v({output}) val={} {edge}=1 td={start:e} targ v({output}) val={} {edge}=1 td={start:e}\n",
            swing * first,
            swing * second
        ));
    }
    text
}

/// Self-contained deck of one point: both input edges in one transient at the 2 ps step, the point's pulse and
/// load written into the source and capacitor lines, `models` in place of the include set, and `meas` commands
pub fn child_deck(job: &Job, include_lines: &str, models: &str) -> Result<String> {
    let Measure::Edge(request) = &job.measure else {
        bail!("{}: not an edge job", job.label);
    };
    let load = match &job.alters[..] {
        [alter] => alter.strip_prefix("alter cload =").map(str::trim),
        _ => None,
    };
    let Some(load) = load else {
        bail!("{}: the alters {:?} set no load alone", job.label, job.alters);
    };
    if job.deck.matches(include_lines).count() != 1 {
        bail!("{}: the deck does not hold the include set once", job.label);
    }

    // Write the point into the deck
    let timeline = Timeline::of(request);
    let deck = job.deck.replace(include_lines, models);
    let deck = swap_line(&deck, &request.source, |w| format!("{} {} {} pulse({})", w[0], w[1], w[2], timeline.pulse(request)))?;
    let deck = swap_line(&deck, "cload", |w| format!("{} {} {} {load}", w[0], w[1], w[2]))?;

    // Replace the final .end with the analysis and measurements
    let body = deck.trim_end();
    let Some(body) = body.strip_suffix(".end") else {
        bail!("{}: the deck does not end with .end", job.label);
    };
    Ok(format!(
        "{body}.control\nset num_threads=1\ntran {:e} {:e} 0 {:e}\n{}.endc\n.end\n",
        timeline.step,
        timeline.stop,
        timeline.step,
        measure_lines(request, &timeline)
    ))
}

/// The four `meas` results printed by a child, as `name = value ...` lines
pub fn parse_measures(output: &str) -> Result<[f64; 4]> {
    let mut values = [f64::NAN; 4];
    for (slot, name) in MEASURES.iter().enumerate() {
        let found = output.lines().find_map(|line| {
            let (key, rest) = line.split_once('=')?;
            (key.trim() == *name).then(|| rest.split_whitespace().next().unwrap_or(""))
        });
        let text = found.ok_or_else(|| anyhow!("ngspice printed no {name} measurement"))?;
        let value: f64 = text.parse().map_err(|_| anyhow!("the {name} measurement `{text}` is not a number"))?;
        if !value.is_finite() {
            bail!("the {name} measurement is {value}");
        }
        values[slot] = value;
    }
    Ok(values)
}

/// Version of the ngspice program that the children run
fn child_version() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("-v")
        .stdin(Stdio::null())
        .output()
        .context("running `ngspice -v`; the ngspice program must be on the PATH")?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.split_whitespace()
        .find(|w| w.starts_with("ngspice-"))
        .map(str::to_string)
        .ok_or_else(|| anyhow!("`ngspice -v` printed no version: {}", text.trim()))
}

fn load_average() -> Result<f64> {
    let text = std::fs::read_to_string("/proc/loadavg").context("reading /proc/loadavg")?;
    let first = text.split_whitespace().next().unwrap_or("");
    first.parse().map_err(|_| anyhow!("garbled /proc/loadavg `{}`", text.trim()))
}

#[repr(C)]
struct Usage {
    user: [i64; 2],
    system: [i64; 2],
    rest: [i64; 14],
}

unsafe extern "C" {
    fn getrusage(who: i32, usage: *mut Usage) -> i32;
}

/// CPU seconds of every child process ended and waited for so far
pub fn children_cpu() -> Result<f64> {
    const RUSAGE_CHILDREN: i32 = -1;
    let mut usage = Usage { user: [0; 2], system: [0; 2], rest: [0; 14] };
    if unsafe { getrusage(RUSAGE_CHILDREN, &mut usage) } != 0 {
        bail!("getrusage failed");
    }
    let seconds = |t: [i64; 2]| t[0] as f64 + t[1] as f64 * 1e-6;
    Ok(seconds(usage.user) + seconds(usage.system))
}

/// One `ngspice -b` process for each deck in turn
fn run_children(way: Way, folder: &Path, decks: &[String], points: &[(f64, f64)]) -> Result<WayRun> {
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    let names: Vec<String> = (0..decks.len()).map(|i| format!("point-{i:02}.sp")).collect();
    for (name, deck) in names.iter().zip(decks) {
        std::fs::write(folder.join(name), deck).with_context(|| format!("writing {}", folder.join(name).display()))?;
    }

    // Time the children only
    let cpu = children_cpu()?;
    let started = Instant::now();
    let mut outputs = Vec::new();
    for (index, name) in names.iter().enumerate() {
        let output = Command::new("ngspice")
            .arg("-b")
            .arg(name)
            .current_dir(folder)
            .stdin(Stdio::null())
            .output()
            .with_context(|| format!("running ngspice -b {name}"))?;
        eprintln!(
            "cell benchmark: {}, point {}/{} ({} ns, {} pF) at {:.1} s",
            way.name(),
            index + 1,
            names.len(),
            points[index].0,
            points[index].1,
            started.elapsed().as_secs_f64()
        );
        outputs.push(output);
    }
    let wall = started.elapsed().as_secs_f64();
    let cpu = children_cpu()? - cpu;

    // Keep each log and read its measurements
    let mut values = Vec::new();
    for (name, output) in names.iter().zip(outputs) {
        let log = folder.join(name).with_extension("log");
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        std::fs::write(&log, &text).with_context(|| format!("writing {}", log.display()))?;
        if !output.status.success() {
            bail!("ngspice -b {name} in {} ended with {}; see {}", folder.display(), output.status, log.display());
        }
        values.push(parse_measures(&text).with_context(|| format!("in {}", log.display()))?);
    }
    Ok(WayRun { way, wall, cpu, values })
}

/// Derate the child slews as the worker does
fn derate(values: Vec<[f64; 4]>, request: &EdgeRequest) -> Vec<[f64; 4]> {
    let derate = request.thresholds.slew_derate;
    values.into_iter().map(|v| [v[0], v[1], v[2] / derate, v[3] / derate]).collect()
}

/// Plan of one configured cell, built as the fresh library step builds it
pub fn fresh_plan(setup: &Setup, library: &KitLibrary, folder: &Path, name: &str) -> Result<CellPlan> {
    let sources: Vec<_> = setup.config.liberty.sources().into_iter().filter(|(cell, _)| cell == name).collect();
    if sources.is_empty() {
        bail!("liberty.cells of the configuration does not list {name}");
    }
    let fresh = crate::charz::netlist::GateShift::FRESH;
    let mut plans = cell::plans(&setup.kit, library, &sources, &folder.join(FRESH_STATE), FRESH_STATE, fresh)?;
    Ok(plans.remove(0))
}

/// Time the kit grid of one arc in the worker and in one ngspice process per point, with two model sets
pub fn run(options: &Options) -> Result<CellBenchmark> {
    let mut options = options.clone();
    options.jobs = Some(1);
    options.no_cache = true;
    let setup = Setup::new(&options)?;
    let child_ngspice = child_version()?;
    let full_library = full_library_path(&setup.kit);
    if !full_library.is_file() {
        bail!("the kit's full library {} is missing", full_library.display());
    }

    // Build the plan as the fresh library step does
    let library = KitLibrary::read(&setup.kit.liberty_tt())?;
    let folder = options.build.join("benchmark");
    let plan = &fresh_plan(&setup, &library, &folder, CELL)?;
    let arc = plan.arcs.iter().find(|a| a.name() == ARC).ok_or_else(|| anyhow!("{CELL} has no arc {ARC}"))?;

    // Every kit grid point, the fastest input slew first as the characteriser runs it
    let header = &library.header;
    let deck = plan.arc_deck(&setup.kit, arc)?;
    let points: Vec<(f64, f64)> =
        arc.grid.index_1.iter().flat_map(|&slew| arc.grid.index_2.iter().map(move |&load| (slew, load))).collect();
    let load_before = load_average()?;

    // Time the worker: one deck load, the pilot, then the other points stepped by their output edges
    eprintln!("cell benchmark: {CELL} {ARC}, {} points in the worker", points.len());
    let cpu = children_cpu()?;
    let started = Instant::now();
    let (pilot, pilot_runs) = characterise::pilot(header, &setup.pool, plan, arc, &deck, &arc.grid)?;
    let rest: Vec<(f64, f64)> = points.iter().copied().filter(|&(slew, _)| slew != arc.grid.index_1[0]).collect();
    let jobs = rest
        .iter()
        .map(|&(slew, load)| point_job(header, plan, arc, &deck, slew, load, pilot.expected(load)))
        .collect::<Result<Vec<_>>>()?;
    let outcomes = setup.pool.run(&format!("{CELL} {ARC} benchmark"), &jobs)?;
    let wall = started.elapsed().as_secs_f64();
    let cpu = children_cpu()? - cpu;
    let mut by_point: Vec<((f64, f64), [f64; 4])> = Vec::new();
    for (point, edge) in pilot_runs.iter().map(|(p, e)| (*p, e.clone())).chain(
        rest.iter().copied().zip(outcomes.iter().map(|o| o.edge().cloned()).collect::<Result<Vec<_>>>()?),
    ) {
        by_point.push((point, [edge.cell_rise, edge.cell_fall, edge.rise_transition, edge.fall_transition]));
    }
    let values = points
        .iter()
        .map(|p| by_point.iter().find(|(q, _)| q == p).map(|(_, v)| *v).ok_or_else(|| anyhow!("no worker run at {p:?}")))
        .collect::<Result<Vec<_>>>()?;
    let mut runs = vec![WayRun { way: Way::Worker, wall, cpu, values }];

    // Child decks of the same points: one transient at the 2 ps step over the whole settling time
    let jobs = points
        .iter()
        .map(|&(slew, load)| point_job(header, plan, arc, &deck, slew, load, None))
        .collect::<Result<Vec<_>>>()?;
    let Measure::Edge(request) = &jobs[0].measure else {
        bail!("{CELL} {ARC}: the point job is not an edge job");
    };
    let include = setup.kit.include_lines();
    let full = full_library_lines(&full_library);
    let include_decks = jobs.iter().map(|j| child_deck(j, &include, &include)).collect::<Result<Vec<_>>>()?;
    let full_decks = jobs.iter().map(|j| child_deck(j, &include, &full)).collect::<Result<Vec<_>>>()?;

    // Time the child processes, one way over every point before the next
    for (way, decks) in [(Way::IncludeSet, &include_decks), (Way::FullLibrary, &full_decks)] {
        let mut child = run_children(way, &folder.join(way.folder()), decks, &points)?;
        child.values = derate(child.values, request);
        eprintln!("cell benchmark: {} over {} points in {:.1} s", way.name(), points.len(), child.wall);
        runs.push(child);
    }
    let load_after = load_average()?;
    for run in &runs[1..] {
        check_agreement(&runs[0], run, &points)?;
    }

    Ok(CellBenchmark {
        cell: CELL.to_string(),
        arc: ARC.to_string(),
        side: arc.side_text(),
        slews: arc.grid.index_1.clone(),
        loads: arc.grid.index_2.clone(),
        points,
        runs,
        child_ngspice,
        full_library,
        load_average: (load_before, load_after),
        run: run_line(&setup.command, &setup.ngspice, 1)?,
    })
}

/// A share as a fraction in words, such as a twentieth
fn fraction(share: f64) -> String {
    match (1.0 / share).round() as u32 {
        10 => "a tenth".to_string(),
        15 => "a fifteenth".to_string(),
        20 => "a twentieth".to_string(),
        n => format!("1/{n}"),
    }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| v.to_string()).collect::<Vec<_>>().join(", ")
}

/// Body of the report's cell section, with the latch searches' text ahead of the run line
pub fn markdown(benchmark: &CellBenchmark, latch: &str) -> Result<String> {
    let points = benchmark.points.len();
    let mut text = format!(
        "The arc {} of {} ({}) was simulated at every point of the kit grid, {} input slews ({} ns) by {} loads \
         ({} pF), {points} points in all, in three ways.\n\n",
        benchmark.arc,
        benchmark.cell,
        benchmark.side,
        benchmark.slews.len(),
        list(&benchmark.slews),
        benchmark.loads.len(),
        list(&benchmark.loads),
    );
    text.push_str(&format!(
        "The worker way uses one `zigringvth worker` with the cache off, which loads the arc deck once and runs each \
         point as the characteriser does. A point is two transients, one for each input edge, and each ends once the \
         ramp is over and the output is within {} % of its rail. The points at the fastest input slew run first with \
         a step of at most 2 ps, and their output slews set the step of every other point at the same or a larger \
         load, {} of the faster of the input ramp and that output slew, never under the 2 ps rule. The include-set way \
         starts one `ngspice -b` process per point on a deck of its own, with the worker's model include set, both \
         input edges in one transient at a step of at most 2 ps, each followed by the whole settling time that the \
         worker allows, and `meas` commands for the delays and slews at the thresholds of the worker's measurement. \
         Its values are the 2 ps-step values. The full-library way runs the same decks with \
         `.lib \"{}\" tt` in place of the include set.\n\n",
        SETTLED * 100.0,
        fraction(STEP_SHARE),
        benchmark.full_library.display()
    ));
    text.push_str(
        "Each way ran over every point before the next way started, and only one simulating process ran at a time, \
         with `num_threads` set to 1. The decks were built and written before the timer started. The rate in points \
         per core-second is the point count over the wall time of the way, because one core was busy throughout. \
         The CPU time is that of the worker or child processes, read from the operating system after they ended. \
         A CPU time below the wall time means that the processes waited for a core or for the disk. The worker speed-up is the worker's rate over the rate of the way.\n\n",
    );

    // Timings
    let worker = &benchmark.runs[0];
    let worker_rate = points_per_core_second(points, worker.wall, 1)?;
    let mut rows = Vec::new();
    for run in &benchmark.runs {
        let rate = points_per_core_second(run.values.len(), run.wall, 1)?;
        rows.push(vec![
            run.way.name().to_string(),
            run.values.len().to_string(),
            format!("{:.1}", run.wall),
            format!("{:.1}", run.cpu),
            format!("{rate:.3}"),
            format!("{:.1}", worker_rate / rate),
        ]);
    }
    text.push_str(&table(
        &["way", "points", "wall time (s)", "CPU time (s)", "points per core-second", "worker speed-up"],
        &rows,
    ));

    // Cross-check
    text.push_str(&format!(
        "\nThe child-process ways simulate the same netlist and models as the worker at the 2 ps step, so their values \
         are a second simulation of the worker's. The run fails if any value of the four tables differs from theirs by \
         more than {} % or {} ps. The worst relative differences from the worker over the {points} points were:\n\n",
        AGREEMENT * 100.0,
        AGREEMENT_ABS * 1e12
    ));
    let mut rows = Vec::new();
    for run in &benchmark.runs[1..] {
        let mut row = vec![run.way.name().to_string()];
        for table in 0..TABLES.len() {
            let (difference, index) = worst_difference(&worker.values, &run.values, table)?;
            let (slew, load) = benchmark.points[index];
            let percent = if difference == 0.0 { "0".to_string() } else { format!("{:.1e}", difference * 100.0) };
            row.push(format!("{percent} at ({slew} ns, {load} pF)"));
        }
        rows.push(row);
    }
    let head: Vec<String> = TABLES.iter().map(|t| format!("{t} (%)")).collect();
    let mut head: Vec<&str> = head.iter().map(String::as_str).collect();
    head.insert(0, "way");
    text.push_str(&table(&head, &rows));

    // Machine and run
    let (before, after) = benchmark.load_average;
    text.push_str(&format!(
        "\nThe one-minute load average of the machine was {before:.2} before the worker started and {after:.2} after \
         the last child ended."
    ));
    text.push_str(
        " The load average decays over about a minute, so it also carries work that ended just before the run.",
    );
    text.push_str(&format!(
        " The child processes ran `ngspice -b` of {} from the PATH. You can time this part alone with \
         `zigringvth benchmark --part cells`, which keeps the ring section of the report.\n\n",
        benchmark.child_ngspice
    ));
    text.push_str(&format!("{}\n\nRun:\n\n- {}\n", latch.trim_end(), benchmark.run));
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn request(follows: bool) -> EdgeRequest {
        crate::sim::edge::made_up::edge_request(follows, 1.8, [2e-11, 1.5e-10, 1e-9, 2e-11])
    }

    const MODELS: &str = ".temp 25\n.include \"nokit/models.spice\"\n";

    fn job() -> Job {
        Job {
            label: "nokit_buf A->X".into(),
            deck: format!(
                "* nokit_buf\n{MODELS}Vvpwr vpwr 0 dc 1.8\nVin a 0 pulse(0 1.8 20p 10p 10p 1n 100n)\nXdut a x vpwr nokit_buf\n\
                 Cload x 0 1f\n.save v(a) v(x) i(vin)\n.end\n"
            ),
            alters: vec!["alter cload = 5e-15".into()],
            measure: Measure::Edge(request(true)),
        }
    }

    #[test]
    fn rate_from_made_up_timings() {
        eprintln!("cell benchmark: points per core-second from made-up timings");
        assert!((points_per_core_second(49, 24.5, 1).unwrap() - 2.0).abs() < 1e-12);
        assert!((points_per_core_second(49, 24.5, 2).unwrap() - 1.0).abs() < 1e-12);
        assert!((points_per_core_second(49, 490.0, 1).unwrap() - 0.1).abs() < 1e-12);
        assert!(points_per_core_second(49, 0.0, 1).is_err());
        assert!(points_per_core_second(0, 1.0, 1).is_err());
        assert!(points_per_core_second(49, f64::NAN, 1).is_err());
    }

    fn run(way: Way, values: Vec<[f64; 4]>) -> WayRun {
        WayRun { way, wall: 1.0, cpu: 1.0, values }
    }

    #[test]
    fn values_just_past_half_a_percent_or_a_fifth_of_a_picosecond_fail() {
        eprintln!("cell benchmark: agreement with the 2 ps-step values, 0.5 % or 0.2 ps, in every table");
        let points = [(0.01, 0.0005), (1.5, 0.1)];
        let reference = run(Way::IncludeSet, vec![[100e-12, 200e-12, 20e-12, 60e-12]; 2]);
        let inside = run(Way::Worker, vec![[100.49e-12, 199.01e-12, 20.19e-12, 59.71e-12]; 2]);
        assert!(check_agreement(&inside, &reference, &points).is_ok());

        // Just past the limit in each table and either direction; 20 ps has the 0.2 ps floor
        for values in [
            [100.51e-12, 200e-12, 20e-12, 60e-12],
            [100e-12, 198.99e-12, 20e-12, 60e-12],
            [100e-12, 200e-12, 19.79e-12, 60e-12],
            [100e-12, 200e-12, 20e-12, 60.31e-12],
        ] {
            let outside = run(Way::Worker, vec![[100e-12, 200e-12, 20e-12, 60e-12], values]);
            let error = check_agreement(&outside, &reference, &points).unwrap_err().to_string();
            assert!(error.contains("(1.5 ns, 0.1 pF)") && error.contains("2 ps-step values"), "{error}");
        }

        // A failed point and a short run fail too
        let nan = run(Way::Worker, vec![[f64::NAN, 200e-12, 20e-12, 60e-12]; 2]);
        assert!(check_agreement(&nan, &reference, &points).is_err());
        let short = run(Way::Worker, vec![[100e-12, 200e-12, 20e-12, 60e-12]]);
        assert!(check_agreement(&short, &reference, &points).is_err());
    }

    #[test]
    fn worst_difference_is_found_in_either_order() {
        eprintln!("cell benchmark: worst difference over points, both orders");
        let reference = vec![[1.0, 1.0, 1.0, 1.0]; 2];
        let small_first = vec![[1.001, 1.0, 1.0, 1.0], [1.003, 1.0, 1.0, 1.0]];
        let large_first = vec![[0.997, 1.0, 1.0, 1.0], [1.001, 1.0, 1.0, 1.0]];
        let (difference, index) = worst_difference(&reference, &small_first, 0).unwrap();
        assert!((difference - 0.003).abs() < 1e-12 && index == 1);
        let (difference, index) = worst_difference(&reference, &large_first, 0).unwrap();
        assert!((difference - 0.003).abs() < 1e-12 && index == 0);
        assert_eq!(worst_difference(&reference, &small_first, 1).unwrap().0, 0.0);
        assert!(worst_difference(&reference, &small_first[..1], 0).is_err());
        assert!(relative_difference(1e-12, 0.0).is_infinite());
    }

    #[test]
    fn child_deck_carries_the_point() {
        eprintln!("cell benchmark: child deck from a made-up edge job");
        let full = ".temp 25\n.lib \"nokit/all.lib\" tt\n";
        let deck = child_deck(&job(), MODELS, full).unwrap();
        assert!(deck.contains("Vin a 0 pulse(0 1.8 2e-11 1.5e-10 1.5e-10 1e-9 4.6400000000000005e-9)\n"), "{deck}");
        assert!(deck.contains("Cload x 0 5e-15\n"), "{deck}");
        assert!(deck.contains(full) && !deck.contains("models.spice"), "{deck}");
        assert!(deck.contains("tran 2e-12 2.3200000000000003e-9 0 2e-12\n"), "{deck}");
        assert!(deck.ends_with(".endc\n.end\n"), "{deck}");
        assert_eq!(deck.matches(".end\n").count(), 1, "{deck}");

        // Positive unate: the rising output follows the rising input from its start
        assert!(deck.contains(
            "meas tran cell_rise trig v(a) val=0.9 rise=1 td=2e-11 targ v(x) val=0.9 rise=1 td=2e-11\n"
        ));
        assert!(deck.contains(
            "meas tran fall_slew trig v(x) val=1.4400000000000002 fall=1 td=1.17e-9 targ v(x) val=0.36000000000000004 fall=1 td=1.17e-9\n"
        ), "{deck}");
    }

    #[test]
    fn negative_unate_measures_swap_input_edges() {
        eprintln!("cell benchmark: a negative-unate arc times the rising output from the falling input");
        let mut job = job();
        job.measure = Measure::Edge(request(false));
        let deck = child_deck(&job, MODELS, MODELS).unwrap();
        assert!(deck.contains("meas tran cell_rise trig v(a) val=0.9 fall=1 td=1.17e-9 targ v(x) val=0.9 rise=1 td=1.17e-9\n"), "{deck}");
        assert!(deck.contains("meas tran cell_fall trig v(a) val=0.9 rise=1 td=2e-11 targ v(x) val=0.9 fall=1 td=2e-11\n"), "{deck}");
    }

    #[test]
    fn a_deck_without_its_lines_fails() {
        eprintln!("cell benchmark: missing load line, models or alters fail");
        let mut no_load = job();
        no_load.deck = no_load.deck.replace("Cload x 0 1f\n", "");
        assert!(child_deck(&no_load, MODELS, MODELS).unwrap_err().to_string().contains("cload"));
        assert!(child_deck(&job(), ".include \"other\"\n", MODELS).is_err());
        let mut no_alters = job();
        no_alters.alters.pop();
        assert!(child_deck(&no_alters, MODELS, MODELS).is_err());
        let mut two_alters = job();
        two_alters.alters.push("alter cload = 1e-15".into());
        assert!(child_deck(&two_alters, MODELS, MODELS).is_err());
        let mut no_end = job();
        no_end.deck = no_end.deck.replace(".end\n", "");
        assert!(child_deck(&no_end, MODELS, MODELS).is_err());
    }

    #[test]
    fn measures_are_read_and_a_failed_one_is_refused() {
        eprintln!("cell benchmark: meas lines read from ngspice output");
        let output = "cell_rise           =  1.060931e-10 targ=  1.260931e-10 trig=  2.000000e-11\n\
                      rise_slew           =  9.000000e-11 targ=  1.3e-10 trig=  4e-11\n\
                      cell_fall           =  1.2e-10 targ=  3.12e-9 trig=  3e-9\n\
                      fall_slew           =  8.5e-11 targ=  3.2e-9 trig=  3.1e-9\n";
        let values = parse_measures(output).unwrap();
        assert_eq!(values, [1.060931e-10, 1.2e-10, 9e-11, 8.5e-11]);
        assert!(parse_measures(&output.replace("cell_fall  ", "nothing  ")).is_err());
        assert!(parse_measures(&output.replace("1.2e-10", "failed")).is_err());
    }
}
