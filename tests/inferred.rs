// Derates from ring-inferred shifts against hand calculations on the written tables

use std::path::{Path, PathBuf};
use std::process::Command;

const CELL: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
const LIMIT: f64 = 0.02;

fn build() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("build")
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{} cannot be read ({error}); run `zigringvth flow` first", path.display()))
}

/// Rows of a CSV file as maps from column name to field
fn rows(path: &Path) -> Vec<std::collections::HashMap<String, String>> {
    let text = read(path);
    let mut lines = text.lines();
    let head: Vec<String> = lines.next().expect("a header").split(',').map(str::to_string).collect();
    lines
        .filter(|line| !line.is_empty())
        .map(|line| {
            let fields: Vec<&str> = line.split(',').collect();
            assert_eq!(fields.len(), head.len(), "{}: `{line}`", path.display());
            head.iter().cloned().zip(fields.iter().map(|f| f.to_string())).collect()
        })
        .collect()
}

fn number(row: &std::collections::HashMap<String, String>, column: &str) -> f64 {
    row[column].parse().unwrap_or_else(|_| panic!("`{}` in column {column}", row[column]))
}

/// (ΔVtp in mV, derate) of one arc and edge at every state of a derate table
fn derates(path: &Path, arc: &str, edge: &str) -> Vec<(String, f64, f64, f64)> {
    rows(path)
        .iter()
        .filter(|r| r["cell"] == CELL && r["arc"] == arc && r["edge"] == edge)
        .map(|r| (r["state"].clone(), number(r, "dvtp_mv"), number(r, "dvtn_mv"), number(r, "derate")))
        .collect()
}

/// Linear interpolation of the direct derates in ΔVtp, in the interval that holds the shift or the last one
fn interpolate(direct: &[(String, f64, f64, f64)], dvtp: f64) -> f64 {
    let mut points: Vec<(f64, f64)> = vec![(0.0, 1.0)];
    points.extend(direct.iter().map(|d| (d.1, d.3)));
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    let k = points.windows(2).position(|pair| dvtp <= pair[1].0).unwrap_or(points.len() - 2);
    let ((x0, y0), (x1, y1)) = (points[k], points[k + 1]);
    y0 + (y1 - y0) * (dvtp - x0) / (x1 - x0)
}

#[test]
fn an_inferred_derate_lies_on_the_direct_ones() {
    eprintln!("inferred: the inverter's derates at the inferred ΔVtp against a hand interpolation of the direct states");
    let folder = build().join("lib/derates");
    for edge in ["rise", "fall"] {
        let direct = derates(&folder.join("derates.csv"), "A->Y", edge);
        let inferred = derates(&folder.join("inferred.csv"), "A->Y", edge);
        let other = derates(&folder.join("derates.csv"), "A->Y", if edge == "rise" { "fall" } else { "rise" });
        assert_eq!(direct.len(), 3, "{edge}: three direct states");
        let (state, dvtp, dvtn, derate) = inferred.iter().find(|i| i.0 == "age_1e7s").expect("an inferred age_1e7s row").clone();
        let expected = interpolate(&direct, dvtp);
        let other_edge = interpolate(&other, dvtp);
        eprintln!(
            "inferred: {state} {edge} at ΔVtp = {dvtp:.3} mV, ΔVtn = {dvtn:.3} mV: inferred {derate:.5}, interpolated \
             {expected:.5}, other edge {other_edge:.5}"
        );
        assert!((derate - expected).abs() <= LIMIT / 10.0, "{edge}: {derate} against {expected}");
        assert!(dvtn.abs() < 1.0, "the rings read ΔVtn = {dvtn} mV at a pMOS-only state");
        if edge == "rise" {
            assert!((other_edge - derate).abs() > LIMIT / 10.0, "the two edges must differ for the check to see a swap");
        }
    }
}

#[test]
fn slopes_by_hand_from_the_tables() {
    eprintln!("inferred: the inverter's slopes from the direct and probe tables, with their senses");
    let folder = build().join("lib/derates");
    let slopes = rows(&folder.join("slopes.csv"));
    let slope = |edge: &str, column: &str| {
        let row = slopes.iter().find(|r| r["cell"] == CELL && r["arc"] == "A->Y" && r["edge"] == edge).expect("a slope row");
        number(row, column)
    };
    for edge in ["rise", "fall"] {
        let direct = derates(&folder.join("derates.csv"), "A->Y", edge);
        let probe = derates(&folder.join("dvtn_probe.csv"), "A->Y", edge);
        assert_eq!(probe.len(), 1, "one probe row");
        let base = direct.iter().find(|d| d.0 == probe[0].0).expect("the probe's direct state");
        let dvtn = (probe[0].3 - base.3) / (probe[0].2 - base.2);

        // Steepest secant from the fresh point through the states
        let mut points = vec![(0.0, 1.0)];
        points.extend(direct.iter().map(|d| (d.1, d.3)));
        points.sort_by(|a, b| a.0.total_cmp(&b.0));
        let dvtp = points
            .windows(2)
            .map(|pair| (pair[1].1 - pair[0].1) / (pair[1].0 - pair[0].0))
            .fold(0.0_f64, |best, s| if s.abs() > best.abs() { s } else { best });
        eprintln!("inferred: {edge} by hand {dvtp:+.6} per mV of ΔVtp, {dvtn:+.6} per mV of ΔVtn");
        assert!((slope(edge, "dvtp_per_mv") - dvtp).abs() < 1e-12, "{edge} ΔVtp slope");
        assert!((slope(edge, "dvtn_per_mv") - dvtn).abs() < 1e-12, "{edge} ΔVtn slope");
    }

    // A pMOS shift slows the inverter's rising output, an nMOS shift its falling one
    assert!(slope("rise", "dvtp_per_mv") > 0.0005, "rise per mV of ΔVtp");
    assert!(slope("fall", "dvtn_per_mv") > 0.0005, "fall per mV of ΔVtn");
    assert!(slope("fall", "dvtp_per_mv").abs() < slope("rise", "dvtp_per_mv") / 5.0);
    assert!(slope("rise", "dvtn_per_mv").abs() < slope("fall", "dvtn_per_mv") / 5.0);
}

#[test]
fn the_tolerance_follows_the_steepest_slopes() {
    eprintln!("inferred: the tolerated inversion error from the slope table");
    let folder = build().join("lib/derates");
    let mut steepest = (0.0, String::new());
    for row in rows(&folder.join("slopes.csv")) {
        let combined = number(&row, "dvtp_per_mv").abs() + number(&row, "dvtn_per_mv").abs();
        if combined > steepest.0 {
            steepest = (combined, format!("{} {} {}", row["cell"], row["arc"], row["edge"]));
        }
    }
    let tolerance: serde_json::Value = serde_json::from_str(&read(&folder.join("tolerance.json"))).unwrap();
    let tolerated = tolerance["tolerated_mv"].as_f64().unwrap();
    eprintln!("inferred: {:.3} mV by hand at {}, {tolerated:.3} mV written", LIMIT / steepest.0, steepest.1);
    assert!((tolerated - LIMIT / steepest.0).abs() < 1e-9);
    let written = format!("{} {} {}", tolerance["cell"].as_str().unwrap(), tolerance["arc"].as_str().unwrap(), tolerance["edge"].as_str().unwrap());
    assert_eq!(written, steepest.1);
}

#[test]
fn the_report_gives_the_bench_figure() {
    eprintln!("inferred: the report's largest difference and bound figure against the bench and the tables");
    let folder = build().join("lib/derates");
    let output = Command::new(env!("CARGO_BIN_EXE_zigringvth"))
        .args(["compare-derates", "--direct"])
        .arg(folder.join("derates.csv"))
        .arg("--inferred")
        .arg(folder.join("inferred.csv"))
        .arg("--netlist")
        .arg(build().join(format!("tt/{CELL}.spice")))
        .arg("--build")
        .arg(build())
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8(output.stdout).unwrap();
    let figure: f64 = stdout.trim().strip_prefix("worst_abs_error = ").expect("the figure line").parse().unwrap();

    let report = read(&build().join("reports/derates.md"));
    let after = |marker: &str| -> f64 {
        let start = report.find(marker).unwrap_or_else(|| panic!("the report has no `{marker}`")) + marker.len();
        report[start..].split(|c: char| c == ',' || c.is_whitespace()).next().unwrap().parse().unwrap()
    };
    let reported = after("The largest difference is ");
    eprintln!("inferred: bench {figure}, report {reported}");
    assert!((reported - figure).abs() <= 5e-6 + 5e-7);

    // Largest change of a per-point extreme, by hand
    let direct = rows(&folder.join("derates.csv"));
    let inferred = rows(&folder.join("inferred.csv"));
    let mut bound: f64 = 0.0;
    for d in &direct {
        let i = inferred
            .iter()
            .find(|i| i["state"] == d["state"] && i["cell"] == d["cell"] && i["arc"] == d["arc"] && i["edge"] == d["edge"])
            .expect("an inferred row for each direct one");
        bound = bound.max((number(i, "greatest") - number(d, "greatest")).abs()).max((number(i, "least") - number(d, "least")).abs());
    }
    let reported = after("move by up to ");
    eprintln!("inferred: bound change {bound:.6} by hand, {reported} reported");
    assert!((reported - bound).abs() <= 5e-6 + 5e-7);
}
