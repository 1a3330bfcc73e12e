// Report helpers

pub mod histogram;
pub mod stats;

use anyhow::{Context, Result, anyhow, bail};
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

/// One line of a CSV file, with its fields in the order of the columns asked for
#[derive(Debug)]
pub struct CsvRecord<'a> {
    /// File and line, for messages
    pub place: String,
    fields: Vec<&'a str>,
    names: Vec<&'a str>,
}

impl<'a> CsvRecord<'a> {
    pub fn text(&self, k: usize) -> &'a str {
        self.fields[k]
    }

    /// A finite number, or an error naming the line, the value and its column
    pub fn number(&self, k: usize) -> Result<f64> {
        self.fields[k]
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite())
            .ok_or_else(|| anyhow!("{} has `{}` for {}", self.place, self.fields[k], self.names[k]))
    }
}

/// The lines of a CSV text under its head line, each cut to the columns asked for. An empty text, a missing column
/// and a line with another field count than the head fail; blank lines are skipped.
pub fn csv_records<'a>(text: &'a str, source: &str, wanted: &[&'a str]) -> Result<Vec<CsvRecord<'a>>> {
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
    let (_, head) = lines.next().ok_or_else(|| anyhow!("{source} is empty"))?;
    let columns: Vec<&str> = head.split(',').map(str::trim).collect();
    let at = wanted
        .iter()
        .map(|name| columns.iter().position(|c| c == name).ok_or_else(|| anyhow!("{source} has no column `{name}`")))
        .collect::<Result<Vec<_>>>()?;

    let mut records = Vec::new();
    for (index, line) in lines {
        let place = format!("{source} line {}", index + 1);
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != columns.len() {
            bail!("{place} has {} fields, not {}: `{line}`", fields.len(), columns.len());
        }
        records.push(CsvRecord { place, fields: at.iter().map(|&k| fields[k]).collect(), names: wanted.to_vec() });
    }
    if records.is_empty() {
        bail!("{source} holds no row");
    }
    Ok(records)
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
    fn csv_records_take_the_asked_columns() {
        eprintln!("report: CSV records by column name, and garbled files refused");
        let text = "b,a,c\n2,1,x\n\n4,3,y\n";
        let records = csv_records(text, "made-up.csv", &["a", "c"]).unwrap();
        assert_eq!(records.len(), 2);
        assert_eq!((records[1].text(0), records[1].text(1)), ("3", "y"));
        assert_eq!(records[1].place, "made-up.csv line 4");
        assert_eq!(records[0].number(0).unwrap(), 1.0);
        assert!(records[0].number(1).unwrap_err().to_string().contains("line 2 has `x` for c"));

        assert!(csv_records("", "made-up.csv", &["a"]).unwrap_err().to_string().contains("is empty"));
        assert!(csv_records("a,b\n", "made-up.csv", &["a"]).unwrap_err().to_string().contains("holds no row"));
        assert!(csv_records(text, "made-up.csv", &["d"]).unwrap_err().to_string().contains("no column `d`"));
        let error = csv_records("a,b\n1\n", "made-up.csv", &["a"]).unwrap_err().to_string();
        assert!(error.contains("line 2 has 1 fields, not 2"), "{error}");
    }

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
