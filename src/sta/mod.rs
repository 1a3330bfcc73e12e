// OpenSTA runs

use anyhow::{Context, Result, anyhow, bail};
use std::fs::File;
use std::os::unix::process::CommandExt;
use std::path::Path;
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

pub mod chain;

/// Longest that one sta run may take
pub const TIME_LIMIT: Duration = Duration::from_secs(120);

/// Run `sta` on a command file in the file's folder, and return what it printed. A failed run, a warning or an
/// error fails it, and so does a run past the time limit.
pub fn run(commands: &Path, limit: Duration) -> Result<String> {
    let folder = commands.parent().ok_or_else(|| anyhow!("{} has no folder", commands.display()))?;
    let log = commands.with_extension("log");
    let file = File::create(&log).with_context(|| format!("creating {}", log.display()))?;
    let mut child = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(commands.file_name().ok_or_else(|| anyhow!("{} names no file", commands.display()))?)
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(file.try_clone()?)
        .stderr(file)
        .process_group(0)
        .spawn()
        .map_err(|error| match error.kind() {
            std::io::ErrorKind::NotFound => anyhow!("OpenSTA (sta) was not found on PATH"),
            _ => anyhow!("starting sta: {error}"),
        })?;

    // Wait with a limit, so that a hung sta fails the step instead of stalling it
    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait()? {
            break status;
        }
        if started.elapsed() > limit {
            child.kill().ok();
            child.wait().ok();
            bail!("sta did not finish {} within {limit:?} (see {})", commands.display(), log.display());
        }
        std::thread::sleep(Duration::from_millis(20));
    };

    let printed = std::fs::read_to_string(&log).with_context(|| format!("reading {}", log.display()))?;
    if !status.success() {
        bail!("sta failed ({status}) on {} (see {})", commands.display(), log.display());
    }
    if let Some(line) = printed.lines().find(|line| line.contains("Warning") || line.contains("Error")) {
        bail!("sta complained on {}: {line} (see {})", commands.display(), log.display());
    }
    Ok(printed)
}

/// The data arrival time of the report that follows a `puts "###LABEL"` line, in the library's time unit
pub fn arrival(printed: &str, label: &str) -> Result<f64> {
    let section = printed
        .split("###")
        .find(|part| part.lines().next() == Some(label))
        .ok_or_else(|| anyhow!("sta printed no section {label}"))?;
    let line = section
        .lines()
        .find(|line| line.contains("data arrival time"))
        .ok_or_else(|| anyhow!("the section {label} of sta's output has no data arrival time"))?;
    let word = line.split_whitespace().next().unwrap_or("");
    word.parse().map_err(|_| anyhow!("the arrival line `{}` of section {label} has no number", line.trim()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const PRINTED: &str = "###rise late\nStartpoint: a\n   0.512345   data arrival time\n###rise early\n  0.500000   data arrival time\n";

    #[test]
    fn arrivals_are_read_by_label() {
        eprintln!("sta: arrivals of two labelled sections");
        assert_eq!(arrival(PRINTED, "rise late").unwrap(), 0.512345);
        assert_eq!(arrival(PRINTED, "rise early").unwrap(), 0.5);
    }

    #[test]
    fn missing_or_garbled_sections_fail() {
        eprintln!("sta: a missing section, a section without an arrival and an arrival without a number");
        assert!(arrival(PRINTED, "fall late").unwrap_err().to_string().contains("no section fall late"));
        assert!(arrival(PRINTED, "rise").is_err());
        assert!(arrival("###fall late\nStartpoint: a\n", "fall late").unwrap_err().to_string().contains("no data arrival"));
        assert!(arrival("###fall late\n  x  data arrival time\n", "fall late").unwrap_err().to_string().contains("has no number"));
    }
}
