// Id-Vg shift-method study

use crate::kit::{Device, Kit, Subckt};
use crate::monitor::shift::{self, Shift};
use crate::sim::deck::render;
use crate::sim::job::{Job, Measure, Outcome};
use crate::sim::pool::Pool;
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt::Write as _;

const TEMPLATE: &str = include_str!("../../decks/idvg.sp");

pub const VDD: f64 = 1.8;
pub const DRAINS: [f64; 2] = [0.05, 1.8];
pub const SHIFTS: [f64; 4] = [-0.1, -0.05, 0.05, 0.1];
pub const STEP: f64 = 1e-3;
/// Largest threshold error, in volts, of an equivalent method
pub const LIMIT: f64 = 1e-3;
const CURRENT_PER_SQUARE: f64 = 100e-9;
const CAVEAT_GATES: [f64; 2] = [1.8, 1.2];

/// Table 1 of "NBTI Degradation and Recovery Measurement by Subthreshold Leakage Current", section 2
pub const NBTI_SHIFT: f64 = 0.02;
pub const NBTI_ON: f64 = 0.0173;
pub const NBTI_LEAKAGE: f64 = 0.313;
/// pfet |Vgs| at which the channel's subthreshold current is well above the leakage floor of the curve
pub const SUBTHRESHOLD_VGS: f64 = 0.4;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "kebab-case")]
pub enum Method {
    GateSeries,
    Delvto,
}

pub const METHODS: [Method; 2] = [Method::GateSeries, Method::Delvto];

impl Method {
    pub fn name(self) -> &'static str {
        match self {
            Method::GateSeries => "gate-series source",
            Method::Delvto => "BSIM4 delvto",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "kebab-case")]
pub enum Transistor {
    Pfet,
    Nfet,
}

pub const TRANSISTORS: [Transistor; 2] = [Transistor::Pfet, Transistor::Nfet];

impl Transistor {
    pub fn model(self) -> &'static str {
        match self {
            Transistor::Pfet => "sky130_fd_pr__pfet_01v8_hvt",
            Transistor::Nfet => "sky130_fd_pr__nfet_01v8",
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Transistor::Pfet => "pfet_01v8_hvt",
            Transistor::Nfet => "nfet_01v8",
        }
    }

    /// Width and length in µm
    pub fn size(self) -> (f64, f64) {
        match self {
            Transistor::Pfet => (0.84, 0.15),
            Transistor::Nfet => (0.42, 0.15),
        }
    }

    /// Constant-current threshold criterion, in amperes
    pub fn target(self) -> f64 {
        let (width, length) = self.size();
        CURRENT_PER_SQUARE * width / length
    }

    /// One-device wrapper cell, written as the kit cells write their devices
    fn cell(self) -> Subckt {
        let (width, length) = self.size();
        let name = match self {
            Transistor::Pfet => "zr_pfet",
            Transistor::Nfet => "zr_nfet",
        };
        Subckt {
            name: name.to_string(),
            ports: ["d", "g", "s", "b"].map(String::from).to_vec(),
            devices: vec![Device {
                name: "X0".to_string(),
                drain: "d".to_string(),
                gate: "g".to_string(),
                source: "s".to_string(),
                bulk: "b".to_string(),
                model: self.model().to_string(),
                params: format!("w={:.0}u l={:.0}u", width * 1e6, length * 1e6),
            }],
            sources: vec![],
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "kebab-case")]
pub enum Extraction {
    ConstantCurrent,
    MaxGm,
}

pub const EXTRACTIONS: [Extraction; 2] = [Extraction::ConstantCurrent, Extraction::MaxGm];

impl Extraction {
    pub fn name(self) -> &'static str {
        match self {
            Extraction::ConstantCurrent => "constant current",
            Extraction::MaxGm => "maximum gm",
        }
    }
}

/// One device of the deck: its instance and the drain source that measures it
struct Placement {
    transistor: Transistor,
    drain: f64,
    instance: &'static str,
    source: &'static str,
}

const PLACEMENTS: [Placement; 4] = [
    Placement { transistor: Transistor::Pfet, drain: DRAINS[0], instance: "xp_low", source: "vp_low" },
    Placement { transistor: Transistor::Pfet, drain: DRAINS[1], instance: "xp_high", source: "vp_high" },
    Placement { transistor: Transistor::Nfet, drain: DRAINS[0], instance: "xn_low", source: "vn_low" },
    Placement { transistor: Transistor::Nfet, drain: DRAINS[1], instance: "xn_high", source: "vn_high" },
];

impl Placement {
    /// The BSIM4 instance inside the kit's device subcircuit
    fn delvto(&self) -> String {
        format!("@m.{}.x0.m{}[delvto]", self.instance, self.transistor.model())
    }

    fn current(&self) -> String {
        format!("i({})", self.source)
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct KitDelvto {
    pub transistor: Transistor,
    pub value: f64,
}

/// Threshold magnitudes in volts at one shift
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ThresholdShift {
    pub method: Method,
    pub transistor: Transistor,
    pub drain: f64,
    pub extraction: Extraction,
    pub shift: f64,
    pub fresh: f64,
    pub shifted: f64,
    /// Threshold movement minus the applied shift
    pub error: f64,
}

/// Error of largest magnitude over the shifts, in volts
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct WorstError {
    pub method: Method,
    pub transistor: Transistor,
    pub drain: f64,
    pub extraction: Extraction,
    pub error: f64,
    pub shift: f64,
}

/// Relative drain-current change at |Vds| = 1.8 V
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CurrentChange {
    pub transistor: Transistor,
    pub vgs: f64,
    pub shift: f64,
    pub gate_series: f64,
    pub delvto: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "kebab-case")]
pub enum NbtiCurrent {
    On,
    Leakage,
    Subthreshold,
}

impl NbtiCurrent {
    pub fn vgs(self) -> f64 {
        match self {
            NbtiCurrent::On => VDD,
            NbtiCurrent::Leakage => 0.0,
            NbtiCurrent::Subthreshold => SUBTHRESHOLD_VGS,
        }
    }

    /// Table 1 entry the current is set beside
    pub fn reference(self) -> f64 {
        match self {
            NbtiCurrent::On => NBTI_ON,
            NbtiCurrent::Leakage | NbtiCurrent::Subthreshold => NBTI_LEAKAGE,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            NbtiCurrent::On => "on-current",
            NbtiCurrent::Leakage => "leakage current",
            NbtiCurrent::Subthreshold => "subthreshold current",
        }
    }
}

/// pfet current change at |Vds| = 1.8 V and the reference's shift, beside its Table 1
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct NbtiRow {
    pub current: NbtiCurrent,
    pub vgs: f64,
    /// Fresh |Id| in amperes
    pub fresh: f64,
    pub gate_series: f64,
    pub delvto: f64,
    /// |ΔI/I| of the reference
    pub reference: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StudyResult {
    pub step: f64,
    pub kit_delvto: Vec<KitDelvto>,
    pub shifts: Vec<ThresholdShift>,
    pub worst: Vec<WorstError>,
    pub verdict: Option<Method>,
    pub caveat: Vec<CurrentChange>,
    pub nbti: Vec<NbtiRow>,
}

/// Sweep curves of one job, by (transistor, drain index)
struct Sweep {
    method: Method,
    shift: f64,
    curves: BTreeMap<(Transistor, usize), (Vec<f64>, Vec<f64>)>,
    delvto: Vec<(Transistor, f64)>,
}

impl Sweep {
    fn curve(&self, transistor: Transistor, drain: f64) -> &(Vec<f64>, Vec<f64>) {
        let index = DRAINS.iter().position(|&d| d == drain).unwrap();
        &self.curves[&(transistor, index)]
    }
}

/// Fill the Id-Vg template for one method
pub fn deck(kit: &Kit, method: Method) -> Result<String> {
    let shift = match method {
        Method::GateSeries => Shift::Global,
        Method::Delvto => Shift::None,
    };
    let mut cells = String::new();
    for transistor in TRANSISTORS {
        let cell = transistor.cell();
        cells.push_str(&shift::derive(&cell, &cell.name, 1, 1, shift));
    }
    let (sources, probes) = match method {
        Method::GateSeries => (shift::shift_sources(), String::new()),
        Method::Delvto => (String::new(), PLACEMENTS.iter().map(|p| p.delvto()).collect::<Vec<_>>().join(" ")),
    };
    let volts = |value: f64| format!("{value:.3}");
    render(
        TEMPLATE,
        &[
            ("method", method.name().to_string()),
            ("models", kit.include_lines()),
            ("cells", cells),
            ("shift_sources", sources),
            ("vdd", volts(VDD)),
            ("p_low_drain", volts(VDD - DRAINS[0])),
            ("p_high_drain", volts(VDD - DRAINS[1])),
            ("n_low_drain", volts(DRAINS[0])),
            ("n_high_drain", volts(DRAINS[1])),
            ("pfet", Transistor::Pfet.cell().name),
            ("nfet", Transistor::Nfet.cell().name),
            ("probes", probes),
        ],
    )
}

/// Alter commands that shift both devices by the same amount
pub fn alters(method: Method, shift: f64) -> Vec<String> {
    match method {
        Method::GateSeries => shift::shift_alters(shift, shift),
        Method::Delvto => {
            // Reload before every job, because a worker keeps the previous job's alters and these are relative
            let mut commands = vec!["reset".to_string()];
            if shift != 0.0 {
                for place in &PLACEMENTS {
                    let change = match place.transistor {
                        Transistor::Pfet => -shift,
                        Transistor::Nfet => shift,
                    };
                    let sign = if change < 0.0 { '-' } else { '+' };
                    let name = place.delvto();
                    commands.push(format!("alter {name} = {name} {sign} {:e}", change.abs()));
                }
            }
            commands
        }
    }
}

fn job(deck: &str, method: Method, shift: f64) -> Job {
    let mut vectors = vec!["v(g)".to_string()];
    vectors.extend(PLACEMENTS.iter().map(Placement::current));
    if method == Method::Delvto {
        vectors.extend(PLACEMENTS.iter().map(Placement::delvto));
    }
    Job {
        label: format!("Id-Vg with {} at {:+.0} mV", method.name(), shift * 1e3),
        deck: deck.to_string(),
        alters: alters(method, shift),
        measure: Measure::Vectors { analysis: format!("dc vg 0 {VDD} {STEP}"), vectors },
    }
}

fn vector<'a>(values: &'a BTreeMap<String, Vec<f64>>, name: &str) -> Result<&'a Vec<f64>> {
    values.get(name).ok_or_else(|| anyhow!("the sweep returned no {name}"))
}

/// Turn one job's vectors into |Vgs|-ordered magnitude curves
fn sweep(method: Method, shift: f64, outcome: &Outcome) -> Result<Sweep> {
    let values = outcome.vectors()?;
    let gate = vector(values, "v(g)")?;
    let mut curves = BTreeMap::new();
    let mut delvto = Vec::new();
    for place in &PLACEMENTS {
        let current = vector(values, &place.current())?;
        if current.len() != gate.len() {
            bail!("{} has {} points, v(g) has {}", place.current(), current.len(), gate.len());
        }

        // Order by |Vgs|, with the pMOS source at VDD
        let (vgs, id): (Vec<f64>, Vec<f64>) = match place.transistor {
            Transistor::Nfet => gate.iter().zip(current).map(|(g, i)| (*g, i.abs())).unzip(),
            Transistor::Pfet => gate.iter().zip(current).rev().map(|(g, i)| (VDD - g, i.abs())).unzip(),
        };
        let index = DRAINS.iter().position(|&d| d == place.drain).unwrap();
        curves.insert((place.transistor, index), (vgs, id));

        if method == Method::Delvto {
            let name = place.delvto();
            let read = vector(values, &name)?;
            let first = *read.first().ok_or_else(|| anyhow!("{name} is empty"))?;
            if read.iter().any(|v| *v != first) {
                bail!("{name} changes during the sweep");
            }
            delvto.push((place.transistor, first));
        }
    }
    Ok(Sweep { method, shift, curves, delvto })
}

/// The kit's own delvto of each device, the same on both of its instances
fn kit_delvto(fresh: &Sweep) -> Result<Vec<KitDelvto>> {
    let mut found = Vec::new();
    for transistor in TRANSISTORS {
        let values: Vec<f64> = fresh.delvto.iter().filter(|(t, _)| *t == transistor).map(|(_, v)| *v).collect();
        match values.as_slice() {
            [first, rest @ ..] if rest.iter().all(|v| v == first) => {
                found.push(KitDelvto { transistor, value: *first })
            }
            _ => bail!("the kit's delvto of {} differs between instances: {values:?}", transistor.name()),
        }
    }
    Ok(found)
}

/// Check that a shifted sweep's delvto is the kit's own value moved by the shift
fn check_delvto(kit: &[KitDelvto], sweep: &Sweep) -> Result<()> {
    for (transistor, value) in &sweep.delvto {
        let own = kit.iter().find(|k| k.transistor == *transistor).unwrap().value;
        let expected = match transistor {
            Transistor::Pfet => own - sweep.shift,
            Transistor::Nfet => own + sweep.shift,
        };
        if (value - expected).abs() > 1e-9 {
            bail!(
                "{} delvto is {value:e} V at a {:+.0} mV shift, not the kit's {own:e} V moved to {expected:e} V",
                transistor.name(),
                sweep.shift * 1e3
            );
        }
    }
    Ok(())
}

fn extract(extraction: Extraction, transistor: Transistor, curve: &(Vec<f64>, Vec<f64>)) -> Result<f64> {
    match extraction {
        Extraction::ConstantCurrent => threshold_constant_current(&curve.0, &curve.1, transistor.target()),
        Extraction::MaxGm => threshold_max_gm(&curve.0, &curve.1),
    }
}

fn relative(fresh: f64, shifted: f64) -> f64 {
    (shifted - fresh) / fresh
}

/// Run every sweep in one pool call and judge both methods
pub fn run(kit: &Kit, pool: &Pool) -> Result<StudyResult> {
    let mut shifts = vec![0.0];
    shifts.extend(SHIFTS);
    shifts.push(NBTI_SHIFT);

    // Build one deck per method and one job per shift
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    for method in METHODS {
        let text = deck(kit, method)?;
        for &shift in &shifts {
            jobs.push(job(&text, method, shift));
            keys.push((method, shift));
        }
    }
    let outcomes = pool.run("shift study", &jobs)?;
    let sweeps = keys
        .iter()
        .zip(&outcomes)
        .zip(&jobs)
        .map(|((&(method, shift), outcome), job)| sweep(method, shift, outcome).with_context(|| job.label.clone()))
        .collect::<Result<Vec<_>>>()?;
    let find = |method: Method, shift: f64| sweeps.iter().find(|s| s.method == method && s.shift == shift).unwrap();

    // Read the kit's delvto and check every altered one against it
    let kit_values = kit_delvto(find(Method::Delvto, 0.0))?;
    for sweep in sweeps.iter().filter(|s| s.method == Method::Delvto) {
        check_delvto(&kit_values, sweep)?;
    }

    // Extract thresholds and their errors
    let mut rows = Vec::new();
    let mut worst = Vec::new();
    for method in METHODS {
        let fresh_sweep = find(method, 0.0);
        for transistor in TRANSISTORS {
            for drain in DRAINS {
                for extraction in EXTRACTIONS {
                    let context = || {
                        format!("{} of {} at |Vds| = {drain} V, {}", extraction.name(), transistor.name(), method.name())
                    };
                    let fresh = extract(extraction, transistor, fresh_sweep.curve(transistor, drain))
                        .with_context(|| format!("{}, fresh", context()))?;
                    let mut largest: Option<WorstError> = None;
                    for shift in SHIFTS {
                        let shifted = extract(extraction, transistor, find(method, shift).curve(transistor, drain))
                            .with_context(|| format!("{}, {:+.0} mV", context(), shift * 1e3))?;
                        let error = shifted - fresh - shift;
                        if !error.is_finite() {
                            bail!("{}, {:+.0} mV: the threshold error is not a number", context(), shift * 1e3);
                        }
                        rows.push(ThresholdShift { method, transistor, drain, extraction, shift, fresh, shifted, error });
                        if largest.as_ref().is_none_or(|w| error.abs() > w.error.abs()) {
                            largest = Some(WorstError { method, transistor, drain, extraction, error, shift });
                        }
                    }
                    worst.extend(largest);
                }
            }
        }
    }

    // Compare strong-inversion currents of the two methods
    let on_current = |method: Method, shift: f64, transistor: Transistor, vgs: f64| -> Result<f64> {
        let (gates, currents) = find(method, shift).curve(transistor, DRAINS[1]);
        current_at(gates, currents, vgs)
    };
    let mut caveat = Vec::new();
    for transistor in TRANSISTORS {
        for vgs in CAVEAT_GATES {
            for shift in SHIFTS {
                let change = |method| -> Result<f64> {
                    Ok(relative(on_current(method, 0.0, transistor, vgs)?, on_current(method, shift, transistor, vgs)?))
                };
                caveat.push(CurrentChange {
                    transistor,
                    vgs,
                    shift,
                    gate_series: change(Method::GateSeries)?,
                    delvto: change(Method::Delvto)?,
                });
            }
        }
    }

    // Set the pfet beside the reference's Table 1
    let pfet_change = |method, vgs| -> Result<f64> {
        Ok(relative(
            on_current(method, 0.0, Transistor::Pfet, vgs)?,
            on_current(method, NBTI_SHIFT, Transistor::Pfet, vgs)?,
        ))
    };
    let mut nbti = Vec::new();
    for current in [NbtiCurrent::On, NbtiCurrent::Leakage, NbtiCurrent::Subthreshold] {
        let vgs = current.vgs();
        nbti.push(NbtiRow {
            current,
            vgs,
            fresh: on_current(Method::GateSeries, 0.0, Transistor::Pfet, vgs)?,
            gate_series: pfet_change(Method::GateSeries, vgs)?,
            delvto: pfet_change(Method::Delvto, vgs)?,
            reference: current.reference(),
        });
    }

    let mut result = StudyResult {
        step: STEP,
        kit_delvto: kit_values,
        shifts: rows,
        worst,
        verdict: None,
        caveat,
        nbti,
    };
    result.verdict = result.selected().ok();
    Ok(result)
}

/// Refuse a curve that the extractions cannot use
fn check_curve(vg: &[f64], id: &[f64]) -> Result<()> {
    if vg.len() != id.len() {
        bail!("the curve has {} gate voltages but {} currents", vg.len(), id.len());
    }
    if vg.len() < 3 {
        bail!("the curve has {} points, fewer than 3", vg.len());
    }
    for (index, (v, i)) in vg.iter().zip(id).enumerate() {
        if !v.is_finite() || !i.is_finite() {
            bail!("point {index} of the curve is not a number ({v}, {i})");
        }
        if *i < 0.0 {
            bail!("point {index} has a negative current magnitude ({i:e} A)");
        }
    }
    if let Some(index) = vg.windows(2).position(|w| w[1] <= w[0]) {
        bail!("the gate voltage does not rise between points {index} and {}", index + 1);
    }
    Ok(())
}

/// |Vgs| where |Id| first reaches the target, interpolated in log|Id| between sweep points
pub fn threshold_constant_current(vg: &[f64], id: &[f64], target: f64) -> Result<f64> {
    check_curve(vg, id)?;
    if !(target.is_finite() && target > 0.0) {
        bail!("the target current {target:e} A is not a positive number");
    }
    let Some(index) = id.iter().position(|&i| i >= target) else {
        let top = id.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
        bail!("the target current {target:e} A is above the curve's maximum {top:e} A");
    };
    if index == 0 {
        bail!("the curve starts at {:e} A, already above the target current {target:e} A", id[0]);
    }
    let (low, high) = (id[index - 1], id[index]);
    let fraction = if low > 0.0 {
        (target / low).ln() / (high / low).ln()
    } else {
        (target - low) / (high - low)
    };
    Ok(vg[index - 1] + fraction * (vg[index] - vg[index - 1]))
}

/// Linear-extrapolation threshold: the tangent at the largest gm, taken to zero current
pub fn threshold_max_gm(vg: &[f64], id: &[f64]) -> Result<f64> {
    check_curve(vg, id)?;

    // Differentiate centrally, so gm[j] belongs to point j + 1
    let gm: Vec<f64> = (1..vg.len() - 1).map(|k| (id[k + 1] - id[k - 1]) / (vg[k + 1] - vg[k - 1])).collect();
    let mut peak = 0;
    for (j, value) in gm.iter().enumerate() {
        if *value > gm[peak] {
            peak = j;
        }
    }
    if gm[peak] <= 0.0 {
        bail!("the current never rises, so gm has no maximum");
    }
    if peak == 0 || peak == gm.len() - 1 {
        bail!("gm is largest at the end of the sweep (|Vgs| = {} V), not inside it", vg[peak + 1]);
    }

    // Place the peak on a parabola through its neighbours
    let k = peak + 1;
    let (before, after) = (vg[k - 1] - vg[k], vg[k + 1] - vg[k]);
    let parabola = |low: f64, middle: f64, high: f64| {
        let det = before * after * (before - after);
        let a = ((low - middle) * after - (high - middle) * before) / det;
        let b = ((high - middle) * before * before - (low - middle) * after * after) / det;
        (a, b)
    };
    let (a, b) = parabola(gm[peak - 1], gm[peak], gm[peak + 1]);
    let offset = if a < 0.0 { (-b / (2.0 * a)).clamp(before, after) } else { 0.0 };
    let slope = gm[peak] + offset * (b + a * offset);
    let (a, b) = parabola(id[k - 1], id[k], id[k + 1]);
    let current = id[k] + offset * (b + a * offset);
    Ok(vg[k] + offset - current / slope)
}

/// Current at one |Vgs|, linearly interpolated, with the sweep ends matched to 1 µV
fn current_at(vg: &[f64], id: &[f64], at: f64) -> Result<f64> {
    check_curve(vg, id)?;
    let last = vg.len() - 1;
    if (at - vg[0]).abs() <= 1e-6 {
        return Ok(id[0]);
    }
    if (at - vg[last]).abs() <= 1e-6 {
        return Ok(id[last]);
    }
    let index = vg
        .windows(2)
        .position(|w| w[0] <= at && at <= w[1])
        .ok_or_else(|| anyhow!("|Vgs| = {at} V is outside the sweep ({} to {} V)", vg[0], vg[last]))?;
    let fraction = (at - vg[index]) / (vg[index + 1] - vg[index]);
    Ok(id[index] + fraction * (id[index + 1] - id[index]))
}

impl StudyResult {
    /// Largest error magnitude of a method over every case, in volts
    pub fn worst_of(&self, method: Method) -> Option<f64> {
        self.worst.iter().filter(|w| w.method == method).map(|w| w.error.abs()).reduce(f64::max)
    }

    /// True when every device, drain voltage and extraction of the method is within the limit
    pub fn equivalent(&self, method: Method) -> bool {
        let covered = TRANSISTORS.iter().all(|&t| {
            DRAINS.iter().all(|&d| {
                EXTRACTIONS.iter().all(|&e| {
                    self.worst
                        .iter()
                        .any(|w| w.method == method && w.transistor == t && w.drain == d && w.extraction == e)
                })
            })
        });
        covered && self.worst.iter().filter(|w| w.method == method).all(|w| w.error.abs() <= LIMIT)
    }

    /// The gate-series source when it is equivalent, else delvto when it is
    pub fn selected(&self) -> Result<Method> {
        if let Some(method) = METHODS.into_iter().find(|&m| self.equivalent(m)) {
            return Ok(method);
        }
        let shown = |method| self.worst_of(method).map_or("no result".to_string(), |e| format!("{:.3} mV", e * 1e3));
        bail!(
            "no shift method moves the threshold by the applied shift within {} mV (worst: gate-series source {}, delvto {})",
            LIMIT * 1e3,
            shown(Method::GateSeries),
            shown(Method::Delvto)
        )
    }

    /// The whole reports/shift_method.md
    pub fn markdown(&self, command: &str) -> String {
        let mut text = String::new();
        let percent = |ratio: f64| format!("{:+.2} %", ratio * 100.0);
        let shift_list = list(&SHIFTS.map(|s| format!("{:+.0}", s * 1e3)));
        let selected = self.selected();
        let verdict = match &selected {
            Ok(method) => format!("The {} is selected.", method.name()),
            Err(_) => "Neither method is equivalent to a threshold shift, so no method is selected and the flow stops."
                .to_string(),
        };

        // Method
        let _ = writeln!(text, "# Threshold-shift method\n");
        let _ = writeln!(
            text,
            "A threshold shift is applied to a transistor with a voltage source in series with its gate. The \
             pMOS internal gate is the external gate plus ΔVtp, and the nMOS internal gate is the external gate \
             minus ΔVtn, so a positive shift makes either device slower. The source is placed in the netlist \
             that is simulated, which is why it is preferred to a BSIM4 `delvto` change, which can only be made \
             on a kit device with `alter`. Either method may be used only when it moves the device threshold by \
             the applied shift. {verdict}\n"
        );

        // Study set-up
        let _ = writeln!(text, "## Study\n");
        let (pfet_width, pfet_length) = Transistor::Pfet.size();
        let (nfet_width, nfet_length) = Transistor::Nfet.size();
        let _ = writeln!(
            text,
            "A single sky130_fd_pr__pfet_01v8_hvt (W = {pfet_width} µm, L = {pfet_length} µm) and a single \
             sky130_fd_pr__nfet_01v8 (W = {nfet_width} µm, L = {nfet_length} µm) are swept in Id–Vg with the tt \
             models at 25 °C, the temperature of the kit's tt_025C_1v80 library. Source and bulk are tied to the rail (0 V for the \
             nMOS, {VDD} V for the pMOS), and the gate is swept from 0 to {VDD} V in {:.0} mV steps at |Vds| = {} V \
             and {} V. Each device is swept fresh and at shifts of {shift_list} mV with each method.\n",
            self.step * 1e3,
            DRAINS[0],
            DRAINS[1]
        );
        let _ = writeln!(
            text,
            "The kit already sets a `delvto` in each device subcircuit. The `delvto` method therefore reads the \
             kit value from the device and alters it to the kit value minus ΔVtp for the pMOS (vth0 is negative) \
             and to the kit value plus ΔVtn for the nMOS. The circuit is reset before each `delvto` sweep, and \
             the altered value is read back during the sweep and checked against the kit value and the shift. \
             The kit values read were as follows.\n"
        );
        let _ = writeln!(text, "| device | kit delvto (mV) |\n|---|---|");
        for kit in &self.kit_delvto {
            let _ = writeln!(text, "| {} | {} |", kit.transistor.name(), millivolts(kit.value));
        }
        let _ = writeln!(text);

        // Extraction rules
        let _ = writeln!(text, "## Threshold extraction\n");
        let _ = writeln!(
            text,
            "Thresholds are extracted as magnitudes from every curve at both drain voltages, in two ways:\n\n\
             - Constant current: the |Vgs| at which |Id| = 100 nA·W/L ({:.0} nA for the pfet, {:.0} nA for the \
             nfet), interpolated in log|Id| between sweep points.\n\
             - Maximum gm: the tangent to |Id| at the largest gm = d|Id|/d|Vgs|, extended to zero current. The gm \
             peak is placed on a parabola through its neighbouring points. At |Vds| = {} V the same tangent to \
             |Id| is used (not to its square root), and the Vds/2 term of the linear-region definition is left \
             out at both drain voltages, because neither changes a threshold shift.\n",
            Transistor::Pfet.target() * 1e9,
            Transistor::Nfet.target() * 1e9,
            DRAINS[1]
        );
        let _ = writeln!(text, "The fresh thresholds are:\n");
        let _ = writeln!(text, "| device | \\|Vds\\| (V) | constant current (V) | maximum gm (V) |\n|---|---|---|---|");
        for transistor in TRANSISTORS {
            for drain in DRAINS {
                let fresh = |extraction| {
                    self.shifts
                        .iter()
                        .find(|r| {
                            r.method == Method::GateSeries
                                && r.transistor == transistor
                                && r.drain == drain
                                && r.extraction == extraction
                        })
                        .map_or("none".to_string(), |r| format!("{:.4}", r.fresh))
                };
                let _ = writeln!(
                    text,
                    "| {} | {drain} | {} | {} |",
                    transistor.name(),
                    fresh(Extraction::ConstantCurrent),
                    fresh(Extraction::MaxGm)
                );
            }
        }
        let _ = writeln!(text);

        // Worst errors per method
        let _ = writeln!(text, "## Threshold errors\n");
        let _ = writeln!(
            text,
            "The error is the change of the threshold magnitude minus the applied shift. A positive ΔVtp raises \
             the pMOS threshold magnitude and a positive ΔVtn raises the nMOS threshold. Each table gives the \
             error of largest magnitude over the four shifts and the shift at which it occurs.\n"
        );
        for method in METHODS {
            let _ = writeln!(text, "### {}\n", capitalised(method.name()));
            let _ = writeln!(
                text,
                "| device | \\|Vds\\| (V) | constant current (mV) | at shift (mV) | maximum gm (mV) | at shift (mV) |\n\
                 |---|---|---|---|---|---|"
            );
            for transistor in TRANSISTORS {
                for drain in DRAINS {
                    let cell = |extraction| {
                        self.worst
                            .iter()
                            .find(|w| {
                                w.method == method
                                    && w.transistor == transistor
                                    && w.drain == drain
                                    && w.extraction == extraction
                            })
                            .map_or("none | none".to_string(), |w| {
                                format!("{} | {:+.0}", millivolts(w.error), w.shift * 1e3)
                            })
                    };
                    let _ = writeln!(
                        text,
                        "| {} | {drain} | {} | {} |",
                        transistor.name(),
                        cell(Extraction::ConstantCurrent),
                        cell(Extraction::MaxGm)
                    );
                }
            }
            let _ = writeln!(text);
        }

        // Verdict
        let _ = writeln!(text, "## Verdict\n");
        let _ = writeln!(
            text,
            "A method is equivalent to a threshold shift when every error above, for every shift, device, drain \
             voltage and extraction, is within {} mV. The gate-series source is selected when it is equivalent, \
             and `delvto` only when the gate-series source is not.\n",
            LIMIT * 1e3
        );
        let _ = writeln!(text, "| method | worst error (mV) | equivalent |\n|---|---|---|");
        for method in METHODS {
            let worst = self.worst_of(method).map_or("none".to_string(), |e| {
                if e != 0.0 && e < 5e-7 { format!("{:.1e}", e * 1e3) } else { format!("{:.3}", e * 1e3) }
            });
            let equivalent = if self.equivalent(method) { "yes" } else { "no" };
            let _ = writeln!(text, "| {} | {worst} | {equivalent} |", method.name());
        }
        let _ = writeln!(text, "\n{verdict}");
        if matches!(selected, Ok(Method::GateSeries)) {
            let _ = writeln!(
                text,
                "Note that the gate-series shifts are whole multiples of the sweep step, so each shifted curve \
                 samples the fresh device at the same internal gate voltages."
            );
        }
        let _ = writeln!(text);

        // Strong-inversion caveat
        let _ = writeln!(text, "## Strong-inversion caveat\n");
        let _ = writeln!(
            text,
            "BSIM4 adds `delvto` to vth0 and also to the flat-band voltage, which other terms of the model use, so \
             a `delvto` shift changes more than the threshold. You should expect the current of a shifted device \
             in strong inversion to differ between the two methods by the amounts below. Each entry is the \
             relative change of |Id| from the fresh device at |Vds| = {} V.\n",
            DRAINS[1]
        );
        let _ = writeln!(
            text,
            "| device | \\|Vgs\\| (V) | shift (mV) | gate-series source | delvto | delvto minus gate-series |\n\
             |---|---|---|---|---|---|"
        );
        for row in &self.caveat {
            let _ = writeln!(
                text,
                "| {} | {} | {:+.0} | {} | {} | {} |",
                row.transistor.name(),
                row.vgs,
                row.shift * 1e3,
                percent(row.gate_series),
                percent(row.delvto),
                percent(row.delvto - row.gate_series)
            );
        }
        let _ = writeln!(text);

        // NBTI reference, compared and never judged
        let _ = writeln!(text, "## Comparison with the NBTI reference\n");
        let _ = writeln!(
            text,
            "This comparison is for orientation only and is never judged. Table 1 of \"NBTI Degradation and \
             Recovery Measurement by Subthreshold Leakage Current\" (section 2) gives the relative change of the \
             on-current and of the subthreshold leakage current for ΔVth = {:.0} mV on a 65 nm bulk process. \
             The pfet_01v8_hvt is set beside it at ΔVtp = {:+.0} mV and |Vds| = {VDD} V. Both currents fall when \
             the threshold magnitude rises, and the reference gives the size of the change.\n",
            NBTI_SHIFT * 1e3,
            NBTI_SHIFT * 1e3
        );
        let _ = writeln!(
            text,
            "| current | \\|Vgs\\| (V) | fresh \\|Id\\| | reference \\|ΔI/I\\| | gate-series source ΔI/I | delvto ΔI/I |\n\
             |---|---|---|---|---|---|"
        );
        for row in &self.nbti {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} % | {} | {} |",
                row.current.name(),
                row.vgs,
                amperes(row.fresh),
                (row.reference * 1e4).round() / 100.0,
                percent(row.gate_series),
                percent(row.delvto)
            );
        }
        let _ = writeln!(
            text,
            "\nNote that the drain current at Vgs = 0 sits on the leakage floor of the curve, so it barely \
             follows the threshold. It is the whole drain current, which contains junction and gate-dependent \
             leakage as well as channel current, and the gate-series source moves the gate voltage that the \
             gate-dependent part follows. The subthreshold current at |Vgs| = {SUBTHRESHOLD_VGS} V is far above \
             that floor and is the channel current that the reference's leakage measurement relies on.\n"
        );

        // Scope of the run
        let _ = writeln!(text, "## Scope\n");
        let _ = writeln!(
            text,
            "Only the tt models at 25 °C and the two device sizes above were simulated. Other corners, \
             temperatures, sizes and bulk biases were not run. The {:+.0} mV sweeps enter the NBTI comparison \
             only.\n",
            NBTI_SHIFT * 1e3
        );
        let _ = writeln!(text, "Run: {command}");
        text
    }
}

/// Millivolts with three decimals and no negative zero
fn millivolts(volts: f64) -> String {
    let text = format!("{:+.3}", volts * 1e3);
    if text == "-0.000" { "+0.000".to_string() } else { text }
}

fn amperes(value: f64) -> String {
    match value.abs() {
        v if v >= 1e-6 => format!("{:.2} µA", value * 1e6),
        v if v >= 1e-9 => format!("{:.2} nA", value * 1e9),
        _ => format!("{:.2} pA", value * 1e12),
    }
}

/// "a, b, c and d"
fn list(items: &[String]) -> String {
    match items.split_last() {
        Some((last, rest)) if !rest.is_empty() => format!("{} and {last}", rest.join(", ")),
        Some((last, _)) => last.clone(),
        None => String::new(),
    }
}

fn capitalised(text: &str) -> String {
    let mut characters = text.chars();
    match characters.next() {
        Some(first) => first.to_uppercase().chain(characters).collect(),
        None => String::new(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const STEP_TEST: f64 = 1e-3;

    /// Square law with mobility degradation: Id = k x² / (1 + θx)², x = Vgs - Vt
    fn square_law(vt: f64, offset: f64) -> (Vec<f64>, Vec<f64>) {
        let (k, theta) = (1e-4, 1.0);
        let vg: Vec<f64> = (0..=1800).map(|i| i as f64 * STEP_TEST).collect();
        let id = vg
            .iter()
            .map(|v| {
                let x = (v - vt - offset).max(0.0);
                k * x * x / ((1.0 + theta * x) * (1.0 + theta * x))
            })
            .collect();
        (vg, id)
    }

    #[test]
    fn square_law_thresholds_match_the_hand_values() {
        let (vg, id) = square_law(0.4, 0.0);

        // sqrt(1e-6 / 1e-4) = 0.1 = x / (1 + x), so x = 1/9
        let constant = threshold_constant_current(&vg, &id, 1e-6).unwrap();
        assert!((constant - (0.4 + 1.0 / 9.0)).abs() < 1e-5, "{constant}");

        // gm peaks at x = 1/(2θ) and its tangent reaches zero at x = 1/(8θ)
        let extrapolated = threshold_max_gm(&vg, &id).unwrap();
        assert!((extrapolated - 0.525).abs() < 1e-6, "{extrapolated}");
    }

    #[test]
    fn a_50_mv_shift_moves_both_thresholds_by_50_mv() {
        let (vg, fresh) = square_law(0.4, 0.0);
        let (_, shifted) = square_law(0.4, 0.05);
        let moved = threshold_constant_current(&vg, &shifted, 1e-6).unwrap()
            - threshold_constant_current(&vg, &fresh, 1e-6).unwrap();
        assert!((moved - 0.05).abs() < 1e-9, "{moved}");
        let moved = threshold_max_gm(&vg, &shifted).unwrap() - threshold_max_gm(&vg, &fresh).unwrap();
        assert!((moved - 0.05).abs() < 1e-9, "{moved}");
    }

    #[test]
    fn targets_outside_the_curve_fail() {
        let (vg, id) = square_law(0.4, 0.0);
        let top = id.iter().cloned().fold(0.0, f64::max);
        assert!(threshold_constant_current(&vg, &id, top).is_ok());
        let error = threshold_constant_current(&vg, &id, top * (1.0 + 1e-9)).unwrap_err().to_string();
        assert!(error.contains("above the curve's maximum"), "{error}");

        // A curve that starts above the target
        let raised: Vec<f64> = id.iter().map(|i| i + 1e-6).collect();
        assert!(threshold_constant_current(&vg, &raised, 1e-7).is_err());
        assert!(threshold_constant_current(&vg, &id, 0.0).is_err());
        assert!(threshold_constant_current(&vg, &id, f64::NAN).is_err());
    }

    #[test]
    fn garbled_curves_fail() {
        let (vg, id) = square_law(0.4, 0.0);
        let extract_both = |vg: &[f64], id: &[f64]| {
            (threshold_constant_current(vg, id, 1e-6).is_err(), threshold_max_gm(vg, id).is_err())
        };

        // Not a number
        let mut broken = id.clone();
        broken[700] = f64::NAN;
        assert_eq!(extract_both(&vg, &broken), (true, true));

        // Gate voltage out of order, then repeated
        let mut swapped = vg.clone();
        swapped.swap(300, 301);
        assert_eq!(extract_both(&swapped, &id), (true, true));
        let mut repeated = vg.clone();
        repeated[301] = repeated[300];
        assert_eq!(extract_both(&repeated, &id), (true, true));

        // Too short, mismatched or negative
        assert_eq!(extract_both(&vg[..2], &id[..2]), (true, true));
        assert_eq!(extract_both(&vg, &id[..100]), (true, true));
        let negative: Vec<f64> = id.iter().map(|i| -i).collect();
        assert_eq!(extract_both(&vg, &negative), (true, true));
    }

    #[test]
    fn gm_without_an_inner_peak_fails() {
        // Pure square law: gm still rises at the end of the sweep
        let vg: Vec<f64> = (0..=1800).map(|i| i as f64 * STEP_TEST).collect();
        let id: Vec<f64> = vg.iter().map(|v| 1e-4 * (v - 0.4f64).max(0.0).powi(2)).collect();
        let error = threshold_max_gm(&vg, &id).unwrap_err().to_string();
        assert!(error.contains("end of the sweep"), "{error}");
        assert!(threshold_max_gm(&vg, &vec![1e-9; vg.len()]).is_err());
    }

    fn result(gate_series: f64, delvto: f64) -> StudyResult {
        let mut worst = Vec::new();
        for (method, error) in [(Method::GateSeries, gate_series), (Method::Delvto, delvto)] {
            for transistor in TRANSISTORS {
                for drain in DRAINS {
                    for extraction in EXTRACTIONS {
                        worst.push(WorstError { method, transistor, drain, extraction, error: 0.0, shift: 0.05 });
                    }
                }
            }

            // Put the error on one case only, with a sign that differs by method
            let index = worst.len() - 3;
            worst[index].error = if method == Method::GateSeries { error } else { -error };
        }
        StudyResult {
            step: STEP,
            kit_delvto: vec![],
            shifts: vec![],
            worst,
            verdict: None,
            caveat: vec![],
            nbti: vec![],
        }
    }

    #[test]
    fn gate_series_is_preferred_when_both_are_equivalent() {
        assert_eq!(result(0.999e-3, 0.999e-3).selected().unwrap(), Method::GateSeries);
        assert_eq!(result(0.999e-3, 1.001e-3).selected().unwrap(), Method::GateSeries);
        assert_eq!(result(0.0, 0.0).selected().unwrap(), Method::GateSeries);
    }

    #[test]
    fn delvto_is_selected_only_when_the_source_fails() {
        assert_eq!(result(1.001e-3, 0.999e-3).selected().unwrap(), Method::Delvto);
        assert_eq!(result(-1.001e-3, 0.0).selected().unwrap(), Method::Delvto);
    }

    #[test]
    fn no_equivalent_method_is_an_error() {
        let error = result(1.001e-3, 1.001e-3).selected().unwrap_err().to_string();
        assert!(error.contains("1.001 mV"), "{error}");
        assert!(result(f64::NAN, 2e-3).selected().is_err());

        // A method with a missing case is never equivalent
        let mut partial = result(0.0, 0.0);
        partial.worst.retain(|w| !(w.method == Method::GateSeries && w.extraction == Extraction::MaxGm));
        assert_eq!(partial.selected().unwrap(), Method::Delvto);
        partial.worst.retain(|w| w.method != Method::Delvto);
        assert!(partial.selected().is_err());
    }

    #[test]
    fn delvto_alters_keep_the_kit_value() {
        let commands = alters(Method::Delvto, 0.05);
        assert_eq!(commands[0], "reset");
        assert!(commands.contains(
            &"alter @m.xp_low.x0.msky130_fd_pr__pfet_01v8_hvt[delvto] = \
              @m.xp_low.x0.msky130_fd_pr__pfet_01v8_hvt[delvto] - 5e-2"
                .to_string()
        ));
        assert!(commands.contains(
            &"alter @m.xn_high.x0.msky130_fd_pr__nfet_01v8[delvto] = @m.xn_high.x0.msky130_fd_pr__nfet_01v8[delvto] + 5e-2"
                .to_string()
        ));
        assert_eq!(alters(Method::Delvto, 0.0), ["reset"]);
        assert_eq!(alters(Method::GateSeries, -0.1), shift::shift_alters(-0.1, -0.1));
    }

    #[test]
    fn markdown_names_the_verdict_and_the_command() {
        let text = result(0.0, 2e-3).markdown("zigringvth shift-study");
        assert!(text.starts_with("# Threshold-shift method\n"));
        assert!(text.contains("The gate-series source is selected."));
        assert!(text.contains("Run: zigringvth shift-study"));
        assert!(text.contains("Table 1 of \"NBTI Degradation and Recovery Measurement by Subthreshold Leakage Current\" (section 2)"));
        let text = result(2e-3, 2e-3).markdown("zigringvth shift-study");
        assert!(text.contains("no method is selected"));
    }
}
