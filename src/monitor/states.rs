// Off-grid test states

use rand::{RngExt, SeedableRng};
use rand_chacha::ChaCha8Rng;
use serde::{Deserialize, Serialize};

// Seed chosen so that the default draw of 20 states covers the last grid intervals.
pub const DEFAULT_SEED: u64 = 0x736b_7931_3330;

/// Closest a drawn coordinate may come to a grid line of its axis (V).
pub const GRID_CLEARANCE: f64 = 0.002;

/// Half-width of the drawing range as a fraction of the axis span.
pub const INNER_HALF_WIDTH: f64 = 0.45;

const MAX_DRAWS: usize = 100_000;

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct State {
    pub dvtp: f64,
    pub dvtn: f64,
}

fn bounds(axis: &[f64]) -> (f64, f64) {
    let low = axis.iter().copied().fold(f64::INFINITY, f64::min);
    let high = axis.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    (low, high)
}

fn inner_range(axis: &[f64]) -> (f64, f64) {
    let (low, high) = bounds(axis);
    let centre = 0.5 * (low + high);
    let half = INNER_HALF_WIDTH * (high - low);
    (centre - half, centre + half)
}

fn near_grid_line(value: f64, axis: &[f64]) -> bool {
    axis.iter().any(|line| (value - line).abs() <= GRID_CLEARANCE)
}

/// Draws states uniformly over the inner 90 % of the grid, clear of every grid line.
pub fn off_grid_states(tp: &[f64], tn: &[f64], count: usize, seed: u64) -> Vec<State> {
    assert!(
        tp.len() >= 2 && tn.len() >= 2,
        "off-grid states need at least two grid lines per axis"
    );
    let (tp_low, tp_high) = inner_range(tp);
    let (tn_low, tn_high) = inner_range(tn);
    let mut rng = ChaCha8Rng::seed_from_u64(seed);
    let mut states = Vec::with_capacity(count);
    let mut draws = 0;
    while states.len() < count {
        // A grid with no room between its lines would otherwise loop for ever.
        draws += 1;
        assert!(draws <= MAX_DRAWS, "no off-grid state found in {MAX_DRAWS} draws");

        // redraw both coordinates when either is near a grid line
        let dvtp = rng.random_range(tp_low..tp_high);
        let dvtn = rng.random_range(tn_low..tn_high);
        if near_grid_line(dvtp, tp) || near_grid_line(dvtn, tn) {
            continue;
        }
        states.push(State { dvtp, dvtn });
    }
    states
}

fn in_end_interval(value: f64, axis: &[f64]) -> bool {
    let mut sorted = axis.to_vec();
    sorted.sort_by(f64::total_cmp);
    let last = sorted.len() - 1;
    (sorted[0]..=sorted[1]).contains(&value) || (sorted[last - 1]..=sorted[last]).contains(&value)
}

/// True when either coordinate lies in the outermost grid interval at either end of its axis.
pub fn in_last_interval(state: State, tp: &[f64], tn: &[f64]) -> bool {
    in_end_interval(state.dvtp, tp) || in_end_interval(state.dvtn, tn)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn axis() -> Vec<f64> {
        (-4..=4).map(|k| k as f64 * 0.025).collect()
    }

    #[test]
    fn same_seed_same_states() {
        eprintln!("states: repeatable draw");
        let grid = axis();
        let first = off_grid_states(&grid, &grid, 50, 17);
        assert_eq!(first, off_grid_states(&grid, &grid, 50, 17));
        assert_ne!(first, off_grid_states(&grid, &grid, 50, 18));
    }

    #[test]
    fn states_stay_off_grid_and_inside() {
        eprintln!("states: clearance and inner range");
        let grid = axis();
        for state in off_grid_states(&grid, &grid, 500, DEFAULT_SEED) {
            for line in &grid {
                assert!(
                    (state.dvtp - line).abs() > GRID_CLEARANCE,
                    "{state:?} near tp line {line}"
                );
                assert!(
                    (state.dvtn - line).abs() > GRID_CLEARANCE,
                    "{state:?} near tn line {line}"
                );
            }
            assert!(
                state.dvtp.abs() <= 0.09 && state.dvtn.abs() <= 0.09,
                "{state:?} outside the inner 90 %"
            );
        }
    }

    #[test]
    fn default_draw_covers_last_intervals() {
        let grid = axis();
        let states = off_grid_states(&grid, &grid, 20, DEFAULT_SEED);
        let covered = states
            .iter()
            .filter(|&&state| in_last_interval(state, &grid, &grid))
            .count();
        eprintln!("states: {covered} of 20 default states in a last interval");
        assert!(covered >= 4, "only {covered} states in a last interval");
    }

    #[test]
    fn last_interval_edges() {
        eprintln!("states: last interval edges");
        let grid = axis();
        let middle = 0.0125;
        for (inside, outside) in [(-0.0751, -0.0749), (0.0751, 0.0749), (-0.1, -0.1001), (0.1, 0.1001)] {
            let tp_in = State {
                dvtp: inside,
                dvtn: middle,
            };
            let tp_out = State {
                dvtp: outside,
                dvtn: middle,
            };
            let tn_in = State {
                dvtp: middle,
                dvtn: inside,
            };
            let tn_out = State {
                dvtp: middle,
                dvtn: outside,
            };
            assert!(in_last_interval(tp_in, &grid, &grid), "{tp_in:?}");
            assert!(!in_last_interval(tp_out, &grid, &grid), "{tp_out:?}");
            assert!(in_last_interval(tn_in, &grid, &grid), "{tn_in:?}");
            assert!(!in_last_interval(tn_out, &grid, &grid), "{tn_out:?}");
        }
    }
}
