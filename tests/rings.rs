// Ring and deck tests against ngspice

use std::sync::OnceLock;
use std::time::Instant;
use zigringvth::config::{Config, DEFAULT_CALIBRATION};
use zigringvth::kit::{CELLS, Kit};
use zigringvth::monitor::calibration::{Calibration, Geometry};
use zigringvth::monitor::convergence::corners;
use zigringvth::monitor::ring::{self, KINDS, RingPlan};
use zigringvth::monitor::states::State;
use zigringvth::sim::cache::Cache;
use zigringvth::sim::job::{Job, Measure};
use zigringvth::sim::period::PeriodRule;
use zigringvth::sim::pool::Pool;
use zigringvth::sim::session::Session;
use zigringvth::sim::waveform::crossing;

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = std::env::temp_dir().join(format!("zigringvth-it-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn pool(workers: usize, name: &str) -> Pool {
    // SAFETY: set before any worker starts, to the same value in every test
    unsafe { std::env::set_var("ZIGRINGVTH_EXE", env!("CARGO_BIN_EXE_zigringvth")) };
    Pool::new(workers, None, &scratch(name)).unwrap()
}

/// A pool that reads and fills the project's result cache, so rings the flow has run are not simulated again
fn cached_pool(workers: usize, name: &str) -> Pool {
    static NGSPICE: OnceLock<String> = OnceLock::new();
    let version = NGSPICE.get_or_init(|| Session::start().unwrap().version().unwrap());
    let cache = Cache::open(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("build/cache"), version).unwrap();
    let mut pool = pool(workers, name);
    pool.cache = Some(cache);
    pool
}

fn config() -> Config {
    Config::load(None).unwrap()
}

/// The flow's geometry with another load count
fn with_k(geometry: &Geometry, k: usize) -> Geometry {
    Geometry { k, ..geometry.clone() }
}

/// The flow's ring plan: its geometry, period rule and step divisor
fn flow_plan(config: &Config, geometry: &Geometry, pool: &Pool) -> RingPlan {
    RingPlan::new(&Kit::locate().unwrap(), geometry, config.rule(), config.ring.step_divisor, pool).unwrap()
}

#[test]
fn load_cell_matches_separate_loads() {
    let geometry = config().geometry;
    eprintln!("stage delay: load cell of m = {0} against {0} separate loads", geometry.k);
    let kit = Kit::locate().unwrap();
    let pool = pool(2, "stage");
    let jobs: Vec<Job> = [false, true]
        .iter()
        .map(|&separate| Job {
            label: format!("stage, separate loads {separate}"),
            deck: ring::stage_deck(&kit, &geometry, separate).unwrap(),
            alters: vec![],
            measure: Measure::Vectors {
                analysis: "tran 1p 3.2n 0 1p".into(),
                vectors: vec!["time".into(), "v(a)".into(), "v(y)".into()],
            },
        })
        .collect();
    let outcomes = pool.run("stage delay", &jobs).unwrap();
    let cell = ring::stage_delays(&outcomes[0], geometry.vdd).unwrap();
    let separate = ring::stage_delays(&outcomes[1], geometry.vdd).unwrap();
    eprintln!("  load cell rise {:.2} ps fall {:.2} ps", cell.0 * 1e12, cell.1 * 1e12);
    eprintln!("  separate  rise {:.2} ps fall {:.2} ps", separate.0 * 1e12, separate.1 * 1e12);
    assert!(((cell.0 - separate.0) / separate.0).abs() < 0.005);
    assert!(((cell.1 - separate.1) / separate.1).abs() < 0.005);

    // A single base-size load would be several times faster
    assert!(separate.0 > 50e-12 && separate.1 > 50e-12);
}

#[test]
fn every_cell_loads_with_the_include_set() {
    let kit = Kit::locate().unwrap();
    let pool = pool(2, "cells");
    let mut jobs = Vec::new();
    for name in CELLS {
        eprintln!("include set: loading {name}");
        let cell = kit.cell(name).unwrap();
        let ports: Vec<String> = cell.ports.iter().map(|p| format!("n_{}", p.to_lowercase())).collect();
        let ties: String = ports.iter().map(|p| format!("R{p} {p} 0 1meg\n")).collect();
        let deck = format!(
            "* include set check: {name}\n{}{}\nX1 {} {name}\n{ties}Vsupply n_vpwr 0 dc 1.8\n.end\n",
            kit.include_lines(),
            cell.render(),
            ports.join(" ")
        );
        jobs.push(Job {
            label: name.to_string(),
            deck,
            alters: vec![],
            measure: Measure::Vectors { analysis: "op".into(), vectors: vec!["v(n_vpwr)".into()] },
        });
    }

    // A deck that names an unknown subcircuit or model stops ngspice, so the pool run fails
    let outcomes = pool.run("include set", &jobs).unwrap();
    eprintln!("  {} of {} cells loaded", outcomes.len(), CELLS.len());
}

#[test]
fn ring_frequencies_follow_k_and_m() {
    let config = config();
    let geometry = &config.geometry;
    let doubled = with_k(geometry, 2 * geometry.k);
    eprintln!("ring frequencies: fresh rings of k = {} and k = {}, m = {}", geometry.k, doubled.k, geometry.m);
    let pool = cached_pool(2, "frequencies");
    let fresh = State { dvtp: 0.0, dvtn: 0.0 };
    let flow = flow_plan(&config, geometry, &pool).periods(&pool, "flow's rings", &[fresh]).unwrap()[0];
    let heavy = flow_plan(&config, &doubled, &pool).periods(&pool, "rings of twice the load", &[fresh]).unwrap()[0];
    eprintln!("  k = {} periods {:?} ns", geometry.k, flow.map(|p| p * 1e9));
    eprintln!("  k = {} periods {:?} ns", doubled.k, heavy.map(|p| p * 1e9));

    // Compare the base ring with the committed calibration's T0 at (0, 0)
    // The fresh base ring is a grid point of that calibration, so only the fit's residual separates the two.
    let calibration = Calibration::parse(DEFAULT_CALIBRATION).unwrap();
    assert_eq!(&calibration.geometry, geometry);
    let fitted = calibration.t0.value(0.0, 0.0) * 1e-9 * geometry.stages as f64;
    eprintln!("  base period from the calibration's T0 {:.4} ns", fitted * 1e9);
    assert!((flow[0] / fitted - 1.0).abs() < 1e-3, "base period {:e} against {fitted:e}", flow[0]);

    // Check every ring slows under twice the load
    // Each stage also drives its own capacitance, so no period doubles. In a scaled ring the m-sized device's
    // own capacitance is the larger part, so the scaled rings slow far less than the base ring.
    let ratios: Vec<f64> = (0..3).map(|kind| heavy[kind] / flow[kind]).collect();
    eprintln!("  period ratios {ratios:.3?}");
    assert!(ratios[0] > 1.6, "base ring: ratio {}", ratios[0]);
    for (kind, ratio) in KINDS.iter().zip(&ratios) {
        assert!(*ratio > 1.1 && *ratio < 2.0, "{} ring: ratio {ratio}", kind.name());
    }
    for periods in [flow, heavy] {
        for kind in 1..3 {
            assert!((periods[kind] - periods[0]).abs() / periods[0] > 0.05);
        }
    }
}

#[test]
fn results_do_not_depend_on_worker_count() {
    eprintln!("worker count: three states of every ring kind with one worker and with two");
    let config = config();
    let single = pool(1, "one-worker");
    let two = pool(2, "two-workers");
    let plan = flow_plan(&config, &config.geometry, &single);
    let states = [
        State { dvtp: 0.05, dvtn: -0.05 },
        State { dvtp: -0.1, dvtn: 0.1 },
        State { dvtp: 0.0, dvtn: 0.0 },
    ];
    let jobs: Vec<Job> = states.iter().flat_map(|s| KINDS.map(|kind| plan.job(kind, s))).collect();
    let one = single.run("one worker", &jobs).unwrap();
    let many = two.run("two workers", &jobs).unwrap();
    assert_eq!(one, many);
}

#[test]
fn grid_corners_settle_and_follow_the_shifts() {
    let config = config();
    let started = Instant::now();
    let pool = cached_pool(2, "corners");
    let plan = flow_plan(&config, &config.geometry, &pool);
    let corners = corners(&config.grid_values());
    eprintln!(
        "grid corners: {} corners of each ring kind at step P/{:.0}, each against a run of twice its periods",
        corners.len(),
        plan.step_divisor
    );
    let accepted = plan.results(&pool, "grid corners", &corners).unwrap();

    // Record twice as many periods as each accepted run took, at the same state
    // The plan sizes each transient's stop time from max_periods, so the longer rule goes into a copy of the plan
    // rather than into the request alone.
    let mut jobs = Vec::new();
    for (corner, results) in corners.iter().zip(&accepted) {
        for (kind, short) in KINDS.into_iter().zip(results) {
            let rule = PeriodRule { max_periods: 2 * short.periods.len(), ..plan.rule };
            let longer = RingPlan { rule, ..plan.clone() };
            let mut job = longer.job(kind, corner);
            let mut request = longer.request(kind);
            request.collect = true;
            job.label = format!("{} over {} periods", job.label, request.rule.max_periods);
            job.measure = Measure::Period(request);
            jobs.push(job);
        }
    }
    let outcomes = pool.run("long corner runs", &jobs).unwrap();

    // Compare each accepted period with the long run's mean
    let limit = plan.rule.spread;
    for (index, outcome) in outcomes.iter().enumerate() {
        let (corner, kind) = (&corners[index / 3], KINDS[index % 3]);
        let short = &accepted[index / 3][index % 3];
        let long = outcome.period().unwrap();
        let offset = short.period / long.period - 1.0;
        eprintln!(
            "  {} ring at ({:+.0}, {:+.0}) mV: {:.5} ns after {} periods, {:.5} ns over {}, offset {:+.1e}, \
             long spread {:.1e}",
            kind.name(),
            corner.dvtp * 1e3,
            corner.dvtn * 1e3,
            short.period * 1e9,
            short.periods.len(),
            long.period * 1e9,
            long.periods.len(),
            offset,
            long.spread
        );

        // A settled ring keeps every period past the discard within the rule's spread, so both means fall
        // inside one band of that width; a larger spread or offset means drift or a misplaced window
        assert!(long.spread < limit, "{} ring at {corner:?}: long spread {:e}", kind.name(), long.spread);
        assert!(offset.abs() < limit, "{} ring at {corner:?}: offset {offset:e}", kind.name());
    }

    // Check every ring slows with either shift
    let period = |dvtp: f64, dvtn: f64, kind: usize| {
        let index = corners.iter().position(|c| c.dvtp == dvtp && c.dvtn == dvtn).unwrap();
        accepted[index][kind].period
    };
    let (low, high) = (corners[0].dvtp, corners[3].dvtp);
    for kind in 0..3 {
        for other in [low, high] {
            assert!(period(high, other, kind) > period(low, other, kind), "{} ring, ΔVtp", KINDS[kind].name());
            assert!(period(other, high, kind) > period(other, low, kind), "{} ring, ΔVtn", KINDS[kind].name());
        }
    }

    // Compare the scaled rings by fraction, because the pMOS-scaled ring, about twice as slow, moves more in ns
    // under either shift. The base-size device of a scaled ring drives its loads alone, so a shift of that device
    // moves the ring by the larger fraction.
    let (pmos, nmos) = (1, 2);
    for other in [low, high] {
        let by_dvtp = |kind| period(high, other, kind) / period(low, other, kind) - 1.0;
        let by_dvtn = |kind| period(other, high, kind) / period(other, low, kind) - 1.0;
        eprintln!(
            "  ΔVtp {:+.0} to {:+.0} mV at ΔVtn {:+.0} mV: pmos-scaled {:+.1} %, nmos-scaled {:+.1} %",
            low * 1e3,
            high * 1e3,
            other * 1e3,
            by_dvtp(pmos) * 100.0,
            by_dvtp(nmos) * 100.0
        );
        eprintln!(
            "  ΔVtn {:+.0} to {:+.0} mV at ΔVtp {:+.0} mV: pmos-scaled {:+.1} %, nmos-scaled {:+.1} %",
            low * 1e3,
            high * 1e3,
            other * 1e3,
            by_dvtn(pmos) * 100.0,
            by_dvtn(nmos) * 100.0
        );
        assert!(by_dvtp(nmos) > by_dvtp(pmos));
        assert!(by_dvtn(pmos) > by_dvtn(nmos));
    }
    eprintln!("  {:.0} s", started.elapsed().as_secs_f64());
}

#[test]
fn callback_period_matches_the_stored_waveform() {
    // Second evaluation: the same deck run to a fixed end, with crossings taken from the saved vector
    eprintln!("stored waveform: base ring period from the callback and from a saved vector");
    let config = config();
    let pool = pool(2, "waveform");
    let plan = flow_plan(&config, &config.geometry, &pool);
    let fresh = State { dvtp: 0.0, dvtn: 0.0 };
    let ring_job = plan.job(KINDS[0], &fresh);
    let request = plan.request(KINDS[0]);
    let mut wave_job = ring_job.clone();
    wave_job.label = "base ring waveform".into();
    wave_job.measure = Measure::Vectors {
        analysis: format!("tran {:e} {:e} 0 {:e}", request.tmax, 16.0 * plan.expected[0], request.tmax),
        vectors: vec!["time".into(), "v(s0)".into()],
    };
    let outcomes = pool.run("ring and waveform", &[ring_job, wave_job]).unwrap();
    let callback = outcomes[0].period().unwrap().period;
    let values = outcomes[1].vectors().unwrap();
    let (time, node) = (&values["time"], &values["v(s0)"]);
    let half = config.geometry.vdd / 2.0;
    let mut crossings = vec![crossing(time, node, half, true, 0.0).unwrap()];
    for _ in 0..13 {
        let last = *crossings.last().unwrap();
        crossings.push(crossing(time, node, half, true, last).unwrap());
    }
    let stored = (crossings[13] - crossings[3]) / 10.0;
    eprintln!("  period from the callback {:.5} ns, from the stored waveform {:.5} ns", callback * 1e9, stored * 1e9);
    assert!((callback / stored - 1.0).abs() < 1e-4);
}

#[test]
fn dies_beyond_the_grid_read_as_outside_the_domain() {
    // Rings simulated 100 mV past the grid edge, read against the committed calibration
    eprintln!("beyond the grid: two dies 100 mV past an edge");
    let kit = Kit::locate().unwrap();
    let pool = pool(2, "beyond");
    let config = zigringvth::config::Config::load(None).unwrap();
    let calibration = zigringvth::monitor::calibration::Calibration::parse(zigringvth::config::DEFAULT_CALIBRATION).unwrap();
    let plan = RingPlan::new(&kit, &config.geometry, config.rule(), config.ring.step_divisor, &pool).unwrap();
    let states = [State { dvtp: 0.0, dvtn: -0.2 }, State { dvtp: 0.2, dvtn: 0.0 }];
    let periods = plan.periods(&pool, "rings beyond the grid", &states).unwrap();
    for ((state, periods), edge) in states.iter().zip(periods).zip(["ΔVtn = -102.0 mV", "ΔVtp = +102.0 mV"]) {
        let (single, split) = zigringvth::monitor::accept::read_row(&calibration, config.geometry.stages, periods);
        eprintln!("  ({:+.0}, {:+.0}) mV: {single:?}", state.dvtp * 1e3, state.dvtn * 1e3);
        let message = single.unwrap_err();
        assert!(message.contains("outside the calibrated domain"), "{message}");
        assert!(message.contains(edge), "{message}");
        assert!(split.is_err());
    }
}
