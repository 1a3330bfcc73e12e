// Made-up cells for unit tests

use crate::charz::arc::{ArcKind, ArcPlan};
use crate::charz::cell::CellPlan;
use crate::charz::characterise::{ArcTables, CellTables, PinCapacitance};
use crate::charz::function::{Expr, Sense};
use crate::charz::latch::{ConstraintKind, ConstraintTable, LatchPlan, LatchTables, PulseWidth};
use crate::charz::netlist::Source;
use crate::charz::refine::{Grid, Refinement};
use crate::charz::table::{ARC_BOUND, Table};
use crate::kit::Subckt;
use crate::kit::liberty::{self as kit_liberty, Header, LatchGroup, OperatingConditions, PgPin, Pin};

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
        subckt: Subckt { name: "nokit_inv".into(), ports: vec![], devices: vec![], sources: vec![] },
        source: Source::KitSpice,
        netlist: "nokit_inv.spice".into(),
        netlist_label: "nokit_inv.spice".into(),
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

/// The four tables of a made-up arc, each value offset by the arc's own start
fn arc_tables(arc: &ArcPlan, start: f64) -> ArcTables {
    let grid = arc.grid.clone();
    let points = grid.index_1.len() * grid.index_2.len();
    let tables = (0..4)
        .map(|t| {
            let values = (0..points).map(|k| start + 0.01 * (t * 10 + k + 1) as f64).collect();
            Table::new(grid.index_1.clone(), grid.index_2.clone(), values).unwrap()
        })
        .collect();
    let refinement = Refinement { grid, tables, bound: ARC_BOUND, checks: vec![], rounds: 1, misses: vec![] };
    ArcTables { arc: arc.clone(), refinement }
}

/// Constraint values of the made-up latch, row-major over (enable slew, data slew)
const SETUP_RISE: [f64; 9] =
    [0.1432110, 0.2214537, 0.3350012, 0.0871243, 0.1650398, 0.2794471, -0.0213574, 0.0562819, 0.1706243];
const SETUP_FALL: [f64; 9] =
    [0.2051136, 0.2893310, 0.4111725, 0.1498702, 0.2337465, 0.3544089, 0.0412357, 0.1253968, 0.2460014];
const HOLD_RISE: [f64; 9] =
    [-0.0487215, -0.1126409, -0.2210753, -0.0050873, -0.0693324, -0.1771468, 0.0836152, 0.0190437, -0.0888213];
const HOLD_FALL: [f64; 9] =
    [-0.2023761, -0.3178245, -0.5814402, -0.1592208, -0.2740934, -0.5367715, -0.0715327, -0.1862493, -0.4481076];

/// A made-up latch like the isolation latch, whose tables all differ at every corner and hold negative values
pub fn latch() -> CellTables {
    let mut data = pin("D", "input", None);
    data.clock = Some(false);
    data.isolation_cell_data_pin = true;
    let mut enable = pin("SLEEP_B", "input", None);
    enable.clock = Some(true);
    enable.isolation_cell_enable_pin = true;
    let kit = kit_liberty::Cell {
        name: "nokit_latch".into(),
        area: 13.75,
        cell_footprint: Some("nokit_latch".into()),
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
        pins: vec![data, enable, pin("Q", "output", Some("IQ"))],
        arcs: vec![],
        latch: Some(LatchGroup {
            variable1: "IQ".into(),
            variable2: "IQ_N".into(),
            enable: "SLEEP_B".into(),
            data_in: "D".into(),
        }),
    };

    // Arcs from the data and from the opening enable
    let grid = Grid { index_1: vec![0.01, 0.1, 1.0], index_2: vec![0.001, 0.01] };
    let arc = |related: &str, sense: Sense, kind: ArcKind| ArcPlan {
        related: related.into(),
        output: "Q".into(),
        side: Default::default(),
        sense,
        kind,
        grid: grid.clone(),
    };
    let arcs = vec![arc("D", Sense::Positive, ArcKind::Combinational), arc("SLEEP_B", Sense::None, ArcKind::RisingEdge)];

    // Constraints over enable and data slews
    let plan = LatchPlan {
        variables: ("IQ".into(), "IQ_N".into()),
        data: "D".into(),
        enable: "SLEEP_B".into(),
        constraint_grid: Grid { index_1: vec![0.01, 0.5, 1.5], index_2: vec![0.02, 0.4, 1.2] },
        pulse_slews: vec![0.01, 0.5, 1.5],
        load: 0.005,
    };
    let constraint = |kind: ConstraintKind, data_rises: bool, values: [f64; 9], figure: f64| ConstraintTable {
        kind,
        data_rises,
        table: Table::new(plan.constraint_grid.index_1.clone(), plan.constraint_grid.index_2.clone(), values.to_vec())
            .unwrap(),
        figure_pct: (0..9).map(|k| figure + 0.11 * k as f64).collect(),
    };
    let constraints = vec![
        constraint(ConstraintKind::Setup, true, SETUP_RISE, 8.9),
        constraint(ConstraintKind::Setup, false, SETUP_FALL, 9.0),
        constraint(ConstraintKind::Hold, true, HOLD_RISE, 4.1),
        constraint(ConstraintKind::Hold, false, HOLD_FALL, 5.2),
    ];
    let pulse_width = PulseWidth {
        slews: plan.pulse_slews.clone(),
        values: vec![0.2154863, 0.3378412, 0.6920157],
        pushout_pct: vec![9.42, 9.87, 9.65],
        output_rises: vec![true, false, true],
    };

    let cell = CellPlan {
        kit,
        subckt: Subckt { name: "nokit_latch".into(), ports: vec![], devices: vec![], sources: vec![] },
        source: Source::KitSpice,
        netlist: "nokit_latch.spice".into(),
        netlist_label: "nokit_latch.spice".into(),
        output: "Q".into(),
        function: Expr::parse("IQ").unwrap(),
        arcs: arcs.clone(),
        nodes: vec![],
        supplies: vec![],
        levels: Default::default(),
        latch: Some(plan.clone()),
    };
    CellTables {
        plan: cell,
        arcs: vec![arc_tables(&arcs[0], 0.0), arc_tables(&arcs[1], 0.5)],
        capacitance: vec![
            PinCapacitance { pin: "D".into(), rise: 0.0017, fall: 0.0015, point: (0.1, 0.001) },
            PinCapacitance { pin: "SLEEP_B".into(), rise: 0.0018, fall: 0.0016, point: (0.1, 0.001) },
        ],
        latch: Some(LatchTables { plan, constraints, pulse_width }),
    }
}
