// OpenSTA on the fresh library and the derate scripts

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};
use zigringvth::charz::arc::ArcKind;
use zigringvth::charz::function::Sense;
use zigringvth::config::{AgeingState, state_name};
use zigringvth::kit::liberty::KitLibrary;
use zigringvth::liberty::derate_scripts::{self, Script};
use zigringvth::liberty::derates::{self, DerateRow, Edge};
use zigringvth::liberty::lpflow::{self, FRESH_LIBRARY};

const STA_LIMIT: Duration = Duration::from_secs(120);
const INVERTER: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn build() -> PathBuf {
    root().join("build")
}

/// The flow's fresh library; a missing file fails the test
fn fresh_library() -> PathBuf {
    let path = lpflow::fresh_library_path(&build());
    assert!(path.is_file(), "the fresh library {} does not exist; run `zigringvth flow` first", path.display());
    path
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("zigringvth-sta-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn state(seconds: f64) -> AgeingState {
    let dvtp = 0.002 * seconds.powf(1.0 / 6.0);
    AgeingState { name: state_name(seconds), seconds, dvtp, dvtn: 0.0 }
}

fn row(state: &AgeingState, cell: &str, arc: &str, sense: Sense, kind: ArcKind, edge: Edge, derate: f64) -> DerateRow {
    DerateRow {
        state: state.name.clone(),
        seconds: state.seconds,
        dvtp_mv: state.dvtp * 1e3,
        dvtn_mv: state.dvtn * 1e3,
        cell: cell.to_string(),
        arc: arc.to_string(),
        sense,
        kind,
        edge,
        derate,
        least: derate,
        greatest: derate,
        points: 1,
    }
}

/// sta's exit and everything it printed; a missing sta or a time-out fails the test
fn run_sta(commands: &Path) -> (bool, String) {
    let folder = commands.parent().unwrap();
    let output = std::fs::File::create(folder.join("sta.out")).unwrap();
    let mut child = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(commands)
        .current_dir(folder)
        .stdout(Stdio::from(output.try_clone().unwrap()))
        .stderr(Stdio::from(output))
        .spawn()
        .unwrap_or_else(|error| panic!("OpenSTA (sta) cannot be started: {error}"));

    // Wait with a limit, so that a hung sta fails instead of stalling the tests
    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if started.elapsed() > STA_LIMIT {
            child.kill().unwrap();
            child.wait().unwrap();
            panic!("sta on {} did not end within {} s", commands.display(), STA_LIMIT.as_secs());
        }
        std::thread::sleep(Duration::from_millis(50));
    };
    let printed = std::fs::read_to_string(folder.join("sta.out")).unwrap();
    eprintln!("sta: output of {}:\n{printed}", commands.display());
    (status.success(), printed)
}

/// Lines of sta's output that name a warning or an error
fn complaints(printed: &str) -> Vec<&str> {
    printed.lines().filter(|line| line.contains("Warning") || line.contains("Error")).collect()
}

/// Read the fresh library, source one derate script and require a clean exit
fn read_with_script(library: &Path, script: &Path, folder: &Path) -> (bool, String) {
    let commands = folder.join("read.tcl");
    std::fs::write(&commands, format!("read_liberty {}\nsource {}\n", library.display(), script.display())).unwrap();
    run_sta(&commands)
}

fn assert_clean(what: &str, (success, printed): (bool, String)) {
    assert!(success, "sta failed on {what}:\n{printed}");
    let found = complaints(&printed);
    assert!(found.is_empty(), "sta complained about {what}:\n{}", found.join("\n"));
}

#[test]
fn flow_scripts_read_without_warning() {
    let library = fresh_library();
    let folder = Script::Bound.path(&build(), "STATE").parent().unwrap().to_path_buf();
    eprintln!("sta: derate scripts that the flow wrote in {}", folder.display());
    let mut scripts: Vec<PathBuf> = std::fs::read_dir(&folder)
        .unwrap_or_else(|error| panic!("the derate folder {} cannot be read ({error}); run `zigringvth flow` first", folder.display()))
        .map(|entry| entry.unwrap().path())
        .filter(|path| {
            let name = path.file_name().unwrap().to_string_lossy();
            name.starts_with("derate_") && name.ends_with(".tcl")
        })
        .collect();
    scripts.sort();
    assert!(!scripts.is_empty(), "{} holds no derate_STATE.tcl", folder.display());

    let scratch = scratch("flow");
    for script in &scripts {
        eprintln!("sta: fresh library with {}", script.display());
        assert_clean(&script.display().to_string(), read_with_script(&library, script, &scratch));
    }
    std::fs::remove_dir_all(&scratch).unwrap();
}

#[test]
fn made_up_script_for_every_fresh_cell_reads_without_warning() {
    let library = fresh_library();
    let kit = KitLibrary::read(&library).unwrap();
    let at = state(3.15e8);

    // Make up derates for every delay arc of every cell in the library
    let mut rows = Vec::new();
    let names = kit.cell_names();
    assert!(!names.is_empty(), "{} holds no cell", library.display());
    for name in &names {
        let cell = kit.cell(name).unwrap();
        for arc in cell.arcs.iter().filter(|a| matches!(a.timing_type.as_str(), "combinational" | "rising_edge")) {
            let sense = derates::parse_sense(arc.timing_sense.as_deref().unwrap_or("non_unate")).unwrap();
            let kind = derates::parse_kind(&arc.timing_type).unwrap();
            let label = format!("{}->{}", arc.related_pin, arc.pin);
            let factor = 1.01 + 0.01 * rows.len() as f64;
            rows.push(row(&at, name, &label, sense, kind, Edge::Rise, factor));
            rows.push(row(&at, name, &label, sense, kind, Edge::Fall, factor + 0.005));
        }
    }
    let script_text = derate_scripts::text(FRESH_LIBRARY, &at, "made-up rows of the sta test", &rows, Script::Bound).unwrap();
    eprintln!("sta: made-up script over {} cells and {} rows", names.len(), rows.len());
    for name in &names {
        let target = format!("[get_lib_cells {FRESH_LIBRARY}/{name}]");
        assert!(script_text.contains(&target), "the script does not derate {name}:\n{script_text}");
    }

    let scratch = scratch("made-up");
    let script = scratch.join(format!("derate_{}.tcl", at.name));
    std::fs::write(&script, &script_text).unwrap();
    assert_clean("the made-up script", read_with_script(&library, &script, &scratch));
    std::fs::remove_dir_all(&scratch).unwrap();
}

/// Arrival at the output of a path from the input port, as sta prints it
fn arrival(printed: &str, label: &str) -> f64 {
    let section = printed
        .split("###")
        .find(|part| part.starts_with(label))
        .unwrap_or_else(|| panic!("sta printed no section {label}:\n{printed}"));
    let line = section
        .lines()
        .find(|line| line.contains("data arrival time"))
        .unwrap_or_else(|| panic!("section {label} has no arrival time:\n{section}"));
    line.split_whitespace().next().unwrap().parse().unwrap_or_else(|_| panic!("`{line}` has no number"))
}

#[test]
fn derate_lands_on_the_input_edge_that_causes_the_output_edge() {
    let library = fresh_library();
    let at = state(1e7);
    let scratch = scratch("edge");

    // Slow the inverter's output rise only, which a falling input causes
    let rows = [
        row(&at, INVERTER, "A->Y", Sense::Negative, ArcKind::Combinational, Edge::Rise, 1.25),
        row(&at, INVERTER, "A->Y", Sense::Negative, ArcKind::Combinational, Edge::Fall, 1.0),
    ];
    let script = scratch.join("derate.tcl");
    std::fs::write(&script, derate_scripts::text(FRESH_LIBRARY, &at, "made-up rows of the sta test", &rows, Script::Bound).unwrap()).unwrap();

    let report = |label: &str, edge: &str| {
        format!("puts \"###{label}\"\nreport_checks -unconstrained -{edge}_from [get_ports a] -digits 6\n")
    };
    let commands = scratch.join("edge.tcl");
    std::fs::write(
        &commands,
        format!(
            "read_liberty {}\nread_verilog {}\nlink_design derate_inverter\n\
             set_input_transition 0.1 [get_ports a]\nset_load 0.005 [get_ports y]\n\
             {}{}source {}\n{}{}",
            library.display(),
            root().join("tests/cases/derate_inverter.v").display(),
            report("fresh input rise", "rise"),
            report("fresh input fall", "fall"),
            script.display(),
            report("derated input rise", "rise"),
            report("derated input fall", "fall"),
        ),
    )
    .unwrap();
    let (success, printed) = run_sta(&commands);
    assert!(success, "sta failed:\n{printed}");
    assert!(complaints(&printed).is_empty(), "sta complained:\n{printed}");

    eprintln!("sta: a falling input (output rise) is slowed by 1.25, a rising input is not");
    let ratio = |edge: &str| arrival(&printed, &format!("derated input {edge}")) / arrival(&printed, &format!("fresh input {edge}"));
    // Arrivals are printed to 6 digits, so the ratio is read to 1e-4
    assert!((ratio("fall") - 1.25).abs() < 1e-4, "input fall ratio {}:\n{printed}", ratio("fall"));
    assert!((ratio("rise") - 1.0).abs() < 1e-4, "input rise ratio {}:\n{printed}", ratio("rise"));
    std::fs::remove_dir_all(&scratch).unwrap();
}

#[test]
fn script_for_a_cell_outside_the_library_is_caught() {
    let library = fresh_library();
    let at = state(1e7);
    let rows = [
        row(&at, "nokit_inv_1", "A->Y", Sense::Negative, ArcKind::Combinational, Edge::Rise, 1.05),
        row(&at, "nokit_inv_1", "A->Y", Sense::Negative, ArcKind::Combinational, Edge::Fall, 1.02),
    ];
    let scratch = scratch("outside");
    let script = scratch.join("derate.tcl");
    std::fs::write(&script, derate_scripts::text(FRESH_LIBRARY, &at, "made-up rows of the sta test", &rows, Script::Bound).unwrap()).unwrap();

    eprintln!("sta: a derate on nokit_inv_1, which the fresh library does not hold, must draw a warning");
    let (_, printed) = read_with_script(&library, &script, &scratch);
    let found = complaints(&printed);
    assert!(found.iter().any(|line| line.contains("nokit_inv_1")), "sta took the unknown cell silently:\n{printed}");
    std::fs::remove_dir_all(&scratch).unwrap();
}

/// Latest and earliest arrival at the chain's output for a rising and a falling input, in ns
struct Arrivals {
    rise_late: f64,
    rise_early: f64,
    fall_late: f64,
    fall_early: f64,
}

/// Time the six-inverter chain at a 1.0 ns input slew and a 0.05 pF load, with a derate script if given
fn chain_arrivals(library: &Path, script: Option<&Path>, folder: &Path, name: &str) -> Arrivals {
    let report = |label: &str, edge: &str, delay: &str| {
        format!("puts \"###{label}\"\nreport_checks -unconstrained -path_delay {delay} -{edge}_from [get_ports a] -to [get_ports y] -digits 6\n")
    };
    let source = script.map_or(String::new(), |path| format!("source {}\n", path.display()));
    let commands = folder.join(format!("{name}.tcl"));
    std::fs::write(
        &commands,
        format!(
            "read_liberty {}\nread_verilog {}\nlink_design inverter_chain\n\
             set_input_transition 1.0 [get_ports a]\nset_load 0.05 [get_ports y]\n{source}{}{}{}{}",
            library.display(),
            root().join("tests/cases/inverter_chain.v").display(),
            report("rise late", "rise", "max"),
            report("rise early", "rise", "min"),
            report("fall late", "fall", "max"),
            report("fall early", "fall", "min"),
        ),
    )
    .unwrap();
    let (success, printed) = run_sta(&commands);
    assert!(success, "sta failed on {name}:\n{printed}");
    assert!(complaints(&printed).is_empty(), "sta complained on {name}:\n{printed}");
    Arrivals {
        rise_late: arrival(&printed, "rise late"),
        rise_early: arrival(&printed, "rise early"),
        fall_late: arrival(&printed, "fall late"),
        fall_early: arrival(&printed, "fall early"),
    }
}

#[test]
fn bounding_script_times_the_chain_outside_the_aged_library() {
    let library = fresh_library();
    let scratch = scratch("chain");
    let fresh = chain_arrivals(&library, None, &scratch, "fresh");
    eprintln!(
        "sta: six clkinvkapwr_1 at 1.0 ns and 0.05 pF, fresh: rising input {:.1} ps, falling input {:.1} ps",
        fresh.rise_late * 1e3,
        fresh.fall_late * 1e3
    );
    assert!((fresh.rise_late - fresh.rise_early).abs() < 1e-6, "one library times min and max alike");

    let report = std::fs::read_to_string(build().join("reports/derates.md")).expect("run `zigringvth flow` first");
    let states = lpflow::states(&zigringvth::config::Config::load(None).unwrap());
    for state in states.iter().filter(|s| s.ageing.is_some()) {
        let name = state.corner();
        let aged = chain_arrivals(&state.path(&build()), None, &scratch, name);
        let bound = chain_arrivals(&library, Some(&Script::Bound.path(&build(), name)), &scratch, &format!("{name}_bound"));
        let fitted = chain_arrivals(&library, Some(&Script::Fitted.path(&build(), name)), &scratch, &format!("{name}_fitted"));

        // Print each script's arrivals against the aged library's
        for (input, aged_late, aged_early, bound_late, bound_early, fitted_late, fitted_early) in [
            ("rising", aged.rise_late, aged.rise_early, bound.rise_late, bound.rise_early, fitted.rise_late, fitted.rise_early),
            ("falling", aged.fall_late, aged.fall_early, bound.fall_late, bound.fall_early, fitted.fall_late, fitted.fall_early),
        ] {
            let pct = |script: f64, aged: f64| (script / aged - 1.0) * 100.0;
            eprintln!(
                "sta: {name}, {input} input: aged {:.1} ps; bound late {:.1} ps ({:+.2} %), early {:.1} ps ({:+.2} %); \
                 fitted late {:.1} ps ({:+.2} %), early {:.1} ps ({:+.2} %)",
                aged_late * 1e3,
                bound_late * 1e3,
                pct(bound_late, aged_late),
                bound_early * 1e3,
                pct(bound_early, aged_early),
                fitted_late * 1e3,
                pct(fitted_late, aged_late),
                fitted_early * 1e3,
                pct(fitted_early, aged_early),
            );
            assert!(bound_late >= aged_late, "{name}, {input} input: the bound's late arrival {bound_late} ns is before the aged {aged_late} ns");
            assert!(bound_early <= aged_early, "{name}, {input} input: the bound's early arrival {bound_early} ns is after the aged {aged_early} ns");

            // Hold the report's chain figures to this test's own sta runs
            let row = report
                .lines()
                .find(|line| line.starts_with(&format!("| {name} | {input} | ")))
                .unwrap_or_else(|| panic!("reports/derates.md of the flow has no chain row of {name}, {input} input"));
            let cells: Vec<&str> = row.split('|').map(str::trim).collect();
            let pair = |cell: &str| -> (f64, f64) {
                let (a, b) = cell.split_once(" / ").unwrap_or_else(|| panic!("`{cell}` is not a pair"));
                (a.parse().unwrap(), b.parse().unwrap())
            };
            let near = |written: f64, own: f64, rounding: f64| (written - own).abs() <= rounding + 1e-9;
            let (written_late, written_early) = pair(cells[3]);
            assert!(near(written_late, aged_late * 1e3, 0.05) && near(written_early, aged_early * 1e3, 0.05), "{row}");
            for (column, late, early) in [(4, bound_late, bound_early), (5, fitted_late, fitted_early)] {
                let (written_late, written_early) = pair(cells[column]);
                assert!(near(written_late, pct(late, aged_late), 0.005) && near(written_early, pct(early, aged_early), 0.005), "{row}");
            }
            eprintln!("sta: the report's row agrees: {row}");
        }
    }
    std::fs::remove_dir_all(&scratch).unwrap();
}
