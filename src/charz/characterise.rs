// NLDM tables and pin capacitance

use crate::charz::cell::{ArcKind, ArcPlan, CellPlan};
use crate::charz::constraint;
use crate::charz::function::Sense;
use crate::charz::latch::{self, LatchTables};
use crate::charz::refine::{self, Limits, Refinement};
use crate::charz::table::Bound;
use crate::kit::Kit;
use crate::kit::liberty::Header;
use crate::charz::timing::{MAX_STEP, settle_time, thresholds};
use crate::sim::edge::{EdgeRequest, EdgeResult};
use crate::sim::job::{Job, Measure};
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

/// The job of one table point: input slew in ns, load in pF
pub fn point_job(header: &Header, plan: &CellPlan, arc: &ArcPlan, deck: &str, slew: f64, load: f64) -> Result<Job> {
    if !(slew > 0.0 && load > 0.0) {
        bail!("{} {}: table point ({slew} ns, {load} pF) is not positive", plan.name(), arc.name());
    }
    let swing = plan.level(&arc.related)?;
    let rise_ramp = header.ramp_time(slew, true) * 1e-9;
    let fall_ramp = header.ramp_time(slew, false) * 1e-9;
    let settle = settle_time(rise_ramp.max(fall_ramp), load);
    let fall_start = INPUT_START + rise_ramp + settle;
    let tstop = fall_start + fall_ramp + settle;

    // Hold the step to 2 ps: a fast output edge after a slow input ramp reads up to 2 ps slow at a 10 ps step
    let tmax = crate::sim::deck::round3((rise_ramp.min(fall_ramp) / 10.0).min(MAX_STEP));
    let request = EdgeRequest {
        input: arc.related.to_lowercase(),
        output: arc.output.to_lowercase(),
        source: "vin".into(),
        input_swing: swing,
        output_swing: plan.level(&arc.output)?,
        thresholds: thresholds(header),
        rise_start: INPUT_START,
        fall_start,
        tstop,
        tmax,
        follows: arc.sense == Sense::Positive,
    };
    Ok(Job {
        label: format!("{} {} at {slew} ns, {load} pF", plan.name(), arc.name()),
        deck: deck.to_string(),
        alters: vec![
            format!(
                "alter @vin[pulse] = [ 0 {swing} {INPUT_START:e} {rise_ramp:e} {fall_ramp:e} {settle:e} {:e} ]",
                2.0 * tstop
            ),
            format!("alter cload = {:e}", load * 1e-12),
        ],
        measure: Measure::Edge(request),
    })
}

fn values_ns(result: &EdgeResult) -> Vec<f64> {
    [result.cell_rise, result.cell_fall, result.rise_transition, result.fall_transition]
        .iter()
        .map(|v| v * 1e9)
        .collect()
}

/// Simulate one arc on its kit grid and add points until interpolation meets the bound
pub fn arc_tables(
    kit: &Kit,
    header: &Header,
    pool: &Pool,
    plan: &CellPlan,
    arc: &ArcPlan,
    bound: Bound,
    limits: &Limits,
) -> Result<(ArcTables, HashMap<(u64, u64), EdgeResult>)> {
    let latch = match (arc.kind, &plan.latch) {
        (ArcKind::Combinational, _) => None,
        (ArcKind::RisingEdge, Some(latch)) => Some(latch),
        (ArcKind::RisingEdge, None) => bail!("{} {}: a rising_edge arc needs a latch", plan.name(), arc.name()),
    };
    let deck = match latch {
        Some(latch) => plan.latch_deck(kit, latch)?,
        None => plan.arc_deck(kit, arc)?,
    };
    let mut results: HashMap<(u64, u64), EdgeResult> = HashMap::new();
    let title = format!("{} {}", plan.name(), arc.name());
    let mut round = 0;
    let refinement = refine::refine(&arc.grid, TABLES.len(), bound, limits, |points| {
        round += 1;
        let jobs = points
            .iter()
            .map(|&(slew, load)| match latch {
                Some(latch) => latch::opening_job(header, plan, latch, &deck, slew, load),
                None => point_job(header, plan, arc, &deck, slew, load),
            })
            .collect::<Result<Vec<_>>>()?;
        let outcomes = pool.run(&format!("{title}, batch {round}"), &jobs)?;
        let mut values = Vec::new();
        for (&(slew, load), outcome) in points.iter().zip(outcomes) {
            let edge = match latch {
                Some(_) => latch::opening_result(header, plan, outcome.probe()?)
                    .with_context(|| format!("{title} at ({slew} ns, {load} pF)"))?,
                None => outcome.edge()?.clone(),
            };
            values.push(values_ns(&edge));
            results.insert((slew.to_bits(), load.to_bits()), edge);
        }
        Ok(values)
    })
    .with_context(|| title.clone())?;
    Ok((ArcTables { arc: arc.clone(), refinement }, results))
}

/// Pin capacitance from the run at the middle input slew and the smallest load of the kit grid
fn capacitance(
    plan: &CellPlan,
    arc: &ArcPlan,
    results: &HashMap<(u64, u64), EdgeResult>,
) -> Result<PinCapacitance> {
    let slew = arc.grid.index_1[arc.grid.index_1.len() / 2];
    let load = arc.grid.index_2[0];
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

/// Every arc and input pin of one cell
pub fn cell_tables(kit: &Kit, header: &Header, pool: &Pool, plan: &CellPlan, bound: Bound, limits: &Limits) -> Result<CellTables> {
    let mut arcs = Vec::new();
    let mut capacitances = Vec::new();
    for arc in &plan.arcs {
        let (tables, results) = arc_tables(kit, header, pool, plan, arc, bound, limits)?;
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
        Some(latch) => Some(constraint::latch_tables(kit, header, pool, plan, latch)?),
        None => None,
    };
    Ok(CellTables { plan: plan.clone(), arcs, capacitance: capacitances, latch })
}
