// Ring grid benchmark

use crate::accept;
use crate::flow::{Options, Setup};
use crate::pool::Pool;
use anyhow::Result;
use std::time::Instant;

/// One timed grid
pub struct Timing {
    pub workers: usize,
    pub wall: f64,
    pub runs: usize,
    pub periods: usize,
    pub run: String,
    pub geometry: String,
}

/// Time the grid with one worker and with every core, the cache off
pub fn run(options: &Options) -> Result<Vec<Timing>> {
    let mut options = options.clone();
    options.no_cache = true;
    let all = options.jobs.unwrap_or_else(Pool::default_workers);
    let mut timings = Vec::new();
    for workers in [1, all] {
        options.jobs = Some(workers);
        let setup = Setup::new(&options)?;
        let plan = setup.plan()?;
        let started = Instant::now();
        let grid = accept::run_grid(&setup.config, &plan, &setup.pool)?;
        let wall = started.elapsed().as_secs_f64();
        let runs = grid.periods.len() * grid.periods[0].len() * 3;
        eprintln!("benchmark: grid with {workers} workers in {wall:.0} s");
        let g = &setup.config.geometry;
        let geometry = format!("k = {}, m = {}, {} stages", g.k, g.m, g.stages);
        timings.push(Timing { workers, wall, runs, periods: grid.simulated_periods, run: setup.run_line(), geometry });
    }
    Ok(timings)
}

pub fn markdown(timings: &[Timing]) -> String {
    let mut text = String::from("# Ring grid benchmark\n\n");
    let geometry = timings.first().map_or(String::new(), |t| format!(" of the geometry {}", t.geometry));
    text.push_str(&format!(
        "The ring grid{geometry} (81 states, three rings each) was simulated with the cache off, first with one worker \
         and then with one worker per core. The ring pilots ran before the timer started. The time per period \
         is the wall time times the worker count over every period simulated, discarded ones included, so it \
         also carries the start-up before the first crossing and the model load of each worker.\n\n",
    ));
    text.push_str("| workers | ring runs | periods | wall time (s) | core time per run (s) | core time per period (s) |\n");
    text.push_str("|---|---|---|---|---|---|\n");
    for timing in timings {
        let core = timing.wall * timing.workers as f64;
        text.push_str(&format!(
            "| {} | {} | {} | {:.0} | {:.2} | {:.3} |\n",
            timing.workers,
            timing.runs,
            timing.periods,
            timing.wall,
            core / timing.runs as f64,
            core / timing.periods as f64
        ));
    }
    text.push_str("\nRuns:\n\n");
    for timing in timings {
        text.push_str(&format!("- {}\n", timing.run));
    }
    text
}
