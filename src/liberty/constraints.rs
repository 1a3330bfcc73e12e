// Written latch constraints

use crate::charz::latch::ConstraintKind;
use crate::charz::table::{Table, check_axis};
use crate::kit::liberty::{LatchGroup, latch_group};
use crate::liberty::mapping::LibraryText;
use anyhow::{Context, Result, anyhow, bail};
use liberty_db::DefaultCtx;
use liberty_db::timing::TimingTableLookUp;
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
    let library = LibraryText::parse(text)?;
    let found = library.library.cell.get(cell).ok_or_else(|| anyhow!("the library has no cell {cell}"))?;

    // Count timing groups in the text, because liberty-db keeps only the first of two with one related pin and type
    let written = timing_groups(library.cell_text(cell)?);
    let kept: usize = found.pin.iter().map(|p| p.timing.len()).sum();
    if written != kept {
        bail!(
            "cell {cell} holds {written} timing groups, but liberty-db keeps {kept}, so two of them repeat a related pin and type"
        );
    }

    // Take the latch group and its two pins
    let latch = latch_group(found)?.ok_or_else(|| anyhow!("cell {cell} has no latch group"))?;
    let input = |name: &str| -> Result<&Pin> {
        let pin = found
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

/// Number of `timing (` group openings in a cell's text
fn timing_groups(text: &str) -> usize {
    text.match_indices("timing")
        .filter(|(at, _)| !text[..*at].chars().next_back().is_some_and(|c| c.is_alphanumeric() || c == '_'))
        .filter(|(at, _)| text[at + 6..].trim_start().starts_with('('))
        .count()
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charz::made_up::{header, inverter, latch};
    use crate::liberty::writer::library;
    use std::ops::Range;

    fn written() -> String {
        library(&header(), "nokit_lpflow", "nokit test library", &[latch(), inverter()]).unwrap()
    }

    /// Lines of the group that opens at `open`, through its closing brace
    fn group_span(text: &str, open: usize) -> Range<usize> {
        let start = text[..open].rfind('\n').map_or(0, |k| k + 1);
        let closing = format!("\n{}}}\n", &text[start..open]);
        let end = open + text[open..].find(&closing).unwrap() + closing.len();
        start..end
    }

    /// The text without the first group `opening` after `marker`
    fn without_group(text: &str, marker: &str, opening: &str) -> String {
        let at = text.find(marker).unwrap_or_else(|| panic!("no {marker}"));
        let open = at + text[at..].find(opening).unwrap();
        let span = group_span(text, open);
        format!("{}{}", &text[..span.start], &text[span.end..])
    }

    /// The text without the timing group that holds `marker`
    fn without_timing(text: &str, marker: &str) -> String {
        let at = text.find(marker).unwrap_or_else(|| panic!("no {marker}"));
        let span = group_span(text, text[..at].rfind("timing ()").unwrap());
        format!("{}{}", &text[..span.start], &text[span.end..])
    }

    fn refused(text: &str, cell: &str, words: &str) {
        let error = format!("{:#}", parse_latch(text, cell).unwrap_err());
        eprintln!("latch reader: refused with: {error}");
        assert!(error.contains(words), "{error}");
    }

    #[test]
    fn reads_the_written_file() {
        eprintln!("latch reader: the made-up latch from a written file");
        let folder = std::env::temp_dir().join(format!("zigringvth-latch-reader-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("nokit_lpflow.lib");
        std::fs::write(&path, written()).unwrap();
        let read = read_latch(&path, "nokit_latch").unwrap();
        assert_eq!(read.group, latch().plan.kit.latch.unwrap());
        let kinds: Vec<(ConstraintKind, bool)> = read.constraints.iter().map(|c| (c.kind, c.data_rises)).collect();
        assert_eq!(
            kinds,
            [
                (ConstraintKind::Setup, true),
                (ConstraintKind::Setup, false),
                (ConstraintKind::Hold, true),
                (ConstraintKind::Hold, false)
            ]
        );

        // The last row's first setup value is negative, the enable's slowest and the data's fastest slew
        let setup = &read.constraint(ConstraintKind::Setup, true).table;
        assert_eq!(setup.value(2, 0), -0.0213574);
        assert_eq!((setup.index_1[2], setup.index_2[0]), (1.5, 0.02));
        assert_eq!(read.constraint(ConstraintKind::Hold, false).table.value(0, 2), -0.5814402);
        assert_eq!(read.pulse_width.values, [0.2154863, 0.3378412, 0.6920157]);

        eprintln!("latch reader: a missing file");
        let error = format!("{:#}", read_latch(&folder.join("nokit_missing.lib"), "nokit_latch").unwrap_err());
        assert!(error.contains("reading the written Liberty") && error.contains("nokit_missing.lib"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_cell_or_latch_fails() {
        eprintln!("latch reader: a missing cell, a cell without a latch, a latch on a missing pin");
        let text = written();
        refused(&text, "nokit_dlatch", "the library has no cell nokit_dlatch");
        refused(&text, "nokit_inv", "cell nokit_inv has no latch group");
        refused(&without_group(&text, "cell (\"nokit_latch\")", "latch ("), "nokit_latch", "has no latch group");
        refused(&text.replace("enable : \"SLEEP_B\";", "enable : \"GATE\";"), "nokit_latch", "names GATE, which is no pin");
        refused(&text.replace("enable : \"SLEEP_B\";", "enable : \"Q\";"), "nokit_latch", "nokit_latch/Q is not an input");
        refused(&text.replace("            data_in : \"D\";\n", ""), "nokit_latch", "has no data_in");
    }

    #[test]
    fn missing_timing_group_or_table_fails() {
        let text = written();

        eprintln!("latch reader: a missing hold group, pulse-width group and fall table");
        refused(&without_timing(&text, "timing_type : hold_falling;"), "nokit_latch", "the hold_falling group of nokit_latch/D is missing");
        refused(&without_timing(&text, "timing_type : min_pulse_width;"), "nokit_latch", "min_pulse_width group of nokit_latch/SLEEP_B is missing");
        refused(
            &without_group(&text, "timing_type : hold_falling;", "fall_constraint ("),
            "nokit_latch",
            "the hold_falling group of nokit_latch/D has no fall_constraint",
        );
        refused(
            &without_group(&text, "timing_type : min_pulse_width;", "rise_constraint ("),
            "nokit_latch",
            "has no rise_constraint",
        );

        eprintln!("latch reader: a repeated setup group and one related to the wrong pin");
        let setup = text.find("timing_type : setup_falling;").unwrap();
        let span = group_span(&text, text[..setup].rfind("timing ()").unwrap());
        let twice = format!("{}{}{}", &text[..span.end], text[span.clone()].replace("0.1432110", "0.9432110"), &text[span.end..]);
        refused(&twice, "nokit_latch", "cell nokit_latch holds 6 timing groups, but liberty-db keeps 5");
        let wrong = text.replacen("related_pin : \"SLEEP_B\";\n                timing_type : setup", "related_pin : \"Q\";\n                timing_type : setup", 1);
        assert_ne!(wrong, text);
        refused(&wrong, "nokit_latch", "is related to [\"Q\"], not to SLEEP_B");
    }

    #[test]
    fn garbled_table_fails() {
        let text = written();

        eprintln!("latch reader: a short row, a garbled number and a missing index_2");
        let short = text.replacen("\"0.0871243, 0.1650398, 0.2794471\"", "\"0.0871243, 0.1650398\"", 1);
        refused(&short, "nokit_latch", "the rise_constraint of the setup_falling group of nokit_latch/D: table has 8 values");
        refused(&text.replacen("-0.0213574", "-0.02l3574", 1), "nokit_latch", "cannot be parsed");
        let setup = text.find("timing_type : setup_falling;").unwrap();
        let no_index = format!(
            "{}{}",
            &text[..setup],
            text[setup..].replacen("                    index_2 (\"0.02, 0.4, 1.2\");\n", "", 1)
        );
        refused(&no_index, "nokit_latch", "the rise_constraint of the setup_falling group of nokit_latch/D: the table has no index_2");
        let reversed = text.replacen("index_2 (\"0.02, 0.4, 1.2\")", "index_2 (\"1.2, 0.4, 0.02\")", 1);
        refused(&reversed, "nokit_latch", "index_2 is not strictly increasing");

        eprintln!("latch reader: pulse widths with a value short, a second axis, and a zero");
        refused(&text.replace("0.2154863, 0.3378412, 0.6920157", "0.2154863, 0.3378412"), "nokit_latch", "2 values for 3 index_1 values");
        let two_axes = text.replace(
            "index_1 (\"0.01, 0.5, 1.5\");\n                    values (\"0.2154863",
            "index_1 (\"0.01, 0.5, 1.5\");\n                    index_2 (\"0.1\");\n                    values (\"0.2154863",
        );
        assert_ne!(two_axes, text);
        refused(&two_axes, "nokit_latch", "has an index_2, but a pulse width has one axis");
        refused(&text.replace("0.2154863, 0.3378412, 0.6920157", "0.0000000, 0.3378412, 0.6920157"), "nokit_latch", "holds 0, not a positive width");
    }
}
