// Median and worst

/// Median of finite values; None for none
pub fn median(values: &[f64]) -> Option<f64> {
    let mut sorted: Vec<f64> = values.iter().copied().filter(|v| v.is_finite()).collect();
    if sorted.is_empty() {
        return None;
    }
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Some(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

/// Greatest absolute value, None for an empty list
pub fn worst(values: impl IntoIterator<Item = f64>) -> Option<f64> {
    values.into_iter().map(f64::abs).fold(None, |acc: Option<f64>, v| Some(acc.map_or(v, |a| a.max(v))))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn median_in_either_order() {
        eprintln!("stats: median");
        assert_eq!(median(&[3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[1.0, 2.0, 3.0, 10.0]), Some(2.5));
        assert_eq!(median(&[10.0, 3.0, 2.0, 1.0]), Some(2.5));
        assert_eq!(median(&[f64::NAN]), None);
    }

    #[test]
    fn worst_picks_the_greatest_magnitude_in_either_order() {
        assert_eq!(worst([1.0, -3.0, 2.0]), Some(3.0));
        assert_eq!(worst([-3.0, 1.0, 2.0]), Some(3.0));
        assert_eq!(worst([2.0, 1.0, -3.0]), Some(3.0));
        assert_eq!(worst(Vec::<f64>::new()), None);
    }
}
