// Worker pool and cache against ngspice

use std::sync::atomic::Ordering;
use zigringvth::sim::cache::Cache;
use zigringvth::sim::job::{Job, Measure};
use zigringvth::sim::period::{PeriodRequest, PeriodRule};
use zigringvth::sim::pool::Pool;

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = std::env::temp_dir().join(format!("zigringvth-pool-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn pool(workers: usize, name: &str, cached: bool) -> Pool {
    // SAFETY: set before any worker starts, to the same value in every test
    unsafe { std::env::set_var("ZIGRINGVTH_EXE", env!("CARGO_BIN_EXE_zigringvth")) };
    let dir = scratch(name);
    let cache = cached.then(|| Cache::open(&dir.join("cache"), "ngspice-45").unwrap());
    Pool::new(workers, cache, &dir.join("run")).unwrap()
}

fn divider(label: &str, volts: f64) -> Job {
    Job {
        label: label.to_string(),
        deck: "* divider\nV1 a 0 dc 1\nR1 a b 1k\nR2 b 0 3k\n.end\n".into(),
        alters: vec![format!("alter v1 dc = {volts}")],
        measure: Measure::Vectors { analysis: "op".into(), vectors: vec!["v(b)".into()] },
    }
}

#[test]
fn alter_changes_the_loaded_deck_and_results_keep_order() {
    eprintln!("pool: four divider jobs on two workers");
    let pool = pool(2, "order", false);
    let jobs: Vec<Job> = (1..=4).map(|i| divider(&format!("divider {i}"), i as f64)).collect();
    let outcomes = pool.run("dividers", &jobs).unwrap();
    for (i, outcome) in outcomes.iter().enumerate() {
        let value = outcome.vectors().unwrap()["v(b)"][0];
        assert!((value - 0.75 * (i + 1) as f64).abs() < 1e-9, "job {i}: {value}");
    }
}

#[test]
fn an_interrupted_run_resumes_from_the_cache() {
    eprintln!("pool: two jobs cached, then three asked");
    let pool = pool(2, "resume", true);
    let first: Vec<Job> = (1..=2).map(|i| divider(&format!("divider {i}"), i as f64)).collect();
    pool.run("first", &first).unwrap();
    assert_eq!(pool.simulated.load(Ordering::SeqCst), 2);
    let mut all = first.clone();
    all.push(divider("divider 3", 3.0));
    let outcomes = pool.run("second", &all).unwrap();
    assert_eq!(pool.simulated.load(Ordering::SeqCst), 3);
    assert!((outcomes[2].vectors().unwrap()["v(b)"][0] - 2.25).abs() < 1e-9);
}

#[test]
fn an_ngspice_error_fails_the_job_by_name() {
    let pool = pool(1, "error", true);
    let mut job = divider("broken deck", 1.0);
    job.deck = "* broken\nV1 a 0 dc 1\nX1 a b nokit_cell\n.end\n".into();
    let error = format!("{:#}", pool.run("broken", &[job]).unwrap_err());
    eprintln!("pool: {error}");
    assert!(error.contains("broken deck"), "{error}");
    assert_eq!(pool.simulated.load(Ordering::SeqCst), 0);
}

#[test]
fn a_still_circuit_is_not_a_ring() {
    let pool = pool(1, "still", false);
    let job = Job {
        label: "still ring at dVtp +0 mV".into(),
        deck: "* still\nV1 s0 0 dc 1\nR1 s0 0 1k\n.end\n".into(),
        alters: vec![],
        measure: Measure::Period(PeriodRequest {
            node: "v(s0)".into(),
            vdd: 1.8,
            tmax: 1e-11,
            tstop: 1e-9,
            rule: PeriodRule::default(),
            collect: false,
        }),
    };
    let error = format!("{:#}", pool.run("still", &[job]).unwrap_err());
    eprintln!("pool: {error}");
    assert!(error.contains("still ring at dVtp +0 mV") && error.contains("does not oscillate"), "{error}");
}
