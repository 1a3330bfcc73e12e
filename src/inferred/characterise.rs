// Cells at inferred shifts

use crate::charz::cell;
use crate::charz::characterise::grid_tables;
use crate::charz::netlist::GateShift;
use crate::charz::refine::Grid;
use crate::kit::liberty::KitLibrary;
use crate::liberty::derates::{self, ArcDelays};
use crate::setup::Setup;
use anyhow::{Context, Result, anyhow};
use std::path::Path;
use std::time::Instant;

fn grid(arc: &ArcDelays) -> Grid {
    Grid { index_1: arc.cell_rise.index_1.clone(), index_2: arc.cell_rise.index_2.clone() }
}

/// Characterise every arc of a direct state's library at other shifts, on the grids that state's file holds. Each
/// arc starts from the fresh file's grid, as the direct state did, so both are stepped alike.
pub fn delays(
    setup: &Setup,
    build: &Path,
    name: &str,
    shift: GateShift,
    fresh: &[ArcDelays],
    direct: &[ArcDelays],
) -> Result<Vec<ArcDelays>> {
    let started = Instant::now();
    let library = KitLibrary::read(&setup.kit.liberty_tt())?;

    // Write the netlists of the cells that the direct library holds
    let mut names: Vec<&str> = Vec::new();
    for arc in direct {
        if !names.contains(&arc.cell.as_str()) {
            names.push(&arc.cell);
        }
    }
    let sources: Vec<_> =
        setup.config.liberty.sources().into_iter().filter(|(cell, _)| names.contains(&cell.as_str())).collect();
    let plans = cell::plans(&setup.kit, &library, &sources, &build.join(name), name, shift)?;

    // Simulate each written arc on its written grid
    let mut delays = Vec::new();
    for written in direct {
        let at = format!("{} {} at {name}", written.cell, written.arc);
        let plan = plans
            .iter()
            .find(|plan| plan.name() == written.cell)
            .ok_or_else(|| anyhow!("{at}: the configuration has no such cell"))?;
        let arc = plan
            .arcs
            .iter()
            .find(|arc| arc.name() == written.arc)
            .ok_or_else(|| anyhow!("{at}: the cell has no such arc"))?;
        let start = fresh
            .iter()
            .find(|f| f.cell == written.cell && f.arc == written.arc)
            .ok_or_else(|| anyhow!("{at}: the fresh library has no such arc"))?;
        let tables = grid_tables(&setup.kit, &library.header, &setup.pool, plan, arc, &grid(start), &grid(written))
            .with_context(|| at.clone())?;
        delays.push(derates::written_delays(&written.cell, arc, &tables)?);
    }
    eprintln!("inferred: {} arcs at {name} in {:.0} s", delays.len(), started.elapsed().as_secs_f64());
    Ok(delays)
}
