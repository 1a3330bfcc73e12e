// Report helpers

pub mod histogram;
pub mod stats;

use anyhow::{Context, Result};
use std::path::Path;
use std::time::SystemTime;

/// Commit of the build, empty outside a git checkout
const COMMIT: &str = env!("ZIGRINGVTH_COMMIT");

/// One line naming a run: command, tool version, commit, ngspice, workers and date
pub fn run_line(command: &str, ngspice: &str, workers: usize) -> Result<String> {
    let date = utc_text(SystemTime::now()).context("dating the run")?;
    Ok(compose_run_line(command, ngspice, workers, COMMIT, &date))
}

fn compose_run_line(command: &str, ngspice: &str, workers: usize, commit: &str, date: &str) -> String {
    let built = if commit.is_empty() { "built outside a git checkout".to_string() } else { format!("at commit {commit}") };
    let workers = if workers == 1 { "1 worker".to_string() } else { format!("{workers} workers") };
    format!("`{command}`, zigringvth {} {built}, {ngspice}, {workers}, {date}", env!("CARGO_PKG_VERSION"))
}

/// A moment as a UTC date and time to the minute
pub fn utc_text(time: SystemTime) -> Result<String> {
    let stamp = jiff::Timestamp::try_from(time).context("a time outside the calendar's range")?;
    Ok(jiff::fmt::strtime::format("%Y-%m-%d %H:%M UTC", stamp)?)
}

/// Write a file, making its folder first
pub fn write_file(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

/// A Markdown table; a cell's `|` would end the cell, so it is written as `/`
pub fn table(head: &[&str], rows: &[Vec<String>]) -> String {
    let line = |cells: Vec<String>| format!("| {} |\n", cells.join(" | "));
    let mut text = line(head.iter().map(|h| h.to_string()).collect());
    text.push_str(&format!("|{}|\n", vec!["---"; head.len()].join("|")));
    for row in rows {
        text.push_str(&line(row.iter().map(|cell| cell.replace('|', "/")).collect()));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn dates_read_as_utc_by_hand() {
        eprintln!("report: fixed instants as UTC dates");
        let at = |seconds: u64| utc_text(SystemTime::UNIX_EPOCH + std::time::Duration::from_secs(seconds)).unwrap();
        assert_eq!(at(0), "1970-01-01 00:00 UTC");
        assert_eq!(at(951_782_400), "2000-02-29 00:00 UTC");
        assert_eq!(at(1_800_000_000), "2027-01-15 08:00 UTC");
        assert_eq!(at(1_800_000_059), "2027-01-15 08:00 UTC");
        assert_eq!(at(1_800_000_060), "2027-01-15 08:01 UTC");
        let before = SystemTime::UNIX_EPOCH - std::time::Duration::from_secs(86_400);
        assert_eq!(utc_text(before).unwrap(), "1969-12-31 00:00 UTC");
    }

    #[test]
    fn a_date_past_the_calendar_fails() {
        eprintln!("report: an instant past year 9999");
        let far = SystemTime::UNIX_EPOCH + std::time::Duration::from_secs(300_000_000_000);
        assert!(utc_text(far).is_err());
    }

    #[test]
    fn run_line_names_commit_and_date() {
        eprintln!("report: run lines inside and outside a git checkout");
        let line = compose_run_line("zigringvth flow", "ngspice-45", 8, "15eacdf", "2027-01-15 08:00 UTC");
        let version = env!("CARGO_PKG_VERSION");
        assert_eq!(
            line,
            format!("`zigringvth flow`, zigringvth {version} at commit 15eacdf, ngspice-45, 8 workers, 2027-01-15 08:00 UTC")
        );
        let line = compose_run_line("zigringvth flow", "ngspice-45", 1, "", "2027-01-15 08:00 UTC");
        assert!(line.contains(&format!("zigringvth {version} built outside a git checkout, ngspice-45, 1 worker,")), "{line}");

        let line = run_line("zigringvth flow", "ngspice-45", 2).unwrap();
        assert!(line.contains(COMMIT) && line.ends_with(" UTC"), "{line}");
    }

    #[test]
    fn table_has_a_rule_under_its_head() {
        let text = table(&["a", "b"], &[vec!["1".into(), "x|y".into()]]);
        assert_eq!(text, "| a | b |\n|---|---|\n| 1 | x/y |\n");
    }
}
