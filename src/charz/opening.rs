// Latch opening arc

use crate::charz::cell::CellPlan;
use crate::charz::latch::{GAP, LEAD, LatchPlan, Ramps, Wave, step_limit};
use crate::charz::timing::{settle_time, thresholds};
use crate::kit::liberty::Header;
use crate::sim::edge::{EdgeResult, SETTLED};
use crate::sim::job::{Job, Measure};
use crate::sim::probe::{Halt, Probe, ProbeRequest, ProbeResult, Rails, Run};
use anyhow::{Result, bail};

/// Step of the opening sequence: the table points' rule on the enable ramps and the faster output edge, and never
/// coarser than the data ramp's tenth while no output edge is expected
fn opening_step(enable: Ramps, data: Ramps, expected: Option<(f64, f64)>) -> f64 {
    match expected {
        Some((rise, fall)) => crate::charz::timing::step_limit(enable.rise.min(enable.fall) * 1e-9, Some(rise.min(fall))),
        None => step_limit(&[enable, data]),
    }
}

/// Source names of the latch deck
fn source(pin: &str) -> String {
    format!("v{}", pin.to_lowercase())
}

/// The enable-to-output sequence of one table point, as two runs: the latch stores the old data, the data moves
/// while it is closed, and the enable opens it, once for a rising and once for a falling output. Each run ends once
/// Q has settled at its new rail.
pub fn opening_job(
    header: &Header,
    plan: &CellPlan,
    latch: &LatchPlan,
    deck: &str,
    slew: f64,
    load: f64,
    expected: Option<(f64, f64)>,
) -> Result<Job> {
    if !(slew > 0.0 && load > 0.0) {
        bail!("{} {}->{}: table point ({slew} ns, {load} pF) is not positive", plan.name(), latch.enable, plan.output);
    }
    let high = plan.level(&latch.data)?;
    let enable_high = plan.level(&latch.enable)?;
    let swing = plan.level(&plan.output)?;
    let enable = Ramps::of(header, slew);
    let data = Ramps::of(header, latch.constraint_grid.index_2[0]);
    let settle = settle_time(enable.longer() * 1e-9, load) * 1e9;
    let step = opening_step(enable, data, expected);
    let storage = plan.storage_vector()?;

    // Store the old data, move it, open, and end once Q sits at the new rail
    let mut runs = Vec::new();
    for rises in [true, false] {
        let (old, new) = if rises { (0.0, high) } else { (high, 0.0) };
        let ramp = data.toward(rises);
        let closing = LEAD + enable.fall / 2.0;
        let change = closing + enable.fall / 2.0 + GAP + ramp / 2.0;
        let opening = change + ramp / 2.0 + GAP + enable.rise / 2.0;
        let opened = opening + enable.rise / 2.0;
        let enable_wave = Wave::new(enable_high).ramp(closing, enable.fall, 0.0)?.ramp(opening, enable.rise, enable_high)?;
        let data_wave = Wave::new(old).ramp(change, ramp, new)?;
        let halt = Halt {
            after: opened * 1e-9,
            nodes: vec![
                Rails::at(&plan.output.to_lowercase(), if rises { swing } else { 0.0 }, SETTLED * swing),
                Rails::either(&storage, swing, SETTLED),
            ],
        };
        let request = ProbeRequest {
            tstop: (opened + settle) * 1e-9,
            tmax: step,
            probes: opening_probes(header, plan, latch, rises, [opening - enable.rise / 2.0, change - ramp / 2.0, opened + settle])?,
            halt: Some(halt),
        };
        runs.push(Run {
            alters: vec![enable_wave.alter(&source(&latch.enable)), data_wave.alter(&source(&latch.data))],
            request,
        });
    }
    Ok(Job {
        label: format!("{} {}->{} at {slew} ns, {load} pF", plan.name(), latch.enable, plan.output),
        deck: deck.to_string(),
        alters: vec![format!("alter cload = {:e}", load * 1e-12)],
        measure: Measure::Runs { runs },
    })
}

/// Probes of one opening run, in the order `opening_result` reads them: the enable's crossing, Q's delay and slew
/// crossings, Q before the opening and at the end, and the enable's charge. The rising run takes the enable's charge
/// from its opening to its end, as Q rises, and the falling run that of its closing ramp with Q high, before the data
/// moves.
fn opening_probes(header: &Header, plan: &CellPlan, latch: &LatchPlan, rises: bool, times: [f64; 3]) -> Result<Vec<Probe>> {
    let [start, data_start, stop] = times.map(|t| t * 1e-9);
    let t = thresholds(header);
    let output = plan.output.to_lowercase();
    let out_swing = plan.level(&plan.output)?;
    let in_swing = plan.level(&latch.enable)?;
    let crossing = |node: &str, level: f64, rising: bool| Probe::Crossing { node: node.to_string(), level, rising, after: start };
    let (delay, first, second) = if rises {
        (t.output_rise, t.slew_lower_rise, t.slew_upper_rise)
    } else {
        (t.output_fall, t.slew_upper_fall, t.slew_lower_fall)
    };
    let charge = if rises {
        Probe::Charge { source: source(&latch.enable), from: start, to: stop }
    } else {
        Probe::Charge { source: source(&latch.enable), from: 0.0, to: data_start }
    };
    Ok(vec![
        crossing(&latch.enable.to_lowercase(), in_swing * t.input_rise, true),
        crossing(&output, out_swing * delay, rises),
        crossing(&output, out_swing * first, rises),
        crossing(&output, out_swing * second, rises),
        Probe::Value { node: output.clone(), at: start },
        Probe::Final { node: output },
        charge,
    ])
}

/// Delays, slews and enable charges of the two opening runs, in seconds and coulombs
pub fn opening_result(header: &Header, plan: &CellPlan, results: &[ProbeResult]) -> Result<EdgeResult> {
    let [rising, falling] = results else {
        bail!("the opening sequence has {} runs, not two", results.len());
    };
    let swing = plan.level(&plan.output)?;
    let derate = header.slew_derate_from_library;
    let rail = |result: &ProbeResult, index: usize, volts: f64, share: f64, when: &str| -> Result<()> {
        let value = result.get(index, when)?;
        if (value - volts).abs() > share * swing {
            bail!("{} is at {value:.3} V {when}, not within {:.0} % of {volts} V", plan.output, share * 100.0);
        }
        Ok(())
    };

    // Check the stored and the settled levels
    rail(rising, 4, 0.0, 0.1, "before the rising opening")?;
    rail(rising, 5, swing, 0.02, "at the end of the rising run")?;
    rail(falling, 4, swing, 0.1, "before the falling opening")?;
    rail(falling, 5, 0.0, 0.02, "at the end of the falling run")?;

    let edge = |result: &ProbeResult, what: &str| -> Result<(f64, f64)> {
        let enable = result.get(0, &format!("the enable's crossing in the {what} run"))?;
        let output = result.get(1, &format!("the output's crossing in the {what} run"))?;
        let first = result.get(2, &format!("the output's first slew crossing in the {what} run"))?;
        let second = result.get(3, &format!("the output's second slew crossing in the {what} run"))?;
        Ok((output - enable, (second - first) / derate))
    };
    let (cell_rise, rise_transition) = edge(rising, "rising")?;
    let (cell_fall, fall_transition) = edge(falling, "falling")?;
    Ok(EdgeResult {
        cell_rise,
        cell_fall,
        rise_transition,
        fall_transition,
        charge_rise: rising.get(6, "the enable's rising charge")?,
        charge_fall: -falling.get(6, "the enable's falling charge")?,
    })
}

