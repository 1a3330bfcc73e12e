// Derate scripts against the written aged tables

use liberty_db::{DefaultCtx, Library};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Points whose fresh delay is at least this share of the input slew and this delay (ns) are bounded
const FLOOR_SLEW_SHARE: f64 = 0.1;
const FLOOR_DELAY: f64 = 0.005;

/// Report figures are written to 0.1 ps
const REPORT_ROUNDING_PS: f64 = 0.05 + 1e-9;

const FRESH: &str = "sky130_fd_sc_hd_lpflow__tt_025C_1v80";

fn build() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("build")
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{} cannot be read ({error}); run `zigringvth flow` first", path.display()))
}

/// One delay table of a written arc
struct Delays {
    cell: String,
    arc: String,
    sense: String,
    kind: String,
    output_rises: bool,
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    values: Vec<f64>,
}

impl Delays {
    fn value(&self, slew: f64, load: f64) -> Option<f64> {
        let i = self.index_1.iter().position(|&x| x == slew)?;
        let j = self.index_2.iter().position(|&y| y == load)?;
        Some(self.values[i * self.index_2.len() + j])
    }

    fn key(&self) -> (String, String, bool) {
        (self.cell.clone(), self.arc.clone(), self.output_rises)
    }

    /// Input edges on which OpenSTA looks up this table's derate, true for a rising input
    fn inputs(&self) -> Vec<bool> {
        match (self.kind.as_str(), self.sense.as_str()) {
            ("rising_edge", _) => vec![true],
            (_, "positive_unate") => vec![self.output_rises],
            (_, "negative_unate") => vec![!self.output_rises],
            _ => vec![true, false],
        }
    }
}

/// cell_rise and cell_fall of every delay arc of a written library
fn delay_tables(path: &Path) -> Vec<Delays> {
    let library = Library::<DefaultCtx>::parse_lib(&read(path), None).unwrap_or_else(|error| panic!("{} cannot be parsed: {error:?}", path.display()));
    let mut found = Vec::new();
    for cell in library.cell.iter() {
        for pin in cell.pin.iter() {
            for timing in pin.timing.iter() {
                let kind = timing.timing_type.map_or("combinational".to_string(), |t| t.to_string());
                if kind != "combinational" && kind != "rising_edge" {
                    continue;
                }
                let related: Vec<&str> = timing.related_pin.inner.iter().map(|p| p.as_str()).collect();
                for (output_rises, table) in [(true, &timing.cell_rise), (false, &timing.cell_fall)] {
                    let table = table.as_ref().unwrap_or_else(|| panic!("{} {}/{} has no delay table", path.display(), cell.name, pin.name));
                    found.push(Delays {
                        cell: cell.name.clone(),
                        arc: format!("{}->{}", related.join(" "), pin.name),
                        sense: timing.timing_sense.map_or("non_unate".to_string(), |s| s.to_string()),
                        kind: kind.clone(),
                        output_rises,
                        index_1: table.index_1.clone(),
                        index_2: table.index_2.clone(),
                        values: table.values.clone(),
                    });
                }
            }
        }
    }
    assert!(!found.is_empty(), "{} holds no delay table", path.display());
    found
}

/// -late and -early of each cell and input edge, read from the set_timing_derate lines of a script
fn script_values(text: &str, origin: &str) -> Result<BTreeMap<(String, bool), (f64, f64)>, String> {
    let mut late = BTreeMap::new();
    let mut early = BTreeMap::new();
    for line in text.lines().filter(|l| !l.starts_with('#') && !l.trim().is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [command, "-cell_delay", which, edge, value, "[get_lib_cells", target] = words.as_slice() else {
            return Err(format!("{origin}: `{line}` is not a cell delay derate"));
        };
        if *command != "set_timing_derate" {
            return Err(format!("{origin}: `{line}` is not set_timing_derate"));
        }
        let cell = target.trim_end_matches(']').strip_prefix(&format!("{FRESH}/")).ok_or(format!("{origin}: `{line}` names another library"))?;
        let value: f64 = value.parse().map_err(|_| format!("{origin}: `{line}` has no number"))?;
        let rises = match *edge {
            "-rise" => true,
            "-fall" => false,
            _ => return Err(format!("{origin}: `{line}` has no input edge")),
        };
        let into = match *which {
            "-late" => &mut late,
            "-early" => &mut early,
            _ => return Err(format!("{origin}: `{line}` is neither -late nor -early")),
        };
        if into.insert((cell.to_string(), rises), value).is_some() {
            return Err(format!("{origin}: `{line}` repeats a value"));
        }
    }
    let mut values = BTreeMap::new();
    for (key, late) in late {
        let early = early.remove(&key).ok_or(format!("{origin}: {} has -late but no -early", key.0))?;
        values.insert(key, (late, early));
    }
    if let Some(key) = early.keys().next() {
        return Err(format!("{origin}: {} has -early but no -late", key.0));
    }
    Ok(values)
}

fn above_floor(slew: f64, fresh: f64) -> bool {
    fresh >= FLOOR_SLEW_SHARE * slew && fresh >= FLOOR_DELAY
}

/// Fail unless every point above the floor lies within -early and -late; the number of points checked
fn check_bounds(fresh: &[Delays], aged: &[Delays], script: &str, origin: &str) -> Result<usize, String> {
    let values = script_values(script, origin)?;
    let mut checked = 0;
    for table in fresh {
        let twin = aged.iter().find(|a| a.key() == table.key()).ok_or(format!("{origin}: no aged table of {} {}", table.cell, table.arc))?;
        for input in table.inputs() {
            let (late, early) = values.get(&(table.cell.clone(), input)).ok_or(format!("{origin}: no value of {} on input {input}", table.cell))?;
            for (i, &slew) in table.index_1.iter().enumerate() {
                for (j, &load) in table.index_2.iter().enumerate() {
                    let before = table.values[i * table.index_2.len() + j];
                    if !above_floor(slew, before) {
                        continue;
                    }
                    let after = twin.value(slew, load).ok_or(format!("{origin}: the aged table lacks ({slew}, {load})"))?;
                    let ratio = after / before;
                    if ratio > *late * (1.0 + 1e-12) || ratio < *early * (1.0 - 1e-12) {
                        return Err(format!(
                            "{origin}: {} {} output {} at ({slew} ns, {load} pF) ages by {ratio}, outside -early {early} and -late {late}",
                            table.cell,
                            table.arc,
                            if table.output_rises { "rise" } else { "fall" }
                        ));
                    }
                    checked += 1;
                }
            }
        }
    }
    Ok(checked)
}

/// Aged libraries of the flow by state name
fn aged_states() -> Vec<(String, PathBuf)> {
    let folder = build().join("lib/aged");
    let mut states: Vec<(String, PathBuf)> = std::fs::read_dir(&folder)
        .unwrap_or_else(|error| panic!("{} cannot be read ({error}); run `zigringvth flow` first", folder.display()))
        .map(|entry| entry.unwrap().path())
        .filter_map(|path| {
            let name = path.file_name()?.to_str()?.strip_prefix(&format!("{FRESH}__"))?.strip_suffix(".lib")?.to_string();
            Some((name, path))
        })
        .collect();
    states.sort();
    assert!(!states.is_empty(), "{} holds no aged library", folder.display());
    states
}

fn swap_late_and_early(script: &str) -> String {
    script.replace("-late ", "-LATE ").replace("-early ", "-late ").replace("-LATE ", "-early ")
}

#[test]
fn every_point_above_the_floor_lies_within_the_bound() {
    let fresh = delay_tables(&build().join(format!("lib/fresh/{FRESH}.lib")));
    for (state, path) in aged_states() {
        let aged = delay_tables(&path);
        let script_path = build().join(format!("lib/derates/derate_{state}.tcl"));
        let script = read(&script_path);
        let checked = check_bounds(&fresh, &aged, &script, &script_path.display().to_string()).unwrap_or_else(|error| panic!("{error}"));
        eprintln!("derate bounds: {state}, {checked} points above the floor within -early and -late");
        assert!(checked > 0);

        eprintln!("derate bounds: {state} with -late and -early swapped must fail");
        let error = check_bounds(&fresh, &aged, &swap_late_and_early(&script), "swapped").unwrap_err();
        eprintln!("derate bounds: refused with: {error}");
    }
}

#[test]
fn fitted_script_misses_some_point() {
    let fresh = delay_tables(&build().join(format!("lib/fresh/{FRESH}.lib")));
    let (state, path) = aged_states().pop().unwrap();
    let script = read(&build().join(format!("lib/derates/derate_{state}_fitted.tcl")));
    eprintln!("derate bounds: the least-squares script of {state} is an average, so some point lies outside it");
    let error = check_bounds(&fresh, &delay_tables(&path), &script, "fitted").unwrap_err();
    eprintln!("derate bounds: {error}");
}

/// Worst error below the floor of one table under one script, in ps, as (-late, -early); None without such a point
fn below_floor(table: &Delays, twin: &Delays, values: &BTreeMap<(String, bool), (f64, f64)>) -> Option<(f64, f64)> {
    let mut worst: Option<(f64, f64)> = None;
    for input in table.inputs() {
        let (late, early) = values[&(table.cell.clone(), input)];
        for (i, &slew) in table.index_1.iter().enumerate() {
            for (j, &load) in table.index_2.iter().enumerate() {
                let before = table.values[i * table.index_2.len() + j];
                if above_floor(slew, before) {
                    continue;
                }
                let after = twin.value(slew, load).unwrap();
                let errors = ((late * before - after) * 1e3, (early * before - after) * 1e3);
                let (worst_late, worst_early) = worst.get_or_insert(errors);
                if errors.0.abs() > worst_late.abs() {
                    *worst_late = errors.0;
                }
                if errors.1.abs() > worst_early.abs() {
                    *worst_early = errors.1;
                }
            }
        }
    }
    worst
}

/// The two figures of a report cell written as `a / b`
fn pair(cell: &str) -> Option<(f64, f64)> {
    let (a, b) = cell.split_once(" / ")?;
    Some((a.trim().parse().ok()?, b.trim().parse().ok()?))
}

#[test]
fn every_point_below_the_floor_has_its_error_in_the_report() {
    let fresh = delay_tables(&build().join(format!("lib/fresh/{FRESH}.lib")));
    let report = read(&build().join("reports/derates.md"));
    for (state, path) in aged_states() {
        let aged = delay_tables(&path);
        let bound = script_values(&read(&build().join(format!("lib/derates/derate_{state}.tcl"))), "bound").unwrap();
        let fitted = script_values(&read(&build().join(format!("lib/derates/derate_{state}_fitted.tcl"))), "fitted").unwrap();
        let section = report
            .split(&format!("### Scripts of {state}\n"))
            .nth(1)
            .unwrap_or_else(|| panic!("the report has no section of {state}"));
        let section = section.split("\n#").next().unwrap();

        let mut below = 0;
        for table in &fresh {
            let twin = aged.iter().find(|a| a.key() == table.key()).unwrap();
            let edge = if table.output_rises { "rise" } else { "fall" };
            let start = format!("| {} | {} | {edge} | ", table.cell, table.arc);
            let line = section.lines().find(|l| l.starts_with(&start)).unwrap_or_else(|| panic!("{state}: the report has no row {start}"));
            let cells: Vec<&str> = line.split('|').map(str::trim).collect();
            let expected = [below_floor(table, twin, &bound), below_floor(table, twin, &fitted)];
            for (script, (column, expected)) in ["bound", "fitted"].iter().zip([(7, expected[0]), (8, expected[1])]) {
                match (expected, pair(cells[column])) {
                    (None, None) => assert_eq!(cells[column], "none / none", "{line}"),
                    (Some(own), Some(written)) => {
                        eprintln!("derate bounds: {state} {} {} {edge} {script}: own {own:?} ps, report {written:?} ps", table.cell, table.arc);
                        assert!((own.0 - written.0).abs() <= REPORT_ROUNDING_PS && (own.1 - written.1).abs() <= REPORT_ROUNDING_PS, "{line}");
                        below += 1;
                    }
                    (own, written) => panic!("{state} {} {} {edge} {script}: own {own:?}, report {written:?}", table.cell, table.arc),
                }
            }
        }
        eprintln!("derate bounds: {state}, {below} script figures below the floor agree with the report");
    }
}

#[test]
fn garbled_scripts_are_refused() {
    let good = format!(
        "# comment\nset_timing_derate -cell_delay -late -rise 1.1 [get_lib_cells {FRESH}/x]\n\
         set_timing_derate -cell_delay -early -rise 1.0 [get_lib_cells {FRESH}/x]\n"
    );
    assert_eq!(script_values(&good, "good").unwrap()[&("x".to_string(), true)], (1.1, 1.0));
    for (garbled, says) in [
        (good.replace("-early", "-earliest"), "neither -late nor -early"),
        (good.replace("1.0 ", "one "), "has no number"),
        (good.lines().take(2).collect::<Vec<_>>().join("\n"), "has -late but no -early"),
        (good.replace(FRESH, "nokit_lib"), "names another library"),
        (format!("{good}puts hello\n"), "is not a cell delay derate"),
    ] {
        let error = script_values(&garbled, "garbled").unwrap_err();
        eprintln!("derate bounds: refused with: {error}");
        assert!(error.contains(says), "{error}");
    }
}
