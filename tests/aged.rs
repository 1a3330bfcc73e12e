// Aged cell netlists against the plain ones and against ngspice

mod common;

use common::{kit, pool, scratch};
use std::collections::BTreeMap;
use zigringvth::charz::cell::{self, CellPlan};
use zigringvth::charz::netlist::{self, GateShift, Source};
use zigringvth::kit::{Device, Polarity, Subckt, polarity};
use zigringvth::sim::deck::render;
use zigringvth::sim::job::{Job, Measure};

const CLOCK_BUFFER: &str = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2";
const LEVEL_SHIFTER: &str = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4";

const CELL_DECK: &str = include_str!("cases/aged_pmos_cell.sp");
const ALONE_DECK: &str = include_str!("cases/aged_pmos_alone.sp");

/// dVtp of the 3.15e8 s state of the default ageing law, rounded to the millivolt
const DVTP: f64 = 0.052;

/// Allowed relative difference between the aged cell's pMOS and the same device alone
const TOLERANCE: f64 = 1e-3;

/// Output pMOS of the clock buffer, on while A is high
const CHOSEN: &str = "X2";

fn words<'a>(line: &&'a str) -> Vec<&'a str> {
    line.split_whitespace().collect()
}

/// Check one written aged netlist line by line against the plain subcircuit
fn check_aged(fresh: &Subckt, text: &str, shift: GateShift) {
    let lines: Vec<&str> = text.lines().collect();
    let dvtn = if shift.dvtn == 0.0 { "0".to_string() } else { format!("{:+.2}", shift.dvtn * 1e3) };
    let state = format!("* {} for the age_1e7s state (dVtp = {:+.2} mV, dVtn = {dvtn} mV), ", fresh.name, shift.dvtp * 1e3);
    assert!(lines[0].starts_with(&state), "{}", lines[0]);
    assert_eq!(lines[1], format!(".subckt {} {}", fresh.name, fresh.ports.join(" ")));
    assert_eq!(*lines.last().unwrap(), ".ends");
    let body = &lines[2..lines.len() - 1];
    let sources: Vec<Vec<&str>> = body.iter().filter(|l| l.starts_with('V')).map(words).collect();
    let devices: Vec<Vec<&str>> = body.iter().filter(|l| !l.starts_with('V')).map(words).collect();
    assert_eq!(devices.len(), fresh.devices.len(), "device count of {}", fresh.name);

    let mut shifted = 0;
    for (device, written) in fresh.devices.iter().zip(&devices) {
        let plain_line = device.line();
        let plain: Vec<&str> = plain_line.split_whitespace().collect();
        let volts = match polarity(&device.model) {
            Some(Polarity::P) => Some(shift.dvtp),
            Some(Polarity::N) if shift.dvtn != 0.0 => Some(-shift.dvtn),
            Some(Polarity::N) => None,
            None => panic!("{} {} is not a fet", fresh.name, device.name),
        };

        // Compare every word but the gate
        for (index, (word, plain_word)) in written.iter().zip(&plain).enumerate() {
            if index != 2 {
                assert_eq!(word, plain_word, "{}: {}", fresh.name, written.join(" "));
            }
        }
        assert_eq!(written.len(), plain.len());
        let Some(volts) = volts else {
            assert_eq!(written[2], device.gate, "{} {} has a source it must not have", fresh.name, device.name);
            continue;
        };

        // Find the one source on the inner gate, fed from the plain gate
        shifted += 1;
        let inner = written[2];
        let feeding: Vec<&Vec<&str>> = sources.iter().filter(|s| s[1] == inner).collect();
        assert_eq!(feeding.len(), 1, "{} {}: sources on {inner}", fresh.name, device.name);
        let source = feeding[0];
        assert_eq!(source.len(), 5, "{}", source.join(" "));
        assert_eq!((source[2], source[3]), (device.gate.as_str(), "dc"), "{}", source.join(" "));
        assert_eq!(source[4].parse::<f64>().unwrap(), volts, "{}", source.join(" "));
        let uses = body.iter().filter(|l| l.split_whitespace().any(|w| w == inner)).count();
        assert_eq!(uses, 2, "{} {}: node {inner} is used {uses} times", fresh.name, device.name);
    }
    assert_eq!(sources.len(), shifted, "{}: sources", fresh.name);
    eprintln!("  {}: {} devices, {} gate sources", fresh.name, devices.len(), sources.len());
}

#[test]
fn aged_netlists_have_one_source_per_shifted_gate() {
    let (kit, _) = kit();
    let folder = scratch("aged", "sources");
    for (name, source) in [(CLOCK_BUFFER, Source::KitSpice), (LEVEL_SHIFTER, Source::KitCdl)] {
        let fresh = netlist::subckt(&kit, name, source).unwrap();
        let pmos = fresh.devices.iter().filter(|d| polarity(&d.model) == Some(Polarity::P)).count();
        assert!(pmos >= 2, "{name} has {pmos} pMOS");
        for shift in [GateShift { dvtp: 0.029356, dvtn: 0.0 }, GateShift { dvtp: 0.029356, dvtn: 0.012 }] {
            eprintln!("aged netlist: {name} from {} at dVtp {} V, dVtn {} V", source.describe(), shift.dvtp, shift.dvtn);
            let path = netlist::write(&folder, &fresh, source, "age_1e7s", shift).unwrap();
            check_aged(&fresh, &std::fs::read_to_string(path).unwrap(), shift);
        }
    }
}

/// Vector of a subcircuit node in the cell deck's operating point, or None for ground
fn node_vector(plan: &CellPlan, node: &str) -> Option<String> {
    let vector = match plan.subckt.ports.iter().position(|port| port == node) {
        Some(index) => plan.nodes[index].clone(),
        None => format!("xdut.{}", node.to_lowercase()),
    };
    (vector != "0").then_some(vector)
}

fn volts(values: &BTreeMap<String, Vec<f64>>, vector: &Option<String>) -> f64 {
    match vector {
        Some(name) => values[name][0],
        None => 0.0,
    }
}

/// The aged netlist with a 0 V source in series with one device's drain
fn metered(text: &str, device: &str) -> String {
    let mut found = 0;
    let mut lines = Vec::new();
    for line in text.lines() {
        let mut words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&device) {
            found += 1;
            lines.push(format!("vzr_meter {} zr_drain dc 0", words[1]));
            words[1] = "zr_drain";
        }
        lines.push(words.join(" "));
    }
    assert_eq!(found, 1, "device {device} in the aged netlist");
    lines.join("\n") + "\n"
}

fn op_job(label: &str, deck: String, vectors: Vec<String>) -> Job {
    let measure = Measure::Vectors { analysis: "op".to_string(), vectors };
    Job { label: label.to_string(), deck, alters: Vec::new(), measure }
}

/// Drain current of the chosen pMOS alone, at the cell's terminal voltages and another gate voltage
fn alone_job(kit_lines: &str, device: &Device, terminals: [f64; 4], gate: f64) -> Job {
    let [drain, _, source, bulk] = terminals;
    let deck = render(
        ALONE_DECK,
        &[
            ("cell", CLOCK_BUFFER.to_string()),
            ("device", device.name.clone()),
            ("models", kit_lines.to_string()),
            ("drain", format!("{drain:e}")),
            ("gate", format!("{gate:e}")),
            ("source", format!("{source:e}")),
            ("bulk", format!("{bulk:e}")),
            ("model", device.model.clone()),
            ("params", device.params.clone()),
        ],
    )
    .unwrap();
    op_job(&format!("{} alone, gate {gate:.4} V", device.name), deck, vec!["vzr_meter#branch".to_string()])
}

#[test]
fn aged_pmos_polarity_matches_the_device_alone_with_its_gate_raised() {
    let (kit, library) = kit();
    let folder = scratch("aged", "polarity");
    let pool = pool(2, &folder);
    let shift = GateShift { dvtp: DVTP, dvtn: 0.0 };
    let cells = [(CLOCK_BUFFER.to_string(), Source::KitSpice)];
    let plan = cell::plans(&kit, &library, &cells, &folder.join("age_3p15e8s"), "age_3p15e8s", shift).unwrap().remove(0);
    let device = plan.subckt.devices.iter().find(|d| d.name == CHOSEN).unwrap().clone();
    assert_eq!(polarity(&device.model), Some(Polarity::P));

    // Hold A high and X at half the rail, so the output pMOS conducts
    let high = plan.level("A").unwrap();
    let output = plan.output.to_lowercase();
    let inputs = format!("Va a 0 dc {high}\nV{output} {output} 0 dc {}\n", high / 2.0);
    let supplies: String = plan.supplies.iter().map(|(node, volts)| format!("V{node} {node} 0 dc {volts}\n")).collect();
    let aged_text = std::fs::read_to_string(&plan.netlist).unwrap();
    let deck = render(
        CELL_DECK,
        &[
            ("cell", CLOCK_BUFFER.to_string()),
            ("device", device.name.clone()),
            ("models", kit.include_lines()),
            ("path", plan.netlist.display().to_string()),
            ("netlist", metered(&aged_text, &device.name)),
            ("supplies", supplies),
            ("inputs", inputs),
            ("instance", format!("Xdut {} {}", plan.nodes.join(" "), plan.name())),
        ],
    )
    .unwrap();

    // Read the device's current and its terminals, the gate outside its source
    eprintln!("aged polarity: {} {} in the cell at dVtp = {} mV", CLOCK_BUFFER, device.name, DVTP * 1e3);
    let terminals: Vec<Option<String>> = [&"zr_drain".to_string(), &device.gate, &device.source, &device.bulk]
        .iter()
        .map(|node| node_vector(&plan, node))
        .collect();
    let mut vectors = vec!["v.xdut.vzr_meter#branch".to_string()];
    vectors.extend(terminals.iter().flatten().cloned());
    let outcome = pool.run("aged cell", &[op_job("aged cell", deck, vectors)]).unwrap().remove(0);
    let values = outcome.vectors().unwrap();
    let in_cell = values["v.xdut.vzr_meter#branch"][0];
    let volts: Vec<f64> = terminals.iter().map(|vector| volts(values, vector)).collect();
    let terminals = [volts[0], volts[1], volts[2], volts[3]];
    eprintln!(
        "  drain {:.4} V, gate {:.6} V outside the source, source {:.4} V, bulk {:.4} V: {in_cell:.6e} A",
        terminals[0], terminals[1], terminals[2], terminals[3]
    );
    assert!(in_cell.abs() > 10e-6, "{} does not conduct: {in_cell:e} A", device.name);

    // Simulate the device alone with the gate raised and lowered by dVtp
    eprintln!("aged polarity: {} alone with the gate raised and lowered by {} mV", device.name, DVTP * 1e3);
    let kit_lines = kit.include_lines();
    let jobs = [
        alone_job(&kit_lines, &device, terminals, terminals[1] + DVTP),
        alone_job(&kit_lines, &device, terminals, terminals[1] - DVTP),
    ];
    let outcomes = pool.run("device alone", &jobs).unwrap();
    let [raised, lowered] = [0, 1].map(|index| outcomes[index].vectors().unwrap()["vzr_meter#branch"][0]);
    let difference = |current: f64| (current - raised).abs() / raised.abs();
    eprintln!(
        "  raised {raised:.6e} A ({:.2e} from the cell), lowered {lowered:.6e} A ({:.2e})",
        difference(in_cell),
        difference(lowered)
    );

    assert!(
        difference(in_cell) <= TOLERANCE,
        "the aged cell's pMOS {} draws {in_cell:e} A, but the device alone at the gate raised by dVtp draws {raised:e} A",
        device.name
    );
    assert!(
        difference(lowered) > 10.0 * TOLERANCE,
        "a gate lowered by dVtp moves the current of {} by only {:.2e}, so the test cannot tell the sign",
        device.name,
        difference(lowered)
    );
}
