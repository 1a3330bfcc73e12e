// Cell characterisation against ngspice and the kit's Liberty

mod common;

use common::{kit, pool, scratch};
use liberty_db::pin::Direction;
use liberty_db::{DefaultCtx, Library};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;
use zigringvth::charz::capacitance_check::{self, CAPACITANCE_BOUND, Comparison};
use zigringvth::charz::latch::ConstraintKind;
use zigringvth::charz::arc::ArcPlan;
use zigringvth::charz::cell::{self, CellPlan};
use zigringvth::charz::characterise::{self, point_job};
use zigringvth::charz::function::Expr;
use zigringvth::charz::logic;
use zigringvth::charz::netlist::{self, GateShift, Source};
use zigringvth::charz::table::REFINE_BOUND;
use zigringvth::config::Config;
use zigringvth::kit::liberty::KitLibrary;
use zigringvth::kit::{CELLS, Kit, Subckt};
use zigringvth::charz::constraint::Sequence;
use zigringvth::liberty::{latch_measure, lpflow};
use zigringvth::sim::cache::Cache;
use zigringvth::sim::job::{Job, Measure};

const INVERTER: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
const LATCH: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const CLOCK_BUFFER: &str = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2";
const ISOLATION_BUFFER: &str = "sky130_fd_sc_hd__lpflow_isobufsrc_4";

/// Cells that the written library must hold
const CHARACTERISED: [&str; 6] = [
    INVERTER,
    CLOCK_BUFFER,
    ISOLATION_BUFFER,
    "sky130_fd_sc_hd__lpflow_inputiso0p_1",
    LATCH,
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4",
];

/// X of the kit's SPICE of the level shifter at the refused state, and the allowed difference, in volts
const KIT_SPICE_X_VOLTS: f64 = 0.428;
const KIT_SPICE_X_TOLERANCE: f64 = 0.010;

/// The four delay tables every written arc carries
const DELAY_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Netlist source of a cell as the flow configuration chooses it, or the kit's SPICE for a cell outside the flow
fn source(name: &str) -> Source {
    let config = Config::load(None).unwrap();
    config.liberty.sources().into_iter().find(|(cell, _)| cell == name).map_or(Source::KitSpice, |(_, source)| source)
}

fn plan(kit: &Kit, library: &KitLibrary, name: &str, source: Source, folder: &Path) -> CellPlan {
    let cells = [(name.to_string(), source)];
    let mut plans = cell::plans(kit, library, &cells, folder, lpflow::FRESH_STATE, GateShift::FRESH).unwrap();
    plans.remove(0)
}

/// High level of a signal pin, from its related power pin
fn level(library: &KitLibrary, name: &str, pin: &str) -> f64 {
    let cell = library.cell(name).unwrap();
    let power = &cell.pin(pin).unwrap().related_power_pin;
    let pg = cell.pg_pins.iter().find(|p| &p.name == power).unwrap();
    library.voltage(&pg.voltage_name).unwrap()
}

/// Deck start with the models, the subcircuit, a source on every pg_pin and the instance
fn bench(kit: &Kit, library: &KitLibrary, title: &str, subckt: &Subckt) -> String {
    bench_with(kit, library, title, subckt, &subckt.render())
}

/// Deck start as `bench` gives it, with the subcircuit brought in by `netlist`
fn bench_with(kit: &Kit, library: &KitLibrary, title: &str, subckt: &Subckt, netlist: &str) -> String {
    let cell = library.cell(&subckt.name).unwrap();
    let mut deck = format!("* {title}\n{}{netlist}", kit.include_lines());
    for pg in &cell.pg_pins {
        let volts = library.voltage(&pg.voltage_name).unwrap();
        deck.push_str(&format!("V{0} {0} 0 dc {volts}\n", pg.name.to_lowercase()));
    }
    for port in &subckt.ports {
        let known = cell.pins.iter().any(|p| &p.name == port) || cell.pg_pins.iter().any(|p| &p.name == port);
        assert!(known, "port {port} of {} is neither a pin nor a pg_pin of its Liberty cell", subckt.name);
    }
    let nodes: Vec<String> = subckt.ports.iter().map(|p| p.to_lowercase()).collect();
    deck.push_str(&format!("Xdut {} {}\n", nodes.join(" "), subckt.name));
    deck
}

fn operating_point(label: &str, deck: String, node: &str) -> Job {
    Job {
        label: label.to_string(),
        deck,
        alters: vec![],
        measure: Measure::Vectors { analysis: "op".into(), vectors: vec![format!("v({node})")] },
    }
}

/// Control block added to every batch deck, because ngspice otherwise runs the BSIM4 devices on two OpenMP threads
const ONE_THREAD: &str = ".control\nset num_threads=1\necho threads set to $num_threads\n.endc\n";

/// Run a deck with `ngspice -b` in its own folder, on one thread, and return what it printed
fn run_batch(folder: &Path, name: &str, deck: &str) -> String {
    let path = folder.join(format!("{name}.sp"));
    std::fs::write(&path, deck).unwrap();
    let output = std::process::Command::new("ngspice")
        .arg("-b")
        .arg(&path)
        .current_dir(folder)
        .output()
        .unwrap_or_else(|error| panic!("ngspice -b {} did not start: {error}", path.display()));
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join(format!("{name}.log")), &text).unwrap();
    let errors: Vec<&str> = text.lines().filter(|l| zigringvth::sim::session::is_error_line(l)).collect();
    assert!(
        output.status.success() && errors.is_empty(),
        "ngspice -b {}: {}, {errors:?}",
        path.display(),
        output.status
    );
    assert!(
        text.lines().any(|l| l.trim() == "threads set to 1"),
        "ngspice -b {} did not echo num_threads as 1",
        path.display()
    );
    text
}

/// Run a deck with `ngspice -b` and read its .meas results
fn batch(folder: &Path, name: &str, deck: &str, results: &[&str]) -> BTreeMap<String, f64> {
    let body = deck.trim_end().strip_suffix(".end").unwrap_or_else(|| panic!("the {name} deck does not end with .end"));
    let text = run_batch(folder, name, &format!("{body}{ONE_THREAD}.end\n"));
    let mut values = BTreeMap::new();
    for result in results {
        let value = capacitance_check::measured(&text, result)
            .unwrap_or_else(|error| panic!("ngspice -b {name} in {}: {error:#}", folder.display()));
        values.insert(result.to_string(), value);
    }
    values
}

#[derive(Debug, Deserialize)]
struct LogicCase {
    cell: String,
    netlist: Source,
    state: String,
    reason: String,
}

#[test]
fn dc_logic_check_refuses_the_kit_spice_of_the_level_shifter() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lsbuf_kit_spice.toml");
    let case: LogicCase = toml::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
    eprintln!("logic: {} from {} must fail at {} ({})", case.cell, case.netlist.describe(), case.state, case.reason);
    let (kit, library) = kit();
    let folder = scratch("cells", "logic");
    let pool = pool(2, &folder);

    // Refuse the kit's SPICE at the named state
    let refused = plan(&kit, &library, &case.cell, case.netlist, &folder.join("spice"));
    let error = format!("{:#}", logic::check(&kit, &library.header, &pool, &refused).unwrap_err());
    eprintln!("  {error}");
    assert!(error.contains("fails the DC logic check"), "{error}");
    assert!(error.contains(&format!("at {} the function gives", case.state)), "{error}");

    // Check where X sits at that state
    let results = logic::simulate(&kit, &pool, &refused).unwrap();
    let at_state = results
        .iter()
        .find(|r| r.describe() == case.state)
        .unwrap_or_else(|| panic!("the DC logic check ran no state {}", case.state));
    eprintln!(
        "  kit SPICE at {}: X at {:.4} V, expected {KIT_SPICE_X_VOLTS} V within {:.0} mV",
        case.state,
        at_state.volts,
        KIT_SPICE_X_TOLERANCE * 1e3
    );
    assert!(
        (at_state.volts - KIT_SPICE_X_VOLTS).abs() <= KIT_SPICE_X_TOLERANCE,
        "X at {} V, not within {KIT_SPICE_X_TOLERANCE} V of {KIT_SPICE_X_VOLTS} V",
        at_state.volts
    );

    // Pass the same cell from the kit's CDL
    let passed = plan(&kit, &library, &case.cell, Source::KitCdl, &folder.join("cdl"));
    let results = logic::check(&kit, &library.header, &pool, &passed).unwrap();
    for result in &results {
        eprintln!("  CDL at {}: {:.4} V", result.describe(), result.volts);
    }
    assert_eq!(results.len(), 2);
}

#[test]
fn every_cell_deck_loads_with_the_include_set() {
    let (kit, library) = kit();
    let folder = scratch("cells", "include");
    let pool = pool(2, &folder);
    let mut jobs = Vec::new();
    let mut expected = Vec::new();
    for name in CELLS {
        let source = source(name);
        eprintln!("include set: {name} from {}", source.describe());
        let subckt = netlist::subckt(&kit, name, source).unwrap();
        let cell = library.cell(name).unwrap();
        let output = cell.outputs()[0].name.clone();
        let output_level = level(&library, name, &output);

        // Hold the latch transparent and drive D both ways, and set every input of a combinational cell high
        let states: Vec<BTreeMap<String, bool>> = if name == LATCH {
            [false, true].iter().map(|&d| [("D".to_string(), d), ("SLEEP_B".to_string(), true)].into()).collect()
        } else {
            vec![cell.inputs().iter().map(|p| (p.name.clone(), true)).collect()]
        };
        for state in states {
            let mut deck = bench(&kit, &library, &format!("include set check: {name}"), &subckt);
            for (pin, high) in &state {
                let volts = if *high { level(&library, name, pin) } else { 0.0 };
                deck.push_str(&format!("V{0} {0} 0 dc {volts}\n", pin.to_lowercase()));
            }
            deck.push_str(".end\n");
            let high = if name == LATCH {
                state["D"]
            } else {
                Expr::parse(cell.pin(&output).unwrap().function.as_ref().unwrap()).unwrap().eval(&state).unwrap()
            };
            let describe: Vec<String> = state.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
            jobs.push(operating_point(&format!("{name} at {}", describe.join(" ")), deck, &output.to_lowercase()));
            expected.push((output.to_lowercase(), if high { output_level } else { 0.0 }, output_level));
        }
    }
    let outcomes = pool.run("include set", &jobs).unwrap();
    for ((job, outcome), (node, rail, swing)) in jobs.iter().zip(&outcomes).zip(&expected) {
        let volts = outcome.vectors().unwrap()[&format!("v({node})")][0];
        eprintln!("  {}: {node} at {volts:.4} V, rail {rail} V", job.label);
        assert!((volts - rail).abs() < 0.1 * swing, "{}: {node} at {volts} V, not within 10 % of {rail} V", job.label);
    }

    // Drop the special model files, which leaves the latch's devices unknown
    let mut bare = jobs.iter().find(|j| j.label.starts_with(LATCH)).unwrap().clone();
    bare.label = format!("{LATCH} without the special models");
    bare.deck = bare
        .deck
        .lines()
        .filter(|l| !(l.starts_with(".include") && l.contains("special_")))
        .collect::<Vec<_>>()
        .join("\n");
    assert!(bare.deck.contains("sky130_fd_pr__special_nfet_01v8 "));
    let error = format!("{:#}", pool.run("latch without the special models", &[bare]).unwrap_err());
    eprintln!("  without the special models: {}", error.chars().take(300).collect::<String>());
    assert!(error.contains("without the special models") && error.contains("special_nfet_01v8"), "{error}");
}

#[test]
fn pin_capacitance_agrees_with_a_small_signal_analysis() {
    let (kit, library) = kit();
    let folder = scratch("cells", "capacitance");
    let pool = pool(2, &folder);
    let plan = plan(&kit, &library, CLOCK_BUFFER, source(CLOCK_BUFFER), &folder.join("netlists"));
    let arc = plan.arcs.iter().find(|a| a.related == "A").unwrap();
    let load = arc.grid.index_2[0];
    let swing = plan.level("A").unwrap();

    // Characterise the cell for its charge-over-swing capacitance
    eprintln!("capacitance: characterising {CLOCK_BUFFER}");
    let limits = Config::load(None).unwrap().liberty.limits();
    let tables = characterise::cell_tables(&kit, &library.header, &pool, &plan, None, REFINE_BOUND, &limits).unwrap();
    let pin = tables.capacitance.iter().find(|c| c.pin == "A").unwrap();
    assert_eq!(pin.point, (arc.grid.index_1[arc.grid.index_1.len() / 2], load));

    // Measure the small-signal capacitance at both input rails, output loaded as in the charge run
    let frequency = 1e6;
    let mut small_signal = Vec::new();
    for (name, volts) in [("low", 0.0), ("high", swing)] {
        let mut deck =
            bench(&kit, &library, &format!("{CLOCK_BUFFER} A small-signal capacitance, A {name}"), &plan.subckt);
        deck.push_str(&format!("Va a 0 dc {volts} ac 1\nHsense sense 0 va 1\nCload x 0 {load}p\n"));
        deck.push_str(&format!(".ac lin 3 {:e} {:e}\n", 0.5 * frequency, 1.5 * frequency));

        // Save every vector, because with .meas alone batch mode saves nothing for the analysis
        deck.push_str(&format!(".meas ac input_imag find vi(sense) at={frequency:e}\n.save all\n.end\n"));
        let values = batch(&folder, &format!("ac_{name}"), &deck, &["input_imag"]);

        // The source current flows into its positive terminal, so the input draws -i(va)
        small_signal.push(-values["input_imag"] / (2.0 * std::f64::consts::PI * frequency) * 1e12);
    }
    let average = 0.5 * (small_signal[0] + small_signal[1]);
    eprintln!(
        "  at ({} ns, {load} pF): charge over swing {:.4} fF rising, {:.4} fF falling",
        pin.point.0,
        pin.rise * 1e3,
        pin.fall * 1e3
    );
    eprintln!(
        "  small signal at {frequency:e} Hz: {:.4} fF with A low, {:.4} fF with A high, {:.4} fF on average",
        small_signal[0] * 1e3,
        small_signal[1] * 1e3,
        average * 1e3
    );

    // The swing adds the first stage's Miller charge and the mid-swing channel charge to the rail average,
    // so the ratio lies between 1.0 and 1.5 and a factor of 2 either way falls outside
    for (edge, capacitance) in [("rising", pin.rise), ("falling", pin.fall)] {
        let ratio = capacitance / average;
        eprintln!("  {edge}: charge over swing / small signal = {ratio:.3}, allowed 1.0 to 1.5");
        assert!(
            (1.0..=1.5).contains(&ratio),
            "{edge} pin capacitance {capacitance} pF against {average} pF small signal"
        );
    }
}

/// Charge over swing of one input pin by a batch run of its own, rising and falling, in farads
fn second_simulation(kit: &Kit, library: &KitLibrary, plan: &CellPlan, arc: &ArcPlan, folder: &Path) -> (f64, f64) {
    let name = plan.name();
    let build = Path::new(env!("CARGO_MANIFEST_DIR")).join("build");
    let netlist = build.join(lpflow::FRESH_STATE).join(format!("{name}.spice"));
    let text = std::fs::read_to_string(&netlist)
        .unwrap_or_else(|error| panic!("the flow's netlist {} cannot be read ({error})", netlist.display()));
    let subckt = Subckt::find(&text, name).unwrap();

    // Take the middle slew and the smallest load of the kit grid, and ramp straight over the full swing
    let slew = arc.grid.index_1[arc.grid.index_1.len() / 2];
    let load = arc.grid.index_2[0];
    let header = &library.header;
    let rise_ramp = slew * header.slew_derate_from_library
        / ((header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0);
    let fall_ramp = slew * header.slew_derate_from_library
        / ((header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall) / 100.0);
    let swing = level(library, name, &arc.related);
    let rise_at = 0.1;
    let fall_at = rise_at + rise_ramp + 3.0;
    let stop = fall_at + fall_ramp + 3.0;

    // Build the deck on the flow's netlist file
    let pin = arc.related.to_lowercase();
    let title = format!("{name} {} charge over swing, second simulation", arc.related);
    let mut deck = bench_with(kit, library, &title, &subckt, &format!(".include \"{}\"\n", netlist.display()));
    for (side, high) in &arc.side {
        let volts = if *high { level(library, name, side) } else { 0.0 };
        deck.push_str(&format!("V{0} {0} 0 dc {volts}\n", side.to_lowercase()));
    }

    // Hold every other input low, such as a latch's data while its enable is driven
    for input in plan.inputs().iter().filter(|p| **p != arc.related && !arc.side.contains_key(*p)) {
        deck.push_str(&format!("V{0} {0} 0 dc 0\n", input.to_lowercase()));
    }
    deck.push_str(&format!(
        "V{pin} {pin} 0 pwl(0 0 {rise_at}n 0 {}n {swing} {fall_at}n {swing} {}n 0)\nCload {} 0 {load}p\n",
        rise_at + rise_ramp,
        fall_at + fall_ramp,
        arc.output.to_lowercase()
    ));
    deck.push_str(&format!(".tran 1p {stop}n 0 1p\n"));
    deck.push_str(&format!(".meas tran charge_rise integ i(v{pin}) from={rise_at}n to={fall_at}n\n"));
    deck.push_str(&format!(".meas tran charge_fall integ i(v{pin}) from={fall_at}n to={stop}n\n.end\n"));
    eprintln!(
        "  {name} {}: {} at ({slew} ns, {load} pF), {swing} V swing, ramps of {:.4} and {:.4} ns",
        arc.related,
        arc.side_text(),
        rise_ramp,
        fall_ramp
    );
    let values = batch(folder, &format!("{name}_{pin}"), &deck, &["charge_rise", "charge_fall"]);

    // The source current flows into its positive terminal, so the rising input draws -i
    (-values["charge_rise"] / swing, values["charge_fall"] / swing)
}

#[test]
fn pin_capacitance_agrees_with_a_second_simulation() {
    let (kit, library) = kit();
    let (path, text) = written_library();
    eprintln!(
        "pin capacitance: {} against a second simulation of every input pin, bound {} %",
        path.display(),
        CAPACITANCE_BOUND * 100.0
    );
    let written = parse(&text, &path.display().to_string());
    let unit = written
        .capacitive_load_unit
        .unwrap_or_else(|| panic!("{} has no capacitive_load_unit", path.display()))
        .value();
    let names: Vec<&str> = written.cell.iter().map(|c| c.name.as_str()).collect();
    for name in CHARACTERISED {
        assert!(names.contains(&name), "{} holds no cell {name}", path.display());
    }
    let folder = scratch("cells", "pin-capacitance");

    // Simulate every input pin again and compare both edges
    let mut rows: Vec<(String, Comparison)> = Vec::new();
    for cell in written.cell.iter() {
        let plan = plan(&kit, &library, &cell.name, source(&cell.name), &folder.join("netlists"));
        let inputs: Vec<_> = cell.pin.iter().filter(|p| p.direction == Some(Direction::Input)).collect();
        assert!(!inputs.is_empty(), "{} has no input pin in the written library", cell.name);
        for pin in inputs {
            let arc = plan
                .arcs
                .iter()
                .find(|a| a.related == pin.name)
                .unwrap_or_else(|| panic!("{} pin {} starts no arc, so it has no charge run", cell.name, pin.name));
            let (rise, fall) = second_simulation(&kit, &library, &plan, arc, &folder);
            for (attribute, value, second) in
                [("rise_capacitance", pin.rise_capacitance, rise), ("fall_capacitance", pin.fall_capacitance, fall)]
            {
                let place = format!("{} {} {attribute}", cell.name, pin.name);
                let comparison = capacitance_check::compare(value.map(|v| v * unit), Some(second))
                    .unwrap_or_else(|error| panic!("{place}: {error:#}"));
                eprintln!(
                    "    {attribute}: written {:.4} fF, second simulation {:.4} fF, difference {:+.3} %",
                    comparison.written * 1e15,
                    comparison.second * 1e15,
                    comparison.difference * 100.0
                );
                rows.push((place, comparison));
            }
        }
    }

    // Report every miss at once
    let misses: Vec<String> = rows
        .iter()
        .filter(|(_, c)| !c.passes())
        .map(|(place, c)| format!("{place}: {:+.3} %", c.difference * 100.0))
        .collect();
    eprintln!("  {} values compared, {} past {} %", rows.len(), misses.len(), CAPACITANCE_BOUND * 100.0);
    assert!(misses.is_empty(), "pin capacitance past the bound:\n  {}", misses.join("\n  "));
}

/// Allowed difference between a table figure and its hand measurement, 1 % or 0.5 ps, whichever is larger
fn edge_tolerance(hand: f64) -> f64 {
    (0.01 * hand.abs()).max(0.5e-12)
}

#[test]
fn rise_and_fall_match_a_hand_measurement() {
    let (kit, library) = kit();
    let folder = scratch("cells", "edges");
    let pool = pool(1, &folder);
    let plan = plan(&kit, &library, ISOLATION_BUFFER, source(ISOLATION_BUFFER), &folder.join("netlists"));
    let arc = plan.arcs.iter().find(|a| a.related == "A").unwrap();
    assert_eq!(arc.timing_sense(), "positive_unate");
    assert_eq!(arc.side_text(), "SLEEP=0");
    let slew = arc.grid.index_1[arc.grid.index_1.len() / 2];
    let load = arc.grid.index_2[arc.grid.index_2.len() / 2];
    eprintln!("edges: {ISOLATION_BUFFER} A->X at ({slew} ns, {load} pF)");

    // Run the product's point job, stepped by the output edges of the pilot at the fastest slew
    let deck = plan.arc_deck(&kit, arc).unwrap();
    let (pilot, _) = characterise::pilot(&library.header, &pool, &plan, arc, &deck, &arc.grid).unwrap();
    let job = point_job(&library.header, &plan, arc, &deck, slew, load, pilot.expected(load)).unwrap();
    let table = pool.run("point job", &[job]).unwrap()[0].edge().unwrap().clone();

    // Check the thresholds the hand deck assumes, 50 % for delays and 20 to 80 % for slews
    let header = &library.header;
    let thresholds = [
        header.input_threshold_pct_rise,
        header.input_threshold_pct_fall,
        header.output_threshold_pct_rise,
        header.output_threshold_pct_fall,
    ];
    assert_eq!(thresholds, [50.0; 4]);
    assert_eq!([header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall], [20.0; 2]);
    assert_eq!([header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall], [80.0; 2]);
    assert_eq!(header.slew_derate_from_library, 1.0);

    // Ramp the input straight so that its 20 to 80 % time is the slew, with 3 ns for the output to settle
    let vdd = level(&library, ISOLATION_BUFFER, "A");
    assert_eq!(level(&library, ISOLATION_BUFFER, "X"), vdd);
    let ramp = slew / 0.6;
    let rise_at = 0.1;
    let fall_at = rise_at + ramp + 3.0;
    let stop = fall_at + ramp + 3.0;
    let mut deck = bench(&kit, &library, &format!("{ISOLATION_BUFFER} A->X by hand"), &plan.subckt);
    deck.push_str(&format!(
        "Va a 0 pwl(0 0 {rise_at}n 0 {}n {vdd} {fall_at}n {vdd} {}n 0)\nVsleep sleep 0 dc 0\nCload x 0 {load}p\n",
        rise_at + ramp,
        fall_at + ramp
    ));
    deck.push_str(&format!(".tran 1p {stop}n 0 1p\n"));
    let (half, low, high) = (0.5 * vdd, 0.2 * vdd, 0.8 * vdd);
    deck.push_str(&format!(".meas tran cell_rise trig v(a) val={half} rise=1 targ v(x) val={half} rise=1\n"));
    deck.push_str(&format!(".meas tran cell_fall trig v(a) val={half} fall=1 targ v(x) val={half} fall=1\n"));
    deck.push_str(&format!(".meas tran rise_transition trig v(x) val={low} rise=1 targ v(x) val={high} rise=1\n"));
    deck.push_str(&format!(
        ".meas tran fall_transition trig v(x) val={high} fall=1 targ v(x) val={low} fall=1\n.end\n"
    ));
    let hand = batch(&folder, "hand", &deck, &["cell_rise", "cell_fall", "rise_transition", "fall_transition"]);

    // Compare each table figure with the hand measurement of the same output edge
    let figures = [
        ("cell_rise", table.cell_rise),
        ("cell_fall", table.cell_fall),
        ("rise_transition", table.rise_transition),
        ("fall_transition", table.fall_transition),
    ];
    for (name, value) in figures {
        let by_hand = hand[name];
        let tolerance = edge_tolerance(by_hand);
        eprintln!(
            "  {name}: point job {:.3} ps, by hand {:.3} ps, difference {:.3} ps, allowed {:.3} ps",
            value * 1e12,
            by_hand * 1e12,
            (value - by_hand) * 1e12,
            tolerance * 1e12
        );
        assert!((value - by_hand).abs() <= tolerance, "{name}: point job {value:e} s, by hand {by_hand:e} s");
    }

    // Require rise and fall to differ widely, so that a swap fails the comparison
    let (rise, fall) = (hand["cell_rise"], hand["cell_fall"]);
    let tolerance = edge_tolerance(rise).max(edge_tolerance(fall));
    eprintln!(
        "  cell_rise - cell_fall = {:.3} ps by hand, {:.1} times the tolerance",
        (rise - fall) * 1e12,
        (rise - fall).abs() / tolerance
    );
    assert!(
        (rise - fall).abs() > 5.0 * tolerance,
        "cell_rise {rise:e} s and cell_fall {fall:e} s are too close to tell a swap"
    );
    let (rise, fall) = (hand["rise_transition"], hand["fall_transition"]);
    let tolerance = edge_tolerance(rise).max(edge_tolerance(fall));
    eprintln!(
        "  rise_transition - fall_transition = {:.3} ps by hand, {:.1} times the tolerance",
        (rise - fall) * 1e12,
        (rise - fall).abs() / tolerance
    );
    assert!(
        (rise - fall).abs() > 5.0 * tolerance,
        "rise_transition {rise:e} s and fall_transition {fall:e} s are too close to tell a swap"
    );
}

#[test]
fn a_table_point_from_another_build_folder_is_read_from_the_cache() {
    let (kit, library) = kit();
    let cache = scratch("cells", "shared-cache");
    let builds = [scratch("cells", "first-build"), scratch("cells", "second-build")];
    let label = format!("* netlist {}/{INVERTER}.spice\n", lpflow::FRESH_STATE);
    let mut decks = Vec::new();
    let mut edges = Vec::new();
    for (index, build) in builds.iter().enumerate() {
        // Write the netlist into this build folder's state folder
        let plan = plan(&kit, &library, INVERTER, source(INVERTER), &build.join(lpflow::FRESH_STATE));
        let arc = &plan.arcs[0];
        let (slew, load) = (arc.grid.index_1[0], arc.grid.index_2[0]);
        eprintln!("moved build: {INVERTER} {} at ({slew} ns, {load} pF) from {}", arc.name(), build.display());

        // Name the netlist by state and file, never by the build folder
        let deck = plan.arc_deck(&kit, arc).unwrap();
        assert!(deck.contains(&label), "the deck does not name its netlist as {}", label.trim());
        assert!(!deck.contains(&build.display().to_string()), "the deck names the build folder {}", build.display());

        // Run the point through a pool of this build folder on the shared cache
        let job = point_job(&library.header, &plan, arc, &deck, slew, load, None).unwrap();
        let mut pool = pool(1, build);
        pool.cache = Some(Cache::open(&cache, "45").unwrap());
        let (outcomes, simulated) = pool.run_noting("moved build", &[job]).unwrap();
        let count = pool.simulated.load(Ordering::SeqCst);
        eprintln!("  simulated {count}, read from the cache {}", simulated.iter().filter(|s| !**s).count());
        let from_cache = index > 0;
        assert_eq!(simulated, [!from_cache], "build {}", index + 1);
        assert_eq!(count, usize::from(!from_cache), "build {}", index + 1);
        decks.push(deck);
        edges.push(outcomes[0].edge().unwrap().clone());
    }

    // Require the same deck and the same figures from both folders
    assert_eq!(decks[0], decks[1]);
    assert_eq!(edges[0], edges[1]);
    eprintln!("  cell_rise {:.3} ps, cell_fall {:.3} ps from both folders", edges[0].cell_rise * 1e12, edges[0].cell_fall * 1e12);
    for folder in builds.iter().chain([&cache]) {
        std::fs::remove_dir_all(folder).unwrap();
    }
}

/// One table of a library: where it sits, its index and its rows
#[derive(Debug, Clone)]
struct Grid {
    cell: String,
    place: String,
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    rows: Vec<Vec<f64>>,
}

fn rows(values: &[f64], columns: usize) -> Vec<Vec<f64>> {
    values.chunks(columns.max(1)).map(|r| r.to_vec()).collect()
}

fn written_library() -> (PathBuf, String) {
    let path = lpflow::fresh_library_path(&Path::new(env!("CARGO_MANIFEST_DIR")).join("build"));
    match std::fs::read_to_string(&path) {
        Ok(text) => (path, text),
        Err(error) => {
            panic!("the written library {} cannot be read ({error}); run `zigringvth flow` first", path.display())
        }
    }
}

fn parse(text: &str, origin: &str) -> Library<DefaultCtx> {
    Library::<DefaultCtx>::parse_lib(text, None).unwrap_or_else(|error| panic!("{origin} cannot be parsed: {error:?}"))
}

/// Timing tables of one cell by arc and group, then its internal power tables
fn library_tables(library: &Library<DefaultCtx>, name: &str) -> Vec<Grid> {
    let cell = library.cell.get(name).unwrap_or_else(|| panic!("no cell {name}"));
    let mut found = Vec::new();
    for pin in cell.pin.iter() {
        for timing in pin.timing.iter() {
            let related: Vec<&str> = timing.related_pin.inner.iter().map(|p| p.as_str()).collect();
            let kind = timing.timing_type.map_or("combinational".to_string(), |t| t.to_string());
            let groups = [
                ("cell_rise", &timing.cell_rise),
                ("cell_fall", &timing.cell_fall),
                ("rise_transition", &timing.rise_transition),
                ("fall_transition", &timing.fall_transition),
                ("rise_constraint", &timing.rise_constraint),
                ("fall_constraint", &timing.fall_constraint),
            ];
            for (group, table) in groups {
                let Some(table) = table else { continue };
                found.push(Grid {
                    cell: name.to_string(),
                    place: format!("{name} {}->{} {kind} {group}", related.join(" "), pin.name),
                    index_1: table.index_1.clone(),
                    index_2: table.index_2.clone(),
                    rows: rows(&table.values, if table.index_2.is_empty() { table.index_1.len() } else { table.index_2.len() }),
                });
            }
        }
        for power in pin.internal_power.iter() {
            let related: Vec<&str> = power.related_pin.inner.iter().map(|p| p.as_str()).collect();
            for (group, table) in
                [("rise_power", &power.rise_power), ("fall_power", &power.fall_power), ("power", &power.power)]
            {
                let Some(table) = table else { continue };
                found.push(Grid {
                    cell: name.to_string(),
                    place: format!("{name} {} internal_power ({}) {group}", pin.name, related.join(" ")),
                    index_1: table.index_1.clone(),
                    index_2: table.index_2.clone(),
                    rows: table.values.inner.chunks(table.values.chunk_size.max(1)).map(|r| r.to_vec()).collect(),
                });
            }
        }
    }
    found
}

/// Every table of a written library, each checked to fill its index
fn written_tables(library: &Library<DefaultCtx>) -> Vec<Grid> {
    let mut found = Vec::new();
    for cell in library.cell.iter() {
        for grid in library_tables(library, &cell.name) {
            // A one-axis table, such as a pulse width, is one row along index_1
            let filled = if grid.index_2.is_empty() {
                grid.rows.len() == 1 && grid.rows[0].len() == grid.index_1.len()
            } else {
                grid.rows.len() == grid.index_1.len() && grid.rows.iter().all(|r| r.len() == grid.index_2.len())
            };
            assert!(
                filled,
                "{}: the values do not fill the {}x{} index",
                grid.place,
                grid.index_1.len(),
                grid.index_2.len()
            );
            found.push(grid);
        }
    }
    found
}

/// Written tables that repeat a whole kit table or one of its rows, compared as parsed numbers
fn copies(kit: &[Grid], written: &[Grid]) -> Vec<String> {
    let mut found = Vec::new();
    for table in written {
        for original in kit {
            if table.rows == original.rows {
                found.push(format!("{} repeats the whole kit table {}", table.place, original.place));
                continue;
            }
            for (i, row) in table.rows.iter().enumerate() {
                if let Some(j) = original.rows.iter().position(|r| r == row) {
                    found.push(format!("row {i} of {} repeats row {j} of the kit's {}", table.place, original.place));
                }
            }
        }
    }
    found
}

/// Kit tables of every cell that the written library holds
fn kit_tables_of(kit: &Library<DefaultCtx>, written: &Library<DefaultCtx>) -> Vec<Grid> {
    let mut found = Vec::new();
    for cell in written.cell.iter() {
        assert!(kit.cell.get(cell.name.as_str()).is_some(), "written cell {} is not in the kit's Liberty", cell.name);
        found.extend(library_tables(kit, &cell.name));
    }
    found
}

/// The written library text with the values of one table replaced
fn paste(text: &str, grid: &Grid, rows: &[Vec<f64>]) -> String {
    let (_, arc) = grid.place.split_once(' ').unwrap();
    let (related, _) = arc.split_once("->").unwrap();
    let group = grid.place.rsplit(' ').next().unwrap();
    let cell = text.find(&format!("cell (\"{}\")", grid.cell)).unwrap();
    let end = text[cell + 1..].find("\n    cell (").map_or(text.len(), |e| cell + 1 + e);
    let timing = cell + text[cell..end].find(&format!("related_pin : \"{related}\";")).unwrap();
    let table = timing + text[timing..end].find(&format!("{group} (\"")).unwrap();
    let values = table + text[table..end].find("values (").unwrap();
    let close = values + text[values..end].find(");").unwrap() + 2;
    let body: Vec<String> = rows
        .iter()
        .map(|r| format!("\"{}\"", r.iter().map(|v| v.to_string()).collect::<Vec<_>>().join(", ")))
        .collect();
    format!("{}values ({});{}", &text[..values], body.join(", "), &text[close..])
}

#[test]
fn no_kit_table_body_is_written() {
    let (kit, _) = kit();
    let (path, text) = written_library();
    eprintln!("copies: {} against the kit's {}", path.display(), kit.liberty_tt().display());
    let kit_library = parse(&std::fs::read_to_string(kit.liberty_tt()).unwrap(), "the kit's Liberty");
    let written = parse(&text, &path.display().to_string());
    let originals = kit_tables_of(&kit_library, &written);
    let tables = written_tables(&written);
    let kit_rows: usize = originals.iter().map(|g| g.rows.len()).sum();
    let written_rows: usize = tables.iter().map(|g| g.rows.len()).sum();
    eprintln!(
        "  {} kit tables ({kit_rows} rows) of {} written cells against {} written tables ({written_rows} rows)",
        originals.len(),
        written.cell.len(),
        tables.len()
    );
    assert!(!originals.is_empty() && !tables.is_empty());
    let found = copies(&originals, &tables);
    assert!(found.is_empty(), "the written library repeats kit tables:\n  {}", found.join("\n  "));

    // Paste one kit row into a written table of the same shape, then the whole kit table
    let target = tables
        .iter()
        .find(|t| {
            originals
                .iter()
                .any(|o| o.place == t.place && o.rows.len() == t.rows.len() && o.index_2.len() == t.index_2.len())
        })
        .expect("no written table has the shape of its kit table, so the paste check cannot run");
    let original = originals.iter().find(|o| o.place == target.place).unwrap();
    let mut pasted_row = target.rows.clone();
    pasted_row[2] = original.rows[2].clone();
    for (what, rows) in [("one kit row", pasted_row), ("the whole kit table", original.rows.clone())] {
        let mutated = paste(&text, target, &rows);
        let found = copies(&originals, &written_tables(&parse(&mutated, "the pasted copy")));
        eprintln!("  {what} pasted into {}: {}", target.place, found.join("; "));
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].contains(&target.place), "{found:?}");
    }
}

/// Differences between the written library and the kit's views of its cells, with the written table count
fn round_trip(text: &str, kit: &KitLibrary, kit_parsed: &Library<DefaultCtx>) -> (Vec<String>, usize) {
    let written =
        KitLibrary::parse(text).unwrap_or_else(|error| panic!("the written library cannot be read: {error:#}"));
    let names = written.cell_names();
    assert!(!names.is_empty(), "the written library holds no cell");
    let mut problems = Vec::new();
    let mut differ = |what: String, ours: String, theirs: String| {
        if ours != theirs {
            problems.push(format!("{what}: written {ours}, kit {theirs}"));
        }
    };
    let mut arcs = 0;
    let mut expected_tables = 0;
    for name in &names {
        let ours = written.cell(name).unwrap();
        let theirs = kit.cell(name).unwrap();

        // Compare cell attributes and power pins
        differ(format!("{name} area"), ours.area.to_string(), theirs.area.to_string());
        differ(
            format!("{name} cell_footprint"),
            format!("{:?}", ours.cell_footprint),
            format!("{:?}", theirs.cell_footprint),
        );
        let pg = |pins: &[zigringvth::kit::liberty::PgPin]| {
            let mut pins: Vec<String> =
                pins.iter().map(|p| format!("{} {} {}", p.name, p.pg_type, p.voltage_name)).collect();
            pins.sort();
            pins.join(", ")
        };
        differ(format!("{name} pg_pins"), pg(&ours.pg_pins), pg(&theirs.pg_pins));

        // Compare signal pins
        let pins = |cell: &zigringvth::kit::liberty::Cell| {
            let mut pins: Vec<String> = cell.pins.iter().map(|p| p.name.clone()).collect();
            pins.sort();
            pins.join(", ")
        };
        differ(format!("{name} pins"), pins(&ours), pins(&theirs));
        for pin in &ours.pins {
            let Ok(original) = theirs.pin(&pin.name) else { continue };
            let what = |attribute: &str| format!("{name}/{} {attribute}", pin.name);
            differ(what("direction"), pin.direction.clone(), original.direction.clone());
            differ(what("related_power_pin"), pin.related_power_pin.clone(), original.related_power_pin.clone());
            differ(what("related_ground_pin"), pin.related_ground_pin.clone(), original.related_ground_pin.clone());
            differ(what("function"), format!("{:?}", pin.function), format!("{:?}", original.function));
            if pin.direction == "output" && pin.function.is_none() {
                differ(what("function"), "none".into(), "a function".into());
            }
        }

        // Match every written arc to the kit's
        if ours.arcs.is_empty() {
            differ(format!("{name} arcs"), "none".into(), "at least one".into());
        }
        for arc in &ours.arcs {
            let what = format!("{name} {}->{} timing_sense", arc.related_pin, arc.pin);
            match theirs
                .arcs
                .iter()
                .find(|a| a.pin == arc.pin && a.related_pin == arc.related_pin && a.timing_type == arc.timing_type)
            {
                Some(original) => {
                    differ(what, format!("{:?}", arc.timing_sense), format!("{:?}", original.timing_sense))
                }
                None => differ(what, format!("{:?}", arc.timing_sense), "no such arc".into()),
            }
            if arc.timing_sense.is_none() && constraint_groups(&arc.timing_type).is_none() {
                differ(
                    format!("{name} {}->{} timing_sense", arc.related_pin, arc.pin),
                    "none".into(),
                    "a sense".into(),
                );
            }
        }
        differ(format!("{name} latch"), format!("{:?}", ours.latch), format!("{:?}", theirs.latch));
        expected_tables += ours
            .arcs
            .iter()
            .map(|a| constraint_groups(&a.timing_type).map_or(DELAY_TABLES.len(), |groups| groups.len()))
            .sum::<usize>();
        arcs += ours.arcs.len();
    }

    // Check every written table's index against the kit's table of the same arc and group
    let written_parsed = parse(text, "the written library");
    let originals = kit_tables_of(kit_parsed, &written_parsed);
    let tables = written_tables(&written_parsed);
    if tables.len() != expected_tables {
        problems.push(format!(
            "{} tables for {arcs} arcs, not the {expected_tables} delay and constraint tables they need",
            tables.len()
        ));
    }
    for table in &tables {
        let mut words = table.place.rsplit(' ');
        let group = words.next().unwrap();
        let timing_type = words.next().unwrap();
        let allowed: &[&str] = constraint_groups(timing_type).unwrap_or(&DELAY_TABLES);
        if !allowed.contains(&group) {
            problems.push(format!("{} is not a table of a {timing_type} arc", table.place));
        }
        let Some(original) = originals.iter().find(|o| o.place == table.place) else {
            problems.push(format!("the kit has no table {}", table.place));
            continue;
        };
        for (axis, index, kit_index) in
            [("index_1", &table.index_1, &original.index_1), ("index_2", &table.index_2, &original.index_2)]
        {
            if index.is_empty() && kit_index.is_empty() && axis == "index_2" {
                continue;
            }
            if !strictly_increasing(index) {
                problems.push(format!("{} {axis} {index:?} is not strictly increasing", table.place));
            }
            let missing: Vec<&f64> = kit_index.iter().filter(|v| !index.contains(v)).collect();
            if !missing.is_empty() {
                problems.push(format!("{} {axis} lacks the kit's values {missing:?}", table.place));
            }
        }
        if !table.rows.iter().flatten().all(|v| v.is_finite()) {
            problems.push(format!("{} holds a value that is not finite", table.place));
        }
    }
    (problems, tables.len())
}

/// Tables of a constraint arc, or None for a delay arc
fn constraint_groups(timing_type: &str) -> Option<&'static [&'static str]> {
    match timing_type {
        "setup_falling" | "hold_falling" => Some(&["rise_constraint", "fall_constraint"]),
        "min_pulse_width" => Some(&["rise_constraint"]),
        _ => None,
    }
}

fn strictly_increasing(values: &[f64]) -> bool {
    values.len() >= 2 && values.windows(2).all(|w| w[0] < w[1])
}

#[test]
fn written_library_reads_back_with_the_kit_cell_views() {
    let (kit, kit_library) = kit();
    let (path, text) = written_library();
    eprintln!("round trip: {} against the kit's cell views", path.display());
    let kit_parsed = parse(&std::fs::read_to_string(kit.liberty_tt()).unwrap(), "the kit's Liberty");
    let (problems, tables) = round_trip(&text, &kit_library, &kit_parsed);
    assert!(problems.is_empty(), "{}:\n  {}", path.display(), problems.join("\n  "));
    let written = KitLibrary::parse(&text).unwrap();
    for name in written.cell_names() {
        let cell = written.cell(&name).unwrap();
        let senses: Vec<String> = cell
            .arcs
            .iter()
            .map(|a| format!("{}->{} {}", a.related_pin, a.pin, a.timing_sense.clone().unwrap_or_default()))
            .collect();
        eprintln!("  {name}: {} pg_pins, {} pins, {}", cell.pg_pins.len(), cell.pins.len(), senses.join(", "));
    }
    eprintln!("  {tables} tables hold the kit's index values on strictly increasing axes");

    // Catch each single change to a copy
    let changes = [
        ("timing_sense : positive_unate;", "timing_sense : negative_unate;", "timing_sense"),
        ("related_power_pin : \"KAPWR\";", "related_power_pin : \"VPWR\";", "related_power_pin"),
        ("pg_type : backup_power;", "pg_type : primary_power;", "pg_pins"),
        ("function : \"!A\";", "function : \"A\";", "function"),
        ("area : 3.7536;", "area : 3.7537;", "area"),
        ("index_1 (\"0.01, ", "index_1 (\"0.011, ", "lacks the kit's values"),
    ];
    for (from, to, named) in changes {
        assert!(text.contains(from), "the written library has no `{from}` to change");
        let (problems, _) = round_trip(&text.replacen(from, to, 1), &kit_library, &kit_parsed);
        eprintln!("  `{from}` changed to `{to}`: {}", problems.join("; "));
        assert!(problems.iter().any(|p| p.contains(named)), "`{to}` was not caught: {problems:?}");
    }
}

/// A piecewise-linear source line from (ns, V) corners
fn pwl(name: &str, corners: &[(f64, f64)]) -> String {
    let points: Vec<String> = corners.iter().map(|(t, v)| format!("{t}n {v}")).collect();
    format!("V{name} {name} 0 pwl({})\n", points.join(" "))
}

/// A ramp of `ramp` ns centred on `middle`, as two corners
fn ramp(middle: f64, ramp: f64, from: f64, to: f64) -> [(f64, f64); 2] {
    [(middle - ramp / 2.0, from), (middle + ramp / 2.0, to)]
}

/// Full-swing time of the kit header's driver ramp for a slew
fn ramp_time(library: &KitLibrary, slew: f64) -> f64 {
    let header = &library.header;
    slew * header.slew_derate_from_library / ((header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0)
}

/// One batch run of the latch on the flow's netlist, with D and SLEEP_B given as corners in ns, and its .meas results
#[allow(clippy::too_many_arguments)]
fn latch_run(
    kit: &Kit,
    library: &KitLibrary,
    folder: &Path,
    name: &str,
    enable: &[(f64, f64)],
    data: &[(f64, f64)],
    load: f64,
    stop: f64,
    measures: &[(&str, String)],
) -> BTreeMap<String, f64> {
    let mut deck = latch_deck(kit, library, name, enable, data, load);
    deck.push_str(&format!(".tran 1p {stop}n 0 1p\n"));
    for (result, line) in measures {
        deck.push_str(&format!(".meas tran {result} {line}\n"));
    }
    deck.push_str(".end\n");
    let names: Vec<&str> = measures.iter().map(|(result, _)| *result).collect();
    batch(folder, name, &deck, &names)
}

/// The latch deck of one batch run on the flow's netlist, with D and SLEEP_B given as corners in ns
fn latch_deck(kit: &Kit, library: &KitLibrary, name: &str, enable: &[(f64, f64)], data: &[(f64, f64)], load: f64) -> String {
    let netlist = Path::new(env!("CARGO_MANIFEST_DIR")).join("build").join(lpflow::FRESH_STATE).join(format!("{LATCH}.spice"));
    let text = std::fs::read_to_string(&netlist).unwrap();
    let subckt = Subckt::find(&text, LATCH).unwrap();
    let mut deck = bench_with(kit, library, &format!("{LATCH} {name}"), &subckt, &format!(".include \"{}\"\n", netlist.display()));
    deck.push_str(&pwl("sleep_b", enable));
    deck.push_str(&pwl("d", data));
    deck.push_str(&format!("Cload q 0 {load}p\n"));
    deck
}

/// Time, D, SLEEP_B and Q of one batch run of a latch deck at a 1 ps step, as wrdata writes them
fn latch_waves(folder: &Path, name: &str, mut deck: String, stop: f64) -> [Vec<f64>; 4] {
    deck.push_str(&format!(
        ".tran 1p {stop}n 0 1p\n.control\nset num_threads=1\necho threads set to $num_threads\nrun\nset wr_singlescale\n\
         wrdata {name}.txt v(d) v(sleep_b) v(q)\n.endc\n.end\n"
    ));
    run_batch(folder, name, &deck);
    let text = std::fs::read_to_string(folder.join(format!("{name}.txt"))).unwrap();
    let mut columns: [Vec<f64>; 4] = Default::default();
    for line in text.lines().filter(|l| !l.trim().is_empty()) {
        let values: Vec<f64> = line.split_whitespace().map(|v| v.parse().unwrap()).collect();
        assert_eq!(values.len(), 4, "wrdata line `{line}` of {name}");
        for (column, value) in columns.iter_mut().zip(values) {
            column.push(value);
        }
    }
    assert!(columns[0].len() > 100, "{name}: wrdata wrote {} points", columns[0].len());
    columns
}

/// Load of the characteriser's constraint searches: the smallest load of the kit's D to Q tables
fn latch_load(library: &KitLibrary) -> f64 {
    library.cell(LATCH).unwrap().arcs.iter().find(|a| a.related_pin == "D" && a.pin == "Q").unwrap().index_2[0]
}

/// Q of the latch for one D arrival before SLEEP_B falls, by a batch run of its own: the time Q crosses 50 % and its
/// level at a given time and at the end, with D returning low 2 ns after SLEEP_B has fallen
struct SetupRun {
    crossing: f64,
    at_limit: f64,
    end: f64,
}

fn setup_run(kit: &Kit, library: &KitLibrary, folder: &Path, name: &str, slews: (f64, f64), setup: f64, limit: Option<f64>) -> SetupRun {
    let (enable_ramp, data_ramp) = (ramp_time(library, slews.0), ramp_time(library, slews.1));

    // SLEEP_B falls with its 50 % point at 6 ns; D rises `setup` ns before that and falls back 2 ns after
    let close = 6.0;
    let arrive = close - setup;
    let back = close + enable_ramp / 2.0 + 2.0;
    let stop = back + data_ramp + 3.0;
    let enable: Vec<(f64, f64)> = [vec![(0.0, 1.8)], ramp(close, enable_ramp, 1.8, 0.0).to_vec()].concat();
    let data: Vec<(f64, f64)> =
        [vec![(0.0, 0.0)], ramp(arrive, data_ramp, 0.0, 1.8).to_vec(), ramp(back, data_ramp, 1.8, 0.0).to_vec()].concat();
    let mut measures = vec![("end", format!("find v(q) at={}n", stop - 0.1))];
    match limit {
        // The settled run must cross, so its crossing is measured
        None => measures.push(("crossing", "when v(q)=0.9 rise=1".to_string())),
        // Q at the push-out limit tells whether it crossed in time, and a Q that never rises is no failed measurement
        Some(time) => measures.push(("at_limit", format!("find v(q) at={time}n"))),
    }
    let values = latch_run(kit, library, folder, name, &enable, &data, latch_load(library), stop, &measures);
    SetupRun {
        crossing: values.get("crossing").copied().unwrap_or(f64::NAN) * 1e9 - arrive,
        at_limit: values.get("at_limit").copied().unwrap_or(f64::NAN),
        end: values["end"],
    }
}

#[test]
fn a_written_setup_holds_in_a_second_simulation() {
    let (kit, library) = kit();
    let (path, _) = written_library();
    let written = zigringvth::liberty::constraints::read_latch(&path, LATCH).unwrap();
    let table = &written.constraint(ConstraintKind::Setup, true).table;
    let folder = scratch("cells", "setup");

    // Take the middle point of the rising-D setup table, at the characteriser's load
    let (i, j) = (table.index_1.len() / 2, table.index_2.len() / 2);
    let slews = (table.index_1[i], table.index_2[j]);
    let setup = table.value(i, j);
    eprintln!("setup: {} rising D at SLEEP_B {} ns, D {} ns: written {setup:.4} ns", path.display(), slews.0, slews.1);

    // Settle D 3 ns early for the reference delay
    let settled = setup_run(&kit, &library, &folder, "settled", slews, 3.0, None);
    eprintln!("  D 3 ns before: D to Q {:.2} ps, Q ends at {:.3} V", settled.crossing * 1e3, settled.end);
    assert!(settled.crossing > 0.0 && settled.end > 1.62);

    // At the written setup Q crosses within 10 % of that delay and stores the high
    let limit = |setup: f64| 6.0 - setup + 1.1 * settled.crossing;
    let at_written = setup_run(&kit, &library, &folder, "written", slews, setup, Some(limit(setup)));
    eprintln!("  written {setup:.4} ns: Q at {:.3} V at the 10 % limit, ends at {:.3} V", at_written.at_limit, at_written.end);
    assert!(at_written.at_limit >= 0.9 && at_written.end > 1.62, "the latch misses the push-out rule at its written setup");

    // With 30 % less setup Q is pushed out past 10 %, or does not store the high
    let shorter = setup - 0.3 * setup.abs();
    let short = setup_run(&kit, &library, &folder, "shorter", slews, shorter, Some(limit(shorter)));
    eprintln!("  30 % less, {shorter:.4} ns: Q at {:.3} V at the 10 % limit, ends at {:.3} V", short.at_limit, short.end);
    assert!(short.at_limit < 0.9 || short.end < 1.62, "the latch still meets the rule 30 % short of its written setup");
}

/// The record's figure at one point of a latch table, row-major as the table
fn record_latch() -> zigringvth::charz::latch::LatchTables {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/lib/fresh/sky130_fd_sc_hd_lpflow__tt_025C_1v80.json");
    let record = lpflow::LibraryRecord::read(&path).unwrap();
    record.latch.into_iter().find(|(cell, _)| cell == LATCH).unwrap_or_else(|| panic!("{} records no latch", path.display())).1
}

/// Allowed difference between a recorded figure and its second simulation, in percentage points: a tenth of the 10 %
/// rule's own width, tight enough to tell a figure from its double or from the other edge's
const FIGURE_TOLERANCE_PCT: f64 = 1.0;

#[test]
fn a_written_hold_disturbs_q_as_recorded() {
    let (kit, library) = kit();
    let latch = record_latch();
    let folder = scratch("cells", "hold");

    // Falling D at SLEEP_B 10 ps and D 500 ps, the point with the negative hold
    let hold = latch.constraints.iter().find(|c| c.kind == ConstraintKind::Hold && !c.data_rises).unwrap();
    let (i, j) = (0, 1);
    let slews = (hold.table.index_1[i], hold.table.index_2[j]);
    let value = hold.table.value(i, j);
    let recorded = hold.figure_pct[i * hold.table.index_2.len() + j];
    eprintln!("hold: falling D at SLEEP_B {} ns, D {} ns: written {value:.4} ns, Q recorded {recorded:.2} % off its rail", slews.0, slews.1);

    // Store 1 and lower D `value` ns after SLEEP_B falls at 6 ns
    let (enable_ramp, data_ramp) = (ramp_time(&library, slews.0), ramp_time(&library, slews.1));
    let enable: Vec<(f64, f64)> = [vec![(0.0, 1.8)], ramp(6.0, enable_ramp, 1.8, 0.0).to_vec()].concat();
    let data: Vec<(f64, f64)> = [vec![(0.0, 1.8)], ramp(6.0 + value, data_ramp, 1.8, 0.0).to_vec()].concat();
    let stop = 6.0 + value + data_ramp + 4.0;
    let values = latch_run(&kit, &library, &folder, "hold", &enable, &data, latch_load(&library), stop, &[("lowest", "min v(q)".to_string())]);
    let excursion = 100.0 * (1.8 - values["lowest"]) / 1.8;
    eprintln!("  second simulation: Q falls to {:.4} V, {excursion:.2} % off its rail", values["lowest"]);
    assert!(
        (excursion - recorded).abs() <= FIGURE_TOLERANCE_PCT,
        "Q moves {excursion:.2} % in the second simulation against {recorded:.2} % recorded"
    );
}

#[test]
fn a_written_pulse_width_pushes_q_out_as_recorded() {
    let (kit, library) = kit();
    let latch = record_latch();
    let folder = scratch("cells", "pulse");

    // The narrowest written pulse, at the fastest SLEEP_B slew
    let pulse = &latch.pulse_width;
    let (slew, width, recorded, rises) = (pulse.slews[0], pulse.values[0], pulse.pushout_pct[0], pulse.output_rises[0]);
    let data_slew = latch.plan.constraint_grid.index_2[0];
    eprintln!("pulse: SLEEP_B {slew} ns, width {width:.4} ns, Q {} pushed out {recorded:.2} % as recorded", if rises { "rising" } else { "falling" });

    // Store the old value, move D, then open SLEEP_B at 4 ns for one pulse and move D back
    let (enable_ramp, data_ramp) = (ramp_time(&library, slew), ramp_time(&library, data_slew));
    let (old, new) = if rises { (0.0, 1.8) } else { (1.8, 0.0) };
    let run = |name: &str, width: f64| {
        let enable: Vec<(f64, f64)> = [
            vec![(0.0, 1.8)],
            ramp(1.0, enable_ramp, 1.8, 0.0).to_vec(),
            ramp(4.0, enable_ramp, 0.0, 1.8).to_vec(),
            ramp(4.0 + width, enable_ramp, 1.8, 0.0).to_vec(),
        ]
        .concat();
        let back = 4.0 + width + 1.5;
        let data: Vec<(f64, f64)> =
            [vec![(0.0, old)], ramp(2.5, data_ramp, old, new).to_vec(), ramp(back, data_ramp, new, old).to_vec()].concat();

        // Q settles where it last crosses into the band within 10 % of its new rail
        let (edge, band) = if rises { ("rise", 1.62) } else { ("fall", 0.18) };
        let measures = [
            ("crossing", format!("when v(q)=0.9 {edge}=1 td=3.9n")),
            ("settled", format!("when v(q)={band} {edge}=last")),
            ("end", format!("find v(q) at={}n", back + 3.0)),
        ];
        let values = latch_run(&kit, &library, &folder, name, &enable, &data, latch_load(&library), back + 3.1, &measures);
        (values["crossing"] * 1e9 - 4.0, values["settled"] * 1e9 - 4.0, values["end"])
    };
    let (delay_wide, settling_wide, _) = run("wide", 3.0);
    let (delay, settling, end) = run("written", width);
    let pushout = 100.0 * (delay / delay_wide - 1.0);
    let settling_pushout = 100.0 * (settling / settling_wide - 1.0);
    let figure = pushout.max(settling_pushout);
    eprintln!(
        "  second simulation: SLEEP_B to Q {:.2} ps wide and {:.2} ps at the written width ({pushout:.2} %), settled in \
         {:.2} ps and {:.2} ps ({settling_pushout:.2} %), Q ends at {end:.3} V",
        delay_wide * 1e3,
        delay * 1e3,
        settling_wide * 1e3,
        settling * 1e3
    );
    assert!((end - new).abs() <= 0.18, "Q does not hold the new value after the written pulse");
    assert!(
        (figure - recorded).abs() <= FIGURE_TOLERANCE_PCT,
        "the larger push-out is {figure:.2} % in the second simulation against {recorded:.2} % recorded"
    );
}

/// Bench levels of the kit header and the latch's 1.8 V pins
fn bench_levels(library: &KitLibrary) -> latch_measure::Levels {
    let header = &library.header;
    latch_measure::Levels {
        input_rise: header.input_threshold_pct_rise / 100.0,
        input_fall: header.input_threshold_pct_fall / 100.0,
        output_rise: header.output_threshold_pct_rise / 100.0,
        output_fall: header.output_threshold_pct_fall / 100.0,
        input_swing: 1.8,
        output_swing: 1.8,
    }
}

#[test]
fn the_setup_that_lost_its_data_settles_in_a_second_simulation() {
    let (kit, library) = kit();
    let latch = record_latch();
    let folder = scratch("cells", "settling");
    let levels = bench_levels(&library);
    let sequence = Sequence::Setup { data_rises: false };

    // Falling D at SLEEP_B 10 ps and D 10 ps, written at 172.6 ps before Q's settling was judged
    let setup = latch.constraints.iter().find(|c| c.kind == ConstraintKind::Setup && !c.data_rises).unwrap();
    let (slews, written) = ((setup.table.index_1[0], setup.table.index_2[0]), setup.table.value(0, 0));
    assert_eq!(slews, (0.01, 0.01), "the setup table does not start at the fastest slews");
    eprintln!("settling: falling D at SLEEP_B {} ns, D {} ns, written {written:.4} ns", slews.0, slews.1);

    // SLEEP_B falls at 6 ns, D falls `setup` ns before and rises again 2 ns after, whole runs at a 1 ps step
    let (enable_ramp, data_ramp) = (ramp_time(&library, slews.0), ramp_time(&library, slews.1));
    let run = |name: &str, setup: f64| {
        let (close, arrive): (f64, f64) = (6.0, 6.0 - setup);
        let back = close.max(arrive) + 2.0;
        let enable: Vec<(f64, f64)> = [vec![(0.0, 1.8)], ramp(close, enable_ramp, 1.8, 0.0).to_vec()].concat();
        let data: Vec<(f64, f64)> =
            [vec![(0.0, 1.8)], ramp(arrive, data_ramp, 1.8, 0.0).to_vec(), ramp(back, data_ramp, 0.0, 1.8).to_vec()].concat();
        let deck = latch_deck(&kit, &library, name, &enable, &data, latch_load(&library));
        let [time, d, sleep_b, q] = latch_waves(&folder, name, deck, back + 3.0);
        let waves = latch_measure::Waves { time: &time, data: &d, enable: &sleep_b, output: &q };
        latch_measure::measure(sequence, &levels, &waves).unwrap()
    };
    let reference = run("settled", 3.0);
    let judge = |name: &str, setup: f64| {
        let judged = latch_measure::judge(sequence, &levels, &run(name, setup), &reference).unwrap();
        eprintln!(
            "  {name}, {setup:.4} ns: delay push-out {:?} %, settling push-out {:?} %",
            judged.delay_pushout_pct, judged.settling_pushout_pct
        );
        judged
    };

    // At the written setup Q settles in time, and with D 2 ps later it settles too late or loses the value
    let at_written = judge("written", written);
    assert!(at_written.passes, "Q misses the rule at the written setup in the second simulation");
    let later = judge("later", written - 0.002);
    assert!(later.settling_pushout_pct.is_none_or(|p| p > 10.0), "Q still settles in time with D 2 ps later");

    // The old written value, with D half a picosecond later, is caught by the bench's own measurement
    let old = judge("old", 0.1726 - 0.0005);
    assert!(old.settling_pushout_pct.is_none_or(|p| p > 10.0), "the bench passes Q's settling at the old value");
}

#[test]
fn holds_at_the_fastest_slews_hold_in_a_second_simulation() {
    let (kit, library) = kit();
    let latch = record_latch();
    let folder = scratch("cells", "fast-hold");

    // The D to Q delay outlasts both ramps here, so a run cut at the last move would miss the disturbance
    for data_rises in [true, false] {
        let hold = latch.constraints.iter().find(|c| c.kind == ConstraintKind::Hold && c.data_rises == data_rises).unwrap();
        let (slews, value) = ((hold.table.index_1[0], hold.table.index_2[0]), hold.table.value(0, 0));
        assert_eq!(slews, (0.01, 0.01), "the hold table does not start at the fastest slews");
        let edge = if data_rises { "rising" } else { "falling" };
        eprintln!("fast hold: {edge} D at SLEEP_B {} ns, D {} ns, written {value:.4} ns", slews.0, slews.1);

        // Store the old value, let SLEEP_B fall at 6 ns and move D `at` ns after it, whole runs at a 1 ps step
        let (enable_ramp, data_ramp) = (ramp_time(&library, slews.0), ramp_time(&library, slews.1));
        let (stored, moved) = if data_rises { (0.0, 1.8) } else { (1.8, 0.0) };
        let excursion = |name: &str, at: f64| {
            let enable: Vec<(f64, f64)> = [vec![(0.0, 1.8)], ramp(6.0, enable_ramp, 1.8, 0.0).to_vec()].concat();
            let data: Vec<(f64, f64)> = [vec![(0.0, stored)], ramp(6.0 + at, data_ramp, stored, moved).to_vec()].concat();
            let stop = 6.0 + at.max(0.0) + data_ramp + 4.0;
            let extreme = if data_rises { "max v(q)" } else { "min v(q)" };
            let values = latch_run(&kit, &library, &folder, name, &enable, &data, latch_load(&library), stop, &[("extreme", extreme.to_string())]);
            let moved_pct = 100.0 * (values["extreme"] - stored).abs() / 1.8;
            eprintln!("  D {at:.4} ns after SLEEP_B: Q {moved_pct:.2} % off its stored rail");
            moved_pct
        };
        let name = |what: &str| format!("{edge}-{what}");
        assert!(excursion(&name("written"), value) <= 10.0, "Q leaves its rail by more than 10 % at the written hold");
        assert!(excursion(&name("earlier"), value - 0.020) > 10.0, "Q still holds with D 20 ps before the written hold");
    }
}
