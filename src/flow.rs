// Flow steps

use crate::geometry::record::{ErrorLimit, RING_LIMITS, StudyConfig};
use crate::geometry::study::run_study;
use crate::inferred;
use crate::liberty::{lpflow, mapping};
use crate::monitor::calibration::Calibration;
use crate::monitor::ring::RingPlan;
use crate::monitor::shift_study as study;
use crate::monitor::{accept, grid, inversion_report, invert};
use crate::report::write_file;
use crate::setup::{Options, Setup};
use anyhow::{Context, Result, bail};
use std::path::Path;
use std::time::Instant;

/// Run the Id–Vg study and refuse any choice but the gate-series source, which the decks are built with
pub fn shift_study(setup: &Setup, report: &Path) -> Result<study::Method> {
    let result = study::run(&setup.kit, &setup.pool)?;
    write_file(report, &result.markdown(&setup.run_line()?))?;
    eprintln!("shift study: report in {}", report.display());
    let method = result.selected()?;
    if method != study::Method::GateSeries {
        bail!("the shift study selected {method:?}, but the ring decks are built with the gate-series source");
    }
    Ok(method)
}

/// The acceptance run: report, histograms and a JSON record beside it, figures on stdout
pub fn accept(setup: &Setup, plan: &RingPlan, calibration: &Path, report: &Path) -> Result<()> {
    let committed = Calibration::read(calibration)?;
    let acceptance = accept::run_acceptance(
        &setup.config.acceptance_set(),
        plan,
        &setup.pool,
        &committed,
        &calibration.display().to_string(),
        &setup.run_line()?,
    )?;
    acceptance.write_json(&report.with_extension("json"))?;
    inversion_report::write(report, &acceptance, &committed, None)?;
    eprintln!("acceptance: report in {}", report.display());
    print!("{}", acceptance.figures());
    Ok(())
}

/// Simulate the grid and fit both calibrations
pub fn calibrate(setup: &Setup, output: Option<&Path>) -> Result<()> {
    let output = setup.calibration_path(output);
    let plan = setup.plan()?;
    let grid = grid::run_grid(&setup.config.grid_values(), &plan, &setup.pool)?;
    let calibration = grid::calibrate(&setup.config.geometry, &grid, "zigringvth calibrate", &setup.run_line()?)?;
    invert::check_calibration(&calibration).map_err(|e| anyhow::anyhow!("new calibration: {e}"))?;
    calibration.write(&output)?;
    let (gap_t0, gap_t12) = calibration.seam_gap();
    eprintln!(
        "calibrate: wrote {} (split halves differ by {:.1} fs in T0 and {:.1} fs in T12 on the shared row)",
        output.display(),
        gap_t0 * 1e6,
        gap_t12 * 1e6
    );
    Ok(())
}

/// Run the geometry study, keep its record and write its report
pub fn geometry(setup: &Setup, study: Option<&Path>, tolerance: &Path, results: &Path, report: &Path) -> Result<()> {
    let study = StudyConfig::load(study)?;
    let limit = ErrorLimit::read(tolerance, Path::new(RING_LIMITS))?;
    eprintln!(
        "geometry: a geometry may err by up to {:.2} mV, the smaller of the {:.0} mV inversion limit and the {:.2} mV \
         that the derate table tolerates",
        limit.mv,
        limit.inversion_mv,
        limit.tolerated_mv
    );
    let record = run_study(setup, &study, &limit)?;
    record.write_json(results)?;
    eprintln!("geometry: record in {}", results.display());

    let findings = crate::geometry::report::write(report, &record)?;
    eprintln!("geometry: report in {}", report.display());

    // Keep every geometry's calibration beside the record
    let folder = results.parent().unwrap_or(Path::new(".")).join("calibration");
    for figures in &findings.geometries {
        let supply = format!("{:.2}", record.vdd).replace('.', "v");
        let path = folder.join(format!("sky130_tt_{supply}_n{}_k{}_m{}.toml", record.stages, figures.k, figures.m));
        figures.grid.calibration.write(&path)?;
    }
    eprintln!("geometry: calibrations in {}", folder.display());
    Ok(())
}

/// The Liberty step: characterise every state, then the derates from ring-inferred shifts, and write them together
pub fn liberty(setup: &Setup, build: &Path) -> Result<()> {
    let run = setup.run_line()?;

    // Read the pending list and the derate limit before anything is simulated
    let pending = Path::new(lpflow::PENDING);
    lpflow::check_pending(&[], pending)?;
    let limit = inferred::locked_limit(Path::new(inferred::LIMITS), inferred::SPEC_ROW)?;

    let states = lpflow::characterise_states(setup, build)?;
    let direct = lpflow::derate_table(&states)?;

    let started = Instant::now();
    let inferred = inferred::run(setup, build, &states, &direct, limit, &run)?;
    eprintln!("liberty: the rings and cells at the inferred shifts took {:.0} s", started.elapsed().as_secs_f64());

    let extra = inferred::extra(&inferred, &direct)?;
    lpflow::write(build, &states, &run, pending, &extra)?;
    Ok(())
}

/// How the flow checks the committed calibration
#[derive(Debug, Clone, Copy, PartialEq, Eq, clap::ValueEnum)]
pub enum CalibrationCheck {
    /// Rebuild the calibration from the whole grid and compare the two inversions
    Full,
    /// Simulate nine grid points against the stored periods and refit the stored periods
    Sample,
}

/// Rebuild the calibration from the whole grid and require it to invert the grid as the committed one does
fn full_check(setup: &Setup, plan: &RingPlan, committed_path: &Path, build: &Path) -> Result<()> {
    let grid = grid::run_grid(&setup.config.grid_values(), plan, &setup.pool)?;

    eprintln!("step 3: calibration rebuilt from the grid");
    let file_name = committed_path.file_name().context("calibration file has no name")?;
    let rebuilt_path = build.join("calibration").join(file_name);
    let rebuilt = grid::calibrate(&setup.config.geometry, &grid, "zigringvth flow", &setup.run_line()?)?;
    rebuilt.write(&rebuilt_path)?;
    let committed = Calibration::read(committed_path)?;
    let agreement = grid::calibration_agreement(&grid, &committed, &rebuilt)?;
    eprintln!(
        "calibration: committed and rebuilt invert the grid within {:.4} mV of each other, single and split fit \
         (limit {:.1} mV)",
        agreement * 1e3,
        grid::AGREEMENT_LIMIT * 1e3
    );
    grid::check_agreement(agreement, committed_path)
}

/// Simulate the sample points against the stored periods, then refit the stored periods
fn sample_check(setup: &Setup, plan: &RingPlan, committed_path: &Path) -> Result<()> {
    let committed = Calibration::read(committed_path)?;
    grid::check_layout(&committed, &setup.config.geometry, &setup.config.grid_values(), committed_path)?;
    let sample = grid::run_sample(&committed, plan, &setup.pool)?;

    eprintln!("step 3: calibration sample and refit of the stored periods");
    let worst = grid::check_sample(&committed, &sample, committed_path)?;
    eprintln!(
        "calibration: {} ring periods at {} grid points, largest relative difference from the stored ones {worst:.1e} \
         (limit {:e})",
        3 * sample.len(),
        sample.len(),
        grid::SAMPLE_LIMIT
    );
    let stored = grid::stored_grid(&committed);
    let refit = grid::calibrate(&committed.geometry, &stored, "zigringvth flow", &setup.run_line()?)?;
    grid::check_refit(&committed, &refit, committed_path)?;
    eprintln!(
        "calibration: the stored periods refit to the committed coefficients within {:e} of each",
        grid::REFIT_LIMIT
    );
    Ok(())
}

/// The main job
pub fn flow(options: &Options, check: CalibrationCheck) -> Result<()> {
    let started = Instant::now();
    let setup = Setup::new(options)?;
    let reports = options.build.join("reports");

    eprintln!("step 1: shift-method study");
    shift_study(&setup, &reports.join("shift_method.md"))?;

    let rings = match check {
        CalibrationCheck::Full => "grid",
        CalibrationCheck::Sample => "the nine-point sample of the calibration grid",
    };
    eprintln!("step 2: ring pilots and {rings}");
    let plan = setup.plan()?;
    let committed_path = setup.calibration_path(None);
    match check {
        CalibrationCheck::Full => full_check(&setup, &plan, &committed_path, &options.build)?,
        CalibrationCheck::Sample => sample_check(&setup, &plan, &committed_path)?,
    }

    eprintln!("step 4: acceptance states against the committed calibration");
    accept(&setup, &plan, &committed_path, &reports.join("inversion.md"))?;

    eprintln!(
        "step 5: DC logic check, characterisation and the Liberty of the fresh and every ageing state, and the \
         derates from ring-inferred shifts"
    );
    let rings_done = started.elapsed().as_secs_f64();
    eprintln!("flow: the rings took {rings_done:.0} s");
    liberty(&setup, &options.build)?;
    eprintln!("flow: the Liberty step took {:.0} s", started.elapsed().as_secs_f64() - rings_done);

    eprintln!("step 6: Yosys mapping of the isolation design onto the fresh Liberty");
    let library = lpflow::fresh_library_path(&options.build);
    let mapped = mapping::check(&library, Path::new(mapping::ISOLATION_DESIGN), &options.build.join("mapping"))?;
    eprint!("{}", mapped.summary());

    eprintln!(
        "flow: done in {:.0} s. Extraction and the OpenSTA path check are not built yet (see signoff/pending).",
        started.elapsed().as_secs_f64()
    );
    Ok(())
}
