// Error histograms

use anyhow::{Result, anyhow, bail};
use plotters::prelude::*;
use std::path::Path;

/// Bin widths tried in turn, in the unit of the values
const WIDTHS: [f64; 13] = [0.1, 0.25, 0.5, 1.0, 2.5, 5.0, 10.0, 25.0, 50.0, 100.0, 250.0, 500.0, 1000.0];

/// Most bins a histogram may have before a wider bin is taken
pub const MAX_BINS: usize = 16;

/// Counts of several series over shared bins; bin k covers [(first + k)·width, (first + k + 1)·width)
#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub width: f64,
    pub first: i64,
    pub counts: Vec<Vec<usize>>,
}

/// Index of the bin holding a value; a value on an edge belongs to the bin above it
pub fn bin_index(value: f64, width: f64) -> i64 {
    // Allow for the rounding of value / width, so 0.3 / 0.1 lands on bin 3 and not 2
    (value / width * (1.0 + 1e-12) + 1e-9).floor() as i64
}

/// Count each series into bins first to first + bins - 1
pub fn count(values: &[f64], width: f64, first: i64, bins: usize) -> Vec<usize> {
    let mut counts = vec![0; bins];
    for &value in values {
        let index = bin_index(value, width) - first;
        if (0..bins as i64).contains(&index) {
            counts[index as usize] += 1;
        }
    }
    counts
}

/// Bin several series on one scale, with the narrowest width that needs at most MAX_BINS bins
pub fn histogram(series: &[&[f64]]) -> Result<Histogram> {
    let values: Vec<f64> = series.iter().flat_map(|s| s.iter().copied()).collect();
    if values.is_empty() {
        bail!("a histogram needs at least one value");
    }
    if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
        bail!("a histogram got the non-finite value {bad}");
    }
    for width in WIDTHS {
        let first = values.iter().map(|&v| bin_index(v, width)).min().unwrap();
        let last = values.iter().map(|&v| bin_index(v, width)).max().unwrap();
        let bins = (last - first + 1) as usize;
        if bins <= MAX_BINS {
            let counts = series.iter().map(|s| count(s, width, first, bins)).collect();
            return Ok(Histogram { width, first, counts });
        }
    }
    Err(anyhow!("the values span more than {MAX_BINS} bins of {} each", WIDTHS[WIDTHS.len() - 1]))
}

impl Histogram {
    pub fn bins(&self) -> usize {
        self.counts.first().map_or(0, Vec::len)
    }

    /// Lower and upper edge of bin k
    pub fn edges(&self, k: usize) -> (f64, f64) {
        let low = (self.first + k as i64) as f64 * self.width;
        (low, low + self.width)
    }

    /// Draw the series side by side, one panel each, as an SVG file
    pub fn svg(&self, path: &Path, title: &str, names: &[&str], unit: &str) -> Result<()> {
        if names.len() != self.counts.len() {
            bail!("{} panel names for {} series", names.len(), self.counts.len());
        }
        let (low, _) = self.edges(0);
        let (_, high) = self.edges(self.bins().saturating_sub(1));
        let tallest = self.counts.iter().flatten().copied().max().unwrap_or(0) as u32 + 1;
        let failed = |error: &dyn std::fmt::Display| anyhow!("drawing {}: {error}", path.display());

        let width = 320 * names.len() as u32;
        let root = SVGBackend::new(path, (width, 280)).into_drawing_area();
        root.fill(&WHITE).map_err(|e| failed(&e))?;
        let root = root.margin(8, 0, 0, 0).titled(title, ("sans-serif", 16)).map_err(|e| failed(&e))?;
        let panels = root.split_evenly((1, names.len()));
        for ((panel, name), counts) in panels.iter().zip(names).zip(&self.counts) {
            let mut chart = ChartBuilder::on(panel)
                .caption(*name, ("sans-serif", 14))
                .margin(8)
                .x_label_area_size(44)
                .y_label_area_size(40)
                .build_cartesian_2d(low..high, 0u32..tallest)
                .map_err(|e| failed(&e))?;
            chart
                .configure_mesh()
                .disable_x_mesh()
                .disable_y_mesh()
                .y_labels(tallest.min(8) as usize + 1)
                .x_desc(format!("error ({unit})"))
                .y_desc("states")
                .draw()
                .map_err(|e| failed(&e))?;
            let bars = counts.iter().enumerate().filter(|(_, c)| **c > 0).map(|(k, &c)| {
                let (left, right) = self.edges(k);
                Rectangle::new([(left, 0), (right, c as u32)], BLUE.mix(0.6).filled())
            });
            chart.draw_series(bars).map_err(|e| failed(&e))?;
        }
        root.present().map_err(|e| failed(&e))?;
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn edges_go_to_the_bin_above() {
        eprintln!("histogram: values on and beside bin edges");
        assert_eq!(bin_index(0.25, 0.25), 1);
        assert_eq!(bin_index(0.2499, 0.25), 0);
        assert_eq!(bin_index(-0.25, 0.25), -1);
        assert_eq!(bin_index(-0.2501, 0.25), -2);
        assert_eq!(bin_index(0.3, 0.1), 3);
        assert_eq!(bin_index(0.0, 0.5), 0);
    }

    #[test]
    fn counts_match_a_hand_count_in_either_order() {
        eprintln!("histogram: hand count of a small error list");
        // Bins of 0.1 would need 21, so bins of 0.25 from -1.0: [-1,-0.75) holds -0.81, [-0.25,0) holds -0.02,
        // [0,0.25) holds 0.1 and 0.12, [1,1.25) holds 1.1 and the bins between are empty
        let values = [-0.81, 0.1, 1.1, -0.02, 0.12];
        let mut reversed = values;
        reversed.reverse();
        for list in [&values[..], &reversed[..]] {
            let histogram = histogram(&[list]).unwrap();
            assert_eq!(histogram.width, 0.25);
            assert_eq!(histogram.first, -4);
            assert_eq!(histogram.counts, vec![vec![1, 0, 0, 1, 2, 0, 0, 0, 1]]);
            assert_eq!(histogram.edges(0), (-1.0, -0.75));
            assert_eq!(histogram.edges(8), (1.0, 1.25));
        }
    }

    #[test]
    fn series_share_bins_and_widen_past_the_limit() {
        eprintln!("histogram: shared bins and the bin limit");
        let histogram = histogram(&[&[0.05], &[1.55]]).unwrap();
        assert_eq!(histogram.width, 0.1);
        assert_eq!(histogram.bins(), 16);
        assert_eq!(histogram.counts, vec![
            [vec![1], vec![0; 15]].concat(),
            [vec![0; 15], vec![1]].concat()
        ]);

        // one more bin of 0.1 would be needed, so bins of 0.25 are taken
        let histogram = super::histogram(&[&[0.05], &[1.65]]).unwrap();
        assert_eq!(histogram.width, 0.25);
        assert_eq!(histogram.first, 0);
        assert_eq!(histogram.counts, vec![vec![1, 0, 0, 0, 0, 0, 0], vec![0, 0, 0, 0, 0, 0, 1]]);
    }

    #[test]
    fn refuses_empty_and_non_finite_lists() {
        eprintln!("histogram: empty and garbled lists");
        assert!(histogram(&[&[]]).is_err());
        assert!(histogram(&[&[0.1, f64::NAN]]).is_err());
        assert!(histogram(&[&[0.1], &[f64::INFINITY]]).is_err());
        assert!(histogram(&[&[0.0, 1e9]]).is_err());
    }

    #[test]
    fn svg_has_a_bar_per_filled_bin() {
        eprintln!("histogram: SVG drawing");
        let histogram = histogram(&[&[-0.31, 0.1, 0.12], &[0.6]]).unwrap();
        let path = std::env::temp_dir().join(format!("zigringvth-histogram-{}.svg", std::process::id()));
        histogram.svg(&path, "test", &["a", "b"], "mV").unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("<svg"));
        // -0.31 alone and 0.1 with 0.12 in the first panel, 0.6 in the second
        assert_eq!(text.matches("fill=\"#0000FF\"").count(), 3, "{text}");
        assert!(histogram.svg(&path, "test", &["a"], "mV").is_err());
    }
}
