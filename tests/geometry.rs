// Geometry study on a small grid against ngspice

use std::path::Path;
use zigringvth::flow;
use zigringvth::geometry::record::StudyRun;
use zigringvth::geometry::{choice, orthogonality, report};
use zigringvth::monitor::calibration::Calibration;
use zigringvth::monitor::invert;
use zigringvth::setup::{Options, Setup};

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
    let options = Options { config: None, jobs: None, build: dir.clone(), no_cache: false };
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
    let findings = report::findings(&record).unwrap();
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

    // Compare the propagated error at (0, 0) with readings of the periods moved by the noise
    let figures = &findings.geometries[0];
    let run = record.geometry(figures.k, figures.m).unwrap();
    let centre = run.grid.periods[run.grid.tp.len() / 2][run.grid.tn.len() / 2];
    let calibration = &figures.grid.calibration;
    let (by_jacobian_tp, by_jacobian_tn) =
        choice::propagated_at(calibration, centre, record.stages, (0.0, 0.0)).unwrap();
    let read = |periods: [f64; 3]| {
        let (t0, t12) = zigringvth::monitor::grid::t0_t12(record.stages, &periods).unwrap();
        invert::invert(calibration, t0, t12).unwrap()
    };
    let plain = read(centre);
    let mut by_reading: (f64, f64) = (0.0, 0.0);
    for signs in 0..8 {
        let moved: [f64; 3] = std::array::from_fn(|ring| {
            let sign = if signs & (1 << ring) == 0 { 1.0 } else { -1.0 };
            centre[ring] * (1.0 + sign * choice::PERIOD_NOISE)
        });
        let solution = read(moved);
        by_reading = (by_reading.0.max((solution.dvtp - plain.dvtp).abs()), by_reading.1.max((solution.dvtn - plain.dvtn).abs()));
    }
    eprintln!(
        "  propagated error at (0, 0): {:.3} / {:.3} mV by the Jacobian, {:.3} / {:.3} mV by reading moved periods",
        by_jacobian_tp * 1e3,
        by_jacobian_tn * 1e3,
        by_reading.0 * 1e3,
        by_reading.1 * 1e3
    );
    assert!((by_jacobian_tp / by_reading.0 - 1.0).abs() < 0.05, "{by_jacobian_tp} against {}", by_reading.0);
    assert!((by_jacobian_tn / by_reading.1 - 1.0).abs() < 0.05, "{by_jacobian_tn} against {}", by_reading.1);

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
