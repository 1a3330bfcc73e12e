// Report helpers

pub mod histogram;
pub mod stats;

use anyhow::{Context, Result};
use std::path::Path;

/// One line naming a run: command, tool version, ngspice, workers, date and commit
pub fn run_line(command: &str, ngspice: &str, workers: usize) -> String {
    let date = std::process::Command::new("date")
        .arg("-u")
        .arg("+%Y-%m-%d %H:%M UTC")
        .output()
        .ok()
        .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
        .unwrap_or_default();
    let commit = std::process::Command::new("git")
        .args(["describe", "--always", "--dirty", "--abbrev=7"])
        .output()
        .ok()
        .filter(|o| o.status.success())
        .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
        .unwrap_or_else(|| "no git commit".to_string());
    let workers = if workers == 1 { "1 worker".to_string() } else { format!("{workers} workers") };
    format!("`{command}`, zigringvth {} at commit {commit}, {ngspice}, {workers}, {date}", env!("CARGO_PKG_VERSION"))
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
    fn table_has_a_rule_under_its_head() {
        let text = table(&["a", "b"], &[vec!["1".into(), "x|y".into()]]);
        assert_eq!(text, "| a | b |\n|---|---|\n| 1 | x/y |\n");
    }
}
