// Derates from ring-inferred shifts

pub mod bench;
pub mod characterise;
pub mod provenance;
pub mod report;
pub mod rings;
pub mod slopes;

use crate::charz::netlist::GateShift;
use crate::config::AgeingState;
use crate::liberty::derates::{self, ArcDelays, DerateRow};
use crate::liberty::lpflow::{self, Extra, StateFiles};
use crate::setup::Setup;
use anyhow::{Context, Result, anyhow, bail};
use rings::Reading;
use slopes::{Slope, Tolerance};
use std::path::{Path, PathBuf};

/// Locked limits of the inferred derates and their row, relative to the project's root
pub const LIMITS: &str = "signoff/derates.limits.toml";
pub const SPEC_ROW: &str = "derates_inferred";

/// ΔVtn of the probe at the last ageing state, in volts
pub const PROBE_DVTN: f64 = 0.010;

/// Files of the inferred derates, relative to the build folder
pub fn inferred_csv(build: &Path) -> PathBuf {
    build.join("lib/derates/inferred.csv")
}

pub fn probe_csv(build: &Path) -> PathBuf {
    build.join("lib/derates/dvtn_probe.csv")
}

pub fn slopes_csv(build: &Path) -> PathBuf {
    build.join("lib/derates/slopes.csv")
}

pub fn tolerance_json(build: &Path) -> PathBuf {
    build.join("lib/derates/tolerance.json")
}

/// Folder and netlist label of a state characterised at inferred shifts
pub fn inferred_name(state: &str) -> String {
    format!("{state}_inferred")
}

pub fn probe_name(state: &str) -> String {
    format!("{state}_dvtn")
}

/// What the inferred-shift part of a Liberty step found
#[derive(Debug, Clone)]
pub struct Inferred {
    pub calibration: String,
    pub readings: Vec<Reading>,
    /// Derates at the inferred shifts, under the applied states' names
    pub rows: Vec<DerateRow>,
    /// Derates of the last state with ΔVtn raised by the probe step
    pub probe: Vec<DerateRow>,
    pub slopes: Vec<Slope>,
    pub tolerance: Tolerance,
}

/// The limit of a row of a locked limits file
pub fn locked_limit(path: &Path, row: &str) -> Result<f64> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the locked limits {}", path.display()))?;
    let table: toml::Table = text.parse().with_context(|| format!("{} is not TOML", path.display()))?;
    let specs = table.get("spec").and_then(|s| s.as_array()).ok_or_else(|| anyhow!("{} has no [[spec]] rows", path.display()))?;
    let spec = specs
        .iter()
        .find(|s| s.get("name").and_then(|n| n.as_str()) == Some(row))
        .ok_or_else(|| anyhow!("{} has no [[spec]] row {row}", path.display()))?;
    let max = spec.get("max").ok_or_else(|| anyhow!("the row {row} of {} has no max", path.display()))?;
    let max = max.as_float().or_else(|| max.as_integer().map(|m| m as f64));
    match max {
        Some(max) if max > 0.0 && max.is_finite() => Ok(max),
        _ => bail!("the row {row} of {} has no positive number as its max", path.display()),
    }
}

/// Derate rows of one state from its tables at the inferred shifts, under the applied state's name
pub fn state_rows(fresh: &[ArcDelays], inferred: &AgeingState, delays: Vec<ArcDelays>) -> Result<Vec<DerateRow>> {
    derates::table(fresh, &[(inferred.clone(), delays)])
}

/// Read the rings at every ageing state, characterise the written arcs at the split fit's shifts and at the ΔVtn
/// probe, and compute their derates, their slopes and the inversion error that keeps every derate within the limit
pub fn run(
    setup: &Setup,
    build: &Path,
    states: &[StateFiles],
    direct: &[DerateRow],
    limit: f64,
    run: &str,
) -> Result<Inferred> {
    let (fresh, ageing) = lpflow::split_states(states)?;
    let calibration = setup.calibration_path(None).display().to_string();
    eprintln!("inferred: the rings at every ageing state, read against {calibration}");
    let readings = rings::read(setup)?;
    if readings.len() != ageing.len() {
        bail!("the rings were read at {} states, the libraries written at {}", readings.len(), ageing.len());
    }

    // Characterise each state at its inferred shifts
    let mut rows = Vec::new();
    for reading in &readings {
        let name = &reading.applied.name;
        let (_, written) = ageing
            .iter()
            .find(|(state, _)| &state.name == name)
            .ok_or_else(|| anyhow!("no library was characterised at the state {name}"))?;
        let inferred = reading.inferred();
        eprintln!(
            "inferred: {name} applied at ΔVtp = {:+.3} mV, ΔVtn = {:+.3} mV, read as ΔVtp = {:+.3} mV, ΔVtn = {:+.3} mV",
            reading.applied.dvtp * 1e3,
            reading.applied.dvtn * 1e3,
            inferred.dvtp * 1e3,
            inferred.dvtn * 1e3
        );
        let shift = GateShift { dvtp: inferred.dvtp, dvtn: inferred.dvtn };
        let delays = characterise::delays(setup, build, &inferred_name(name), shift, &fresh.delays, written)?;
        rows.extend(state_rows(&fresh.delays, &inferred, delays)?);
    }

    // Probe ΔVtn at the last state
    let (last, written) = ageing
        .iter()
        .max_by(|a, b| a.0.seconds.total_cmp(&b.0.seconds))
        .ok_or_else(|| anyhow!("there is no ageing state to probe"))?;
    let probed = AgeingState { dvtn: last.dvtn + PROBE_DVTN, ..last.clone() };
    eprintln!("inferred: {} again with ΔVtn = {:+.1} mV, for the derate slope per mV of ΔVtn", last.name, probed.dvtn * 1e3);
    let shift = GateShift { dvtp: probed.dvtp, dvtn: probed.dvtn };
    let delays = characterise::delays(setup, build, &probe_name(&last.name), shift, &fresh.delays, written)?;
    let probe = derates::table(&fresh.delays, &[(probed, delays)])?;

    // Slopes and the inversion error they tolerate
    let slopes = slopes::slopes(direct, &probe)?;
    let tolerance = slopes::tolerance(&slopes, limit, run)?;
    Ok(Inferred { calibration, readings, rows, probe, slopes, tolerance })
}

/// The files and report section that the inferred derates add to a Liberty step
pub fn extra(inferred: &Inferred, direct: &[DerateRow]) -> Result<Extra> {
    let relative = Path::new("");
    let files = vec![
        (inferred_csv(relative), derates::to_csv(&inferred.rows)?),
        (probe_csv(relative), derates::to_csv(&inferred.probe)?),
        (slopes_csv(relative), slopes::to_csv(&inferred.slopes)),
        (tolerance_json(relative), inferred.tolerance.to_json()?),
    ];
    Ok(Extra { files, report: report::section(inferred, direct)? })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_locked_limit_is_read_and_a_bad_file_refused() {
        eprintln!("inferred: the derate limit from the locked file, and refusals");
        let folder = std::env::temp_dir().join(format!("zigringvth-limits-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("derates.limits.toml");
        let row = |max: &str| format!("kind = \"models\"\n[[spec]]\nname = \"derates_inferred\"\nfigure = \"derates.worst_abs_error\"\n{max}\n");
        std::fs::write(&path, row("max = 0.02")).unwrap();
        assert_eq!(locked_limit(&path, SPEC_ROW).unwrap(), 0.02);
        std::fs::write(&path, row("max = 1")).unwrap();
        assert_eq!(locked_limit(&path, SPEC_ROW).unwrap(), 1.0);
        for bad in [row("min = 0.02"), row("max = -0.02"), row("max = \"0.02\""), "[[spec]]\nname = \"other\"\nmax = 1\n".into(), "kind =".into()] {
            std::fs::write(&path, bad).unwrap();
            let error = locked_limit(&path, SPEC_ROW).unwrap_err();
            eprintln!("inferred: refused with: {error:#}");
        }
        assert!(locked_limit(&folder.join("absent.toml"), SPEC_ROW).is_err());
    }

    #[test]
    fn the_project_locks_the_limit() {
        eprintln!("inferred: the project's locked derate limit");
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(LIMITS);
        assert_eq!(locked_limit(&path, SPEC_ROW).unwrap(), 0.02);
    }
}
