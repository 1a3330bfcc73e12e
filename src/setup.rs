// Command set-up

use crate::config::Config;
use crate::kit::Kit;
use crate::monitor::ring::RingPlan;
use crate::report::run_line;
use crate::sim::cache::Cache;
use crate::sim::pool::Pool;
use crate::sim::session::Session;
use anyhow::Result;
use std::path::{Path, PathBuf};

/// Options that every simulating command shares
#[derive(Debug, Clone)]
pub struct Options {
    pub config: Option<PathBuf>,
    pub jobs: Option<usize>,
    pub build: PathBuf,
    pub no_cache: bool,
    /// Ageing coefficient and stress times from the command line, in place of the configuration's
    pub ageing_a: Option<f64>,
    pub ageing_times: Option<Vec<f64>>,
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
        let mut config = Config::load(options.config.as_deref())?;
        config.set_ageing(options.ageing_a, options.ageing_times.as_deref())?;
        Setup::with_config(options, config)
    }

    /// Set up the command that writes the configuration's calibration, which need not exist yet
    pub fn to_calibrate(options: &Options) -> Result<Setup> {
        Setup::with_config(options, Config::load_to_calibrate(options.config.as_deref())?)
    }

    fn with_config(options: &Options, config: Config) -> Result<Setup> {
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

    pub fn run_line(&self) -> Result<String> {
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
