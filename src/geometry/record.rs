// Geometry study record

use crate::config::load_toml;
use crate::monitor::calibration::Geometry;
use crate::monitor::grid::surfaces;
use crate::monitor::states::State;
use crate::inferred::locked_limit;
use crate::inferred::slopes::Tolerance;
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::path::Path;

pub const DEFAULT_STUDY: &str = include_str!("../../flows/geometry.toml");

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StudyConfig {
    pub k: Vec<usize>,
    pub m: Vec<usize>,
    pub grid_points: usize,
    pub wide_span: f64,
    pub wide_points: usize,
    pub spans: Vec<f64>,
    pub acceptance_states: usize,
}

impl StudyConfig {
    /// The built-in study, or a file
    pub fn load(path: Option<&Path>) -> Result<StudyConfig> {
        let (study, origin): (StudyConfig, String) = load_toml(path, DEFAULT_STUDY, "the built-in study")?;
        study.check().with_context(|| format!("in {origin}"))?;
        Ok(study)
    }

    fn check(&self) -> Result<()> {
        if self.k.is_empty() || self.m.is_empty() || self.k.contains(&0) || self.m.contains(&0) {
            bail!("k and m each need at least one value, every one at least 1");
        }
        if self.grid_points < 5 || self.grid_points.is_multiple_of(2) {
            bail!("grid_points must be odd and at least 5 for the split fit, not {}", self.grid_points);
        }
        if self.wide_points < 3 || self.wide_points.is_multiple_of(2) {
            bail!("wide_points must be odd and at least 3, so that (0, 0) is a point, not {}", self.wide_points);
        }
        if !(self.wide_span > 0.0) || self.spans.iter().any(|s| !(*s > 0.0)) || self.spans.is_empty() {
            bail!("wide_span and every span must be positive, with at least one span");
        }
        if self.spans.windows(2).any(|w| w[0] >= w[1]) {
            bail!("spans must increase");
        }
        if self.acceptance_states == 0 {
            bail!("acceptance_states must be at least 1");
        }
        Ok(())
    }

    pub fn pairs(&self) -> Vec<(usize, usize)> {
        self.k.iter().flat_map(|&k| self.m.iter().map(move |&m| (k, m))).collect()
    }
}

/// Evenly spaced shifts from low to high, rounded to the microvolt
pub fn axis(low: f64, high: f64, points: usize) -> Vec<f64> {
    (0..points)
        .map(|i| {
            let value = low + (high - low) * i as f64 / (points - 1) as f64;
            (value * 1e6).round() / 1e6
        })
        .collect()
}

/// Simulated periods of the three rings, in seconds, over a square grid: periods[i][j] at (tp[i], tn[j])
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct GridRun {
    pub tp: Vec<f64>,
    pub tn: Vec<f64>,
    pub periods: Vec<Vec<[f64; 3]>>,
}

impl GridRun {
    /// T0 and T12 in ns over the grid
    pub fn surfaces(&self, stages: usize) -> Result<(Vec<Vec<f64>>, Vec<Vec<f64>>)> {
        if self.periods.len() != self.tp.len() || self.periods.iter().any(|row| row.len() != self.tn.len()) {
            bail!("a grid of the results is not shaped {} × {}", self.tp.len(), self.tn.len());
        }
        surfaces(stages, &self.periods)
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StateRun {
    pub truth: State,
    pub periods: [f64; 3],
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct GeometryRun {
    pub k: usize,
    pub m: usize,
    pub grid: GridRun,
    pub acceptance: Vec<StateRun>,
    pub wide: GridRun,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SpanRun {
    pub span: f64,
    pub grid: GridRun,
    pub acceptance: Vec<StateRun>,
}

#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct Timing {
    pub wall_seconds: f64,
    pub workers: usize,
    pub runs_simulated: usize,
    pub runs_cached: usize,
    pub periods_simulated: usize,
}

impl Timing {
    /// Wall time times workers over the periods simulated (discarded ones included), None when all came from the cache
    pub fn core_seconds_per_period(&self) -> Option<f64> {
        (self.periods_simulated > 0).then(|| self.wall_seconds * self.workers as f64 / self.periods_simulated as f64)
    }
}

/// Locked limits of the rings, relative to the project's root, and their rows on inversion errors
pub const RING_LIMITS: &str = "signoff/rings.limits.toml";
pub const INVERSION_ROWS: [&str; 4] =
    ["inversion_single_dvtp", "inversion_single_dvtn", "inversion_split_dvtp", "inversion_split_dvtn"];

/// Worst inversion error a geometry or span may have: the smaller of the specification's inversion limit and the
/// error that the derate table tolerates
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ErrorLimit {
    pub mv: f64,
    pub inversion_mv: f64,
    /// Largest difference between derates from inferred and from applied shifts that the specification allows
    pub derate_limit: f64,
    /// Error in both shifts that keeps every derate within its limit, the file it was read from and its run
    pub tolerated_mv: f64,
    pub tolerance_file: String,
    pub tolerance_run: String,
    /// Set by `geometry-report --tolerance` when the limit replaced the one the study ran with
    #[serde(default)]
    pub applied_after: bool,
}

impl ErrorLimit {
    pub fn new(inversion_mv: f64, tolerance: &Tolerance, file: &str) -> ErrorLimit {
        ErrorLimit {
            mv: inversion_mv.min(tolerance.tolerated_mv),
            inversion_mv,
            derate_limit: tolerance.limit,
            tolerated_mv: tolerance.tolerated_mv,
            tolerance_file: file.to_string(),
            tolerance_run: tolerance.run.clone(),
            applied_after: false,
        }
    }

    /// The limit from the derate tolerance file and the locked ring limits
    pub fn read(tolerance: &Path, ring_limits: &Path) -> Result<ErrorLimit> {
        let inversion_mv = INVERSION_ROWS
            .iter()
            .map(|row| locked_limit(ring_limits, row))
            .collect::<Result<Vec<f64>>>()?
            .into_iter()
            .fold(f64::INFINITY, f64::min);
        let read = Tolerance::read(tolerance)
            .with_context(|| "the Liberty step writes the derate tolerance, so run `zigringvth liberty` first")?;
        Ok(ErrorLimit::new(inversion_mv, &read, &tolerance.display().to_string()))
    }
}

/// Everything the study simulated, kept so that the report can be rebuilt without simulating
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StudyRun {
    pub generator: String,
    pub run: String,
    pub vdd: f64,
    pub vdd_source: String,
    pub cell_area_um2: f64,
    pub stages: usize,
    pub seed: u64,
    pub study: StudyConfig,
    pub geometries: Vec<GeometryRun>,
    /// The geometry that the choice rule picked, if any met it
    pub chosen: Option<(usize, usize)>,
    pub spans: Vec<SpanRun>,
    pub timing: Timing,
    /// Inversion error limit of the choice; a record written before the derate slopes existed has none
    #[serde(default)]
    pub limit: Option<ErrorLimit>,
}

impl StudyRun {
    pub fn write_json(&self, path: &Path) -> Result<()> {
        crate::report::write_file(path, &serde_json::to_string_pretty(self)?)
    }

    pub fn read_json(path: &Path) -> Result<StudyRun> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let run: StudyRun = serde_json::from_str(&text)
            .with_context(|| format!("{} is not a geometry study record", path.display()))?;
        run.check().with_context(|| format!("in {}", path.display()))?;
        Ok(run)
    }

    /// Every geometry of the study must be present once, and the chosen one's spans must all be there
    pub fn check(&self) -> Result<()> {
        for (k, m) in self.study.pairs() {
            match self.geometries.iter().filter(|g| g.k == k && g.m == m).count() {
                1 => {}
                0 => bail!("the results have no geometry k = {k}, m = {m}"),
                _ => bail!("the results hold the geometry k = {k}, m = {m} more than once"),
            }
        }
        let Some((k, m)) = self.chosen else {
            if !self.spans.is_empty() {
                bail!("the results hold spans but no chosen geometry");
            }
            return Ok(());
        };
        if self.geometry(k, m).is_none() {
            bail!("the chosen geometry k = {k}, m = {m} is not among the results");
        }
        for &span in &self.study.spans {
            if !self.spans.iter().any(|s| (s.span - span).abs() < 1e-9) {
                bail!("the results have no span of ±{:.0} mV for the chosen geometry", span * 1e3);
            }
        }
        Ok(())
    }

    pub fn geometry(&self, k: usize, m: usize) -> Option<&GeometryRun> {
        self.geometries.iter().find(|g| g.k == k && g.m == m)
    }

    pub fn ring_geometry(&self, k: usize, m: usize) -> Geometry {
        Geometry { stages: self.stages, k, m, vdd: self.vdd }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid(points: usize) -> GridRun {
        let axis = axis(-0.1, 0.1, points);
        GridRun { tp: axis.clone(), tn: axis, periods: vec![vec![[1e-8, 9e-9, 8e-9]; points]; points] }
    }

    fn record() -> StudyRun {
        let study = StudyConfig::load(None).unwrap();
        let geometries = study
            .pairs()
            .into_iter()
            .map(|(k, m)| GeometryRun { k, m, grid: grid(3), acceptance: Vec::new(), wide: grid(3) })
            .collect();
        let spans = study.spans.iter().map(|&span| SpanRun { span, grid: grid(3), acceptance: Vec::new() }).collect();
        StudyRun {
            generator: "test".into(),
            run: "test".into(),
            vdd: 1.8,
            vdd_source: "test".into(),
            cell_area_um2: 3.7536,
            stages: 11,
            seed: 1,
            study,
            geometries,
            chosen: Some((20, 30)),
            spans,
            timing: Timing::default(),
            limit: None,
        }
    }

    fn tolerance(tolerated_mv: f64) -> Tolerance {
        Tolerance {
            limit: 0.02,
            tolerated_mv,
            cell: "nokit_inv_1".into(),
            arc: "A->Y".into(),
            edge: "rise".into(),
            dvtp_per_mv: 0.0015,
            dvtn_per_mv: 0.0005,
            dvtp_alone_mv: 13.3,
            dvtn_alone_mv: 40.0,
            run: "test".into(),
        }
    }

    #[test]
    fn the_error_limit_is_the_smaller_of_the_two() {
        eprintln!("geometry: the error limit from the derate tolerance and the inversion limit, either one smaller");
        assert_eq!(ErrorLimit::new(10.0, &tolerance(9.2), "t").mv, 9.2);
        assert_eq!(ErrorLimit::new(10.0, &tolerance(12.5), "t").mv, 10.0);
        assert_eq!(ErrorLimit::new(10.0, &tolerance(12.5), "t").derate_limit, 0.02);
    }

    #[test]
    fn the_error_limit_reads_both_files() {
        eprintln!("geometry: the error limit from the project's locked ring limits and a tolerance file, and refusals");
        let folder = std::env::temp_dir().join(format!("zigringvth-error-limit-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("tolerance.json");
        std::fs::write(&path, tolerance(9.2).to_json().unwrap()).unwrap();
        let limits = Path::new(env!("CARGO_MANIFEST_DIR")).join(RING_LIMITS);
        let limit = ErrorLimit::read(&path, &limits).unwrap();
        assert_eq!((limit.mv, limit.inversion_mv, limit.tolerated_mv), (9.2, 10.0, 9.2));
        assert!(ErrorLimit::read(&folder.join("absent.json"), &limits).is_err());
        assert!(ErrorLimit::read(&path, &folder.join("absent.toml")).is_err());
    }

    #[test]
    fn a_record_without_a_limit_reads() {
        eprintln!("geometry: a record written before the limit existed reads with none");
        let mut text = serde_json::to_string(&record()).unwrap();
        assert!(text.contains("\"limit\":null"), "{text}");
        text = text.replace(",\"limit\":null", "");
        let read: StudyRun = serde_json::from_str(&text).unwrap();
        assert_eq!(read.limit, None);
    }

    #[test]
    fn built_in_study_covers_six_geometries() {
        eprintln!("geometry: built-in study");
        let study = StudyConfig::load(None).unwrap();
        assert_eq!(study.pairs().len(), 6);
        assert_eq!(axis(-0.25, 0.25, 9)[1], -0.1875);
        record().check().unwrap();
    }

    #[test]
    fn missing_geometry_or_span_in_the_results_fails() {
        eprintln!("geometry: a record without k = 30, m = 40");
        let mut missing = record();
        missing.geometries.retain(|g| !(g.k == 30 && g.m == 40));
        let error = missing.check().unwrap_err().to_string();
        assert!(error.contains("no geometry k = 30, m = 40"), "{error}");

        let mut twice = record();
        twice.geometries.push(twice.geometries[0].clone());
        assert!(twice.check().unwrap_err().to_string().contains("more than once"));

        let mut no_span = record();
        no_span.spans.pop();
        assert!(no_span.check().unwrap_err().to_string().contains("±250 mV"));

        let mut unknown = record();
        unknown.chosen = Some((40, 30));
        assert!(unknown.check().is_err());
    }

    #[test]
    fn garbled_or_incomplete_results_file_fails() {
        eprintln!("geometry: garbled and incomplete record files");
        let dir = std::env::temp_dir().join(format!("zigringvth-geometry-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("study.json");
        std::fs::write(&path, "{\"generator\": ").unwrap();
        let error = format!("{:#}", StudyRun::read_json(&path).unwrap_err());
        assert!(error.contains("not a geometry study record"), "{error}");

        let mut missing = record();
        missing.geometries.remove(0);
        missing.write_json(&path).unwrap();
        let error = format!("{:#}", StudyRun::read_json(&path).unwrap_err());
        assert!(error.contains("no geometry k = 10, m = 30"), "{error}");

        record().write_json(&path).unwrap();
        assert_eq!(StudyRun::read_json(&path).unwrap(), record());
        assert!(StudyRun::read_json(&dir.join("absent.json")).is_err());
    }

    #[test]
    fn ragged_grid_fails() {
        eprintln!("geometry: ragged grid");
        let mut ragged = grid(3);
        ragged.periods[1].pop();
        assert!(ragged.surfaces(11).is_err());
    }

    #[test]
    fn bad_study_settings_fail() {
        eprintln!("geometry: bad study settings");
        let dir = std::env::temp_dir().join(format!("zigringvth-study-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("study.toml");
        for (from, to) in [
            ("grid_points = 9", "grid_points = 3"),
            ("wide_points = 9", "wide_points = 4"),
            ("spans = [0.100, 0.150, 0.200, 0.250]", "spans = [0.150, 0.100]"),
            ("k = [10, 20, 30]", "k = []"),
            ("acceptance_states = 20", "acceptance_states = 0"),
        ] {
            std::fs::write(&path, DEFAULT_STUDY.replace(from, to)).unwrap();
            assert!(StudyConfig::load(Some(&path)).is_err(), "{to}");
        }
        std::fs::write(&path, format!("{DEFAULT_STUDY}\nextra = 1\n")).unwrap();
        assert!(StudyConfig::load(Some(&path)).is_err());
    }
}
