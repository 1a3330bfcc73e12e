// Made-up cells for unit tests

use crate::charz::cell::{ArcKind, ArcPlan, CellPlan};
use crate::charz::characterise::{ArcTables, CellTables, PinCapacitance};
use crate::charz::function::{Expr, Sense};
use crate::charz::netlist::Source;
use crate::charz::refine::{Grid, Refinement};
use crate::charz::table::{ARC_BOUND, Table};
use crate::kit::Subckt;
use crate::kit::liberty::{self as kit_liberty, Header, OperatingConditions, PgPin, Pin};

pub fn header() -> Header {
    Header {
        name: "nokit_tt".into(),
        delay_model: "table_lookup".into(),
        time_unit: "1ns".into(),
        voltage_unit: "1V".into(),
        current_unit: "1mA".into(),
        pulling_resistance_unit: "1kohm".into(),
        leakage_power_unit: "1nW".into(),
        capacitive_load_unit: (1.0, "pf".into()),
        input_threshold_pct_rise: 50.0,
        input_threshold_pct_fall: 50.0,
        output_threshold_pct_rise: 50.0,
        output_threshold_pct_fall: 50.0,
        slew_lower_threshold_pct_rise: 20.0,
        slew_upper_threshold_pct_rise: 80.0,
        slew_lower_threshold_pct_fall: 20.0,
        slew_upper_threshold_pct_fall: 80.0,
        slew_derate_from_library: 1.0,
        nom_process: 1.0,
        nom_voltage: 1.8,
        nom_temperature: 25.0,
        voltage_map: vec![("VPWR".into(), 1.8), ("VGND".into(), 0.0)],
        operating_conditions: OperatingConditions {
            name: "nokit_typ".into(),
            process: 1.0,
            voltage: 1.8,
            temperature: 25.0,
            tree_type: Some("balanced_tree".into()),
        },
    }
}

fn pin(name: &str, direction: &str, function: Option<&str>) -> Pin {
    Pin {
        name: name.into(),
        direction: direction.into(),
        function: function.map(str::to_string),
        related_power_pin: "VPWR".into(),
        related_ground_pin: "VGND".into(),
        power_down_function: None,
        clock: None,
        isolation_cell_data_pin: false,
        isolation_cell_enable_pin: false,
        level_shifter_data_pin: false,
        input_signal_level: None,
    }
}

/// A made-up inverter whose four tables and their corners all differ
pub fn inverter() -> CellTables {
    let kit = kit_liberty::Cell {
        name: "nokit_inv".into(),
        area: 3.75,
        cell_footprint: Some("nokit_inv".into()),
        always_on: false,
        is_isolation_cell: true,
        is_level_shifter: false,
        level_shifter_type: None,
        input_voltage_range: None,
        output_voltage_range: None,
        pg_pins: vec![
            PgPin { name: "VPWR".into(), pg_type: "primary_power".into(), voltage_name: "VPWR".into() },
            PgPin { name: "VGND".into(), pg_type: "primary_ground".into(), voltage_name: "VGND".into() },
        ],
        pins: vec![pin("A", "input", None), pin("Y", "output", Some("!A"))],
        arcs: vec![],
        latch: None,
    };
    let grid = Grid { index_1: vec![0.01, 0.1, 1.0], index_2: vec![0.001, 0.01] };
    let arc = ArcPlan {
        related: "A".into(),
        output: "Y".into(),
        side: Default::default(),
        sense: Sense::Negative,
        kind: ArcKind::Combinational,
        grid: grid.clone(),
    };
    let tables = (0..4)
        .map(|t| {
            let values = (0..6).map(|k| 0.01 * (t * 10 + k + 1) as f64).collect();
            Table::new(grid.index_1.clone(), grid.index_2.clone(), values).unwrap()
        })
        .collect();
    let refinement = Refinement { grid, tables, bound: ARC_BOUND, checks: vec![], rounds: 1, misses: vec![] };
    let plan = CellPlan {
        kit,
        subckt: Subckt { name: "nokit_inv".into(), ports: vec![], devices: vec![] },
        source: Source::KitSpice,
        netlist: "nokit_inv.spice".into(),
        output: "Y".into(),
        function: Expr::parse("!A").unwrap(),
        arcs: vec![arc.clone()],
        nodes: vec![],
        supplies: vec![],
        levels: Default::default(),
        latch: None,
    };
    CellTables {
        plan,
        arcs: vec![ArcTables { arc, refinement }],
        capacitance: vec![PinCapacitance { pin: "A".into(), rise: 0.0021, fall: 0.0019, point: (0.1, 0.001) }],
        latch: None,
    }
}
