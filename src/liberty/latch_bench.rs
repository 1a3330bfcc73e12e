// Latch constraint bench

use crate::charz::cell::CellPlan;
use crate::charz::constraint::{self, Point, Sequence};
use crate::charz::latch::{ConstraintKind, LatchPlan};
use crate::charz::netlist::Source;
use crate::kit::Kit;
use crate::kit::liberty::{Header, KitLibrary};
use crate::kit::locate_subckt;
use crate::liberty::constraints::{WrittenLatch, read_latch};
use crate::liberty::latch_measure::{self, LIMIT_PCT, Levels, Measured, Waves};
use crate::report::{table, write_file};
use crate::setup::Setup;
use crate::sim::job::{Job, Measure, Outcome};
use crate::sim::pool::Pool;
use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// One written constraint simulated at its own value
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Checked {
    pub point: Point,
    pub written: f64,
    pub passes: bool,
    /// The larger of the two push-outs in percent (setup, pulse width), infinite where Q never switches or
    /// settles, or the excursion in percent of the swing (hold)
    pub figure_pct: f64,
    /// Push-out of Q's 50 % delay and of its settling time, in percent
    pub delay_pushout_pct: Option<f64>,
    pub settling_pushout_pct: Option<f64>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct BenchRecord {
    pub run: String,
    pub liberty: String,
    pub cell: String,
    pub checked: Vec<Checked>,
}

impl BenchRecord {
    pub fn failures(&self) -> usize {
        self.checked.iter().filter(|c| !c.passes).count()
    }

    /// The point with the greatest push-out, over setup and pulse width
    pub fn worst_pushout(&self) -> Option<&Checked> {
        self.checked
            .iter()
            .filter(|c| !matches!(c.point.sequence, Sequence::Hold { .. }))
            .max_by(|a, b| a.figure_pct.total_cmp(&b.figure_pct))
    }

    /// The hold point whose output moved furthest from its rail
    pub fn worst_excursion(&self) -> Option<&Checked> {
        self.checked
            .iter()
            .filter(|c| matches!(c.point.sequence, Sequence::Hold { .. }))
            .max_by(|a, b| a.figure_pct.total_cmp(&b.figure_pct))
    }
}

/// Every written point: both data edges of setup and hold, both output edges of the pulse width
pub fn points(written: &WrittenLatch) -> Result<Vec<(Point, f64)>> {
    let mut points = Vec::new();
    for constraint in &written.constraints {
        let table = &constraint.table;
        let data_rises = constraint.data_rises;
        let sequence = match constraint.kind {
            ConstraintKind::Setup => Sequence::Setup { data_rises },
            ConstraintKind::Hold => Sequence::Hold { data_rises },
        };
        for (i, &enable_slew) in table.index_1.iter().enumerate() {
            for (j, &data_slew) in table.index_2.iter().enumerate() {
                points.push((Point { sequence, enable_slew, data_slew }, table.value(i, j)));
            }
        }
    }
    let Some(first) = written.constraints.first() else {
        bail!("{} has no setup or hold table", written.cell);
    };

    // The pulse runs at the fastest data slew of the written tables
    let data_slew = first.table.index_2[0];
    for output_rises in [true, false] {
        for (&enable_slew, &width) in written.pulse_width.slews.iter().zip(&written.pulse_width.values) {
            points.push((Point { sequence: Sequence::Pulse { output_rises }, enable_slew, data_slew }, width));
        }
    }
    Ok(points)
}

/// Vectors that the bench measures, in the order of `Waves`
fn vectors(latch: &LatchPlan, plan: &CellPlan) -> Vec<String> {
    let node = |pin: &str| format!("v({})", pin.to_lowercase());
    vec!["time".to_string(), node(&latch.data), node(&latch.enable), node(&plan.output)]
}

/// One whole-length run of a point, its waveforms returned for the bench's own measurement
fn job(header: &Header, plan: &CellPlan, latch: &LatchPlan, deck: &str, point: &Point, at: f64) -> Result<Job> {
    let stimulus = constraint::stimulus(header, plan, latch, point, at)?;
    Ok(Job {
        label: format!("{} {} at {at:.4} ns, whole", plan.name(), point.describe(latch)),
        deck: deck.to_string(),
        alters: stimulus.alters,
        measure: Measure::Vectors {
            analysis: format!("tran {:e} {:e} 0 {:e}", stimulus.step, stimulus.stop, stimulus.step),
            vectors: vectors(latch, plan),
        },
    })
}

/// Measure one run's waveforms
fn measured(latch: &LatchPlan, plan: &CellPlan, levels: &Levels, point: &Point, outcome: &Outcome) -> Result<Measured> {
    let values = outcome.vectors()?;
    let names = vectors(latch, plan);
    let wave = |index: usize| values.get(&names[index]).ok_or_else(|| anyhow::anyhow!("the run has no vector {}", names[index]));
    let waves = Waves { time: wave(0)?, data: wave(1)?, enable: wave(2)?, output: wave(3)? };
    latch_measure::measure(point.sequence, levels, &waves)
}

/// Simulate the latch at every written point at its whole length, and judge it with the bench's own measurement
/// against the reference run: the setup with D settled long before, or the widest pulse
pub fn check(kit: &Kit, header: &Header, pool: &Pool, plan: &CellPlan, written: &WrittenLatch) -> Result<Vec<Checked>> {
    let Some(latch) = &plan.latch else {
        bail!("cell {} has no latch", plan.name());
    };
    check_pins(latch, written)?;
    judge_points(kit, header, pool, plan, &points(written)?)
}

/// Simulate the latch at each point's value at its whole length and judge it with the bench's own measurement
pub fn judge_points(kit: &Kit, header: &Header, pool: &Pool, plan: &CellPlan, points: &[(Point, f64)]) -> Result<Vec<Checked>> {
    let Some(latch) = &plan.latch else {
        bail!("cell {} has no latch", plan.name());
    };
    let deck = plan.latch_deck(kit, latch)?;
    let levels = Levels {
        input_rise: header.input_threshold_pct_rise / 100.0,
        input_fall: header.input_threshold_pct_fall / 100.0,
        output_rise: header.output_threshold_pct_rise / 100.0,
        output_fall: header.output_threshold_pct_fall / 100.0,
        input_swing: plan.level(&latch.data)?,
        output_swing: plan.level(&plan.output)?,
    };

    // Run each reference once, then every point
    let mut references: Vec<(Point, f64)> = Vec::new();
    for (point, _) in points {
        let reference = point.reference(header);
        if !references.iter().any(|r| r.0 == reference.0) {
            references.push(reference);
        }
    }
    let mut jobs = Vec::new();
    for (point, at) in references.iter().chain(points) {
        jobs.push(job(header, plan, latch, &deck, point, *at)?);
    }
    let outcomes = pool.run(&format!("{} constraints, whole runs", plan.name()), &jobs)?;
    let (reference_runs, point_runs) = outcomes.split_at(references.len());
    let mut reference_seen = Vec::new();
    for ((point, _), outcome) in references.iter().zip(reference_runs) {
        let place = point.describe(latch);
        reference_seen.push(measured(latch, plan, &levels, point, outcome).with_context(|| format!("reference of {place}"))?);
    }

    let mut checked = Vec::new();
    for ((point, at), outcome) in points.iter().zip(point_runs) {
        let place = point.describe(latch);
        let seen = measured(latch, plan, &levels, point, outcome).with_context(|| place.clone())?;
        let index = references.iter().position(|r| r.0 == point.reference(header).0).expect("every reference was run");
        let judged = latch_measure::judge(point.sequence, &levels, &seen, &reference_seen[index]).with_context(|| place.clone())?;
        let figure_pct = match point.sequence {
            Sequence::Hold { .. } => judged.excursion_pct.unwrap_or(f64::INFINITY),
            _ => match (judged.delay_pushout_pct, judged.settling_pushout_pct) {
                (Some(delay), Some(settling)) => delay.max(settling),
                _ => f64::INFINITY,
            },
        };
        checked.push(Checked {
            point: *point,
            written: *at,
            passes: judged.passes,
            figure_pct,
            delay_pushout_pct: judged.delay_pushout_pct,
            settling_pushout_pct: judged.settling_pushout_pct,
        });
    }
    Ok(checked)
}

fn check_pins(latch: &LatchPlan, written: &WrittenLatch) -> Result<()> {
    if written.enable != latch.enable || written.data != latch.data {
        bail!(
            "the written latch of {} has enable {} and data {}, the netlist's cell {} and {}",
            written.cell,
            written.enable,
            written.data,
            latch.enable,
            latch.data
        );
    }
    Ok(())
}

/// Judge the written constraints of one latch cell on a netlist, write the report and its record, and return the record
pub fn run(setup: &Setup, netlist: &Path, liberty: &Path, cell: &str, report: &Path) -> Result<BenchRecord> {
    if !netlist.is_file() {
        bail!("netlist {} does not exist", netlist.display());
    }
    let (file, subckt) = locate_subckt(netlist, cell)?;
    let library = KitLibrary::read(&setup.kit.liberty_tt())?;
    let plan = CellPlan::new(&library, cell, subckt, Source::KitSpice, &file)?;
    let written = read_latch(liberty, cell)?;
    eprintln!("latch_constraints: {} from {}, simulated on {}", cell, liberty.display(), file.display());

    let checked = check(&setup.kit, &library.header, &setup.pool, &plan, &written)?;
    let record = BenchRecord {
        run: setup.run_line()?,
        liberty: liberty.display().to_string(),
        cell: cell.to_string(),
        checked,
    };
    for item in record.checked.iter().filter(|c| !c.passes) {
        let (timing_type, edge) = describe(&item.point);
        eprintln!(
            "latch_constraints: {timing_type} {edge} at ({}, {}) ns fails at its written {:.4} ns (figure {:.2} %)",
            item.point.enable_slew,
            item.point.data_slew,
            item.written,
            item.figure_pct
        );
    }
    write_file(report, &markdown(&record))?;
    write_file(&report.with_extension("json"), &serde_json::to_string_pretty(&record)?)?;
    Ok(record)
}

/// The bench's figures as signoff reads them, one `name = number` line each
pub fn figures(record: &BenchRecord) -> Result<String> {
    let Some(worst) = record.worst_pushout() else {
        bail!("the bench checked no setup or pulse-width point");
    };
    Ok(format!("failures = {}\nworst_pushout_pct = {:.3}\n", record.failures(), worst.figure_pct))
}

fn describe(point: &Point) -> (String, String) {
    let edge = |rises: bool| if rises { "rise" } else { "fall" };
    match point.sequence {
        Sequence::Setup { data_rises } => ("setup_falling".into(), edge(data_rises).into()),
        Sequence::Hold { data_rises } => ("hold_falling".into(), edge(data_rises).into()),
        Sequence::Pulse { output_rises } => ("min_pulse_width".into(), format!("output {}", edge(output_rises))),
    }
}

fn percent(value: Option<f64>) -> String {
    value.map_or("none".to_string(), |v| format!("{v:.2}"))
}

/// Markdown of every checked point
pub fn markdown(record: &BenchRecord) -> String {
    let mut text = format!(
        "# Latch constraints of {}\n\nEach written setup, hold and pulse width of {} was simulated at its own value over \
         the sequence's whole length, and Q was measured from the waveforms with the bench's own code. A setup or pulse \
         width passes when Q's 50 % delay and its settling time, from the input's 50 % crossing until Q enters and then \
         stays within 10 % of the new rail, are each at most {LIMIT_PCT} % above those of the reference run (the setup \
         with D settled long before, or the widest pulse). A hold passes when Q stays within {LIMIT_PCT} % of the swing \
         of its stored rail. Failures: {} of {}.\n\nRun: {}\n\n",
        record.cell,
        record.liberty,
        record.failures(),
        record.checked.len(),
        record.run
    );
    let rows: Vec<Vec<String>> = record
        .checked
        .iter()
        .map(|c| {
            let (timing_type, edge) = describe(&c.point);
            vec![
                timing_type,
                edge,
                format!("{}", c.point.enable_slew),
                format!("{}", c.point.data_slew),
                format!("{:.4}", c.written),
                percent(c.delay_pushout_pct),
                percent(c.settling_pushout_pct),
                format!("{:.2}", c.figure_pct),
                if c.passes { "yes".into() } else { "no".into() },
            ]
        })
        .collect();
    text.push_str(&table(
        &[
            "constraint",
            "edge",
            "enable slew (ns)",
            "data slew (ns)",
            "written (ns)",
            "delay push-out (%)",
            "settling push-out (%)",
            "figure (%)",
            "passes",
        ],
        &rows,
    ));
    text.push_str(
        "\nThe figure is the larger of the two push-outs for setup and pulse width (inf where Q never switches or never \
         settles), and Q's largest excursion from its stored rail in percent of the swing for hold.\n",
    );
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn checked(sequence: Sequence, figure_pct: f64, passes: bool) -> Checked {
        let point = Point { sequence, enable_slew: 0.01, data_slew: 0.5 };
        let pushout = (!matches!(sequence, Sequence::Hold { .. })).then_some(figure_pct);
        Checked { point, written: 0.1, passes, figure_pct, delay_pushout_pct: pushout, settling_pushout_pct: pushout }
    }

    fn record(checked: Vec<Checked>) -> BenchRecord {
        BenchRecord { run: "made up".into(), liberty: "nokit.lib".into(), cell: "nokit_latch".into(), checked }
    }

    #[test]
    fn worst_pushout_is_found_in_either_order() {
        eprintln!("latch bench: the greater push-out wins in both orders, and hold excursions are kept apart");
        let setup = Sequence::Setup { data_rises: true };
        let pulse = Sequence::Pulse { output_rises: false };
        let hold = Sequence::Hold { data_rises: true };
        let a = checked(setup, 4.0, true);
        let b = checked(pulse, 7.5, true);
        let c = checked(hold, 9.9, true);
        for order in [vec![a.clone(), b.clone(), c.clone()], vec![c.clone(), b.clone(), a.clone()]] {
            let record = record(order);
            assert_eq!(record.worst_pushout().unwrap().figure_pct, 7.5);
            assert_eq!(record.worst_excursion().unwrap().figure_pct, 9.9);
        }
    }

    #[test]
    fn failures_are_counted_and_printed() {
        eprintln!("latch bench: two failing points of three");
        let setup = Sequence::Setup { data_rises: false };
        let record = record(vec![checked(setup, 12.0, false), checked(setup, 3.0, true), checked(setup, f64::INFINITY, false)]);
        assert_eq!(record.failures(), 2);
        let text = figures(&record).unwrap();
        assert!(text.contains("failures = 2\n"), "{text}");
        assert!(text.contains("worst_pushout_pct = inf"), "{text}");
    }

    #[test]
    fn a_record_without_setup_points_has_no_figures() {
        eprintln!("latch bench: hold points alone give no push-out figure");
        let record = record(vec![checked(Sequence::Hold { data_rises: true }, 1.0, true)]);
        assert!(figures(&record).is_err());
    }
}
