// DC logic check

use crate::charz::cell::CellPlan;
use crate::charz::constraint::{self, Point, Sequence};
use crate::charz::latch::LatchPlan;
use crate::kit::liberty::Header;
use crate::charz::function;
use crate::kit::Kit;
use crate::sim::job::{Job, Measure};
use crate::sim::pool::Pool;
use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;

/// Share of the output swing within which the output must sit at its rail
pub const RAIL_FRACTION: f64 = 0.1;

#[derive(Debug, Clone, PartialEq)]
pub struct StateResult {
    pub inputs: BTreeMap<String, bool>,
    pub expected: bool,
    pub volts: f64,
    /// A latch state reached by storing this value and then moving the data
    pub stored: Option<bool>,
}

impl StateResult {
    pub fn describe(&self) -> String {
        let inputs = self.inputs.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect::<Vec<_>>().join(" ");
        match self.stored {
            Some(value) => format!("{inputs} after storing {}", u8::from(value)),
            None => inputs,
        }
    }
}

/// Output voltage at every input state, by an operating point each
pub fn simulate(kit: &Kit, pool: &Pool, plan: &CellPlan) -> Result<Vec<StateResult>> {
    let deck = plan.dc_deck(kit)?;
    let inputs = plan.inputs();

    // An open latch follows its data; a closed one is bistable and is checked by storing
    let mut states = function::states(&inputs);
    if let Some(latch) = &plan.latch {
        states.retain(|state| state.get(&latch.enable) == Some(&true));
    }
    let output = plan.output.to_lowercase();
    let mut jobs = Vec::new();
    for state in &states {
        let mut alters = Vec::new();
        for (pin, high) in state {
            let volts = if *high { plan.level(pin)? } else { 0.0 };
            alters.push(format!("alter v{} dc = {volts}", pin.to_lowercase()));
        }
        let label = format!("{} DC at {}", plan.name(), describe(state));
        jobs.push(Job {
            label,
            deck: deck.clone(),
            alters,
            measure: Measure::Vectors { analysis: "op".into(), vectors: vec![format!("v({output})")] },
        });
    }
    let outcomes = pool.run(&format!("{} DC logic check", plan.name()), &jobs)?;
    let mut results = Vec::new();
    for (state, outcome) in states.into_iter().zip(outcomes) {
        let values = outcome.vectors()?;
        let volts = values
            .values()
            .next()
            .and_then(|v| v.first().copied())
            .ok_or_else(|| anyhow!("{}: no output voltage at {}", plan.name(), describe(&state)))?;
        let expected = plan.function.eval(&state)?;
        results.push(StateResult { inputs: state, expected, volts, stored: None });
    }
    Ok(results)
}

fn describe(state: &BTreeMap<String, bool>) -> String {
    state.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect::<Vec<_>>().join(" ")
}

/// Stored states of a latch: the data moves long after the enable has fallen, and the output must keep the stored value
fn stored_states(kit: &Kit, header: &Header, pool: &Pool, plan: &CellPlan, latch: &LatchPlan) -> Result<Vec<StateResult>> {
    let deck = plan.latch_deck(kit, latch)?;
    let slew = latch.constraint_grid.index_2[0];
    let mut jobs = Vec::new();
    let mut points = Vec::new();
    for data_rises in [true, false] {
        let point = Point { sequence: Sequence::Hold { data_rises }, enable_slew: slew, data_slew: slew };
        let (_, late) = point.window(header);
        jobs.push(constraint::job(header, plan, latch, &deck, &point, late, None)?);
        points.push((point, late, data_rises));
    }
    let outcomes = pool.run(&format!("{} stored states", plan.name()), &jobs)?;
    let mut results = Vec::new();
    for ((point, late, data_rises), outcome) in points.into_iter().zip(outcomes) {
        let seen = constraint::observe(header, plan, latch, &point, late, outcome.probe()?)?;
        let inputs = [(latch.data.clone(), data_rises), (latch.enable.clone(), false)].into_iter().collect();
        results.push(StateResult { inputs, expected: !data_rises, volts: seen.end, stored: Some(!data_rises) });
    }
    Ok(results)
}

/// Refuse a cell whose output misses its rail at any state, naming the first such state
pub fn judge(cell: &str, output: &str, swing: f64, results: &[StateResult]) -> Result<()> {
    if results.is_empty() {
        bail!("{cell}: the DC logic check has no states");
    }
    for result in results {
        let rail = if result.expected { swing } else { 0.0 };
        if !result.volts.is_finite() || (result.volts - rail).abs() > RAIL_FRACTION * swing {
            bail!(
                "{cell} fails the DC logic check: at {} the function gives {output} = {}, but {output} is at {:.3} V, \
                 not within 10 % of {rail} V",
                result.describe(),
                u8::from(result.expected),
                result.volts
            );
        }
    }
    Ok(())
}

/// Run the check on one cell and refuse it on a miss
pub fn check(kit: &Kit, header: &Header, pool: &Pool, plan: &CellPlan) -> Result<Vec<StateResult>> {
    let mut results = simulate(kit, pool, plan)?;
    if let Some(latch) = &plan.latch {
        results.extend(stored_states(kit, header, pool, plan, latch)?);
    }
    judge(plan.name(), &plan.output, plan.level(&plan.output)?, &results)?;
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn result(a: bool, expected: bool, volts: f64) -> StateResult {
        StateResult { inputs: [("A".to_string(), a)].into_iter().collect(), expected, volts, stored: None }
    }

    #[test]
    fn output_within_ten_percent_of_a_rail_passes() {
        eprintln!("logic: rail bound just inside and just past 10 %");
        let inside = [result(false, false, 0.179), result(true, true, 1.621)];
        assert!(judge("nokit_buf", "X", 1.8, &inside).is_ok());
        let low_miss = [result(false, false, 0.181), result(true, true, 1.8)];
        let error = judge("nokit_buf", "X", 1.8, &low_miss).unwrap_err().to_string();
        assert!(error.contains("at A=0"), "{error}");
        let high_miss = [result(false, false, 0.0), result(true, true, 1.619)];
        let error = judge("nokit_buf", "X", 1.8, &high_miss).unwrap_err().to_string();
        assert!(error.contains("at A=1"), "{error}");
    }

    #[test]
    fn no_states_or_nan_fail() {
        assert!(judge("nokit_buf", "X", 1.8, &[]).is_err());
        assert!(judge("nokit_buf", "X", 1.8, &[result(false, false, f64::NAN)]).is_err());
    }
}
