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

/// A period measurement of node s0 over 1 ns
fn period_job(label: &str, deck: &str) -> Job {
    Job {
        label: label.into(),
        deck: deck.into(),
        alters: vec![],
        measure: Measure::Period(PeriodRequest {
            node: "v(s0)".into(),
            vdd: 1.8,
            tmax: 1e-11,
            tstop: 1e-9,
            rule: PeriodRule::default(),
            collect: false,
        }),
    }
}

#[test]
fn a_still_circuit_is_not_a_ring() {
    let pool = pool(1, "still", false);
    let job = period_job("still ring at dVtp +0 mV", "* still\nV1 s0 0 dc 1\nR1 s0 0 1k\n.end\n");
    let error = format!("{:#}", pool.run("still", &[job]).unwrap_err());
    eprintln!("pool: {error}");
    assert!(error.contains("still ring at dVtp +0 mV") && error.contains("does not oscillate"), "{error}");
}

/// A ring job whose source asks for a callback that the tool never installs, so ngspice's
/// background thread takes its error exit during the transient
fn exiting_ring() -> Job {
    period_job("exiting ring at dVtp +0 mV", include_str!("cases/external_source.sp"))
}

/// Replies of one worker process to the jobs in order
fn worker_replies(name: &str, jobs: &[Job]) -> Vec<serde_json::Value> {
    use std::io::{BufRead, Write};
    let dir = scratch(name);
    let mut child = std::process::Command::new(env!("CARGO_BIN_EXE_zigringvth"))
        .arg("worker")
        .current_dir(&dir)
        .stdin(std::process::Stdio::piped())
        .stdout(std::process::Stdio::piped())
        .spawn()
        .unwrap();
    let mut stdin = child.stdin.take().unwrap();
    for job in jobs {
        writeln!(stdin, "{}", serde_json::to_string(job).unwrap()).unwrap();
    }
    drop(stdin);
    let stdout = std::io::BufReader::new(child.stdout.take().unwrap());
    let replies: Vec<serde_json::Value> = stdout.lines().map(|l| serde_json::from_str(&l.unwrap()).unwrap()).collect();
    let status = child.wait().unwrap();
    assert!(status.success(), "worker ended with {status}");
    replies
}

#[test]
fn an_ngspice_exit_fails_its_own_job() {
    eprintln!("pool: a ring whose transient makes ngspice exit, then a divider");
    let pool = pool(1, "exit", true);
    let error = format!("{:#}", pool.run("exit", &[exiting_ring()]).unwrap_err());
    eprintln!("pool: {error}");
    assert!(error.contains("exiting ring at dVtp +0 mV"), "{error}");
    assert!(error.contains("ngspice asked to exit (error") && error.contains("during analysis `tran"), "{error}");
    let outcomes = pool.run("after the exit", &[divider("divider 1", 1.0)]).unwrap();
    assert!((outcomes[0].vectors().unwrap()["v(b)"][0] - 0.75).abs() < 1e-9);
}

#[test]
fn a_worker_ends_after_an_exit_in_the_background() {
    eprintln!("pool: one worker, the exiting ring then a divider");
    let replies = worker_replies("exit-worker", &[exiting_ring(), divider("divider 1", 1.0)]);
    assert_eq!(replies.len(), 1, "{replies:?}");
    let error = replies[0]["Error"].as_str().unwrap_or_default();
    eprintln!("pool: {error}");
    assert!(error.contains("ngspice asked to exit (error") && error.contains("`* external source`"), "{error}");
}

#[test]
fn a_worker_ends_after_quit() {
    eprintln!("pool: one worker, a job that quits ngspice then a divider");
    let mut quit = divider("quitting divider", 1.0);
    quit.measure = Measure::Vectors { analysis: "quit".into(), vectors: vec!["v(b)".into()] };
    let replies = worker_replies("quit-worker", &[quit, divider("divider 1", 1.0)]);
    assert_eq!(replies.len(), 1, "{replies:?}");
    let error = replies[0]["Error"].as_str().unwrap_or_default();
    eprintln!("pool: {error}");
    assert!(error.contains("ngspice asked to exit (quit") && error.contains("during command `quit`"), "{error}");
}
