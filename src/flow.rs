// Flow steps

use crate::accept;
use crate::cache::Cache;
use crate::calibration::Calibration;
use crate::config::Config;
use crate::invert;
use crate::inversion_report;
use crate::kit::Kit;
use crate::pool::Pool;
use crate::report::{run_line, write_file};
use crate::ring::RingPlan;
use crate::shift::study;
use crate::spice::Session;
use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};
use std::time::Instant;

/// The small isolation design that Yosys maps onto every written library
pub const ISOLATION_DESIGN: &str = "tests/cases/isolation.v";

/// Options that every simulating command shares
#[derive(Debug, Clone)]
pub struct Options {
    pub config: Option<PathBuf>,
    pub jobs: Option<usize>,
    pub build: PathBuf,
    pub no_cache: bool,
}

/// What a simulating command works with
pub struct Setup {
    pub config: Config,
    pub kit: Kit,
    pub pool: Pool,
    pub ngspice: String,
    pub command: String,
}

impl Setup {
    pub fn new(options: &Options) -> Result<Setup> {
        let config = Config::load(options.config.as_deref())?;
        let kit = Kit::locate()?;
        let ngspice = Session::start()?.version()?;
        let cache = if options.no_cache {
            None
        } else {
            Some(Cache::open(&options.build.join("cache"), &ngspice)?)
        };
        let workers = options.jobs.unwrap_or_else(Pool::default_workers);
        let pool = Pool::new(workers, cache, &options.build.join("run"))?;
        let command = std::env::args()
            .enumerate()
            .map(|(i, a)| if i == 0 { "zigringvth".to_string() } else { a })
            .collect::<Vec<_>>()
            .join(" ");
        Ok(Setup { config, kit, pool, ngspice, command })
    }

    pub fn run_line(&self) -> String {
        run_line(&self.command, &self.ngspice, self.pool.workers)
    }

    /// Ring pilots: each kind's fresh period sets the time step of its later runs
    pub fn plan(&self) -> Result<RingPlan> {
        RingPlan::new(
            &self.kit,
            &self.config.geometry,
            self.config.rule(),
            self.config.ring.step_divisor,
            &self.pool,
        )
    }

    pub fn calibration_path(&self, path: Option<&Path>) -> PathBuf {
        path.map(Path::to_path_buf).unwrap_or_else(|| self.config.calibration.file.clone())
    }
}

/// Run the Id–Vg study and refuse any choice but the gate-series source, which the decks are built with
pub fn shift_study(setup: &Setup, report: &Path) -> Result<study::Method> {
    let result = study::run(&setup.kit, &setup.pool)?;
    write_file(report, &result.markdown(&setup.run_line()))?;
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
        &setup.config,
        plan,
        &setup.pool,
        &committed,
        &calibration.display().to_string(),
        &setup.run_line(),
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
    let grid = accept::run_grid(&setup.config, &plan, &setup.pool)?;
    let calibration = accept::calibrate(&setup.config, &grid, "zigringvth calibrate", &setup.run_line())?;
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
pub fn geometry(setup: &Setup, study: Option<&Path>, results: &Path, report: &Path) -> Result<()> {
    let study = crate::geometry::StudyConfig::load(study)?;
    let record = crate::geometry::run_study(setup, &study)?;
    record.write_json(results)?;
    eprintln!("geometry: record in {}", results.display());

    let findings = crate::geometry_report::write(report, &record)?;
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

/// The main job
pub fn flow(options: &Options) -> Result<()> {
    let started = Instant::now();
    let setup = Setup::new(options)?;
    let reports = options.build.join("reports");

    eprintln!("step 1: shift-method study");
    shift_study(&setup, &reports.join("shift_method.md"))?;

    eprintln!("step 2: ring pilots and grid");
    let plan = setup.plan()?;
    let grid = accept::run_grid(&setup.config, &plan, &setup.pool)?;

    eprintln!("step 3: calibration rebuilt from the grid");
    let committed_path = setup.calibration_path(None);
    let file_name = committed_path.file_name().context("calibration file has no name")?;
    let rebuilt_path = options.build.join("calibration").join(file_name);
    let rebuilt = accept::calibrate(&setup.config, &grid, "zigringvth flow", &setup.run_line())?;
    rebuilt.write(&rebuilt_path)?;
    let committed = Calibration::read(&committed_path)?;
    let agreement = accept::calibration_agreement(&setup.config, &grid, &committed, &rebuilt)?;
    eprintln!(
        "calibration: committed and rebuilt invert the grid within {:.4} mV of each other, single and split fit \
         (limit {:.1} mV)",
        agreement * 1e3,
        accept::AGREEMENT_LIMIT * 1e3
    );
    accept::check_agreement(agreement, &committed_path)?;

    eprintln!("step 4: acceptance states against the committed calibration");
    accept(&setup, &plan, &committed_path, &reports.join("inversion.md"))?;

    eprintln!("step 5: DC logic check, characterisation and the fresh Liberty");
    crate::lpflow::fresh(&setup, &options.build)?;

    eprintln!("step 6: Yosys mapping of the isolation design onto the fresh Liberty");
    let library = crate::lpflow::fresh_library_path(&options.build);
    let mapping = crate::mapping::check(&library, Path::new(ISOLATION_DESIGN), &options.build.join("mapping"))?;
    eprint!("{}", mapping.summary());

    eprintln!(
        "flow: done in {:.0} s. Ageing states, their Liberty files and derates, extraction and the OpenSTA path check \
         are not built yet (see signoff/pending).",
        started.elapsed().as_secs_f64()
    );
    Ok(())
}
