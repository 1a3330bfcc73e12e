// Liberty writer

use crate::charz::characterise::{CellTables, TABLES};
use crate::charz::latch::{ConstraintKind, ConstraintTable, LatchTables, PulseWidth};
use crate::charz::table::{Table, check_axis};
use crate::kit::liberty::{Header, LatchGroup};
use anyhow::{Context, Result, bail};
use std::collections::BTreeSet;
use std::fmt::Write;

/// Attribute lines of a group, indented by depth
struct Text {
    out: String,
    depth: usize,
}

impl Text {
    fn line(&mut self, text: &str) {
        let _ = writeln!(self.out, "{}{text}", "    ".repeat(self.depth));
    }

    fn open(&mut self, text: &str) {
        self.line(&format!("{text} {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }
}

/// An index list as Liberty writes it; each value keeps the digits that read back to the same number
fn index(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(", ")
}

/// Delay templates run over input slew and load, constraint templates over the related and the constrained pin's slew
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Family {
    Delay,
    Constraint,
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
struct Template {
    family: Family,
    sizes: Vec<usize>,
}

impl Template {
    fn name(&self) -> String {
        let prefix = match self.family {
            Family::Delay => "zr_delay",
            Family::Constraint => "zr_constraint",
        };
        let sizes: Vec<String> = self.sizes.iter().map(usize::to_string).collect();
        format!("{prefix}_{}", sizes.join("x"))
    }

    fn variables(&self) -> &'static [&'static str] {
        let all: &[&str] = match self.family {
            Family::Delay => &["input_net_transition", "total_output_net_capacitance"],
            Family::Constraint => &["related_pin_transition", "constrained_pin_transition"],
        };
        &all[..self.sizes.len()]
    }
}

fn template(family: Family, table: &Table) -> Template {
    Template { family, sizes: vec![table.index_1.len(), table.index_2.len()] }
}

fn template_name(table: &Table) -> String {
    template(Family::Delay, table).name()
}

/// A table value as the file holds it
fn value_text(value: f64) -> String {
    format!("{value:.7}")
}

/// A table value rounded as it is written, so that a figure computed from it holds for the file
pub fn as_written(value: f64) -> f64 {
    value_text(value).parse().expect("a formatted number parses")
}

/// Rows of a two-axis table, one quoted string per index_1 value
fn write_rows(text: &mut Text, table: &Table) {
    let rows = table.index_1.len();
    for i in 0..rows {
        let row: Vec<String> = (0..table.index_2.len()).map(|j| value_text(table.value(i, j))).collect();
        let opening = if i == 0 { "values (" } else { "        " };
        let ending = if i + 1 == rows { ");" } else { ", \\" };
        text.line(&format!("{opening}\"{}\"{ending}", row.join(", ")));
    }
}

fn write_table(text: &mut Text, group: &str, table: &Table) {
    text.open(&format!("{group} (\"{}\")", template_name(table)));
    text.line(&format!("index_1 (\"{}\");", index(&table.index_1)));
    text.line(&format!("index_2 (\"{}\");", index(&table.index_2)));
    write_rows(text, table);
    text.close();
}

fn write_constraint(text: &mut Text, constraint: &ConstraintTable) {
    let table = &constraint.table;
    text.open(&format!("{} (\"{}\")", constraint.group(), template(Family::Constraint, table).name()));
    text.line(&format!("index_1 (\"{}\");", index(&table.index_1)));
    text.line(&format!("index_2 (\"{}\");", index(&table.index_2)));
    write_rows(text, table);
    text.close();
}

fn write_header(text: &mut Text, header: &Header, templates: &BTreeSet<Template>) {
    let h = header;
    text.line(&format!("delay_model : {};", h.delay_model));
    text.line(&format!("time_unit : \"{}\";", h.time_unit));
    text.line(&format!("voltage_unit : \"{}\";", h.voltage_unit));
    text.line(&format!("current_unit : \"{}\";", h.current_unit));
    text.line(&format!("pulling_resistance_unit : \"{}\";", h.pulling_resistance_unit));
    text.line(&format!("leakage_power_unit : \"{}\";", h.leakage_power_unit));
    text.line(&format!("capacitive_load_unit ({}, {});", h.capacitive_load_unit.0, h.capacitive_load_unit.1));
    text.line(&format!("input_threshold_pct_rise : {};", h.input_threshold_pct_rise));
    text.line(&format!("input_threshold_pct_fall : {};", h.input_threshold_pct_fall));
    text.line(&format!("output_threshold_pct_rise : {};", h.output_threshold_pct_rise));
    text.line(&format!("output_threshold_pct_fall : {};", h.output_threshold_pct_fall));
    text.line(&format!("slew_lower_threshold_pct_rise : {};", h.slew_lower_threshold_pct_rise));
    text.line(&format!("slew_upper_threshold_pct_rise : {};", h.slew_upper_threshold_pct_rise));
    text.line(&format!("slew_lower_threshold_pct_fall : {};", h.slew_lower_threshold_pct_fall));
    text.line(&format!("slew_upper_threshold_pct_fall : {};", h.slew_upper_threshold_pct_fall));
    text.line(&format!("slew_derate_from_library : {};", h.slew_derate_from_library));
    text.line(&format!("nom_process : {};", h.nom_process));
    text.line(&format!("nom_voltage : {};", h.nom_voltage));
    text.line(&format!("nom_temperature : {};", h.nom_temperature));
    for (name, volts) in &h.voltage_map {
        text.line(&format!("voltage_map (\"{name}\", {volts});"));
    }
    let conditions = &h.operating_conditions;
    text.open(&format!("operating_conditions (\"{}\")", conditions.name));
    text.line(&format!("process : {};", conditions.process));
    text.line(&format!("voltage : {};", conditions.voltage));
    text.line(&format!("temperature : {};", conditions.temperature));
    if let Some(tree) = &conditions.tree_type {
        text.line(&format!("tree_type : {tree};"));
    }
    text.close();
    text.line(&format!("default_operating_conditions : \"{}\";", conditions.name));

    // Templates name the variables; every table carries its own index
    for template in templates {
        text.open(&format!("lu_table_template (\"{}\")", template.name()));
        for (k, variable) in template.variables().iter().enumerate() {
            text.line(&format!("variable_{} : {variable};", k + 1));
        }
        let placeholder = |n: usize| (1..=n).map(|i| i.to_string()).collect::<Vec<_>>().join(", ");
        for (k, &size) in template.sizes.iter().enumerate() {
            text.line(&format!("index_{} (\"{}\");", k + 1, placeholder(size)));
        }
        text.close();
    }
}

fn flag(text: &mut Text, name: &str, on: bool) {
    if on {
        text.line(&format!("{name} : true;"));
    }
}

/// The rise and the fall table of one constraint kind
fn constraint_pair(tables: &LatchTables, kind: ConstraintKind) -> Result<[&ConstraintTable; 2]> {
    let find = |data_rises: bool| -> Result<&ConstraintTable> {
        let found: Vec<&ConstraintTable> =
            tables.constraints.iter().filter(|c| c.kind == kind && c.data_rises == data_rises).collect();
        match found.as_slice() {
            [one] => Ok(one),
            _ => bail!("{} {} tables instead of one", found.len(), describe(kind, data_rises)),
        }
    };
    Ok([find(true)?, find(false)?])
}

fn describe(kind: ConstraintKind, data_rises: bool) -> String {
    format!("{} {}", kind.timing_type(), if data_rises { "rise_constraint" } else { "fall_constraint" })
}

fn check_pulse_width(pulse: &PulseWidth) -> Result<()> {
    check_axis("the pulse-width slews", &pulse.slews)?;
    if pulse.values.len() != pulse.slews.len() {
        bail!("the pulse width has {} values for {} slews", pulse.values.len(), pulse.slews.len());
    }
    if let Some(bad) = pulse.values.iter().find(|v| !(v.is_finite() && **v > 0.0)) {
        bail!("the pulse width holds {bad}, not a positive width");
    }
    Ok(())
}

/// The kit's latch group with the tables, once both agree on the pins
fn latch_of(cell: &CellTables) -> Result<Option<(&LatchGroup, &LatchTables)>> {
    let kit = &cell.plan.kit;
    let (group, tables) = match (&kit.latch, &cell.latch) {
        (None, None) => return Ok(None),
        (Some(group), Some(tables)) => (group, tables),
        (None, Some(_)) => bail!("it has latch tables, but the kit's cell has no latch group"),
        (Some(_), None) => bail!("the kit's cell has a latch group, but no setup, hold or pulse-width table was made"),
    };
    let plan = &tables.plan;
    if (group.variable1.as_str(), group.variable2.as_str()) != (plan.variables.0.as_str(), plan.variables.1.as_str())
        || group.enable != plan.enable
        || group.data_in != plan.data
    {
        bail!(
            "the kit's latch group ({}, {}) with enable {} and data_in {} differs from the characterised latch \
             ({}, {}) with enable {} and data {}",
            group.variable1,
            group.variable2,
            group.enable,
            group.data_in,
            plan.variables.0,
            plan.variables.1,
            plan.enable,
            plan.data
        );
    }
    for pin in [&plan.enable, &plan.data] {
        if !kit.inputs().iter().any(|p| &p.name == pin) {
            bail!("the latch pin {pin} is not an input of the cell");
        }
    }
    for kind in [ConstraintKind::Setup, ConstraintKind::Hold] {
        for constraint in constraint_pair(tables, kind)? {
            let table = &constraint.table;
            Table::new(table.index_1.clone(), table.index_2.clone(), table.values.clone())
                .with_context(|| describe(kind, constraint.data_rises))?;
        }
    }
    if tables.constraints.len() != 4 {
        bail!("it has {} constraint tables, not setup and hold, each rising and falling", tables.constraints.len());
    }
    check_pulse_width(&tables.pulse_width)?;
    Ok(Some((group, tables)))
}

/// Setup and hold of the data pin, each against the falling enable
fn write_setup_hold(text: &mut Text, tables: &LatchTables) -> Result<()> {
    for kind in [ConstraintKind::Setup, ConstraintKind::Hold] {
        text.open("timing ()");
        text.line(&format!("related_pin : \"{}\";", tables.plan.enable));
        text.line(&format!("timing_type : {};", kind.timing_type()));
        for constraint in constraint_pair(tables, kind)? {
            write_constraint(text, constraint);
        }
        text.close();
    }
    Ok(())
}

/// Shortest high pulse of the enable
fn write_pulse_width(text: &mut Text, tables: &LatchTables) {
    let pulse = &tables.pulse_width;
    let template = Template { family: Family::Constraint, sizes: vec![pulse.slews.len()] };
    text.open("timing ()");
    text.line(&format!("related_pin : \"{}\";", tables.plan.enable));
    text.line("timing_type : min_pulse_width;");
    text.open(&format!("rise_constraint (\"{}\")", template.name()));
    text.line(&format!("index_1 (\"{}\");", index(&pulse.slews)));
    let values: Vec<String> = pulse.values.iter().map(|v| format!("{v:.7}")).collect();
    text.line(&format!("values (\"{}\");", values.join(", ")));
    text.close();
    text.close();
}

fn write_cell(text: &mut Text, cell: &CellTables) -> Result<()> {
    let kit = &cell.plan.kit;
    let latch = latch_of(cell).with_context(|| format!("cell {}", kit.name))?;
    text.open(&format!("cell (\"{}\")", kit.name));
    text.line(&format!("area : {};", kit.area));
    if let Some(footprint) = &kit.cell_footprint {
        text.line(&format!("cell_footprint : \"{footprint}\";"));
    }
    flag(text, "always_on", kit.always_on);
    flag(text, "is_isolation_cell", kit.is_isolation_cell);
    flag(text, "is_level_shifter", kit.is_level_shifter);
    if let Some(kind) = &kit.level_shifter_type {
        text.line(&format!("level_shifter_type : {kind};"));
    }
    if let Some((low, high)) = kit.input_voltage_range {
        text.line(&format!("input_voltage_range ({low}, {high});"));
    }
    if let Some((low, high)) = kit.output_voltage_range {
        text.line(&format!("output_voltage_range ({low}, {high});"));
    }

    // Name the latch state and its pins
    if let Some((group, _)) = latch {
        text.open(&format!("latch (\"{}\", \"{}\")", group.variable1, group.variable2));
        text.line(&format!("enable : \"{}\";", group.enable));
        text.line(&format!("data_in : \"{}\";", group.data_in));
        text.close();
    }
    for pg in &kit.pg_pins {
        text.open(&format!("pg_pin (\"{}\")", pg.name));
        text.line(&format!("pg_type : {};", pg.pg_type));
        text.line(&format!("voltage_name : \"{}\";", pg.voltage_name));
        text.close();
    }

    // Inputs carry their measured capacitance and the largest characterised slew
    for pin in kit.inputs() {
        text.open(&format!("pin (\"{}\")", pin.name));
        text.line("direction : input;");
        if let Some(capacitance) = cell.capacitance.iter().find(|c| c.pin == pin.name) {
            text.line(&format!("capacitance : {:.7};", 0.5 * (capacitance.rise + capacitance.fall)));
            text.line(&format!("rise_capacitance : {:.7};", capacitance.rise));
            text.line(&format!("fall_capacitance : {:.7};", capacitance.fall));
        }
        let slews: Vec<f64> = cell
            .arcs
            .iter()
            .filter(|a| a.arc.related == pin.name)
            .filter_map(|a| a.refinement.grid.index_1.last().copied())
            .collect();
        if let Some(least_max_transition) = slews.iter().copied().reduce(f64::min) {
            text.line(&format!("max_transition : {least_max_transition};"));
        }
        text.line(&format!("related_power_pin : \"{}\";", pin.related_power_pin));
        text.line(&format!("related_ground_pin : \"{}\";", pin.related_ground_pin));
        if let Some(clock) = pin.clock {
            text.line(&format!("clock : {clock};"));
        }
        flag(text, "isolation_cell_data_pin", pin.isolation_cell_data_pin);
        flag(text, "isolation_cell_enable_pin", pin.isolation_cell_enable_pin);
        flag(text, "level_shifter_data_pin", pin.level_shifter_data_pin);
        if let Some(level) = &pin.input_signal_level {
            text.line(&format!("input_signal_level : \"{level}\";"));
        }
        if let Some((_, tables)) = latch {
            if pin.name == tables.plan.data {
                write_setup_hold(text, tables)?;
            }
            if pin.name == tables.plan.enable {
                write_pulse_width(text, tables);
            }
        }
        text.close();
    }

    // The output carries the tables of every arc that reaches it
    for pin in kit.outputs() {
        text.open(&format!("pin (\"{}\")", pin.name));
        text.line("direction : output;");
        if let Some(function) = &pin.function {
            text.line(&format!("function : \"{function}\";"));
        }
        if let Some(function) = &pin.power_down_function {
            text.line(&format!("power_down_function : \"{function}\";"));
        }
        text.line(&format!("related_power_pin : \"{}\";", pin.related_power_pin));
        text.line(&format!("related_ground_pin : \"{}\";", pin.related_ground_pin));
        let loads: Vec<f64> = cell
            .arcs
            .iter()
            .filter(|a| a.arc.output == pin.name)
            .filter_map(|a| a.refinement.grid.index_2.last().copied())
            .collect();
        if let Some(least_max_capacitance) = loads.iter().copied().reduce(f64::min) {
            text.line(&format!("max_capacitance : {least_max_capacitance};"));
        }
        for arc in cell.arcs.iter().filter(|a| a.arc.output == pin.name) {
            text.open("timing ()");
            text.line(&format!("related_pin : \"{}\";", arc.arc.related));
            text.line(&format!("timing_sense : {};", arc.arc.timing_sense()));
            text.line(&format!("timing_type : {};", arc.arc.timing_type()));
            for (group, table) in TABLES.iter().zip(&arc.refinement.tables) {
                write_table(text, group, table);
            }
            text.close();
        }
        text.close();
    }
    text.close();
    Ok(())
}

/// Templates of every delay, constraint and pulse-width table of the cells
fn templates(cells: &[CellTables]) -> BTreeSet<Template> {
    let mut templates = BTreeSet::new();
    for cell in cells {
        for table in cell.arcs.iter().flat_map(|a| a.refinement.tables.iter()) {
            templates.insert(template(Family::Delay, table));
        }
        if let Some(latch) = &cell.latch {
            for constraint in &latch.constraints {
                templates.insert(template(Family::Constraint, &constraint.table));
            }
            templates.insert(Template { family: Family::Constraint, sizes: vec![latch.pulse_width.slews.len()] });
        }
    }
    templates
}

/// The whole library: the kit header's values, then each cell
pub fn library(header: &Header, name: &str, comment: &str, cells: &[CellTables]) -> Result<String> {
    let mut text = Text { out: String::new(), depth: 0 };
    for line in comment.lines() {
        text.line(&format!("/* {line} */"));
    }
    text.open(&format!("library (\"{name}\")"));
    write_header(&mut text, header, &templates(cells));
    for cell in cells {
        write_cell(&mut text, cell)?;
    }
    text.close();
    Ok(text.out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charz::made_up::{header, inverter, latch};
    use crate::charz::table::Table;
    use crate::kit::liberty::KitLibrary;
    use crate::liberty::constraints::parse_latch;
    use std::process::Command;

    #[test]
    fn written_library_reads_back() {
        eprintln!("liberty: a made-up inverter written and read back with liberty-db");
        let text = library(&header(), "nokit_lpflow", "nokit test library", &[inverter()]).unwrap();
        let read = KitLibrary::parse(&text).unwrap();
        let mut expected = header();
        expected.name = "nokit_lpflow".into();
        expected.voltage_map.sort_by(|a, b| a.0.cmp(&b.0));
        assert_eq!(read.header, expected);
        let cell = read.cell("nokit_inv").unwrap();
        assert_eq!(cell.area, 3.75);
        assert!(cell.is_isolation_cell);
        assert_eq!(cell.pin("Y").unwrap().function.as_deref(), Some("!A"));
        assert_eq!(cell.pin("A").unwrap().related_power_pin, "VPWR");
        assert_eq!(cell.arcs[0].timing_sense.as_deref(), Some("negative_unate"));
        assert_eq!(cell.arcs[0].index_1, vec![0.01, 0.1, 1.0]);
        assert_eq!(cell.arcs[0].index_2, vec![0.001, 0.01]);
    }

    #[test]
    fn tables_keep_their_groups_and_rows() {
        eprintln!("liberty: each table under its own group, rows in index_1 order");
        let text = library(&header(), "nokit_lpflow", "nokit test library", &[inverter()]).unwrap();

        // cell_rise holds 0.01..0.06 row by row, cell_fall 0.11..0.16
        let rise = text.find("cell_rise (").unwrap();
        let fall = text.find("cell_fall (").unwrap();
        assert!(text[rise..fall].contains("values (\"0.0100000, 0.0200000\", \\\n"), "{}", &text[rise..fall]);
        assert!(text[rise..fall].contains("\"0.0500000, 0.0600000\");"));
        assert!(text[fall..].starts_with("cell_fall (\"zr_delay_3x2\")"));
        assert!(text[fall..].contains("\"0.1100000, 0.1200000\""));
        assert!(text.contains("rise_capacitance : 0.0021000;"));
        assert!(text.contains("capacitance : 0.0020000;"));
        assert!(text.contains("max_capacitance : 0.01;"));
        assert!(text.contains("max_transition : 1;"));
        assert!(text.contains("lu_table_template (\"zr_delay_3x2\")"));
    }

    /// The made-up inverter's tables on arcs (related, output, last slew, last load), with pins for every name
    fn cell_with_arcs(arcs: &[(&str, &str, f64, f64)]) -> CellTables {
        let mut cell = inverter();
        let template = cell.arcs[0].clone();
        let input = cell.plan.kit.pins[0].clone();
        let output = cell.plan.kit.pins[1].clone();
        cell.plan.kit.pins.clear();
        cell.arcs.clear();
        for &(related, output_name, slew, load) in arcs {
            // add the pins once
            for (name, pin) in [(related, &input), (output_name, &output)] {
                if !cell.plan.kit.pins.iter().any(|p| p.name == name) {
                    let mut pin = pin.clone();
                    pin.name = name.into();
                    cell.plan.kit.pins.push(pin);
                }
            }

            // move the last index of each axis
            let mut arc = template.clone();
            arc.arc.related = related.into();
            arc.arc.output = output_name.into();
            let grid = &mut arc.refinement.grid;
            *grid.index_1.last_mut().unwrap() = slew;
            *grid.index_2.last_mut().unwrap() = load;
            arc.arc.grid = grid.clone();
            let (index_1, index_2) = (grid.index_1.clone(), grid.index_2.clone());
            for table in arc.refinement.tables.iter_mut() {
                *table = Table::new(index_1.clone(), index_2.clone(), table.values.clone()).unwrap();
            }
            cell.arcs.push(arc);
        }
        cell
    }

    /// The attribute lines of one pin group
    fn pin_group(text: &str, pin: &str) -> String {
        let start = text.find(&format!("pin (\"{pin}\")")).unwrap_or_else(|| panic!("no pin {pin} in {text}"));
        let rest = &text[start..];
        let end = rest.find("timing ()").or_else(|| rest[1..].find("pin (").map(|k| k + 1)).unwrap_or(rest.len());
        rest[..end].to_string()
    }

    #[test]
    fn max_capacitance_is_the_least_last_load_of_the_output_arcs() {
        for (first, second) in [(0.1, 0.2), (0.2, 0.1)] {
            eprintln!("liberty: max_capacitance of X with arcs A→X and B→X ending at {first} and {second} pF");
            let cell = cell_with_arcs(&[("A", "X", 1.0, first), ("B", "X", 1.5, second)]);
            let text = library(&header(), "nokit_lpflow", "nokit test library", &[cell]).unwrap();
            let group = pin_group(&text, "X");
            assert!(group.contains("max_capacitance : 0.1;\n"), "{group}");
            assert_eq!(group.matches("max_capacitance").count(), 1, "{group}");
        }
    }

    #[test]
    fn max_transition_is_the_least_last_slew_of_the_input_arcs() {
        for (first, second) in [(1.0, 1.5), (1.5, 1.0)] {
            eprintln!("liberty: max_transition of A with arcs A→X and A→Y ending at {first} and {second} ns");
            let cell = cell_with_arcs(&[("A", "X", first, 0.1), ("A", "Y", second, 0.2)]);
            let text = library(&header(), "nokit_lpflow", "nokit test library", &[cell]).unwrap();
            let group = pin_group(&text, "A");
            assert!(group.contains("max_transition : 1;\n"), "{group}");
            assert_eq!(group.matches("max_transition").count(), 1, "{group}");

            // each output keeps its own arc's load
            assert!(pin_group(&text, "X").contains("max_capacitance : 0.1;\n"), "{text}");
            assert!(pin_group(&text, "Y").contains("max_capacitance : 0.2;\n"), "{text}");
        }
    }

    fn latch_library() -> String {
        library(&header(), "nokit_lpflow", "nokit test library", &[latch(), inverter()]).unwrap()
    }

    #[test]
    fn latch_reads_back_with_liberty_db() {
        eprintln!("liberty: the made-up latch written and read back with liberty-db");
        let text = latch_library();
        let read = KitLibrary::parse(&text).unwrap();
        let cell = read.cell("nokit_latch").unwrap();
        let made = latch();
        assert_eq!(cell.latch, made.plan.kit.latch);
        assert_eq!(cell.pin("SLEEP_B").unwrap().clock, Some(true));
        assert!(cell.pin("SLEEP_B").unwrap().isolation_cell_enable_pin);
        assert_eq!(cell.pin("D").unwrap().clock, Some(false));
        assert!(cell.pin("D").unwrap().isolation_cell_data_pin);
        assert_eq!(cell.pin("Q").unwrap().function.as_deref(), Some("IQ"));

        eprintln!("liberty: timing types, senses and related pins of every latch group");
        let mut arcs: Vec<(String, String, String, Option<String>)> = cell
            .arcs
            .iter()
            .map(|a| (a.pin.clone(), a.related_pin.clone(), a.timing_type.clone(), a.timing_sense.clone()))
            .collect();
        arcs.sort();
        let arc = |pin: &str, related: &str, kind: &str, sense: Option<&str>| {
            (pin.to_string(), related.to_string(), kind.to_string(), sense.map(str::to_string))
        };
        assert_eq!(
            arcs,
            [
                arc("D", "SLEEP_B", "hold_falling", None),
                arc("D", "SLEEP_B", "setup_falling", None),
                arc("Q", "D", "combinational", Some("positive_unate")),
                arc("Q", "SLEEP_B", "rising_edge", Some("non_unate")),
                arc("SLEEP_B", "SLEEP_B", "min_pulse_width", None),
            ]
        );

        eprintln!("liberty: every constraint value and pulse width read back exactly");
        let written = parse_latch(&text, "nokit_latch").unwrap();
        let tables = made.latch.unwrap();
        assert_eq!(written.constraints.len(), tables.constraints.len());
        for made in &tables.constraints {
            let read = written.constraint(made.kind, made.data_rises);
            assert_eq!(read.table, made.table, "{:?} data_rises={}", made.kind, made.data_rises);
        }
        assert_eq!(written.pulse_width.slews, tables.pulse_width.slews);
        assert_eq!(written.pulse_width.values, tables.pulse_width.values);
        assert_eq!((written.enable.as_str(), written.data.as_str()), ("SLEEP_B", "D"));
    }

    #[test]
    fn negative_constraints_keep_their_sign_and_axes() {
        eprintln!("liberty: negative setup and hold values, with enable slew as index_1 and data slew as index_2");
        let text = latch_library();
        assert!(text.contains("\"-0.0213574, 0.0562819, 0.1706243\");"), "{text}");
        assert!(text.contains("values (\"-0.2023761, -0.3178245, -0.5814402\", \\"), "{text}");
        let setup = text.find("timing_type : setup_falling;").unwrap();
        assert!(text[setup..].contains("rise_constraint (\"zr_constraint_3x3\") {\n"));
        assert!(text[setup..].contains("index_1 (\"0.01, 0.5, 1.5\");\n                    index_2 (\"0.02, 0.4, 1.2\");"));
        assert!(text.contains(
            "lu_table_template (\"zr_constraint_3x3\") {\n        variable_1 : related_pin_transition;\n        \
             variable_2 : constrained_pin_transition;"
        ));
        assert!(text.contains("lu_table_template (\"zr_constraint_3\") {\n        variable_1 : related_pin_transition;\n        index_1"));
    }

    #[test]
    fn opensta_reads_the_latch_without_warning() {
        eprintln!("liberty: OpenSTA reads a written library with the made-up latch");
        let folder = std::env::temp_dir().join(format!("zigringvth-writer-sta-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("nokit_lpflow.lib");
        std::fs::write(&path, latch_library()).unwrap();
        let script = folder.join("read.tcl");
        std::fs::write(&script, format!("read_liberty {}\nreport_lib_cell nokit_lpflow/nokit_latch\n", path.display())).unwrap();

        // A missing sta fails here rather than skipping the test
        let output = Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&script)
            .output()
            .unwrap_or_else(|error| panic!("OpenSTA (sta) cannot be started: {error}"));
        let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        eprintln!("{printed}");
        assert!(output.status.success(), "sta exited with {}", output.status);
        assert!(!printed.contains("Warning") && !printed.contains("Error"), "{printed}");
        for arc in ["setup", "hold", "width", "Latch D to Q", "Latch En to Q"] {
            assert!(printed.contains(arc), "OpenSTA shows no {arc} arc:\n{printed}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn inconsistent_latch_fails() {
        let refused = |cell: CellTables, words: &str| {
            let error = format!("{:#}", library(&header(), "nokit_lpflow", "nokit test library", &[cell]).unwrap_err());
            eprintln!("liberty: refused with: {error}");
            assert!(error.contains("cell nokit_latch") && error.contains(words), "{error}");
        };

        eprintln!("liberty: latch tables and the kit's latch group without each other");
        let mut cell = latch();
        cell.plan.kit.latch = None;
        refused(cell, "has no latch group");
        let mut cell = latch();
        cell.latch = None;
        refused(cell, "no setup, hold or pulse-width table");

        eprintln!("liberty: the kit's group and the characterised latch name other pins");
        let mut cell = latch();
        cell.plan.kit.latch.as_mut().unwrap().enable = "D".into();
        refused(cell, "differs from the characterised latch");
        let mut cell = latch();
        cell.latch.as_mut().unwrap().plan.variables.1 = "IQN".into();
        refused(cell, "differs from the characterised latch");
        let mut cell = latch();
        cell.plan.kit.pins.retain(|p| p.name != "D");
        refused(cell, "the latch pin D is not an input");

        eprintln!("liberty: a missing, a repeated and a garbled constraint table");
        let mut cell = latch();
        cell.latch.as_mut().unwrap().constraints.remove(3);
        refused(cell, "0 hold_falling fall_constraint tables");
        let mut cell = latch();
        let tables = cell.latch.as_mut().unwrap();
        tables.constraints.push(tables.constraints[0].clone());
        refused(cell, "2 setup_falling rise_constraint tables");
        let mut cell = latch();
        cell.latch.as_mut().unwrap().constraints[2].table.values[4] = f64::NAN;
        refused(cell, "hold_falling rise_constraint: table value at (1, 1) is not finite");

        eprintln!("liberty: pulse widths that do not fit their slews");
        let mut cell = latch();
        cell.latch.as_mut().unwrap().pulse_width.values.pop();
        refused(cell, "2 values for 3 slews");
        let mut cell = latch();
        cell.latch.as_mut().unwrap().pulse_width.slews[1] = 0.01;
        refused(cell, "pulse-width slews is not strictly increasing");
        let mut cell = latch();
        cell.latch.as_mut().unwrap().pulse_width.values[2] = 0.0;
        refused(cell, "holds 0, not a positive width");
    }
}
