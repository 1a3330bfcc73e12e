// Derate slopes per millivolt of shift

use crate::liberty::derates::{DerateRow, Edge, locate};
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// How fast one arc's derate of one output edge moves with each shift
#[derive(Debug, Clone, PartialEq)]
pub struct Slope {
    pub cell: String,
    pub arc: String,
    pub edge: Edge,
    /// Steepest secant over ΔVtp, per mV, and the ΔVtp interval it was taken over, in mV
    pub dvtp_per_mv: f64,
    pub dvtp_interval: (f64, f64),
    /// Secant over the ΔVtn probe, per mV
    pub dvtn_per_mv: f64,
}

impl Slope {
    /// Largest derate change per mV of error in both shifts
    pub fn combined(&self) -> f64 {
        self.dvtp_per_mv.abs() + self.dvtn_per_mv.abs()
    }
}

fn same_arc(a: &DerateRow, b: &DerateRow) -> bool {
    a.cell == b.cell && a.arc == b.arc && a.edge == b.edge
}

/// Steepest secant of one arc's derate between consecutive states in ΔVtp, counting from the fresh library, whose
/// derate is 1 at 0 mV
fn steepest(rows: &[&DerateRow]) -> Result<(f64, (f64, f64))> {
    let mut points = vec![(0.0, 1.0)];
    points.extend(rows.iter().map(|row| (row.dvtp_mv, row.derate)));
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    if let Some(pair) = points.windows(2).find(|pair| pair[1].0 == pair[0].0) {
        bail!("two states share ΔVtp = {} mV, so no slope can be taken between them", pair[0].0);
    }

    let mut best: Option<(f64, (f64, f64))> = None;
    for pair in points.windows(2) {
        let slope = (pair[1].1 - pair[0].1) / (pair[1].0 - pair[0].0);
        if best.is_none_or(|(steepest, _)| slope.abs() > steepest.abs()) {
            best = Some((slope, (pair[0].0, pair[1].0)));
        }
    }
    best.ok_or_else(|| anyhow!("there is no ageing state to take a slope from"))
}

/// Slopes of every arc and edge: ΔVtp from the direct states, ΔVtn from the probe of one state at a raised ΔVtn
pub fn slopes(direct: &[DerateRow], probe: &[DerateRow]) -> Result<Vec<Slope>> {
    if let Some(row) = direct.iter().find(|row| row.dvtn_mv != 0.0) {
        bail!("the direct state {} has ΔVtn = {} mV, so its derates do not follow ΔVtp alone", row.state, row.dvtn_mv);
    }
    let mut slopes: Vec<Slope> = Vec::new();
    for row in direct {
        if slopes.iter().any(|s| s.cell == row.cell && s.arc == row.arc && s.edge == row.edge) {
            continue;
        }
        let at = locate(&row.state, &row.cell, &row.arc, row.edge);
        let own: Vec<&DerateRow> = direct.iter().filter(|r| same_arc(r, row)).collect();
        let (dvtp_per_mv, dvtp_interval) = steepest(&own).with_context(|| at.clone())?;

        // Pair the probe with the direct row of its own state
        let probed = probe
            .iter()
            .find(|p| same_arc(p, row))
            .ok_or_else(|| anyhow!("{at}: the ΔVtn probe has no derate"))?;
        let base = own
            .iter()
            .find(|r| r.state == probed.state)
            .ok_or_else(|| anyhow!("{at}: there is no direct state {} to set the ΔVtn probe against", probed.state))?;
        let step = probed.dvtn_mv - base.dvtn_mv;
        if probed.dvtp_mv != base.dvtp_mv || step == 0.0 {
            bail!(
                "{at}: the probe at ΔVtp = {} mV, ΔVtn = {} mV is no ΔVtn step from the direct state at {} mV, {} mV",
                probed.dvtp_mv,
                probed.dvtn_mv,
                base.dvtp_mv,
                base.dvtn_mv
            );
        }
        slopes.push(Slope {
            cell: row.cell.clone(),
            arc: row.arc.clone(),
            edge: row.edge,
            dvtp_per_mv,
            dvtp_interval,
            dvtn_per_mv: (probed.derate - base.derate) / step,
        });
    }
    if let Some(extra) = probe.iter().find(|p| !direct.iter().any(|r| same_arc(r, p))) {
        bail!("{}: the ΔVtn probe has a derate that no direct state has", locate(&extra.state, &extra.cell, &extra.arc, extra.edge));
    }
    Ok(slopes)
}

/// Inversion error that keeps every derate within the limit, by the measured slopes
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Tolerance {
    /// Derate limit of the specification
    pub limit: f64,
    /// Error in both shifts at once, in mV, and the arc and edge that set it
    pub tolerated_mv: f64,
    pub cell: String,
    pub arc: String,
    pub edge: String,
    pub dvtp_per_mv: f64,
    pub dvtn_per_mv: f64,
    /// Error in one shift alone, in mV
    pub dvtp_alone_mv: f64,
    pub dvtn_alone_mv: f64,
    pub run: String,
}

/// The steepest slope of a list by a measure, first of equals
fn steepest_by(slopes: &[Slope], measure: impl Fn(&Slope) -> f64) -> Result<&Slope> {
    let mut best: Option<&Slope> = None;
    for slope in slopes {
        if best.is_none_or(|b| measure(slope) > measure(b)) {
            best = Some(slope);
        }
    }
    let best = best.ok_or_else(|| anyhow!("there is no derate slope"))?;
    if !(measure(best) > 0.0 && measure(best).is_finite()) {
        bail!("the steepest derate slope is {}, so no inversion error can be set from it", measure(best));
    }
    Ok(best)
}

pub fn tolerance(slopes: &[Slope], limit: f64, run: &str) -> Result<Tolerance> {
    if !(limit > 0.0 && limit.is_finite()) {
        bail!("the derate limit {limit} is not a positive number");
    }
    let both = steepest_by(slopes, Slope::combined)?;
    let dvtp = steepest_by(slopes, |s| s.dvtp_per_mv.abs())?;
    let dvtn = steepest_by(slopes, |s| s.dvtn_per_mv.abs())?;
    Ok(Tolerance {
        limit,
        tolerated_mv: limit / both.combined(),
        cell: both.cell.clone(),
        arc: both.arc.clone(),
        edge: both.edge.word().to_string(),
        dvtp_per_mv: both.dvtp_per_mv,
        dvtn_per_mv: both.dvtn_per_mv,
        dvtp_alone_mv: limit / dvtp.dvtp_per_mv.abs(),
        dvtn_alone_mv: limit / dvtn.dvtn_per_mv.abs(),
        run: run.to_string(),
    })
}

impl Tolerance {
    pub fn to_json(&self) -> Result<String> {
        Ok(serde_json::to_string_pretty(self)?)
    }

    pub fn read(path: &Path) -> Result<Tolerance> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading the derate tolerance {}", path.display()))?;
        let tolerance: Tolerance =
            serde_json::from_str(&text).with_context(|| format!("{} is not a derate tolerance", path.display()))?;
        if !(tolerance.tolerated_mv > 0.0 && tolerance.tolerated_mv.is_finite()) {
            bail!("{} gives the tolerated error {} mV, not a positive number", path.display(), tolerance.tolerated_mv);
        }
        Ok(tolerance)
    }
}

/// Slopes as CSV
pub fn to_csv(slopes: &[Slope]) -> String {
    let mut text = String::from("cell,arc,edge,dvtp_per_mv,dvtp_from_mv,dvtp_to_mv,dvtn_per_mv\n");
    for s in slopes {
        text.push_str(&format!(
            "{},{},{},{},{},{},{}\n",
            s.cell,
            s.arc,
            s.edge.word(),
            s.dvtp_per_mv,
            s.dvtp_interval.0,
            s.dvtp_interval.1,
            s.dvtn_per_mv
        ));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charz::arc::ArcKind;
    use crate::charz::function::Sense;

    fn row(state: &str, dvtp_mv: f64, dvtn_mv: f64, edge: Edge, derate: f64) -> DerateRow {
        DerateRow {
            state: state.into(),
            seconds: 1.0,
            dvtp_mv,
            dvtn_mv,
            cell: "nokit_inv_1".into(),
            arc: "A->Y".into(),
            sense: Sense::Negative,
            kind: ArcKind::Combinational,
            edge,
            derate,
            least: derate,
            greatest: derate,
            points: 4,
        }
    }

    fn direct() -> Vec<DerateRow> {
        vec![
            row("age_1e5s", 10.0, 0.0, Edge::Rise, 1.01),
            row("age_1e5s", 10.0, 0.0, Edge::Fall, 1.0),
            row("age_1e7s", 30.0, 0.0, Edge::Rise, 1.05),
            row("age_1e7s", 30.0, 0.0, Edge::Fall, 0.999),
        ]
    }

    fn probe() -> Vec<DerateRow> {
        vec![row("age_1e7s", 30.0, 10.0, Edge::Rise, 1.049), row("age_1e7s", 30.0, 10.0, Edge::Fall, 1.019)]
    }

    fn near(got: f64, expected: f64) {
        assert!((got - expected).abs() < 1e-12, "got {got}, expected {expected}");
    }

    #[test]
    fn slopes_by_hand() {
        eprintln!("slopes: steepest secant over ΔVtp from the fresh point, and the ΔVtn probe step");
        // Rise: 0.001 per mV from 0 to 10 mV, 0.002 per mV from 10 to 30 mV. ΔVtn: (1.049 - 1.05) / 10.
        // Fall: 0 per mV, then -0.00005 per mV; ΔVtn: (1.019 - 0.999) / 10 = 0.002.
        let slopes = slopes(&direct(), &probe()).unwrap();
        assert_eq!(slopes.len(), 2);
        near(slopes[0].dvtp_per_mv, 0.002);
        assert_eq!(slopes[0].dvtp_interval, (10.0, 30.0));
        near(slopes[0].dvtn_per_mv, -0.0001);
        near(slopes[1].dvtp_per_mv, -0.00005);
        near(slopes[1].dvtn_per_mv, 0.002);
    }

    #[test]
    fn the_steepest_secant_in_either_order() {
        eprintln!("slopes: the steeper interval wins whichever comes first, a falling one by its magnitude");
        for (low, high, expected, interval) in [(1.03, 1.04, 0.003, (0.0, 10.0)), (1.005, 1.045, 0.002, (10.0, 30.0))] {
            let rows = [row("a", 10.0, 0.0, Edge::Rise, low), row("b", 30.0, 0.0, Edge::Rise, high)];
            let (slope, at) = steepest(&rows.iter().collect::<Vec<_>>()).unwrap();
            near(slope, expected);
            assert_eq!(at, interval);
        }
        let rows = [row("a", 10.0, 0.0, Edge::Fall, 0.97), row("b", 30.0, 0.0, Edge::Fall, 0.965)];
        let (slope, _) = steepest(&rows.iter().collect::<Vec<_>>()).unwrap();
        near(slope, -0.003);
    }

    #[test]
    fn slopes_refuse_what_they_cannot_pair() {
        eprintln!("slopes: a missing probe row, a probe of no direct state, a shifted ΔVtp or a direct ΔVtn is refused");
        assert!(slopes(&direct(), &probe()[..1]).unwrap_err().to_string().contains("probe has no derate"));
        let mut other = probe();
        other[1].state = "age_1e9s".into();
        assert!(slopes(&direct(), &other).is_err());
        let mut moved = probe();
        moved[0].dvtp_mv = 31.0;
        assert!(slopes(&direct(), &moved).unwrap_err().to_string().contains("no ΔVtn step"));
        let mut extra = probe();
        extra.push(DerateRow { arc: "B->Y".into(), ..probe()[0].clone() });
        assert!(slopes(&direct(), &extra).is_err());
        let mut with_dvtn = direct();
        with_dvtn[3].dvtn_mv = 1.0;
        assert!(slopes(&with_dvtn, &probe()).is_err());
    }

    #[test]
    fn tolerance_from_the_steepest_arc_in_either_order() {
        eprintln!("slopes: the tolerated error comes from the largest combined slope, whichever comes first");
        let slopes = slopes(&direct(), &probe()).unwrap();
        // Rise: 0.002 + 0.0001 = 0.0021; fall: 0.00005 + 0.002 = 0.00205. 0.02 / 0.0021 = 9.5238 mV.
        for order in [slopes.clone(), slopes.iter().rev().cloned().collect()] {
            let tolerance = tolerance(&order, 0.02, "test").unwrap();
            near(tolerance.tolerated_mv, 0.02 / 0.0021);
            assert_eq!(tolerance.edge, "rise");
            near(tolerance.dvtp_alone_mv, 10.0);
            near(tolerance.dvtn_alone_mv, 10.0);
        }
        assert!(super::tolerance(&[], 0.02, "test").is_err());
        assert!(super::tolerance(&slopes, 0.0, "test").is_err());
    }

    #[test]
    fn tolerance_file_round_trips_and_garbled_fails() {
        eprintln!("slopes: the tolerance file reads back, and a garbled or missing one is refused");
        let folder = std::env::temp_dir().join(format!("zigringvth-tolerance-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("tolerance.json");
        let tolerance = tolerance(&slopes(&direct(), &probe()).unwrap(), 0.02, "test").unwrap();
        std::fs::write(&path, tolerance.to_json().unwrap()).unwrap();
        assert_eq!(Tolerance::read(&path).unwrap(), tolerance);
        std::fs::write(&path, "{\"limit\": 0.02}").unwrap();
        assert!(Tolerance::read(&path).is_err());
        std::fs::write(&path, tolerance.to_json().unwrap().replace("\"tolerated_mv\": 9.", "\"tolerated_mv\": -9.")).unwrap();
        assert!(Tolerance::read(&path).is_err());
        assert!(Tolerance::read(&folder.join("absent.json")).is_err());
    }
}
