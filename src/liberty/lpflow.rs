// Fresh lpflow library

use crate::charz::cell::{self, CellPlan};
use crate::charz::characterise::{self, ArcTables, CellTables, TABLES};
use crate::charz::latch::LatchTables;
use crate::charz::logic::{self, StateResult};
use crate::charz::netlist::GateShift;
use crate::charz::table::REFINE_BOUND;
use crate::config::AgeingState;
use crate::kit::liberty::{Header, KitLibrary};
use crate::liberty::derate_scripts::{self, Script};
use crate::liberty::derates::{self, ArcDelays, DerateRow};
use crate::liberty::{sample, writer};
use crate::report::write_file;
use crate::setup::Setup;
use crate::sta::chain;
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

/// Name of the fresh library and its file
pub const FRESH_LIBRARY: &str = "sky130_fd_sc_hd_lpflow__tt_025C_1v80";
/// State name that the netlist folder and the signoff corner share
pub const FRESH_STATE: &str = "tt";

/// Name of the signoff configuration that judges the fresh library
pub const SIGNOFF_NAME: &str = "lpflow_plain";
/// Open items, relative to the project's root
pub const PENDING: &str = "signoff/pending";
/// Folder under the build folder that a Liberty step writes anew
pub const LIBRARY_FOLDER: &str = "lib";
/// Arc name of a left-out entry that stands for the whole cell
pub const WHOLE_CELL: &str = "every arc";

pub fn fresh_library_path(build: &Path) -> PathBuf {
    build.join("lib/fresh").join(format!("{FRESH_LIBRARY}.lib"))
}

/// Signoff writes an arc as A-X where the record writes A->X
pub fn signoff_arc(arc: &str) -> String {
    arc.replace("->", "-")
}

/// An arc or cell that is not written, with its measured error
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LeftOut {
    pub cell: String,
    pub arc: String,
    /// State the library was written for, which is its signoff corner
    pub corner: String,
    pub reason: String,
    /// Worst miss in percent and ps, as the reason gives it
    pub error: String,
}

impl LeftOut {
    /// Key of the part's row in signoff/pending
    pub fn pending_key(&self) -> String {
        // `signoff help models` says to list a left-out cell "as NAME:liberty:CELL/CORNER/present" and "an arc under
        // a key without NAME". The arc key is therefore the cell key with NAME dropped and signoff's arc name in
        // place of `present`. Kind models only notes a missing arc, so a NAME row would have nothing failing under it.
        if self.arc == WHOLE_CELL {
            format!("{SIGNOFF_NAME}:liberty:{}/{}/present", self.cell, self.corner)
        } else {
            format!("liberty:{}/{}/{}", self.cell, self.corner, signoff_arc(&self.arc))
        }
    }

    pub fn pending_row(&self) -> String {
        format!("{}  {}", self.pending_key(), self.reason)
    }
}

/// One row of a pending list
#[derive(Debug, Clone, PartialEq)]
pub struct PendingRow {
    pub key: String,
    pub reason: String,
}

/// Rows of a pending list, each a key, white space and a reason; `#` lines are comments
pub fn parse_pending(text: &str, source: &str) -> Result<Vec<PendingRow>> {
    let mut rows: Vec<PendingRow> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let place = format!("{source} line {}", index + 1);
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        if line.starts_with(char::is_whitespace) {
            bail!("{place} is indented, so it is neither a row nor a comment: `{line}`");
        }
        let Some((key, reason)) = trimmed.split_once(char::is_whitespace) else {
            bail!("{place} has a key and no reason: `{line}`");
        };
        if !key.contains(':') || key.split(':').any(str::is_empty) {
            bail!("{place} does not begin with a key NAME:CHECK or NAME:CHECK:ITEM: `{line}`");
        }
        if rows.iter().any(|row| row.key == key) {
            bail!("{place} repeats the key {key}");
        }
        rows.push(PendingRow { key: key.to_string(), reason: reason.trim().to_string() });
    }
    Ok(rows)
}

/// Fail unless every left-out part stands in the pending list with its measured error
pub fn check_pending(left_out: &[LeftOut], pending: &Path) -> Result<usize> {
    let text = std::fs::read_to_string(pending).with_context(|| format!("reading the pending list {}", pending.display()))?;
    let rows = parse_pending(&text, &pending.display().to_string())?;

    // Collect every missing or incomplete row
    let mut problems = Vec::new();
    for item in left_out {
        let key = item.pending_key();
        match rows.iter().find(|row| row.key == key) {
            None => problems.push(format!("no row {key}, so add\n    {}", item.pending_row())),
            Some(row) if !row.reason.contains(&item.error) => problems.push(format!(
                "the row {key} lacks the measured error {}, so write it as\n    {}",
                item.error,
                item.pending_row()
            )),
            Some(_) => {}
        }
    }
    if !problems.is_empty() {
        bail!(
            "{} of {} left-out parts of the written libraries do not stand in {} with their measured error:\n  {}",
            problems.len(),
            left_out.len(),
            pending.display(),
            problems.join("\n  ")
        );
    }
    Ok(rows.len())
}

/// Figures of one written arc
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ArcSummary {
    pub cell: String,
    pub arc: String,
    pub timing_sense: String,
    pub kit_points: (usize, usize),
    pub points: (usize, usize),
    pub rounds: usize,
    pub between_points: usize,
    /// Worst between-point error of each table, in percent and in ps
    pub worst_between: Vec<(String, f64, f64)>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LibraryRecord {
    pub run: String,
    pub library: String,
    pub logic: Vec<(String, Vec<(String, bool, f64)>)>,
    pub arcs: Vec<ArcSummary>,
    pub capacitance: Vec<(String, String, f64, f64)>,
    pub left_out: Vec<LeftOut>,
    /// Setup, hold and pulse width of each latch, with the figure each point was searched to
    pub latch: Vec<(String, LatchTables)>,
}

impl LibraryRecord {
    pub fn read(path: &Path) -> Result<LibraryRecord> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading the library record {}", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("the library record {} is garbled", path.display()))
    }
}

/// One library of the flow: the fresh state, or an ageing state
#[derive(Debug, Clone, PartialEq)]
pub struct LibraryState {
    pub ageing: Option<AgeingState>,
    /// Coefficient of the NBTI law, V/s^(1/6)
    pub a: f64,
}

impl LibraryState {
    /// Folder of the netlists and signoff corner: tt, age_1e7s
    pub fn corner(&self) -> &str {
        self.ageing.as_ref().map_or(FRESH_STATE, |state| state.name.as_str())
    }

    pub fn library(&self) -> String {
        match &self.ageing {
            Some(state) => format!("{FRESH_LIBRARY}__{}", state.name),
            None => FRESH_LIBRARY.to_string(),
        }
    }

    pub fn path(&self, build: &Path) -> PathBuf {
        match &self.ageing {
            Some(_) => build.join("lib/aged").join(format!("{}.lib", self.library())),
            None => fresh_library_path(build),
        }
    }

    pub fn shift(&self) -> GateShift {
        self.ageing.as_ref().map_or(GateShift::FRESH, |state| GateShift { dvtp: state.dvtp, dvtn: state.dvtn })
    }

    /// The state's line in the library's comment
    fn describe(&self) -> String {
        match &self.ageing {
            Some(state) => format!(
                "lpflow cells aged by NBTI, dVtp = A * t^(1/6) with A = {} mV/s^(1/6) and t = {:e} s: dVtp = {:+.2} mV, \
                 dVtn = {:+.2} mV, on plain netlists",
                self.a * 1e3,
                state.seconds,
                state.dvtp * 1e3,
                state.dvtn * 1e3
            ),
            None => "lpflow cells at the fresh state on plain netlists".to_string(),
        }
    }
}

/// Every state the flow writes a library for, the fresh one first
pub fn states(config: &crate::config::Config) -> Vec<LibraryState> {
    let a = config.ageing.a;
    std::iter::once(LibraryState { ageing: None, a })
        .chain(config.ageing_states().into_iter().map(|state| LibraryState { ageing: Some(state), a }))
        .collect()
}

/// The written library of the state that a signoff corner names
pub fn corner_library(config: &crate::config::Config, corner: &str, build: &Path) -> Result<PathBuf> {
    let states = states(config);
    match states.iter().find(|state| state.corner() == corner) {
        Some(state) => Ok(state.path(build)),
        None => {
            let names: Vec<&str> = states.iter().map(|state| state.corner()).collect();
            bail!("no state of the configuration is named {corner} (it has {})", names.join(", "))
        }
    }
}

/// DC check every cell at a state, then characterise the ones that pass, from an earlier library's grids if given
pub fn characterise(
    setup: &Setup,
    build: &Path,
    state: &LibraryState,
    start: Option<&[CellTables]>,
) -> Result<(Vec<CellTables>, Vec<(String, Vec<StateResult>)>)> {
    let library = KitLibrary::read(&setup.kit.liberty_tt())?;
    let folder = build.join(state.corner());
    let liberty = &setup.config.liberty;
    let plans: Vec<CellPlan> =
        cell::plans(&setup.kit, &library, &liberty.sources(), &folder, state.corner(), state.shift())?;

    let mut logic_results = Vec::new();
    for plan in &plans {
        let results = logic::check(&setup.kit, &library.header, &setup.pool, plan)
            .with_context(|| format!("netlist {} from {}", plan.netlist.display(), plan.source.describe()))?;
        eprintln!("liberty: {} passes the DC logic check in {} states at {}", plan.name(), results.len(), state.corner());
        logic_results.push((plan.name().to_string(), results));
    }

    let mut cells = Vec::new();
    for plan in &plans {
        let started = std::time::Instant::now();
        let earlier = start.and_then(|cells| cells.iter().find(|c| c.plan.name() == plan.name()));
        let tables = characterise::cell_tables(
            &setup.kit,
            &library.header,
            &setup.pool,
            plan,
            earlier,
            REFINE_BOUND,
            &liberty.limits(),
        )
        .with_context(|| format!("at {}", state.corner()))?;
        eprintln!("liberty: {} at {} characterised in {:.0} s", plan.name(), state.corner(), started.elapsed().as_secs_f64());
        cells.push(tables);
    }
    Ok((cells, logic_results))
}

/// Worst miss of an arc's last refinement, as its ratio to the bound and the arc's left-out entry
fn arc_miss(cell: &str, corner: &str, arc: &ArcTables) -> Option<(f64, LeftOut)> {
    let refinement = &arc.refinement;
    let worst = refinement
        .misses
        .iter()
        .max_by(|a, b| a.ratio(refinement.bound).total_cmp(&b.ratio(refinement.bound)))?;
    let error = format!(
        "{:.2} % ({:.2} ps)",
        refinement.bound.error_pct(worst.simulated, worst.interpolated),
        (worst.interpolated - worst.simulated).abs() * 1e3
    );
    let reason = format!(
        "{} misses between points after {} rounds on a {}x{} grid: {error} at ({} ns, {} pF)",
        TABLES[worst.table],
        refinement.rounds,
        refinement.grid.index_1.len(),
        refinement.grid.index_2.len(),
        worst.point.0,
        worst.point.1
    );
    let item = LeftOut { cell: cell.to_string(), arc: arc.arc.name(), corner: corner.to_string(), reason, error };
    Some((worst.ratio(refinement.bound), item))
}

/// Drop arcs whose refinement left misses, and cells with no arc left
pub fn screen(cells: Vec<CellTables>, corner: &str) -> (Vec<CellTables>, Vec<LeftOut>) {
    let mut kept = Vec::new();
    let mut left_out = Vec::new();
    for mut cell in cells {
        let name = cell.plan.name().to_string();
        let mut worst: Option<(f64, LeftOut)> = None;
        cell.arcs.retain(|arc| {
            let Some((ratio, item)) = arc_miss(&name, corner, arc) else {
                return true;
            };
            if worst.as_ref().is_none_or(|(largest, _)| ratio > *largest) {
                worst = Some((ratio, item.clone()));
            }
            left_out.push(item);
            false
        });

        // Leave out a cell whose every arc missed
        match worst {
            Some((_, arc)) if cell.arcs.is_empty() => left_out.push(LeftOut {
                cell: name,
                arc: WHOLE_CELL.into(),
                corner: corner.to_string(),
                reason: format!("no arc of the cell is written, and the worst is {}, where {}", arc.arc, arc.reason),
                error: arc.error,
            }),
            _ => kept.push(cell),
        }
    }
    (kept, left_out)
}

pub fn record(run: &str, path: &Path, cells: &[CellTables], logic: &[(String, Vec<StateResult>)], left_out: &[LeftOut]) -> LibraryRecord {
    let mut arcs = Vec::new();
    let mut capacitance = Vec::new();
    for cell in cells {
        for arc in &cell.arcs {
            let refinement = &arc.refinement;
            let worst_between = (0..TABLES.len())
                .filter_map(|table| {
                    let check = refinement.worst(table)?;
                    let pct = refinement.bound.error_pct(check.simulated, check.interpolated);
                    Some((TABLES[table].to_string(), pct, (check.interpolated - check.simulated).abs() * 1e3))
                })
                .collect();
            arcs.push(ArcSummary {
                cell: cell.plan.name().to_string(),
                arc: arc.arc.name(),
                timing_sense: arc.arc.timing_sense().to_string(),
                kit_points: (arc.arc.grid.index_1.len(), arc.arc.grid.index_2.len()),
                points: (refinement.grid.index_1.len(), refinement.grid.index_2.len()),
                rounds: refinement.rounds,
                between_points: refinement.checks.len() / TABLES.len(),
                worst_between,
            });
        }
        for pin in &cell.capacitance {
            capacitance.push((cell.plan.name().to_string(), pin.pin.clone(), pin.rise, pin.fall));
        }
    }
    let latch = cells.iter().filter_map(|c| Some((c.plan.name().to_string(), c.latch.clone()?))).collect();
    let logic = logic
        .iter()
        .map(|(cell, states)| {
            (cell.clone(), states.iter().map(|s| (s.describe(), s.expected, s.volts)).collect())
        })
        .collect();
    LibraryRecord {
        run: run.to_string(),
        library: path.display().to_string(),
        logic,
        arcs,
        capacitance,
        left_out: left_out.to_vec(),
        latch,
    }
}

/// A state's library, record and sample as texts, with the delay tables that the derates read
pub struct StateFiles {
    pub state: LibraryState,
    pub library: String,
    pub record: LibraryRecord,
    pub sample: Option<String>,
    pub delays: Vec<ArcDelays>,
}

/// Texts of one state's library, record and sample of its first cell
pub fn state_files(
    header: &Header,
    build: &Path,
    state: &LibraryState,
    run: &str,
    cells: &[CellTables],
    logic: &[(String, Vec<StateResult>)],
    left_out: &[LeftOut],
) -> Result<StateFiles> {
    let name = state.library();
    let comment = format!(
        "{name}: {}.\n\
         Written by zigringvth from its own ngspice runs; header values are read from the kit's {}.\n\
         Run: {run}",
        state.describe(),
        header.name
    );
    let library = writer::library(header, &name, &comment, cells)?;
    let record = record(run, &state.path(build), cells, logic, left_out);

    // Cut the first cell out as the committed sample's twin
    let sample = match cells.first() {
        Some(first) => {
            let comment = format!("Excerpt of {name}.lib with the cell {}, written by zigringvth", first.plan.name());
            Some(sample::sample(&library, first.plan.name(), &comment)?)
        }
        None => None,
    };
    Ok(StateFiles { state: state.clone(), library, record, sample, delays: derates::arc_delays(cells)? })
}

/// Sample of a library's first cell, which a committed copy under reports/ is held to
pub fn sample_path(build: &Path, library: &str) -> PathBuf {
    build.join("lib/samples").join(format!("{library}.sample.lib"))
}

/// Every file of a Liberty step under build/lib, and the derates report
pub struct Outputs {
    /// Paths relative to the build folder
    pub files: Vec<(PathBuf, String)>,
    pub report: String,
    pub rows: Vec<DerateRow>,
}

/// Files under build/lib and a section of the derates report that a later part of the method adds to a Liberty
/// step, so that they are written and replaced with the rest
#[derive(Debug, Clone, Default)]
pub struct Extra {
    /// Paths relative to the build folder
    pub files: Vec<(PathBuf, String)>,
    pub report: String,
}

/// The fresh state's files and every ageing state with its delays
pub fn split_states(states: &[StateFiles]) -> Result<(&StateFiles, Vec<(AgeingState, Vec<ArcDelays>)>)> {
    let Some((fresh, aged)) = states.split_first() else {
        bail!("no library was characterised, so there is nothing to write");
    };
    if fresh.state.ageing.is_some() {
        bail!("the first library characterised is not the fresh one");
    }
    let ageing = aged
        .iter()
        .map(|files| {
            let state = files.state.ageing.clone().ok_or_else(|| anyhow!("a second fresh library follows the first"))?;
            Ok((state, files.delays.clone()))
        })
        .collect::<Result<Vec<_>>>()?;
    Ok((fresh, ageing))
}

/// The direct derate table of every ageing state
pub fn derate_table(states: &[StateFiles]) -> Result<Vec<DerateRow>> {
    let (fresh, ageing) = split_states(states)?;
    derates::table(&fresh.delays, &ageing)
}

/// Compute the derate table, both scripts of every ageing state and the report, and check the pending list
pub fn outputs(states: &[StateFiles], run: &str, pending: &Path, extra: &Extra) -> Result<Outputs> {
    let (fresh, ageing) = split_states(states)?;

    // derate table, scripts and their figures
    let rows = derates::table(&fresh.delays, &ageing)?;
    let relative = Path::new("");
    let mut files = Vec::new();
    let mut figures = Vec::new();
    for (state, delays) in &ageing {
        let bound = derate_scripts::values(state, &rows, Script::Bound)?;
        let fitted = derate_scripts::values(state, &rows, Script::Fitted)?;
        for script in Script::BOTH {
            let text = derate_scripts::text(FRESH_LIBRARY, state, run, &rows, script)?;
            files.push((script.path(relative, &state.name), text));
        }
        figures.extend(derate_scripts::figures(state, &fresh.delays, delays, &bound, &fitted)?);
    }
    files.push((derates::csv_path(relative), derates::to_csv(&rows)?));
    let report = derates::report_text(&rows, run)? + &derate_scripts::report_section(&figures)?;

    // libraries, records and samples
    for files_of in states {
        let path = files_of.state.path(relative);
        files.push((path.with_extension("json"), serde_json::to_string_pretty(&files_of.record)?));
        files.push((path, files_of.library.clone()));
        if let Some(sample) = &files_of.sample {
            files.push((sample_path(relative, &files_of.state.library()), sample.clone()));
        }
    }
    files.extend(extra.files.iter().cloned());
    if let Some((path, _)) = files.iter().enumerate().find_map(|(k, (path, _))| files[..k].iter().find(|(p, _)| p == path)) {
        bail!("{} would be written twice", path.display());
    }
    if let Some((path, _)) = files.iter().find(|(path, _)| !path.starts_with(LIBRARY_FOLDER)) {
        bail!("{} lies outside {LIBRARY_FOLDER}/, so it would not be replaced with the rest", path.display());
    }

    // Hold each left-out part to its pending row
    let left_out: Vec<LeftOut> = states.iter().flat_map(|files| files.record.left_out.clone()).collect();
    let listed = check_pending(&left_out, pending)?;
    if left_out.is_empty() {
        eprintln!("liberty: nothing is left out of {} libraries ({listed} rows read from {})", states.len(), pending.display());
    } else {
        eprintln!("liberty: each of the {} left-out parts stands in {} with its measured error", left_out.len(), pending.display());
    }
    Ok(Outputs { files, report, rows })
}

/// Folder beside build/lib that a step writes before it swaps it in
fn staging(build: &Path) -> PathBuf {
    build.join(".liberty-new")
}

fn remove_folder(folder: &Path) -> Result<()> {
    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("removing {}", folder.display()))?;
    }
    Ok(())
}

/// Write every file of the step beside build/lib, and return the root that the new folder lies under
pub fn stage(build: &Path, outputs: &Outputs) -> Result<PathBuf> {
    let root = staging(build);
    remove_folder(&root)?;
    for (path, text) in &outputs.files {
        write_file(&root.join(path), text)?;
    }
    Ok(root)
}

/// Swap the staged folder in for build/lib, so no state of an earlier run stays beside the new files, then write
/// the report
pub fn commit(build: &Path, root: &Path, report: &str) -> Result<()> {
    let folder = build.join(LIBRARY_FOLDER);
    let old = build.join(".liberty-old");
    remove_folder(&old)?;
    if folder.exists() {
        std::fs::rename(&folder, &old).with_context(|| format!("moving {} aside", folder.display()))?;
    }
    std::fs::rename(root.join(LIBRARY_FOLDER), &folder).with_context(|| format!("moving the new {} in", folder.display()))?;
    remove_folder(root)?;
    remove_folder(&old)?;

    let path = build.join("reports/derates.md");
    write_file(&path, report)?;
    eprintln!("liberty: wrote {} and the derates report {}", folder.display(), path.display());
    Ok(())
}

/// Time the inverter chain in OpenSTA on the staged libraries and scripts
fn chain_section(build: &Path, root: &Path, states: &[StateFiles]) -> Result<String> {
    let Some((fresh, aged)) = states.split_first() else {
        bail!("no library was characterised, so there is no chain to time");
    };
    if !fresh.delays.iter().any(|arc| arc.cell == chain::CELL) {
        return Ok(format!("\n## Inverter chain in OpenSTA\n\nThe fresh library holds no {}, so the chain is not timed.\n", chain::CELL));
    }
    let folder = build.join("sta/chain");
    let fresh_library = fresh.state.path(root);
    let fresh_times = chain::time(&fresh_library, None, &folder, "fresh")?;
    let mut timed = Vec::new();
    for files in aged {
        let name = files.state.corner();
        eprintln!("liberty: the inverter chain in OpenSTA at {name}");
        let script = |script: Script| script.path(root, name);
        timed.push(chain::StateChain {
            state: name.to_string(),
            aged: chain::time(&files.state.path(root), None, &folder, name)?,
            bound: chain::time(&fresh_library, Some(&script(Script::Bound)), &folder, &format!("{name}_bound"))?,
            fitted: chain::time(&fresh_library, Some(&script(Script::Fitted)), &folder, &format!("{name}_fitted"))?,
        });
    }
    Ok(chain::section(&fresh_times, &timed))
}

/// Characterise the fresh state, then each ageing state from the fresh grids, and keep the texts of their files
pub fn characterise_states(setup: &Setup, build: &Path) -> Result<Vec<StateFiles>> {
    let header = KitLibrary::read(&setup.kit.liberty_tt())?.header;
    let run = setup.run_line()?;
    let mut characterised = Vec::new();
    let mut fresh_cells: Option<Vec<CellTables>> = None;
    for state in &states(&setup.config) {
        eprintln!("liberty: state {} ({})", state.corner(), state.describe());
        let (cells, logic) = characterise(setup, build, state, fresh_cells.as_deref())?;
        let (cells, left_out) = screen(cells, state.corner());
        for item in &left_out {
            eprintln!("liberty: left out {} {} at {}: {}", item.cell, item.arc, item.corner, item.reason);
        }
        characterised.push(state_files(&header, build, state, &run, &cells, &logic, &left_out)?);
        eprintln!("liberty: {} characterised ({} cells)", state.library(), cells.len());
        if fresh_cells.is_none() {
            fresh_cells = Some(cells);
        }
    }

    Ok(characterised)
}

/// Compute everything a Liberty step writes, time the chain on it, then replace the earlier run's files with it
pub fn write(build: &Path, states: &[StateFiles], run: &str, pending: &Path, extra: &Extra) -> Result<Vec<DerateRow>> {
    let outputs = outputs(states, run, pending, extra)?;
    let root = stage(build, &outputs)?;
    let chain = chain_section(build, &root, states)?;
    commit(build, &root, &(outputs.report.clone() + &chain + &extra.report))?;
    Ok(outputs.rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charz::made_up::{inverter, latch};
    use crate::charz::refine::Check;

    fn miss(slew: f64, simulated: f64, interpolated: f64) -> Check {
        Check { point: (slew, 0.005), table: 1, simulated, interpolated }
    }

    fn screen_fresh(cells: Vec<CellTables>) -> (Vec<CellTables>, Vec<LeftOut>) {
        screen(cells, FRESH_STATE)
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    /// The made-up inverter with a second arc from B, each arc with its own misses
    fn two_arcs(from_a: Vec<Check>, from_b: Vec<Check>) -> CellTables {
        let mut cell = inverter();
        let mut second = cell.arcs[0].clone();
        second.arc.related = "B".into();
        second.refinement.misses = from_b;
        cell.arcs[0].refinement.misses = from_a;
        cell.arcs.push(second);
        cell
    }

    /// The made-up inverter left out whole, by a 15 % miss on its only arc
    fn left_out_cell() -> Vec<LeftOut> {
        let mut cell = inverter();
        cell.arcs[0].refinement.misses = vec![miss(0.5, 0.200, 0.2300)];
        screen(vec![cell], FRESH_STATE).1
    }

    #[test]
    fn an_arc_with_misses_is_left_out_with_its_worst() {
        eprintln!("lpflow: an arc with refinement misses is left out, named by its worst miss in either order");
        let small = miss(0.05, 0.100, 0.1060);
        let large = miss(0.5, 0.200, 0.2300);
        for misses in [vec![small, large], vec![large, small]] {
            let mut cell = inverter();
            cell.arcs[0].refinement.misses = misses;
            let (kept, left_out) = screen(vec![cell], FRESH_STATE);
            assert!(kept.is_empty());
            assert_eq!(left_out.len(), 2, "{left_out:?}");
            assert!(left_out[0].reason.starts_with("cell_fall misses"), "{}", left_out[0].reason);
            assert!(left_out[0].reason.contains("15.00 % (30.00 ps) at (0.5 ns"), "{}", left_out[0].reason);
            assert_eq!(left_out[0].error, "15.00 % (30.00 ps)");
            assert_eq!(left_out[1].arc, WHOLE_CELL);
        }
    }

    #[test]
    fn a_left_out_cell_carries_its_worst_arc() {
        eprintln!("lpflow: a cell whose every arc missed carries the worse arc's error, in either order");
        let small = miss(0.05, 0.100, 0.1060);
        let large = miss(0.5, 0.200, 0.2300);
        for (from_a, from_b, worse) in [(small, large, "B->Y"), (large, small, "A->Y")] {
            let (kept, left_out) = screen_fresh(vec![two_arcs(vec![from_a], vec![from_b])]);
            assert!(kept.is_empty());
            assert_eq!(left_out.len(), 3, "{left_out:?}");
            let cell = &left_out[2];
            assert_eq!(cell.arc, WHOLE_CELL);
            assert_eq!(cell.error, "15.00 % (30.00 ps)");
            assert!(cell.reason.contains(&format!("the worst is {worse}, where cell_fall")), "{}", cell.reason);
        }
    }

    #[test]
    fn a_clean_arc_is_kept() {
        eprintln!("lpflow: a cell without misses is kept whole");
        let (kept, left_out) = screen(vec![inverter()], FRESH_STATE);
        assert_eq!(kept.len(), 1);
        assert!(left_out.is_empty());
    }

    #[test]
    fn pending_keys_follow_signoff() {
        eprintln!("lpflow: pending keys of a left-out arc and cell");
        let left_out = left_out_cell();
        assert_eq!(left_out[0].pending_key(), "liberty:nokit_inv/tt/A-Y");
        assert_eq!(left_out[1].pending_key(), "lpflow_plain:liberty:nokit_inv/tt/present");
        assert!(left_out[1].pending_row().starts_with("lpflow_plain:liberty:nokit_inv/tt/present  no arc"));

        // An aged library's parts stand under its own corner
        let mut cell = inverter();
        cell.arcs[0].refinement.misses = vec![miss(0.5, 0.200, 0.2300)];
        let aged = screen(vec![cell], "age_1e7s").1;
        assert_eq!(aged[0].pending_key(), "liberty:nokit_inv/age_1e7s/A-Y");
        assert_eq!(aged[1].pending_key(), "lpflow_plain:liberty:nokit_inv/age_1e7s/present");
    }

    #[test]
    fn a_left_out_arc_needs_its_row() {
        eprintln!("lpflow: a left-out arc of a kept cell, with and without its pending row");
        let (kept, left_out) = screen_fresh(vec![two_arcs(vec![], vec![miss(0.5, 0.200, 0.2300)])]);
        assert_eq!(kept.len(), 1);
        assert_eq!(left_out.len(), 1, "{left_out:?}");
        assert_eq!(check_pending(&left_out, &case("pending_left_out")).unwrap(), 4);

        let error = check_pending(&left_out, &case("pending_arc_only")).unwrap_err().to_string();
        eprintln!("lpflow: {error}");
        assert!(error.contains("1 of 1 left-out parts"), "{error}");
        assert!(error.contains("no row liberty:nokit_inv/tt/B-Y, so add"), "{error}");
        assert!(error.contains("\n    liberty:nokit_inv/tt/B-Y  cell_fall misses between points after 1 rounds"), "{error}");
        assert!(error.contains("15.00 % (30.00 ps) at (0.5 ns, 0.005 pF)"), "{error}");
    }

    #[test]
    fn a_left_out_cell_needs_its_row() {
        eprintln!("lpflow: a left-out cell, with and without its pending row");
        let left_out = left_out_cell();
        assert_eq!(check_pending(&left_out, &case("pending_left_out")).unwrap(), 4);

        let error = check_pending(&left_out, &case("pending_arc_only")).unwrap_err().to_string();
        eprintln!("lpflow: {error}");
        assert!(error.contains("1 of 2 left-out parts"), "{error}");
        assert!(error.contains("no row lpflow_plain:liberty:nokit_inv/tt/present, so add"), "{error}");
        assert!(error.contains("no arc of the cell is written, and the worst is A->Y"), "{error}");
        assert!(!error.contains("no row liberty:nokit_inv/tt/A-Y"), "{error}");
    }

    #[test]
    fn a_row_without_the_measured_error_fails() {
        eprintln!("lpflow: a pending row whose reason lacks the measured error");
        let error = check_pending(&left_out_cell(), &case("pending_without_error")).unwrap_err().to_string();
        eprintln!("lpflow: {error}");
        assert!(error.contains("1 of 2 left-out parts"), "{error}");
        assert!(error.contains("the row liberty:nokit_inv/tt/A-Y lacks the measured error 15.00 % (30.00 ps)"), "{error}");
    }

    #[test]
    fn nothing_left_out_passes_on_the_project_list() {
        eprintln!("lpflow: nothing left out, against the project's own {PENDING}");
        let rows = check_pending(&[], &Path::new(env!("CARGO_MANIFEST_DIR")).join(PENDING)).unwrap();
        assert!(rows > 0);
    }

    #[test]
    fn missing_or_garbled_pending_list_fails() {
        eprintln!("lpflow: missing and garbled pending lists");
        let error = format!("{:#}", check_pending(&[], &case("pending_nokit")).unwrap_err());
        assert!(error.contains("reading the pending list") && error.contains("pending_nokit"), "{error}");

        let error = check_pending(&left_out_cell(), &case("pending_garbled")).unwrap_err().to_string();
        assert!(error.contains("pending_garbled line 3 has a key and no reason"), "{error}");

        let garbled = [
            ("  liberty:nokit_inv/tt/A-Y  indented", "is indented"),
            ("nokit_inv  a reason without a key", "does not begin with a key"),
            ("lpflow_plain::nokit_inv  an empty check", "does not begin with a key"),
            ("zigringvth:a  first\nzigringvth:a  second", "line 2 repeats the key zigringvth:a"),
        ];
        for (text, expected) in garbled {
            let error = parse_pending(text, "made-up list").unwrap_err().to_string();
            assert!(error.contains(expected), "{error}");
        }
        let rows = parse_pending("# comment\n\nzigringvth:a \t first reason \n", "made-up list").unwrap();
        assert_eq!(rows, [PendingRow { key: "zigringvth:a".into(), reason: "first reason".into() }]);
    }

    /// The corners of a signoff configuration as (name, lib paths, unlike_kit)
    fn corners(text: &str) -> Result<Vec<(String, Vec<String>, Option<String>)>> {
        let value: toml::Value = toml::from_str(text)?;
        let corners = value.get("corner").and_then(|c| c.as_array()).ok_or_else(|| anyhow::anyhow!("no [[corner]]"))?;
        corners
            .iter()
            .map(|corner| {
                let name = corner.get("name").and_then(|n| n.as_str()).ok_or_else(|| anyhow::anyhow!("a corner without a name"))?;
                let lib = corner
                    .get("lib")
                    .and_then(|l| l.as_array())
                    .map(|l| l.iter().filter_map(|p| p.as_str().map(str::to_string)).collect())
                    .unwrap_or_default();
                let unlike = corner.get("unlike_kit").and_then(|u| u.as_str()).map(str::to_string);
                Ok((name.to_string(), lib, unlike))
            })
            .collect()
    }

    /// Fail unless each state of the flow is a corner that reads its library, aged ones unlike the kit with their shift
    fn check_corners(states: &[LibraryState], text: &str) -> Result<()> {
        let corners = corners(text)?;
        for state in states {
            let path = state.path(Path::new("build")).display().to_string();
            let Some((_, lib, unlike)) = corners.iter().find(|(name, ..)| name == state.corner()) else {
                bail!("no corner {}", state.corner());
            };
            if lib != &[path.clone()] {
                bail!("corner {} reads {lib:?}, not {path}", state.corner());
            }
            if let Some(ageing) = &state.ageing {
                let shift = format!("dVtp = {:+.2} mV", ageing.dvtp * 1e3);
                if !unlike.as_ref().is_some_and(|u| u.contains(&shift)) {
                    bail!("corner {} has no unlike_kit reason with {shift}", state.corner());
                }
            }
        }
        Ok(())
    }

    #[test]
    fn signoff_has_a_corner_for_every_state() {
        eprintln!("lpflow: signoff/lpflow_plain.toml has a corner with the library of each state of the default flow");
        let states = states(&crate::config::Config::load(None).unwrap());
        assert_eq!(states.len(), 4);
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff").join(format!("{SIGNOFF_NAME}.toml"));
        let text = std::fs::read_to_string(path).unwrap();
        check_corners(&states, &text).unwrap();

        eprintln!("lpflow: a missing corner, a wrong library and a wrong shift fail");
        let error = check_corners(&states, &text.replace("name = \"age_1e7s\"", "name = \"age_1e6s\"")).unwrap_err();
        assert!(error.to_string().contains("no corner age_1e7s"), "{error}");
        let error = check_corners(&states, &text.replace("__age_1e5s.lib", "__age_1e7s.lib")).unwrap_err();
        assert!(error.to_string().contains("corner age_1e5s reads"), "{error}");
        let error = check_corners(&states, &text.replace("+29.36 mV", "+29.37 mV")).unwrap_err();
        assert!(error.to_string().contains("dVtp = +29.36 mV"), "{error}");
    }

    #[test]
    fn a_corner_names_its_library() {
        eprintln!("lpflow: the library of a signoff corner, and an unknown corner");
        let config = crate::config::Config::load(None).unwrap();
        let path = corner_library(&config, "age_3p15e8s", Path::new("build")).unwrap();
        assert_eq!(path, Path::new("build/lib/aged/sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_3p15e8s.lib"));
        assert_eq!(corner_library(&config, "tt", Path::new("build")).unwrap(), fresh_library_path(Path::new("build")));
        let error = corner_library(&config, "nokit", Path::new("build")).unwrap_err().to_string();
        assert!(error.contains("no state of the configuration is named nokit (it has tt, age_1e5s"), "{error}");
    }

    #[test]
    fn aged_libraries_are_named_by_their_state() {
        eprintln!("lpflow: library names, paths and comments of the fresh and an aged state");
        let states = states(&crate::config::Config::load(None).unwrap());
        assert_eq!(states[0].library(), FRESH_LIBRARY);
        assert_eq!(states[0].corner(), "tt");
        assert_eq!(states[0].shift(), GateShift::FRESH);
        assert_eq!(states[2].library(), "sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_1e7s");
        assert_eq!(
            states[2].path(Path::new("build")),
            Path::new("build/lib/aged/sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_1e7s.lib")
        );
        let comment = states[2].describe();
        assert!(comment.contains("A = 2 mV/s^(1/6) and t = 1e7 s: dVtp = +29.36 mV, dVtn = +0.00 mV"), "{comment}");
    }

    #[test]
    fn record_keeps_the_latch_tables() {
        eprintln!("lpflow: the record of a latch and an inverter holds the latch's tables, and reads back from JSON");
        let cells = [inverter(), latch()];
        let record = record("test run", Path::new("nokit.lib"), &cells, &[], &[]);
        assert_eq!(record.latch.len(), 1);
        assert_eq!(record.latch[0].0, "nokit_latch");
        assert_eq!(Some(&record.latch[0].1), cells[1].latch.as_ref());
        assert_eq!(record.arcs.iter().map(|a| a.arc.as_str()).collect::<Vec<_>>(), ["A->Y", "D->Q", "SLEEP_B->Q"]);

        let folder = std::env::temp_dir().join(format!("zigringvth-lpflow-record-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("nokit.json");
        std::fs::write(&path, serde_json::to_string_pretty(&record).unwrap()).unwrap();
        let read = LibraryRecord::read(&path).unwrap();
        assert_eq!(read.latch, record.latch);

        eprintln!("lpflow: a record without the latch field is refused");
        let mut older = serde_json::to_value(&record).unwrap();
        older.as_object_mut().unwrap().remove("latch");
        std::fs::write(&path, older.to_string()).unwrap();
        let error = format!("{:#}", LibraryRecord::read(&path).unwrap_err());
        assert!(error.contains("garbled") && error.contains("latch"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    fn made_up_state(state: Option<crate::config::AgeingState>, delays: Vec<ArcDelays>) -> StateFiles {
        let state = LibraryState { ageing: state, a: 2e-3 };
        let record = LibraryRecord {
            run: "test".into(),
            library: state.path(Path::new("build")).display().to_string(),
            logic: Vec::new(),
            arcs: Vec::new(),
            capacitance: Vec::new(),
            left_out: Vec::new(),
            latch: Vec::new(),
        };
        StateFiles {
            library: format!("library ({}) {{ }}\n", state.library()),
            sample: Some(format!("sample of {}\n", state.library())),
            state,
            record,
            delays,
        }
    }

    /// A build folder holding the files of an earlier run, one of them of a state no longer named
    fn earlier_run(name: &str) -> (PathBuf, Vec<(PathBuf, String)>) {
        let build = std::env::temp_dir().join(format!("zigringvth-lpflow-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        let files: Vec<(PathBuf, String)> = [
            "lib/fresh/sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib",
            "lib/aged/sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_9e9s.lib",
            "lib/derates/derate_age_1e7s.tcl",
            "lib/derates/derates.csv",
            "reports/derates.md",
        ]
        .iter()
        .map(|path| (build.join(path), format!("earlier run's {path}\n")))
        .collect();
        for (path, text) in &files {
            write_file(path, text).unwrap();
        }
        (build, files)
    }

    #[test]
    fn a_failed_derate_table_leaves_the_earlier_files() {
        use crate::liberty::derates::tests::{fresh_inverter, state};
        eprintln!("lpflow: an aged state without the fresh arc fails in its derate table");
        let (build, files) = earlier_run("failed");
        let states = [made_up_state(None, vec![fresh_inverter()]), made_up_state(Some(state(1e7, 0.0289)), Vec::new())];
        let message = format!("{:#}", write(&build, &states, "test", Path::new(PENDING), &Extra::default()).unwrap_err());
        eprintln!("lpflow: refused with: {message}");
        assert!(message.contains("the state has no cell_rise table"), "{message}");

        eprintln!("lpflow: every file of the earlier run is as it was, and nothing new is there");
        for (path, text) in &files {
            assert_eq!(&std::fs::read_to_string(path).unwrap(), text, "{}", path.display());
        }
        assert!(!build.join(".liberty-new").exists());
        assert!(!build.join("lib/derates/derate_age_1e7s_fitted.tcl").exists());
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn extra_files_go_under_lib_and_are_written_once() {
        use crate::liberty::derates::tests::{fresh_inverter, state};
        eprintln!("lpflow: another part's files are staged with the rest, and a clash or a file outside lib/ is refused");
        let states = [made_up_state(None, vec![fresh_inverter()]), made_up_state(Some(state(1e7, 0.0289)), vec![fresh_inverter()])];
        let extra = |path: &str| Extra { files: vec![(PathBuf::from(path), "x".into())], report: String::new() };
        let written = outputs(&states, "test", Path::new(PENDING), &extra("lib/derates/inferred.csv")).unwrap();
        assert!(written.files.iter().any(|(path, _)| path == Path::new("lib/derates/inferred.csv")));
        let clash = outputs(&states, "test", Path::new(PENDING), &extra("lib/derates/derates.csv")).err().unwrap();
        assert!(clash.to_string().contains("written twice"), "{clash}");
        let outside = outputs(&states, "test", Path::new(PENDING), &extra("reports/inferred.md")).err().unwrap();
        assert!(outside.to_string().contains("lies outside lib/"), "{outside}");
    }

    #[test]
    fn a_liberty_step_writes_its_folder_anew() {
        use crate::liberty::derates::tests::{fresh_inverter, state};
        let (build, _) = earlier_run("anew");
        let aged = state(1e7, 0.0289);
        let mut slower = fresh_inverter();
        slower.cell_rise.values.iter_mut().for_each(|v| *v *= 1.1);
        let states = [made_up_state(None, vec![fresh_inverter()]), made_up_state(Some(aged.clone()), vec![slower])];
        let outputs = outputs(&states, "test", Path::new(PENDING), &Extra::default()).unwrap();
        assert_eq!(outputs.rows.len(), 2);
        let root = stage(&build, &outputs).unwrap();
        commit(&build, &root, &outputs.report).unwrap();

        eprintln!("lpflow: both scripts, the table, the libraries and their samples are written");
        for path in [
            Script::Bound.path(&build, &aged.name),
            Script::Fitted.path(&build, &aged.name),
            derates::csv_path(&build),
            states[1].state.path(&build),
            states[1].state.path(&build).with_extension("json"),
            sample_path(&build, &states[0].state.library()),
        ] {
            assert!(path.is_file(), "{} is missing", path.display());
        }
        let script = std::fs::read_to_string(Script::Bound.path(&build, &aged.name)).unwrap();
        assert!(script.contains("-cell_delay -late -fall 1.1"), "{script}");
        let report = std::fs::read_to_string(build.join("reports/derates.md")).unwrap();
        assert!(report.contains("## Derate scripts"), "{report}");

        eprintln!("lpflow: the state that the configuration no longer names is gone");
        assert!(!build.join("lib/aged/sky130_fd_sc_hd_lpflow__tt_025C_1v80__age_9e9s.lib").exists());
        assert!(!build.join(".liberty-new").exists() && !build.join(".liberty-old").exists());
        std::fs::remove_dir_all(&build).unwrap();
    }
}
