// Kit Liberty header and cell views

use anyhow::{Context, Result, anyhow, bail};
use liberty_db::{DefaultCtx, Library};
use std::path::Path;

/// Header values that a written library repeats
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub name: String,
    pub delay_model: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    /// capacitive_load_unit as (value, unit), such as (1, "pf")
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub voltage_map: Vec<(String, f64)>,
    pub operating_conditions: OperatingConditions,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub tree_type: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub related_power_pin: String,
    pub related_ground_pin: String,
    pub power_down_function: Option<String>,
    pub clock: Option<bool>,
    pub isolation_cell_data_pin: bool,
    pub isolation_cell_enable_pin: bool,
    pub level_shifter_data_pin: bool,
    pub input_signal_level: Option<String>,
}

/// A timing arc of the kit's cell, with the index grid of its delay tables
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub related_pin: String,
    pub pin: String,
    pub timing_sense: Option<String>,
    pub timing_type: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

/// The latch group of a level-sensitive cell
#[derive(Debug, Clone, PartialEq)]
pub struct LatchGroup {
    pub variable1: String,
    pub variable2: String,
    pub enable: String,
    pub data_in: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub cell_footprint: Option<String>,
    pub always_on: bool,
    pub is_isolation_cell: bool,
    pub is_level_shifter: bool,
    pub level_shifter_type: Option<String>,
    pub input_voltage_range: Option<(f64, f64)>,
    pub output_voltage_range: Option<(f64, f64)>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
    pub arcs: Vec<Arc>,
    pub latch: Option<LatchGroup>,
}

impl Cell {
    pub fn pin(&self, name: &str) -> Result<&Pin> {
        self.pins.iter().find(|p| p.name == name).ok_or_else(|| anyhow!("cell {} has no pin {name}", self.name))
    }

    pub fn inputs(&self) -> Vec<&Pin> {
        self.pins.iter().filter(|p| p.direction == "input").collect()
    }

    pub fn outputs(&self) -> Vec<&Pin> {
        self.pins.iter().filter(|p| p.direction == "output").collect()
    }
}

pub struct KitLibrary {
    pub header: Header,
    library: Library<DefaultCtx>,
}

impl KitLibrary {
    pub fn read(path: &Path) -> Result<KitLibrary> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading the kit's Liberty {}", path.display()))?;
        KitLibrary::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<KitLibrary> {
        let library = Library::<DefaultCtx>::parse_lib(text, None)
            .map_err(|error| anyhow!("the Liberty text cannot be parsed: {error:?}"))?;
        let header = header(&library)?;
        Ok(KitLibrary { header, library })
    }

    pub fn cell_names(&self) -> Vec<String> {
        self.library.cell.iter().map(|c| c.name.clone()).collect()
    }

    pub fn cell(&self, name: &str) -> Result<Cell> {
        let cell = self.library.cell.get(name).ok_or_else(|| anyhow!("the kit's Liberty has no cell {name}"))?;
        let area = cell.area.ok_or_else(|| anyhow!("cell {name} has no area"))?;
        let pg_pins = cell
            .pg_pin
            .iter()
            .map(|p| PgPin { name: p.name.clone(), pg_type: p.pg_type.to_string(), voltage_name: p.voltage_name.clone() })
            .collect();

        // Collect pins and the grids of their timing groups
        let mut pins = Vec::new();
        let mut arcs = Vec::new();
        for pin in cell.pin.iter() {
            let direction = pin.direction.map(|d| d.to_string()).ok_or_else(|| anyhow!("pin {name}/{} has no direction", pin.name))?;
            pins.push(Pin {
                name: pin.name.to_string(),
                direction,
                function: pin.function.as_ref().map(|f| f.to_string()),
                related_power_pin: pin.related_power_pin.clone(),
                related_ground_pin: pin.related_ground_pin.clone(),
                power_down_function: pin.power_down_function.as_ref().map(|f| f.to_string()),
                clock: pin.clock,
                isolation_cell_data_pin: pin.isolation_cell_data_pin == Some(true),
                isolation_cell_enable_pin: pin.isolation_cell_enable_pin == Some(true),
                level_shifter_data_pin: pin.level_shifter_data_pin == Some(true),
                input_signal_level: pin.input_signal_level.clone(),
            });
            for timing in pin.timing.iter() {
                let related: Vec<&String> = timing.related_pin.inner.iter().collect();
                if related.len() != 1 {
                    bail!("a timing group of {name}/{} has {} related pins", pin.name, related.len());
                }
                let timing_type = timing.timing_type.map(|t| t.to_string()).unwrap_or_else(|| "combinational".into());
                let table = [&timing.cell_rise, &timing.cell_fall, &timing.rise_constraint, &timing.fall_constraint]
                    .into_iter()
                    .flatten()
                    .next();
                let (index_1, index_2) = match table {
                    Some(table) => (table.index_1.clone(), table.index_2.clone()),
                    None => (Vec::new(), Vec::new()),
                };
                arcs.push(Arc {
                    related_pin: related[0].clone(),
                    pin: pin.name.to_string(),
                    timing_sense: timing.timing_sense.map(|s| s.to_string()),
                    timing_type,
                    index_1,
                    index_2,
                });
            }
        }
        let latch = latch_group(cell)?;
        Ok(Cell {
            name: name.to_string(),
            area,
            cell_footprint: cell.cell_footprint.clone(),
            always_on: cell.always_on == Some(true),
            is_isolation_cell: cell.is_isolation_cell == Some(true),
            is_level_shifter: cell.is_level_shifter == Some(true),
            level_shifter_type: cell.level_shifter_type.map(|t| t.to_string()),
            input_voltage_range: cell.input_voltage_range,
            output_voltage_range: cell.output_voltage_range,
            pg_pins,
            pins,
            arcs,
            latch,
        })
    }

    /// Voltage of a voltage_map name
    pub fn voltage(&self, name: &str) -> Result<f64> {
        self.header
            .voltage_map
            .iter()
            .find(|(n, _)| n == name)
            .map(|(_, v)| *v)
            .ok_or_else(|| anyhow!("the kit's voltage_map has no {name}"))
    }
}

/// The latch group of a parsed cell, if it has one; more than one is refused
pub fn latch_group(cell: &liberty_db::cell::Cell<DefaultCtx>) -> Result<Option<LatchGroup>> {
    let name = &cell.name;
    let group = match cell.latch.iter().collect::<Vec<_>>().as_slice() {
        [] => return Ok(None),
        [group] => *group,
        groups => bail!("cell {name} has {} latch groups; the characteriser takes one", groups.len()),
    };
    let expression = |what: &str, value: &Option<liberty_db::expression::LogicBooleanExpression>| -> Result<String> {
        value.as_ref().map(|v| v.to_string()).ok_or_else(|| anyhow!("the latch group of {name} has no {what}"))
    };
    Ok(Some(LatchGroup {
        variable1: group.variable1.clone(),
        variable2: group.variable2.clone(),
        enable: expression("enable", &group.enable)?,
        data_in: expression("data_in", &group.data_in)?,
    }))
}

fn header(library: &Library<DefaultCtx>) -> Result<Header> {
    let name = library.name.first().cloned().ok_or_else(|| anyhow!("the library group has no name"))?;
    let missing = |what: &str| anyhow!("the library header has no {what}");
    let conditions_name =
        library.default_operating_conditions.clone().ok_or_else(|| missing("default_operating_conditions"))?;
    let conditions = library
        .operating_conditions
        .iter()
        .find(|o| o.name == conditions_name)
        .ok_or_else(|| anyhow!("the library header has no operating_conditions group {conditions_name}"))?;
    let capacitive = library.capacitive_load_unit.ok_or_else(|| missing("capacitive_load_unit"))?.to_string();
    let (value, unit) = capacitive
        .split_once(' ')
        .ok_or_else(|| anyhow!("capacitive_load_unit `{capacitive}` is garbled"))?;
    let header = Header {
        name,
        delay_model: library.delay_model.to_string(),
        time_unit: library.time_unit.to_string(),
        voltage_unit: library.voltage_unit.to_string(),
        current_unit: library.current_unit.ok_or_else(|| missing("current_unit"))?.to_string(),
        pulling_resistance_unit: library
            .pulling_resistance_unit
            .ok_or_else(|| missing("pulling_resistance_unit"))?
            .to_string(),
        leakage_power_unit: library.leakage_power_unit.ok_or_else(|| missing("leakage_power_unit"))?.to_string(),
        capacitive_load_unit: (
            value.parse().map_err(|_| anyhow!("capacitive_load_unit `{capacitive}` is garbled"))?,
            unit.to_string(),
        ),
        input_threshold_pct_rise: library.input_threshold_pct_rise,
        input_threshold_pct_fall: library.input_threshold_pct_fall,
        output_threshold_pct_rise: library.output_threshold_pct_rise,
        output_threshold_pct_fall: library.output_threshold_pct_fall,
        slew_lower_threshold_pct_rise: library.slew_lower_threshold_pct_rise,
        slew_upper_threshold_pct_rise: library.slew_upper_threshold_pct_rise,
        slew_lower_threshold_pct_fall: library.slew_lower_threshold_pct_fall,
        slew_upper_threshold_pct_fall: library.slew_upper_threshold_pct_fall,
        slew_derate_from_library: library.slew_derate_from_library,
        nom_process: library.nom_process.ok_or_else(|| missing("nom_process"))?,
        nom_voltage: library.nom_voltage.ok_or_else(|| missing("nom_voltage"))?,
        nom_temperature: library.nom_temperature.ok_or_else(|| missing("nom_temperature"))?,
        voltage_map: library.voltage_map.iter().map(|v| (v.name.clone(), v.voltage)).collect(),
        operating_conditions: OperatingConditions {
            name: conditions.name.clone(),
            process: conditions.process,
            voltage: conditions.voltage,
            temperature: conditions.temperature,
            tree_type: conditions.tree_type.map(|t| t.to_string()),
        },
    };
    header.check()?;
    Ok(header)
}

impl Header {
    /// Refuse a header whose thresholds or units the characteriser cannot use
    fn check(&self) -> Result<()> {
        let percents = [
            ("input_threshold_pct_rise", self.input_threshold_pct_rise),
            ("input_threshold_pct_fall", self.input_threshold_pct_fall),
            ("output_threshold_pct_rise", self.output_threshold_pct_rise),
            ("output_threshold_pct_fall", self.output_threshold_pct_fall),
            ("slew_lower_threshold_pct_rise", self.slew_lower_threshold_pct_rise),
            ("slew_upper_threshold_pct_rise", self.slew_upper_threshold_pct_rise),
            ("slew_lower_threshold_pct_fall", self.slew_lower_threshold_pct_fall),
            ("slew_upper_threshold_pct_fall", self.slew_upper_threshold_pct_fall),
        ];
        for (name, value) in percents {
            if !(value > 0.0 && value < 100.0) {
                bail!("the library header's {name} is {value}, not between 0 and 100");
            }
        }
        if self.slew_lower_threshold_pct_rise >= self.slew_upper_threshold_pct_rise
            || self.slew_lower_threshold_pct_fall >= self.slew_upper_threshold_pct_fall
        {
            bail!("the library header's slew thresholds are not in order");
        }
        if !(self.slew_derate_from_library > 0.0) {
            bail!("the library header's slew_derate_from_library is {}", self.slew_derate_from_library);
        }
        if self.time_unit != "1ns" || self.capacitive_load_unit != (1.0, "pf".to_string()) {
            bail!(
                "the characteriser writes ns and pF, but the library header has time_unit {} and capacitive_load_unit {:?}",
                self.time_unit,
                self.capacitive_load_unit
            );
        }
        if self.voltage_map.is_empty() {
            bail!("the library header has no voltage_map");
        }
        Ok(())
    }

    /// Full swing time of the driver ramp whose measured slew is `slew`, rising or falling
    pub fn ramp_time(&self, slew: f64, rising: bool) -> f64 {
        let (lower, upper) = if rising {
            (self.slew_lower_threshold_pct_rise, self.slew_upper_threshold_pct_rise)
        } else {
            (self.slew_lower_threshold_pct_fall, self.slew_upper_threshold_pct_fall)
        };
        slew * self.slew_derate_from_library / ((upper - lower) / 100.0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBERTY: &str = r#"library ("nokit_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "nokit_typ";
    operating_conditions ("nokit_typ") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("nokit_inv") {
        area : 3.75;
        cell_footprint : "nokit_inv";
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_3") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01, 0.1");
                    values("1, 2, 3", "4, 5, 6");
                }
            }
        }
    }
}
"#;

    #[test]
    fn header_and_cell_are_read() {
        eprintln!("kit Liberty: header and one cell");
        let kit = KitLibrary::parse(LIBERTY).unwrap();
        let header = &kit.header;
        assert_eq!(header.name, "nokit_tt");
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);
        assert_eq!(header.operating_conditions.voltage, 1.8);
        assert_eq!(kit.voltage("VPWR").unwrap(), 1.8);
        assert!(kit.voltage("KAPWR").is_err());

        let cell = kit.cell("nokit_inv").unwrap();
        assert_eq!(cell.area, 3.75);
        let power = cell.pg_pins.iter().find(|p| p.name == "VPWR").unwrap();
        assert_eq!(power.pg_type, "primary_power");
        assert_eq!(cell.pin("Y").unwrap().function.as_deref(), Some("!A"));
        assert_eq!(cell.arcs.len(), 1);
        assert_eq!(cell.arcs[0].index_2, vec![0.001, 0.01, 0.1]);
        assert_eq!(cell.arcs[0].timing_sense.as_deref(), Some("negative_unate"));
    }

    #[test]
    fn driver_ramp_spans_the_full_swing() {
        eprintln!("kit Liberty: ramp time from the slew thresholds");
        let kit = KitLibrary::parse(LIBERTY).unwrap();

        // 20 to 80 % in 0.3 ns means a full swing in 0.5 ns
        assert!((kit.header.ramp_time(0.3, true) - 0.5).abs() < 1e-12);
    }

    #[test]
    fn missing_cell_and_garbled_headers_fail() {
        eprintln!("kit Liberty: missing cell, missing and garbled header values");
        let kit = KitLibrary::parse(LIBERTY).unwrap();
        let error = kit.cell("nokit_nand2").unwrap_err().to_string();
        assert!(error.contains("no cell nokit_nand2"), "{error}");

        let error = format!("{:#}", KitLibrary::parse(&LIBERTY.replace("    nom_voltage : 1.8;\n", "")).err().unwrap());
        assert!(error.contains("nom_voltage"), "{error}");
        let error = format!(
            "{:#}",
            KitLibrary::parse(&LIBERTY.replace("slew_lower_threshold_pct_rise : 20.0", "slew_lower_threshold_pct_rise : 90.0"))
                .err()
                .unwrap()
        );
        assert!(error.contains("not in order"), "{error}");
        assert!(KitLibrary::parse(&LIBERTY.replace("time_unit : \"1ns\"", "time_unit : \"1ps\"")).is_err());
        assert!(KitLibrary::parse("library (\"nokit\") {\n  cell (").is_err());
        assert!(KitLibrary::parse("").is_err());
        assert!(KitLibrary::read(Path::new("/nonexistent/nokit.lib")).is_err());
    }
}
