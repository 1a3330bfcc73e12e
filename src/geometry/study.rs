// Ring geometry study

use crate::geometry::choice::{choose_geometry, geometry_figures};
use crate::geometry::record::{ErrorLimit, GeometryRun, GridRun, SpanRun, StateRun, StudyConfig, StudyRun, Timing, axis};
use crate::monitor::calibration::Geometry;
use crate::monitor::ring::{KINDS, RingPlan};
use crate::monitor::states::{self, State};
use crate::setup::Setup;
use crate::sim::job::Job;
use anyhow::{Context, Result, bail};
use std::collections::HashMap;
use std::time::Instant;

/// Ring jobs of several plans, each simulated once however many plans ask for it
struct Runner<'a> {
    setup: &'a Setup,
    jobs: Vec<Job>,
    keys: HashMap<String, usize>,
    results: Vec<Option<f64>>,
    timing: Timing,
}

/// Indices of one state's three ring jobs
type Ticket = Vec<[usize; 3]>;

impl<'a> Runner<'a> {
    fn new(setup: &'a Setup) -> Runner<'a> {
        Runner {
            setup,
            jobs: Vec::new(),
            keys: HashMap::new(),
            results: Vec::new(),
            timing: Timing { workers: setup.pool.workers, ..Timing::default() },
        }
    }

    /// Queue the three rings at each state; a job equal to a queued one is shared, whatever its label
    fn queue(&mut self, plan: &RingPlan, states: &[State]) -> Result<Ticket> {
        let mut ticket = Vec::new();
        for state in states {
            let mut indices = [0; 3];
            for (slot, kind) in KINDS.into_iter().enumerate() {
                let job = plan.job(kind, state);
                let key = serde_json::to_string(&(&job.deck, &job.alters, &job.measure))?;
                let next = self.jobs.len();
                indices[slot] = *self.keys.entry(key).or_insert(next);
                if indices[slot] == next {
                    self.jobs.push(job);
                    self.results.push(None);
                }
            }
            ticket.push(indices);
        }
        Ok(ticket)
    }

    /// Run every queued job that has no result yet
    fn run(&mut self, title: &str) -> Result<()> {
        let waiting: Vec<usize> = (0..self.jobs.len()).filter(|&i| self.results[i].is_none()).collect();
        let jobs: Vec<Job> = waiting.iter().map(|&i| self.jobs[i].clone()).collect();
        let (outcomes, simulated) = self.setup.pool.run_noting(title, &jobs)?;
        for ((&index, outcome), simulated) in waiting.iter().zip(&outcomes).zip(simulated) {
            let ring = outcome.period()?;
            self.results[index] = Some(ring.period);
            if simulated {
                self.timing.runs_simulated += 1;
                self.timing.periods_simulated += ring.periods.len();
            } else {
                self.timing.runs_cached += 1;
            }
        }
        Ok(())
    }

    fn take(&self, ticket: &Ticket) -> Result<Vec<[f64; 3]>> {
        let period = |index: usize| self.results[index].context("a ring job of the study was never run");
        let mut periods = Vec::new();
        for indices in ticket {
            let found = [period(indices[0])?, period(indices[1])?, period(indices[2])?];
            periods.push(found);
        }
        Ok(periods)
    }
}

fn square_states(axis: &[f64]) -> Vec<State> {
    axis.iter().flat_map(|&dvtp| axis.iter().map(move |&dvtn| State { dvtp, dvtn })).collect()
}

fn grid_run(axis: &[f64], periods: Vec<[f64; 3]>) -> GridRun {
    GridRun { tp: axis.to_vec(), tn: axis.to_vec(), periods: periods.chunks(axis.len()).map(<[_]>::to_vec).collect() }
}

fn state_runs(states: &[State], periods: Vec<[f64; 3]>) -> Vec<StateRun> {
    states.iter().zip(periods).map(|(&truth, periods)| StateRun { truth, periods }).collect()
}

/// The calibration grid and the acceptance states of one span
struct SpanStates {
    axis: Vec<f64>,
    acceptance: Vec<State>,
}

fn span_states(study: &StudyConfig, low: f64, high: f64, seed: u64) -> SpanStates {
    let axis = axis(low, high, study.grid_points);
    let acceptance = states::off_grid_states(&axis, &axis, study.acceptance_states, seed);
    SpanStates { axis, acceptance }
}

/// Simulate every geometry, choose one, then simulate its candidate spans
pub fn run_study(setup: &Setup, study: &StudyConfig, limit: &ErrorLimit) -> Result<StudyRun> {
    let started = Instant::now();
    let run = setup.run_line()?;
    let config = &setup.config;
    let kit = &setup.kit;
    let vdd = kit.nominal_voltage()?;
    let cell_area_um2 = kit.cell_area(crate::kit::RING_CELL)?;
    eprintln!(
        "geometry: nominal voltage {vdd} V from {}, ring cell area {cell_area_um2} µm²",
        kit.liberty_tt().display()
    );
    if study.spans[0] != config.grid.max || config.grid.min != -config.grid.max {
        bail!(
            "the study's first span ±{:.0} mV must be the flow's grid, which runs from {:.0} to {:.0} mV",
            study.spans[0] * 1e3,
            config.grid.min * 1e3,
            config.grid.max * 1e3
        );
    }
    let seed = config.acceptance.seed;
    let calibration = span_states(study, config.grid.min, config.grid.max, seed);
    let wide = axis(-study.wide_span, study.wide_span, study.wide_points);

    // Pilot every geometry's rings
    let mut plans = Vec::new();
    for (k, m) in study.pairs() {
        let geometry = Geometry { stages: config.geometry.stages, k, m, vdd };
        eprintln!("geometry: pilots of k = {k}, m = {m}");
        plans.push(RingPlan::new(kit, &geometry, config.rule(), config.ring.step_divisor, &setup.pool)?);
    }

    // Simulate grids, acceptance states and wide maps together
    let mut runner = Runner::new(setup);
    let mut tickets = Vec::new();
    for plan in &plans {
        tickets.push((
            runner.queue(plan, &square_states(&calibration.axis))?,
            runner.queue(plan, &calibration.acceptance)?,
            runner.queue(plan, &square_states(&wide))?,
        ));
    }
    runner.run("geometry study")?;
    let mut geometries = Vec::new();
    for (plan, (grid, acceptance, wide_map)) in plans.iter().zip(&tickets) {
        geometries.push(GeometryRun {
            k: plan.geometry.k,
            m: plan.geometry.m,
            grid: grid_run(&calibration.axis, runner.take(grid)?),
            acceptance: state_runs(&calibration.acceptance, runner.take(acceptance)?),
            wide: grid_run(&wide, runner.take(wide_map)?),
        });
    }

    // Choose the geometry
    let mut record = StudyRun {
        generator: "zigringvth geometry".into(),
        run,
        vdd,
        vdd_source: format!(
            "nom_voltage in the header of {}",
            kit.liberty_tt().file_name().map_or(String::new(), |n| n.to_string_lossy().into_owned())
        ),
        cell_area_um2,
        stages: config.geometry.stages,
        seed,
        study: study.clone(),
        geometries,
        chosen: None,
        spans: Vec::new(),
        timing: Timing::default(),
        limit: Some(limit.clone()),
    };
    let figures = geometry_figures(&record)?;
    if let Some(chosen) = choose_geometry(&figures, limit) {
        record.chosen = Some((figures[chosen].k, figures[chosen].m));
        eprintln!("geometry: chose k = {}, m = {}; simulating its candidate spans", figures[chosen].k, figures[chosen].m);

        // Simulate the chosen geometry's candidate spans
        let plan = &plans[chosen];
        let candidates: Vec<(f64, SpanStates)> =
            study.spans.iter().map(|&span| (span, span_states(study, -span, span, seed))).collect();
        let mut span_tickets = Vec::new();
        for (_, states) in &candidates {
            span_tickets
                .push((runner.queue(plan, &square_states(&states.axis))?, runner.queue(plan, &states.acceptance)?));
        }
        runner.run("geometry spans")?;
        for ((span, states), (grid, acceptance)) in candidates.iter().zip(&span_tickets) {
            record.spans.push(SpanRun {
                span: *span,
                grid: grid_run(&states.axis, runner.take(grid)?),
                acceptance: state_runs(&states.acceptance, runner.take(acceptance)?),
            });
        }
    } else {
        eprintln!("geometry: no geometry meets the choice rule, so no span is simulated");
    }

    runner.timing.wall_seconds = started.elapsed().as_secs_f64();
    record.timing = runner.timing;
    record.check()?;
    Ok(record)
}
