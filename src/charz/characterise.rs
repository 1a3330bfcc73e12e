// NLDM tables and pin capacitance

use crate::charz::arc::{ArcKind, ArcPlan};
use crate::charz::cell::CellPlan;
use crate::charz::constraint;
use crate::charz::function::Sense;
use crate::charz::latch::LatchTables;
use crate::charz::opening;
use crate::charz::refine::{self, Grid, Limits, Refinement};
use crate::charz::table::{Bound, Table};
use crate::kit::Kit;
use crate::kit::liberty::Header;
use crate::charz::timing::{settle_time, step_limit, thresholds};
use crate::sim::edge::{EdgeRequest, EdgeResult};
use crate::sim::job::{Job, Measure, Outcome};
use crate::sim::pool::Pool;
use anyhow::{Context, Result, bail};
use std::collections::HashMap;

/// Tables of an arc in the order the refinement keeps them
pub const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Start of the rising input ramp, in seconds
const INPUT_START: f64 = 20e-12;

#[derive(Debug, Clone)]
pub struct ArcTables {
    pub arc: ArcPlan,
    pub refinement: Refinement,
}

/// Pin capacitance as charge over swing, in pF
#[derive(Debug, Clone, PartialEq)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
    /// Table point it was taken at: input slew in ns and load in pF
    pub point: (f64, f64),
}

#[derive(Debug, Clone)]
pub struct CellTables {
    pub plan: CellPlan,
    pub arcs: Vec<ArcTables>,
    pub capacitance: Vec<PinCapacitance>,
    /// Setup, hold and pulse width of a latch
    pub latch: Option<LatchTables>,
}

/// Output slews at an arc's fastest input slew, by load, in seconds: the time scale of each point's output edge
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Pilot {
    loads: Vec<f64>,
    edges: Vec<(f64, f64)>,
}

impl Pilot {
    /// Keep the rise and fall transitions of the runs at the fastest input slew
    pub fn new(loads: &[f64], results: &[EdgeResult]) -> Result<Pilot> {
        if loads.is_empty() || loads.len() != results.len() || loads.windows(2).any(|pair| pair[0] >= pair[1]) {
            bail!("a pilot needs one run at each of its loads, in rising order");
        }
        let edges = results.iter().map(|r| (r.rise_transition, r.fall_transition)).collect();
        Ok(Pilot { loads: loads.to_vec(), edges })
    }

    /// The output edges expected at a load: those at the nearest pilot load at or below it
    pub fn expected(&self, load: f64) -> Option<(f64, f64)> {
        let below = self.loads.partition_point(|&l| l <= load);
        (below > 0).then(|| self.edges[below - 1])
    }
}

/// The job of one table point: input slew in ns, load in pF, and the expected output edges when a pilot gave them
pub fn point_job(
    header: &Header,
    plan: &CellPlan,
    arc: &ArcPlan,
    deck: &str,
    slew: f64,
    load: f64,
    expected: Option<(f64, f64)>,
) -> Result<Job> {
    if !(slew > 0.0 && load > 0.0) {
        bail!("{} {}: table point ({slew} ns, {load} pF) is not positive", plan.name(), arc.name());
    }
    let follows = arc.sense == Sense::Positive;
    let rise_ramp = header.ramp_time(slew, true) * 1e-9;
    let fall_ramp = header.ramp_time(slew, false) * 1e-9;

    // Step each transient by its input ramp and the output edge it drives
    let (rise_edge, fall_edge) = match expected {
        Some((rise, fall)) if follows => (Some(rise), Some(fall)),
        Some((rise, fall)) => (Some(fall), Some(rise)),
        None => (None, None),
    };
    let request = EdgeRequest {
        input: arc.related.to_lowercase(),
        output: arc.output.to_lowercase(),
        source: "vin".into(),
        input_swing: plan.level(&arc.related)?,
        output_swing: plan.level(&arc.output)?,
        thresholds: thresholds(header),
        start: INPUT_START,
        rise_ramp,
        fall_ramp,
        settle: settle_time(rise_ramp.max(fall_ramp), load),
        rise_step: step_limit(rise_ramp, rise_edge),
        fall_step: step_limit(fall_ramp, fall_edge),
        follows,
        whole: false,
    };
    Ok(Job {
        label: format!("{} {} at {slew} ns, {load} pF", plan.name(), arc.name()),
        deck: deck.to_string(),
        alters: vec![format!("alter cload = {:e}", load * 1e-12)],
        measure: Measure::Edge(request),
    })
}

fn values_ns(result: &EdgeResult) -> Vec<f64> {
    [result.cell_rise, result.cell_fall, result.rise_transition, result.fall_transition]
        .iter()
        .map(|v| v * 1e9)
        .collect()
}

/// The job of one point of a combinational or a latch arc
#[allow(clippy::too_many_arguments)]
fn arc_job(
    header: &Header,
    plan: &CellPlan,
    arc: &ArcPlan,
    deck: &str,
    slew: f64,
    load: f64,
    expected: Option<(f64, f64)>,
) -> Result<Job> {
    match (arc.kind, &plan.latch) {
        (ArcKind::RisingEdge, Some(latch)) => opening::opening_job(header, plan, latch, deck, slew, load, expected),
        _ => {
            let mut job = point_job(header, plan, arc, deck, slew, load, expected)?;
            if (slew, load) == charge_point(arc) {
                if let Measure::Edge(request) = &mut job.measure {
                    request.whole = true;
                }
            }
            Ok(job)
        }
    }
}

/// The point whose input charge gives the pin capacitance: the middle input slew and the smallest load of the kit grid
pub fn charge_point(arc: &ArcPlan) -> (f64, f64) {
    (arc.grid.index_1[arc.grid.index_1.len() / 2], arc.grid.index_2[0])
}

/// The delays and slews of one point's outcome
fn arc_result(header: &Header, plan: &CellPlan, arc: &ArcPlan, outcome: &Outcome) -> Result<EdgeResult> {
    match (arc.kind, &plan.latch) {
        (ArcKind::RisingEdge, Some(_)) => opening::opening_result(header, plan, outcome.runs()?),
        _ => Ok(outcome.edge()?.clone()),
    }
}

/// The runs at the grid's fastest input slew, with the fine step, and the output edges they give
pub fn pilot(
    header: &Header,
    pool: &Pool,
    plan: &CellPlan,
    arc: &ArcPlan,
    deck: &str,
    grid: &Grid,
) -> Result<(Pilot, Vec<((f64, f64), EdgeResult)>)> {
    let slew = grid.index_1[0];
    let jobs = grid
        .index_2
        .iter()
        .map(|&load| arc_job(header, plan, arc, deck, slew, load, None))
        .collect::<Result<Vec<_>>>()?;
    let outcomes = pool.run(&format!("{} {}, pilot at {slew} ns", plan.name(), arc.name()), &jobs)?;
    let edges = grid
        .index_2
        .iter()
        .zip(&outcomes)
        .map(|(load, o)| arc_result(header, plan, arc, o).with_context(|| format!("at ({slew} ns, {load} pF)")))
        .collect::<Result<Vec<_>>>()?;
    let pilot = Pilot::new(&grid.index_2, &edges)?;
    let runs = grid.index_2.iter().map(|&load| (slew, load)).zip(edges).collect();
    Ok((pilot, runs))
}

fn point_key(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

/// What the table points of one arc are simulated with
struct Runs<'a> {
    header: &'a Header,
    pool: &'a Pool,
    plan: &'a CellPlan,
    arc: &'a ArcPlan,
    deck: &'a str,
    pilot: &'a Pilot,
}

impl Runs<'_> {
    /// Simulate the points that no earlier run gave, each stepped by the pilot's edges, and give every point's
    /// values in the order of TABLES
    fn values(&self, batch: &str, points: &[(f64, f64)], results: &mut HashMap<(u64, u64), EdgeResult>) -> Result<Vec<Vec<f64>>> {
        let (header, plan, arc) = (self.header, self.plan, self.arc);
        let missing: Vec<(f64, f64)> = points.iter().copied().filter(|&(s, l)| !results.contains_key(&point_key(s, l))).collect();
        let jobs = missing
            .iter()
            .map(|&(slew, load)| arc_job(header, plan, arc, self.deck, slew, load, self.pilot.expected(load)))
            .collect::<Result<Vec<_>>>()?;
        let outcomes = self.pool.run(batch, &jobs)?;
        for (&(slew, load), outcome) in missing.iter().zip(outcomes) {
            let edge = arc_result(header, plan, arc, &outcome)
                .with_context(|| format!("{} {} at ({slew} ns, {load} pF)", plan.name(), arc.name()))?;
            results.insert(point_key(slew, load), edge);
        }
        Ok(points.iter().map(|&(s, l)| values_ns(&results[&point_key(s, l)])).collect())
    }
}

/// The deck of a combinational arc, or of a latch's opening arc
fn arc_deck(kit: &Kit, plan: &CellPlan, arc: &ArcPlan) -> Result<String> {
    match (arc.kind, &plan.latch) {
        (ArcKind::Combinational, _) => plan.arc_deck(kit, arc),
        (ArcKind::RisingEdge, Some(latch)) => plan.latch_deck(kit, latch),
        (ArcKind::RisingEdge, None) => bail!("{} {}: a rising_edge arc needs a latch", plan.name(), arc.name()),
    }
}

/// Simulate one arc at every point of a given grid, with no refinement. Each point is stepped by the pilot edges
/// of the grid that the given one was refined from, as it was when the given grid was written, so that both
/// tables come from the same time steps.
#[allow(clippy::too_many_arguments)]
pub fn grid_tables(
    kit: &Kit,
    header: &Header,
    pool: &Pool,
    plan: &CellPlan,
    arc: &ArcPlan,
    start: &Grid,
    grid: &Grid,
) -> Result<Vec<Table>> {
    let deck = arc_deck(kit, plan, arc)?;
    let title = format!("{} {}", plan.name(), arc.name());
    if start.index_1.first() != grid.index_1.first() {
        bail!("{title}: the grid does not start at the fastest input slew of the grid it was refined from");
    }

    // Pilot at the fastest input slew
    let (pilot, runs) = pilot(header, pool, plan, arc, &deck, start).with_context(|| title.clone())?;
    let mut results: HashMap<(u64, u64), EdgeResult> =
        runs.into_iter().map(|((slew, load), edge)| (point_key(slew, load), edge)).collect();

    // Simulate the rest of the grid
    let points: Vec<(f64, f64)> =
        grid.index_1.iter().flat_map(|&slew| grid.index_2.iter().map(move |&load| (slew, load))).collect();
    let runs = Runs { header, pool, plan, arc, deck: &deck, pilot: &pilot };
    let values = runs.values(&format!("{title} on its written grid"), &points, &mut results)?;

    // Build the tables in the refinement's order
    (0..TABLES.len())
        .map(|table| {
            let column = values.iter().map(|point| point[table]).collect();
            Table::new(grid.index_1.clone(), grid.index_2.clone(), column).with_context(|| format!("{title} {}", TABLES[table]))
        })
        .collect()
}

/// Simulate one arc on a starting grid and add points until interpolation meets the bound
pub fn arc_tables(
    kit: &Kit,
    header: &Header,
    pool: &Pool,
    plan: &CellPlan,
    arc: &ArcPlan,
    grid: &Grid,
    bound: Bound,
    limits: &Limits,
) -> Result<(ArcTables, HashMap<(u64, u64), EdgeResult>)> {
    let deck = arc_deck(kit, plan, arc)?;
    let started = std::time::Instant::now();
    let mut results: HashMap<(u64, u64), EdgeResult> = HashMap::new();
    let title = format!("{} {}", plan.name(), arc.name());

    // Run the fastest input slew first, so that every other point is stepped by its output edge
    let (pilot, runs) = pilot(header, pool, plan, arc, &deck, grid).with_context(|| title.clone())?;
    results.extend(runs.into_iter().map(|((slew, load), edge)| (point_key(slew, load), edge)));

    let runs = Runs { header, pool, plan, arc, deck: &deck, pilot: &pilot };
    let mut round = 0;
    let refinement = refine::refine(grid, TABLES.len(), bound, limits, |points| {
        round += 1;
        runs.values(&format!("{title}, batch {round}"), points, &mut results)
    })
    .with_context(|| title.clone())?;
    eprintln!("{title}: {} points in {:.0} s", results.len(), started.elapsed().as_secs_f64());
    Ok((ArcTables { arc: arc.clone(), refinement }, results))
}

/// Pin capacitance from the run at the middle input slew and the smallest load of the kit grid
fn capacitance(
    plan: &CellPlan,
    arc: &ArcPlan,
    results: &HashMap<(u64, u64), EdgeResult>,
) -> Result<PinCapacitance> {
    let (slew, load) = charge_point(arc);
    let Some(edge) = results.get(&(slew.to_bits(), load.to_bits())) else {
        bail!("{} {}: no run at ({slew} ns, {load} pF) for the pin capacitance", plan.name(), arc.name());
    };
    let swing = plan.level(&arc.related)?;
    let rise = edge.charge_rise / swing * 1e12;
    let fall = edge.charge_fall / swing * 1e12;
    if !(rise > 0.0 && fall > 0.0) {
        bail!("{} pin {}: input charge is not positive ({rise:.3e} pF rising, {fall:.3e} pF falling)", plan.name(), arc.related);
    }
    Ok(PinCapacitance { pin: arc.related.clone(), rise, fall, point: (slew, load) })
}

/// Every arc and input pin of one cell, each arc starting from the kit's grid or from the grid of an earlier library
pub fn cell_tables(
    kit: &Kit,
    header: &Header,
    pool: &Pool,
    plan: &CellPlan,
    start: Option<&CellTables>,
    bound: Bound,
    limits: &Limits,
) -> Result<CellTables> {
    let mut arcs = Vec::new();
    let mut capacitances = Vec::new();
    for arc in &plan.arcs {
        let grid = start
            .and_then(|cell| cell.arcs.iter().find(|a| a.arc.name() == arc.name()))
            .map_or(&arc.grid, |earlier| &earlier.refinement.grid);
        let (tables, results) = arc_tables(kit, header, pool, plan, arc, grid, bound, limits)?;
        if !capacitances.iter().any(|c: &PinCapacitance| c.pin == arc.related) {
            capacitances.push(capacitance(plan, arc, &results)?);
        }
        arcs.push(tables);
    }
    for pin in plan.inputs() {
        if !capacitances.iter().any(|c| c.pin == pin) {
            bail!("{}: input {pin} starts no arc, so it has no capacitance run", plan.name());
        }
    }
    let latch = match &plan.latch {
        Some(latch) => {
            let earlier = start.and_then(|cell| cell.latch.as_ref());
            Some(constraint::latch_tables(kit, header, pool, plan, latch, earlier)?)
        }
        None => None,
    };
    Ok(CellTables { plan: plan.clone(), arcs, capacitance: capacitances, latch })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn edge(rise: f64, fall: f64) -> EdgeResult {
        EdgeResult {
            cell_rise: 0.0,
            cell_fall: 0.0,
            rise_transition: rise,
            fall_transition: fall,
            charge_rise: 0.0,
            charge_fall: 0.0,
        }
    }

    #[test]
    fn a_point_takes_the_pilot_edges_at_or_below_its_load() {
        eprintln!("characterise: expected edges from the pilot load at or below a point's load");
        let pilot = Pilot::new(&[0.001, 0.01, 0.1], &[edge(10e-12, 8e-12), edge(40e-12, 30e-12), edge(300e-12, 250e-12)])
            .unwrap();
        assert_eq!(pilot.expected(0.001), Some((10e-12, 8e-12)));
        assert_eq!(pilot.expected(0.0099), Some((10e-12, 8e-12)));
        assert_eq!(pilot.expected(0.01), Some((40e-12, 30e-12)));
        assert_eq!(pilot.expected(0.2), Some((300e-12, 250e-12)));
        assert_eq!(pilot.expected(0.0005), None);

        eprintln!("characterise: a pilot with a missing run or loads out of order is refused");
        assert!(Pilot::new(&[0.001, 0.01], &[edge(1.0, 1.0)]).is_err());
        assert!(Pilot::new(&[0.01, 0.001], &[edge(1.0, 1.0), edge(2.0, 2.0)]).is_err());
        assert!(Pilot::new(&[], &[]).is_err());
    }
}
