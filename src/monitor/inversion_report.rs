// Inversion report

use crate::monitor::accept::{Acceptance, Fit, Origin, Row};
use crate::monitor::calibration::Calibration;
use crate::monitor::states::{DEFAULT_SEED, State};
use crate::report::histogram::{Histogram, histogram};
use crate::report::{table, write_file};
use anyhow::{Context, Result, bail};
use serde_json::Value;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// Least |ΔVtp − ΔVtn| of a state at which a fault is shown, in volts
pub const FAULT_STATE_SPLAY: f64 = 0.030;

/// One planted fault of a signoff run, with the acceptance run that it made
#[derive(Debug, Clone)]
pub struct FaultRun {
    pub name: String,
    pub about: String,
    pub status: String,
    pub text: String,
    pub acceptance: Acceptance,
}

/// The faults of one signoff run
#[derive(Debug, Clone)]
pub struct Faults {
    pub signoff: String,
    pub runs: Vec<FaultRun>,
}

fn mv(value: f64) -> String {
    format!("{:+.3}", value * 1e3)
}

fn worst_text(value: Option<f64>) -> String {
    value.map_or("none solved".to_string(), |v| format!("{v:.3} mV"))
}

/// Rows of one fit's table
fn fit_rows(acceptance: &Acceptance, fit: Fit) -> Vec<Vec<String>> {
    acceptance
        .rows
        .iter()
        .map(|row| {
            let mut cells = vec![
                row.name.clone(),
                mv(row.truth.dvtp),
                mv(row.truth.dvtn),
                if row.last_interval { "yes" } else { "no" }.to_string(),
            ];
            let solved: Result<(Option<&str>, &State), &String> = match fit {
                Fit::Single => row.single.as_ref().map(|state| (None, state)),
                Fit::Split => row.split.as_ref().map(|(half, state)| (Some(half.name()), state)),
            };
            if fit == Fit::Split {
                cells.push(solved.as_ref().ok().and_then(|s| s.0).unwrap_or("").to_string());
            }
            match solved {
                Ok((_, state)) => {
                    cells.push(mv(state.dvtp));
                    cells.push(mv(state.dvtn));
                    cells.push(mv(state.dvtp - row.truth.dvtp));
                    cells.push(mv(state.dvtn - row.truth.dvtn));
                }
                Err(message) => {
                    cells.push(format!("unsolved: {message}"));
                    cells.extend(["", "", ""].map(String::from));
                }
            }
            cells
        })
        .collect()
}

/// The error histogram of both fits over the solved off-grid states, or None when neither fit solved one
pub fn error_histogram(acceptance: &Acceptance) -> Result<Option<Histogram>> {
    let single = acceptance.off_grid_errors_mv(Fit::Single);
    let split = acceptance.off_grid_errors_mv(Fit::Split);
    if single.is_empty() && split.is_empty() {
        return Ok(None);
    }
    let columns: [Vec<f64>; 4] = [
        single.iter().map(|e| e.0).collect(),
        single.iter().map(|e| e.1).collect(),
        split.iter().map(|e| e.0).collect(),
        split.iter().map(|e| e.1).collect(),
    ];
    let histogram = histogram(&columns.iter().map(Vec::as_slice).collect::<Vec<_>>())
        .context("binning the inversion errors of the off-grid states")?;
    Ok(Some(histogram))
}

fn histogram_table(histogram: &Histogram) -> String {
    let rows: Vec<Vec<String>> = (0..histogram.bins())
        .map(|k| {
            let (low, high) = histogram.edges(k);
            let mut cells = vec![format!("[{low:+.2}, {high:+.2})")];
            cells.extend(histogram.counts.iter().map(|counts| counts[k].to_string()));
            cells
        })
        .collect();
    table(&["error (mV)", "single ΔVtp", "single ΔVtn", "split ΔVtp", "split ΔVtn"], &rows)
}

/// Off-grid state with |ΔVtp − ΔVtn| above the splay at which the fault moved the single fit most;
/// an unsolved state counts as the greatest move, and the first such state is taken
pub fn fault_state(clean: &Acceptance, faulted: &Acceptance) -> Option<usize> {
    let mut best: Option<(usize, f64)> = None;
    for (index, (before, after)) in clean.rows.iter().zip(&faulted.rows).enumerate() {
        if before.origin != Origin::OffGrid || (before.truth.dvtp - before.truth.dvtn).abs() <= FAULT_STATE_SPLAY {
            continue;
        }
        let moved = match (&before.single, &after.single) {
            (Ok(a), Ok(b)) => (a.dvtp - b.dvtp).abs().max((a.dvtn - b.dvtn).abs()),
            _ => f64::INFINITY,
        };
        if best.is_none_or(|(_, greatest)| moved > greatest) {
            best = Some((index, moved));
        }
    }
    best.map(|(index, _)| index)
}

fn reading(result: &Result<State, String>) -> String {
    match result {
        Ok(state) => format!("({}, {}) mV", mv(state.dvtp), mv(state.dvtn)),
        Err(message) => format!("unsolved: {message}"),
    }
}

fn change(before: Option<f64>, after: Option<f64>) -> String {
    match (before, after) {
        (Some(a), Some(b)) => format!("{a:.3} → {b:.3} ({:+.3})", b - a),
        (a, b) => format!("{} → {}", worst_text(a), worst_text(b)),
    }
}

/// Refuse a faulted run whose states are not the clean run's, in the same order
fn check_same_states(clean: &Acceptance, faulted: &Acceptance) -> Result<()> {
    if faulted.rows.len() != clean.rows.len() {
        bail!("it read {} states, the clean run {}", faulted.rows.len(), clean.rows.len());
    }
    if let Some((a, b)) = clean.rows.iter().zip(&faulted.rows).find(|(a, b)| a.name != b.name || a.truth != b.truth) {
        bail!("its state {} stands where the clean run has {}", b.name, a.name);
    }
    Ok(())
}

fn faults_section(clean: &Acceptance, faults: &Faults) -> Result<String> {
    let mut text = String::from("## Planted faults\n\n");
    text.push_str(
        "Each fault is a patch under tests/faults/. The signoff run applied it to a copy of the project, rebuilt the \
         tool, simulated again only the rings that the patch changes and read every acceptance state against the \
         committed calibration. The figures before the arrow come from the same signoff run without the fault, in mV \
         except for unsolved_states.\n\n",
    );
    let mut figures = Vec::new();
    let mut states = Vec::new();
    for run in &faults.runs {
        check_same_states(clean, &run.acceptance).with_context(|| format!("fault {}", run.name))?;
        let (single, split) = (Fit::Single, Fit::Split);
        let (before, after) = (clean, &run.acceptance);
        figures.push(vec![
            run.name.clone(),
            run.about.clone(),
            format!("{}: {}", run.status, run.text),
            format!("{} → {}", before.unsolved(), after.unsolved()),
            change(before.worst_mv(single).0, after.worst_mv(single).0),
            change(before.worst_mv(single).1, after.worst_mv(single).1),
            change(before.worst_mv(split).0, after.worst_mv(split).0),
            change(before.worst_mv(split).1, after.worst_mv(split).1),
        ]);
        if let Some(index) = fault_state(before, after) {
            let (clean_row, faulted_row): (&Row, &Row) = (&before.rows[index], &after.rows[index]);
            states.push(vec![
                run.name.clone(),
                clean_row.name.clone(),
                mv(clean_row.truth.dvtp - clean_row.truth.dvtn),
                format!("({}, {}) mV", mv(clean_row.truth.dvtp), mv(clean_row.truth.dvtn)),
                reading(&clean_row.single),
                reading(&faulted_row.single),
                reading(&faulted_row.split.clone().map(|(_, state)| state)),
            ]);
        }
    }
    text.push_str(&table(
        &[
            "fault",
            "planted bug",
            "signoff",
            "unsolved_states",
            "single_worst_dvtp_mv",
            "single_worst_dvtn_mv",
            "split_worst_dvtp_mv",
            "split_worst_dvtn_mv",
        ],
        &figures,
    ));
    let _ = writeln!(
        text,
        "\nThe table below shows each fault at the off-grid state with |ΔVtp − ΔVtn| above {:.0} mV that it moved \
         most.\n",
        FAULT_STATE_SPLAY * 1e3
    );
    text.push_str(&table(
        &["fault", "state", "ΔVtp − ΔVtn (mV)", "true", "clean single fit", "faulted single fit", "faulted split fit"],
        &states,
    ));
    let _ = writeln!(text, "\nSignoff: {}", faults.signoff);
    Ok(text)
}

/// Where the off-grid states come from, and whether they took part in the choice of the geometry
fn seed_sentence(seed: u64, off_grid: usize) -> String {
    if seed == DEFAULT_SEED {
        format!(
            "They were drawn with the built-in seed {seed}, and the same {off_grid} states took part in the choice \
             of the ring geometry, because the geometry study's choice rule reads the inversion error over them."
        )
    } else {
        format!(
            "They were drawn with seed {seed} in place of the built-in seed {DEFAULT_SEED}, whose states the \
             geometry study read to choose the ring geometry, so these states took part in no choice."
        )
    }
}

/// The report text; histograms are drawn beside it under the names given
pub fn markdown(
    acceptance: &Acceptance,
    calibration: &Calibration,
    histograms: [&str; 2],
    faults: Option<&Faults>,
) -> Result<String> {
    let g = &calibration.geometry;
    let off_grid = acceptance_off_grid(acceptance);
    let (gap_t0, gap_t12) = calibration.seam_gap();
    let mut text = String::from("# Threshold inversion\n\n");
    let _ = writeln!(
        text,
        "The rings ({} stages, k = {}, m = {}, {} V) were simulated at {off_grid} off-grid states and at the named \
         states, and each state was read against the committed calibration `{}` with the single nested quadratic fit \
         and with the two-piece split fit. The split fit solves only the half that the single-fit root falls in, the \
         upper half from ΔVtp = {:.0} mV up. The off-grid states never enter either fit. {} The specification's \
         limit is 10 mV on each shift for each fit, and no state may be left unsolved.\n",
        g.stages,
        g.k,
        g.m,
        g.vdd,
        acceptance.calibration,
        calibration.seam() * 1e3,
        seed_sentence(acceptance.seed, off_grid)
    );

    // figures
    let mut rows = Vec::new();
    for (fit, prefix) in [(Fit::Single, "single"), (Fit::Split, "split")] {
        let (dvtp, dvtn) = acceptance.worst_mv(fit);
        rows.push(vec![format!("{prefix}_worst_dvtp_mv"), worst_text(dvtp)]);
        rows.push(vec![format!("{prefix}_worst_dvtn_mv"), worst_text(dvtn)]);
    }
    rows.push(vec!["unsolved_states".into(), acceptance.unsolved().to_string()]);
    text.push_str(&table(&["figure", "value"], &rows));
    let _ = writeln!(
        text,
        "\nOn the shared row ΔVtp = {:.0} mV the two halves differ by at most {:.1} fs in T0 and {:.1} fs in T12 over \
         the ΔVtn span.\n",
        calibration.seam() * 1e3,
        gap_t0 * 1e6,
        gap_t12 * 1e6
    );

    // states
    let head = ["state", "true ΔVtp (mV)", "true ΔVtn (mV)", "last interval"];
    let tail = ["inferred ΔVtp (mV)", "inferred ΔVtn (mV)", "error ΔVtp (mV)", "error ΔVtn (mV)"];
    text.push_str("## Single fit\n\n");
    text.push_str(&table(&[&head[..], &tail[..]].concat(), &fit_rows(acceptance, Fit::Single)));
    text.push_str("\n## Split fit\n\n");
    text.push_str(&table(&[&head[..], &["half"], &tail[..]].concat(), &fit_rows(acceptance, Fit::Split)));
    text.push_str(
        "\nThe named states lie on ΔVtn = 0 and are not part of the worst figures, which cover the off-grid states \
         only. A state counts in unsolved_states when either fit leaves it unsolved.\n\n",
    );

    // histograms
    match error_histogram(acceptance)? {
        Some(histogram) => {
            let _ = writeln!(
                text,
                "## Error histograms\n\nCounts of the off-grid states by inversion error, in bins of {} mV. A value on \
                 a bin edge counts in the bin above it.\n",
                histogram.width
            );
            text.push_str(&histogram_table(&histogram));
            let _ = writeln!(text, "\n![single fit]({})\n![split fit]({})\n", histograms[0], histograms[1]);
        }
        None => {
            let _ = writeln!(
                text,
                "## Error histograms\n\nNeither fit solved any of the {off_grid} off-grid states, so there is no \
                 error to draw. The figure unsolved_states counts them.\n"
            );
        }
    }

    if let Some(faults) = faults {
        text.push_str(&faults_section(acceptance, faults)?);
        text.push('\n');
    }
    let _ = writeln!(text, "Acceptance run: {}", acceptance.run);
    Ok(text)
}

/// Write the report and its two histogram drawings beside it
pub fn write(path: &Path, acceptance: &Acceptance, calibration: &Calibration, faults: Option<&Faults>) -> Result<()> {
    let stem = path.file_stem().and_then(|s| s.to_str()).unwrap_or("inversion").to_string();
    let names = [format!("{stem}_single.svg"), format!("{stem}_split.svg")];
    let folder = path.parent().unwrap_or(Path::new("."));
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;

    // Draw both fits, or remove drawings of an earlier run that the report no longer shows
    match error_histogram(acceptance)? {
        Some(histogram) => {
            for (fit, (name, columns)) in ["single", "split"].iter().zip(names.iter().zip([0..2, 2..4])) {
                let part = Histogram { counts: histogram.counts[columns].to_vec(), ..histogram.clone() };
                let title = format!("Inversion error, {fit} fit, {} off-grid states", acceptance_off_grid(acceptance));
                part.svg(&folder.join(name), &title, &["ΔVtp", "ΔVtn"], "mV")?;
            }
        }
        None => {
            for name in &names {
                let stale = folder.join(name);
                if stale.exists() {
                    std::fs::remove_file(&stale).with_context(|| format!("removing {}", stale.display()))?;
                }
            }
        }
    }
    write_file(path, &markdown(acceptance, calibration, [&names[0], &names[1]], faults)?)
}

fn acceptance_off_grid(acceptance: &Acceptance) -> usize {
    acceptance.rows.iter().filter(|r| r.origin == Origin::OffGrid).count()
}

/// The acceptance record of one run folder of the inversion bench
fn bench_record(run: &Path) -> Result<PathBuf> {
    let bench = run.join("spec/inversion");
    let corners: Vec<PathBuf> = std::fs::read_dir(&bench)
        .with_context(|| format!("reading {}", bench.display()))?
        .filter_map(|entry| entry.ok().map(|e| e.path()))
        .filter(|path| path.join("inversion.json").is_file())
        .collect();
    match corners.as_slice() {
        [one] => Ok(one.join("inversion.json")),
        [] => bail!("no corner folder under {} holds inversion.json", bench.display()),
        _ => bail!("more than one corner folder under {} holds inversion.json", bench.display()),
    }
}

/// The patch's opening lines, up to the first blank line
fn patch_about(project: &Path, patch: &str) -> Result<String> {
    let path = project.join(patch);
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    Ok(text.lines().take_while(|line| !line.trim().is_empty()).collect::<Vec<_>>().join(" "))
}

/// Read the clean acceptance and every fault's from a signoff run folder such as build/signoff/rings
pub fn load_signoff(folder: &Path, project: &Path) -> Result<(Acceptance, Faults)> {
    let path = folder.join("report.json");
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let report: Value = serde_json::from_str(&text).with_context(|| format!("{} is not JSON", path.display()))?;
    let field = |value: &Value, key: &str| -> Result<String> {
        value
            .get(key)
            .and_then(Value::as_str)
            .map(str::to_string)
            .with_context(|| format!("{} has no text field `{key}`", path.display()))
    };
    let signoff = format!(
        "`signoff run` of configuration {}, signoff {}, verdict {}, read from {} by `zigringvth inversion-report`",
        field(&report, "name")?,
        field(&report, "version")?,
        field(&report, "verdict")?,
        folder.display()
    );
    let clean = Acceptance::read_json(&bench_record(folder)?)?;

    // faults, with the patch each came from
    let items = report
        .pointer("/checks/faults/items")
        .and_then(Value::as_array)
        .with_context(|| format!("{} has no faults check", path.display()))?;
    let patches: Vec<String> = report
        .get("inputs")
        .and_then(Value::as_object)
        .map(|inputs| inputs.keys().filter(|k| k.ends_with(".patch")).cloned().collect())
        .unwrap_or_default();
    let mut runs = Vec::new();
    for item in items {
        let name = field(item, "name")?;
        let patch = patches
            .iter()
            .find(|p| Path::new(p).file_stem().and_then(|s| s.to_str()) == Some(name.as_str()))
            .with_context(|| format!("fault {name} names no patch among the inputs of {}", path.display()))?;
        let record = bench_record(&folder.join("faults").join(&name).join("run"))
            .with_context(|| format!("fault {name}"))?;
        runs.push(FaultRun {
            about: patch_about(project, patch)?,
            status: field(item, "status")?,
            text: field(item, "text")?,
            acceptance: Acceptance::read_json(&record)?,
            name,
        });
    }
    if runs.is_empty() {
        bail!("{} lists no fault", path.display());
    }
    runs.sort_by(|a, b| a.name.cmp(&b.name));
    Ok((clean, Faults { signoff, runs }))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::monitor::calibration::Half;

    fn row(name: &str, truth: (f64, f64), single: Option<(f64, f64)>) -> Row {
        let state = |s: (f64, f64)| State { dvtp: s.0, dvtn: s.1 };
        Row {
            name: name.into(),
            origin: Origin::OffGrid,
            truth: state(truth),
            periods: [1.0; 3],
            last_interval: false,
            single: single.map(state).ok_or_else(|| "unsolved".to_string()),
            split: single.map(|s| (Half::Upper, state(s))).ok_or_else(|| "unsolved".to_string()),
        }
    }

    fn run(rows: Vec<Row>) -> Acceptance {
        Acceptance { run: "test".into(), calibration: "test".into(), seed: DEFAULT_SEED, rows }
    }

    fn calibration() -> Calibration {
        Calibration::parse(include_str!("../../calibration/sky130_tt_1v80_n11_k10_m30.toml")).unwrap()
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("zigringvth-inversion-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn fault_state_picks_the_greatest_move_in_either_order() {
        eprintln!("inversion report: state shown for a fault");
        let clean = run(vec![
            row("near", (0.02, 0.01), Some((0.02, 0.01))),
            row("small", (0.05, -0.01), Some((0.05, -0.01))),
            row("large", (-0.05, 0.01), Some((-0.05, 0.01))),
        ]);
        let faulted = run(vec![
            row("near", (0.02, 0.01), Some((0.09, 0.01))),
            row("small", (0.05, -0.01), Some((0.051, -0.01))),
            row("large", (-0.05, 0.01), Some((-0.05, 0.014))),
        ]);
        assert_eq!(fault_state(&clean, &faulted), Some(2));
        let reversed = |a: &Acceptance| run(a.rows.iter().rev().cloned().collect());
        assert_eq!(fault_state(&reversed(&clean), &reversed(&faulted)), Some(0));

        // an unsolved state outranks any move, and |ΔVtp - ΔVtn| of exactly 30 mV is not enough
        let mut unsolved = faulted.clone();
        unsolved.rows[1].single = Err("outside".into());
        assert_eq!(fault_state(&clean, &unsolved), Some(1));
        let edge = run(vec![row("edge", (0.04, 0.01), Some((0.04, 0.01)))]);
        assert_eq!(fault_state(&edge, &edge), None);
    }

    #[test]
    fn faulted_states_must_match_the_clean_ones() {
        let clean = run(vec![row("a", (0.02, 0.01), Some((0.02, 0.01))), row("b", (0.05, -0.01), None)]);
        assert!(check_same_states(&clean, &clean).is_ok());
        let swapped = run(clean.rows.iter().rev().cloned().collect());
        assert!(check_same_states(&clean, &swapped).is_err());
        assert!(check_same_states(&swapped, &clean).is_err());
        let short = run(clean.rows[..1].to_vec());
        assert!(check_same_states(&clean, &short).is_err());
    }

    #[test]
    fn change_shows_the_move_or_the_loss() {
        assert_eq!(change(Some(1.281), Some(3.5)), "1.281 → 3.500 (+2.219)");
        assert_eq!(change(Some(1.281), None), "1.281 mV → none solved");
    }

    #[test]
    fn missing_signoff_report_fails() {
        let dir = std::env::temp_dir().join(format!("zigringvth-report-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        assert!(load_signoff(&dir, Path::new(".")).is_err());
        std::fs::write(dir.join("report.json"), "{\"name\": \"rings\"").unwrap();
        let error = load_signoff(&dir, Path::new(".")).unwrap_err();
        assert!(format!("{error:#}").contains("not JSON"), "{error:#}");
        std::fs::write(dir.join("report.json"), "{\"name\": \"rings\", \"version\": \"1\", \"verdict\": \"PASS\"}")
            .unwrap();
        assert!(load_signoff(&dir, Path::new(".")).is_err());
    }

    #[test]
    fn report_says_which_seed_drew_the_states_and_what_they_chose() {
        eprintln!("inversion report: off-grid states of the built-in seed and of another");
        let rows = vec![row("a", (0.02, 0.01), Some((0.0203, 0.0098))), row("b", (-0.05, 0.04), Some((-0.0497, 0.04)))];
        let built_in = markdown(&run(rows.clone()), &calibration(), ["s.svg", "p.svg"], None).unwrap();
        assert!(built_in.contains("The off-grid states never enter either fit."), "{built_in}");
        assert!(built_in.contains(&format!("built-in seed {DEFAULT_SEED}, and the same 2 states took part in the choice of the ring geometry")), "{built_in}");

        let other = Acceptance { seed: 5, ..run(rows) };
        let text = markdown(&other, &calibration(), ["s.svg", "p.svg"], None).unwrap();
        assert!(text.contains("The off-grid states never enter either fit."), "{text}");
        assert!(text.contains(&format!("seed 5 in place of the built-in seed {DEFAULT_SEED}")), "{text}");
        assert!(text.contains("took part in no choice"), "{text}");
        assert!(!text.contains("the same 2 states"), "{text}");
    }

    #[test]
    fn histogram_failure_fails_the_report() {
        eprintln!("inversion report: errors too wide to bin");
        let dir = scratch("histogram");
        let path = dir.join("inversion.md");

        // Errors of 0 and 16.1 V need 17 bins of the widest width, 1 V, one past the limit
        let exact = row("a", (0.02, 0.01), Some((0.02, 0.01)));
        let wide = run(vec![exact.clone(), row("b", (0.02, 0.01), Some((16.12, 0.01)))]);
        let error = markdown(&wide, &calibration(), ["s.svg", "p.svg"], None).unwrap_err();
        assert!(format!("{error:#}").contains("binning the inversion errors"), "{error:#}");
        assert!(write(&path, &wide, &calibration(), None).is_err());
        assert!(!path.exists());

        // 15.9 V fills the 16th bin and is drawn
        let widest = run(vec![exact, row("b", (0.02, 0.01), Some((15.92, 0.01)))]);
        write(&path, &widest, &calibration(), None).unwrap();
        assert!(std::fs::read_to_string(&path).unwrap().contains("in bins of 1000 mV"));
        assert!(dir.join("inversion_single.svg").is_file() && dir.join("inversion_split.svg").is_file());
    }

    #[test]
    fn no_solved_state_is_stated_and_leaves_no_drawing() {
        eprintln!("inversion report: every off-grid state unsolved");
        let dir = scratch("unsolved");
        let path = dir.join("inversion.md");
        let solved = run(vec![row("a", (0.02, 0.01), Some((0.0203, 0.0098)))]);
        write(&path, &solved, &calibration(), None).unwrap();
        assert!(dir.join("inversion_single.svg").is_file());

        let unsolved = run(vec![row("a", (0.02, 0.01), None), row("b", (0.05, -0.01), None)]);
        write(&path, &unsolved, &calibration(), None).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("Neither fit solved any of the 2 off-grid states"), "{text}");
        assert!(!text.contains("inversion_single.svg"), "{text}");
        assert!(!dir.join("inversion_single.svg").exists() && !dir.join("inversion_split.svg").exists());
    }

    #[test]
    fn faulted_split_fit_shows_its_recorded_error() {
        eprintln!("inversion report: split-fit error of a fault run");
        let clean = run(vec![row("a", (0.05, -0.01), Some((0.0502, -0.0101))), row("b", (-0.05, 0.04), Some((-0.05, 0.04)))]);
        let mut faulted = clean.clone();
        faulted.rows[0].single = Err("outside the calibrated domain".into());
        faulted.rows[0].split = Err("No half of the split fit can be chosen: recorded in the fault run".into());
        faulted.rows[1].split = Err("split fit of b did not converge".into());
        let faults = Faults {
            signoff: "test".into(),
            runs: vec![FaultRun {
                name: "f0".into(),
                about: "test fault".into(),
                status: "pass".into(),
                text: "caught".into(),
                acceptance: faulted.clone(),
            }],
        };
        let text = faults_section(&clean, &faults).unwrap();
        assert!(text.contains("| unsolved: No half of the split fit can be chosen: recorded in the fault run |"), "{text}");
        assert!(!text.contains("no half is chosen without a single-fit root"), "{text}");

        // With a single-fit root the split error is shown too
        faulted.rows[0].single = Ok(State { dvtp: 0.02, dvtn: -0.01 });
        faulted.rows[0].split = Err("split fit of a did not converge".into());
        let faults = Faults { runs: vec![FaultRun { acceptance: faulted, ..faults.runs[0].clone() }], ..faults };
        let text = faults_section(&clean, &faults).unwrap();
        assert!(text.contains("| unsolved: split fit of a did not converge |"), "{text}");
    }
}
