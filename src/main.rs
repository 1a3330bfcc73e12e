// zigringvth command line

use anyhow::{Context, Result, bail};
use clap::{Args, Parser, Subcommand};
use std::path::{Path, PathBuf};
use std::time::Instant;
use zigringvth::accept::{self, run_line, write_file};
use zigringvth::cache::Cache;
use zigringvth::calibration::Calibration;
use zigringvth::config::Config;
use zigringvth::convergence;
use zigringvth::invert;
use zigringvth::kit::Kit;
use zigringvth::pool::Pool;
use zigringvth::ring::RingPlan;
use zigringvth::shift::study;
use zigringvth::spice::Session;

#[derive(Parser)]
#[command(
    name = "zigringvth",
    version,
    about = "Threshold shifts of a sky130 die from three ring oscillators, and ageing-aware Liberty"
)]
struct Cli {
    #[command(subcommand)]
    command: Commands,
}

#[derive(Args, Clone)]
struct Common {
    /// Flow configuration (default: the built-in one, flows/default.toml)
    #[arg(long)]
    config: Option<PathBuf>,
    /// Worker processes (default: one per core)
    #[arg(short = 'j', long)]
    jobs: Option<usize>,
    /// Build folder for the cache, run folders and reports
    #[arg(long, default_value = "build")]
    build: PathBuf,
    /// Simulate everything again, reading and writing no cache
    #[arg(long)]
    no_cache: bool,
}

#[derive(Subcommand)]
enum Commands {
    /// Run the main job: shift study, ring grid, calibration check and acceptance
    Flow(Common),
    /// Simulate the ring grid and write a calibration file
    Calibrate {
        #[command(flatten)]
        common: Common,
        /// Output file (default: the configuration's calibration file)
        #[arg(long)]
        output: Option<PathBuf>,
    },
    /// Simulate the acceptance states and read them against the committed calibration
    Accept {
        #[command(flatten)]
        common: Common,
        /// Calibration file (default: the configuration's)
        #[arg(long)]
        calibration: Option<PathBuf>,
        /// Report file
        #[arg(long, default_value = "build/reports/inversion.md")]
        report: PathBuf,
        /// Read the ring cell from this netlist in place of the kit's SPICE
        #[arg(long)]
        netlist: Option<PathBuf>,
    },
    /// Infer (dVtp, dVtn) from three measured ring frequencies
    Invert {
        /// Base ring frequency in Hz
        #[arg(long)]
        f0: f64,
        /// pMOS-scaled ring frequency in Hz
        #[arg(long)]
        f1: f64,
        /// nMOS-scaled ring frequency in Hz
        #[arg(long)]
        f2: f64,
        /// Calibration file (default: the configuration's)
        #[arg(long)]
        calibration: Option<PathBuf>,
        /// Flow configuration (default: the built-in one)
        #[arg(long)]
        config: Option<PathBuf>,
    },
    /// Compare delvto with a gate-series source on single devices
    ShiftStudy {
        #[command(flatten)]
        common: Common,
        #[arg(long, default_value = "build/reports/shift_method.md")]
        report: PathBuf,
    },
    /// Record ring periods at the grid corners for three time steps
    Convergence {
        #[command(flatten)]
        common: Common,
        #[arg(long, default_value = "build/reports/ring_convergence.md")]
        report: PathBuf,
    },
    /// Time the ring grid with one worker and with every core, without the cache
    Benchmark {
        #[command(flatten)]
        common: Common,
        #[arg(long, default_value = "build/reports/benchmark.md")]
        report: PathBuf,
    },
    /// Serve jobs on stdin and stdout (started by the other commands)
    #[command(hide = true)]
    Worker,
}

struct Setup {
    config: Config,
    kit: Kit,
    pool: Pool,
    ngspice: String,
    command: String,
}

fn context(common: &Common) -> Result<Setup> {
    let config = Config::load(common.config.as_deref())?;
    let kit = Kit::locate()?;
    let ngspice = Session::start()?.version()?;
    let cache = if common.no_cache {
        None
    } else {
        Some(Cache::open(&common.build.join("cache"), &ngspice)?)
    };
    let workers = common.jobs.unwrap_or_else(Pool::default_workers);
    let pool = Pool::new(workers, cache, &common.build.join("run"))?;
    let command = std::env::args()
        .enumerate()
        .map(|(i, a)| if i == 0 { "zigringvth".to_string() } else { a })
        .collect::<Vec<_>>()
        .join(" ");
    Ok(Setup { config, kit, pool, ngspice, command })
}

fn calibration_path(config: &Config, path: Option<&Path>) -> PathBuf {
    path.map(Path::to_path_buf).unwrap_or_else(|| config.calibration.file.clone())
}

fn plan(context: &Setup) -> Result<RingPlan> {
    RingPlan::new(
        &context.kit,
        &context.config.geometry,
        context.config.rule(),
        context.config.ring.step_divisor,
        &context.pool,
    )
}

fn run_line_of(context: &Setup) -> String {
    run_line(&context.command, &context.ngspice, context.pool.workers)
}

fn shift_study(context: &Setup, report: &Path) -> Result<study::Method> {
    let result = study::run(&context.kit, &context.pool)?;
    write_file(report, &result.markdown(&run_line_of(context)))?;
    eprintln!("shift study: report in {}", report.display());
    let method = result.selected()?;
    if method != study::Method::GateSeries {
        bail!("the shift study selected {method:?}, but the ring decks are built with the gate-series source");
    }
    Ok(method)
}

fn accept_step(context: &Setup, plan: &RingPlan, calibration: &Path, report: &Path) -> Result<()> {
    let committed = Calibration::read(calibration)?;
    let acceptance = accept::run_acceptance(&context.config, plan, &context.pool, &committed)?;
    write_file(
        report,
        &acceptance.markdown(&context.config, &calibration.display().to_string(), &run_line_of(context)),
    )?;
    eprintln!("acceptance: report in {}", report.display());
    print!("{}", acceptance.figures());
    Ok(())
}

fn flow(common: &Common) -> Result<()> {
    let started = Instant::now();
    let context = context(common)?;
    let reports = common.build.join("reports");

    eprintln!("step 1: shift-method study");
    shift_study(&context, &reports.join("shift_method.md"))?;

    eprintln!("step 2: ring pilots and grid");
    let plan = plan(&context)?;
    let grid = accept::run_grid(&context.config, &plan, &context.pool)?;

    eprintln!("step 3: calibration rebuilt from the grid");
    let committed_path = calibration_path(&context.config, None);
    let file_name = committed_path.file_name().context("calibration file has no name")?;
    let rebuilt_path = common.build.join("calibration").join(file_name);
    let rebuilt = accept::calibrate(&context.config, &grid, "zigringvth flow", &run_line_of(&context))?;
    if let Some(folder) = rebuilt_path.parent() {
        std::fs::create_dir_all(folder)?;
    }
    rebuilt.write(&rebuilt_path)?;
    let committed = Calibration::read(&committed_path)?;
    let agreement = accept::calibration_agreement(&context.config, &grid, &committed, &rebuilt)?;
    eprintln!(
        "calibration: committed and rebuilt invert the grid within {:.4} mV of each other (limit {:.1} mV)",
        agreement * 1e3,
        accept::AGREEMENT_LIMIT * 1e3
    );
    accept::check_agreement(agreement, &committed_path)?;

    eprintln!("step 4: acceptance states against the committed calibration");
    accept_step(&context, &plan, &committed_path, &reports.join("inversion.md"))?;

    eprintln!(
        "flow: done in {:.0} s. Ageing states, characterisation, Liberty and the timing checks are not built yet \
         (see signoff/pending).",
        started.elapsed().as_secs_f64()
    );
    Ok(())
}

fn calibrate(common: &Common, output: Option<&Path>) -> Result<()> {
    let context = context(common)?;
    let output = calibration_path(&context.config, output);
    let plan = plan(&context)?;
    let grid = accept::run_grid(&context.config, &plan, &context.pool)?;
    let calibration = accept::calibrate(&context.config, &grid, "zigringvth calibrate", &run_line_of(&context))?;
    invert::jacobian_sign_check(&calibration).map_err(|e| anyhow::anyhow!("new calibration: {e}"))?;
    if let Some(folder) = output.parent() {
        std::fs::create_dir_all(folder)?;
    }
    calibration.write(&output)?;
    eprintln!("calibrate: wrote {}", output.display());
    Ok(())
}

fn invert_command(f0: f64, f1: f64, f2: f64, calibration: Option<&Path>, config: Option<&Path>) -> Result<()> {
    let config = Config::load(config)?;
    let path = calibration_path(&config, calibration);
    let calibration = Calibration::read(&path)?;
    let (t0, t12) = invert::periods(calibration.geometry.stages, f0, f1, f2)?;
    match invert::invert(&calibration, t0, t12) {
        Ok(solution) => {
            println!("dvtp_mv = {:.3}", solution.dvtp * 1e3);
            println!("dvtn_mv = {:.3}", solution.dvtn * 1e3);
            Ok(())
        }
        Err(error) => bail!("F0 = {f0:e} Hz, F1 = {f1:e} Hz, F2 = {f2:e} Hz cannot be inverted: {error}"),
    }
}

fn benchmark(common: &Common, report: &Path) -> Result<()> {
    let mut common = common.clone();
    common.no_cache = true;
    let all = common.jobs.unwrap_or_else(Pool::default_workers);
    let mut rows = Vec::new();
    for workers in [1, all] {
        common.jobs = Some(workers);
        let context = context(&common)?;
        let plan = plan(&context)?;
        let started = Instant::now();
        let grid = accept::run_grid(&context.config, &plan, &context.pool)?;
        let wall = started.elapsed().as_secs_f64();
        let runs: usize = grid.periods.len() * grid.periods[0].len() * 3;
        rows.push((workers, wall, runs, grid.simulated_periods, run_line_of(&context)));
        eprintln!("benchmark: grid with {workers} workers in {wall:.0} s");
    }
    let mut text = String::from("# Ring grid benchmark\n\n");
    text.push_str(
        "The ring grid (81 states, three rings each) was simulated with the cache off, first with one worker \
         and then with one worker per core. The ring pilots ran before the timer started. The time per period \
         is the wall time times the worker count over every period simulated, discarded ones included, so it \
         also carries the start-up before the first crossing and the model load of each worker.\n\n",
    );
    text.push_str("| workers | ring runs | periods | wall time (s) | core time per run (s) | core time per period (s) |\n");
    text.push_str("|---|---|---|---|---|---|\n");
    for (workers, wall, runs, periods, _) in &rows {
        let core = wall * *workers as f64;
        text.push_str(&format!(
            "| {workers} | {runs} | {periods} | {wall:.0} | {:.2} | {:.3} |\n",
            core / *runs as f64,
            core / *periods as f64
        ));
    }
    text.push_str("\nRuns:\n\n");
    for (_, _, _, _, run) in &rows {
        text.push_str(&format!("- {run}\n"));
    }
    write_file(report, &text)
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    match cli.command {
        Commands::Worker => zigringvth::pool::serve(),
        Commands::Flow(common) => flow(&common),
        Commands::Calibrate { common, output } => calibrate(&common, output.as_deref()),
        Commands::Accept { common, calibration, report, netlist } => {
            let mut context = context(&common)?;
            if let Some(netlist) = netlist {
                if !netlist.is_file() {
                    bail!("netlist {} does not exist", netlist.display());
                }
                context.kit.netlist = Some(netlist);
            }
            let path = calibration_path(&context.config, calibration.as_deref());
            let plan = plan(&context)?;
            accept_step(&context, &plan, &path, &report)
        }
        Commands::Invert { f0, f1, f2, calibration, config } => {
            invert_command(f0, f1, f2, calibration.as_deref(), config.as_deref())
        }
        Commands::ShiftStudy { common, report } => {
            let context = context(&common)?;
            shift_study(&context, &report).map(|_| ())
        }
        Commands::Convergence { common, report } => {
            let context = context(&common)?;
            let plan = plan(&context)?;
            let cases = convergence::run(&plan, &context.pool, &context.config.grid_values())?;
            write_file(&report, &convergence::markdown(&cases, &context.config.rule(), &run_line_of(&context)))?;
            eprintln!("convergence: report in {}", report.display());
            Ok(())
        }
        Commands::Benchmark { common, report } => benchmark(&common, &report),
    }
}
