// Contour orthogonality and reach

use anyhow::{Result, bail};

/// Angle in degrees between the contours of two functions, 0 to 90, from each gradient over its own value.
/// None where a gradient or value is zero or not finite, because the contour has no direction there.
pub fn angle_deg(gradient_t0: (f64, f64), t0: f64, gradient_t12: (f64, f64), t12: f64) -> Option<f64> {
    let first = (gradient_t0.0 / t0, gradient_t0.1 / t0);
    let second = (gradient_t12.0 / t12, gradient_t12.1 / t12);
    let lengths = first.0.hypot(first.1) * second.0.hypot(second.1);
    if !(lengths.is_finite() && lengths > 0.0) {
        return None;
    }

    // Contours have no direction, so the angle folds into 0 to 90 degrees
    let dot = (first.0 * second.0 + first.1 * second.1).abs();
    let cross = (first.0 * second.1 - first.1 * second.0).abs();
    Some(cross.atan2(dot).to_degrees())
}

/// Worst shift errors (ΔVtp, ΔVtn) in volts when each of the three ring periods is off by up to
/// `noise` of itself, from the Jacobian [[dT0/dtp, dT0/dtn], [dT12/dtp, dT12/dtn]] in ns/V and the
/// per-stage periods T0, T1 and T2 in ns (T12 = T1 - T2)
pub fn propagated_error(jacobian: [[f64; 2]; 2], periods: [f64; 3], noise: f64) -> Result<(f64, f64)> {
    let [[a, b], [c, d]] = jacobian;
    let det = a * d - b * c;
    if !(det.is_finite() && det != 0.0) {
        bail!("the Jacobian is singular, so no error can be propagated");
    }

    // Try every sign of the three period errors
    let mut worst: (f64, f64) = (0.0, 0.0);
    for signs in 0..8 {
        let sign = |bit: usize| if signs & (1 << bit) == 0 { 1.0 } else { -1.0 };
        let error_t0 = sign(0) * noise * periods[0];
        let error_t12 = sign(1) * noise * periods[1] - sign(2) * noise * periods[2];
        let tp = (d * error_t0 - b * error_t12) / det;
        let tn = (a * error_t12 - c * error_t0) / det;
        worst = (worst.0.max(tp.abs()), worst.1.max(tn.abs()));
    }
    Ok(worst)
}

/// Step of an evenly spaced axis
fn even_step(axis: &[f64], name: &str) -> Result<f64> {
    if axis.len() < 3 {
        bail!("the {name} axis needs at least 3 points for finite differences, not {}", axis.len());
    }
    let step = (axis[axis.len() - 1] - axis[0]) / (axis.len() - 1) as f64;
    if !(step > 0.0) {
        bail!("the {name} axis must increase");
    }
    for (i, &value) in axis.iter().enumerate() {
        if (value - (axis[0] + step * i as f64)).abs() > 1e-6 * step {
            bail!("the {name} axis is not evenly spaced at point {i} ({value})");
        }
    }
    Ok(step)
}

/// Derivative at point i of evenly spaced samples: central inside, second-order one-sided at the ends
fn derivative(samples: &[f64], i: usize, step: f64) -> f64 {
    let last = samples.len() - 1;
    if i == 0 {
        (-3.0 * samples[0] + 4.0 * samples[1] - samples[2]) / (2.0 * step)
    } else if i == last {
        (3.0 * samples[last] - 4.0 * samples[last - 1] + samples[last - 2]) / (2.0 * step)
    } else {
        (samples[i + 1] - samples[i - 1]) / (2.0 * step)
    }
}

/// Gradients (d/dtp, d/dtn) of a simulated surface by finite differences, at every grid point
pub fn gradients(tp: &[f64], tn: &[f64], values: &[Vec<f64>]) -> Result<Vec<Vec<(f64, f64)>>> {
    let (step_tp, step_tn) = (even_step(tp, "ΔVtp")?, even_step(tn, "ΔVtn")?);
    if values.len() != tp.len() || values.iter().any(|row| row.len() != tn.len()) {
        bail!("the surface is not shaped {} × {}", tp.len(), tn.len());
    }
    if values.iter().flatten().any(|v| !v.is_finite()) {
        bail!("the surface holds a value that is not finite");
    }
    let mut result = vec![vec![(0.0, 0.0); tn.len()]; tp.len()];
    for i in 0..tp.len() {
        for j in 0..tn.len() {
            let column: Vec<f64> = values.iter().map(|row| row[j]).collect();
            result[i][j] = (derivative(&column, i, step_tp), derivative(&values[i], j, step_tn));
        }
    }
    Ok(result)
}

/// Angle, Jacobian determinant and readability at every point of a simulated grid
#[derive(Debug, Clone, PartialEq)]
pub struct Reach {
    pub tp: Vec<f64>,
    pub tn: Vec<f64>,
    /// Degrees; NaN where a gradient vanishes
    pub angle: Vec<Vec<f64>>,
    pub det: Vec<Vec<f64>>,
    pub readable: Vec<Vec<bool>>,
    /// Indices of the point (0, 0), where the determinant's sign is taken
    pub origin: (usize, usize),
}

/// Points whose determinant has the sign it has at the origin point and whose angle is at least `min_angle`
pub fn readable_region(det: &[Vec<f64>], angle: &[Vec<f64>], origin: (usize, usize), min_angle: f64) -> Result<Vec<Vec<bool>>> {
    let reference = det[origin.0][origin.1];
    if !(reference.is_finite() && reference != 0.0) {
        bail!("the Jacobian determinant at (0, 0) is {reference}, so it gives no sign");
    }
    Ok(det
        .iter()
        .zip(angle)
        .map(|(dets, angles)| {
            dets.iter().zip(angles).map(|(d, a)| d.signum() == reference.signum() && *a >= min_angle).collect()
        })
        .collect())
}

/// Map a simulated grid: a point is readable where the determinant has its sign at (0, 0) and the angle
/// is at least `min_angle` degrees
pub fn reach(tp: &[f64], tn: &[f64], t0: &[Vec<f64>], t12: &[Vec<f64>], min_angle: f64) -> Result<Reach> {
    let gradient_t0 = gradients(tp, tn, t0)?;
    let gradient_t12 = gradients(tp, tn, t12)?;
    let origin = |axis: &[f64], name: &str| {
        axis.iter()
            .position(|v| v.abs() < 1e-9)
            .ok_or_else(|| anyhow::anyhow!("the {name} axis has no point at 0, where the determinant's sign is taken"))
    };
    let (i0, j0) = (origin(tp, "ΔVtp")?, origin(tn, "ΔVtn")?);

    let mut map = Reach {
        tp: tp.to_vec(),
        tn: tn.to_vec(),
        angle: vec![vec![f64::NAN; tn.len()]; tp.len()],
        det: vec![vec![0.0; tn.len()]; tp.len()],
        readable: vec![vec![false; tn.len()]; tp.len()],
        origin: (i0, j0),
    };
    for i in 0..tp.len() {
        for j in 0..tn.len() {
            let (a, b) = gradient_t0[i][j];
            let (c, d) = gradient_t12[i][j];
            map.det[i][j] = a * d - b * c;
            map.angle[i][j] = angle_deg((a, b), t0[i][j], (c, d), t12[i][j]).unwrap_or(f64::NAN);
        }
    }

    map.readable = readable_region(&map.det, &map.angle, (i0, j0), min_angle)?;
    Ok(map)
}

impl Reach {
    pub fn readable_points(&self) -> usize {
        self.readable.iter().flatten().filter(|&&r| r).count()
    }

    pub fn points(&self) -> usize {
        self.tp.len() * self.tn.len()
    }

    /// Least angle over the grid; NaN if a point has none
    pub fn min_angle(&self) -> f64 {
        self.angle.iter().flatten().fold(f64::INFINITY, |low, &a| if a.is_nan() || low.is_nan() { f64::NAN } else { low.min(a) })
    }

    /// Points where the determinant's sign differs from its sign at (0, 0)
    pub fn sign_changes(&self) -> Vec<(f64, f64)> {
        let reference = self.det[self.origin.0][self.origin.1].signum();
        let mut found = Vec::new();
        for (i, row) in self.det.iter().enumerate() {
            for (j, det) in row.iter().enumerate() {
                if det.signum() != reference {
                    found.push((self.tp[i], self.tn[j]));
                }
            }
        }
        found
    }

    pub fn all_readable(&self) -> bool {
        self.readable_points() == self.points()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn angle_of_hand_gradients() {
        eprintln!("orthogonality: angles at 90, 0 and 45 degrees");
        assert!((angle_deg((1.0, 0.0), 2.0, (0.0, 3.0), 5.0).unwrap() - 90.0).abs() < 1e-12);
        assert!(angle_deg((1.0, 2.0), 2.0, (2.0, 4.0), 5.0).unwrap().abs() < 1e-6);
        assert!((angle_deg((1.0, 0.0), 1.0, (1.0, 1.0), 1.0).unwrap() - 45.0).abs() < 1e-12);

        // A negative value turns its gradient round, and the contours keep their angle
        assert!((angle_deg((1.0, 0.0), 1.0, (1.0, 1.0), -1.0).unwrap() - 45.0).abs() < 1e-12);
        assert_eq!(angle_deg((0.0, 0.0), 1.0, (1.0, 1.0), 1.0), None);
        assert_eq!(angle_deg((1.0, 0.0), 0.0, (1.0, 1.0), 1.0), None);
    }

    #[test]
    fn angle_keeps_when_one_function_is_scaled_by_ten() {
        eprintln!("orthogonality: T0 scaled by 10");
        let (gradient_t0, t0) = ((0.7, -0.2), 3.1);
        let (gradient_t12, t12) = ((0.3, 0.9), -0.4);
        let plain = angle_deg(gradient_t0, t0, gradient_t12, t12).unwrap();
        let scaled = angle_deg((7.0, -2.0), 31.0, gradient_t12, t12).unwrap();
        assert!((plain - scaled).abs() < 1e-12, "{plain} against {scaled}");

        // By hand: the angle between (0.7, -0.2) and (0.3, 0.9) folded into 0 to 90 degrees
        let by_hand = ((0.7f64 * 0.3 - 0.2 * 0.9) / (0.7f64.hypot(0.2) * 0.3f64.hypot(0.9))).abs().acos().to_degrees();
        assert!((plain - by_hand).abs() < 1e-12);
        assert!((plain - 87.6).abs() < 0.1, "{plain}");
    }

    #[test]
    fn propagated_error_by_hand() {
        eprintln!("orthogonality: propagated error of a diagonal Jacobian");

        // dT0/dtp = 2 ns/V and dT12/dtn = -4 ns/V: T0 = 1 ns moves 1e-4 ns, T12 moves up to 3e-4 ns
        let (tp, tn) = propagated_error([[2.0, 0.0], [0.0, -4.0]], [1.0, 2.0, 1.0], 1e-4).unwrap();
        assert!((tp - 5e-5).abs() < 1e-15, "{tp}");
        assert!((tn - 7.5e-5).abs() < 1e-15, "{tn}");

        // A coupled Jacobian: the worst of the eight sign choices, by hand
        let (tp, tn) = propagated_error([[1.0, 1.0], [1.0, -1.0]], [1.0, 1.0, 1.0], 1e-4).unwrap();
        assert!((tp - 1.5e-4).abs() < 1e-15 && (tn - 1.5e-4).abs() < 1e-15, "{tp} {tn}");
        assert!(propagated_error([[1.0, 2.0], [2.0, 4.0]], [1.0; 3], 1e-4).is_err());
    }

    fn axis(points: usize, span: f64) -> Vec<f64> {
        (0..points).map(|i| -span + 2.0 * span * i as f64 / (points - 1) as f64).collect()
    }

    fn sample(tp: &[f64], tn: &[f64], f: impl Fn(f64, f64) -> f64) -> Vec<Vec<f64>> {
        tp.iter().map(|&p| tn.iter().map(|&n| f(p, n)).collect()).collect()
    }

    #[test]
    fn finite_differences_are_exact_on_a_quadratic() {
        eprintln!("orthogonality: finite differences of a quadratic, edges included");
        let (tp, tn) = (axis(5, 0.1), axis(3, 0.2));
        let values = sample(&tp, &tn, |p, n| 1.0 + 2.0 * p - 3.0 * n + 5.0 * p * p + 0.5 * p * n - 7.0 * n * n);
        let found = gradients(&tp, &tn, &values).unwrap();
        for (i, &p) in tp.iter().enumerate() {
            for (j, &n) in tn.iter().enumerate() {
                let (dp, dn) = found[i][j];
                assert!((dp - (2.0 + 10.0 * p + 0.5 * n)).abs() < 1e-9, "{i} {j}");
                assert!((dn - (-3.0 + 0.5 * p - 14.0 * n)).abs() < 1e-9, "{i} {j}");
            }
        }
    }

    #[test]
    fn bad_grids_fail() {
        eprintln!("orthogonality: uneven, short and ragged grids");
        let tn = axis(3, 0.1);
        assert!(gradients(&[0.0, 0.1], &tn, &[vec![1.0; 3], vec![1.0; 3]]).is_err());
        assert!(gradients(&[-0.1, 0.0, 0.2], &tn, &[vec![1.0; 3], vec![1.0; 3], vec![1.0; 3]]).is_err());
        assert!(gradients(&axis(3, 0.1), &tn, &[vec![1.0; 3], vec![1.0; 2], vec![1.0; 3]]).is_err());
        assert!(gradients(&axis(3, 0.1), &tn, &[vec![1.0; 3], vec![f64::NAN; 3], vec![1.0; 3]]).is_err());
        let t = sample(&[0.1, 0.2, 0.3], &tn, |p, n| 1.0 + p + n);
        let error = reach(&[0.1, 0.2, 0.3], &tn, &t, &t, 20.0).unwrap_err().to_string();
        assert!(error.contains("no point at 0"), "{error}");
    }

    #[test]
    fn readable_region_of_a_made_up_map() {
        eprintln!("orthogonality: one sign change and one low angle");
        let mut det = vec![vec![2.0; 3]; 3];
        let mut angle = vec![vec![45.0; 3]; 3];
        det[0][2] = -0.5;
        angle[2][0] = 19.99;
        angle[2][2] = 20.0;
        let readable = readable_region(&det, &angle, (1, 1), 20.0).unwrap();
        for (i, row) in readable.iter().enumerate() {
            for (j, &point) in row.iter().enumerate() {
                assert_eq!(point, (i, j) != (0, 2) && (i, j) != (2, 0), "({i}, {j})");
            }
        }

        // The reference sign comes from the origin, so a negative origin turns the verdicts round
        det[1][1] = -1.0;
        let readable = readable_region(&det, &angle, (1, 1), 20.0).unwrap();
        assert!(readable[0][2] && readable[1][1] && !readable[0][0]);
        det[1][1] = 0.0;
        assert!(readable_region(&det, &angle, (1, 1), 20.0).is_err());
    }

    #[test]
    fn reach_finds_a_fold_of_a_simulated_like_surface() {
        eprintln!("orthogonality: reach of a surface that folds at ΔVtp = 50 mV");
        let (tp, tn) = (axis(9, 0.2), axis(9, 0.2));

        // T12 turns its ΔVtp slope round at 50 mV, so the determinant changes sign past it
        let t0 = sample(&tp, &tn, |p, n| 1.0 + p + 3.0 * n);
        let t12 = sample(&tp, &tn, |p, n| 1.0 - (p - 0.05) * (p - 0.05) - 0.3 * n);
        let map = reach(&tp, &tn, &t0, &t12, 20.0).unwrap();
        for (i, &p) in tp.iter().enumerate() {
            for j in 0..tn.len() {
                if p > 0.06 {
                    assert!(!map.readable[i][j], "({p}, {}) lies past the fold", tn[j]);
                }
            }
        }
        assert!(map.sign_changes().iter().all(|c| c.0 > 0.05));
        assert!(!map.all_readable() && map.readable_points() > 0);
    }

}
