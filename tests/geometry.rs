// Geometry study code on the committed calibration's periods

use zigringvth::config::Config;
use zigringvth::geometry::record::{ErrorLimit, GeometryRun, GridRun, SpanRun, StateRun, StudyConfig, StudyRun, Timing};
use zigringvth::geometry::{choice, orthogonality, report};
use zigringvth::kit::{Kit, RING_CELL};
use zigringvth::monitor::calibration::Calibration;
use zigringvth::monitor::grid::{sample_points, t0_t12};
use zigringvth::monitor::invert;
use zigringvth::monitor::states::State;

/// Rows and columns of the 9×9 grid kept in the 5×5 sub-grid (±100, ±50 and 0 mV)
const SUB_GRID: [usize; 5] = [0, 2, 4, 6, 8];

/// Rows and columns of the flow's nine-point calibration sample (±100 and 0 mV)
const SAMPLE: [usize; 3] = [0, 4, 8];

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = std::env::temp_dir().join(format!("zigringvth-it-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn committed() -> Calibration {
    let file = Config::load(None).unwrap().calibration.file;
    Calibration::read(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(file)).unwrap()
}

/// The stored periods on some rows and the same columns of the grid
fn stored_grid(calibration: &Calibration, indices: &[usize]) -> GridRun {
    GridRun {
        tp: indices.iter().map(|&i| calibration.tp[i]).collect(),
        tn: indices.iter().map(|&j| calibration.tn[j]).collect(),
        periods: indices.iter().map(|&i| indices.iter().map(|&j| calibration.periods[i][j]).collect()).collect(),
    }
}

/// Stored grid points on an odd row and an odd column, which lie off every line of the sub-grid
fn off_sub_grid_states(calibration: &Calibration) -> Vec<StateRun> {
    let odd: Vec<usize> = (1..calibration.tp.len()).step_by(2).collect();
    odd.iter()
        .flat_map(|&i| {
            odd.iter().map(move |&j| StateRun {
                truth: State { dvtp: calibration.tp[i], dvtn: calibration.tn[j] },
                periods: calibration.periods[i][j],
            })
        })
        .collect()
}

/// A made-up derate tolerance of 9 mV under the 10 mV inversion limit
fn limit() -> ErrorLimit {
    ErrorLimit {
        mv: 9.0,
        inversion_mv: 10.0,
        derate_limit: 0.02,
        tolerated_mv: 9.0,
        tolerance_file: "none".into(),
        tolerance_run: "a made-up tolerance of tests/geometry.rs".into(),
        applied_after: false,
    }
}

/// A one-geometry study record built from the stored periods, with the choice and span the study would make
fn stored_record(calibration: &Calibration) -> StudyRun {
    let kit = Kit::locate().unwrap();
    let geometry = &calibration.geometry;
    let grid = stored_grid(calibration, &SUB_GRID);
    let acceptance = off_sub_grid_states(calibration);
    let span = calibration.tp[calibration.tp.len() - 1];
    let study = StudyConfig {
        k: vec![geometry.k],
        m: vec![geometry.m],
        grid_points: SUB_GRID.len(),
        wide_span: span,
        wide_points: SAMPLE.len(),
        spans: vec![span],
        acceptance_states: acceptance.len(),
    };
    let mut record = StudyRun {
        generator: "tests/geometry.rs".into(),
        run: calibration.run.clone(),
        vdd: kit.nominal_voltage().unwrap(),
        vdd_source: "nom_voltage in the header of the kit's tt Liberty".into(),
        cell_area_um2: kit.cell_area(RING_CELL).unwrap(),
        stages: geometry.stages,
        seed: 0,
        study,
        geometries: vec![GeometryRun {
            k: geometry.k,
            m: geometry.m,
            grid: grid.clone(),
            acceptance: acceptance.clone(),
            wide: stored_grid(calibration, &SAMPLE),
        }],
        chosen: None,
        spans: Vec::new(),
        timing: Timing::default(),
        limit: Some(limit()),
    };

    // Choose as the study does, and give the chosen geometry its one span
    let figures = choice::geometry_figures(&record).unwrap();
    if choice::choose_geometry(&figures, &limit()).is_some() {
        record.chosen = Some((geometry.k, geometry.m));
        record.spans.push(SpanRun { span, grid, acceptance });
    }
    record
}

#[test]
fn sample_is_the_flow_calibration_sample() {
    eprintln!("geometry: the 3×3 map holds exactly the nine points of the flow's calibration sample");
    let calibration = committed();
    let mut points: Vec<(usize, usize)> =
        SAMPLE.iter().flat_map(|&i| SAMPLE.iter().map(move |&j| (i, j))).collect();
    points.sort();
    let mut flow = sample_points(calibration.tp.len(), calibration.tn.len());
    flow.sort();
    assert_eq!(points, flow);
    assert_eq!(calibration.tp.len(), 9, "the sub-grid takes every other row and column of a 9×9 grid");
}

#[test]
fn fit_split_and_choice_on_the_stored_sub_grid() {
    eprintln!("geometry: fit, split and choice on the 5×5 sub-grid of the stored periods, 16 off-grid grid points");
    let calibration = committed();
    let record = stored_record(&calibration);
    assert_eq!(record.vdd, calibration.geometry.vdd, "nominal voltage of the kit's tt header");
    let findings = report::findings(&record).unwrap();
    let figures = &findings.geometries[0];
    let fitted = &figures.grid.calibration;
    assert_eq!(fitted.tp, [-0.1, -0.05, 0.0, 0.05, 0.1]);
    assert_eq!(fitted.split.row, 2);
    let inversion = &figures.grid.inversion;
    let mv = |value: Option<f64>| value.map_or("unsolved".to_string(), |v| format!("{v:.3}"));
    eprintln!(
        "  k = {}, m = {}: worst single fit {} / {} mV, split fit {} / {} mV, {} of {} unsolved, chosen {:?}",
        figures.k,
        figures.m,
        mv(inversion.single_mv.0),
        mv(inversion.single_mv.1),
        mv(inversion.split_mv.0),
        mv(inversion.split_mv.1),
        inversion.unsolved,
        inversion.states,
        record.chosen
    );
    assert_eq!((inversion.states, inversion.unsolved), (16, 0));
    assert!(figures.grid.check.is_ok(), "{:?}", figures.grid.check);
    let geometry = (calibration.geometry.k, calibration.geometry.m);
    assert_eq!(record.chosen, Some(geometry), "the only geometry solves every state within the split-fit limit");

    // Compare the fit's angle at (0, 0) with the finite-difference one of the same grid
    let fit = orthogonality::angle_deg(
        fitted.t0.gradient(0.0, 0.0),
        fitted.t0.value(0.0, 0.0),
        fitted.t12.gradient(0.0, 0.0),
        fitted.t12.value(0.0, 0.0),
    )
    .unwrap();
    let reach = &figures.grid.reach;
    let centre = reach.angle[reach.origin.0][reach.origin.1];
    eprintln!("  angle at (0, 0): {fit:.2}° from the fit, {centre:.2}° by differences on the sub-grid");
    assert!((fit - centre).abs() < 2.0, "{fit} against {centre}");
    assert!(fit > 20.0 && fit < 80.0, "{fit}");

    // Compare the propagated error at (0, 0) with readings of the periods moved by the noise
    let run = record.geometry(figures.k, figures.m).unwrap();
    let centre = run.grid.periods[run.grid.tp.len() / 2][run.grid.tn.len() / 2];
    let (by_jacobian_tp, by_jacobian_tn) = choice::propagated_at(fitted, centre, record.stages, (0.0, 0.0)).unwrap();
    let read = |periods: [f64; 3]| {
        let (t0, t12) = t0_t12(record.stages, &periods).unwrap();
        invert::invert(fitted, t0, t12).unwrap()
    };
    let plain = read(centre);
    let mut by_reading: (f64, f64) = (0.0, 0.0);
    for signs in 0..8 {
        let moved: [f64; 3] = std::array::from_fn(|ring| {
            let sign = if signs & (1 << ring) == 0 { 1.0 } else { -1.0 };
            centre[ring] * (1.0 + sign * choice::PERIOD_NOISE)
        });
        let solution = read(moved);
        by_reading.0 = by_reading.0.max((solution.dvtp - plain.dvtp).abs());
        by_reading.1 = by_reading.1.max((solution.dvtn - plain.dvtn).abs());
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
}

#[test]
fn reach_and_angles_on_the_nine_point_sample() {
    eprintln!("geometry: reach map of the nine sample points against the committed fit's angle at (0, 0)");
    let calibration = committed();
    let record = stored_record(&calibration);
    let findings = report::findings(&record).unwrap();
    let wide = &findings.geometries[0].wide;
    assert_eq!((wide.tp.len(), wide.tn.len(), wide.origin), (3, 3, (1, 1)));
    for (i, row) in wide.angle.iter().enumerate() {
        let cells: Vec<String> = row
            .iter()
            .zip(&wide.readable[i])
            .map(|(angle, readable)| format!("{angle:.1}°{}", if *readable { "" } else { " unreadable" }))
            .collect();
        eprintln!("  ΔVtp {:+.0} mV: {}", wide.tp[i] * 1e3, cells.join(", "));
    }

    // The central difference over ±100 mV is exact for a quadratic, so it must land near the 9×9 fit's angle
    let fit = orthogonality::angle_deg(
        calibration.t0.gradient(0.0, 0.0),
        calibration.t0.value(0.0, 0.0),
        calibration.t12.gradient(0.0, 0.0),
        calibration.t12.value(0.0, 0.0),
    )
    .unwrap();
    let centre = wide.angle[1][1];
    eprintln!("  angle at (0, 0): {fit:.2}° from the committed fit, {centre:.2}° by differences on the sample");
    assert!((fit - centre).abs() < 2.0, "{fit} against {centre}");
    assert!(wide.det[1][1] != 0.0 && wide.readable[1][1]);
}

#[test]
fn report_sections_and_figures_of_the_stored_record() {
    eprintln!("geometry: report sections and figures of the stored-period record");
    let calibration = committed();
    let record = stored_record(&calibration);
    let dir = scratch("geometry-report");
    let path = dir.join("reports/geometry.md");
    let findings = report::write(&path, &record).unwrap();
    let text = std::fs::read_to_string(&path).unwrap();
    let name = format!("k = {}, m = {}", calibration.geometry.k, calibration.geometry.m);
    let mut parts: Vec<String> = vec!["## Choice".into(), "## Reach".into(), format!("### Reach of {name}")];
    parts.push("## Run".into());
    if findings.chosen.is_some() {
        parts.push(format!("## Calibrated span of {name}"));
        parts.push("### Angles on the ±100 mV grid".into());
    }
    for part in &parts {
        assert!(text.contains(part.as_str()), "the report lacks {part}");
    }
    for figure in ["geometry_iso_lines.svg", "geometry_angles.svg"] {
        assert!(std::fs::read_to_string(dir.join("reports").join(figure)).unwrap().starts_with("<svg"), "{figure}");
    }
    eprintln!("  report in {}", path.display());
}

#[test]
fn record_reads_back_exactly() {
    eprintln!("geometry: study record of the stored periods written and read back");
    let record = stored_record(&committed());
    let results = scratch("geometry-record").join("study.json");
    record.write_json(&results).unwrap();
    assert_eq!(StudyRun::read_json(&results).unwrap(), record);
}

#[test]
fn a_record_without_an_error_limit_gets_no_report() {
    eprintln!("geometry: a record that names no error limit is refused, and one whose limit changes the choice too");
    let mut record = stored_record(&committed());
    record.limit = None;
    let error = report::findings(&record).err().expect("no limit, no report").to_string();
    eprintln!("geometry: refused with: {error}");
    assert!(error.contains("error limit"), "{error}");

    // A limit under the geometry's own error makes the record's choice disagree with the rule
    let mut record = stored_record(&committed());
    assert!(record.chosen.is_some());
    record.limit = Some(ErrorLimit { mv: 0.001, ..limit() });
    assert!(report::findings(&record).is_err());
}
