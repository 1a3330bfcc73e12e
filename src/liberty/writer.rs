// Liberty writer

use crate::charz::characterise::{CellTables, TABLES};
use crate::charz::table::Table;
use crate::kit::liberty::Header;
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

fn template_name(table: &Table) -> String {
    format!("zr_delay_{}x{}", table.index_1.len(), table.index_2.len())
}

fn write_table(text: &mut Text, group: &str, table: &Table) {
    text.open(&format!("{group} (\"{}\")", template_name(table)));
    text.line(&format!("index_1 (\"{}\");", index(&table.index_1)));
    text.line(&format!("index_2 (\"{}\");", index(&table.index_2)));
    let rows = table.index_1.len();
    for i in 0..rows {
        let row: Vec<String> = (0..table.index_2.len()).map(|j| format!("{:.7}", table.value(i, j))).collect();
        let opening = if i == 0 { "values (" } else { "        " };
        let ending = if i + 1 == rows { ");" } else { ", \\" };
        text.line(&format!("{opening}\"{}\"{ending}", row.join(", ")));
    }
    text.close();
}

fn write_header(text: &mut Text, header: &Header, templates: &BTreeSet<(usize, usize)>) {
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
    for &(rows, columns) in templates {
        text.open(&format!("lu_table_template (\"zr_delay_{rows}x{columns}\")"));
        text.line("variable_1 : input_net_transition;");
        text.line("variable_2 : total_output_net_capacitance;");
        let placeholder = |n: usize| (1..=n).map(|i| i.to_string()).collect::<Vec<_>>().join(", ");
        text.line(&format!("index_1 (\"{}\");", placeholder(rows)));
        text.line(&format!("index_2 (\"{}\");", placeholder(columns)));
        text.close();
    }
}

fn flag(text: &mut Text, name: &str, on: bool) {
    if on {
        text.line(&format!("{name} : true;"));
    }
}

fn write_cell(text: &mut Text, cell: &CellTables) {
    let kit = &cell.plan.kit;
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
}

/// The whole library: the kit header's values, then each cell
pub fn library(header: &Header, name: &str, comment: &str, cells: &[CellTables]) -> String {
    let mut text = Text { out: String::new(), depth: 0 };
    for line in comment.lines() {
        text.line(&format!("/* {line} */"));
    }
    text.open(&format!("library (\"{name}\")"));
    let templates: BTreeSet<(usize, usize)> = cells
        .iter()
        .flat_map(|c| c.arcs.iter())
        .flat_map(|a| a.refinement.tables.iter())
        .map(|t| (t.index_1.len(), t.index_2.len()))
        .collect();
    write_header(&mut text, header, &templates);
    for cell in cells {
        write_cell(&mut text, cell);
    }
    text.close();
    text.out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charz::made_up::{header, inverter};
    use crate::charz::table::Table;
    use crate::kit::liberty::KitLibrary;

    #[test]
    fn written_library_reads_back() {
        eprintln!("liberty: a made-up inverter written and read back with liberty-db");
        let text = library(&header(), "nokit_lpflow", "nokit test library", &[inverter()]);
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
        let text = library(&header(), "nokit_lpflow", "nokit test library", &[inverter()]);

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
            let text = library(&header(), "nokit_lpflow", "nokit test library", &[cell]);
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
            let text = library(&header(), "nokit_lpflow", "nokit test library", &[cell]);
            let group = pin_group(&text, "A");
            assert!(group.contains("max_transition : 1;\n"), "{group}");
            assert_eq!(group.matches("max_transition").count(), 1, "{group}");

            // each output keeps its own arc's load
            assert!(pin_group(&text, "X").contains("max_capacitance : 0.1;\n"), "{text}");
            assert!(pin_group(&text, "Y").contains("max_capacitance : 0.2;\n"), "{text}");
        }
    }
}
