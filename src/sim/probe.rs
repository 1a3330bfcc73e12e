// Waveform probes

use crate::sim::session::{self, Session};
use crate::sim::waveform::{charge, crossing, settled};
use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// One figure read from a transient
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(tag = "kind", rename_all = "snake_case")]
pub enum Probe {
    /// First time after `after` at which the node crosses `level` volts in the given direction
    Crossing { node: String, level: f64, rising: bool, after: f64 },
    /// Node voltage at a time
    Value { node: String, at: f64 },
    /// Least node voltage from a time to the last time point
    Least { node: String, from: f64 },
    /// Greatest node voltage from a time to the last time point
    Greatest { node: String, from: f64 },
    /// Charge delivered out of a voltage source between two times
    Charge { source: String, from: f64, to: f64 },
    /// Time after `after` at which the node last enters the band of `band` volts around `target` and stays in it
    /// to the end; None when it ends outside
    Settled { node: String, target: f64, band: f64, after: f64 },
    /// Node voltage at the last time point, which lies before the stop time when the run was halted
    Final { node: String },
}

/// A node and the levels it may settle at, within a band, in volts
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Rails {
    pub node: String,
    pub levels: Vec<f64>,
    pub band: f64,
}

impl Rails {
    /// Either rail of a swing, within a share of it
    pub fn either(node: &str, swing: f64, share: f64) -> Rails {
        Rails { node: node.to_string(), levels: vec![0.0, swing], band: share * swing }
    }

    /// One level only
    pub fn at(node: &str, level: f64, band: f64) -> Rails {
        Rails { node: node.to_string(), levels: vec![level], band }
    }

    fn holds(&self, volts: f64) -> bool {
        self.levels.iter().any(|level| (volts - level).abs() <= self.band)
    }
}

/// Ends a transient once, from a time on, every watched node sits at one of its levels
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Halt {
    /// Earliest end, in seconds
    pub after: f64,
    pub nodes: Vec<Rails>,
}

/// A transient and the probes read from it
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ProbeRequest {
    pub tstop: f64,
    pub tmax: f64,
    pub probes: Vec<Probe>,
    /// An earlier end, once the run's nodes have settled
    pub halt: Option<Halt>,
}

/// One transient of a job that runs several in turn, after the alters that set its sources
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Run {
    pub alters: Vec<String>,
    pub request: ProbeRequest,
}

/// One value per probe, in its order; a crossing that never happens is None
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ProbeResult {
    pub values: Vec<Option<f64>>,
}

impl ProbeResult {
    /// The value of probe `index`, or an error naming `what` when it is missing
    pub fn get(&self, index: usize, what: &str) -> Result<f64> {
        match self.values.get(index) {
            Some(Some(value)) => Ok(*value),
            Some(None) => bail!("{what} did not happen in the simulated time"),
            None => bail!("probe result has {} values, {what} is number {}", self.values.len(), index + 1),
        }
    }

    /// A value that may be missing, such as a crossing that need not happen
    pub fn optional(&self, index: usize) -> Result<Option<f64>> {
        match self.values.get(index) {
            Some(value) => Ok(*value),
            None => bail!("probe result has {} values, asked for number {}", self.values.len(), index + 1),
        }
    }
}

impl Probe {
    fn vector(&self) -> String {
        match self {
            Probe::Crossing { node, .. }
            | Probe::Value { node, .. }
            | Probe::Least { node, .. }
            | Probe::Greatest { node, .. }
            | Probe::Settled { node, .. }
            | Probe::Final { node } => format!("v({node})"),
            Probe::Charge { source, .. } => format!("i({source})"),
        }
    }
}

impl Halt {
    /// True once the time is past `after` and every node sits at one of its levels
    pub fn reached(&self, time: f64, volts: &[f64]) -> bool {
        time >= self.after && self.nodes.len() == volts.len() && self.nodes.iter().zip(volts).all(|(rails, v)| rails.holds(*v))
    }
}

/// The data-callback side of a halt
#[derive(Debug, Clone)]
struct Watch(Halt);

impl session::Probe for Watch {
    fn names(&self) -> Vec<String> {
        let mut names = vec!["time".to_string()];
        names.extend(self.0.nodes.iter().map(|rails| format!("v({})", rails.node)));
        names
    }

    fn point(&mut self, values: &[f64]) -> bool {
        self.0.reached(values[0], &values[1..])
    }
}

/// Run the loaded deck's transient and read every probe
pub fn measure(session: &Session, request: &ProbeRequest) -> Result<ProbeResult> {
    match &request.halt {
        None => session.transient(request.tmax, request.tstop)?,
        Some(halt) => {
            session.transient_until(request.tmax, request.tstop, Watch(halt.clone()))?;
        }
    }
    let time = session.vector("time")?;
    let mut vectors = BTreeMap::new();
    for name in request.probes.iter().map(Probe::vector) {
        if !vectors.contains_key(&name) {
            let values = session.vector(&name)?;
            vectors.insert(name, values);
        }
    }
    evaluate(request, &time, &vectors)
}

pub fn evaluate(request: &ProbeRequest, time: &[f64], vectors: &BTreeMap<String, Vec<f64>>) -> Result<ProbeResult> {
    if time.len() < 3 {
        bail!("the transient has {} time points", time.len());
    }
    let last = time[time.len() - 1];
    let mut values = Vec::with_capacity(request.probes.len());
    for probe in &request.probes {
        let name = probe.vector();
        let Some(wave) = vectors.get(&name) else {
            bail!("the transient has no vector {name}");
        };
        if wave.len() != time.len() {
            bail!("vector {name} has {} points against {} times", wave.len(), time.len());
        }
        let value = match probe {
            Probe::Crossing { level, rising, after, .. } => crossing(time, wave, *level, *rising, *after).ok(),
            Probe::Value { at, .. } => Some(value_at(time, wave, *at, last)?),
            Probe::Least { from, .. } => Some(extreme(time, wave, *from, last, last, f64::min)?),
            Probe::Greatest { from, .. } => Some(extreme(time, wave, *from, last, last, f64::max)?),
            Probe::Charge { from, to, .. } => Some(charge(time, wave, *from, *to)),
            Probe::Settled { target, band, after, .. } => settled(time, wave, *target, *band, *after),
            Probe::Final { .. } => Some(wave[wave.len() - 1]),
        };
        values.push(value);
    }
    Ok(ProbeResult { values })
}

fn inside(at: f64, time: &[f64], last: f64) -> Result<()> {
    if at < time[0] || at > last * (1.0 + 1e-9) {
        bail!("time {at:e} s lies outside the simulated {:e} to {last:e} s", time[0]);
    }
    Ok(())
}

/// Linear interpolation of a waveform at one time
fn value_at(time: &[f64], value: &[f64], at: f64, last: f64) -> Result<f64> {
    inside(at, time, last)?;
    let index = time.partition_point(|&t| t < at);
    if index == 0 {
        return Ok(value[0]);
    }
    if index >= time.len() {
        return Ok(value[value.len() - 1]);
    }
    let (t0, t1) = (time[index - 1], time[index]);
    let (v0, v1) = (value[index - 1], value[index]);
    Ok(v0 + (v1 - v0) * (at - t0) / (t1 - t0))
}

/// Least or greatest value over a span, its ends interpolated
fn extreme(time: &[f64], value: &[f64], from: f64, to: f64, last: f64, pick: fn(f64, f64) -> f64) -> Result<f64> {
    if to < from {
        bail!("span {from:e} to {to:e} s runs backwards");
    }
    let mut found = pick(value_at(time, value, from, last)?, value_at(time, value, to, last)?);
    for (t, v) in time.iter().zip(value) {
        if *t > from && *t < to {
            found = pick(found, *v);
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn request(probes: Vec<Probe>) -> ProbeRequest {
        ProbeRequest { tstop: 4.0, tmax: 0.5, probes, halt: None }
    }

    // A triangle on node q: up from 0 to 2 over 0..2 s, down to 0 at 4 s; source v1 draws 1 A
    fn waves() -> (Vec<f64>, BTreeMap<String, Vec<f64>>) {
        let time = vec![0.0, 1.0, 2.0, 3.0, 4.0];
        let mut vectors = BTreeMap::new();
        vectors.insert("v(q)".to_string(), vec![0.0, 1.0, 2.0, 1.0, 0.0]);
        vectors.insert("i(v1)".to_string(), vec![-1.0; 5]);
        (time, vectors)
    }

    fn node(text: &str) -> String {
        text.to_string()
    }

    #[test]
    fn probes_read_a_made_up_triangle() {
        eprintln!("probe: crossings, values, extremes and charge of a triangle");
        let (time, vectors) = waves();
        let probes = vec![
            Probe::Crossing { node: node("q"), level: 1.5, rising: true, after: 0.0 },
            Probe::Crossing { node: node("q"), level: 1.5, rising: false, after: 0.0 },
            Probe::Crossing { node: node("q"), level: 2.5, rising: true, after: 0.0 },
            Probe::Value { node: node("q"), at: 2.5 },
            Probe::Least { node: node("q"), from: 1.5 },
            Probe::Greatest { node: node("q"), from: 0.5 },
            Probe::Charge { source: node("v1"), from: 1.0, to: 3.5 },
        ];
        let result = evaluate(&request(probes), &time, &vectors).unwrap();
        assert_eq!(result.values[0], Some(1.5));
        assert_eq!(result.values[1], Some(2.5));
        assert_eq!(result.values[2], None);
        assert_eq!(result.values[3], Some(1.5));
        assert_eq!(result.values[4], Some(0.0));
        assert_eq!(result.values[5], Some(2.0));
        assert_eq!(result.values[6], Some(2.5));
        assert!(result.get(2, "Q rising through 2.5 V").unwrap_err().to_string().contains("did not happen"));
        assert_eq!(result.optional(2).unwrap(), None);
        assert!(result.get(7, "an eighth probe").is_err());
    }

    #[test]
    fn settling_and_final_value_of_a_triangle() {
        eprintln!("probe: the triangle settles within 0.5 V of 0 V at 3.5 s, never within 0.5 V of 2 V, and ends at 0 V");
        let (time, vectors) = waves();
        let probes = vec![
            Probe::Settled { node: node("q"), target: 0.0, band: 0.5, after: 0.0 },
            Probe::Settled { node: node("q"), target: 2.0, band: 0.5, after: 0.0 },
            Probe::Final { node: node("q") },
            Probe::Greatest { node: node("q"), from: 2.5 },
        ];
        let result = evaluate(&request(probes), &time, &vectors).unwrap();
        assert_eq!(result.values, vec![Some(3.5), None, Some(0.0), Some(1.5)]);
    }

    #[test]
    fn a_halt_waits_for_its_time_and_every_rail() {
        eprintln!("probe: a halt needs the time and every node within 2 % of a rail, just inside and just past");
        let halt = Halt { after: 1e-9, nodes: vec![Rails::either("q", 1.8, 0.02), Rails::either("x", 1.8, 0.02)] };
        assert!(halt.reached(1e-9, &[0.0359, 1.7641]));
        assert!(!halt.reached(0.999e-9, &[0.0, 1.8]));
        assert!(!halt.reached(2e-9, &[0.0361, 1.8]));
        assert!(!halt.reached(2e-9, &[0.0, 1.7639]));
        assert!(!halt.reached(2e-9, &[0.9, 0.0]));
        assert!(!halt.reached(2e-9, &[0.0]));

        eprintln!("probe: a halt toward one level ignores the other rail");
        let low = Halt { after: 0.0, nodes: vec![Rails::at("q", 0.0, 0.036)] };
        assert!(low.reached(0.0, &[0.0359]) && !low.reached(0.0, &[0.0361]) && !low.reached(0.0, &[1.8]));
    }

    #[test]
    fn missing_or_short_vectors_fail() {
        eprintln!("probe: a missing vector, a short vector and a time outside the run fail");
        let (time, mut vectors) = waves();
        let missing = request(vec![Probe::Value { node: node("d"), at: 1.0 }]);
        assert!(evaluate(&missing, &time, &vectors).unwrap_err().to_string().contains("no vector v(d)"));
        let late = request(vec![Probe::Value { node: node("q"), at: 5.0 }]);
        assert!(evaluate(&late, &time, &vectors).unwrap_err().to_string().contains("outside"));
        let backwards = request(vec![Probe::Least { node: node("q"), from: 5.0 }]);
        assert!(evaluate(&backwards, &time, &vectors).is_err());
        vectors.insert("v(q)".to_string(), vec![0.0, 1.0]);
        let short = request(vec![Probe::Value { node: node("q"), at: 1.0 }]);
        assert!(evaluate(&short, &time, &vectors).is_err());
    }
}
