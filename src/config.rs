// Flow configuration

use crate::monitor::accept::AcceptanceSet;
use crate::monitor::calibration::{Calibration, Domain, Geometry};
use crate::sim::period::PeriodRule;
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

pub const DEFAULT: &str = include_str!("../flows/default.toml");

/// The committed calibration that the built-in configuration names, built in so `invert` works from any folder
pub const DEFAULT_CALIBRATION: &str = include_str!("../calibration/sky130_tt_1v80_n11_k10_m30.toml");

/// Longest stress time of an ageing state, in seconds (about 317 years)
pub const MAX_STRESS_TIME: f64 = 1e10;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub geometry: Geometry,
    pub grid: GridConfig,
    pub ring: RingConfig,
    pub acceptance: AcceptanceConfig,
    pub ageing: AgeingConfig,
    pub calibration: CalibrationConfig,
    pub liberty: LibertyConfig,
    /// Domain of the named calibration, read at load
    #[serde(skip)]
    calibrated_domain: Option<Domain>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridConfig {
    pub min: f64,
    pub max: f64,
    pub points: usize,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RingConfig {
    pub discard: usize,
    pub average: usize,
    pub spread: f64,
    pub max_periods: usize,
    pub step_divisor: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct AcceptanceConfig {
    pub states: usize,
    pub seed: u64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct AgeingConfig {
    pub a: f64,
    pub times: Vec<f64>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CalibrationConfig {
    pub file: PathBuf,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LibertyConfig {
    pub cells: Vec<String>,
    /// Cells whose plain netlist comes from the kit's CDL
    pub cdl: Vec<String>,
    /// Refinement limits: points per table axis and rounds
    pub max_points: usize,
    pub max_rounds: usize,
}

impl LibertyConfig {
    pub fn sources(&self) -> Vec<(String, crate::charz::netlist::Source)> {
        use crate::charz::netlist::Source;
        self.cells
            .iter()
            .map(|c| (c.clone(), if self.cdl.contains(c) { Source::KitCdl } else { Source::KitSpice }))
            .collect()
    }

    pub fn limits(&self) -> crate::charz::refine::Limits {
        crate::charz::refine::Limits {
            max_points_1: self.max_points,
            max_points_2: self.max_points,
            max_rounds: self.max_rounds,
        }
    }
}

/// Parse a TOML file, or the built-in text when no file is named; also say where it came from
pub fn load_toml<T: serde::de::DeserializeOwned>(path: Option<&Path>, built_in: &str, name: &str) -> Result<(T, String)> {
    let (text, origin) = match path {
        Some(path) => (
            std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?,
            path.display().to_string(),
        ),
        None => (built_in.to_string(), name.to_string()),
    };
    let value = toml::from_str(&text).with_context(|| format!("parsing {origin}"))?;
    Ok((value, origin))
}

impl Config {
    /// The built-in configuration, or a file, with its ageing states held to its calibration's domain
    pub fn load(path: Option<&Path>) -> Result<Config> {
        let (mut config, origin): (Config, String) = load_toml(path, DEFAULT, "the built-in configuration")?;
        config.check().with_context(|| format!("in {origin}"))?;

        // Read the calibration's domain and hold the section's states to it
        let domain = config.read_domain(path.is_none()).with_context(|| format!("in {origin}"))?;
        config.calibrated_domain = Some(domain);
        config
            .checked_states(config.ageing.a, &config.ageing.times)
            .context("in the [ageing] section")
            .with_context(|| format!("in {origin}"))?;
        Ok(config)
    }

    /// The configuration for the command that writes its calibration, which need not exist yet; its ageing
    /// states are left unread
    pub fn load_to_calibrate(path: Option<&Path>) -> Result<Config> {
        let (config, origin): (Config, String) = load_toml(path, DEFAULT, "the built-in configuration")?;
        config.check().with_context(|| format!("in {origin}"))?;
        Ok(config)
    }

    /// Domain of the calibration file, or of the built-in copy when the built-in configuration runs outside the project
    fn read_domain(&self, built_in: bool) -> Result<Domain> {
        let file = &self.calibration.file;
        let calibration = if built_in && !file.is_file() {
            Calibration::parse(DEFAULT_CALIBRATION).context("the built-in calibration is not valid")?
        } else {
            Calibration::read(file).context("in the [calibration] section")?
        };
        Ok(calibration.domain())
    }

    /// The domain in which the rings can read a state
    pub fn calibrated_domain(&self) -> Domain {
        self.calibrated_domain.expect("the calibration is read at load")
    }

    /// Ageing states of a law and times, each inside the calibrated domain
    fn checked_states(&self, a: f64, times: &[f64]) -> Result<Vec<AgeingState>> {
        let states = ageing_states(a, times)?;
        let domain = self.calibrated_domain();
        for state in &states {
            if !(domain.tp_min..=domain.tp_max).contains(&state.dvtp) {
                bail!(
                    "the state {} has ΔVtp = {:.3} mV, beyond the {} of {:+.1} to {:+.1} mV, so the rings could not \
                     read it",
                    state.name,
                    state.dvtp * 1e3,
                    domain.what,
                    domain.tp_min * 1e3,
                    domain.tp_max * 1e3
                );
            }
        }
        Ok(states)
    }

    fn check(&self) -> Result<()> {
        let g = &self.geometry;
        if g.stages < 3 || g.stages % 2 == 0 {
            bail!("geometry.stages must be odd and at least 3, not {}", g.stages);
        }
        if g.k == 0 || g.m == 0 {
            bail!("geometry.k and geometry.m must be at least 1");
        }
        if !(g.vdd > 0.0 && g.vdd <= 1.95) {
            bail!("geometry.vdd {} V is outside (0, 1.95] V", g.vdd);
        }
        if self.grid.points < 3 || !(self.grid.min < self.grid.max) {
            bail!("grid needs at least 3 points and min < max");
        }
        if self.grid.points < 5 || self.grid.points.is_multiple_of(2) {
            bail!(
                "grid.points must be odd and at least 5, so that each half of the split fit has 3 rows, not {}",
                self.grid.points
            );
        }
        let r = &self.ring;
        if r.average < 2 || r.max_periods < r.discard + r.average || !(r.spread > 0.0) || !(r.step_divisor >= 1.0) {
            bail!("ring rule is inconsistent: {r:?}");
        }
        if self.acceptance.states == 0 {
            bail!("acceptance.states must be at least 1");
        }
        let liberty = &self.liberty;
        if liberty.cells.is_empty() {
            bail!("liberty.cells names no cell");
        }
        if let Some(cell) = liberty.cdl.iter().find(|c| !liberty.cells.contains(c)) {
            bail!("liberty.cdl names {cell}, which liberty.cells does not list");
        }
        if liberty.max_points < 2 || liberty.max_rounds == 0 {
            bail!("liberty.max_points must be at least 2 and liberty.max_rounds at least 1");
        }
        ageing_states(self.ageing.a, &self.ageing.times).context("in the [ageing] section")?;
        Ok(())
    }

    pub fn grid_values(&self) -> Vec<f64> {
        let n = self.grid.points;
        (0..n)
            .map(|i| {
                let value = self.grid.min + (self.grid.max - self.grid.min) * i as f64 / (n - 1) as f64;
                (value * 1e6).round() / 1e6
            })
            .collect()
    }

    pub fn rule(&self) -> PeriodRule {
        PeriodRule {
            discard: self.ring.discard,
            average: self.ring.average,
            spread: self.ring.spread,
            max_periods: self.ring.max_periods,
        }
    }

    /// Draw the off-grid acceptance states with another seed
    pub fn set_acceptance_seed(&mut self, seed: u64) {
        self.acceptance.seed = seed;
    }

    /// The acceptance states' grid, draw and ageing shifts
    pub fn acceptance_set(&self) -> AcceptanceSet {
        AcceptanceSet {
            grid: self.grid_values(),
            count: self.acceptance.states,
            seed: self.acceptance.seed,
            ageing: self.ageing_shifts(),
        }
    }

    /// Ageing shifts dVtp = a * t^(1/6), with dVtn = 0
    pub fn ageing_shifts(&self) -> Vec<(f64, f64)> {
        self.ageing.times.iter().map(|&t| (t, self.ageing.a * t.powf(1.0 / 6.0))).collect()
    }

    /// Take the ageing coefficient or the stress times from the command line in place of the [ageing] section
    pub fn set_ageing(&mut self, a: Option<f64>, times: Option<&[f64]>) -> Result<()> {
        // Check each option alone
        let a_option = a.map(|a| format!("--ageing-a {a:e}"));
        let times_option = times.map(|times| {
            let list = times.iter().map(|t| format!("{t:e}")).collect::<Vec<_>>().join(",");
            format!("--ageing-times {list}")
        });
        if let (Some(a), Some(option)) = (a, &a_option) {
            check_coefficient(a).context(option.clone())?;
        }
        if let (Some(times), Some(option)) = (times, &times_option) {
            check_times(times).context(option.clone())?;
        }

        // Check the states they make, naming every option that took part
        let options: Vec<String> = [a_option, times_option].into_iter().flatten().collect();
        if options.is_empty() {
            return Ok(());
        }
        let a = a.unwrap_or(self.ageing.a);
        let times = times.map_or_else(|| self.ageing.times.clone(), <[f64]>::to_vec);
        self.checked_states(a, &times).context(options.join(" with "))?;
        self.ageing.a = a;
        self.ageing.times = times;
        Ok(())
    }

    /// The aged states of the [ageing] section, in the order of its times; the fresh state is not among them
    pub fn ageing_states(&self) -> Vec<AgeingState> {
        ageing_states(self.ageing.a, &self.ageing.times).expect("the [ageing] section was checked at load")
    }
}

/// One ageing state: stress time, and the shifts that the NBTI law gives for it
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct AgeingState {
    /// Folder, corner and file suffix, such as age_1e7s
    pub name: String,
    pub seconds: f64,
    /// Threshold shifts in volts, each a rise in magnitude
    pub dvtp: f64,
    pub dvtn: f64,
}

/// Name of the state at a stress time: age_1e7s, age_3p15e8s
pub fn state_name(seconds: f64) -> String {
    let text = format!("{seconds:e}").replace('.', "p");
    format!("age_{text}s")
}

/// States dVtp = a * t^(1/6), dVtn = 0, with a bad law, time or shift refused before anything runs
pub fn ageing_states(a: f64, times: &[f64]) -> Result<Vec<AgeingState>> {
    check_coefficient(a)?;
    check_times(times)?;
    let mut states = Vec::new();
    for &seconds in times {
        let state = AgeingState { name: state_name(seconds), seconds, dvtp: a * seconds.powf(1.0 / 6.0), dvtn: 0.0 };
        if !state.dvtp.is_finite() {
            bail!(
                "the state {} has ΔVtp = {} V, which is not a finite number, so no netlist can be written for it",
                state.name,
                state.dvtp
            );
        }
        states.push(state);
    }
    Ok(states)
}

fn check_coefficient(a: f64) -> Result<()> {
    if !(a.is_finite() && a > 0.0) {
        bail!("the ageing coefficient a = {a} V/s^(1/6) must be a positive number");
    }
    Ok(())
}

fn check_times(times: &[f64]) -> Result<()> {
    if times.is_empty() {
        bail!("no stress time is given, so there is no ageing state");
    }
    let mut names: Vec<String> = Vec::new();
    for &seconds in times {
        if !(seconds.is_finite() && seconds > 0.0) {
            bail!("the stress time {seconds} s must be a positive number; the fresh state (t = 0) is always made");
        }
        if seconds > MAX_STRESS_TIME {
            bail!(
                "the stress time {seconds:e} s is beyond the limit of {MAX_STRESS_TIME:e} s (about 317 years), far \
                 past any product lifetime that the NBTI law is meant for"
            );
        }
        let name = state_name(seconds);
        if names.contains(&name) {
            bail!("the stress time {seconds} s is given twice (state {name})");
        }
        names.push(name);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::monitor::accept::acceptance_states;
    use crate::monitor::states::{State, in_last_interval};

    #[test]
    fn default_configuration_loads() {
        let config = Config::load(None).unwrap();
        assert_eq!(config.geometry.k, 10);
        let grid = config.grid_values();
        assert_eq!(grid.len(), 9);
        assert_eq!(grid[0], -0.1);
        assert_eq!(grid[4], 0.0);
        assert_eq!(grid[8], 0.1);
    }

    #[test]
    fn built_in_calibration_is_the_one_the_configuration_names() {
        let config = Config::load(None).unwrap();
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(&config.calibration.file);
        assert_eq!(std::fs::read_to_string(path).unwrap(), DEFAULT_CALIBRATION);
    }

    #[test]
    fn ageing_states_are_named_by_their_time() {
        eprintln!("config: ageing states of the default section, by hand");
        let states = Config::load(None).unwrap().ageing_states();
        let names: Vec<&str> = states.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["age_1e5s", "age_1e7s", "age_3p15e8s"]);

        // 2 mV * (1e7)^(1/6) = 2 mV * 14.678 = 29.36 mV
        assert!((states[1].dvtp - 0.029356).abs() < 2e-6, "{states:?}");
        assert_eq!(states[1].dvtn, 0.0);
    }

    #[test]
    fn bad_ageing_inputs_are_refused() {
        eprintln!("config: non-positive a, negative, zero, repeated and missing times");
        for a in [0.0, -2e-3, f64::NAN, f64::INFINITY] {
            let error = ageing_states(a, &[1e7]).unwrap_err().to_string();
            assert!(error.contains("must be a positive number"), "{error}");
        }
        for time in [-1.0, 0.0, f64::NAN] {
            let error = ageing_states(2e-3, &[1e5, time]).unwrap_err().to_string();
            assert!(error.contains("stress time"), "{error}");
        }
        let error = ageing_states(2e-3, &[1e7, 1e5, 1e7]).unwrap_err().to_string();
        assert!(error.contains("given twice (state age_1e7s)"), "{error}");
        assert!(ageing_states(2e-3, &[]).is_err());
    }

    #[test]
    fn command_line_ageing_replaces_the_section() {
        eprintln!("config: --ageing-a and --ageing-times in place of the [ageing] section");
        let built_in = Config::load(None).unwrap();
        let mut config = built_in.clone();
        config.set_ageing(None, None).unwrap();
        assert_eq!(config.ageing_states(), built_in.ageing_states());

        // 3 mV * (1e6)^(1/6) = 3 mV * 10 = 30 mV
        config.set_ageing(Some(3e-3), Some(&[1e6, 2e6])).unwrap();
        let states = config.ageing_states();
        assert_eq!(states.iter().map(|s| s.name.as_str()).collect::<Vec<_>>(), ["age_1e6s", "age_2e6s"]);
        assert!((states[0].dvtp - 0.030).abs() < 1e-12, "{states:?}");
        assert_eq!(config.ageing_shifts()[0], (1e6, states[0].dvtp));

        // the smallest positive values pass
        let mut config = built_in.clone();
        config.set_ageing(Some(f64::MIN_POSITIVE), Some(&[f64::MIN_POSITIVE])).unwrap();
        assert_eq!(config.ageing_states().len(), 1);
    }

    #[test]
    fn bad_command_line_ageing_names_its_option() {
        eprintln!("config: refused --ageing-a and --ageing-times, each named in the error");
        let built_in = Config::load(None).unwrap();
        for a in [0.0, -2e-3, f64::NAN] {
            let mut config = built_in.clone();
            let error = format!("{:#}", config.set_ageing(Some(a), None).unwrap_err());
            assert!(error.starts_with("--ageing-a ") && error.contains("must be a positive number"), "{error}");
        }
        for (times, says) in [
            (vec![1e5, 0.0], "--ageing-times 1e5,0e0: the stress time 0 s"),
            (vec![-1e5], "--ageing-times -1e5: the stress time -100000 s"),
            (vec![1e7, 1e7], "--ageing-times 1e7,1e7: the stress time 10000000 s is given twice"),
            (vec![], "--ageing-times : no stress time"),
        ] {
            let mut config = built_in.clone();
            let error = format!("{:#}", config.set_ageing(Some(3e-3), Some(&times)).unwrap_err());
            assert!(error.starts_with(says), "{error}");
        }

        // a bad a is named even beside bad times
        let mut config = built_in.clone();
        let error = format!("{:#}", config.set_ageing(Some(0.0), Some(&[0.0])).unwrap_err());
        assert!(error.starts_with("--ageing-a 0e0"), "{error}");
    }

    /// Error chain of the built-in configuration with these ageing options
    fn ageing_refusal(a: Option<f64>, times: Option<&[f64]>) -> String {
        let mut config = Config::load(None).unwrap();
        format!("{:#}", config.set_ageing(a, times).unwrap_err())
    }

    #[test]
    fn ageing_states_stay_inside_the_calibrated_domain() {
        eprintln!("config: ΔVtp of 101.9 and 102.1 mV against the ±102 mV domain of the built-in calibration");
        let built_in = Config::load(None).unwrap();
        let domain = built_in.calibrated_domain();
        assert!((domain.tp_max - 0.102).abs() < 1e-12 && (domain.tp_min + 0.102).abs() < 1e-12, "{domain:?}");

        // (1e6 s)^(1/6) = 10, so a = 10.19 mV/s^(1/6) gives 101.9 mV
        let mut config = built_in.clone();
        config.set_ageing(Some(0.01019), Some(&[1e6])).unwrap();
        assert!((config.ageing_states()[0].dvtp - 0.1019).abs() < 1e-9);

        let error = ageing_refusal(Some(0.01021), Some(&[1e6]));
        assert!(
            error.starts_with(
                "--ageing-a 1.021e-2 with --ageing-times 1e6: the state age_1e6s has ΔVtp = 102.100 mV, beyond the \
                 calibrated domain of -102.0 to +102.0 mV, so the rings could not read it"
            ),
            "{error}"
        );

        // a alone, against the section's last time, (3.15e8 s)^(1/6) = 26.08
        built_in.clone().set_ageing(Some(0.0039), None).unwrap();
        let error = ageing_refusal(Some(0.0040), None);
        assert!(error.starts_with("--ageing-a 4e-3: the state age_3p15e8s has ΔVtp = 104.339 mV"), "{error}");
    }

    #[test]
    fn infinite_shift_is_refused() {
        eprintln!("config: a = 1e308 V/s^(1/6), whose shift overflows");
        let error = format!("{:#}", ageing_states(1e308, &[1e6]).unwrap_err());
        assert!(error.contains("the state age_1e6s has ΔVtp = inf V, which is not a finite number"), "{error}");
        let error = ageing_refusal(Some(1e308), None);
        assert!(error.starts_with("--ageing-a 1e308: the state age_1e5s has ΔVtp = inf V"), "{error}");
        let error = ageing_refusal(Some(1e308), Some(&[1e6]));
        assert!(error.starts_with("--ageing-a 1e308 with --ageing-times 1e6: the state age_1e6s"), "{error}");
    }

    #[test]
    fn stress_time_is_held_to_its_limit() {
        eprintln!("config: stress times of 9.9e9, 1e10 and 1e11 s");
        let error = ageing_refusal(None, Some(&[1e5, 1e11]));
        assert!(
            error.starts_with("--ageing-times 1e5,1e11: the stress time 1e11 s is beyond the limit of 1e10 s"),
            "{error}"
        );
        let error = ageing_refusal(Some(1e-4), Some(&[1e11]));
        assert!(error.starts_with("--ageing-times 1e11: the stress time 1e11 s"), "{error}");

        // 2 mV * (9.9e9)^(1/6) = 2 mV * 46.34 = 92.7 mV, inside the domain
        let mut config = Config::load(None).unwrap();
        config.set_ageing(None, Some(&[9.9e9, MAX_STRESS_TIME])).unwrap();
        assert!((config.ageing_states()[0].dvtp - 0.09268).abs() < 1e-5, "{:?}", config.ageing_states());

        // below the limit, but 2.3 mV * 46.34 = 106.6 mV lies outside the domain
        let error = ageing_refusal(Some(2.3e-3), Some(&[9.9e9]));
        assert!(error.contains("the state age_9p9e9s has ΔVtp = 106.578 mV"), "{error}");
    }

    #[test]
    fn ageing_section_is_held_to_the_same_limits() {
        eprintln!("config: [ageing] sections past the domain, overflowing and past the time limit");
        let dir = std::env::temp_dir().join(format!("zigringvth-config-ageing-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let file = dir.join("ageing.toml");
        let section = "a = 2e-3\ntimes = [1e5, 1e7, 3.15e8]";
        for (replacement, says) in [
            ("a = 0.01021\ntimes = [1e6]", "the state age_1e6s has ΔVtp = 102.100 mV, beyond the calibrated domain"),
            ("a = 1e308\ntimes = [1e6]", "the state age_1e6s has ΔVtp = inf V"),
            ("a = 2e-3\ntimes = [1e11]", "the stress time 1e11 s is beyond the limit of 1e10 s"),
        ] {
            std::fs::write(&file, DEFAULT.replace(section, replacement)).unwrap();
            let error = format!("{:#}", Config::load(Some(&file)).unwrap_err());
            assert!(error.starts_with(&format!("in {}: in the [ageing] section: {says}", file.display())), "{error}");
        }
        std::fs::write(&file, DEFAULT.replace(section, "a = 0.01019\ntimes = [1e6]")).unwrap();
        assert!(Config::load(Some(&file)).is_ok());
    }

    #[test]
    fn unreadable_calibration_fails_the_configuration() {
        eprintln!("config: a file configuration naming a missing and a garbled calibration");
        let dir = std::env::temp_dir().join(format!("zigringvth-config-calibration-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let file = dir.join("calibration.toml");
        let named = "file = \"calibration/sky130_tt_1v80_n11_k10_m30.toml\"";
        let garbled = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/calibration_garbled.toml");
        for calibration in [dir.join("missing.toml"), garbled] {
            std::fs::write(&file, DEFAULT.replace(named, &format!("file = {:?}", calibration.display().to_string())))
                .unwrap();
            let error = format!("{:#}", Config::load(Some(&file)).unwrap_err());
            assert!(
                error.starts_with(&format!("in {}: in the [calibration] section: ", file.display()))
                    && error.contains(&calibration.display().to_string()),
                "{error}"
            );

            eprintln!("config: the command that writes the calibration loads it all the same");
            assert!(Config::load_to_calibrate(Some(&file)).is_ok());
        }
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn ageing_shifts_match_a_hand_calculation() {
        let config = Config::load(None).unwrap();
        let shifts = config.ageing_shifts();

        // 2 mV * (1e7)^(1/6) = 2 mV * 14.678 = 29.36 mV
        assert!((shifts[1].1 - 0.029356).abs() < 2e-6, "{shifts:?}");
        assert!((shifts[2].1 - 0.052).abs() < 5e-4, "{shifts:?}");
    }

    #[test]
    fn acceptance_states_include_the_named_ones() {
        let config = Config::load(None).unwrap();
        let states = acceptance_states(&config.acceptance_set());
        assert_eq!(states.len(), 20 + 1 + 3);
        assert_eq!(states[20].2, State { dvtp: 0.0, dvtn: 0.0 });
        assert!(states[21..].iter().all(|s| s.2.dvtn == 0.0 && s.2.dvtp > 0.0));
        let grid = config.grid_values();
        let last = states[..20].iter().filter(|s| in_last_interval(s.2, &grid, &grid)).count();
        assert!(last >= 4, "{last} states in a last interval");
    }

    #[test]
    fn default_seed_draws_the_reported_states() {
        eprintln!("config: off-grid states of the built-in seed");
        let config = Config::load(None).unwrap();
        assert_eq!(config.acceptance.seed, crate::monitor::states::DEFAULT_SEED);

        // random 01, 10 and 20 of the committed inversion report, in mV to three places
        let states = acceptance_states(&config.acceptance_set());
        for (index, dvtp, dvtn) in [(0, -64.546, 55.779), (9, -47.741, 85.183), (19, -37.929, -80.302)] {
            let state = states[index].2;
            assert_eq!(states[index].0, format!("random {:02}", index + 1));
            assert!((state.dvtp * 1e3 - dvtp).abs() < 5e-4 && (state.dvtn * 1e3 - dvtn).abs() < 5e-4, "{state:?}");
        }
    }

    #[test]
    fn another_seed_draws_other_states() {
        eprintln!("config: off-grid states of two other seeds");
        let built_in = Config::load(None).unwrap();
        let default_states = acceptance_states(&built_in.acceptance_set());
        let draw = |seed: u64| {
            let mut config = built_in.clone();
            config.set_acceptance_seed(seed);
            assert_eq!(config.acceptance_set().seed, seed);
            acceptance_states(&config.acceptance_set())
        };
        let (first, second) = (draw(1), draw(2));
        assert_eq!(first.len(), default_states.len());
        for (index, ((a, b), c)) in first.iter().zip(&second).zip(&default_states).take(20).enumerate() {
            assert!(a.2 != b.2 && a.2 != c.2 && b.2 != c.2, "state {index}: {a:?} {b:?} {c:?}");
        }

        // Only the off-grid draw changes
        assert_eq!(first[20..], default_states[20..]);
        assert_eq!(draw(built_in.acceptance.seed), default_states);
    }

    #[test]
    fn garbled_and_unknown_keys_fail() {
        let dir = std::env::temp_dir().join(format!("zigringvth-config-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let bad = dir.join("bad.toml");
        std::fs::write(&bad, DEFAULT.replace("stages = 11", "stages = 12")).unwrap();
        assert!(Config::load(Some(&bad)).is_err());
        for points in ["points = 8", "points = 3"] {
            std::fs::write(&bad, DEFAULT.replace("points = 9", points)).unwrap();
            let error = format!("{:#}", Config::load(Some(&bad)).unwrap_err());
            assert!(error.contains("split fit"), "{error}");
        }
        std::fs::write(&bad, DEFAULT.replace("points = 9", "points = 5")).unwrap();
        assert!(Config::load(Some(&bad)).is_ok());
        std::fs::write(&bad, format!("{DEFAULT}\n[extra]\nx = 1\n")).unwrap();
        assert!(Config::load(Some(&bad)).is_err());
        std::fs::write(&bad, "geometry = [").unwrap();
        assert!(Config::load(Some(&bad)).is_err());
        assert!(Config::load(Some(&dir.join("missing.toml"))).is_err());
    }
}
