// Yosys mapping check

use crate::kit::{Kit, LIBRARY};
use anyhow::{Context, Result, anyhow, bail};
use liberty_db::{DefaultCtx, Library};
use serde_json::Value;
use std::collections::{BTreeMap, BTreeSet};
use std::fs::File;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};
use std::time::{Duration, Instant};

/// The small isolation design that Yosys maps onto every written library
pub const ISOLATION_DESIGN: &str = "tests/cases/isolation.v";

pub const SCRIPT: &str = include_str!("../../tcl/map_isolation.tcl");

/// Behavioural stand-in for the kit's latch UDP, which Yosys cannot read
pub const PRIMITIVES: &str = include_str!("../../tests/cases/udp_dlatch_lp.v");

/// Longest Yosys run accepted; the isolation design maps and proves in about a second
pub const TIME_LIMIT: Duration = Duration::from_secs(120);

const PROOF_PASSED: &str = "Induction step proven: SUCCESS!";
const BASE_CASE_FAILED: &str = "SAT temporal induction proof finished - model found for base case: FAIL!";
const PROOF_UNDECIDED: &str = "Reached maximum number of time steps -> proof failed.";
const LATCH_COUNT: &str = "map_isolation: latches after synthesis: ";

#[derive(Debug, Clone)]
pub struct MappingReport {
    pub liberty: PathBuf,
    pub design: PathBuf,
    pub top: String,
    pub cells: BTreeMap<String, usize>,
    pub latches: usize,
    pub netlist: PathBuf,
    pub log: PathBuf,
}

impl MappingReport {
    pub fn summary(&self) -> String {
        let total: usize = self.cells.values().sum();
        let mut text = format!(
            "mapping of {} ({}) onto {}\n",
            self.top,
            self.design.display(),
            self.liberty.display()
        );
        text.push_str(&format!("cells: {total}\n"));
        for (name, count) in &self.cells {
            text.push_str(&format!("  {count:>4}  {name}\n"));
        }
        text.push_str(&format!("latches: {}, each on a latch cell of the library\n", self.latches));
        text.push_str("sequential equivalence with the source, cells from the kit's Verilog models: proved by induction\n");
        text.push_str(&format!("netlist: {}\nlog: {}\n", self.netlist.display(), self.log.display()));
        text
    }
}

/// The mapped netlist differs from its source; carries Yosys's counterexample
#[derive(Debug, Clone)]
pub struct ProofFailure {
    pub liberty: PathBuf,
    pub counterexample: String,
    pub log: PathBuf,
}

impl std::fmt::Display for ProofFailure {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(
            f,
            "equivalence proof failed: the netlist mapped onto {} differs from the source design \
             (see {}); counterexample:\n{}",
            self.liberty.display(),
            self.log.display(),
            self.counterexample
        )
    }
}

impl std::error::Error for ProofFailure {}

/// A Liberty text as liberty-db reads it, with the place of each cell group in the text
pub struct LibraryText<'a> {
    pub text: &'a str,
    pub library: Library<DefaultCtx>,
    /// Name and byte offset of each cell's `cell` keyword, in the order of the text
    pub cells: Vec<(String, usize)>,
}

impl<'a> LibraryText<'a> {
    pub fn parse(text: &'a str) -> Result<LibraryText<'a>> {
        let library = Library::<DefaultCtx>::parse_lib(text, None)
            .map_err(|error| anyhow!("the Liberty text cannot be parsed: {error}"))?;

        // liberty-db stops at the library's closing brace, so anything after it is refused here
        let start = text.len() - after_comments(text)?.len();
        if !text[start..].starts_with("library") {
            bail!("the Liberty text does not begin with a library group");
        }
        let open = start + text[start..].find('{').ok_or_else(|| anyhow!("the library group has no body"))?;
        let end = group_end(text, open)?;
        if let Some(rest) = after_comments(&text[end..])?.lines().next() {
            bail!("text follows the library group: `{rest}`");
        }

        // Place each cell, because liberty-db keeps only the first of two cells with one name
        let headers = cell_headers(text);
        let mut cells = Vec::new();
        for cell in library.cell.iter() {
            let places: Vec<usize> = headers.iter().filter(|(name, _)| *name == cell.name).map(|(_, at)| *at).collect();
            match places.as_slice() {
                [at] => cells.push((cell.name.clone(), *at)),
                [] => bail!("liberty-db reads a cell {} whose group is not found in the text", cell.name),
                _ => bail!("cell {} is defined {} times", cell.name, places.len()),
            }
        }
        if cells.is_empty() {
            bail!("the library has no cell groups");
        }
        cells.sort_by_key(|(_, at)| *at);
        Ok(LibraryText { text, library, cells })
    }

    /// Text of one cell group, from the start of its line to its closing brace
    pub fn cell_text(&self, name: &str) -> Result<&'a str> {
        let (_, at) = self.cells.iter().find(|(cell, _)| cell == name).ok_or_else(|| {
            let names: Vec<&str> = self.cells.iter().map(|(cell, _)| cell.as_str()).collect();
            anyhow!("the library has no cell {name}, only {}", names.join(", "))
        })?;
        let open = at + self.text[*at..].find('{').ok_or_else(|| anyhow!("cell {name} has no body"))?;
        Ok(&self.text[self.line_start(*at)?..group_end(self.text, open)?])
    }

    /// Text ahead of the first cell group's line
    pub fn header(&self) -> Result<&'a str> {
        Ok(&self.text[..self.line_start(self.cells[0].1)?])
    }

    fn line_start(&self, at: usize) -> Result<usize> {
        let start = self.text[..at].rfind('\n').map_or(0, |n| n + 1);
        if !self.text[start..at].trim().is_empty() {
            bail!("a cell group does not begin its line: `{}`", &self.text[start..at]);
        }
        Ok(start)
    }
}

/// Text after white space and comments
fn after_comments(text: &str) -> Result<&str> {
    let mut rest = text.trim_start();
    while let Some(after) = rest.strip_prefix("/*") {
        let end = after.find("*/").ok_or_else(|| anyhow!("a comment is not closed"))?;
        rest = after[end + 2..].trim_start();
    }
    Ok(rest)
}

/// Byte offset just past the brace that closes the group opened at `open`, with comments and strings skipped
fn group_end(text: &str, open: usize) -> Result<usize> {
    let bytes = text.as_bytes();
    let mut depth = 0usize;
    let mut at = open;
    while at < bytes.len() {
        match bytes[at] {
            b'/' if bytes.get(at + 1) == Some(&b'*') => {
                at += text[at + 2..].find("*/").ok_or_else(|| anyhow!("a comment is not closed"))? + 4;
                continue;
            }
            b'"' => {
                at += text[at + 1..].find('"').ok_or_else(|| anyhow!("a string is not closed"))? + 2;
                continue;
            }
            b'{' => depth += 1,
            b'}' => {
                depth = depth.checked_sub(1).ok_or_else(|| anyhow!("a closing brace has no group"))?;
                if depth == 0 {
                    return Ok(at + 1);
                }
            }
            _ => {}
        }
        at += 1;
    }
    bail!("the group opened at byte {open} is not closed")
}

/// Name and byte offset of every `cell (NAME)` in the text, quoted or not
fn cell_headers(text: &str) -> Vec<(&str, usize)> {
    let mut headers = Vec::new();
    for (at, _) in text.match_indices("cell") {
        if text[..at].chars().next_back().is_some_and(|c| c.is_alphanumeric() || c == '_') {
            continue;
        }
        let Some(rest) = text[at + 4..].trim_start().strip_prefix('(') else {
            continue;
        };
        if let Some(close) = rest.find(')') {
            headers.push((rest[..close].trim().trim_matches('"'), at));
        }
    }
    headers
}

/// Cell names of a Liberty file, and which of them are level shifters or latches
#[derive(Debug, Clone, Default, PartialEq)]
pub struct LibraryCells {
    pub names: BTreeSet<String>,
    pub level_shifters: BTreeSet<String>,
    pub latches: BTreeSet<String>,
}

impl LibraryCells {
    pub fn parse(text: &str) -> Result<LibraryCells> {
        let library = LibraryText::parse(text)?;
        let mut cells = LibraryCells::default();
        for cell in library.library.cell.iter() {
            cells.names.insert(cell.name.clone());
            if cell.is_level_shifter == Some(true) {
                cells.level_shifters.insert(cell.name.clone());
            }
            if cell.latch.iter().next().is_some() {
                cells.latches.insert(cell.name.clone());
            }
        }
        Ok(cells)
    }
}

/// Top module name and its cell counts by type, from Yosys's JSON netlist
pub fn netlist_cells(json: &str) -> Result<(String, BTreeMap<String, usize>)> {
    let netlist: Value = serde_json::from_str(json).context("the mapped netlist is not valid JSON")?;
    let modules = netlist
        .get("modules")
        .and_then(Value::as_object)
        .context("the mapped netlist has no modules object")?;

    // Find the one module that is not a library blackbox
    let mut designs = Vec::new();
    for (name, module) in modules {
        let attributes = module.get("attributes").and_then(Value::as_object);
        let flag = |key: &str| attributes.and_then(|a| a.get(key)).is_some_and(attribute_set);
        if !flag("blackbox") {
            designs.push((name, module, flag("top")));
        }
    }
    let (top, module) = match designs.as_slice() {
        [(name, module, true)] => (name.to_string(), *module),
        [(name, _, false)] => bail!("module {name} of the mapped netlist is not marked as top"),
        [] => bail!("the mapped netlist has no design module"),
        _ => bail!(
            "the mapped netlist is not flat: modules {}",
            designs.iter().map(|(name, _, _)| name.as_str()).collect::<Vec<_>>().join(", ")
        ),
    };

    // Count cells by type
    let cells = module
        .get("cells")
        .and_then(Value::as_object)
        .with_context(|| format!("module {top} of the mapped netlist has no cells object"))?;
    let mut counts = BTreeMap::new();
    for (name, cell) in cells {
        let kind = cell
            .get("type")
            .and_then(Value::as_str)
            .with_context(|| format!("cell {name} of module {top} has no type"))?;
        *counts.entry(kind.to_string()).or_insert(0) += 1;
    }
    Ok((top, counts))
}

/// Yosys writes attributes as bit strings or integers
fn attribute_set(value: &Value) -> bool {
    match value {
        Value::String(bits) => bits.contains('1'),
        Value::Number(number) => number.as_u64().is_some_and(|n| n != 0),
        _ => false,
    }
}

/// Refuse generic gates, cells of another library, level shifters and an empty netlist
pub fn check_cells(counts: &BTreeMap<String, usize>, library: &LibraryCells) -> Result<()> {
    if counts.values().sum::<usize>() == 0 {
        bail!("the mapped netlist has no cells");
    }
    let generic: Vec<&str> = counts.keys().filter(|kind| kind.starts_with('$')).map(String::as_str).collect();
    if !generic.is_empty() {
        bail!("the mapped netlist keeps generic cells: {}", generic.join(", "));
    }
    let foreign: Vec<&str> =
        counts.keys().filter(|kind| !library.names.contains(*kind)).map(String::as_str).collect();
    if !foreign.is_empty() {
        bail!("the mapped netlist uses cells that are not in the library: {}", foreign.join(", "));
    }
    let shifters: Vec<&str> =
        counts.keys().filter(|kind| library.level_shifters.contains(*kind)).map(String::as_str).collect();
    if !shifters.is_empty() {
        bail!("the mapped netlist uses level shifters as plain buffers: {}", shifters.join(", "));
    }
    Ok(())
}

/// Fail unless the netlist holds exactly one latch cell of the library per synthesised latch
pub fn check_latches(counts: &BTreeMap<String, usize>, library: &LibraryCells, synthesised: usize) -> Result<()> {
    let mapped: usize = counts.iter().filter(|(kind, _)| library.latches.contains(*kind)).map(|(_, n)| n).sum();
    if mapped != synthesised {
        bail!(
            "the mapped netlist holds {mapped} latch cells of the library ({}) for {synthesised} latches of the design",
            if library.latches.is_empty() {
                "it has none".to_string()
            } else {
                library.latches.iter().map(String::as_str).collect::<Vec<_>>().join(", ")
            }
        );
    }
    Ok(())
}

/// The latch count that the script logs after synthesis
fn synthesised_latches(output: &str) -> Result<usize> {
    let counts: Vec<&str> = output.lines().filter_map(|line| line.strip_prefix(LATCH_COUNT)).collect();
    match counts.as_slice() {
        [count] => count.trim().parse().map_err(|_| anyhow!("the latch count `{}` is not a number", count.trim())),
        [] => bail!("yosys logged no latch count"),
        _ => bail!("yosys logged {} latch counts", counts.len()),
    }
}

/// The kit's functional Verilog models of the standard cells
pub fn reference_models() -> Result<PathBuf> {
    let path = Kit::locate()?.root.join(format!("libs.ref/{LIBRARY}/verilog/{LIBRARY}.v"));
    if !path.is_file() {
        bail!("the kit's Verilog models {} are missing", path.display());
    }
    Ok(path)
}

/// Map the design onto the Liberty cells and prove the result equal to the source
pub fn check(liberty: &Path, design: &Path, work: &Path) -> Result<MappingReport> {
    check_within(liberty, design, work, TIME_LIMIT)
}

pub fn check_within(liberty: &Path, design: &Path, work: &Path, limit: Duration) -> Result<MappingReport> {
    if !liberty.is_file() {
        bail!("Liberty file {} does not exist", liberty.display());
    }
    if !design.is_file() {
        bail!("design {} does not exist", design.display());
    }
    let text =
        std::fs::read_to_string(liberty).with_context(|| format!("reading the Liberty file {}", liberty.display()))?;
    let library = LibraryCells::parse(&text).with_context(|| format!("in {}", liberty.display()))?;
    let reference = reference_models()?;

    // Clear the outputs of an earlier run
    std::fs::create_dir_all(work).with_context(|| format!("creating {}", work.display()))?;
    let script = work.join("map_isolation.tcl");
    let primitives = work.join("udp_dlatch_lp.v");
    let netlist = work.join("mapped.json");
    let log = work.join("yosys.log");
    for stale in [&netlist, &work.join("mapped.v"), &work.join("stat.txt"), &log] {
        if stale.exists() {
            std::fs::remove_file(stale).with_context(|| format!("removing {}", stale.display()))?;
        }
    }
    std::fs::write(&script, SCRIPT).with_context(|| format!("writing {}", script.display()))?;
    std::fs::write(&primitives, PRIMITIVES).with_context(|| format!("writing {}", primitives.display()))?;

    // Run Yosys and read its verdict
    let status = run_yosys(&script, &[liberty, design, &reference, &primitives, work], &log, limit)?;
    let output = std::fs::read_to_string(&log).with_context(|| format!("reading {}", log.display()))?;
    let verdict = proof(&output);
    match &verdict {
        Proof::Counterexample(table) => {
            return Err(ProofFailure { liberty: liberty.to_path_buf(), counterexample: table.clone(), log: log.clone() }
                .into());
        }
        Proof::Undecided => bail!(
            "the equivalence proof is undecided: the induction did not close within its step limit (see {})",
            log.display()
        ),
        Proof::Proved | Proof::Absent => {}
    }
    if !status.success() {
        let reason = output.lines().find(|line| line.starts_with("ERROR")).unwrap_or("no ERROR line");
        bail!("yosys failed ({status}) on {}: {reason} (see {})", liberty.display(), log.display());
    }
    if verdict != Proof::Proved {
        bail!("yosys ended without a passed equivalence proof (see {})", log.display());
    }
    let latches = synthesised_latches(&output).with_context(|| format!("in {}", log.display()))?;

    // Check the written netlist's cells
    let json = std::fs::read_to_string(&netlist).with_context(|| format!("reading {}", netlist.display()))?;
    let (top, cells) = netlist_cells(&json).with_context(|| format!("in {}", netlist.display()))?;
    check_cells(&cells, &library).with_context(|| format!("in {}", netlist.display()))?;
    check_latches(&cells, &library, latches).with_context(|| format!("in {}", netlist.display()))?;

    Ok(MappingReport {
        liberty: liberty.to_path_buf(),
        design: design.to_path_buf(),
        top,
        cells,
        latches,
        netlist,
        log,
    })
}

/// Run `yosys -c script -- args` with its output in the log, and kill it at the time limit
fn run_yosys(script: &Path, args: &[&Path], log: &Path, limit: Duration) -> Result<ExitStatus> {
    let file = File::create(log).with_context(|| format!("creating {}", log.display()))?;
    let mut command = Command::new("yosys");
    command
        .arg("-Q")
        .arg("-c")
        .arg(script)
        .arg("--")
        .args(args)
        .stdin(Stdio::null())
        .stdout(file.try_clone()?)
        .stderr(file)
        .env("TMPDIR", "/tmp")
        .process_group(0);

    // Yosys's abc can hang where TERM is unset or dumb
    if std::env::var("TERM").map_or(true, |term| term.is_empty() || term == "dumb") {
        command.env("TERM", "xterm");
    }

    let mut child = command.spawn().map_err(|error| match error.kind() {
        std::io::ErrorKind::NotFound => anyhow::anyhow!("yosys was not found on PATH"),
        _ => anyhow::anyhow!("starting yosys: {error}"),
    })?;
    let started = Instant::now();
    loop {
        if let Some(status) = child.try_wait()? {
            return Ok(status);
        }
        if started.elapsed() > limit {
            // Kill the whole group, because a hung abc is a child of Yosys and would outlive it
            Command::new("kill").args(["-KILL", "--", &format!("-{}", child.id())]).status().ok();
            child.kill().ok();
            child.wait().ok();
            bail!("yosys did not finish within {limit:?} (see {})", log.display());
        }
        std::thread::sleep(Duration::from_millis(50));
    }
}

/// Outcome of the temporal induction as Yosys logs it
#[derive(Debug, Clone, PartialEq)]
enum Proof {
    Proved,
    Counterexample(String),
    Undecided,
    Absent,
}

fn proof(output: &str) -> Proof {
    if output.contains(BASE_CASE_FAILED) {
        Proof::Counterexample(counterexample(output))
    } else if output.contains(PROOF_UNDECIDED) {
        Proof::Undecided
    } else if output.contains(PROOF_PASSED) {
        Proof::Proved
    } else {
        Proof::Absent
    }
}

/// The signal table that `sat -show-inputs -show-outputs` prints with a failed base case
fn counterexample(output: &str) -> String {
    // Start at the base case, because a failed induction step prints a table of unreachable states first
    let start = output.rfind(BASE_CASE_FAILED).unwrap_or(0);
    let mut lines = output[start..].lines().skip_while(|line| !line.contains("Signal Name"));
    let mut table = Vec::new();
    for line in lines.by_ref() {
        if line.trim().is_empty() {
            break;
        }
        table.push(line);
    }
    if table.is_empty() { "(Yosys printed no signal table)".to_string() } else { table.join("\n") }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBERTY: &str = "library (\"nokit_lib\") {\n    nom_voltage : 1.8;\n\
        cell (\"nokit_inv\") {\n        area : 3.75;\n        pin (\"Y\") {\n            function : \"(!A)\";\n        }\n    }\n\
        cell (\"nokit_iso\") {\n        is_isolation_cell : \"true\";\n    }\n\
        cell (\"nokit_ls\") {\n        is_level_shifter : \"true\";\n    }\n\
        cell (\"nokit_latch\") {\n        latch (\"IQ\", \"IQ_N\") {\n            data_in : \"D\";\n            \
        enable : \"G\";\n        }\n    }\n}\n";

    fn netlist(cells: &[(&str, &str)]) -> String {
        let cells: serde_json::Map<String, Value> = cells
            .iter()
            .map(|(name, kind)| (name.to_string(), serde_json::json!({ "type": kind, "connections": {} })))
            .collect();
        serde_json::json!({
            "creator": "Yosys",
            "modules": {
                "isolation": { "attributes": { "top": "00000000000000000000000000000001" }, "cells": cells },
                "nokit_inv": { "attributes": { "blackbox": "00000000000000000000000000000001" }, "cells": {} },
            }
        })
        .to_string()
    }

    fn latch_verdict(cells: &[(&str, &str)], synthesised: usize) -> Result<()> {
        let library = LibraryCells::parse(LIBERTY)?;
        let (_, counts) = netlist_cells(&netlist(cells))?;
        check_cells(&counts, &library)?;
        check_latches(&counts, &library, synthesised)
    }

    fn verdict(cells: &[(&str, &str)]) -> Result<()> {
        let library = LibraryCells::parse(LIBERTY)?;
        let (top, counts) = netlist_cells(&netlist(cells))?;
        assert_eq!(top, "isolation");
        check_cells(&counts, &library)
    }

    #[test]
    fn library_cells_are_read() {
        eprintln!("mapping: cell names and level shifters of a Liberty text");
        let library = LibraryCells::parse(LIBERTY).unwrap();
        assert_eq!(library.names.iter().collect::<Vec<_>>(), ["nokit_inv", "nokit_iso", "nokit_latch", "nokit_ls"]);
        assert_eq!(library.level_shifters.iter().collect::<Vec<_>>(), ["nokit_ls"]);
        assert_eq!(library.latches.iter().collect::<Vec<_>>(), ["nokit_latch"]);
        let commented = format!("/* written by nokit */\n/* run: none */\n{LIBERTY}");
        assert_eq!(LibraryCells::parse(&commented).unwrap(), library);
        assert!(LibraryCells::parse("/* unterminated").is_err());
        assert!(LibraryCells::parse("").is_err());
        assert!(LibraryCells::parse("library (\"nokit_lib\") {\n}\n").is_err());
        assert!(LibraryCells::parse("cell (\"nokit_inv\") {\n}\n").is_err());
    }

    #[test]
    fn garbled_library_fails() {
        eprintln!("mapping: a cell defined twice, text after the library and unbalanced braces");
        let twice = LIBERTY.replace("cell (\"nokit_iso\")", "cell (nokit_inv)");
        let error = LibraryCells::parse(&twice).unwrap_err().to_string();
        assert!(error.contains("cell nokit_inv is defined 2 times"), "{error}");

        let trailing = format!("{LIBERTY}}}\n");
        let error = LibraryCells::parse(&trailing).unwrap_err().to_string();
        assert!(error.contains("text follows the library group: `}`"), "{error}");
        let error = LibraryCells::parse(&format!("{LIBERTY}/* end */ nokit\n")).unwrap_err().to_string();
        assert!(error.contains("text follows the library group: `nokit`"), "{error}");
        LibraryCells::parse(&format!("{LIBERTY}/* end */\n")).unwrap();

        let open = LIBERTY.replacen("    }\n}\n", "    }\n", 1);
        assert_ne!(open, LIBERTY);
        assert!(LibraryCells::parse(&open).is_err());
        assert!(LibraryCells::parse(&LIBERTY.replace("\"(!A)\"", "\"(!A)")).is_err());
    }

    #[test]
    fn cell_text_is_cut_at_its_own_brace() {
        eprintln!("mapping: the text of one cell group and the header before the first");
        let library = LibraryText::parse(LIBERTY).unwrap();
        assert_eq!(library.header().unwrap(), "library (\"nokit_lib\") {\n    nom_voltage : 1.8;\n");
        let inverter = library.cell_text("nokit_inv").unwrap();
        assert!(inverter.starts_with("cell (\"nokit_inv\") {\n        area : 3.75;"), "{inverter}");
        assert!(inverter.ends_with("        }\n    }"), "{inverter}");
        assert_eq!(library.cell_text("nokit_ls").unwrap(), "cell (\"nokit_ls\") {\n        is_level_shifter : \"true\";\n    }");
        let error = library.cell_text("nokit_and2").unwrap_err().to_string();
        assert!(error.contains("no cell nokit_and2, only nokit_inv, nokit_iso, nokit_ls, nokit_latch"), "{error}");
    }

    #[test]
    fn clean_netlist_passes() {
        eprintln!("mapping: a netlist of library cells");
        verdict(&[("_0_", "nokit_inv"), ("_1_", "nokit_iso"), ("_2_", "nokit_inv")]).unwrap();
        let (_, counts) = netlist_cells(&netlist(&[("_0_", "nokit_inv"), ("_1_", "nokit_inv")])).unwrap();
        assert_eq!(counts["nokit_inv"], 2);
    }

    #[test]
    fn foreign_cell_fails() {
        eprintln!("mapping: a cell of another library");
        let error = verdict(&[("_0_", "nokit_inv"), ("_1_", "sky130_fd_sc_hd__inv_1")]).unwrap_err().to_string();
        assert!(error.contains("not in the library: sky130_fd_sc_hd__inv_1"), "{error}");
    }

    #[test]
    fn generic_gate_fails() {
        eprintln!("mapping: a generic gate left by synthesis");
        let error = verdict(&[("_0_", "nokit_inv"), ("_1_", "$_AND_")]).unwrap_err().to_string();
        assert!(error.contains("generic cells: $_AND_"), "{error}");
    }

    #[test]
    fn level_shifter_and_empty_netlist_fail() {
        eprintln!("mapping: a level shifter used as a buffer, and no cells");
        let error = verdict(&[("_0_", "nokit_ls")]).unwrap_err().to_string();
        assert!(error.contains("level shifters"), "{error}");
        let error = verdict(&[]).unwrap_err().to_string();
        assert!(error.contains("no cells"), "{error}");
    }

    #[test]
    fn garbled_netlist_fails() {
        eprintln!("mapping: garbled and incomplete netlists");
        let clean = netlist(&[("_0_", "nokit_inv")]);
        assert!(netlist_cells(&clean[..clean.len() / 2]).is_err());
        assert!(netlist_cells("{\"creator\": \"Yosys\"}").is_err());
        let untyped = clean.replace("\"type\":\"nokit_inv\"", "\"kind\":\"nokit_inv\"");
        assert_ne!(untyped, clean);
        let error = format!("{:#}", netlist_cells(&untyped).unwrap_err());
        assert!(error.contains("has no type"), "{error}");

        // a second design module means the netlist was not flattened
        let hierarchical = clean.replace("\"blackbox\"", "\"keep\"");
        let error = format!("{:#}", netlist_cells(&hierarchical).unwrap_err());
        assert!(error.contains("not flat"), "{error}");
    }

    #[test]
    fn latch_cells_are_counted() {
        eprintln!("mapping: one latch cell per synthesised latch");
        latch_verdict(&[("_0_", "nokit_inv"), ("_1_", "nokit_latch")], 1).unwrap();
        latch_verdict(&[("_0_", "nokit_inv")], 0).unwrap();
        latch_verdict(&[("_0_", "nokit_latch"), ("_1_", "nokit_latch")], 2).unwrap();

        let error = latch_verdict(&[("_0_", "nokit_inv")], 1).unwrap_err().to_string();
        assert!(error.contains("holds 0 latch cells of the library (nokit_latch) for 1 latches"), "{error}");
        let error = latch_verdict(&[("_0_", "nokit_latch"), ("_1_", "nokit_latch")], 1).unwrap_err().to_string();
        assert!(error.contains("holds 2 latch cells"), "{error}");
        let error = latch_verdict(&[("_0_", "nokit_latch")], 2).unwrap_err().to_string();
        assert!(error.contains("holds 1 latch cells"), "{error}");

        let plain = LibraryCells::parse(&LIBERTY.replace("latch (", "statetable (")).unwrap();
        assert!(plain.latches.is_empty());
        let (_, counts) = netlist_cells(&netlist(&[("_0_", "nokit_inv")])).unwrap();
        let error = check_latches(&counts, &plain, 1).unwrap_err().to_string();
        assert!(error.contains("(it has none)"), "{error}");
    }

    #[test]
    fn latch_count_is_read_from_the_log() {
        eprintln!("mapping: the latch count line of the Yosys log");
        assert_eq!(synthesised_latches("ABC: done\nmap_isolation: latches after synthesis: 1\n").unwrap(), 1);
        assert_eq!(synthesised_latches("map_isolation: latches after synthesis: 0").unwrap(), 0);
        assert!(synthesised_latches("ABC: done\n").is_err());
        assert!(synthesised_latches("map_isolation: latches after synthesis: one\n").is_err());
        assert!(synthesised_latches("map_isolation: latches after synthesis: \n").is_err());
        let twice = "map_isolation: latches after synthesis: 1\nmap_isolation: latches after synthesis: 1\n";
        assert!(synthesised_latches(twice).unwrap_err().to_string().contains("2 latch counts"));
    }

    #[test]
    fn proof_outcome_is_read_from_the_log() {
        eprintln!("mapping: proved, failed, undecided and missing induction proofs");
        let proved = "[induction step 1] Solving problem with 162 variables and 411 clauses..\n\
                      Induction step proven: SUCCESS!\n";
        assert_eq!(proof(proved), Proof::Proved);
        let undecided = "Induction step failed. Incrementing induction length.\n\n\
                         Reached maximum number of time steps -> proof failed.\n\
                         ERROR: Called with -verify and proof did fail!\n";
        assert_eq!(proof(undecided), Proof::Undecided);
        assert_eq!(proof("[base case 1] Solving problem with 83 variables and 210 clauses..\n"), Proof::Absent);
        assert_eq!(proof(""), Proof::Absent);
        let failed = format!("{BASE_CASE_FAILED}\n\n  Time Signal Name   Dec\n     1 \\trigger     1\n");
        assert!(matches!(proof(&failed), Proof::Counterexample(_)));
    }

    #[test]
    fn counterexample_table_is_cut_from_the_log() {
        eprintln!("mapping: the base case's signal table, not the induction step's");
        let log = "[induction step 1] Solving problem\nInduction step failed. Incrementing induction length.\n\n  \
                   Time Signal Name   Dec\n  ---- ----------- ---\n     2 \\in_state     1\n\n\
                   ERROR: Called with -verify and proof did fail!\n\
                   SAT temporal induction proof finished - model found for base case: FAIL!\n\n  \
                   Time Signal Name   Dec\n  ---- ----------- ---\n     1 \\in_data      1\n\nEnd of script.\n";
        let table = counterexample(log);
        assert!(table.starts_with("  Time Signal Name") && table.ends_with("\\in_data      1"), "{table}");
        assert!(!table.contains("in_state"), "{table}");
        assert!(counterexample("no table").contains("no signal table"));
    }
}
