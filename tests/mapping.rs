// Yosys mapping of the written Liberty

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Duration;
use zigringvth::liberty::mapping::{self, LibraryCells, LibraryText, ProofFailure};
use zigringvth::liberty::sample;

const WRITTEN: &str = "build/lib/fresh/sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib";
const ISOLATION_CELLS: [&str; 2] = ["sky130_fd_sc_hd__lpflow_inputiso0p_1", "sky130_fd_sc_hd__lpflow_isobufsrc_4"];
const LATCH_CELL: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The flow's written library, or the one ZIGRINGVTH_LIBERTY names; a missing file fails the test
fn liberty() -> PathBuf {
    let path = std::env::var_os("ZIGRINGVTH_LIBERTY").map(PathBuf::from).unwrap_or_else(|| root().join(WRITTEN));
    assert!(
        path.is_file(),
        "Liberty file {} does not exist; run `zigringvth flow` to write it before these tests",
        path.display()
    );
    path
}

fn design() -> PathBuf {
    root().join("tests/cases/isolation.v")
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("zigringvth-mapping-{}-{name}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Exchange two pin names in a Liberty function expression
fn swap_pins(function: &str, first: &str, second: &str) -> String {
    let mut swapped = String::new();
    let mut word = String::new();
    for character in function.chars().chain(std::iter::once(' ')) {
        if character.is_alphanumeric() || character == '_' {
            word.push(character);
            continue;
        }
        swapped.push_str(match word.as_str() {
            name if name == first => second,
            name if name == second => first,
            name => name,
        });
        word.clear();
        swapped.push(character);
    }
    swapped.pop();
    swapped
}

/// Copy of the library text with the pins of one cell's function exchanged
fn swapped_function(text: &str, cell: &str) -> String {
    let start = text.find(&format!("cell (\"{cell}\")")).unwrap_or_else(|| panic!("no cell {cell}"));
    let offset = start + text[start..].find("function").unwrap_or_else(|| panic!("cell {cell} has no function"));
    let line_end = offset + text[offset..].find('\n').unwrap();
    let line = &text[offset..line_end];
    let changed = swap_pins(line, "A", "SLEEP");
    assert_ne!(changed, line, "the function line `{line}` names neither A nor SLEEP");
    eprintln!("mapping: {cell} `{}` becomes `{}`", line.trim(), changed.trim());
    format!("{}{changed}{}", &text[..offset], &text[line_end..])
}

/// Byte offset of the `latch (` group keyword in a cell's text
fn latch_keyword(cell: &str) -> Option<usize> {
    cell.match_indices("latch").map(|(at, _)| at).find(|&at| {
        let before = cell[..at].chars().next_back().is_some_and(|c| c.is_alphanumeric() || c == '_');
        !before && cell[at + 5..].trim_start().starts_with('(')
    })
}

/// Copy of the library text with the latch cell's latch group changed
fn changed_latch(text: &str, change: impl Fn(&str) -> String) -> String {
    let library = LibraryText::parse(text).unwrap_or_else(|e| panic!("{e:#}"));
    let cell = library.cell_text(LATCH_CELL).unwrap_or_else(|e| panic!("{e:#}"));
    let start = text.find(cell).unwrap() + latch_keyword(cell).unwrap_or_else(|| panic!("{LATCH_CELL} has no latch group"));
    let end = start + text[start..].find('}').unwrap() + 1;
    let group = &text[start..end];
    let changed = change(group);
    assert_ne!(changed, group, "the latch group was not changed");
    let flat = |group: &str| group.split_whitespace().collect::<Vec<_>>().join(" ");
    eprintln!("mapping: latch group `{}` becomes `{}`", flat(group), flat(&changed));
    format!("{}{changed}{}", &text[..start], &text[end..])
}

/// Negate the enable of a latch group whose enable is one pin
fn negated_enable(group: &str) -> String {
    let at = group.find("enable").expect("the latch group has no enable");
    let colon = at + group[at..].find(':').unwrap() + 1;
    let semicolon = colon + group[colon..].find(';').unwrap();
    let pin = group[colon..semicolon].trim().trim_matches('"');
    assert!(pin.chars().all(|c| c.is_alphanumeric() || c == '_'), "the enable `{pin}` is not one pin");
    format!("{} \"!{pin}\"{}", &group[..colon], &group[semicolon..])
}

/// Map onto a changed copy of the written library and expect a failed proof; gives the counterexample and the
/// cells of the failing netlist
fn proof_fails(name: &str, change: impl Fn(&str) -> String) -> (String, BTreeMap<String, usize>) {
    let liberty = liberty();
    let work = scratch(name);
    let changed = work.join("changed.lib");
    let text = std::fs::read_to_string(&liberty).unwrap();
    std::fs::write(&changed, change(&text)).unwrap();

    eprintln!("mapping: isolation design onto {}", changed.display());
    let error = mapping::check(&changed, &design(), &work.join("yosys")).unwrap_err();
    eprintln!("mapping: {error:#}");
    let failure = error
        .downcast_ref::<ProofFailure>()
        .unwrap_or_else(|| panic!("the check failed before the proof: {error:#}"));
    let json = std::fs::read_to_string(work.join("yosys/mapped.json")).unwrap();
    let (_, cells) = mapping::netlist_cells(&json).unwrap();
    (failure.counterexample.clone(), cells)
}

/// Change the latch group and expect a failed proof with the latch cell in the netlist
fn latch_proof_fails(name: &str, change: impl Fn(&str) -> String) {
    let (counterexample, cells) = proof_fails(name, |text| changed_latch(text, &change));
    assert!(counterexample.contains("\\gold_held"), "{counterexample}");
    assert!(counterexample.contains("\\gate_held"), "{counterexample}");
    assert_eq!(cells.get(LATCH_CELL), Some(&1), "{LATCH_CELL} is not in the mapping: {cells:?}");
}

#[test]
fn written_library_maps_and_proves() {
    let liberty = liberty();
    eprintln!("mapping: isolation design onto {}", liberty.display());
    let report = mapping::check(&liberty, &design(), &scratch("clean")).unwrap_or_else(|e| panic!("{e:#}"));
    eprint!("{}", report.summary());
    assert_eq!(report.top, "isolation");
    assert!(report.cells.contains_key("sky130_fd_sc_hd__lpflow_clkinvkapwr_1"), "{:?}", report.cells);
    assert!(ISOLATION_CELLS.iter().any(|cell| report.cells.contains_key(*cell)), "{:?}", report.cells);
    assert!(!report.cells.keys().any(|cell| cell.contains("lsbuf")), "{:?}", report.cells);
    assert_eq!(report.latches, 1);
    assert_eq!(report.cells.get(LATCH_CELL), Some(&1), "{:?}", report.cells);
}

#[test]
fn inverted_latch_enable_fails_the_proof() {
    latch_proof_fails("inverted-enable", negated_enable);
}

#[test]
fn swapped_latch_pins_fail_the_proof() {
    latch_proof_fails("swapped-latch", |group| swap_pins(group, "D", "SLEEP_B"));
}

#[test]
fn changed_function_fails_the_proof() {
    let liberty = liberty();

    // Find the isolation cell that abc chooses
    let clean = mapping::check(&liberty, &design(), &scratch("reference")).unwrap_or_else(|e| panic!("{e:#}"));
    let used: Vec<&str> = ISOLATION_CELLS.into_iter().filter(|cell| clean.cells.contains_key(*cell)).collect();
    assert_eq!(used.len(), 1, "{:?}", clean.cells);
    let cell = used[0];

    // Exchange A and SLEEP in its function; the failing netlist still uses the changed cell
    let (counterexample, cells) = proof_fails("changed", |text| swapped_function(text, cell));
    assert!(counterexample.contains("\\in_sleep"), "{counterexample}");
    assert!(cells.contains_key(cell), "{cell} is not in the mapping: {cells:?}");
}

#[test]
fn missing_library_fails() {
    let missing = scratch("missing").join("nokit.lib");
    eprintln!("mapping: missing Liberty file {}", missing.display());
    let error = mapping::check(&missing, &design(), &scratch("missing")).unwrap_err().to_string();
    assert!(error.contains("does not exist") && error.contains("nokit.lib"), "{error}");

    let output = Command::new(env!("CARGO_BIN_EXE_zigringvth"))
        .args(["mapping", "--liberty", missing.to_str().unwrap(), "--work"])
        .arg(scratch("missing-cli"))
        .current_dir(root())
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprintln!("mapping: command line said {stderr}");
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr.starts_with("error: Liberty file ") && stderr.contains("nokit.lib"), "{stderr}");
}

#[test]
fn time_out_fails() {
    let liberty = liberty();
    eprintln!("mapping: Yosys stopped after 1 ms");
    let error = mapping::check_within(&liberty, &design(), &scratch("time-out"), Duration::from_millis(1))
        .unwrap_err()
        .to_string();
    assert!(error.contains("did not finish within"), "{error}");
}

#[test]
fn written_library_is_read_by_liberty_db() {
    let liberty = liberty();
    eprintln!("mapping: cells of {} as liberty-db reads them", liberty.display());
    let text = std::fs::read_to_string(&liberty).unwrap();
    let cells = LibraryCells::parse(&text).unwrap_or_else(|e| panic!("{e:#}"));
    assert_eq!(cells.names.len(), 6, "{:?}", cells.names);
    assert!(cells.names.contains("sky130_fd_sc_hd__lpflow_clkinvkapwr_1"), "{:?}", cells.names);
    assert_eq!(cells.level_shifters.iter().collect::<Vec<_>>(), ["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"]);
    assert_eq!(cells.latches.iter().collect::<Vec<_>>(), [LATCH_CELL]);
}

#[test]
fn sample_is_the_written_text() {
    let liberty = liberty();
    let text = std::fs::read_to_string(&liberty).unwrap();
    for cell in ISOLATION_CELLS {
        eprintln!("mapping: sample of {cell} cut from {}", liberty.display());
        let sample = sample::sample(&text, cell, "Excerpt").unwrap_or_else(|e| panic!("{e:#}"));
        let body = sample.strip_prefix("/* Excerpt */\n").unwrap().strip_suffix("\n}\n").unwrap();
        assert!(text.starts_with(&body[..body.find("    cell (").unwrap()]), "the sample's header is not the file's");
        let cell_text = &body[body.find("    cell (").unwrap()..];
        assert!(cell_text.starts_with(&format!("    cell (\"{cell}\") {{")), "{cell_text}");
        assert_eq!(text.matches(cell_text).count(), 1, "the sample's cell group is not the file's own text");
    }
}

#[test]
fn pin_swap_keeps_other_names() {
    eprintln!("mapping: pin swaps and enable negation on text");
    assert_eq!(swap_pins("function : \"(!SLEEP&A)\";", "A", "SLEEP"), "function : \"(!A&SLEEP)\";");
    assert_eq!(swap_pins("(A_N & AB) | A", "A", "SLEEP"), "(A_N & AB) | SLEEP");
    let group = "latch (\"IQ\", \"IQ_N\") {\n    data_in : \"D\";\n    enable : \"SLEEP_B\";\n}";
    assert_eq!(
        swap_pins(group, "D", "SLEEP_B"),
        "latch (\"IQ\", \"IQ_N\") {\n    data_in : \"SLEEP_B\";\n    enable : \"D\";\n}"
    );
    assert_eq!(negated_enable(group), "latch (\"IQ\", \"IQ_N\") {\n    data_in : \"D\";\n    enable : \"!SLEEP_B\";\n}");
    assert_eq!(negated_enable(&group.replace("\"SLEEP_B\"", "SLEEP_B")), negated_enable(group));
    let cell = "cell (\"sky130_fd_sc_hd__lpflow_inputisolatch_1\") {\n    latch(\"IQ\", \"IQ_N\") {";
    assert_eq!(latch_keyword(cell), Some(cell.rfind("latch").unwrap()));
    assert_eq!(latch_keyword("cell (\"sky130_fd_sc_hd__lpflow_inputisolatch_1\") {"), None);
}
