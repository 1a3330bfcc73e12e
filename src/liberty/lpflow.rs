// Fresh lpflow library

use crate::charz::cell::{self, CellPlan};
use crate::charz::characterise::{self, CellTables, TABLES};
use crate::charz::logic::{self, StateResult};
use crate::charz::table::ARC_BOUND;
use crate::kit::liberty::KitLibrary;
use crate::liberty::writer;
use crate::report::write_file;
use crate::setup::Setup;
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

/// Name of the fresh library and its file
pub const FRESH_LIBRARY: &str = "sky130_fd_sc_hd_lpflow__tt_025C_1v80";
/// State name that the netlist folder and the signoff corner share
pub const FRESH_STATE: &str = "tt";

pub fn fresh_library_path(build: &Path) -> PathBuf {
    build.join("lib/fresh").join(format!("{FRESH_LIBRARY}.lib"))
}

/// A table or arc that is not written, with its measured error
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LeftOut {
    pub cell: String,
    pub arc: String,
    pub reason: String,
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
}

impl LibraryRecord {
    pub fn read(path: &Path) -> Result<LibraryRecord> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading the library record {}", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("the library record {} is garbled", path.display()))
    }
}

/// DC check every cell, then characterise the ones that pass
pub fn characterise(setup: &Setup, build: &Path) -> Result<(Vec<CellTables>, Vec<(String, Vec<StateResult>)>)> {
    let library = KitLibrary::read(&setup.kit.liberty_tt())?;
    let folder = build.join(FRESH_STATE);
    let liberty = &setup.config.liberty;
    let plans: Vec<CellPlan> = cell::plans(&setup.kit, &library, &liberty.sources(), &folder, FRESH_STATE)?;

    let mut logic_results = Vec::new();
    for plan in &plans {
        let results = logic::check(&setup.kit, &setup.pool, plan)
            .with_context(|| format!("netlist {} from {}", plan.netlist.display(), plan.source.describe()))?;
        eprintln!("liberty: {} passes the DC logic check in {} states", plan.name(), results.len());
        logic_results.push((plan.name().to_string(), results));
    }

    let mut cells = Vec::new();
    for plan in &plans {
        let tables =
            characterise::cell_tables(&setup.kit, &library.header, &setup.pool, plan, ARC_BOUND, &liberty.limits())?;
        cells.push(tables);
    }
    Ok((cells, logic_results))
}

/// Drop arcs whose refinement left misses, and cells with no arc left
pub fn screen(cells: Vec<CellTables>) -> (Vec<CellTables>, Vec<LeftOut>) {
    let mut kept = Vec::new();
    let mut left_out = Vec::new();
    for mut cell in cells {
        let name = cell.plan.name().to_string();
        cell.arcs.retain(|arc| {
            let Some(worst) = arc.refinement.misses.iter().max_by(|a, b| {
                a.ratio(arc.refinement.bound).total_cmp(&b.ratio(arc.refinement.bound))
            }) else {
                return true;
            };
            left_out.push(LeftOut {
                cell: name.clone(),
                arc: arc.arc.name(),
                reason: format!(
                    "{} misses between points after {} rounds on a {}x{} grid: {:.2} % ({:.2} ps) at ({} ns, {} pF)",
                    TABLES[worst.table],
                    arc.refinement.rounds,
                    arc.refinement.grid.index_1.len(),
                    arc.refinement.grid.index_2.len(),
                    arc.refinement.bound.error_pct(worst.simulated, worst.interpolated),
                    (worst.interpolated - worst.simulated).abs() * 1e3,
                    worst.point.0,
                    worst.point.1
                ),
            });
            false
        });
        if cell.arcs.is_empty() {
            left_out.push(LeftOut { cell: name, arc: "every arc".into(), reason: "no arc of the cell is written".into() });
        } else {
            kept.push(cell);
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
    }
}

/// Characterise and write the fresh library with its record beside it
pub fn fresh(setup: &Setup, build: &Path) -> Result<LibraryRecord> {
    let (cells, logic) = characterise(setup, build)?;
    let (cells, left_out) = screen(cells);
    for item in &left_out {
        eprintln!("liberty: left out {} {}: {}", item.cell, item.arc, item.reason);
    }
    let header = KitLibrary::read(&setup.kit.liberty_tt())?.header;
    let path = fresh_library_path(build);
    let run = setup.run_line()?;
    let comment = format!(
        "{FRESH_LIBRARY}: lpflow cells at the fresh state on plain netlists.\n\
         Written by zigringvth from its own ngspice runs; header values are read from the kit's {}.\n\
         Run: {run}",
        header.name
    );
    write_file(&path, &writer::library(&header, FRESH_LIBRARY, &comment, &cells))?;
    let record = record(&run, &path, &cells, &logic, &left_out);
    write_file(&path.with_extension("json"), &serde_json::to_string_pretty(&record)?)?;
    eprintln!("liberty: wrote {} ({} cells)", path.display(), cells.len());
    Ok(record)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charz::made_up::inverter;
    use crate::charz::refine::Check;

    fn miss(slew: f64, simulated: f64, interpolated: f64) -> Check {
        Check { point: (slew, 0.005), table: 1, simulated, interpolated }
    }

    #[test]
    fn an_arc_with_misses_is_left_out_with_its_worst() {
        eprintln!("lpflow: an arc with refinement misses is left out, named by its worst miss in either order");
        let small = miss(0.05, 0.100, 0.1060);
        let large = miss(0.5, 0.200, 0.2300);
        for misses in [vec![small, large], vec![large, small]] {
            let mut cell = inverter();
            cell.arcs[0].refinement.misses = misses;
            let (kept, left_out) = screen(vec![cell]);
            assert!(kept.is_empty());
            assert_eq!(left_out.len(), 2, "{left_out:?}");
            assert!(left_out[0].reason.starts_with("cell_fall misses"), "{}", left_out[0].reason);
            assert!(left_out[0].reason.contains("15.00 % (30.00 ps) at (0.5 ns"), "{}", left_out[0].reason);
            assert_eq!(left_out[1].arc, "every arc");
        }
    }

    #[test]
    fn a_clean_arc_is_kept() {
        let (kept, left_out) = screen(vec![inverter()]);
        assert_eq!(kept.len(), 1);
        assert!(left_out.is_empty());
    }
}
