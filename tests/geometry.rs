// Geometry study on a small grid against ngspice

use std::path::Path;
use zigringvth::calibration::Calibration;
use zigringvth::flow::{self, Options, Setup};
use zigringvth::geometry::StudyRun;
use zigringvth::geometry_report;
use zigringvth::orthogonality;

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = std::env::temp_dir().join(format!("zigringvth-it-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

#[test]
fn small_study_simulates_chooses_and_reports() {
    eprintln!("geometry: k = 20 with m = 30 and 40, 5×5 grids and a 3×3 reach map");

    // SAFETY: set before any worker starts, to the same value in every test
    unsafe { std::env::set_var("ZIGRINGVTH_EXE", env!("CARGO_BIN_EXE_zigringvth")) };
    let dir = scratch("geometry");
    let options = Options { config: None, jobs: Some(3), build: dir.clone(), no_cache: false };
    let setup = Setup::new(&options).unwrap();
    let study = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/geometry_small.toml");
    let (results, report) = (dir.join("geometry/study.json"), dir.join("reports/geometry.md"));
    flow::geometry(&setup, Some(&study), &results, &report).unwrap();

    // Read the record back
    let record = StudyRun::read_json(&results).unwrap();
    assert_eq!(record.vdd, 1.8, "nominal voltage of the kit's tt header");
    assert_eq!(record.geometries.len(), 2);
    assert_eq!(record.chosen, Some((20, 30)), "both solve every state, and m = 30 is the smaller ring");
    assert_eq!(record.spans.len(), 2);
    assert!(record.timing.runs_simulated > 0 && record.timing.periods_simulated > 0);
    for name in ["k20_m30", "k20_m40"] {
        let calibration = Calibration::read(dir.join(format!("geometry/calibration/sky130_tt_1v80_n11_{name}.toml")));
        assert_eq!(calibration.unwrap().tp.len(), 5, "{name}");
    }

    // Compare the fit's angle at (0, 0) with the finite-difference one of the same grid
    let findings = geometry_report::findings(&record).unwrap();
    for figures in &findings.geometries {
        let calibration = &figures.grid.calibration;
        let fit = orthogonality::angle_deg(
            calibration.t0.gradient(0.0, 0.0),
            calibration.t0.value(0.0, 0.0),
            calibration.t12.gradient(0.0, 0.0),
            calibration.t12.value(0.0, 0.0),
        )
        .unwrap();
        let reach = &figures.grid.reach;
        let centre = reach.angle[reach.tp.len() / 2][reach.tn.len() / 2];
        eprintln!("  k = {}, m = {}: angle at (0, 0) {fit:.2}° from the fit, {centre:.2}° by differences", figures.k, figures.m);
        assert!((fit - centre).abs() < 2.0, "{fit} against {centre}");
        assert!(fit > 20.0 && fit < 80.0, "{fit}");
    }

    // Check the report and its figures
    let text = std::fs::read_to_string(&report).unwrap();
    for part in ["## Choice", "## Reach", "### Reach of k = 20, m = 40", "## Calibrated span", "### Angles on the ±200 mV grid", "## Run"] {
        assert!(text.contains(part), "the report lacks {part}");
    }
    for figure in ["geometry_iso_lines.svg", "geometry_angles.svg"] {
        assert!(std::fs::read_to_string(dir.join("reports").join(figure)).unwrap().starts_with("<svg"), "{figure}");
    }
    eprintln!("  report in {}", report.display());
}
