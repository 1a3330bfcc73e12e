// Nested quadratic surfaces

use anyhow::{Context, Result, bail};
use nalgebra::{DMatrix, DVector};
use serde::{Deserialize, Serialize};

/// Surface T(tp, tn) = Σ_j A_j(tp)·tn^j with A_j(tp) = Σ_i b[j][i]·tp^i.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Nested {
    pub b: [[f64; 3]; 3],
}

impl Nested {
    fn coefficients(&self, tp: f64) -> [f64; 3] {
        self.b.map(|row| row[0] + row[1] * tp + row[2] * tp * tp)
    }

    pub fn value(&self, tp: f64, tn: f64) -> f64 {
        let a = self.coefficients(tp);
        a[0] + a[1] * tn + a[2] * tn * tn
    }

    /// Partial derivatives (d/dtp, d/dtn).
    pub fn gradient(&self, tp: f64, tn: f64) -> (f64, f64) {
        let a = self.coefficients(tp);
        let slope = self.b.map(|row| row[1] + 2.0 * row[2] * tp);
        let d_tp = slope[0] + slope[1] * tn + slope[2] * tn * tn;
        let d_tn = a[1] + 2.0 * a[2] * tn;
        (d_tp, d_tn)
    }
}

/// Least-squares quadratic y ≈ c0 + c1·x + c2·x², returned as [c0, c1, c2].
pub fn fit_quadratic(x: &[f64], y: &[f64]) -> Result<[f64; 3]> {
    // check the samples
    if x.len() != y.len() {
        bail!(
            "quadratic fit needs as many ordinates ({}) as abscissae ({})",
            y.len(),
            x.len()
        );
    }
    if x.len() < 3 {
        bail!("quadratic fit needs at least 3 points, got {}", x.len());
    }
    if let Some(bad) = x.iter().chain(y).find(|v| !v.is_finite()) {
        bail!("quadratic fit got a non-finite sample ({bad})");
    }
    let low = x.iter().copied().fold(f64::INFINITY, f64::min);
    let high = x.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let span = high - low;
    let mut sorted = x.to_vec();
    sorted.sort_by(f64::total_cmp);
    if let Some(pair) = sorted.windows(2).find(|pair| pair[1] - pair[0] <= 1e-9 * span) {
        bail!("quadratic fit got the abscissa {} more than once", pair[0]);
    }

    // Map the abscissa onto [-1, 1] before solving, because on a raw ±0.1 V grid the x² column
    // sits two decades below the constant column.
    let centre = 0.5 * (low + high);
    let half = 0.5 * span;
    let design = DMatrix::from_fn(x.len(), 3, |row, col| ((x[row] - centre) / half).powi(col as i32));
    let rhs = DVector::from_column_slice(y);
    let svd = design.svd(true, true);
    let smallest = svd.singular_values.min();
    let largest = svd.singular_values.max();
    if smallest <= 1e-12 * largest {
        bail!("quadratic fit is singular (singular values {smallest:e} to {largest:e})");
    }
    let scaled = match svd.solve(&rhs, 0.0) {
        Ok(solution) => solution,
        Err(message) => bail!("quadratic fit failed: {message}"),
    };

    // expand back to powers of x
    let (d0, d1, d2) = (scaled[0], scaled[1], scaled[2]);
    let c2 = d2 / (half * half);
    let c1 = d1 / half - 2.0 * c2 * centre;
    let c0 = d0 - d1 * centre / half + c2 * centre * centre;
    Ok([c0, c1, c2])
}

/// Fits values[i][j], sampled at (tp[i], tn[j]), first along tn in every row and then
/// each coefficient along tp.
pub fn fit_nested(tp: &[f64], tn: &[f64], values: &[Vec<f64>]) -> Result<Nested> {
    // check the grid shape
    if tp.len() < 3 || tn.len() < 3 {
        bail!("nested fit needs at least a 3x3 grid, got {}x{}", tp.len(), tn.len());
    }
    if values.len() != tp.len() {
        bail!("nested fit got {} rows for {} tp values", values.len(), tp.len());
    }
    if let Some((row, values_row)) = values.iter().enumerate().find(|(_, r)| r.len() != tn.len()) {
        bail!(
            "nested fit row {row} has {} values for {} tn values",
            values_row.len(),
            tn.len()
        );
    }
    for (row, values_row) in values.iter().enumerate() {
        if let Some(column) = values_row.iter().position(|v| !v.is_finite()) {
            bail!(
                "nested fit value at row {row}, column {column} is {}",
                values_row[column]
            );
        }
    }

    // fit every row along tn
    let mut along_tn = [vec![0.0; tp.len()], vec![0.0; tp.len()], vec![0.0; tp.len()]];
    for (row, values_row) in values.iter().enumerate() {
        let c = fit_quadratic(tn, values_row).with_context(|| format!("fitting row {row} along tn"))?;
        for j in 0..3 {
            along_tn[j][row] = c[j];
        }
    }

    // fit each coefficient along tp
    let mut b = [[0.0; 3]; 3];
    for j in 0..3 {
        b[j] = fit_quadratic(tp, &along_tn[j]).with_context(|| format!("fitting the tn^{j} coefficient along tp"))?;
    }
    Ok(Nested { b })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid(points: usize) -> Vec<f64> {
        let step = 0.2 / (points - 1) as f64;
        (0..points).map(|k| -0.1 + k as f64 * step).collect()
    }

    fn known() -> Nested {
        Nested {
            b: [[0.8315, 1.27, -3.9], [-0.462, 2.05, 7.3], [0.613, -4.41, 11.6]],
        }
    }

    fn sample(surface: &Nested, tp: &[f64], tn: &[f64]) -> Vec<Vec<f64>> {
        tp.iter()
            .map(|&p| tn.iter().map(|&n| surface.value(p, n)).collect())
            .collect()
    }

    fn assert_close(fitted: &Nested, expected: &Nested) {
        for j in 0..3 {
            for i in 0..3 {
                let (got, want) = (fitted.b[j][i], expected.b[j][i]);
                assert!(
                    (got - want).abs() <= 1e-9 * want.abs(),
                    "b[{j}][{i}] = {got}, expected {want}"
                );
            }
        }
    }

    #[test]
    fn recovers_surface_on_full_grid() {
        eprintln!("fit: 9x9 grid");
        let (tp, tn) = (grid(9), grid(9));
        let fitted = fit_nested(&tp, &tn, &sample(&known(), &tp, &tn)).unwrap();
        assert_close(&fitted, &known());
    }

    #[test]
    fn recovers_surface_on_minimum_grid() {
        eprintln!("fit: 3x3 grid");
        let (tp, tn) = (grid(3), vec![-0.07, 0.01, 0.09]);
        let fitted = fit_nested(&tp, &tn, &sample(&known(), &tp, &tn)).unwrap();
        assert_close(&fitted, &known());
    }

    #[test]
    fn gradient_matches_differences() {
        eprintln!("fit: analytic gradient");
        let surface = known();
        let (tp, tn, h) = (0.037, -0.052, 1e-6);
        let (d_tp, d_tn) = surface.gradient(tp, tn);
        let numeric_tp = (surface.value(tp + h, tn) - surface.value(tp - h, tn)) / (2.0 * h);
        let numeric_tn = (surface.value(tp, tn + h) - surface.value(tp, tn - h)) / (2.0 * h);
        assert!((d_tp - numeric_tp).abs() < 1e-7, "{d_tp} vs {numeric_tp}");
        assert!((d_tn - numeric_tn).abs() < 1e-7, "{d_tn} vs {numeric_tn}");
    }

    #[test]
    fn refuses_bad_grids() {
        eprintln!("fit: bad grids");
        let (tp, tn) = (grid(9), grid(9));
        let good = sample(&known(), &tp, &tn);

        let mut ragged = good.clone();
        ragged[4].pop();
        assert!(fit_nested(&tp, &tn, &ragged).is_err());

        let mut garbled = good.clone();
        garbled[2][6] = f64::NAN;
        assert!(fit_nested(&tp, &tn, &garbled).is_err());
        garbled[2][6] = f64::INFINITY;
        assert!(fit_nested(&tp, &tn, &garbled).is_err());

        let short: Vec<Vec<f64>> = good.iter().take(2).cloned().collect();
        assert!(fit_nested(&tp[..2], &tn, &short).is_err());
        let narrow: Vec<Vec<f64>> = good.iter().map(|row| row[..2].to_vec()).collect();
        assert!(fit_nested(&tp, &tn[..2], &narrow).is_err());

        assert!(fit_nested(&tp, &tn, &good[..8]).is_err());
    }

    #[test]
    fn refuses_repeated_abscissa() {
        eprintln!("fit: repeated abscissa");
        assert!(fit_quadratic(&[-0.1, 0.0, 0.0], &[1.0, 2.0, 3.0]).is_err());
        assert!(fit_quadratic(&[-0.1, 0.0, 0.05, 0.0], &[1.0, 2.0, 3.0, 2.0]).is_err());
        assert!(fit_quadratic(&[0.1, 0.1, 0.1], &[1.0, 1.0, 1.0]).is_err());
        assert!(fit_quadratic(&[-0.1, 0.0, f64::NAN], &[1.0, 2.0, 3.0]).is_err());
        assert!(fit_quadratic(&[-0.1, 0.0, 0.1], &[1.0, 2.0]).is_err());
    }

    #[test]
    fn quadratic_exact_off_centre() {
        eprintln!("fit: quadratic on shifted abscissae");
        let x = [0.02, 0.045, 0.07, 0.095];
        let y: Vec<f64> = x.iter().map(|v| 2.5 - 3.0 * v + 40.0 * v * v).collect();
        let c = fit_quadratic(&x, &y).unwrap();
        for (got, want) in c.iter().zip([2.5, -3.0, 40.0]) {
            assert!((got - want).abs() <= 1e-9 * want.abs(), "{got} vs {want}");
        }
    }
}
