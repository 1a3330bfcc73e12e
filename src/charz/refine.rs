// Grid refinement

use super::table::{Bound, Table, check_axis};
use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeSet, HashMap};

/// Significant digits of an inserted index value, as it is written to Liberty.
pub const INDEX_DIGITS: usize = 7;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Grid {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

/// Refinement limits, counted in axis points and rounds.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub struct Limits {
    pub max_points_1: usize,
    pub max_points_2: usize,
    pub max_rounds: usize,
}

/// One table compared at one between point.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Check {
    pub point: (f64, f64),
    pub table: usize,
    pub simulated: f64,
    pub interpolated: f64,
}

impl Check {
    pub fn misses(&self, bound: Bound) -> bool {
        bound.misses(self.simulated, self.interpolated)
    }

    pub fn ratio(&self, bound: Bound) -> f64 {
        bound.ratio(self.simulated, self.interpolated)
    }
}

/// Final grid and tables with the between-point checks of that grid. Misses are left only
/// when a limit stopped the refinement.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Refinement {
    pub grid: Grid,
    pub tables: Vec<Table>,
    pub bound: Bound,
    pub checks: Vec<Check>,
    pub rounds: usize,
    pub misses: Vec<Check>,
}

impl Refinement {
    /// Check of one table with the largest error relative to its allowed error.
    pub fn worst(&self, table: usize) -> Option<&Check> {
        self.checks
            .iter()
            .filter(|check| check.table == table)
            .max_by(|a, b| a.ratio(self.bound).total_cmp(&b.ratio(self.bound)))
    }

    /// Error of the worst check of one table, in percent of its simulated value.
    pub fn worst_pct(&self, table: usize) -> Option<f64> {
        self.worst(table)
            .map(|check| self.bound.error_pct(check.simulated, check.interpolated))
    }
}

/// Rounds to a number of significant digits through the decimal text, so the result is the
/// f64 that reading the written value back gives.
pub fn round_sig(x: f64, digits: usize) -> f64 {
    if x == 0.0 || !x.is_finite() {
        return x;
    }
    let text = format!("{:.*e}", digits.max(1) - 1, x);
    text.parse().expect("formatted float parses")
}

/// Between point with the intervals it splits on a miss.
struct Between {
    point: (f64, f64),
    split_1: Option<usize>,
    split_2: Option<usize>,
}

fn midpoints(name: &str, axis: &[f64]) -> Result<Vec<f64>> {
    axis.windows(2)
        .map(|pair| {
            let middle = round_sig(0.5 * (pair[0] + pair[1]), INDEX_DIGITS);
            if middle <= pair[0] || middle >= pair[1] {
                bail!(
                    "{name} interval {} to {} is too narrow to split at {INDEX_DIGITS} digits",
                    pair[0],
                    pair[1]
                );
            }
            Ok(middle)
        })
        .collect()
}

fn between_points(grid: &Grid) -> Result<Vec<Between>> {
    let middle_1 = midpoints("index_1", &grid.index_1)?;
    let middle_2 = midpoints("index_2", &grid.index_2)?;
    let mut points = Vec::new();

    // edge midpoints along index_1
    for (i, &x) in middle_1.iter().enumerate() {
        for &y in &grid.index_2 {
            points.push(Between { point: (x, y), split_1: Some(i), split_2: None });
        }
    }

    // edge midpoints along index_2
    for &x in &grid.index_1 {
        for (j, &y) in middle_2.iter().enumerate() {
            points.push(Between { point: (x, y), split_1: None, split_2: Some(j) });
        }
    }

    // cell centres
    for (i, &x) in middle_1.iter().enumerate() {
        for (j, &y) in middle_2.iter().enumerate() {
            points.push(Between { point: (x, y), split_1: Some(i), split_2: Some(j) });
        }
    }
    Ok(points)
}

fn split_axis(axis: &[f64], intervals: &BTreeSet<usize>) -> Vec<f64> {
    let mut split = Vec::with_capacity(axis.len() + intervals.len());
    for (k, &node) in axis.iter().enumerate() {
        split.push(node);
        if intervals.contains(&k) {
            split.push(round_sig(0.5 * (node + axis[k + 1]), INDEX_DIGITS));
        }
    }
    split
}

type Key = (u64, u64);

fn key(point: (f64, f64)) -> Key {
    (point.0.to_bits(), point.1.to_bits())
}

/// Simulates, in one batch, the points that have no values yet.
fn fetch<F>(
    cache: &mut HashMap<Key, Vec<f64>>,
    points: &[(f64, f64)],
    tables: usize,
    simulate: &mut F,
) -> Result<()>
where
    F: FnMut(&[(f64, f64)]) -> Result<Vec<Vec<f64>>>,
{
    // collect the new points once each
    let mut asked = BTreeSet::new();
    let missing: Vec<(f64, f64)> = points
        .iter()
        .copied()
        .filter(|&point| !cache.contains_key(&key(point)) && asked.insert(key(point)))
        .collect();
    if missing.is_empty() {
        return Ok(());
    }

    // check the answer before keeping it
    let results = simulate(&missing)?;
    if results.len() != missing.len() {
        bail!("simulation returned {} points for {} asked", results.len(), missing.len());
    }
    for (point, values) in missing.iter().zip(&results) {
        if values.len() != tables {
            bail!(
                "simulation returned {} values at ({}, {}), expected {tables}",
                values.len(),
                point.0,
                point.1
            );
        }
        if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
            bail!("simulation returned a non-finite value ({bad}) at ({}, {})", point.0, point.1);
        }
    }
    for (point, values) in missing.into_iter().zip(results) {
        cache.insert(key(point), values);
    }
    Ok(())
}

/// Adds axis points until bilinear lookup meets the bound at every between point, or a
/// limit stops it with the misses left listed.
pub fn refine<F>(
    start: &Grid,
    tables: usize,
    bound: Bound,
    limits: &Limits,
    mut simulate: F,
) -> Result<Refinement>
where
    F: FnMut(&[(f64, f64)]) -> Result<Vec<Vec<f64>>>,
{
    check_axis("index_1", &start.index_1)?;
    check_axis("index_2", &start.index_2)?;
    if tables == 0 {
        bail!("refinement needs at least one table");
    }
    if limits.max_rounds == 0 {
        bail!("refinement needs at least one round");
    }

    let mut grid = start.clone();
    let mut cache: HashMap<Key, Vec<f64>> = HashMap::new();
    let mut rounds = 0;
    loop {
        rounds += 1;

        // simulate the grid and build its tables
        let nodes: Vec<(f64, f64)> = grid
            .index_1
            .iter()
            .flat_map(|&x| grid.index_2.iter().map(move |&y| (x, y)))
            .collect();
        fetch(&mut cache, &nodes, tables, &mut simulate)?;
        let built = (0..tables)
            .map(|table| {
                let values = nodes.iter().map(|&node| cache[&key(node)][table]).collect();
                Table::new(grid.index_1.clone(), grid.index_2.clone(), values)
            })
            .collect::<Result<Vec<Table>>>()?;

        // compare every between point
        let between = between_points(&grid)?;
        let points: Vec<(f64, f64)> = between.iter().map(|item| item.point).collect();
        fetch(&mut cache, &points, tables, &mut simulate)?;
        let mut checks = Vec::with_capacity(between.len() * tables);
        let mut misses = Vec::new();
        let mut split_1 = BTreeSet::new();
        let mut split_2 = BTreeSet::new();
        for item in &between {
            let simulated = &cache[&key(item.point)];
            for (table, lookup) in built.iter().enumerate() {
                let check = Check {
                    point: item.point,
                    table,
                    simulated: simulated[table],
                    interpolated: lookup.lookup(item.point.0, item.point.1),
                };
                if check.misses(bound) {
                    split_1.extend(item.split_1);
                    split_2.extend(item.split_2);
                    misses.push(check);
                }
                checks.push(check);
            }
        }

        // stop when clean or when a split would pass a limit
        let fits_1 = split_1.is_empty() || grid.index_1.len() + split_1.len() <= limits.max_points_1;
        let fits_2 = split_2.is_empty() || grid.index_2.len() + split_2.len() <= limits.max_points_2;
        if misses.is_empty() || rounds >= limits.max_rounds || !fits_1 || !fits_2 {
            return Ok(Refinement { grid, tables: built, bound, checks, rounds, misses });
        }

        // insert the midpoints of the missed intervals
        grid.index_1 = split_axis(&grid.index_1, &split_1);
        grid.index_2 = split_axis(&grid.index_2, &split_2);
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charz::table::{ARC_BOUND, REFINE_BOUND as BOUND};
    use std::cell::RefCell;

    fn start() -> Grid {
        Grid { index_1: vec![0.01, 0.05, 0.09], index_2: vec![0.001, 0.011, 0.021] }
    }

    fn roomy() -> Limits {
        Limits { max_points_1: 20, max_points_2: 20, max_rounds: 10 }
    }

    fn bilinear(x: f64, y: f64) -> f64 {
        1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y
    }

    // Bump that puts a point at `ratio` times its allowed error, because the grid around it
    // interpolates the plain surface exactly.
    fn bump_for(base: f64, ratio: f64) -> f64 {
        let share = BOUND.pct / 100.0;
        share * ratio * base / (1.0 - share * ratio)
    }

    fn same(a: (f64, f64), b: (f64, f64)) -> bool {
        (a.0 - b.0).abs() < 1e-12 && (a.1 - b.1).abs() < 1e-12
    }

    /// Two tables, the second bumped at one point.
    fn bumped(at: (f64, f64), ratio: f64) -> impl FnMut(&[(f64, f64)]) -> Result<Vec<Vec<f64>>> {
        move |points| {
            Ok(points
                .iter()
                .map(|&(x, y)| {
                    let base = bilinear(x, y);
                    let bump = if same((x, y), at) { bump_for(base, ratio) } else { 0.0 };
                    vec![0.5 * base, base + bump]
                })
                .collect())
        }
    }

    fn check_count(grid: &Grid) -> usize {
        let n1 = grid.index_1.len();
        let n2 = grid.index_2.len();
        (n1 - 1) * n2 + n1 * (n2 - 1) + (n1 - 1) * (n2 - 1)
    }

    #[test]
    fn rounds_to_seven_digits() {
        eprintln!("refine: round_sig");
        assert_eq!(round_sig(0.5 * (0.01 + 0.05), 7), 0.03);
        assert_eq!(round_sig(1.23456789, 7), 1.234568);
        assert_eq!(round_sig(0.000123456789, 7), 0.0001234568);
        assert_eq!(round_sig(-98765.4321, 7), -98765.43);
        assert_eq!(round_sig(2.5e-3, 7), 0.0025);
        assert_eq!(round_sig(0.0, 7), 0.0);

        eprintln!("refine: round_sig is stable");
        for x in [0.0123456789, 7.77777777, 3.0e-5 / 7.0] {
            let once = round_sig(x, 7);
            assert_eq!(round_sig(once, 7), once);
            assert_eq!(format!("{once:.6e}").parse::<f64>().unwrap(), once);
        }
    }

    #[test]
    fn bilinear_surface_needs_no_point() {
        eprintln!("refine: exactly bilinear surface");
        let mut calls = 0;
        let result = refine(&start(), 2, BOUND, &roomy(), |points| {
            calls += 1;
            bumped((-1.0, -1.0), 0.0)(points)
        })
        .unwrap();
        assert_eq!(result.grid, start());
        assert_eq!(result.rounds, 1);
        assert_eq!(calls, 2);
        assert!(result.misses.is_empty());
        assert_eq!(result.checks.len(), 2 * check_count(&start()));
        assert!(result.checks.iter().all(|check| !check.misses(BOUND)));
        assert!(result.checks.iter().all(|check| check.ratio(BOUND) < 1e-9));
    }

    #[test]
    fn a_miss_inside_the_arc_bound_still_splits() {
        eprintln!("refine: a between point at 4 %, inside the arc bound of 5 % and past the refinement bound of 3.5 %");
        let at = (0.03, 0.011);
        let ratio = 4.0 / BOUND.pct;
        let result = refine(&start(), 2, BOUND, &roomy(), bumped(at, ratio)).unwrap();
        assert_eq!(result.grid.index_1, vec![0.01, 0.03, 0.05, 0.09]);
        let base = bilinear(at.0, at.1);
        assert!(!ARC_BOUND.misses(base + bump_for(base, ratio), base));
        assert_eq!((BOUND.pct, BOUND.abs), (3.5, 0.0014));
    }

    #[test]
    fn edge_miss_on_index_1_splits_index_1() {
        let at = (0.03, 0.011);

        eprintln!("refine: index_1 midpoint just inside the bound");
        let result = refine(&start(), 2, BOUND, &roomy(), bumped(at, 0.99)).unwrap();
        assert_eq!(result.grid, start());
        assert!(result.misses.is_empty());
        let worst = result.worst(1).unwrap();
        assert!(same(worst.point, at));
        assert!((worst.ratio(BOUND) - 0.99).abs() < 1e-9);

        eprintln!("refine: index_1 midpoint just past the bound");
        let result = refine(&start(), 2, BOUND, &roomy(), bumped(at, 1.01)).unwrap();
        assert_eq!(result.grid.index_1, vec![0.01, 0.03, 0.05, 0.09]);
        assert_eq!(result.grid.index_2, start().index_2);
        assert_eq!(result.rounds, 2);
        assert!(result.misses.is_empty());
        assert_eq!(result.checks.len(), 2 * check_count(&result.grid));
    }

    #[test]
    fn edge_miss_on_index_2_splits_index_2() {
        let at = (0.09, 0.016);

        eprintln!("refine: index_2 midpoint just inside the bound");
        let result = refine(&start(), 2, BOUND, &roomy(), bumped(at, 0.99)).unwrap();
        assert_eq!(result.grid, start());

        eprintln!("refine: index_2 midpoint just past the bound");
        let result = refine(&start(), 2, BOUND, &roomy(), bumped(at, 1.01)).unwrap();
        assert_eq!(result.grid.index_1, start().index_1);
        assert_eq!(result.grid.index_2, vec![0.001, 0.011, 0.016, 0.021]);
        assert!(result.misses.is_empty());
    }

    #[test]
    fn centre_miss_splits_both_axes() {
        let at = (0.03, 0.006);

        eprintln!("refine: cell centre just inside the bound");
        let result = refine(&start(), 2, BOUND, &roomy(), bumped(at, 0.99)).unwrap();
        assert_eq!(result.grid, start());

        eprintln!("refine: cell centre just past the bound");
        let result = refine(&start(), 2, BOUND, &roomy(), bumped(at, 1.01)).unwrap();
        assert_eq!(result.grid.index_1, vec![0.01, 0.03, 0.05, 0.09]);
        assert_eq!(result.grid.index_2, vec![0.001, 0.006, 0.011, 0.021]);
        assert!(result.misses.is_empty());
    }

    #[test]
    fn curved_surface_converges_without_asking_twice() {
        eprintln!("refine: exponential along index_1");
        let asked = RefCell::new(Vec::new());
        let mut calls = 0;
        let result = refine(&start(), 1, BOUND, &roomy(), |points| {
            calls += 1;
            asked.borrow_mut().extend_from_slice(points);
            Ok(points.iter().map(|&(x, y)| vec![0.1 * (40.0 * x).exp() + y]).collect())
        })
        .unwrap();

        assert!(result.misses.is_empty());
        assert!(result.rounds > 1);
        assert!(calls <= 2 * result.rounds, "{calls} calls in {} rounds", result.rounds);
        let steps: Vec<f64> = (1..10).map(|k| k as f64 / 100.0).collect();
        assert_eq!(result.grid.index_1, steps);

        // Missed cell centres split index_2 as well, although the surface is linear along it.
        assert_eq!(result.grid.index_2.len(), 9);
        assert_eq!(result.checks.len(), check_count(&result.grid));
        assert!(result.checks.iter().all(|check| !check.misses(BOUND)));

        eprintln!("refine: no point simulated twice");
        let asked = asked.into_inner();
        let distinct: BTreeSet<Key> = asked.iter().map(|&point| key(point)).collect();
        assert_eq!(distinct.len(), asked.len());
    }

    #[test]
    fn reached_limits_leave_misses_listed() {
        let at = (0.03, 0.011);

        eprintln!("refine: index_1 already at its point limit");
        let limits = Limits { max_points_1: 3, ..roomy() };
        let result = refine(&start(), 2, BOUND, &limits, bumped(at, 1.01)).unwrap();
        assert_eq!(result.grid, start());
        assert_eq!(result.misses.len(), 1);
        assert!(same(result.misses[0].point, at));
        assert_eq!(result.misses[0].table, 1);

        eprintln!("refine: a single round allowed");
        let limits = Limits { max_rounds: 1, ..roomy() };
        let result = refine(&start(), 2, BOUND, &limits, bumped(at, 1.01)).unwrap();
        assert_eq!(result.rounds, 1);
        assert_eq!(result.misses.len(), 1);

        eprintln!("refine: index_2 limit does not stop an index_1 split");
        let limits = Limits { max_points_2: 3, ..roomy() };
        let result = refine(&start(), 2, BOUND, &limits, bumped(at, 1.01)).unwrap();
        assert!(result.misses.is_empty());
        assert_eq!(result.grid.index_1.len(), 4);

        eprintln!("refine: round limit on a curved surface");
        let limits = Limits { max_rounds: 2, ..roomy() };
        let result = refine(&start(), 1, BOUND, &limits, |points| {
            Ok(points.iter().map(|&(x, y)| vec![0.1 * (40.0 * x).exp() + y]).collect())
        })
        .unwrap();
        assert_eq!(result.rounds, 2);
        assert!(!result.misses.is_empty());
        let counted = result.checks.iter().filter(|check| check.misses(BOUND)).count();
        assert_eq!(result.misses.len(), counted);
    }

    #[test]
    fn refuses_bad_simulations_and_inputs() {
        let refused = |result: Result<Refinement>, words: &str| {
            let message = result.unwrap_err().to_string();
            eprintln!("refine: refused with: {message}");
            assert!(message.contains(words), "{message}");
        };
        let plain = || bumped((-1.0, -1.0), 0.0);

        refused(
            refine(&start(), 2, BOUND, &roomy(), |points| {
                let mut values = plain()(points)?;
                values.pop();
                Ok(values)
            }),
            "points for",
        );
        refused(
            refine(&start(), 2, BOUND, &roomy(), |points| {
                let mut values = plain()(points)?;
                values.push(vec![1.0, 1.0]);
                Ok(values)
            }),
            "points for",
        );
        refused(refine(&start(), 3, BOUND, &roomy(), plain()), "expected 3");
        refused(refine(&start(), 1, BOUND, &roomy(), plain()), "expected 1");
        refused(
            refine(&start(), 2, BOUND, &roomy(), |points| {
                let mut values = plain()(points)?;
                values[0][1] = f64::NAN;
                Ok(values)
            }),
            "non-finite",
        );
        refused(
            refine(&start(), 2, BOUND, &roomy(), |_| anyhow::bail!("ngspice failed")),
            "ngspice failed",
        );

        let short = Grid { index_1: vec![0.01], index_2: start().index_2 };
        refused(refine(&short, 2, BOUND, &roomy(), plain()), "index_1 has 1 point");
        let falling = Grid { index_1: start().index_1, index_2: vec![0.02, 0.01] };
        refused(refine(&falling, 2, BOUND, &roomy(), plain()), "index_2 is not strictly");
        let narrow = Grid { index_1: vec![1.0, 1.0000001], index_2: start().index_2 };
        refused(refine(&narrow, 2, BOUND, &roomy(), plain()), "too narrow");
        refused(refine(&start(), 0, BOUND, &roomy(), plain()), "at least one table");
        let none = Limits { max_rounds: 0, ..roomy() };
        refused(refine(&start(), 2, BOUND, &none, plain()), "at least one round");
    }

    #[test]
    fn worst_picks_the_largest_relative_error_in_either_order() {
        // The 1 ns point has the larger absolute error, the 10 ps point the larger ratio.
        let loose = Check { point: (0.1, 0.01), table: 0, simulated: 1.0, interpolated: 1.03 };
        let tight = Check { point: (0.2, 0.01), table: 0, simulated: 0.01, interpolated: 0.0115 };
        let other = Check { point: (0.3, 0.01), table: 1, simulated: 0.01, interpolated: 0.02 };
        let grid = start();
        let table = Table::new(grid.index_1.clone(), grid.index_2.clone(), vec![0.0; 9]).unwrap();
        let make = |checks: Vec<Check>| Refinement {
            grid: grid.clone(),
            tables: vec![table.clone(), table.clone()],
            bound: BOUND,
            checks,
            rounds: 1,
            misses: Vec::new(),
        };

        for checks in [vec![loose, tight, other], vec![other, tight, loose]] {
            eprintln!("refine: worst of {} checks", checks.len());
            let result = make(checks);
            assert_eq!(result.worst(0), Some(&tight));
            assert!((result.worst_pct(0).unwrap() - 15.0).abs() < 1e-9);
            assert_eq!(result.worst(1), Some(&other));
            assert_eq!(result.worst(2), None);
            assert_eq!(result.worst_pct(2), None);
        }
    }
}
