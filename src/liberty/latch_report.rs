// Latch section of the Liberty report

use crate::charz::latch::{ConstraintKind, ConstraintTable, LatchTables};
use crate::liberty::constraints::WrittenLatch;
use crate::report::table;
use anyhow::{Context, Result, anyhow, bail};
use serde_json::Value;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Figures of the latch_constraints bench
pub const LATCH_FIGURES: [&str; 2] = ["latch_constraints.failures", "latch_constraints.worst_pushout_pct"];

/// What the spec check of report.json holds: each row's worst value, and its item's status and text
#[derive(Debug, Clone, Default, PartialEq)]
pub struct SpecSection {
    pub figures: BTreeMap<String, f64>,
    pub items: Vec<(String, String, String)>,
}

/// Read checks.spec of a parsed report.json
pub fn read_spec(report: &Value, place: &str) -> Result<SpecSection> {
    let spec = report
        .pointer("/checks/spec")
        .ok_or_else(|| anyhow!("{place} has no checks.spec section"))?;
    let mut section = SpecSection::default();
    if let Some(figures) = spec.get("figures") {
        let figures = figures.as_object().ok_or_else(|| anyhow!("the checks.spec figures of {place} are not a table"))?;
        for (name, figure) in figures {
            let value = figure
                .as_f64()
                .or_else(|| figure.get("value").and_then(Value::as_f64))
                .filter(|v| v.is_finite())
                .ok_or_else(|| anyhow!("the checks.spec figure {name} of {place} is not a number: {figure}"))?;
            section.figures.insert(name.clone(), value);
        }
    }
    let items = spec
        .get("items")
        .and_then(Value::as_array)
        .ok_or_else(|| anyhow!("the checks.spec section of {place} has no items"))?;
    for item in items {
        let field = |key: &str| {
            item.get(key)
                .and_then(Value::as_str)
                .map(str::to_string)
                .ok_or_else(|| anyhow!("an item of checks.spec in {place} has no text field `{key}`"))
        };
        section.items.push((field("name")?, field("status")?, field("text")?));
    }
    Ok(section)
}

/// A [[spec]] row of a signoff configuration
#[derive(Debug, Clone, PartialEq)]
pub struct SpecRow {
    pub name: String,
    pub figure: String,
}

/// The [[spec]] rows of a configuration and of every file it includes, whose paths are relative to the project
pub fn spec_rows(project: &Path, config: &Path) -> Result<Vec<SpecRow>> {
    let mut rows = Vec::new();
    let mut read: Vec<PathBuf> = Vec::new();
    let mut pending = vec![config.to_path_buf()];
    while let Some(path) = pending.pop() {
        if read.contains(&path) {
            continue;
        }
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("reading the signoff configuration {}", path.display()))?;
        let file: toml::Table = text.parse().with_context(|| format!("parsing {}", path.display()))?;
        let place = path.display().to_string();

        // Follow the includes
        match file.get("include") {
            None => {}
            Some(toml::Value::String(include)) => pending.push(project.join(include)),
            Some(toml::Value::Array(includes)) => {
                for include in includes {
                    let include = include.as_str().ok_or_else(|| anyhow!("{place} has an include that is not a path"))?;
                    pending.push(project.join(include));
                }
            }
            Some(other) => bail!("{place} has the include {other}, neither a path nor a list of paths"),
        }

        // Collect the rows
        let specs = match file.get("spec") {
            None => Vec::new(),
            Some(toml::Value::Array(specs)) => specs.clone(),
            Some(other) => bail!("{place} has a spec key that is not a list of [[spec]] rows: {other}"),
        };
        for spec in specs {
            let text = |key: &str| {
                spec.get(key)
                    .and_then(toml::Value::as_str)
                    .map(str::to_string)
                    .ok_or_else(|| anyhow!("a [[spec]] row of {place} has no text `{key}`"))
            };
            rows.push(SpecRow { name: text("name")?, figure: text("figure")? });
        }
        read.push(path);
    }
    Ok(rows)
}

/// One bench figure as report.json gives it, through the [[spec]] row that holds it to its limit
#[derive(Debug, Clone, PartialEq)]
pub struct BenchFigure {
    pub figure: String,
    pub row: Option<String>,
    pub value: Option<f64>,
    /// Status and text of the row's item
    pub item: Option<(String, String)>,
}

/// Look each figure up under the name of every row that names it, or note that no row does
pub fn bench_figures(spec: &SpecSection, rows: &[SpecRow], figures: &[&str]) -> Vec<BenchFigure> {
    let mut found = Vec::new();
    for &figure in figures {
        let named: Vec<&SpecRow> = rows.iter().filter(|r| r.figure == figure).collect();
        if named.is_empty() {
            found.push(BenchFigure { figure: figure.to_string(), row: None, value: None, item: None });
        }
        for row in named {
            let item = spec
                .items
                .iter()
                .find(|(name, _, _)| *name == row.name)
                .map(|(_, status, text)| (status.clone(), text.clone()));
            found.push(BenchFigure {
                figure: figure.to_string(),
                row: Some(row.name.clone()),
                value: spec.figures.get(&format!("spec.{}", row.name)).copied(),
                item,
            });
        }
    }
    found
}

/// The value as written to 7 decimals
fn written_value(value: f64) -> f64 {
    format!("{value:.7}").parse().expect("a formatted number parses")
}

/// Refuse a written latch that is not the record's to the written digits
pub fn check_written(cell: &str, record: &LatchTables, written: &WrittenLatch) -> Result<()> {
    let plan = &record.plan;
    if (written.enable.as_str(), written.data.as_str()) != (plan.enable.as_str(), plan.data.as_str()) {
        bail!(
            "the written {cell} has enable {} and data {}, but the record has enable {} and data {}",
            written.enable,
            written.data,
            plan.enable,
            plan.data
        );
    }
    for constraint in &record.constraints {
        let place = format!("{} {}", constraint.kind.timing_type(), constraint.group());
        let read = &written.constraint(constraint.kind, constraint.data_rises).table;
        let table = &constraint.table;
        if read.index_1 != table.index_1 || read.index_2 != table.index_2 {
            bail!("the written {cell} {place} has other index values than the record");
        }
        for (k, (&value, &expected)) in read.values.iter().zip(&table.values).enumerate() {
            if value != written_value(expected) {
                let (i, j) = (k / table.index_2.len(), k % table.index_2.len());
                bail!("the written {cell} {place} holds {value} ns at ({i}, {j}), but the record holds {expected} ns");
            }
        }
    }
    let pulse = &record.pulse_width;
    if written.pulse_width.slews != pulse.slews {
        bail!("the written {cell} pulse width has other slews than the record");
    }
    for (&value, &expected) in written.pulse_width.values.iter().zip(&pulse.values) {
        if value != written_value(expected) {
            bail!("the written {cell} pulse width holds {value} ns, but the record holds {expected} ns");
        }
    }
    Ok(())
}

fn constraint_title(kind: ConstraintKind, data: &str, data_rises: bool) -> String {
    let kind = match kind {
        ConstraintKind::Setup => "Setup",
        ConstraintKind::Hold => "Hold",
    };
    format!("{kind}, {data} {}", if data_rises { "rising" } else { "falling" })
}

/// Heading of a constraint table, without its hashes
fn constraint_heading(constraint: &ConstraintTable, data: &str) -> String {
    format!(
        "{} ({} {})",
        constraint_title(constraint.kind, data, constraint.data_rises),
        constraint.kind.timing_type(),
        constraint.group()
    )
}

/// Heading of the pulse-width table, without its hashes
fn pulse_heading(enable: &str) -> String {
    format!("Pulse width of {enable} (min_pulse_width)")
}

/// One latch: its four constraint tables and its pulse width
fn latch_tables(cell: &str, record: &LatchTables, written: &WrittenLatch) -> Result<String> {
    check_written(cell, record, written)?;
    let plan = &record.plan;
    let mut text = format!("### {cell}\n\n");
    for constraint in &record.constraints {
        let grid = &constraint.table;
        if constraint.figure_pct.len() != grid.values.len() {
            bail!(
                "the record holds {} figures for the {} values of {cell} {} {}",
                constraint.figure_pct.len(),
                grid.values.len(),
                constraint.kind.timing_type(),
                constraint.group()
            );
        }
        text.push_str(&format!("#### {}\n\n", constraint_heading(constraint, &plan.data)));
        let slew_head = format!("{} slew (ns)", plan.enable);
        let mut head = vec![slew_head.as_str()];
        let columns: Vec<String> = grid.index_2.iter().map(|slew| format!("{} {slew} ns", plan.data)).collect();
        head.extend(columns.iter().map(String::as_str));
        let rows: Vec<Vec<String>> = grid
            .index_1
            .iter()
            .enumerate()
            .map(|(i, slew)| {
                let mut row = vec![slew.to_string()];
                for j in 0..grid.index_2.len() {
                    let k = i * grid.index_2.len() + j;
                    row.push(format!("{:.1} ps ({:.2} %)", 1e3 * grid.values[k], constraint.figure_pct[k]));
                }
                row
            })
            .collect();
        text.push_str(&table(&head, &rows));
        text.push('\n');
    }

    // List the pulse widths
    let pulse = &record.pulse_width;
    if pulse.pushout_pct.len() != pulse.slews.len() || pulse.output_rises.len() != pulse.slews.len() {
        bail!(
            "the record's pulse width of {cell} has {} slews but other numbers of push-outs or output edges",
            pulse.slews.len()
        );
    }
    text.push_str(&format!("#### {}\n\n", pulse_heading(&plan.enable)));
    let rows: Vec<Vec<String>> = (0..pulse.slews.len())
        .map(|k| {
            vec![
                pulse.slews[k].to_string(),
                format!("{:.1}", 1e3 * pulse.values[k]),
                format!("{:.2}", pulse.pushout_pct[k]),
                if pulse.output_rises[k] { "rising" } else { "falling" }.to_string(),
            ]
        })
        .collect();
    let slew_head = format!("{} slew (ns)", plan.enable);
    text.push_str(&table(&[&slew_head, "width (ps)", "figure (%)", "output edge that sets it"], &rows));
    Ok(text)
}

/// The report's latch section: the written tables with their figures, then the bench figures
pub fn section(
    latches: &[(String, LatchTables)],
    written: &[WrittenLatch],
    bench: &[BenchFigure],
    config: &Path,
) -> Result<String> {
    let mut text = String::from("## Latch constraints\n\n");
    if latches.is_empty() {
        text.push_str("No cell of the library has a latch, so no setup, hold or pulse width was written.\n\n");
    } else {
        text.push_str(
            "Setup and hold are signed offsets from the 50 % crossing of the falling enable to that of the data, \
             so a negative hold lets the data change before the enable falls. \
             Rows are the enable slew and columns the data slew. \
             The values were read back from the written library and equal the record's to the 7 written decimals. \
             Beside each value is the figure its search ended on, taken from the library's JSON record.\n\n\
             Setup is the latest data arrival at which the output still takes the new value with its 50 % delay \
             and its settling time each at most 10 % above those of a reference run, in which the data settled long before. \
             The settling time runs from the data's 50 % crossing until the output enters, and then stays within, \
             10 % of the new rail. \
             The enable-to-output delay plays no part in setup, because in the reference run the output switches \
             before the enable falls. \
             The setup figure is the larger of the two push-outs in percent. \
             Hold is the earliest data change after the enable falls at which the output stays within 10 % of the swing \
             of its stored rail, and its figure is the output's largest excursion in percent of the swing. \
             The pulse width is the shortest enable high pulse after which the output holds the new value with its \
             enable-to-output delay and its settling time each at most 10 % above those after a wide pulse, \
             and its figure is the larger of the two push-outs. \
             Every search aims at 9.5 %, half a point inside the rule, so that the bench below can judge the written \
             values at 10 % without a tolerance. \
             It narrows its bracket to 1 ps and writes the passing end.\n\n",
        );
    }
    for (cell, record) in latches {
        let found = written
            .iter()
            .find(|w| &w.cell == cell)
            .ok_or_else(|| anyhow!("the written library has no latch of {cell}"))?;
        text.push_str(&latch_tables(cell, record, found)?);
        text.push('\n');
    }

    // Show the bench figures, or say why they are missing
    text.push_str("### Bench figures\n\n");
    text.push_str(&format!(
        "The latch_constraints bench simulates the latch at every written setup, hold and pulse width over the \
         sequence's whole length, and it measures the output's crossing and settling from the waveform with its own code. \
         signoff holds a bench figure to its limit through a [[spec]] row of `{}` or of a file it includes, \
         and report.json gives the figure under the row's name.\n\n",
        config.display()
    ));
    let rows: Vec<Vec<String>> = bench
        .iter()
        .map(|figure| {
            let row = figure.row.clone().unwrap_or_else(|| "none".to_string());
            let value = match (&figure.row, figure.value) {
                (_, Some(value)) => format!("{value}"),
                (None, None) => "absent, because no [[spec]] row names the figure".to_string(),
                (Some(_), None) => "absent from report.json".to_string(),
            };
            let signoff = match &figure.item {
                Some((status, words)) => format!("{status}: {words}"),
                None => "no item".to_string(),
            };
            vec![figure.figure.clone(), row, value, signoff]
        })
        .collect();
    text.push_str(&table(&["figure", "spec row", "value", "signoff"], &rows));
    Ok(text)
}

/// The last report's text, or none where no file was found at its path
#[derive(Debug, Clone, Default)]
pub struct Previous {
    pub path: PathBuf,
    pub text: Option<String>,
}

impl Previous {
    /// Read a report that may not exist yet
    pub fn read(path: &Path) -> Result<Previous> {
        let text = match std::fs::read_to_string(path) {
            Ok(text) => Some(text),
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => None,
            Err(error) => return Err(error).with_context(|| format!("reading the last report {}", path.display())),
        };
        Ok(Previous { path: path.to_path_buf(), text })
    }
}

/// A latch table of an earlier report, with its values in ps
#[derive(Debug, Clone, PartialEq)]
struct ReportTable {
    /// Enable slews, in ns
    rows: Vec<f64>,
    /// Data slews, in ns, none for the pulse width
    columns: Vec<f64>,
    values_ps: Vec<f64>,
}

fn number(text: &str) -> Option<f64> {
    text.parse::<f64>().ok().filter(|value| value.is_finite())
}

/// The value of a cell such as `5.0 ps (9.16 %)`, in ps
fn cell_ps(cell: &str) -> Option<f64> {
    let (value, figure) = cell.split_once(" ps (")?;
    number(figure.strip_suffix(" %)")?)?;
    number(value)
}

/// Lines of one latch in a report, from its `### cell` heading up to the next heading of that level or above
fn cell_block<'a>(text: &'a str, cell: &str) -> Option<Vec<&'a str>> {
    let heading = format!("### {cell}");
    let mut lines = text.lines().skip_while(|line| line.trim_end() != heading);
    lines.next()?;
    Some(lines.take_while(|line| !["# ", "## ", "### "].iter().any(|level| line.starts_with(level))).collect())
}

/// Cells of the markdown table under a heading, head row first and without the rule
fn table_under<'a>(block: &[&'a str], heading: &str) -> Option<Vec<Vec<&'a str>>> {
    let start = block.iter().position(|line| line.trim_end() == heading)?;
    let mut rows: Vec<Vec<&str>> = block[start + 1..]
        .iter()
        .skip_while(|line| line.trim().is_empty())
        .take_while(|line| line.trim_start().starts_with('|'))
        .map(|line| line.trim().trim_start_matches('|').trim_end_matches('|').split('|').map(str::trim).collect())
        .collect();
    let rule = rows.get(1)?;
    if !rule.iter().all(|cell| !cell.is_empty() && cell.chars().all(|c| c == '-' || c == ':')) {
        return None;
    }
    rows.remove(1);
    Some(rows)
}

/// Read a constraint table (given its data pin) or the pulse-width table (given none) by position
fn read_table(rows: &[Vec<&str>], place: &str, enable: &str, data: Option<&str>) -> Result<ReportTable> {
    let (head, body) = rows.split_first().ok_or_else(|| anyhow!("{place} has no head row"))?;
    if head.len() < 2 {
        bail!("{place} has fewer than two columns");
    }
    let mut columns = Vec::new();
    if let Some(data) = data {
        for cell in &head[1..] {
            let slew = cell.strip_prefix(data).and_then(|c| c.strip_prefix(' ')).and_then(|c| c.strip_suffix(" ns"));
            columns.push(slew.and_then(number).ok_or_else(|| anyhow!("{place} has the column `{cell}`, which is not a {data} slew"))?);
        }
    }
    let mut table = ReportTable { rows: Vec::new(), columns, values_ps: Vec::new() };
    for row in body {
        if row.len() != head.len() {
            bail!("{place} has a row of {} cells under a head of {}", row.len(), head.len());
        }
        let slew = number(row[0]).ok_or_else(|| anyhow!("{place} has the row `{}`, which is not a {enable} slew", row[0]))?;
        table.rows.push(slew);
        match data {
            Some(data) => {
                for (cell, column) in row[1..].iter().zip(&table.columns) {
                    let value = cell_ps(cell).ok_or_else(|| {
                        anyhow!("{place} holds `{cell}` at {enable} {slew} ns, {data} {column} ns, which is not a value such as `5.0 ps (9.16 %)`")
                    })?;
                    table.values_ps.push(value);
                }
            }
            None => {
                let width = number(row[1])
                    .ok_or_else(|| anyhow!("{place} holds the width `{}` at {enable} {slew} ns, which is not a number", row[1]))?;
                table.values_ps.push(width);
            }
        }
    }
    Ok(table)
}

/// Refuse an earlier table over other slews than the new one
fn check_slews(before: &ReportTable, rows: &[f64], columns: &[f64], place: &str, enable: &str, data: Option<&str>) -> Result<()> {
    if before.rows == rows && before.columns == columns {
        return Ok(());
    }
    let list = |slews: &[f64]| slews.iter().map(f64::to_string).collect::<Vec<_>>().join(", ");
    let grid = |rows: &[f64], columns: &[f64]| match data {
        Some(data) => format!("{enable} slews {} ns and {data} slews {} ns", list(rows), list(columns)),
        None => format!("{enable} slews {} ns", list(rows)),
    };
    bail!("{place} has the {}, but the new table has the {}", grid(&before.rows, &before.columns), grid(rows, columns))
}

/// A value in tenths of a ps, as the report rounds it
fn tenths(ps: f64) -> i64 {
    let shown: f64 = format!("{ps:.1}").parse().expect("a formatted number parses");
    (shown * 10.0).round() as i64
}

fn tenths_text(tenths: i64) -> String {
    format!("{:.1}", tenths as f64 / 10.0)
}

fn change_text(change: i64) -> String {
    if change == 0 { "0.0".to_string() } else { format!("{:+.1}", change as f64 / 10.0) }
}

/// One written table to set beside its namesake in the last report
struct Compared<'a> {
    heading: String,
    data: Option<&'a str>,
    rows: &'a [f64],
    columns: &'a [f64],
    values: &'a [f64],
}

/// The written latch tables beside the last report's, point by point
pub fn changes(latches: &[(String, LatchTables)], previous: &Previous) -> Result<String> {
    let mut text = String::from("\n### Changes against the last report\n\n");
    let file = previous.path.display();
    let Some(last) = &previous.text else {
        text.push_str(&format!("No earlier report was found at `{file}`, so no change is given.\n"));
        return Ok(text);
    };
    let mut tables = String::new();
    let mut largest: Option<(i64, String)> = None;
    for (cell, record) in latches {
        let plan = &record.plan;
        let block = cell_block(last, cell).ok_or_else(|| anyhow!("the last report {file} has no latch section `### {cell}`"))?;

        // List the tables in the order they are written
        let mut compared: Vec<Compared> = record
            .constraints
            .iter()
            .map(|constraint| Compared {
                heading: constraint_heading(constraint, &plan.data),
                data: Some(plan.data.as_str()),
                rows: &constraint.table.index_1,
                columns: &constraint.table.index_2,
                values: &constraint.table.values,
            })
            .collect();
        compared.push(Compared {
            heading: pulse_heading(&plan.enable),
            data: None,
            rows: &record.pulse_width.slews,
            columns: &[],
            values: &record.pulse_width.values,
        });

        for written in compared {
            let heading = &written.heading;
            let place = format!("the table `#### {heading}` of {cell} in the last report {file}");
            let found = table_under(&block, &format!("#### {heading}"))
                .ok_or_else(|| anyhow!("the last report {file} has no table under `#### {heading}` for {cell}"))?;
            let before = read_table(&found, &place, &plan.enable, written.data)?;
            check_slews(&before, written.rows, written.columns, &place, &plan.enable, written.data)?;

            // Set each new value beside the last one
            let mut name = heading.clone();
            name[..1].make_ascii_lowercase();
            let width = written.columns.len().max(1);
            let mut rows = Vec::new();
            for (i, slew) in written.rows.iter().enumerate() {
                let mut row = vec![slew.to_string()];
                for j in 0..width {
                    let k = i * width + j;
                    let (old, new) = (tenths(before.values_ps[k]), tenths(1e3 * written.values[k]));
                    row.push(format!("{} → {} ({})", tenths_text(old), tenths_text(new), change_text(new - old)));
                    if new != old && largest.as_ref().is_none_or(|(change, _)| (new - old).abs() > change.abs()) {
                        let point = match (written.data, written.columns.get(j)) {
                            (Some(data), Some(column)) => format!("{} {slew} ns and {data} {column} ns", plan.enable),
                            _ => format!("{} {slew} ns", plan.enable),
                        };
                        largest = Some((new - old, format!("{cell} {name} at {point}")));
                    }
                }
                rows.push(row);
            }
            let slew_head = format!("{} slew (ns)", plan.enable);
            let columns: Vec<String> = match written.data {
                Some(data) => written.columns.iter().map(|slew| format!("{data} {slew} ns")).collect(),
                None => vec!["width (ps)".to_string()],
            };
            let mut head = vec![slew_head.as_str()];
            head.extend(columns.iter().map(String::as_str));
            tables.push_str(&format!("\n#### {cell} {name}\n\n"));
            tables.push_str(&table(&head, &rows));
        }
    }

    text.push_str(&format!(
        "Each cell gives the value of the last report, read from `{file}`, then the new value and the change, \
         in ps and rounded to 0.1 ps as in the tables above. "
    ));
    match largest {
        Some((change, place)) => text.push_str(&format!("The largest change is {} ps, in {place}.\n", change_text(change))),
        None => text.push_str("Every value equals the last report's.\n"),
    }
    text.push_str(&tables);
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charz::made_up::{header, inverter, latch};
    use crate::liberty::constraints::parse_latch;
    use crate::liberty::writer::library;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("zigringvth-latch-report-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("signoff")).unwrap();
        folder
    }

    /// The made-up latch's record tables and the latch read back from its written library
    fn made_up() -> (LatchTables, WrittenLatch) {
        let text = library(&header(), "nokit_lpflow", "nokit test library", &[latch(), inverter()]).unwrap();
        (latch().latch.unwrap(), parse_latch(&text, "nokit_latch").unwrap())
    }

    fn spec_section() -> Value {
        serde_json::json!({"checks": {"spec": {
            "status": "pass",
            "items": [{"name": "latch_failures", "status": "pass", "text": "0 points (at most 0) at tt"}],
            "figures": {"spec.latch_failures": {"value": 0.0, "recorded": false}, "spec.latch_pushout": 7.25}
        }}})
    }

    #[test]
    fn spec_section_is_read_in_both_forms() {
        eprintln!("latch report: spec figures as objects and as bare numbers, with their items");
        let spec = read_spec(&spec_section(), "report.json").unwrap();
        assert_eq!(spec.figures.get("spec.latch_failures"), Some(&0.0));
        assert_eq!(spec.figures.get("spec.latch_pushout"), Some(&7.25));
        assert_eq!(spec.items, [("latch_failures".into(), "pass".into(), "0 points (at most 0) at tt".into())]);

        eprintln!("latch report: a missing spec section, a garbled figure and an item without text");
        let error = read_spec(&serde_json::json!({"checks": {}}), "report.json").unwrap_err().to_string();
        assert!(error.contains("no checks.spec section"), "{error}");
        let mut garbled = spec_section();
        garbled["checks"]["spec"]["figures"]["spec.latch_pushout"] = "7.25".into();
        let error = read_spec(&garbled, "report.json").unwrap_err().to_string();
        assert!(error.contains("spec.latch_pushout of report.json is not a number"), "{error}");
        let mut wordless = spec_section();
        wordless["checks"]["spec"]["items"][0].as_object_mut().unwrap().remove("text");
        let error = read_spec(&wordless, "report.json").unwrap_err().to_string();
        assert!(error.contains("no text field `text`"), "{error}");
    }

    #[test]
    fn spec_rows_follow_the_includes() {
        eprintln!("latch report: [[spec]] rows of a configuration and of the file it includes");
        let project = scratch("rows");
        let config = project.join("signoff/nokit_plain.toml");
        std::fs::write(
            &config,
            "include = \"signoff/nokit_plain.limits.toml\"\nname = \"nokit_plain\"\n\n\
             [[spec]]\nname = \"latch_failures\"\nfigure = \"latch_constraints.failures\"\nmax = 0\n",
        )
        .unwrap();
        std::fs::write(
            project.join("signoff/nokit_plain.limits.toml"),
            "kind = \"models\"\ninclude = [\"signoff/nokit_plain.toml\"]\n\n\
             [[spec]]\nname = \"latch_pushout\"\nfigure = \"latch_constraints.worst_pushout_pct\"\nmax = 10\n",
        )
        .unwrap();
        let rows = spec_rows(&project, &config).unwrap();
        let named: Vec<(&str, &str)> = rows.iter().map(|r| (r.name.as_str(), r.figure.as_str())).collect();
        assert_eq!(
            named,
            [("latch_failures", "latch_constraints.failures"), ("latch_pushout", "latch_constraints.worst_pushout_pct")]
        );

        eprintln!("latch report: a missing configuration, a garbled one, a row without figure and a bad include");
        let error = format!("{:#}", spec_rows(&project, &project.join("signoff/nokit.toml")).unwrap_err());
        assert!(error.contains("reading the signoff configuration") && error.contains("nokit.toml"), "{error}");
        let garbled = project.join("signoff/garbled.toml");
        for (text, words) in [
            ("[[spec]\nname = \"x\"\n", "parsing"),
            ("[[spec]]\nname = \"latch_failures\"\nmax = 0\n", "has no text `figure`"),
            ("include = 3\n", "neither a path nor a list"),
            ("spec = \"latch\"\n", "not a list of [[spec]] rows"),
        ] {
            std::fs::write(&garbled, text).unwrap();
            let error = format!("{:#}", spec_rows(&project, &garbled).unwrap_err());
            assert!(error.contains(words), "{error}");
        }
        std::fs::remove_dir_all(&project).unwrap();
    }

    #[test]
    fn bench_figures_come_from_their_rows_or_are_absent() {
        eprintln!("latch report: a figure with a value, a row without one, and a figure that no row names");
        let spec = read_spec(&spec_section(), "report.json").unwrap();
        let rows = [
            SpecRow { name: "latch_failures".into(), figure: LATCH_FIGURES[0].into() },
            SpecRow { name: "latch_pushout_missing".into(), figure: LATCH_FIGURES[1].into() },
        ];
        let found = bench_figures(&spec, &rows, &LATCH_FIGURES);
        assert_eq!(found.len(), 2);
        assert_eq!(found[0].value, Some(0.0));
        assert_eq!(found[0].item, Some(("pass".into(), "0 points (at most 0) at tt".into())));
        assert_eq!((found[1].row.as_deref(), found[1].value, found[1].item.as_ref()), (Some("latch_pushout_missing"), None, None));
        let found = bench_figures(&spec, &rows[..1], &LATCH_FIGURES);
        assert_eq!((found[1].row.as_ref(), found[1].value), (None, None));

        let text = section(&[], &[], &found, Path::new("signoff/nokit_plain.toml")).unwrap();
        assert!(text.contains("| latch_constraints.failures | latch_failures | 0 | pass: 0 points (at most 0) at tt |"), "{text}");
        assert!(
            text.contains("| latch_constraints.worst_pushout_pct | none | absent, because no [[spec]] row names the figure | no item |"),
            "{text}"
        );
        let found = bench_figures(&spec, &rows, &LATCH_FIGURES);
        let text = section(&[], &[], &found, Path::new("signoff/nokit_plain.toml")).unwrap();
        assert!(text.contains("| latch_pushout_missing | absent from report.json | no item |"), "{text}");
    }

    #[test]
    fn section_shows_the_written_tables_with_their_figures() {
        eprintln!("latch report: the made-up latch's constraint and pulse-width tables");
        let (record, written) = made_up();
        let text = section(&[("nokit_latch".into(), record)], &[written], &[], Path::new("signoff/nokit_plain.toml")).unwrap();
        assert!(text.contains("#### Setup, D rising (setup_falling rise_constraint)\n\n| SLEEP_B slew (ns) | D 0.02 ns | D 0.4 ns | D 1.2 ns |"), "{text}");

        // Setup rising: the slowest enable row holds the negative value, each point with its own push-out
        assert!(text.contains("| 0.01 | 143.2 ps (8.90 %) | 221.5 ps (9.01 %) | 335.0 ps (9.12 %) |"), "{text}");
        assert!(text.contains("| 1.5 | -21.4 ps (9.56 %) | 56.3 ps (9.67 %) | 170.6 ps (9.78 %) |"), "{text}");

        // Hold falling: negative throughout, with the output's excursion
        assert!(text.contains("#### Hold, D falling (hold_falling fall_constraint)"), "{text}");
        assert!(text.contains("| 0.01 | -202.4 ps (5.20 %) | -317.8 ps (5.31 %) | -581.4 ps (5.42 %) |"), "{text}");
        assert!(text.contains("| SLEEP_B slew (ns) | width (ps) | figure (%) | output edge that sets it |"), "{text}");
        assert!(text.contains("| 0.01 | 215.5 | 9.42 | rising |\n| 0.5 | 337.8 | 9.87 | falling |\n| 1.5 | 692.0 | 9.65 | rising |"), "{text}");

        eprintln!("latch report: the rule behind each figure and the bench's own measurement");
        for words in [
            "its 50 % delay and its settling time each at most 10 % above those of a reference run",
            "The enable-to-output delay plays no part in setup",
            "the output's largest excursion in percent of the swing",
            "its enable-to-output delay and its settling time each at most 10 % above those after a wide pulse",
            "Every search aims at 9.5 %",
            "narrows its bracket to 1 ps and writes the passing end",
            "over the sequence's whole length",
        ] {
            assert!(text.contains(words), "{words}\n{text}");
        }
        assert!(!text.contains("push-out (%)"), "{text}");
    }

    #[test]
    fn written_values_must_equal_the_record_to_seven_decimals() {
        let (record, written) = made_up();

        eprintln!("latch report: a record value either side of the written 7th decimal");
        let mut near = record.clone();
        near.constraints[0].table.values[0] = 0.14321104;
        check_written("nokit_latch", &near, &written).unwrap();
        let mut past = record.clone();
        past.constraints[0].table.values[0] = 0.14321106;
        let error = check_written("nokit_latch", &past, &written).unwrap_err().to_string();
        assert!(error.contains("setup_falling rise_constraint holds 0.143211 ns at (0, 0)"), "{error}");
        let mut past = record.clone();
        past.pulse_width.values[2] = 0.69201564;
        let error = check_written("nokit_latch", &past, &written).unwrap_err().to_string();
        assert!(error.contains("pulse width holds 0.6920157 ns, but the record holds 0.69201564"), "{error}");

        eprintln!("latch report: another axis, another enable, a missing latch and a short figure list");
        let mut other = record.clone();
        other.constraints[3].table.index_2[2] = 1.3;
        let error = check_written("nokit_latch", &other, &written).unwrap_err().to_string();
        assert!(error.contains("hold_falling fall_constraint has other index values"), "{error}");
        let mut other = record.clone();
        other.plan.enable = "GATE".into();
        assert!(check_written("nokit_latch", &other, &written).is_err());
        let config = Path::new("signoff/nokit_plain.toml");
        let error = section(&[("nokit_dlatch".into(), record.clone())], &[written.clone()], &[], config).unwrap_err().to_string();
        assert!(error.contains("no latch of nokit_dlatch"), "{error}");
        let mut short = record.clone();
        short.constraints[1].figure_pct.pop();
        let error = section(&[("nokit_latch".into(), short)], &[written], &[], config).unwrap_err().to_string();
        assert!(error.contains("8 figures for the 9 values of nokit_latch setup_falling fall_constraint"), "{error}");
    }

    /// An excerpt of the committed report, in the format before the figure column was renamed
    const OLD_REPORT: &str = "## Latch constraints

### sky130_fd_sc_hd__lpflow_inputisolatch_1

#### Setup, D rising (setup_falling rise_constraint)

| SLEEP_B slew (ns) | D 0.01 ns | D 0.5 ns | D 1.5 ns |
|---|---|---|---|
| 0.01 | 5.0 ps (9.16 %) | 110.2 ps (5.33 %) | 171.7 ps (3.37 %) |
| 0.5 | -152.7 ps (8.45 %) | -63.2 ps (4.97 %) | -2.1 ps (1.81 %) |
| 1.5 | -325.4 ps (9.06 %) | -252.3 ps (6.73 %) | -195.6 ps (1.70 %) |

#### Pulse width of SLEEP_B (min_pulse_width)

| SLEEP_B slew (ns) | width (ps) | push-out (%) | output edge that sets it |
|---|---|---|---|
| 0.01 | 167.0 | -1.14 | falling |
| 0.5 | 833.3 | 0.00 | rising |
| 1.5 | 2500.0 | 0.00 | rising |

### Bench figures
";

    /// The made-up latch's record, and its own section as a last report
    fn last_report() -> (Vec<(String, LatchTables)>, Previous) {
        let (record, written) = made_up();
        let latches = vec![("nokit_latch".to_string(), record)];
        let text = section(&latches, &[written], &[], Path::new("signoff/nokit_plain.toml")).unwrap();
        (latches, Previous { path: "reports/nokit.md".into(), text: Some(text) })
    }

    #[test]
    fn committed_report_format_is_read() {
        eprintln!("latch report: a setup table and the pulse-width table of the committed report");
        let block = cell_block(OLD_REPORT, "sky130_fd_sc_hd__lpflow_inputisolatch_1").unwrap();
        assert!(block.iter().all(|line| !line.contains("Bench figures")), "{block:?}");
        let rows = table_under(&block, "#### Setup, D rising (setup_falling rise_constraint)").unwrap();
        let setup = read_table(&rows, "setup", "SLEEP_B", Some("D")).unwrap();
        assert_eq!(setup.rows, [0.01, 0.5, 1.5]);
        assert_eq!(setup.columns, [0.01, 0.5, 1.5]);
        assert_eq!(setup.values_ps, [5.0, 110.2, 171.7, -152.7, -63.2, -2.1, -325.4, -252.3, -195.6]);
        let rows = table_under(&block, "#### Pulse width of SLEEP_B (min_pulse_width)").unwrap();
        let pulse = read_table(&rows, "pulse", "SLEEP_B", None).unwrap();
        assert_eq!((pulse.rows, pulse.columns, pulse.values_ps), (vec![0.01, 0.5, 1.5], vec![], vec![167.0, 833.3, 2500.0]));

        eprintln!("latch report: cells with a figure missing, a unit changed or a value garbled");
        assert_eq!(cell_ps("-152.7 ps (8.45 %)"), Some(-152.7));
        for cell in ["5.0 ps", "5.0 ps (9.16)", "5.0 ns (9.16 %)", "5,0 ps (9.16 %)", "NaN ps (9.16 %)", ""] {
            assert_eq!(cell_ps(cell), None, "{cell}");
        }
    }

    #[test]
    fn changes_set_the_new_values_beside_the_last_ones() {
        eprintln!("latch report: the new report format read back, first unchanged");
        let (mut latches, previous) = last_report();
        let text = changes(&latches, &previous).unwrap();
        assert!(text.starts_with("\n### Changes against the last report\n\nEach cell gives the value of the last report, read from `reports/nokit.md`"), "{text}");
        assert!(text.contains("Every value equals the last report's."), "{text}");
        assert!(text.contains("#### nokit_latch setup, D rising (setup_falling rise_constraint)\n\n| SLEEP_B slew (ns) | D 0.02 ns | D 0.4 ns | D 1.2 ns |"), "{text}");
        assert!(text.contains("| 0.01 | 143.2 → 143.2 (0.0) | 221.5 → 221.5 (0.0) | 335.0 → 335.0 (0.0) |"), "{text}");
        assert!(text.contains("#### nokit_latch pulse width of SLEEP_B (min_pulse_width)\n\n| SLEEP_B slew (ns) | width (ps) |\n|---|---|\n| 0.01 | 215.5 → 215.5 (0.0) |"), "{text}");
        assert_eq!(text.matches("\n#### nokit_latch ").count(), 5, "{text}");

        eprintln!("latch report: one setup value later by 6.9 ps and one pulse width shorter by 2.0 ps");
        latches[0].1.constraints[1].table.values[4] += 0.0069;
        latches[0].1.pulse_width.values[1] -= 0.002;
        let text = changes(&latches, &previous).unwrap();
        let setup = &latches[0].1.constraints[1].table;
        let before = format!("{:.1}", 1e3 * (setup.values[4] - 0.0069));
        let after = format!("{:.1}", 1e3 * setup.values[4]);
        assert!(text.contains(&format!("| {before} → {after} (+6.9) |")), "{text}");
        assert!(text.contains("| 0.5 | 337.8 → 335.8 (-2.0) |"), "{text}");
        assert!(
            text.contains("The largest change is +6.9 ps, in nokit_latch setup, D falling (setup_falling fall_constraint) at SLEEP_B 0.5 ns and D 0.4 ns."),
            "{text}"
        );
    }

    #[test]
    fn last_report_that_cannot_be_compared_fails() {
        let (latches, previous) = last_report();
        let last = previous.text.clone().unwrap();
        let with = |text: String| Previous { path: previous.path.clone(), text: Some(text) };

        eprintln!("latch report: a garbled cell in the last report");
        let garbled = last.replacen("| 0.01 | 143.2 ps (8.90 %)", "| 0.01 | 143.2 ps (8.90)", 1);
        let error = changes(&latches, &with(garbled)).unwrap_err().to_string();
        assert!(error.contains("`#### Setup, D rising (setup_falling rise_constraint)` of nokit_latch in the last report reports/nokit.md"), "{error}");
        assert!(error.contains("holds `143.2 ps (8.90)` at SLEEP_B 0.01 ns, D 0.02 ns"), "{error}");
        let garbled = last.replacen("| 0.5 | 337.8 |", "| 0.5 | 337.8 ps |", 1);
        let error = changes(&latches, &with(garbled)).unwrap_err().to_string();
        assert!(error.contains("holds the width `337.8 ps` at SLEEP_B 0.5 ns"), "{error}");

        eprintln!("latch report: a missing table and a missing latch");
        let missing = last.replacen("#### Hold, D falling (hold_falling fall_constraint)", "#### Hold, D falling", 1);
        let error = changes(&latches, &with(missing)).unwrap_err().to_string();
        assert!(
            error.contains("the last report reports/nokit.md has no table under `#### Hold, D falling (hold_falling fall_constraint)` for nokit_latch"),
            "{error}"
        );
        let error = changes(&latches, &with(OLD_REPORT.to_string())).unwrap_err().to_string();
        assert!(error.contains("reports/nokit.md has no latch section `### nokit_latch`"), "{error}");

        eprintln!("latch report: a table over another data slew and a pulse width over another enable slew");
        let other = last.replacen("| D 0.02 ns | D 0.4 ns | D 1.2 ns |", "| D 0.02 ns | D 0.4 ns | D 1.5 ns |", 1);
        let error = changes(&latches, &with(other)).unwrap_err().to_string();
        assert!(error.contains("`#### Setup, D rising (setup_falling rise_constraint)` of nokit_latch"), "{error}");
        assert!(error.contains("has the SLEEP_B slews 0.01, 0.5, 1.5 ns and D slews 0.02, 0.4, 1.5 ns, but the new table has the SLEEP_B slews 0.01, 0.5, 1.5 ns and D slews 0.02, 0.4, 1.2 ns"), "{error}");
        let other = last.replacen("| 1.5 | 692.0 |", "| 2 | 692.0 |", 1);
        let error = changes(&latches, &with(other)).unwrap_err().to_string();
        assert!(error.contains("`#### Pulse width of SLEEP_B (min_pulse_width)` of nokit_latch"), "{error}");
        assert!(error.contains("has the SLEEP_B slews 0.01, 0.5, 2 ns, but the new table has the SLEEP_B slews 0.01, 0.5, 1.5 ns"), "{error}");
    }

    #[test]
    fn missing_last_report_gives_a_plain_sentence() {
        eprintln!("latch report: no file at the last report's path");
        let folder = scratch("previous");
        let previous = Previous::read(&folder.join("liberty.md")).unwrap();
        assert_eq!(previous.text, None);
        let (latches, _) = last_report();
        let text = changes(&latches, &previous).unwrap();
        let sentence = format!("No earlier report was found at `{}`, so no change is given.\n", folder.join("liberty.md").display());
        assert_eq!(text, format!("\n### Changes against the last report\n\n{sentence}"));

        eprintln!("latch report: a path that exists but cannot be read as a file");
        let error = format!("{:#}", Previous::read(&folder).unwrap_err());
        assert!(error.contains("reading the last report"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
