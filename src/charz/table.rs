// NLDM tables

use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

/// Two-axis Liberty table, index_1 the input slew (ns) and index_2 the output load (pF).
/// Values are row-major, so values[i * index_2.len() + j] sits at (index_1[i], index_2[j]).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<f64>,
}

/// Refuses an axis that is too short, not finite or not strictly increasing.
pub(crate) fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if axis.len() < 2 {
        bail!("{name} has {} point(s), a table axis needs at least 2", axis.len());
    }
    if let Some(bad) = axis.iter().find(|v| !v.is_finite()) {
        bail!("{name} holds a non-finite value ({bad})");
    }
    if let Some(k) = axis.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!(
            "{name} is not strictly increasing at position {} ({} after {})",
            k + 1,
            axis[k + 1],
            axis[k]
        );
    }
    Ok(())
}

/// Interval of an axis that OpenSTA interpolates in. Values off either end use the first
/// or last interval, so the lookup extrapolates linearly.
fn interval(axis: &[f64], x: f64) -> usize {
    let last = axis.len() - 1;
    if x <= axis[0] {
        return 0;
    }
    if x >= axis[last] {
        return last - 1;
    }
    axis.partition_point(|&node| node <= x) - 1
}

impl Table {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<f64>) -> Result<Table> {
        check_axis("index_1", &index_1)?;
        check_axis("index_2", &index_2)?;
        let expected = index_1.len() * index_2.len();
        if values.len() != expected {
            bail!(
                "table has {} values, but its axes need {} × {} = {expected}",
                values.len(),
                index_1.len(),
                index_2.len()
            );
        }
        if let Some(k) = values.iter().position(|v| !v.is_finite()) {
            let columns = index_2.len();
            bail!(
                "table value at ({}, {}) is not finite ({})",
                k / columns,
                k % columns,
                values[k]
            );
        }
        Ok(Table { index_1, index_2, values })
    }

    pub fn value(&self, i: usize, j: usize) -> f64 {
        self.values[i * self.index_2.len() + j]
    }

    /// Bilinear interpolation in the same form as OpenSTA's Table2::findValue.
    pub fn lookup(&self, x: f64, y: f64) -> f64 {
        let i = interval(&self.index_1, x);
        let j = interval(&self.index_2, y);

        // fractions along each axis, outside [0, 1] when extrapolating
        let dx1 = (x - self.index_1[i]) / (self.index_1[i + 1] - self.index_1[i]);
        let dx2 = (y - self.index_2[j]) / (self.index_2[j + 1] - self.index_2[j]);

        let y00 = self.value(i, j);
        let y10 = self.value(i + 1, j);
        let y01 = self.value(i, j + 1);
        let y11 = self.value(i + 1, j + 1);
        (1.0 - dx1) * (1.0 - dx2) * y00
            + dx1 * (1.0 - dx2) * y10
            + dx1 * dx2 * y11
            + (1.0 - dx1) * dx2 * y01
    }
}

/// Allowed interpolation error, the larger of a percentage and an absolute floor (ns).
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Bound {
    pub pct: f64,
    pub abs: f64,
}

/// Arc bound: 5 % of the simulated value or 2 ps, whichever is larger.
pub const ARC_BOUND: Bound = Bound { pct: 5.0, abs: 0.002 };

/// Refinement bound, 3.5 % or 1.4 ps: tighter than the arc bound, so that the step rule and the small differences
/// between the characteriser's decks and signoff's fit inside it
pub const REFINE_BOUND: Bound = Bound { pct: 3.5, abs: 0.0014 };

impl Bound {
    pub fn allowed(&self, simulated: f64) -> f64 {
        (self.pct / 100.0 * simulated.abs()).max(self.abs)
    }

    pub fn error(&self, simulated: f64, interpolated: f64) -> f64 {
        (interpolated - simulated).abs()
    }

    pub fn misses(&self, simulated: f64, interpolated: f64) -> bool {
        self.error(simulated, interpolated) > self.allowed(simulated)
    }

    /// Error in percent of |simulated|. A nonzero error on a zero value is infinite.
    pub fn error_pct(&self, simulated: f64, interpolated: f64) -> f64 {
        let error = self.error(simulated, interpolated);
        if error == 0.0 {
            0.0
        } else {
            100.0 * error / simulated.abs()
        }
    }

    /// Error as a fraction of the allowed error, so above 1 is a miss.
    pub fn ratio(&self, simulated: f64, interpolated: f64) -> f64 {
        let error = self.error(simulated, interpolated);
        if error == 0.0 {
            0.0
        } else {
            error / self.allowed(simulated)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // Corners of every cell differ, so no cell is bilinear in disguise.
    fn sample() -> Table {
        Table::new(
            vec![0.1, 0.3, 0.7],
            vec![0.01, 0.05, 0.15],
            vec![1.0, 2.0, 4.0, 3.0, 5.0, 9.0, 6.0, 11.0, 20.0],
        )
        .unwrap()
    }

    fn assert_near(got: f64, expected: f64) {
        assert!((got - expected).abs() < 1e-12, "got {got}, expected {expected}");
    }

    #[test]
    fn interpolates_inside_first_and_last_intervals() {
        let table = sample();

        eprintln!("table: first interval of both axes");
        // dx1 = dx2 = 0.25 over corners 1, 3, 2, 5
        assert_near(table.lookup(0.15, 0.02), 1.8125);

        eprintln!("table: last interval of both axes");
        // dx1 = dx2 = 0.75 over corners 5, 11, 9, 20
        assert_near(table.lookup(0.6, 0.125), 15.3125);

        eprintln!("table: first interval of index_1, last of index_2");
        // dx1 = 0.25, dx2 = 0.75 over corners 2, 5, 4, 9
        assert_near(table.lookup(0.15, 0.125), 4.625);

        eprintln!("table: last interval of index_1, first of index_2");
        // dx1 = 0.75, dx2 = 0.25 over corners 3, 6, 5, 11
        assert_near(table.lookup(0.6, 0.02), 6.3125);
    }

    #[test]
    fn grid_nodes_return_their_values() {
        eprintln!("table: lookup on every node");
        let table = sample();
        for (i, &x) in table.index_1.iter().enumerate() {
            for (j, &y) in table.index_2.iter().enumerate() {
                assert_eq!(table.lookup(x, y), table.value(i, j), "node ({i}, {j})");
            }
        }
    }

    #[test]
    fn extrapolates_linearly_beyond_each_end() {
        let table = sample();

        eprintln!("table: below and above index_1");
        // dx1 = -0.25 on 1, 3 and dx1 = 1.5 on 9, 20
        assert_near(table.lookup(0.05, 0.01), 0.5);
        assert_near(table.lookup(0.9, 0.15), 25.5);

        eprintln!("table: below and above index_2");
        // dx2 = -0.25 on 3, 5 and dx2 = 1.5 on 2, 4
        assert_near(table.lookup(0.3, 0.0), 2.5);
        assert_near(table.lookup(0.1, 0.2), 5.0);

        eprintln!("table: beyond the far corner on both axes");
        // dx1 = dx2 = 1.5 over corners 5, 11, 9, 20
        assert_near(table.lookup(0.9, 0.2), 31.25);
    }

    #[test]
    fn refuses_bad_tables() {
        let axis = || vec![0.1, 0.3, 0.7];
        let nine = || vec![1.0; 9];
        let refused = |result: Result<Table>, words: &str| {
            let message = result.unwrap_err().to_string();
            eprintln!("table: refused with: {message}");
            assert!(message.contains(words), "{message}");
        };

        refused(Table::new(vec![0.1], axis(), vec![1.0; 3]), "index_1 has 1 point");
        refused(Table::new(axis(), vec![], vec![]), "index_2 has 0 point");
        refused(Table::new(vec![0.1, 0.3, 0.3], axis(), nine()), "index_1 is not strictly increasing");
        refused(Table::new(axis(), vec![0.7, 0.3, 0.1], nine()), "index_2 is not strictly increasing");
        refused(Table::new(vec![0.1, f64::NAN, 0.7], axis(), nine()), "index_1 holds a non-finite");
        refused(Table::new(axis(), vec![0.1, 0.3, f64::INFINITY], nine()), "index_2 holds a non-finite");
        refused(Table::new(axis(), axis(), vec![1.0; 8]), "8 values");
        refused(Table::new(axis(), axis(), vec![1.0; 10]), "10 values");

        let mut values = nine();
        values[5] = f64::NAN;
        refused(Table::new(axis(), axis(), values), "value at (1, 2) is not finite");
        let mut values = nine();
        values[0] = f64::NEG_INFINITY;
        refused(Table::new(axis(), axis(), values), "value at (0, 0) is not finite");
    }

    #[test]
    fn misses_either_side_of_the_percentage() {
        eprintln!("bound: 5 % of 1 ns");
        assert_near(ARC_BOUND.allowed(1.0), 0.05);
        assert!(!ARC_BOUND.misses(1.0, 1.0499));
        assert!(ARC_BOUND.misses(1.0, 1.0501));
        assert!(!ARC_BOUND.misses(1.0, 0.9501));
        assert!(ARC_BOUND.misses(1.0, 0.9499));
        assert!(!ARC_BOUND.misses(-1.0, -1.0499));
        assert!(ARC_BOUND.misses(-1.0, -1.0501));
    }

    #[test]
    fn misses_either_side_of_the_floor() {
        eprintln!("bound: 2 ps floor on a 20 ps value");
        assert_eq!(ARC_BOUND.allowed(0.02), 0.002);
        assert!(!ARC_BOUND.misses(0.02, 0.0219));
        assert!(ARC_BOUND.misses(0.02, 0.0221));
        assert!(!ARC_BOUND.misses(0.02, 0.0181));
        assert!(ARC_BOUND.misses(0.02, 0.0179));

        eprintln!("bound: floor on a zero value");
        assert!(!ARC_BOUND.misses(0.0, 0.0019));
        assert!(ARC_BOUND.misses(0.0, 0.0021));
    }

    #[test]
    fn error_in_percent_and_as_ratio() {
        eprintln!("bound: percent error and ratio to the allowed error");
        assert_near(ARC_BOUND.error_pct(2.0, 2.1), 5.0);
        assert_near(ARC_BOUND.error_pct(-2.0, -1.9), 5.0);
        assert_eq!(ARC_BOUND.error_pct(0.0, 0.0), 0.0);
        assert_eq!(ARC_BOUND.error_pct(0.0, 0.001), f64::INFINITY);
        assert_near(ARC_BOUND.ratio(2.0, 2.05), 0.5);
        assert_near(ARC_BOUND.ratio(0.01, 0.013), 1.5);
        assert_eq!(ARC_BOUND.ratio(0.0, 0.0), 0.0);
    }
}
