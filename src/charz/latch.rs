// Latch setup, hold and pulse width

use crate::charz::arc::{ArcKind, ArcPlan};
use crate::charz::function::Sense;
use crate::charz::refine::Grid;
use crate::charz::table::Table;
use crate::charz::timing::MAX_STEP;
use crate::kit::Subckt;
use crate::kit::liberty::{self as kit_liberty, Header, LatchGroup};
use anyhow::{Result, anyhow, bail};
use serde::{Deserialize, Serialize};

/// The latch of a level-sensitive cell as the characteriser sees it
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LatchPlan {
    /// State variables of the latch group, such as IQ and IQ_N
    pub variables: (String, String),
    pub data: String,
    pub enable: String,
    /// Constraint grid: index_1 the enable slew, index_2 the data slew, in ns
    pub constraint_grid: Grid,
    /// Enable slews of the pulse-width table, in ns
    pub pulse_slews: Vec<f64>,
    /// Output load during the constraint searches, in pF
    pub load: f64,
}

/// Setup or hold of the data against the closing (falling) enable
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum ConstraintKind {
    Setup,
    Hold,
}

impl ConstraintKind {
    pub fn timing_type(self) -> &'static str {
        match self {
            ConstraintKind::Setup => "setup_falling",
            ConstraintKind::Hold => "hold_falling",
        }
    }
}

/// One constraint table: signed offsets in ns from the enable's 50 % crossing to the data's
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ConstraintTable {
    pub kind: ConstraintKind,
    /// The data rises (rise_constraint) or falls (fall_constraint)
    pub data_rises: bool,
    /// index_1 the enable slew, index_2 the data slew
    pub table: Table,
    /// At each point, row-major as the table: the push-out of the later delay in percent (setup), or the
    /// output's largest excursion from its stored rail in percent of the swing (hold)
    pub figure_pct: Vec<f64>,
}

impl ConstraintTable {
    /// rise_constraint or fall_constraint
    pub fn group(&self) -> &'static str {
        if self.data_rises { "rise_constraint" } else { "fall_constraint" }
    }
}

/// Shortest enable high pulse, in ns, at each enable slew
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PulseWidth {
    pub slews: Vec<f64>,
    /// The greater of the two data values' widths
    pub values: Vec<f64>,
    /// Push-out of the enable-to-output delay at the written width, in percent
    pub pushout_pct: Vec<f64>,
    /// Which data value set the width: true where the output rises
    pub output_rises: Vec<bool>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LatchTables {
    pub plan: LatchPlan,
    /// Setup rising and falling, then hold rising and falling
    pub constraints: Vec<ConstraintTable>,
    pub pulse_width: PulseWidth,
}

/// Gap between one settled edge and the next edge of a sequence, in ns
pub const GAP: f64 = 1.0;

/// Start of the first edge of a sequence, in ns
pub const LEAD: f64 = 0.05;

/// Read the latch group and the kit's constraint grids
pub fn plan(kit: &kit_liberty::Cell, group: &LatchGroup, output: &str, function: &str) -> Result<LatchPlan> {
    let name = &kit.name;
    if function.trim() != group.variable1 {
        bail!("{name}: output {output} has function {function}, not the latch variable {}", group.variable1);
    }
    for pin in [&group.data_in, &group.enable] {
        let known = kit.inputs().iter().any(|p| &p.name == pin);
        if !known {
            bail!("{name}: the latch group names {pin}, which is no input pin (an inverted enable is not supported)");
        }
    }
    let setup = kit
        .arcs
        .iter()
        .find(|a| a.pin == group.data_in && a.related_pin == group.enable && a.timing_type == "setup_falling")
        .ok_or_else(|| anyhow!("{name}: the kit's Liberty has no setup_falling of {} to {}", group.data_in, group.enable))?;
    let pulse = kit
        .arcs
        .iter()
        .find(|a| a.pin == group.enable && a.timing_type == "min_pulse_width")
        .ok_or_else(|| anyhow!("{name}: the kit's Liberty has no min_pulse_width on {}", group.enable))?;
    let data_to_output = kit
        .arcs
        .iter()
        .find(|a| a.pin == output && a.related_pin == group.data_in)
        .ok_or_else(|| anyhow!("{name}: the kit's Liberty has no arc from {} to {output}", group.data_in))?;
    let constraint_grid = Grid { index_1: setup.index_1.clone(), index_2: setup.index_2.clone() };
    crate::charz::table::check_axis("the constraint grid's index_1", &constraint_grid.index_1)?;
    crate::charz::table::check_axis("the constraint grid's index_2", &constraint_grid.index_2)?;
    if pulse.index_1.is_empty() {
        bail!("{name}: the kit's min_pulse_width has no index");
    }
    let load = *data_to_output
        .index_2
        .first()
        .ok_or_else(|| anyhow!("{name}: the kit's {} to {output} tables have no load index", group.data_in))?;
    Ok(LatchPlan {
        variables: (group.variable1.clone(), group.variable2.clone()),
        data: group.data_in.clone(),
        enable: group.enable.clone(),
        constraint_grid,
        pulse_slews: pulse.index_1.clone(),
        load,
    })
}

/// The node that holds a latch's state: the gate of the stage that drives the output, traced back through the
/// gate-series source of an aged netlist
pub fn storage_node(subckt: &Subckt, output: &str) -> Result<String> {
    let outer = |gate: &str| {
        subckt
            .sources
            .iter()
            .map(|line| line.split_whitespace().collect::<Vec<_>>())
            .find(|words| words.len() >= 3 && words[1] == gate)
            .map_or(gate.to_string(), |words| words[2].to_string())
    };
    let mut gates: Vec<String> =
        subckt.devices.iter().filter(|d| d.drain == output || d.source == output).map(|d| outer(&d.gate)).collect();
    gates.sort();
    gates.dedup();
    match &gates[..] {
        [node] => Ok(node.clone()),
        [] => bail!("{}: no device of the netlist drives {output}", subckt.name),
        _ => bail!("{}: the devices that drive {output} have the gates {}, not one storage node", subckt.name, gates.join(", ")),
    }
}

/// Data to output while the latch is open, and enable to output as it opens
pub fn arcs(kit: &kit_liberty::Cell, latch: &LatchPlan, output: &str) -> Result<Vec<ArcPlan>> {
    let name = &kit.name;
    let grid_of = |related: &str, timing_type: &str| -> Result<Grid> {
        let arc = kit
            .arcs
            .iter()
            .find(|a| a.pin == output && a.related_pin == related && a.timing_type == timing_type)
            .ok_or_else(|| anyhow!("{name}: the kit's Liberty has no {timing_type} arc from {related} to {output}"))?;
        if arc.index_1.len() < 2 || arc.index_2.len() < 2 {
            bail!("{name} {related}->{output}: the kit's tables have no two-axis index grid");
        }
        Ok(Grid { index_1: arc.index_1.clone(), index_2: arc.index_2.clone() })
    };
    let data = ArcPlan {
        related: latch.data.clone(),
        output: output.to_string(),
        side: [(latch.enable.clone(), true)].into_iter().collect(),
        sense: Sense::Positive,
        kind: ArcKind::Combinational,
        grid: grid_of(&latch.data, "combinational")?,
    };
    let enable = ArcPlan {
        related: latch.enable.clone(),
        output: output.to_string(),
        side: Default::default(),
        sense: Sense::None,
        kind: ArcKind::RisingEdge,
        grid: grid_of(&latch.enable, "rising_edge")?,
    };
    Ok(vec![data, enable])
}

/// Overlap of two ramps that is taken as a join, in ns: a width written to 7 decimals can fall this far short of
/// the narrowest full-swing pulse
const JOIN: f64 = 1e-6;

/// A piecewise-linear source built from ramps, times in ns
#[derive(Debug, Clone, PartialEq)]
pub struct Wave {
    points: Vec<(f64, f64)>,
}

impl Wave {
    pub fn new(volts: f64) -> Wave {
        Wave { points: vec![(0.0, volts)] }
    }

    pub fn level(&self) -> f64 {
        self.points[self.points.len() - 1].1
    }

    /// Ramp to `volts` over `ramp` ns with its middle at `middle`
    pub fn ramp(mut self, middle: f64, ramp: f64, volts: f64) -> Result<Wave> {
        let (mut start, end) = (middle - ramp / 2.0, middle + ramp / 2.0);
        let last = self.points[self.points.len() - 1].0;

        // Join a ramp that starts within the rounding of a written value before the last one ends
        if start < last && last - start <= JOIN {
            start = last;
        }
        if !(ramp > 0.0) || start < last {
            bail!("a ramp of {ramp} ns around {middle} ns overlaps the previous edge, which ends at {last} ns");
        }
        let from = self.level();
        if start > last {
            self.points.push((start, from));
        }
        self.points.push((end, volts));
        Ok(self)
    }

    /// The alter command that loads this wave into a source
    pub fn alter(&self, source: &str) -> String {
        let points: Vec<String> = self.points.iter().map(|(t, v)| format!("{:e} {v}", t / 1e9)).collect();
        format!("alter @{source}[pwl] = [ {} ]", points.join(" "))
    }
}

/// Ramp times in ns of one slew, rising and falling
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ramps {
    pub rise: f64,
    pub fall: f64,
}

impl Ramps {
    pub fn of(header: &Header, slew: f64) -> Ramps {
        Ramps { rise: header.ramp_time(slew, true), fall: header.ramp_time(slew, false) }
    }

    pub fn longer(&self) -> f64 {
        self.rise.max(self.fall)
    }

    pub fn toward(&self, rising: bool) -> f64 {
        if rising { self.rise } else { self.fall }
    }
}

/// Step limit of a sequence: a tenth of its fastest ramp, and never above the table points' step
pub fn step_limit(ramps: &[Ramps]) -> f64 {
    let fastest = ramps.iter().map(|r| r.rise.min(r.fall)).fold(f64::INFINITY, f64::min);
    crate::sim::deck::round3((fastest * 1e-9 / 10.0).min(MAX_STEP))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn waves_are_built_from_ramps() {
        eprintln!("latch: a wave of two ramps and its alter command");
        let wave = Wave::new(0.0).ramp(1.0, 0.5, 1.8).unwrap().ramp(3.0, 1.0, 0.0).unwrap();
        assert_eq!(wave.points, vec![(0.0, 0.0), (0.75, 0.0), (1.25, 1.8), (2.5, 1.8), (3.5, 0.0)]);
        assert_eq!(wave.alter("vd"), "alter @vd[pwl] = [ 0e0 0 7.5e-10 0 1.25e-9 1.8 2.5e-9 1.8 3.5e-9 0 ]");

        // A ramp that starts where the last one ends adds no flat point
        let joined = Wave::new(1.8).ramp(1.0, 1.0, 0.0).unwrap().ramp(2.0, 1.0, 1.8).unwrap();
        assert_eq!(joined.points.len(), 4);
    }

    #[test]
    fn overlapping_or_empty_ramps_are_refused() {
        eprintln!("latch: a ramp that starts before the previous one ends, or has no length, fails");
        let wave = Wave::new(0.0).ramp(1.0, 1.0, 1.8).unwrap();
        assert!(wave.clone().ramp(1.9, 1.0, 0.0).unwrap_err().to_string().contains("overlaps"));
        assert!(wave.clone().ramp(3.0, 0.0, 0.0).is_err());
        assert!(Wave::new(0.0).ramp(0.1, 1.0, 1.8).is_err());

        eprintln!("latch: an overlap of half a femtosecond is joined, one of 2 fs is refused");
        let joined = wave.clone().ramp(1.9999995, 1.0, 0.0).unwrap();
        assert_eq!(joined.points, vec![(0.0, 0.0), (0.5, 0.0), (1.5, 1.8), (2.4999995, 0.0)]);
        assert!(wave.ramp(1.999998, 1.0, 0.0).is_err());
    }

    const LATCH_SPICE: &str = ".subckt nokit_latch D G VGND VNB VPB VPWR Q
X1 VPWR s_1# Q VPB nokit_pfet w=1 l=0.15
X2 Q s_1# VGND VNB nokit_nfet w=0.65 l=0.15
X3 s_1# D VGND VNB nokit_nfet w=0.42 l=0.15
.ends
";

    #[test]
    fn storage_node_is_the_output_stage_gate() {
        eprintln!("latch: the storage node of a fresh and of an aged netlist");
        let fresh = Subckt::find(LATCH_SPICE, "nokit_latch").unwrap();
        assert_eq!(storage_node(&fresh, "Q").unwrap(), "s_1#");
        let aged = crate::charz::netlist::aged(&fresh, crate::charz::netlist::GateShift { dvtp: 0.05, dvtn: 0.01 }).unwrap();
        let aged = Subckt::find(&aged, "nokit_latch").unwrap();
        assert!(aged.devices.iter().all(|d| d.gate != "s_1#"));
        assert_eq!(storage_node(&aged, "Q").unwrap(), "s_1#");

        eprintln!("latch: an output without a driver, or driven from two gates, fails");
        assert!(storage_node(&fresh, "X").unwrap_err().to_string().contains("no device"));
        let split = Subckt::find(&LATCH_SPICE.replace("X2 Q s_1#", "X2 Q D"), "nokit_latch").unwrap();
        assert!(storage_node(&split, "Q").unwrap_err().to_string().contains("not one storage node"));
    }

    #[test]
    fn step_limit_follows_the_fastest_ramp() {
        eprintln!("latch: a tenth of the fastest ramp, never above 2 ps");
        let slow = Ramps { rise: 2.5, fall: 2.4 };
        let fast = Ramps { rise: 0.0167, fall: 0.012 };
        assert_eq!(step_limit(&[slow]), MAX_STEP);
        assert!((step_limit(&[slow, fast]) - 1.2e-12).abs() < 1e-18);
        assert!((step_limit(&[fast, slow]) - 1.2e-12).abs() < 1e-18);
    }
}
