// Worker processes

use crate::sim::cache::{Cache, sha256_hex};
use crate::sim::job::{Job, Outcome, execute};
use crate::sim::session::Session;
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::{Arc, Mutex, mpsc};
use std::time::{Duration, Instant};

#[derive(Debug, Serialize, Deserialize)]
enum Reply {
    Ok(Outcome),
    Error(String),
}

/// Body of `zigringvth worker`: JSON lines in, JSON lines out
pub fn serve() -> Result<()> {
    let mut replies = std::io::BufWriter::new(private_stdout()?);
    let session = Session::start()?;
    let mut loaded = None;
    let stdin = std::io::stdin();
    for line in stdin.lock().lines() {
        let line = line?;
        if line.trim().is_empty() {
            continue;
        }
        let reply = match serde_json::from_str::<Job>(&line) {
            Err(error) => Reply::Error(format!("garbled job: {error}")),
            Ok(job) => match execute(&session, &mut loaded, &job) {
                Ok(outcome) => Reply::Ok(outcome),
                Err(error) => {
                    loaded = None;
                    let title = job.deck.lines().next().unwrap_or("").trim();
                    Reply::Error(format!("{error:#} (deck `{title}`)"))
                }
            },
        };
        writeln!(replies, "{}", serde_json::to_string(&reply)?)?;
        replies.flush()?;

        // ngspice cannot recover after an exit request, so the worker ends and the pool starts a new one
        if session.exited() {
            break;
        }
    }
    Ok(())
}

unsafe extern "C" {
    fn dup(fd: i32) -> i32;
    fn dup2(old: i32, new: i32) -> i32;
}

/// Keep stdout for replies and send file descriptor 1 to stderr, so a stray print from libngspice
/// cannot break the JSON lines
fn private_stdout() -> Result<std::fs::File> {
    use std::os::fd::FromRawFd;
    std::io::stdout().flush()?;
    let copy = unsafe { dup(1) };
    if copy < 0 || unsafe { dup2(2, 1) } < 0 {
        bail!("worker could not set aside its stdout");
    }
    Ok(unsafe { std::fs::File::from_raw_fd(copy) })
}

struct Worker {
    child: Child,
    stdin: ChildStdin,
    stdout: BufReader<ChildStdout>,
}

impl Worker {
    fn spawn(exe: &Path, folder: &Path) -> Result<Worker> {
        std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
        let mut child = Command::new(exe)
            .arg("worker")
            .current_dir(folder)
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::inherit())
            .spawn()
            .with_context(|| format!("starting worker {}", exe.display()))?;
        let stdin = child.stdin.take().unwrap();
        let stdout = BufReader::new(child.stdout.take().unwrap());
        Ok(Worker { child, stdin, stdout })
    }

    fn ask(&mut self, job: &Job) -> Result<Outcome> {
        writeln!(self.stdin, "{}", serde_json::to_string(job)?)?;
        self.stdin.flush()?;
        let mut line = String::new();
        if self.stdout.read_line(&mut line)? == 0 {
            let status = self.child.wait().map(|s| s.to_string()).unwrap_or_default();
            bail!("worker died ({status})");
        }
        let reply = serde_json::from_str::<Reply>(&line).with_context(|| {
            let shown: String = line.chars().take(200).collect();
            format!("garbled worker reply `{shown}`")
        })?;
        match reply {
            Reply::Ok(outcome) => Ok(outcome),
            Reply::Error(message) => Err(anyhow!(message)),
        }
    }
}

impl Drop for Worker {
    fn drop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

pub struct Pool {
    pub workers: usize,
    pub cache: Option<Cache>,
    pub exe: PathBuf,
    pub run_dir: PathBuf,
    pub quiet: bool,
    /// Jobs simulated, not read from the cache, since the pool was made
    pub simulated: std::sync::atomic::AtomicUsize,
}

struct Schedule {
    pending: Vec<usize>,
    failed: bool,
}

impl Pool {
    /// Workers run this executable; tests point it at the built binary
    pub fn new(workers: usize, cache: Option<Cache>, run_dir: &Path) -> Result<Pool> {
        let exe = match std::env::var_os("ZIGRINGVTH_EXE") {
            Some(path) => PathBuf::from(path),
            None => std::env::current_exe()?,
        };
        Ok(Pool {
            workers: workers.max(1),
            cache,
            exe,
            run_dir: run_dir.to_path_buf(),
            quiet: false,
            simulated: Default::default(),
        })
    }

    pub fn default_workers() -> usize {
        std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
    }

    /// Run jobs, from the cache where it holds them; results keep the jobs' order
    pub fn run(&self, title: &str, jobs: &[Job]) -> Result<Vec<Outcome>> {
        Ok(self.run_noting(title, jobs)?.0)
    }

    /// Run jobs as `run` does, and say which of them were simulated rather than read from the cache
    pub fn run_noting(&self, title: &str, jobs: &[Job]) -> Result<(Vec<Outcome>, Vec<bool>)> {
        let started = Instant::now();
        let mut results: Vec<Option<Outcome>> = vec![None; jobs.len()];
        let mut keys = vec![String::new(); jobs.len()];
        let mut missing = Vec::new();
        for (index, job) in jobs.iter().enumerate() {
            if let Some(cache) = &self.cache {
                keys[index] = cache.key(job).with_context(|| format!("cache key of {}", job.label))?;
                if let Some(outcome) = cache.get(&keys[index]) {
                    results[index] = Some(outcome);
                    continue;
                }
            }
            missing.push(index);
        }
        let cached = jobs.len() - missing.len();
        let mut simulated = vec![false; jobs.len()];
        for &index in &missing {
            simulated[index] = true;
        }
        if !missing.is_empty() {
            self.simulate(title, jobs, &keys, missing, &mut results, cached, started)?;
        } else if !self.quiet {
            eprintln!("{title}: {} jobs, all from the cache", jobs.len());
        }
        Ok((results.into_iter().map(|r| r.unwrap()).collect(), simulated))
    }

    #[allow(clippy::too_many_arguments)]
    fn simulate(
        &self,
        title: &str,
        jobs: &[Job],
        keys: &[String],
        missing: Vec<usize>,
        results: &mut [Option<Outcome>],
        cached: usize,
        started: Instant,
    ) -> Result<()> {
        let total = missing.len();
        let count = self.workers.min(total);
        let decks: Vec<String> = jobs.iter().map(|j| sha256_hex(j.deck.as_bytes())).collect();
        let schedule = Arc::new(Mutex::new(Schedule { pending: missing, failed: false }));
        let (sender, receiver) = mpsc::channel::<(usize, Result<Outcome>)>();

        std::thread::scope(|scope| -> Result<()> {
            for slot in 0..count {
                let schedule = Arc::clone(&schedule);
                let sender = sender.clone();
                let decks = &decks;
                let folder = self.run_dir.join(format!("worker-{slot}"));
                let exe = self.exe.clone();
                scope.spawn(move || {
                    let mut worker = match Worker::spawn(&exe, &folder) {
                        Ok(worker) => worker,
                        Err(error) => {
                            schedule.lock().unwrap().failed = true;
                            let _ = sender.send((usize::MAX, Err(error)));
                            return;
                        }
                    };
                    let mut deck: Option<&String> = None;
                    loop {
                        // Take the next job, keeping to the loaded deck where one is left
                        let index = {
                            let mut state = schedule.lock().unwrap();
                            if state.failed || state.pending.is_empty() {
                                break;
                            }
                            let position = deck
                                .and_then(|d| state.pending.iter().position(|&i| &decks[i] == d))
                                .unwrap_or(0);
                            state.pending.remove(position)
                        };
                        deck = Some(&decks[index]);
                        let outcome = worker.ask(&jobs[index]);
                        if outcome.is_err() {
                            schedule.lock().unwrap().failed = true;
                        }
                        let _ = sender.send((index, outcome));
                    }
                });
            }
            drop(sender);

            // Collect results, caching each as it lands
            let mut done = 0;
            let mut failures = Vec::new();
            let mut last_report = Instant::now();
            for (index, outcome) in receiver {
                match outcome {
                    Ok(outcome) => {
                        if let Some(cache) = &self.cache {
                            cache.put(&keys[index], &jobs[index].label, &outcome)?;
                        }
                        results[index] = Some(outcome);
                        self.simulated.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                        done += 1;
                        if !self.quiet && (last_report.elapsed() > Duration::from_secs(5) || done == total) {
                            last_report = Instant::now();
                            eprintln!("{}", progress(title, done, total, cached, started.elapsed()));
                        }
                    }
                    Err(error) if index == usize::MAX => failures.push(format!("{error:#}")),
                    Err(error) => failures.push(format!("{}: {error:#}", jobs[index].label)),
                }
            }
            if !failures.is_empty() {
                bail!("{title}: {} job(s) failed\n  {}", failures.len(), failures.join("\n  "));
            }
            Ok(())
        })
    }
}

/// Progress line with an estimate of the time left
pub fn progress(title: &str, done: usize, total: usize, cached: usize, elapsed: Duration) -> String {
    let left = if done == 0 {
        "unknown".to_string()
    } else {
        let seconds = elapsed.as_secs_f64() / done as f64 * (total - done) as f64;
        format!("{}m{:02}s", (seconds / 60.0) as u64, (seconds % 60.0) as u64)
    };
    let from_cache = if cached > 0 { format!(" (+{cached} from cache)") } else { String::new() };
    format!("{title}: {done}/{total} simulated{from_cache}, about {left} left")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn progress_estimates_time_left() {
        let line = progress("grid", 10, 40, 3, Duration::from_secs(20));
        assert_eq!(line, "grid: 10/40 simulated (+3 from cache), about 1m00s left");
        assert!(progress("grid", 0, 40, 0, Duration::from_secs(1)).contains("unknown"));
    }

    #[test]
    fn garbled_reply_is_refused() {
        assert!(serde_json::from_str::<Reply>("{\"Ok\": 3}").is_err());
    }
}
