// Ring and deck tests against ngspice

use zigringvth::kit::{CELLS, Kit};
use zigringvth::monitor::calibration::Geometry;
use zigringvth::monitor::ring::{self, KINDS, RingPlan};
use zigringvth::monitor::states::State;
use zigringvth::sim::job::{Job, Measure};
use zigringvth::sim::period::PeriodRule;
use zigringvth::sim::pool::Pool;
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

fn geometry(k: usize) -> Geometry {
    Geometry { stages: 11, k, m: 30, vdd: 1.8 }
}

#[test]
fn load_cell_matches_separate_loads() {
    eprintln!("stage delay: load cell of m = 20 against 20 separate loads");
    let kit = Kit::locate().unwrap();
    let pool = pool(2, "stage");
    let jobs: Vec<Job> = [false, true]
        .iter()
        .map(|&separate| Job {
            label: format!("stage, separate loads {separate}"),
            deck: ring::stage_deck(&kit, &geometry(20), separate).unwrap(),
            alters: vec![],
            measure: Measure::Vectors {
                analysis: "tran 1p 3.2n 0 1p".into(),
                vectors: vec!["time".into(), "v(a)".into(), "v(y)".into()],
            },
        })
        .collect();
    let outcomes = pool.run("stage delay", &jobs).unwrap();
    let cell = ring::stage_delays(&outcomes[0], 1.8).unwrap();
    let separate = ring::stage_delays(&outcomes[1], 1.8).unwrap();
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
    let pool = pool(3, "cells");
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
    let outcomes = pool.run("include set", &jobs).unwrap();
    for outcome in outcomes {
        assert_eq!(outcome.vectors().unwrap()["v(n_vpwr)"], vec![1.8]);
    }
}

#[test]
fn ring_frequencies_follow_k_and_m() {
    let kit = Kit::locate().unwrap();
    let pool = pool(4, "frequencies");
    let fresh = State { dvtp: 0.0, dvtn: 0.0 };
    let plan20 = RingPlan::new(&kit, &geometry(20), PeriodRule::default(), 500.0, &pool).unwrap();
    let plan10 = RingPlan::new(&kit, &geometry(10), PeriodRule::default(), 500.0, &pool).unwrap();
    let p20 = plan20.periods(&pool, "k = 20 rings", &[fresh]).unwrap()[0];
    let p10 = plan10.periods(&pool, "k = 10 rings", &[fresh]).unwrap()[0];
    eprintln!("  k = 20 periods {:?} ns", p20.map(|p| p * 1e9));
    eprintln!("  k = 10 periods {:?} ns", p10.map(|p| p * 1e9));
    assert!((p20[0] - 9.79e-9).abs() < 0.1e-9, "base period {:e}", p20[0]);
    assert!(p20[0] / p10[0] > 1.6);
    for i in 1..3 {
        assert!((p20[i] - p20[0]).abs() / p20[0] > 0.05);
    }
}

#[test]
fn results_do_not_depend_on_worker_count() {
    let kit = Kit::locate().unwrap();
    let single = pool(1, "one-worker");
    let four = pool(4, "four-workers");
    let plan = RingPlan::new(&kit, &geometry(20), PeriodRule::default(), 500.0, &single).unwrap();
    let states = [
        State { dvtp: 0.05, dvtn: -0.05 },
        State { dvtp: -0.1, dvtn: 0.1 },
        State { dvtp: 0.0, dvtn: 0.0 },
    ];
    let jobs: Vec<Job> = states.iter().flat_map(|s| KINDS.map(|kind| plan.job(kind, s))).collect();
    let one = single.run("one worker", &jobs).unwrap();
    let many = four.run("four workers", &jobs).unwrap();
    assert_eq!(one, many);
}

#[test]
fn grid_corners_converge_under_the_rule() {
    // One corner of the grid per ring kind, at the flow's step and stop rule
    let kit = Kit::locate().unwrap();
    let pool = pool(3, "corners");
    let plan = RingPlan::new(&kit, &geometry(20), PeriodRule::default(), 500.0, &pool).unwrap();
    let corner = State { dvtp: 0.1, dvtn: -0.1 };
    let jobs: Vec<Job> = KINDS.iter().map(|&kind| plan.job(kind, &corner)).collect();
    let outcomes = pool.run("grid corner", &jobs).unwrap();
    for (kind, outcome) in KINDS.iter().zip(outcomes) {
        let result = outcome.period().unwrap();
        eprintln!(
            "  {} ring: {} periods, spread {:.1e}, period {:.4} ns",
            kind.name(),
            result.periods.len(),
            result.spread,
            result.period * 1e9
        );
        assert!(result.spread < 5e-4);
        assert!(result.periods.len() <= 40);
    }
}

#[test]
fn callback_period_matches_the_stored_waveform() {
    // Second evaluation: the same deck run to a fixed end, with crossings taken from the saved vector
    let kit = Kit::locate().unwrap();
    let pool = pool(2, "waveform");
    let plan = RingPlan::new(&kit, &geometry(20), PeriodRule::default(), 500.0, &pool).unwrap();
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
    let mut crossings = vec![crossing(time, node, 0.9, true, 0.0).unwrap()];
    for _ in 0..13 {
        let last = *crossings.last().unwrap();
        crossings.push(crossing(time, node, 0.9, true, last).unwrap());
    }
    let stored = (crossings[13] - crossings[3]) / 10.0;
    eprintln!("  period from the callback {:.5} ns, from the stored waveform {:.5} ns", callback * 1e9, stored * 1e9);
    assert!((callback / stored - 1.0).abs() < 1e-4);
}

#[test]
fn dies_beyond_the_grid_read_as_outside_the_domain() {
    // Rings simulated 100 mV past the grid edge, read against the committed calibration
    let kit = Kit::locate().unwrap();
    let pool = pool(3, "beyond");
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
