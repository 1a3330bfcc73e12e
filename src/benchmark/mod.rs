// Benchmarks

pub mod cells;
pub mod latch;

use crate::monitor::grid;
use crate::report::write_file;
use crate::setup::{Options, Setup};
use crate::sim::pool::Pool;
use anyhow::{Context, Result, anyhow, bail};
use std::path::Path;
use std::time::Instant;

pub const TITLE: &str = "# Benchmark";
pub const RING_HEADING: &str = "Ring grid";
pub const CELL_HEADING: &str = "Cell tables";

/// Title of the report from before it had a cell section; everything under it is the ring section
const RING_ONLY_TITLE: &str = "# Ring grid benchmark";

#[derive(Debug, Clone, Copy, PartialEq, Eq, clap::ValueEnum)]
pub enum Part {
    Rings,
    Cells,
    All,
}

/// One timed grid
pub struct Timing {
    pub workers: usize,
    pub wall: f64,
    pub runs: usize,
    pub periods: usize,
    pub run: String,
    pub geometry: String,
}

/// Time the grid with one worker and with every core, the cache off
pub fn run(options: &Options) -> Result<Vec<Timing>> {
    let mut options = options.clone();
    options.no_cache = true;
    let all = options.jobs.unwrap_or_else(Pool::default_workers);
    let mut timings = Vec::new();
    for workers in [1, all] {
        options.jobs = Some(workers);
        let setup = Setup::new(&options)?;
        let plan = setup.plan()?;
        let started = Instant::now();
        let grid = grid::run_grid(&setup.config.grid_values(), &plan, &setup.pool)?;
        let wall = started.elapsed().as_secs_f64();
        let runs = grid.periods.len() * grid.periods[0].len() * 3;
        eprintln!("benchmark: grid with {workers} workers in {wall:.0} s");
        let g = &setup.config.geometry;
        let geometry = format!("k = {}, m = {}, {} stages", g.k, g.m, g.stages);
        timings.push(Timing { workers, wall, runs, periods: grid.simulated_periods, run: setup.run_line()?, geometry });
    }
    Ok(timings)
}

pub fn markdown(timings: &[Timing]) -> String {
    let mut text = String::new();
    let geometry = timings.first().map_or(String::new(), |t| format!(" of the geometry {}", t.geometry));
    text.push_str(&format!(
        "The ring grid{geometry} (81 states, three rings each) was simulated with the cache off, first with one worker \
         and then with one worker per core. The ring pilots ran before the timer started. The time per period \
         is the wall time times the worker count over every period simulated, discarded ones included, so it \
         also carries the start-up before the first crossing and the model load of each worker.\n\n",
    ));
    text.push_str("| workers | ring runs | periods | wall time (s) | core time per run (s) | core time per period (s) |\n");
    text.push_str("|---|---|---|---|---|---|\n");
    for timing in timings {
        let core = timing.wall * timing.workers as f64;
        text.push_str(&format!(
            "| {} | {} | {} | {:.0} | {:.2} | {:.3} |\n",
            timing.workers,
            timing.runs,
            timing.periods,
            timing.wall,
            core / timing.runs as f64,
            core / timing.periods as f64
        ));
    }
    text.push_str("\nRuns:\n\n");
    for timing in timings {
        text.push_str(&format!("- {}\n", timing.run));
    }
    text
}

/// Section bodies of a report
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Sections {
    pub rings: Option<String>,
    pub cells: Option<String>,
}

fn body(lines: &[&str]) -> String {
    let text = lines.join("\n");
    format!("{}\n", text.trim_matches('\n'))
}

/// Split a report into its sections; an unknown, repeated or empty section fails
pub fn sections(text: &str) -> Result<Sections> {
    let lines: Vec<&str> = text.lines().collect();
    let Some(title) = lines.first() else {
        bail!("the report is empty");
    };
    if title.trim_end() == RING_ONLY_TITLE {
        let rings = body(&lines[1..]);
        if rings.trim().is_empty() {
            bail!("the report has a title and nothing under it");
        }
        if lines[1..].iter().any(|l| l.starts_with("# ") || l.starts_with("## ")) {
            bail!("the ring grid report holds a heading of its own");
        }
        return Ok(Sections { rings: Some(rings), cells: None });
    }
    if title.trim_end() != TITLE {
        bail!("the report begins with `{title}`, not `{TITLE}`");
    }

    // Cut at level-2 headings
    let mut sections = Sections::default();
    let mut starts: Vec<(usize, &str)> = Vec::new();
    for (index, line) in lines.iter().enumerate().skip(1) {
        if line.starts_with("# ") {
            bail!("line {} is a second title `{line}`", index + 1);
        }
        if let Some(heading) = line.strip_prefix("## ") {
            starts.push((index, heading.trim()));
        } else if starts.is_empty() && !line.trim().is_empty() {
            bail!("line {} stands before the first section heading", index + 1);
        }
    }
    for (position, &(start, heading)) in starts.iter().enumerate() {
        let end = starts.get(position + 1).map_or(lines.len(), |s| s.0);
        let text = body(&lines[start + 1..end]);
        let slot = match heading {
            RING_HEADING => &mut sections.rings,
            CELL_HEADING => &mut sections.cells,
            other => bail!("unknown section `## {other}`"),
        };
        if slot.is_some() {
            bail!("the section `## {heading}` comes twice");
        }
        if text.trim().is_empty() {
            bail!("the section `## {heading}` is empty");
        }
        *slot = Some(text);
    }
    Ok(sections)
}

/// The whole report from its two section bodies
pub fn document(rings: &str, cells: &str) -> String {
    format!(
        "{TITLE}\n\n## {RING_HEADING}\n\n{}\n\n## {CELL_HEADING}\n\n{}\n",
        rings.trim_matches('\n'),
        cells.trim_matches('\n')
    )
}

/// Put a fresh section of one part into an existing report, keeping the other part's section as it is
pub fn merge(existing: &str, part: Part, fresh: &str) -> Result<String> {
    let sections = sections(existing)?;
    match part {
        Part::Rings => {
            let cells = sections.cells.ok_or_else(|| anyhow!("the report has no `## {CELL_HEADING}` section to keep"))?;
            Ok(document(fresh, &cells))
        }
        Part::Cells => {
            let rings = sections.rings.ok_or_else(|| anyhow!("the report has no `## {RING_HEADING}` section to keep"))?;
            Ok(document(&rings, fresh))
        }
        Part::All => bail!("every part is run, so no section is kept"),
    }
}

/// Run one part or both and write the report
pub fn command(options: &Options, part: Part, report: &Path) -> Result<()> {
    // Read the section to keep before the long runs, so that a bad report fails at once
    let existing = match part {
        Part::All => None,
        _ => {
            let text = std::fs::read_to_string(report)
                .with_context(|| format!("reading {} for the section that is kept", report.display()))?;
            merge(&text, part, "").with_context(|| format!("in {}", report.display()))?;
            Some(text)
        }
    };

    let mut latch_failure = None;
    let rings = match part {
        Part::Cells => None,
        _ => Some(markdown(&run(options)?)),
    };
    let cells = match part {
        Part::Rings => None,
        _ => {
            let arcs = cells::run(options)?;
            let searches = latch::run(options)?;
            let text = cells::markdown(&arcs, &latch::markdown(&searches)?)?;
            latch_failure = latch::check(&searches).err();
            Some(text)
        }
    };
    let text = match (rings, cells, existing) {
        (Some(rings), Some(cells), _) => document(&rings, &cells),
        (Some(rings), None, Some(existing)) => merge(&existing, Part::Rings, &rings)?,
        (None, Some(cells), Some(existing)) => merge(&existing, Part::Cells, &cells)?,
        _ => bail!("no part was run"),
    };
    write_file(report, &text)?;
    eprintln!("benchmark: report in {}", report.display());

    // Fail after writing, so that the report shows the difference
    match latch_failure {
        Some(error) => Err(error),
        None => Ok(()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const RINGS: &str = "The ring grid was timed.\n\n| workers | wall time (s) |\n|---|---|\n| 1 | 1417 |\n\nRuns:\n\n- `one`\n- `two`\n";
    const CELLS: &str = "The cell arc was timed.\n\n| way | points |\n|---|---|\n| worker | 49 |\n";

    #[test]
    fn a_fresh_section_keeps_the_other_one() {
        eprintln!("benchmark: replacing one section keeps the other unchanged");
        let report = document(RINGS, CELLS);
        assert_eq!(sections(&report).unwrap(), Sections { rings: Some(RINGS.into()), cells: Some(CELLS.into()) });

        let fresh = merge(&report, Part::Cells, "New cells.\n").unwrap();
        assert_eq!(sections(&fresh).unwrap().rings.as_deref(), Some(RINGS));
        assert_eq!(sections(&fresh).unwrap().cells.as_deref(), Some("New cells.\n"));
        let fresh = merge(&report, Part::Rings, "New rings.\n").unwrap();
        assert_eq!(sections(&fresh).unwrap().cells.as_deref(), Some(CELLS));
        assert_eq!(merge(&fresh, Part::Rings, RINGS).unwrap(), report);
    }

    #[test]
    fn the_ring_only_report_is_converted_once() {
        eprintln!("benchmark: the report without a cell section becomes the ring section");
        let old = format!("{RING_ONLY_TITLE}\n\n{RINGS}");
        let converted = merge(&old, Part::Cells, CELLS).unwrap();
        assert_eq!(converted, document(RINGS, CELLS));
        assert!(converted.starts_with("# Benchmark\n\n## Ring grid\n\nThe ring grid was timed."));

        // It has no cell section to keep
        assert!(merge(&old, Part::Rings, RINGS).unwrap_err().to_string().contains("Cell tables"));
    }

    #[test]
    fn a_missing_section_heading_fails() {
        eprintln!("benchmark: a missing section to keep fails");
        let rings_only = format!("{TITLE}\n\n## {RING_HEADING}\n\n{RINGS}");
        let cells_only = format!("{TITLE}\n\n## {CELL_HEADING}\n\n{CELLS}");
        assert!(merge(&rings_only, Part::Cells, CELLS).is_ok());
        assert!(merge(&rings_only, Part::Rings, RINGS).unwrap_err().to_string().contains("Cell tables"));
        assert!(merge(&cells_only, Part::Cells, CELLS).unwrap_err().to_string().contains("Ring grid"));
    }

    #[test]
    fn a_garbled_report_fails() {
        eprintln!("benchmark: garbled reports are refused");
        let report = document(RINGS, CELLS);
        assert!(sections("").is_err());
        assert!(sections(&report.replace("# Benchmark", "# Timing")).is_err());
        assert!(sections(&report.replace("## Cell tables", "## Cells")).is_err());
        assert!(sections(&format!("{report}\n## {RING_HEADING}\n\nagain\n")).is_err());
        assert!(sections(&report.replace("# Benchmark\n", "# Benchmark\nstray text\n")).is_err());
        assert!(sections(&format!("{TITLE}\n\n## {RING_HEADING}\n\n## {CELL_HEADING}\n\n{CELLS}")).is_err());
        assert!(sections(&format!("{report}\n# Benchmark\n")).is_err());
        assert!(sections(&format!("{RING_ONLY_TITLE}\n\n")).is_err());
        assert!(merge(&report, Part::All, "").is_err());
    }
}
