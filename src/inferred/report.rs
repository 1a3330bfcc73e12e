// Inferred derates section of the derates report

use crate::inferred::Inferred;
use crate::liberty::derates::{DerateRow, Edge, locate};
use crate::report;
use anyhow::{Result, anyhow, bail};

/// One arc and edge with its direct and inferred derates
struct Pair<'a> {
    direct: &'a DerateRow,
    inferred: &'a DerateRow,
}

impl Pair<'_> {
    fn error(&self) -> f64 {
        (self.inferred.derate - self.direct.derate).abs()
    }

    /// Change of the bound's per-point extremes, which scripts take as -late and -early
    fn bound_error(&self) -> f64 {
        (self.inferred.greatest - self.direct.greatest).abs().max((self.inferred.least - self.direct.least).abs())
    }
}

fn pairs<'a>(direct: &'a [DerateRow], inferred: &'a [DerateRow]) -> Result<Vec<Pair<'a>>> {
    if direct.len() != inferred.len() {
        bail!("the direct table has {} derates, the inferred one {}", direct.len(), inferred.len());
    }
    direct
        .iter()
        .map(|d| {
            let i = inferred
                .iter()
                .find(|i| i.state == d.state && i.cell == d.cell && i.arc == d.arc && i.edge == d.edge)
                .ok_or_else(|| anyhow!("{}: there is no inferred derate", locate(&d.state, &d.cell, &d.arc, d.edge)))?;
            Ok(Pair { direct: d, inferred: i })
        })
        .collect()
}

/// The pair with the largest difference, first of equals
fn worst<'a, 'b>(pairs: &'b [Pair<'a>], measure: impl Fn(&Pair<'a>) -> f64) -> Option<&'b Pair<'a>> {
    let mut best: Option<&Pair<'a>> = None;
    for pair in pairs {
        if best.is_none_or(|b| measure(pair) > measure(b)) {
            best = Some(pair);
        }
    }
    best
}

fn mv(volts: f64) -> String {
    format!("{:+.3}", volts * 1e3)
}

fn shifts_table(inferred: &Inferred) -> String {
    let lines: Vec<Vec<String>> = inferred
        .readings
        .iter()
        .map(|r| {
            let (single_p, single_n) = match &r.single {
                Ok(s) => (mv(s.dvtp), mv(s.dvtn)),
                Err(_) => ("unread".to_string(), "unread".to_string()),
            };
            vec![
                r.applied.name.clone(),
                mv(r.applied.dvtp),
                mv(r.applied.dvtn),
                single_p,
                single_n,
                r.half.name().to_string(),
                mv(r.split.dvtp),
                mv(r.split.dvtn),
            ]
        })
        .collect();
    report::table(
        &[
            "state",
            "applied ΔVtp (mV)",
            "applied ΔVtn (mV)",
            "single ΔVtp (mV)",
            "single ΔVtn (mV)",
            "split half",
            "inferred ΔVtp (mV)",
            "inferred ΔVtn (mV)",
        ],
        &lines,
    )
}

fn state_table(pairs: &[&Pair]) -> String {
    let mut lines = Vec::new();
    for rise in pairs.iter().filter(|p| p.direct.edge == Edge::Rise) {
        let fall = pairs.iter().find(|p| p.direct.edge == Edge::Fall && p.direct.cell == rise.direct.cell && p.direct.arc == rise.direct.arc);
        let mut line = vec![rise.direct.cell.clone(), rise.direct.arc.clone()];
        line.push(format!("{:.4}", rise.direct.derate));
        line.push(format!("{:.4}", rise.inferred.derate));
        match fall {
            Some(fall) => {
                line.push(format!("{:.4}", fall.direct.derate));
                line.push(format!("{:.4}", fall.inferred.derate));
                line.push(format!("{:.5}", rise.error().max(fall.error())));
                line.push(format!("{:.5}", rise.bound_error().max(fall.bound_error())));
            }
            None => line.extend(["no row".to_string(), "no row".into(), format!("{:.5}", rise.error()), format!("{:.5}", rise.bound_error())]),
        }
        lines.push(line);
    }
    report::table(
        &["cell", "arc", "rise direct", "rise inferred", "fall direct", "fall inferred", "largest difference", "bound difference"],
        &lines,
    )
}

fn slopes_table(inferred: &Inferred) -> String {
    let limit = inferred.tolerance.limit;
    let lines: Vec<Vec<String>> = inferred
        .slopes
        .iter()
        .map(|s| {
            vec![
                s.cell.clone(),
                s.arc.clone(),
                s.edge.word().to_string(),
                format!("{:+.5}", s.dvtp_per_mv),
                format!("{:.1} to {:.1}", s.dvtp_interval.0, s.dvtp_interval.1),
                format!("{:+.5}", s.dvtn_per_mv),
                format!("{:.1}", limit / s.combined()),
            ]
        })
        .collect();
    report::table(
        &["cell", "arc", "edge", "per mV of ΔVtp", "ΔVtp interval (mV)", "per mV of ΔVtn", "tolerated error (mV)"],
        &lines,
    )
}

/// Section of reports/derates.md on the derates from ring-inferred shifts and the slopes
pub fn section(inferred: &Inferred, direct: &[DerateRow]) -> Result<String> {
    let pairs = pairs(direct, &inferred.rows)?;
    let Some(largest) = worst(&pairs, Pair::error) else {
        bail!("there is no inferred derate to report");
    };
    let bound = worst(&pairs, Pair::bound_error).expect("a pair exists");
    let tolerance = &inferred.tolerance;
    let at = |pair: &Pair| locate(&pair.direct.state, &pair.direct.cell, &pair.direct.arc, pair.direct.edge);

    let mut text = format!(
        "\n## Derates from ring-inferred shifts\n\n\
         The three rings are simulated at every ageing state and read against the committed calibration {}. \
         The cells are characterised again at the split fit's shifts, with gate-series sources on the pMOS and the \
         nMOS devices, on the grids that the state's own library holds, and the derates are computed from those \
         tables as the direct ones are. The inferred table goes to `build/lib/derates/inferred.csv`. The \
         specification holds the largest |inferred − direct| derate to {} (row {} of {}), which the bench `derates` \
         of signoff/derates.toml judges from the two files.\n\n",
        inferred.calibration,
        tolerance.limit,
        crate::inferred::SPEC_ROW,
        crate::inferred::LIMITS
    );
    text.push_str(&shifts_table(inferred));
    text.push_str(&format!(
        "\nThe largest difference is {:.5}, at {} (inferred {:.5}, direct {:.5}), in the run {}. The bound's \
         greatest and least per-point ratios, which the sign-off scripts use, move by up to {:.5} ({}). That figure \
         is reported and not judged.\n",
        largest.error(),
        at(largest),
        largest.inferred.derate,
        largest.direct.derate,
        tolerance.run,
        bound.bound_error(),
        at(bound)
    ));

    // per state
    let mut states: Vec<&str> = Vec::new();
    for pair in &pairs {
        if !states.contains(&pair.direct.state.as_str()) {
            states.push(&pair.direct.state);
        }
    }
    for state in states {
        let own: Vec<&Pair> = pairs.iter().filter(|p| p.direct.state == state).collect();
        text.push_str(&format!("\n### {state}\n\n"));
        text.push_str(&state_table(&own));
    }

    // slopes and the error they tolerate
    let probe = inferred.probe.first().ok_or_else(|| anyhow!("the ΔVtn probe holds no derate"))?;
    text.push_str(&format!(
        "\n## Derate slopes\n\n\
         The slope per mV of ΔVtp is the steepest secant of the derate between neighbouring direct states, counted \
         from the fresh library (derate 1 at 0 mV). The slope per mV of ΔVtn comes from one more characterisation of \
         {} on its own grids with ΔVtn = {:+.1} mV and ΔVtp = {:.1} mV. An inversion error of ε in both shifts moves a \
         derate by about ε times the sum of the two slopes' magnitudes, so the last column is the error that keeps \
         that arc within {}.\n\n",
        probe.state, probe.dvtn_mv, probe.dvtp_mv, tolerance.limit
    ));
    text.push_str(&slopes_table(inferred));
    text.push_str(&format!(
        "\nThe derate table tolerates an inversion error of {:.1} mV in both shifts, set by {} {} ({} edge, {:+.5} \
         per mV of ΔVtp and {:+.5} per mV of ΔVtn), or {:.1} mV in ΔVtp alone and {:.1} mV in ΔVtn alone. \
         `build/lib/derates/tolerance.json` holds the figure for the geometry study.\n",
        tolerance.tolerated_mv,
        tolerance.cell,
        tolerance.arc,
        tolerance.edge,
        tolerance.dvtp_per_mv,
        tolerance.dvtn_per_mv,
        tolerance.dvtp_alone_mv,
        tolerance.dvtn_alone_mv
    ));
    Ok(text)
}
