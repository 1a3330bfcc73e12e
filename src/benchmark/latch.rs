// Latch search benchmark

use crate::benchmark::cells::{children_cpu, fresh_plan};
use crate::charz::cell::CellPlan;
use crate::charz::constraint::{self, AIM_PCT, Found, Mode, Point, RESOLUTION, Sequence};
use crate::charz::latch::LatchPlan;
use crate::charz::timing::MAX_STEP;
use crate::kit::liberty::KitLibrary;
use crate::report::table;
use crate::setup::{Options, Setup};
use crate::sim::pool::Pool;
use anyhow::{Context, Result, anyhow, bail};
use std::time::Instant;

pub const LATCH: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

/// Differences in ps whose exceedances are counted
pub const COUNTED_PS: [f64; 3] = [0.25, 0.5, 1.0];

/// Largest difference between the two searches' constraints, in ps
pub const LIMIT_PS: f64 = 1.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Setup,
    Hold,
    PulseWidth,
}

impl Kind {
    pub const ALL: [Kind; 3] = [Kind::Setup, Kind::Hold, Kind::PulseWidth];

    pub fn of(sequence: Sequence) -> Kind {
        match sequence {
            Sequence::Setup { .. } => Kind::Setup,
            Sequence::Hold { .. } => Kind::Hold,
            Sequence::Pulse { .. } => Kind::PulseWidth,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Kind::Setup => "setup",
            Kind::Hold => "hold",
            Kind::PulseWidth => "pulse width",
        }
    }
}

/// Every search of the latch in one mode: times in seconds
#[derive(Debug, Clone)]
pub struct ModeRun {
    pub mode: Mode,
    pub wall: f64,
    pub cpu: f64,
    pub found: Vec<Found>,
}

impl ModeRun {
    pub fn runs(&self) -> usize {
        self.found.iter().map(|f| f.runs).sum()
    }
}

/// The largest difference of the fast search from the reference search among some points, in ns
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Largest {
    pub point: Point,
    pub difference: f64,
    pub points: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub overall: Largest,
    /// One entry for each kind that has points, in the order of `Kind::ALL`
    pub kinds: Vec<(Kind, Largest)>,
    /// Points whose difference is past each of `COUNTED_PS`
    pub past: [usize; 3],
}

#[derive(Debug, Clone)]
pub struct LatchBenchmark {
    pub cell: String,
    pub latch: LatchPlan,
    pub workers: usize,
    pub reference: ModeRun,
    pub fast: ModeRun,
    pub comparison: Comparison,
}

fn keep_larger(slot: &mut Option<Largest>, point: Point, difference: f64) {
    match slot {
        Some(largest) => {
            largest.points += 1;
            if difference.abs() > largest.difference.abs() {
                largest.point = point;
                largest.difference = difference;
            }
        }
        None => *slot = Some(Largest { point, difference, points: 1 }),
    }
}

/// Match every reference constraint with its fast one and find the largest differences
pub fn compare(latch: &LatchPlan, fine: &[Found], search: &[Found]) -> Result<Comparison> {
    if fine.is_empty() || fine.len() != search.len() {
        bail!("{} constraints by the reference search against {} by the fast one", fine.len(), search.len());
    }
    let mut overall = None;
    let mut kinds: Vec<(Kind, Option<Largest>)> = Kind::ALL.iter().map(|&k| (k, None)).collect();
    let mut past = [0; 3];
    for (index, reference) in fine.iter().enumerate() {
        let place = reference.point.describe(latch);
        if fine[..index].iter().any(|f| f.point == reference.point) {
            bail!("{place} comes twice in the reference search");
        }
        let matches: Vec<&Found> = search.iter().filter(|s| s.point == reference.point).collect();
        let [other] = matches[..] else {
            bail!("{place} has {} constraints in the fast search, not one", matches.len());
        };
        if !reference.value.is_finite() || !other.value.is_finite() {
            bail!("{place}: {} ns by the reference search and {} ns by the fast one", reference.value, other.value);
        }

        // Keep the largest of each kind and count the larger ones
        let difference = other.value - reference.value;
        keep_larger(&mut overall, reference.point, difference);
        let slot = kinds.iter_mut().find(|(k, _)| *k == Kind::of(reference.point.sequence)).expect("every kind");
        keep_larger(&mut slot.1, reference.point, difference);
        for (count, limit) in past.iter_mut().zip(COUNTED_PS) {
            if difference.abs() * 1e3 > limit {
                *count += 1;
            }
        }
    }
    Ok(Comparison {
        overall: overall.expect("at least one point"),
        kinds: kinds.into_iter().filter_map(|(k, largest)| Some((k, largest?))).collect(),
        past,
    })
}

/// Search every point over its whole window in one mode and time the workers
fn run_mode(setup: &Setup, library: &KitLibrary, plan: &CellPlan, latch: &LatchPlan, mode: Mode) -> Result<ModeRun> {
    let header = &library.header;
    let points = constraint::points(latch)
        .into_iter()
        .map(|point| Ok((point, constraint::window(header, &point, None)?)))
        .collect::<Result<Vec<_>>>()?;
    eprintln!("latch benchmark: {} searches of {LATCH}, {mode:?} mode", points.len());
    let cpu = children_cpu()?;
    let started = Instant::now();
    let found = constraint::search(&setup.kit, header, &setup.pool, plan, latch, &points, mode)
        .with_context(|| format!("the {mode:?} search"))?;
    let wall = started.elapsed().as_secs_f64();
    let cpu = children_cpu()? - cpu;
    let run = ModeRun { mode, wall, cpu, found };
    eprintln!("latch benchmark: {mode:?} mode, {} runs in {wall:.1} s, {cpu:.1} CPU s", run.runs());
    Ok(run)
}

/// Fail when the two searches' constraints differ by more than the limit
pub fn check(benchmark: &LatchBenchmark) -> Result<()> {
    let largest = &benchmark.comparison.overall;
    if largest.difference.abs() * 1e3 > LIMIT_PS {
        bail!(
            "the fast search differs from bisection over whole runs by {:+.3} ps at {}, more than {LIMIT_PS} ps",
            largest.difference * 1e3,
            largest.point.describe(&benchmark.latch)
        );
    }
    Ok(())
}

/// Time the latch's constraint searches by bisection over whole runs and by the fast search, the cache off
pub fn run(options: &Options) -> Result<LatchBenchmark> {
    let mut options = options.clone();
    options.no_cache = true;
    options.jobs = Some(options.jobs.unwrap_or_else(Pool::default_workers));
    let setup = Setup::new(&options)?;
    let library = KitLibrary::read(&setup.kit.liberty_tt())?;
    let plan = fresh_plan(&setup, &library, &options.build.join("benchmark"), LATCH)?;
    let latch = plan.latch.clone().ok_or_else(|| anyhow!("{LATCH} has no latch in its plan"))?;

    // Run bisection over whole runs first, then the fast search; a search that fails in either fails the benchmark
    let reference = run_mode(&setup, &library, &plan, &latch, Mode::Reference)?;
    let fast = run_mode(&setup, &library, &plan, &latch, Mode::Fast)?;
    let comparison = compare(&latch, &reference.found, &fast.found)?;
    Ok(LatchBenchmark { cell: LATCH.to_string(), latch, workers: setup.pool.workers, reference, fast, comparison })
}

fn picoseconds(difference: f64) -> String {
    format!("{:+.2}", difference * 1e3)
}

/// Paragraphs and tables of the latch searches for the cell section
pub fn markdown(benchmark: &LatchBenchmark) -> Result<String> {
    let latch = &benchmark.latch;
    let grid = &latch.constraint_grid;
    let searches = benchmark.reference.found.len();
    let mut text = format!(
        "The {searches} constraint searches of {} were run twice with the cache off and {} workers: setup and hold of \
         both {} edges on the {}×{} constraint grid, and {} pulse width of both output edges at {} {} slews, each over \
         its whole window. Both searches judge a run by the same rule and aim at {AIM_PCT} %, and both hold every \
         transient to the fine step, a tenth of the fastest ramp and at most {} ps. The reference search bisects to \
         {} ps over runs at their whole length. The fast search narrows the bracket by regula falsi in its Illinois \
         form, falls back to bisection once a run neither halves the bracket nor halves the margin of the end it \
         replaces, and ends each run once the last move is over, the reference run's settling time and its 10 % \
         allowance have passed, and Q and the storage node sit within 2 % of a rail. The runs include the window ends \
         and the shared reference runs. The CPU time is that of the worker processes, read after each search ended, \
         and the time per run is the CPU time over the runs.\n\n",
        benchmark.cell,
        benchmark.workers,
        latch.data,
        grid.index_1.len(),
        grid.index_2.len(),
        latch.enable,
        latch.pulse_slews.len(),
        latch.enable,
        MAX_STEP * 1e12,
        RESOLUTION * 1e3,
    );

    // Timings
    let mut rows = Vec::new();
    for run in [&benchmark.reference, &benchmark.fast] {
        let runs = run.runs();
        if runs == 0 {
            bail!("the {:?} search has no runs", run.mode);
        }
        let name = match run.mode {
            Mode::Reference => "bisection, whole runs",
            Mode::Fast => "regula falsi, shorter runs",
        };
        rows.push(vec![
            name.to_string(),
            run.found.len().to_string(),
            runs.to_string(),
            format!("{:.1}", run.wall),
            format!("{:.1}", run.cpu),
            format!("{:.3}", run.cpu / runs as f64),
        ]);
    }
    text.push_str(&table(
        &["search", "searches", "runs", "wall time (s)", "CPU time (s)", "CPU time per run (s)"],
        &rows,
    ));

    // Differences
    let comparison = &benchmark.comparison;
    let [quarter, half, one] = comparison.past;
    text.push_str(&format!(
        "\nThe table below gives, for each kind, the fast search's value minus the reference search's at the point \
         where it is largest in magnitude. Of the {searches} points, {quarter} differ by more than {} ps, {half} by more \
         than {} ps and {one} by more than {} ps. The benchmark fails when any point differs by more than {LIMIT_PS} ps, \
         or when a search fails in either way.\n\n",
        COUNTED_PS[0], COUNTED_PS[1], COUNTED_PS[2],
    ));
    let mut rows = Vec::new();
    for (name, largest) in
        comparison.kinds.iter().map(|(k, l)| (k.name(), l)).chain([("all", &comparison.overall)])
    {
        rows.push(vec![
            name.to_string(),
            largest.points.to_string(),
            picoseconds(largest.difference),
            largest.point.describe(latch),
        ]);
    }
    text.push_str(&table(&["kind", "points", "fast − reference (ps)", "point"], &rows));
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn made_up() -> (LatchPlan, Vec<Found>) {
        let latch = crate::charz::made_up::latch().latch.unwrap().plan;
        let found = constraint::points(&latch)
            .into_iter()
            .enumerate()
            .map(|(k, point)| Found { point, value: 0.1 + k as f64 * 0.01, figure_pct: 0.0, runs: 14 })
            .collect();
        (latch, found)
    }

    /// The search-step list with the given differences in ps added at the given indices
    fn shifted(fine: &[Found], shifts: &[(usize, f64)]) -> Vec<Found> {
        let mut search = fine.to_vec();
        for &(index, ps) in shifts {
            search[index].value += ps * 1e-3;
        }
        search
    }

    fn index_of(found: &[Found], kind: Kind) -> Vec<usize> {
        (0..found.len()).filter(|&i| Kind::of(found[i].point.sequence) == kind).collect()
    }

    #[test]
    fn largest_difference_in_either_order() {
        eprintln!("latch benchmark: largest difference of each kind, unequal values in both orders");
        let (latch, fine) = made_up();
        let setup = index_of(&fine, Kind::Setup);
        let hold = index_of(&fine, Kind::Hold);
        let pulse = index_of(&fine, Kind::PulseWidth);
        assert_eq!((setup.len(), hold.len(), pulse.len()), (18, 18, 6));
        for (first, second) in [(2.0, -3.0), (-3.0, 2.0)] {
            let search = shifted(&fine, &[(setup[1], first), (setup[4], second), (hold[0], 0.5), (pulse[2], 4.0)]);
            let comparison = compare(&latch, &fine, &search).unwrap();
            let (kind, largest) = comparison.kinds[0];
            let worst = if first < second { setup[1] } else { setup[4] };
            assert_eq!((kind, largest.point, largest.points), (Kind::Setup, fine[worst].point, 18));
            assert!((largest.difference + 3e-3).abs() < 1e-12, "{largest:?}");
            assert_eq!(comparison.kinds[1].1.point, fine[hold[0]].point);
            assert_eq!(comparison.kinds[2].1.point, fine[pulse[2]].point);
            assert!((comparison.kinds[2].1.difference - 4e-3).abs() < 1e-12);
            assert_eq!(comparison.overall.point, fine[pulse[2]].point);
            assert_eq!(comparison.overall.points, 42);
        }

        // The search-step list in another order matches point by point
        let mut search = shifted(&fine, &[(hold[3], -1.5)]);
        search.reverse();
        let comparison = compare(&latch, &fine, &search).unwrap();
        assert_eq!(comparison.overall.point, fine[hold[3]].point);
        assert_eq!(comparison.kinds[0].1.difference, 0.0);
    }

    #[test]
    fn differences_just_past_each_count_are_counted() {
        eprintln!("latch benchmark: differences just inside and just past 0.25, 0.5 and 1 ps");
        let (latch, fine) = made_up();
        let search = shifted(&fine, &[(0, 0.249), (1, -0.251), (2, 0.499), (3, 0.501), (4, -0.999), (5, 1.001)]);
        assert_eq!(compare(&latch, &fine, &search).unwrap().past, [5, 3, 1]);
        assert_eq!(compare(&latch, &fine, &fine).unwrap().past, [0, 0, 0]);
    }

    #[test]
    fn a_missing_point_fails() {
        eprintln!("latch benchmark: a point missing from either list fails");
        let (latch, fine) = made_up();
        let mut short = fine.clone();
        short.remove(7);
        assert!(compare(&latch, &fine, &short).is_err());
        assert!(compare(&latch, &short, &fine).is_err());
        assert!(compare(&latch, &[], &[]).is_err());
    }

    #[test]
    fn a_different_point_set_fails() {
        eprintln!("latch benchmark: the same count of points but not the same points fails");
        let (latch, fine) = made_up();
        let mut moved = fine.clone();
        moved[3].point.data_slew = 0.7;
        let error = compare(&latch, &fine, &moved).unwrap_err().to_string();
        assert!(error.contains("not one"), "{error}");
        assert!(compare(&latch, &moved, &fine).is_err());

        // A point twice in place of another
        let mut twice = fine.clone();
        twice[3].point = twice[2].point;
        assert!(compare(&latch, &fine, &twice).is_err());
        assert!(compare(&latch, &twice, &fine).is_err());
    }

    #[test]
    fn markdown_names_the_largest_points() {
        eprintln!("latch benchmark: markdown of made-up runs, and a search without runs fails");
        let (latch, fine) = made_up();
        let search = shifted(&fine, &[(2, -2.5), (20, 1.25)]);
        let comparison = compare(&latch, &fine, &search).unwrap();
        let run = |mode, found: &[Found]| ModeRun { mode, wall: 100.0, cpu: 190.0, found: found.to_vec() };
        let mut benchmark = LatchBenchmark {
            cell: LATCH.into(),
            latch: latch.clone(),
            workers: 2,
            reference: run(Mode::Reference, &fine),
            fast: run(Mode::Fast, &search),
            comparison,
        };
        let text = markdown(&benchmark).unwrap();
        assert!(text.contains("| bisection, whole runs | 42 | 588 | 100.0 | 190.0 | 0.323 |"), "{text}");
        assert!(text.contains(&format!("| setup | 18 | -2.50 | {} |", fine[2].point.describe(&latch))), "{text}");
        assert!(text.contains(&format!("| hold | 18 | +1.25 | {} |", fine[20].point.describe(&latch))), "{text}");
        assert!(text.contains("| pulse width | 6 | +0.00 |"), "{text}");
        assert!(text.contains("| all | 42 | -2.50 |"), "{text}");
        assert!(text.contains("2 differ by more than 0.25 ps, 2 by more than 0.5 ps and 2 by more than 1 ps"), "{text}");
        assert!(text.contains("3×3 constraint grid") && text.contains("at most 2 ps"), "{text}");

        eprintln!("latch benchmark: a difference of 2.5 ps or 1.001 ps fails the check, one of 0.999 ps passes");
        assert!(check(&benchmark).unwrap_err().to_string().contains("-2.500 ps"));
        let within = shifted(&fine, &[(2, -0.999), (20, 0.75)]);
        let passing = LatchBenchmark { comparison: compare(&latch, &fine, &within).unwrap(), ..benchmark.clone() };
        check(&passing).unwrap();
        let past = shifted(&fine, &[(20, 1.001)]);
        assert!(check(&LatchBenchmark { comparison: compare(&latch, &fine, &past).unwrap(), ..benchmark.clone() }).is_err());

        for found in &mut benchmark.fast.found {
            found.runs = 0;
        }
        assert!(markdown(&benchmark).is_err());
    }

    #[test]
    fn a_failed_value_fails() {
        eprintln!("latch benchmark: a value that is not a number fails");
        let (latch, fine) = made_up();
        let mut garbled = fine.clone();
        garbled[10].value = f64::NAN;
        assert!(compare(&latch, &fine, &garbled).is_err());
        assert!(compare(&latch, &garbled, &fine).is_err());
    }
}
