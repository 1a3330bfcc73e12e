// zigringvth command line

use anyhow::{Result, bail};
use clap::{Args, Parser, Subcommand};
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use zigringvth::benchmark;
use zigringvth::config::{Config, DEFAULT_CALIBRATION};
use zigringvth::flow;
use zigringvth::monitor::calibration::Calibration;
use zigringvth::monitor::{convergence, inversion_report, invert};
use zigringvth::report::write_file;
use zigringvth::setup::{Options, Setup};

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

impl Common {
    fn options(&self) -> Options {
        Options {
            config: self.config.clone(),
            jobs: self.jobs,
            build: self.build.clone(),
            no_cache: self.no_cache,
            ageing_a: None,
            ageing_times: None,
        }
    }

    fn aged_options(&self, ageing: &Ageing) -> Options {
        Options { ageing_a: ageing.ageing_a, ageing_times: ageing.ageing_times.clone(), ..self.options() }
    }

    /// A report file, by default under BUILD/reports
    fn report(&self, report: Option<PathBuf>, name: &str) -> PathBuf {
        report.unwrap_or_else(|| self.build.join("reports").join(name))
    }
}

/// Ageing inputs of the commands that write Liberty
#[derive(Args, Clone)]
struct Ageing {
    /// Ageing coefficient a of dVtp = a * t^(1/6), in V/s^(1/6) (default: the configuration's [ageing] a)
    #[arg(long, value_name = "VALUE", allow_hyphen_values = true)]
    ageing_a: Option<f64>,
    /// Stress times in seconds, comma-separated, such as 1e5,1e7,3.15e8 (default: the configuration's [ageing] times)
    #[arg(long, value_name = "LIST", value_delimiter = ',', allow_hyphen_values = true)]
    ageing_times: Option<Vec<f64>>,
}

#[derive(Subcommand)]
enum Commands {
    /// Run the main job: shift study, calibration check, acceptance, the Liberty step and the Yosys mapping check
    ///
    /// The Liberty step checks the lpflow cells' DC logic, characterises them, and writes the Liberty of the fresh
    /// and every ageing state with the derates and their OpenSTA scripts, and the derates from the shifts that the
    /// rings read at each state. The mapping check maps the isolation design onto the fresh Liberty with Yosys and
    /// proves it equal to its source.
    Flow {
        #[command(flatten)]
        common: Common,
        #[command(flatten)]
        ageing: Ageing,
        /// Calibration check: rebuild the whole grid (full), or simulate nine grid points against the periods
        /// stored in the calibration and refit those periods (sample)
        #[arg(long, value_enum, default_value = "full")]
        calibration_check: flow::CalibrationCheck,
    },
    /// Check and characterise the lpflow cells, and write the Liberty of the fresh and every ageing state
    ///
    /// The rings are simulated at each ageing state and read against the committed calibration, and the cells are
    /// characterised again at the split fit's shifts and at a ΔVtn probe of the last state. The derate table from
    /// those shifts and the derate slopes are written beside the direct table.
    Liberty {
        #[command(flatten)]
        common: Common,
        #[command(flatten)]
        ageing: Ageing,
    },
    /// Simulate the ring grid and write a calibration file with the single and the split fit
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
        /// Report file; the JSON record and the histograms are written beside it [default: BUILD/reports/inversion.md]
        #[arg(long)]
        report: Option<PathBuf>,
        /// Read the ring cell from this netlist in place of the kit's SPICE
        #[arg(long)]
        netlist: Option<PathBuf>,
        /// Draw the off-grid states with this seed in place of the configuration's
        #[arg(long)]
        seed: Option<u64>,
    },
    /// Infer (dVtp, dVtn) from three measured ring frequencies, with the single and the split fit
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
        /// Calibration file (default: the configuration's, or the built-in one)
        #[arg(long)]
        calibration: Option<PathBuf>,
        /// Flow configuration whose calibration file is read (default: the built-in configuration and calibration)
        #[arg(long)]
        config: Option<PathBuf>,
    },
    /// Write the inversion report of a signoff run, with the planted faults
    InversionReport {
        /// The signoff run folder of the ring configuration
        #[arg(long, default_value = "build/signoff/rings")]
        signoff: PathBuf,
        #[arg(long, default_value = "reports/inversion.md")]
        output: PathBuf,
    },
    /// Compare delvto with a gate-series source on single devices
    ShiftStudy {
        #[command(flatten)]
        common: Common,
        /// Report file [default: BUILD/reports/shift_method.md]
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Record ring periods at the grid corners for three time steps
    Convergence {
        #[command(flatten)]
        common: Common,
        /// Report file [default: BUILD/reports/ring_convergence.md]
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Time the ring grid and the cell tables without the cache, and write their sections of the report
    Benchmark {
        #[command(flatten)]
        common: Common,
        /// Part to run; a single part keeps the other part's section of the existing report
        #[arg(long, value_enum, default_value = "all")]
        part: benchmark::Part,
        /// Report file [default: BUILD/reports/benchmark.md]
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Study the ring geometries (k, m) and the calibrated span, and choose them
    Geometry {
        #[command(flatten)]
        common: Common,
        /// Study settings (default: the built-in one, flows/geometry.toml)
        #[arg(long)]
        study: Option<PathBuf>,
        /// Inversion error that the derate table tolerates, as the Liberty step writes it
        /// [default: BUILD/lib/derates/tolerance.json]
        #[arg(long)]
        tolerance: Option<PathBuf>,
        /// Record of every simulated period, from which the report can be rebuilt [default: BUILD/geometry/study.json]
        #[arg(long)]
        results: Option<PathBuf>,
        /// Report file; the figures are written beside it [default: BUILD/reports/geometry.md]
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Write the geometry report from a study record, without simulating
    GeometryReport {
        #[arg(long, default_value = "build/geometry/study.json")]
        results: PathBuf,
        /// Derate tolerance file whose error limit replaces the record's, as for a record written before the Liberty
        /// step wrote one; the choice is then checked again against that limit
        #[arg(long)]
        tolerance: Option<PathBuf>,
        #[arg(long, default_value = "reports/geometry.md")]
        output: PathBuf,
    },
    /// Map the isolation design onto a Liberty file with Yosys and prove it equal to its source
    Mapping {
        /// Liberty file whose cells the design is mapped onto
        #[arg(long)]
        liberty: PathBuf,
        #[arg(long, default_value = "tests/cases/isolation.v")]
        design: PathBuf,
        /// Folder for the script, the mapped netlist and the Yosys log
        #[arg(long, default_value = "build/mapping")]
        work: PathBuf,
    },
    /// Simulate a latch at every written setup, hold and pulse width, and print the failures and the worst push-out
    LatchConstraints {
        #[command(flatten)]
        common: Common,
        /// Netlist file holding the latch cell, such as the one signoff hands a bench
        #[arg(long)]
        netlist: PathBuf,
        /// Written Liberty file whose constraints are judged
        #[arg(long, conflicts_with = "corner", required_unless_present = "corner")]
        liberty: Option<PathBuf>,
        /// State whose written library is judged, as signoff names the corner (tt, age_1e7s)
        #[arg(long)]
        corner: Option<String>,
        #[arg(long, default_value = "sky130_fd_sc_hd__lpflow_inputisolatch_1")]
        cell: String,
        /// Report file; the JSON record is written beside it [default: BUILD/reports/latch_constraints.md]
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Write the Liberty report from a signoff run and the library record
    LibertyReport {
        /// Root of the project, which holds the signoff configurations
        #[arg(long, default_value = ".")]
        project: PathBuf,
        /// The signoff run folder of the lpflow configuration
        #[arg(long, default_value = "build/signoff/lpflow_plain")]
        signoff: PathBuf,
        /// JSON record of the written library
        #[arg(long, default_value = "build/lib/fresh/sky130_fd_sc_hd_lpflow__tt_025C_1v80.json")]
        record: PathBuf,
        #[arg(long, default_value = "build/lib/fresh/sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib")]
        library: PathBuf,
        #[arg(long, default_value = "reports/liberty.md")]
        output: PathBuf,
        /// Earlier report whose latch values are compared with the new ones [default: the output file]
        #[arg(long)]
        previous: Option<PathBuf>,
    },
    /// Compare the derates from ring-inferred shifts with the direct ones and print the worst absolute difference
    CompareDerates {
        /// Derate table of the direct states
        #[arg(long, default_value = "build/lib/derates/derates.csv")]
        direct: PathBuf,
        /// Derate table of the inferred shifts
        #[arg(long, default_value = "build/lib/derates/inferred.csv")]
        inferred: PathBuf,
        /// Fresh netlist of one cell, whose netlist at every state of both tables must carry that state's shifts
        #[arg(long)]
        netlist: PathBuf,
        /// Build folder that holds each state's netlists
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Serve jobs on stdin and stdout (started by the other commands)
    #[command(hide = true)]
    Worker,
}

/// The calibration named on the command line, by the configuration, or built in
fn user_calibration(calibration: Option<&Path>, config: Option<&Path>) -> Result<(Calibration, String)> {
    match (calibration, config) {
        (Some(path), _) => Ok((Calibration::read(path)?, path.display().to_string())),
        (None, Some(config)) => {
            let path = Config::load(Some(config))?.calibration.file;
            Ok((Calibration::read(&path)?, path.display().to_string()))
        }
        (None, None) => Ok((Calibration::parse(DEFAULT_CALIBRATION)?, "the built-in calibration".to_string())),
    }
}

fn invert_command(f0: f64, f1: f64, f2: f64, calibration: Option<&Path>, config: Option<&Path>) -> Result<()> {
    let (calibration, source) = user_calibration(calibration, config)?;
    let (t0, t12) = invert::periods(calibration.geometry.stages, f0, f1, f2)?;
    let reading = invert::read(&calibration, t0, t12);

    // print each fit's answer
    let mut refusals = Vec::new();
    match &reading.single {
        Ok(single) => {
            println!("single_dvtp_mv = {:.3}", single.dvtp * 1e3);
            println!("single_dvtn_mv = {:.3}", single.dvtn * 1e3);
            println!("single_starts_outside = {}", single.starts_outside);
        }
        Err(error) => refusals.push(format!("single fit: {error}")),
    }
    match &reading.split {
        Ok((half, split)) => {
            println!("split_half = {}", half.name());
            println!("split_dvtp_mv = {:.3}", split.dvtp * 1e3);
            println!("split_dvtn_mv = {:.3}", split.dvtn * 1e3);
            println!("split_starts_outside = {}", split.starts_outside);
        }
        Err(error) => refusals.push(format!("split fit: {error}")),
    }

    // fail when either fit refuses
    if !refusals.is_empty() {
        bail!(
            "F0 = {f0:e} Hz, F1 = {f1:e} Hz, F2 = {f2:e} Hz cannot be inverted with {source}:\n{}",
            refusals.join("\n")
        );
    }
    Ok(())
}

fn inversion_report_command(signoff: &Path, output: &Path) -> Result<()> {
    let (clean, faults) = inversion_report::load_signoff(signoff, Path::new("."))?;
    let calibration = Calibration::read(&clean.calibration)?;
    inversion_report::write(output, &clean, &calibration, Some(&faults))?;
    eprintln!("inversion report: wrote {} from {}", output.display(), signoff.display());
    Ok(())
}

fn mapping_command(liberty: &Path, design: &Path, work: &Path) -> Result<()> {
    let report = zigringvth::liberty::mapping::check(liberty, design, work)?;
    print!("{}", report.summary());
    Ok(())
}

/// Print an error as one chain of causes, with no backtrace, and exit 1
fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("error: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Commands::Worker => zigringvth::sim::pool::serve(),
        Commands::Flow { common, ageing, calibration_check } => {
            flow::flow(&common.aged_options(&ageing), calibration_check)
        }
        Commands::Liberty { common, ageing } => {
            let setup = Setup::new(&common.aged_options(&ageing))?;
            flow::liberty(&setup, &common.build)
        }
        Commands::Calibrate { common, output } => flow::calibrate(&Setup::to_calibrate(&common.options())?, output.as_deref()),
        Commands::Accept { common, calibration, report, netlist, seed } => {
            let mut setup = Setup::new(&common.options())?;
            if let Some(netlist) = netlist {
                if !netlist.is_file() {
                    bail!("netlist {} does not exist", netlist.display());
                }
                setup.kit.netlist = Some(netlist);
            }
            if let Some(seed) = seed {
                eprintln!("acceptance: off-grid states drawn with seed {seed}");
                setup.config.set_acceptance_seed(seed);
            }
            let path = setup.calibration_path(calibration.as_deref());
            let plan = setup.plan()?;
            flow::accept(&setup, &plan, &path, &common.report(report, "inversion.md"))
        }
        Commands::Invert { f0, f1, f2, calibration, config } => {
            invert_command(f0, f1, f2, calibration.as_deref(), config.as_deref())
        }
        Commands::InversionReport { signoff, output } => inversion_report_command(&signoff, &output),
        Commands::ShiftStudy { common, report } => {
            let setup = Setup::new(&common.options())?;
            flow::shift_study(&setup, &common.report(report, "shift_method.md")).map(|_| ())
        }
        Commands::Convergence { common, report } => {
            let report = common.report(report, "ring_convergence.md");
            let setup = Setup::new(&common.options())?;
            let plan = setup.plan()?;
            let cases = convergence::run(&plan, &setup.pool, &setup.config.grid_values())?;
            write_file(
                &report,
                &convergence::markdown(&cases, &setup.config.rule(), &setup.config.geometry, &setup.run_line()?),
            )?;
            eprintln!("convergence: report in {}", report.display());
            Ok(())
        }
        Commands::Geometry { common, study, tolerance, results, report } => {
            let results = results.unwrap_or_else(|| common.build.join("geometry").join("study.json"));
            let tolerance = tolerance.unwrap_or_else(|| zigringvth::inferred::tolerance_json(&common.build));
            let report = common.report(report, "geometry.md");
            let setup = Setup::new(&common.options())?;
            flow::geometry(&setup, study.as_deref(), &tolerance, &results, &report)
        }
        Commands::GeometryReport { results, tolerance, output } => {
            let mut record = zigringvth::geometry::record::StudyRun::read_json(&results)?;
            if let Some(tolerance) = tolerance {
                let limits = Path::new(zigringvth::geometry::record::RING_LIMITS);
                let limit = zigringvth::geometry::record::ErrorLimit::read(&tolerance, limits)?;
                record.limit = Some(zigringvth::geometry::record::ErrorLimit { applied_after: true, ..limit });
            }
            zigringvth::geometry::report::write(&output, &record)?;
            eprintln!("geometry report: wrote {} from {}", output.display(), results.display());
            Ok(())
        }
        Commands::Mapping { liberty, design, work } => mapping_command(&liberty, &design, &work),
        Commands::CompareDerates { direct, inferred, netlist, build } => {
            let comparison = zigringvth::inferred::bench::compare_files(&direct, &inferred)?;
            let checked = zigringvth::inferred::bench::check_netlists(&netlist, &build, &direct, &inferred)?;
            eprintln!("compare-derates: {} carries the shifts of both tables at {checked} states", netlist.display());
            eprintln!("compare-derates: {}", comparison.describe());
            print!("{}", comparison.figures());
            Ok(())
        }
        Commands::LatchConstraints { common, netlist, liberty, corner, cell, report } => {
            let setup = Setup::new(&common.options())?;
            let liberty = match (liberty, corner) {
                (Some(path), _) => path,
                (None, Some(corner)) => zigringvth::liberty::lpflow::corner_library(&setup.config, &corner, &common.build)?,
                (None, None) => anyhow::bail!("name the library by --liberty or --corner"),
            };
            let report = common.report(report, "latch_constraints.md");
            let record = zigringvth::liberty::latch_bench::run(&setup, &netlist, &liberty, &cell, &report)?;
            print!("{}", zigringvth::liberty::latch_bench::figures(&record)?);
            Ok(())
        }
        Commands::LibertyReport { project, signoff, record, library, output, previous } => {
            let previous = previous.unwrap_or_else(|| output.clone());
            zigringvth::liberty::report::run(&zigringvth::liberty::report::Paths {
                project,
                signoff,
                record,
                library,
                output,
                previous,
            })
        }
        Commands::Benchmark { common, part, report } => {
            benchmark::command(&common.options(), part, &common.report(report, "benchmark.md"))
        }
    }
}
