// Geometry study report

use crate::geometry::record::{ErrorLimit, StudyRun};
use crate::geometry::choice::{
    self, GeometryFigures, Inversion, MIN_ANGLE_DEG, PERIOD_NOISE, SpanFigures, choose_span,
};
use crate::geometry::orthogonality::Reach;
use crate::geometry::plot::{self, AngleMap};
use crate::report::{table, write_file};
use anyhow::{Result, anyhow, bail};
use std::fmt::Write as _;
use std::path::Path;

/// Everything the report shows, worked out from the study record
pub struct Findings {
    pub geometries: Vec<GeometryFigures>,
    pub chosen: Option<usize>,
    pub spans: Vec<SpanFigures>,
    pub span: Option<usize>,
    pub limit: ErrorLimit,
}

/// Work out the figures and check that the record's choice follows the rule
pub fn findings(record: &StudyRun) -> Result<Findings> {
    record.check()?;
    let limit = record.limit.clone().ok_or_else(|| {
        anyhow!("the record names no inversion error limit, which the derate slopes set, so give it the derate tolerance file")
    })?;
    let geometries = choice::geometry_figures(record)?;
    let chosen = choice::choose_geometry(&geometries, &limit);
    let picked = chosen.map(|c| (geometries[c].k, geometries[c].m));
    if picked != record.chosen {
        let name = |pair: Option<(usize, usize)>| pair.map_or("none".to_string(), |(k, m)| format!("k = {k}, m = {m}"));
        bail!("the record chose {}, but the rule picks {}", name(record.chosen), name(picked));
    }
    let spans = choice::span_figures(record)?;
    let verdicts: Vec<(f64, bool)> = spans.iter().map(|s| (s.span, s.passes(&limit))).collect();
    let span = choose_span(&verdicts);
    Ok(Findings { geometries, chosen, spans, span, limit })
}

fn mv(value: Option<f64>) -> String {
    value.map_or("unsolved".to_string(), |v| format!("{v:.2}"))
}

fn degrees(value: f64) -> String {
    if value.is_finite() { format!("{value:.1}") } else { "none".to_string() }
}

fn span_name(span: f64) -> String {
    format!("±{:.0} mV", span * 1e3)
}

fn geometry_name(figures: &GeometryFigures) -> String {
    format!("k = {}, m = {}", figures.k, figures.m)
}

/// Angle at a grid point, where the axes hold it
fn angle_at(reach: &Reach, tp: f64, tn: f64) -> Option<f64> {
    let i = reach.tp.iter().position(|v| (v - tp).abs() < 1e-9)?;
    let j = reach.tn.iter().position(|v| (v - tn).abs() < 1e-9)?;
    Some(reach.angle[i][j])
}

/// One map as a table: rows ΔVtp, columns ΔVtn, each cell the angle with the reason it is unreadable
fn reach_table(reach: &Reach) -> String {
    let mut head = vec!["ΔVtp \\ ΔVtn (mV)".to_string()];
    head.extend(reach.tn.iter().map(|tn| format!("{:.1}", tn * 1e3)));
    let origin_sign = reach.det[reach.origin.0][reach.origin.1].signum();
    let rows: Vec<Vec<String>> = reach
        .tp
        .iter()
        .enumerate()
        .map(|(i, tp)| {
            let mut row = vec![format!("{:.1}", tp * 1e3)];
            for j in 0..reach.tn.len() {
                let angle = reach.angle[i][j];
                let mut cell = if angle.is_finite() { format!("{angle:.0}") } else { "none".to_string() };
                if reach.det[i][j].signum() != origin_sign {
                    cell.push_str(" sign");
                } else if !reach.readable[i][j] {
                    cell.push_str(" low");
                }
                row.push(cell);
            }
            row
        })
        .collect();
    let head: Vec<&str> = head.iter().map(String::as_str).collect();
    table(&head, &rows)
}

fn inversion_cells(inversion: &Inversion) -> Vec<String> {
    vec![
        mv(inversion.single_mv.0),
        mv(inversion.single_mv.1),
        mv(inversion.split_mv.0),
        mv(inversion.split_mv.1),
        format!("{} of {}", inversion.unsolved, inversion.states),
    ]
}

fn geometry_table(findings: &Findings) -> String {
    let rows: Vec<Vec<String>> = findings
        .geometries
        .iter()
        .map(|g| {
            let mut row = vec![
                g.k.to_string(),
                g.m.to_string(),
                format!("{:.0}", g.area_um2),
                degrees(g.angle_min),
                degrees(g.angle_median),
                format!("{:.2}", g.propagated_mv.0),
                format!("{:.2}", g.propagated_mv.1),
            ];
            row.extend(inversion_cells(&g.grid.inversion));
            row.push(format!("{} of {}", g.grid.reach.readable_points(), g.grid.reach.points()));
            row
        })
        .collect();
    table(
        &[
            "k",
            "m",
            "ring area (µm²)",
            "least angle (°)",
            "median angle (°)",
            "propagated ΔVtp (mV)",
            "propagated ΔVtn (mV)",
            "single ΔVtp (mV)",
            "single ΔVtn (mV)",
            "split ΔVtp (mV)",
            "split ΔVtn (mV)",
            "unsolved",
            "readable grid points",
        ],
        &rows,
    )
}

fn reach_summary(findings: &Findings) -> String {
    let rows: Vec<Vec<String>> = findings
        .geometries
        .iter()
        .map(|g| {
            vec![
                g.k.to_string(),
                g.m.to_string(),
                degrees(g.wide.angle[g.wide.origin.0][g.wide.origin.1]),
                degrees(g.wide.min_angle()),
                format!("{} of {}", g.wide.readable_points(), g.wide.points()),
                g.wide.sign_changes().len().to_string(),
            ]
        })
        .collect();
    table(&["k", "m", "angle at (0, 0) (°)", "least angle (°)", "readable points", "sign changes"], &rows)
}

fn span_table(findings: &Findings) -> String {
    let rows: Vec<Vec<String>> = findings
        .spans
        .iter()
        .map(|s| {
            let mut row = vec![
                span_name(s.span),
                degrees(s.grid.reach.min_angle()),
                format!("{} of {}", s.grid.reach.readable_points(), s.grid.reach.points()),
                if s.grid.check.is_ok() { "passes".to_string() } else { "fails".to_string() },
            ];
            row.extend(inversion_cells(&s.grid.inversion));
            row.push(s.grid.inversion.starts_outside.to_string());
            row.push(if s.passes(&findings.limit) { "yes".to_string() } else { "no".to_string() });
            row
        })
        .collect();
    table(
        &[
            "span",
            "least angle (°)",
            "readable grid points",
            "calibration check",
            "single ΔVtp (mV)",
            "single ΔVtn (mV)",
            "split ΔVtp (mV)",
            "split ΔVtn (mV)",
            "unsolved",
            "solved with a corner start outside",
            "passes",
        ],
        &rows,
    )
}

/// The probe's case at k = 20, m = 30 along ΔVtn = 0 of the wide map
fn probe_paragraph(findings: &Findings) -> String {
    let Some(g) = findings.geometries.iter().find(|g| g.k == 20 && g.m == 30) else {
        return "The study did not include k = 20, m = 30, so the probe's case was not repeated.\n".to_string();
    };
    let column: Vec<String> = g
        .wide
        .tp
        .iter()
        .filter_map(|&tp| angle_at(&g.wide, tp, 0.0).map(|a| format!("{a:.1}° at {:.1} mV", tp * 1e3)))
        .collect();
    let changes: Vec<String> =
        g.wide.sign_changes().iter().map(|c| format!("({:.1}, {:.1}) mV", c.0 * 1e3, c.1 * 1e3)).collect();
    format!(
        "Along ΔVtn = 0 of the wide map of k = 20, m = 30, the angle is {}. The determinant differs in sign from \
         its sign at (0, 0) at {}. The probe before the study saw 44° at (0, 0), less than 10° for \
         ΔVtp ≤ −187 mV and a sign change at ΔVtp = −250 mV.\n",
        column.join(", "),
        if changes.is_empty() { "no point".to_string() } else { changes.join(", ") }
    )
}

fn choice_paragraph(record: &StudyRun, findings: &Findings) -> String {
    let chosen = findings.chosen.map(|c| &findings.geometries[c]);
    let outcome = match chosen {
        Some(c) => format!("The study chose k = {}, m = {}.", c.k, c.m),
        None => "No geometry of the study meets the choice rule, so none was chosen and no span was studied.".into(),
    };
    let mut text = format!(
        "{outcome} The rule takes the smallest ring area among the geometries whose calibration on the ±{:.0} mV \
         grid passes its Jacobian sign check, whose two fits solve all {} acceptance states, and whose worst \
         split-fit error is below {:.1} mV. That limit is the smaller of the specification's {:.0} mV inversion \
         limit and the {:.1} mV in both shifts that the derate table tolerates: an inversion error that large moves \
         the steepest derate by the {} that the specification allows between derates from inferred and from \
         applied shifts. The tolerance comes from the derate slopes of the run {} ({}). Readability does not \
         enter the choice of k and m. It decides the calibrated span of the chosen geometry.\n\n",
        record.study.spans[0] * 1e3,
        record.study.acceptance_states,
        findings.limit.mv,
        findings.limit.inversion_mv,
        findings.limit.tolerated_mv,
        findings.limit.derate_limit,
        findings.limit.tolerance_run,
        findings.limit.tolerance_file
    );
    let chosen_area = chosen.map_or(f64::NAN, |c| c.area_um2);
    for g in &findings.geometries {
        let verdict = if chosen.is_some_and(|c| std::ptr::eq(g, c)) {
            "chosen".to_string()
        } else if !g.eligible() {
            let mut reasons = Vec::new();
            if let Err(error) = &g.grid.check {
                reasons.push(format!("its calibration fails its check ({error})"));
            }
            if g.grid.inversion.unsolved > 0 {
                reasons.push(format!("{} acceptance states are unsolved", g.grid.inversion.unsolved));
            }
            format!("not eligible, because {}", reasons.join(" and "))
        } else if g.grid.inversion.split_worst_mv().is_some_and(|e| e >= findings.limit.mv) {
            "eligible, but its split-fit error is not below the limit".to_string()
        } else if g.area_um2 > chosen_area {
            format!("eligible, but larger ({:.0} µm² against {chosen_area:.0} µm²)", g.area_um2)
        } else {
            "eligible, with an equal area and a larger split-fit error".to_string()
        };
        let _ = writeln!(
            text,
            "- {}: {:.0} µm², worst split-fit error {} mV, {verdict}.",
            geometry_name(g),
            g.area_um2,
            mv(g.grid.inversion.split_worst_mv())
        );
    }
    text.push('\n');
    let Some(chosen) = chosen else { return text };

    // Say what the rule does not weigh
    let widest = findings.geometries.iter().filter(|g| g.eligible()).max_by(|a, b| a.angle_median.total_cmp(&b.angle_median));
    if let Some(best) = widest.filter(|b| !std::ptr::eq(*b, chosen)) {
        let _ = writeln!(
            text,
            "Note that the rule does not weigh orthogonality. The chosen geometry has a median angle of {:.1}° and \
             propagated errors of {:.2} mV (ΔVtp) and {:.2} mV (ΔVtn), while {} has the largest median angle, \
             {:.1}°, with {:.2} mV and {:.2} mV, at {:.0} µm².\n",
            chosen.angle_median,
            chosen.propagated_mv.0,
            chosen.propagated_mv.1,
            geometry_name(best),
            best.angle_median,
            best.propagated_mv.0,
            best.propagated_mv.1,
            best.area_um2
        );
    }
    match findings.span {
        Some(index) => {
            let _ = writeln!(
                text,
                "The calibrated span of k = {}, m = {} is {}, the widest candidate whose own 9×9 grid is readable at \
                 every point and on which both fits invert every acceptance state within {:.1} mV.",
                chosen.k,
                chosen.m,
                span_name(findings.spans[index].span),
                findings.limit.mv
            );
        }
        None => {
            let _ = writeln!(
                text,
                "No candidate span of k = {}, m = {} passes. {} The flow keeps the narrowest candidate as its grid, \
                 and the miss is listed as an open item.",
                chosen.k,
                chosen.m,
                findings.spans.first().map_or(String::new(), |span| span_misses(span, &findings.limit))
            );
        }
    }
    text
}

/// Why a span fails, in one or two sentences
fn span_misses(span: &SpanFigures, limit: &ErrorLimit) -> String {
    let reach = &span.grid.reach;
    let mut reasons = Vec::new();
    if !reach.all_readable() {
        let (mut low, mut place) = (f64::INFINITY, (0.0, 0.0));
        for (i, row) in reach.angle.iter().enumerate() {
            for (j, &angle) in row.iter().enumerate() {
                if angle < low {
                    (low, place) = (angle, (reach.tp[i], reach.tn[j]));
                }
            }
        }
        reasons.push(format!(
            "{} of its {} grid points are unreadable, with the least angle {low:.1}° at ({:.0}, {:.0}) mV",
            reach.points() - reach.readable_points(),
            reach.points(),
            place.0 * 1e3,
            place.1 * 1e3
        ));
    }
    if let Err(error) = &span.grid.check {
        reasons.push(format!("its calibration fails its check ({error})"));
    }
    match span.grid.inversion.worst_mv() {
        None => reasons.push(format!("{} acceptance states are unsolved", span.grid.inversion.unsolved)),
        Some(error) if error >= limit.mv => reasons.push(format!("its worst inversion error is {error:.2} mV")),
        Some(_) => {}
    }
    format!("The narrowest, {}, fails because {}.", span_name(span.span), reasons.join(" and "))
}

fn run_paragraph(record: &StudyRun, limit: &ErrorLimit) -> String {
    let timing = &record.timing;
    let applied = if limit.applied_after {
        " The study ran with another error limit, and `zigringvth geometry-report --tolerance` applied the one above \
         to its record afterwards, after checking that the record's choice of k and m follows the rule under it."
    } else {
        ""
    };
    let per_period = timing
        .core_seconds_per_period()
        .map_or("not measured, because every run came from the cache".to_string(), |s| format!("{s:.3} s"));
    format!(
        "The figures come from the run {}. It took {:.0} s of wall time on {} workers. It simulated {} ring runs \
         ({} periods, discarded ones included) and read {} from the cache. The core time per simulated period \
         (wall time times workers over periods simulated, so start-up and idle tails included) was {per_period}. \
         The study record of that run holds every simulated period, and this file and its figures are generated \
         from it, by `zigringvth geometry` at the end of the run or by `zigringvth geometry-report` later.{applied}\n",
        record.run,
        timing.wall_seconds,
        timing.workers,
        timing.runs_simulated,
        timing.periods_simulated,
        timing.runs_cached
    )
}

/// The reference document's findings beside this study's, never gated
fn comparison(findings: &Findings) -> String {
    let median_of = |k: usize| {
        findings.geometries.iter().filter(|g| g.k == k).map(|g| g.angle_median).fold(f64::NAN, f64::max)
    };
    let split: Vec<f64> = findings.geometries.iter().filter_map(|g| g.grid.inversion.split_worst_mv()).collect();
    let low = split.iter().copied().fold(f64::INFINITY, f64::min);
    let high = split.iter().copied().fold(f64::NEG_INFINITY, f64::max);

    // Compare the m values of each k by the worst split-fit error
    let mut m_order = Vec::new();
    for &k in &findings.geometries.iter().map(|g| g.k).collect::<std::collections::BTreeSet<_>>() {
        let errors: Vec<(usize, f64)> = findings
            .geometries
            .iter()
            .filter(|g| g.k == k)
            .filter_map(|g| g.grid.inversion.split_worst_mv().map(|e| (g.m, e)))
            .collect();
        if let Some(best) = errors.iter().min_by(|a, b| a.1.total_cmp(&b.1)) {
            m_order.push(format!("m = {} at k = {k}", best.0));
        }
    }
    format!(
        "\"A transistor threshold measurement method that uses no measuring instrument\" (section 3.4) found the \
         contours of k = 10 too close to parallel at 45 nm and 1.4 V, good orthogonality from k = 20, and chose \
         k = 20 for its smaller area. With the split fit it reached errors under 5 mV at m = 40 (section 3.6). \
         Here the greatest median angle is {}° for k = 10 and {}° for k = 20, {}. The worst split-fit errors of all geometries lie between {low:.2} and {high:.2} mV, and the \
         smallest error of each k comes with {}. These simulated rings carry no measurement noise, which is why \
         the error rule alone does not penalise the flatter angles of k = 10 (the propagated errors above show \
         what noise would do). The comparison is for orientation only and gates nothing, because the process, \
         the supply and the threshold ranges differ.\n",
        degrees(median_of(10)),
        degrees(median_of(20)),
        if median_of(20) > median_of(10) { "so orthogonality grows with k as it did there" } else { "unlike there" },
        m_order.join(", ")
    )
}

/// The geometry whose iso-lines are drawn: the chosen one, or the study's first
fn shown(findings: &Findings) -> &GeometryFigures {
    &findings.geometries[findings.chosen.unwrap_or(0)]
}

fn span_section(record: &StudyRun, findings: &Findings, chosen: &GeometryFigures) -> String {
    let mut text = format!("\n## Calibrated span of k = {}, m = {}\n\n", chosen.k, chosen.m);
    let _ = writeln!(
        text,
        "Each candidate span has its own {}×{} grid, calibration and {} acceptance states drawn with the flow's \
         seed. A span passes when every point of its grid is readable by the rule above, its calibration passes \
         its Jacobian sign check, and both fits invert every acceptance state within {:.1} mV. The \
         column of corner starts counts the solved states for which a Newton start at a corner of either fit \
         left the domain or ended outside it. Such a start does not fail the uniqueness check, and the rule \
         before this study refused every one of those states.\n",
        record.study.grid_points,
        record.study.grid_points,
        record.study.acceptance_states,
        findings.limit.mv
    );
    text.push_str(&span_table(findings));
    for s in &findings.spans {
        let _ = writeln!(text, "\n### Angles on the {} grid\n", span_name(s.span));
        text.push_str(&reach_table(&s.grid.reach));
    }
    text
}

/// The report text; the figure files are named relative to it
pub fn markdown(record: &StudyRun, findings: &Findings, iso_lines: &str, angles: &str) -> String {
    let shown = shown(findings);
    let mut text = String::from("# Ring geometry study\n\n");
    let _ = writeln!(
        text,
        "The study repeats the ring grid for every k in {:?} and every m in {:?} at {} V, the nominal voltage \
         ({}). The base ring depends on k only, so {} ring kinds were simulated. Each geometry has its own {}×{} \
         grid from {:.0} to {:.0} mV in both shifts, its own single and split calibration, and the {} off-grid \
         acceptance states that the flow draws with its seed {}, read against that calibration.\n",
        record.study.k,
        record.study.m,
        record.vdd,
        record.vdd_source,
        record.study.k.len() * (1 + 2 * record.study.m.len()),
        record.study.grid_points,
        record.study.grid_points,
        -record.study.spans[0] * 1e3,
        record.study.spans[0] * 1e3,
        record.study.acceptance_states,
        record.seed
    );

    text.push_str("## Choice\n\n");
    text.push_str(&choice_paragraph(record, findings));

    text.push_str("\n## Orthogonality and inversion error\n\n");
    let _ = writeln!(
        text,
        "The contour angle is the angle between the gradients of T0 and T12, each divided by its own function's \
         value, folded into 0° to 90°. Here it is taken from the single fit's gradients at every grid point. The \
         propagated error is the largest shift error at any grid point when each of the three ring periods is off \
         by up to {PERIOD_NOISE:e} of itself, with the worst signs, through the single fit's Jacobian. The \
         inversion errors are the worst over the acceptance states, and a grid point is readable as defined under \
         Reach below. The ring area counts every stage and load cell at the kit's {:.4} µm² for clkinvkapwr_1, \
         with a scaled stage counted as m cells.\n",
        record.cell_area_um2
    );
    text.push_str(&geometry_table(findings));

    text.push_str("\n## Reach\n\n");
    let wide = &shown.wide;
    let _ = writeln!(
        text,
        "The three rings of every geometry were also simulated on a wide {}×{} grid from {:.0} to {:.0} mV. The \
         angle and the Jacobian determinant of (T0, T12) come from the simulated surfaces by finite differences \
         (central inside the grid, second order one-sided on its edges), not from a fit. A point is readable \
         where the determinant has the sign it has at (0, 0) and the angle is at least {MIN_ANGLE_DEG}°. In the \
         maps below, `low` marks an angle under that limit and `sign` a determinant of the other sign. The wide \
         map's step does not sample the edges of every candidate span, so each span is judged on its own grid \
         in the next section.\n",
        wide.tp.len(),
        wide.tn.len(),
        wide.tp[0] * 1e3,
        wide.tp[wide.tp.len() - 1] * 1e3
    );
    text.push_str(&reach_summary(findings));
    text.push('\n');
    text.push_str(&probe_paragraph(findings));
    for g in &findings.geometries {
        let _ = writeln!(text, "\n### Reach of {}\n", geometry_name(g));
        text.push_str(&reach_table(&g.wide));
    }

    if let Some(chosen) = findings.chosen.map(|c| &findings.geometries[c]) {
        text.push_str(&span_section(record, findings, chosen));
    }

    text.push_str("\n## Comparison with the 45 nm results\n\n");
    text.push_str(&comparison(findings));

    text.push_str("\n## Figures\n\n");
    let _ = writeln!(
        text,
        "![Iso-lines of T0 and T12 of k = {}, m = {} over the wide map]({iso_lines})\n\n\
         ![Angle maps of every geometry over the wide map]({angles})\n",
        shown.k, shown.m
    );

    text.push_str("## Run\n\n");
    text.push_str(&run_paragraph(record, &findings.limit));
    while text.contains("\n\n\n") {
        text = text.replace("\n\n\n", "\n\n");
    }
    text
}

/// Write the report with its two figures beside it, and hand back the figures it was written from
pub fn write(path: &Path, record: &StudyRun) -> Result<Findings> {
    let findings = findings(record)?;
    let chosen = shown(&findings);
    let run = record.geometry(chosen.k, chosen.m).expect("checked by findings");
    let (t0, t12) = run.wide.surfaces(record.stages)?;
    let iso_lines = plot::iso_lines_svg(
        &format!("T0 and T12, k = {}, m = {}", chosen.k, chosen.m),
        &run.wide.tp,
        &run.wide.tn,
        &t0,
        &t12,
        10,
    )?;
    let maps: Vec<AngleMap> = findings
        .geometries
        .iter()
        .map(|g| AngleMap {
            title: geometry_name(g),
            tp: g.wide.tp.clone(),
            tn: g.wide.tn.clone(),
            angle: g.wide.angle.clone(),
            readable: g.wide.readable.clone(),
        })
        .collect();
    let angles = plot::angle_maps_svg("Contour angle (°) over the wide map", &maps)?;
    let folder = path.parent().unwrap_or(Path::new("."));
    let stem = path.file_stem().and_then(|s| s.to_str()).unwrap_or("geometry");
    let (iso_name, angle_name) = (format!("{stem}_iso_lines.svg"), format!("{stem}_angles.svg"));
    write_file(&folder.join(&iso_name), &iso_lines)?;
    write_file(&folder.join(&angle_name), &angles)?;
    write_file(path, &markdown(record, &findings, &iso_name, &angle_name))?;
    Ok(findings)
}
