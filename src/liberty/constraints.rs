// Written latch constraints

use crate::charz::latch::ConstraintKind;
use crate::charz::table::{Table, check_axis};
use crate::kit::liberty::LatchGroup;
use anyhow::{Context, Result, anyhow, bail};
use liberty_db::timing::TimingTableLookUp;
use liberty_db::{DefaultCtx, Library};
use std::path::Path;

type Lookup = TimingTableLookUp<DefaultCtx>;
type Timing = liberty_db::timing::Timing<DefaultCtx>;
type Pin = liberty_db::pin::Pin<DefaultCtx>;

/// One setup or hold table as the library holds it
#[derive(Debug, Clone, PartialEq)]
pub struct WrittenConstraint {
    pub kind: ConstraintKind,
    pub data_rises: bool,
    /// index_1 the enable slew, index_2 the data slew, values in ns
    pub table: Table,
}

/// The enable's shortest high pulse, in ns, at each enable slew
#[derive(Debug, Clone, PartialEq)]
pub struct WrittenPulseWidth {
    pub slews: Vec<f64>,
    pub values: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct WrittenLatch {
    pub cell: String,
    pub group: LatchGroup,
    pub enable: String,
    pub data: String,
    /// Setup rising and falling, then hold rising and falling
    pub constraints: Vec<WrittenConstraint>,
    pub pulse_width: WrittenPulseWidth,
}

impl WrittenLatch {
    pub fn constraint(&self, kind: ConstraintKind, data_rises: bool) -> &WrittenConstraint {
        self.constraints
            .iter()
            .find(|c| c.kind == kind && c.data_rises == data_rises)
            .expect("the reader keeps setup and hold, each rising and falling")
    }
}

/// Read the latch of one cell from a written Liberty file
pub fn read_latch(path: &Path, cell: &str) -> Result<WrittenLatch> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the written Liberty {}", path.display()))?;
    parse_latch(&text, cell).with_context(|| format!("in {}", path.display()))
}

pub fn parse_latch(text: &str, cell: &str) -> Result<WrittenLatch> {
    let library = Library::<DefaultCtx>::parse_lib(text, None)
        .map_err(|error| anyhow!("the Liberty text cannot be parsed: {error:?}"))?;
    let group = library.cell.get(cell).ok_or_else(|| anyhow!("the library has no cell {cell}"))?;

    // Take the latch group and its two pins
    let latch = match group.latch.iter().collect::<Vec<_>>().as_slice() {
        [] => bail!("cell {cell} has no latch group"),
        [latch] => *latch,
        groups => bail!("cell {cell} has {} latch groups", groups.len()),
    };
    let expression = |what: &str, value: &Option<liberty_db::expression::LogicBooleanExpression>| -> Result<String> {
        value.as_ref().map(|v| v.to_string()).ok_or_else(|| anyhow!("the latch group of {cell} has no {what}"))
    };
    let latch = LatchGroup {
        variable1: latch.variable1.clone(),
        variable2: latch.variable2.clone(),
        enable: expression("enable", &latch.enable)?,
        data_in: expression("data_in", &latch.data_in)?,
    };
    let input = |name: &str| -> Result<&Pin> {
        let pin = group
            .pin
            .iter()
            .find(|p| p.name == name)
            .ok_or_else(|| anyhow!("the latch of {cell} names {name}, which is no pin of the cell"))?;
        if pin.direction.map(|d| d.to_string()).as_deref() != Some("input") {
            bail!("the latch pin {cell}/{name} is not an input");
        }
        Ok(pin)
    };
    let enable = input(&latch.enable)?;
    let data = input(&latch.data_in)?;

    // Read setup and hold on the data pin
    let mut constraints = Vec::new();
    for kind in [ConstraintKind::Setup, ConstraintKind::Hold] {
        let place = format!("the {} group of {cell}/{}", kind.timing_type(), data.name);
        let timing = timing(data, kind.timing_type(), &enable.name, &place)?;
        for (data_rises, table) in [(true, &timing.rise_constraint), (false, &timing.fall_constraint)] {
            let name = if data_rises { "rise_constraint" } else { "fall_constraint" };
            let table = table.as_ref().ok_or_else(|| anyhow!("{place} has no {name}"))?;
            let table = two_axes(table).with_context(|| format!("the {name} of {place}"))?;
            constraints.push(WrittenConstraint { kind, data_rises, table });
        }
    }

    // Read the pulse width on the enable pin
    let place = format!("the min_pulse_width group of {cell}/{}", enable.name);
    let timing = timing(enable, "min_pulse_width", &enable.name, &place)?;
    let table = timing.rise_constraint.as_ref().ok_or_else(|| anyhow!("{place} has no rise_constraint"))?;
    let pulse_width = one_axis(table).with_context(|| format!("the rise_constraint of {place}"))?;

    Ok(WrittenLatch {
        cell: cell.to_string(),
        enable: enable.name.clone(),
        data: data.name.clone(),
        group: latch,
        constraints,
        pulse_width,
    })
}

/// The one timing group of a pin with this type and related pin
fn timing<'a>(pin: &'a Pin, timing_type: &str, related: &str, place: &str) -> Result<&'a Timing> {
    let found: Vec<&Timing> = pin
        .timing
        .iter()
        .filter(|t| t.timing_type.map(|k| k.to_string()).as_deref() == Some(timing_type))
        .collect();
    let timing = match found.as_slice() {
        [one] => *one,
        [] => bail!("{place} is missing"),
        many => bail!("{place} is there {} times", many.len()),
    };
    let related_pins: Vec<&String> = timing.related_pin.inner.iter().collect();
    if related_pins != [related] {
        bail!("{place} is related to {related_pins:?}, not to {related}");
    }
    Ok(timing)
}

fn two_axes(lookup: &Lookup) -> Result<Table> {
    if lookup.index_2.is_empty() {
        bail!("the table has no index_2");
    }
    Table::new(lookup.index_1.clone(), lookup.index_2.clone(), lookup.values.clone())
}

fn one_axis(lookup: &Lookup) -> Result<WrittenPulseWidth> {
    if !lookup.index_2.is_empty() {
        bail!("the table has an index_2, but a pulse width has one axis");
    }
    check_axis("index_1", &lookup.index_1)?;
    if lookup.values.len() != lookup.index_1.len() {
        bail!("the table has {} values for {} index_1 values", lookup.values.len(), lookup.index_1.len());
    }
    if let Some(bad) = lookup.values.iter().find(|v| !(v.is_finite() && **v > 0.0)) {
        bail!("the table holds {bad}, not a positive width");
    }
    Ok(WrittenPulseWidth { slews: lookup.index_1.clone(), values: lookup.values.clone() })
}
