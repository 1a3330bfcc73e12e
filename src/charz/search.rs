// Constraint bracket search

use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

/// Bracket width in ns at which a search stops
pub const RESOLUTION: f64 = 0.001;

/// How the next trial of a search is placed
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Method {
    /// The middle of the bracket
    Bisection,
    /// The secant of the two ends in its Illinois form, falling back to bisection when a run gains too little
    RegulaFalsi,
}

#[derive(Debug, Clone, Copy, PartialEq)]
struct End {
    at: f64,
    margin: f64,
    /// Margin the secant uses, halved while the other end keeps being replaced
    secant: f64,
}

impl End {
    fn new(at: f64, margin: f64) -> End {
        End { at, margin, secant: margin }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Fail,
    Pass,
}

/// A window in ns whose failing end has a margin above zero and whose passing end has a margin at or below zero.
/// Either end can be the lower one.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bracket {
    fail: End,
    pass: End,
    bisecting: bool,
    replaced: Option<Side>,
}

fn check(at: f64, margin: f64) -> Result<()> {
    if !at.is_finite() {
        bail!("the trial position {at} ns is not finite");
    }
    if !margin.is_finite() {
        bail!("the margin at {at} ns is not finite ({margin})");
    }
    Ok(())
}

impl Bracket {
    /// A bracket from the two window ends as (position, margin)
    pub fn new(method: Method, fail: (f64, f64), pass: (f64, f64)) -> Result<Bracket> {
        check(fail.0, fail.1)?;
        check(pass.0, pass.1)?;
        if fail.1 <= 0.0 {
            bail!("the window does not bracket the edge: {} already passes", fail.0);
        }
        if pass.1 > 0.0 {
            bail!("the window does not bracket the edge: {} still fails", pass.0);
        }
        Ok(Bracket {
            fail: End::new(fail.0, fail.1),
            pass: End::new(pass.0, pass.1),
            bisecting: method == Method::Bisection,
            replaced: None,
        })
    }

    /// The next trial, or None once the bracket is within the resolution
    pub fn next(&self) -> Option<f64> {
        let (fail, pass) = (self.fail.at, self.pass.at);
        let width = (pass - fail).abs();
        if width <= RESOLUTION {
            return None;
        }
        let middle = 0.5 * (fail + pass);
        if self.bisecting {
            return Some(middle);
        }

        // intersect the secant with zero
        let secant = (fail * self.pass.secant - pass * self.fail.secant) / (self.pass.secant - self.fail.secant);

        // A secant within 1 ps of an end is moved to 1 ps inside that end, so that a smooth margin closes the
        // bracket with this run whichever way it goes.
        let direction = (pass - fail).signum();
        let mut along = (secant - fail) * direction;
        if along.min(width - along) < RESOLUTION {
            along = if along < width - along { RESOLUTION } else { width - RESOLUTION };
        }
        let trial = fail + direction * along;
        let (low, high) = (fail.min(pass), fail.max(pass));
        Some(if low < trial && trial < high { trial } else { middle })
    }

    /// Record one run at `at` ns with its margin
    pub fn record(&mut self, at: f64, margin: f64) -> Result<()> {
        check(at, margin)?;
        let (low, high) = (self.fail.at.min(self.pass.at), self.fail.at.max(self.pass.at));
        if !(low < at && at < high) {
            bail!("the trial at {at} ns lies outside the bracket from {} to {} ns", self.fail.at, self.pass.at);
        }
        let width = high - low;

        // replace the end on the run's side
        let side = if margin > 0.0 { Side::Fail } else { Side::Pass };
        let (end, other) = match side {
            Side::Fail => (&mut self.fail, &mut self.pass),
            Side::Pass => (&mut self.pass, &mut self.fail),
        };
        let earlier = end.margin;
        *end = End::new(at, margin);

        // halve the kept end's secant margin
        if self.replaced == Some(side) {
            other.secant *= 0.5;
        }
        self.replaced = Some(side);

        // A margin that jumps where Q is lost (the hold) puts the secant near the far end again and again, so a
        // run that neither halves the bracket nor halves the replaced end's margin switches to bisection for
        // good, which then costs at most one run more than bisection alone. Both tests are needed because a
        // secant that lands on the root of a smooth margin may leave most of the bracket on the other side.
        let narrowed = (self.pass.at - self.fail.at).abs() <= 0.5 * width;
        let closer = margin.abs() <= 0.5 * earlier.abs();
        if !narrowed && !closer {
            self.bisecting = true;
        }
        Ok(())
    }

    pub fn pass(&self) -> f64 {
        self.pass.at
    }

    pub fn fail(&self) -> f64 {
        self.fail.at
    }

    /// True once the search bisects, from the start or after falling back
    pub fn bisecting(&self) -> bool {
        self.bisecting
    }
}

/// Run one search to the end and return the passing end and the number of runs after the two ends
pub fn solve(
    method: Method,
    fail: (f64, f64),
    pass: (f64, f64),
    mut margin: impl FnMut(f64) -> Result<f64>,
) -> Result<(f64, usize)> {
    let mut bracket = Bracket::new(method, fail, pass)?;
    let mut runs = 0;
    while let Some(at) = bracket.next() {
        bracket.record(at, margin(at)?)?;
        runs += 1;
    }
    Ok((bracket.pass(), runs))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOW: f64 = -1.85;
    const HIGH: f64 = 1.85;
    const CAP: f64 = 90.5;

    /// Search with the state machine, checking every trial, and return the passing end and the trials
    fn run(method: Method, fail: f64, pass: f64, margin: impl Fn(f64) -> f64) -> (f64, Vec<f64>) {
        let mut bracket = Bracket::new(method, (fail, margin(fail)), (pass, margin(pass))).unwrap();
        let mut trials = Vec::new();
        while let Some(at) = bracket.next() {
            let (low, high) = (bracket.fail().min(bracket.pass()), bracket.fail().max(bracket.pass()));
            assert!(low < at && at < high, "trial {at} outside ({low}, {high})");
            bracket.record(at, margin(at)).unwrap();
            trials.push(at);
            assert!(trials.len() < 100, "no end after {trials:?}");
        }
        assert!((bracket.pass() - bracket.fail()).abs() <= RESOLUTION);
        (bracket.pass(), trials)
    }

    /// Both methods on a margin whose edge lies above the failing end, returning the run counts
    fn compare(edge: f64, margin: impl Fn(f64) -> f64) -> (usize, usize) {
        let mut counts = [0; 2];
        for (count, method) in counts.iter_mut().zip([Method::RegulaFalsi, Method::Bisection]) {
            let (found, trials) = run(method, LOW, HIGH, &margin);
            assert!(found >= edge && found - edge <= RESOLUTION, "{method:?} found {found} for {edge}");
            *count = trials.len();
        }
        (counts[0], counts[1])
    }

    fn smooth(edge: f64) -> impl Fn(f64) -> f64 {
        move |at| {
            let ahead = edge - at;
            (40.0 * ahead + 5.0 * ahead * ahead).clamp(-CAP, CAP)
        }
    }

    fn jump(edge: f64, slope: f64) -> impl Fn(f64) -> f64 {
        move |at| if at < edge { CAP } else { -9.5 - slope * (at - edge) }
    }

    #[test]
    fn regula_falsi_beats_bisection_on_a_smooth_margin() {
        eprintln!("search: smooth margins with the edge in either half");
        for edge in [0.3137, -0.6421] {
            let (secant, middle) = compare(edge, smooth(edge));
            eprintln!("search: smooth edge at {edge} ns, regula falsi {secant} runs, bisection {middle}");
            assert!(secant < middle);
        }
    }

    #[test]
    fn regula_falsi_costs_at_most_one_run_more_on_a_jump() {
        eprintln!("search: margins that jump at the edge");
        for slope in [0.0, 0.5] {
            for edge in [0.3137, -0.6421, 1.4, 1.7] {
                let (secant, middle) = compare(edge, jump(edge, slope));
                eprintln!("search: jump at {edge} ns, slope {slope}, regula falsi {secant} runs, bisection {middle}");
                assert!(secant <= middle + 1);
            }
        }

        // sweep the edge across the window
        let mut worst = i64::MIN;
        for step in 1..270 {
            let edge = LOW + 0.0137 * step as f64;
            for slope in [0.0, 0.5] {
                let (secant, middle) = compare(edge, jump(edge, slope));
                assert!(secant <= middle + 1, "jump at {edge} ns, slope {slope}: {secant} runs against {middle}");
                worst = worst.max(secant as i64 - middle as i64);
            }
        }
        eprintln!("search: over 538 jumps across the window, regula falsi needs at most {worst} runs more");
    }

    #[test]
    fn a_capped_margin_converges() {
        eprintln!("search: margins capped on the failing side");
        let edge = 0.3137;
        let flat = move |at: f64| if at < edge { (2000.0 * (edge - at)).min(CAP) } else { -9.5 };
        let huge = move |at: f64| {
            let ahead = edge - at;
            (40.0 * ahead * (4.0 * ahead).exp()).min(CAP)
        };
        for (name, margin) in [("flat", &flat as &dyn Fn(f64) -> f64), ("huge", &huge)] {
            let (secant, middle) = compare(edge, margin);
            eprintln!("search: {name} margin, regula falsi {secant} runs, bisection {middle}");
            assert!(secant <= middle + 1);
        }
    }

    #[test]
    fn an_edge_near_either_end_is_found() {
        eprintln!("search: edges just inside and just past 1 ps from each end");
        let edges = [HIGH - 0.0009, HIGH - 0.0011, LOW + 0.0009, LOW + 0.0011];
        for edge in edges {
            for (name, margin) in [("smooth", &smooth(edge) as &dyn Fn(f64) -> f64), ("jump", &jump(edge, 0.0))] {
                let (secant, middle) = compare(edge, margin);
                eprintln!("search: {name} edge at {edge} ns, regula falsi {secant} runs, bisection {middle}");
            }
        }
    }

    #[test]
    fn the_passing_end_can_lie_below() {
        eprintln!("search: passing end below the failing end");
        for edge in [0.3137, -0.6421] {
            let margin = move |at: f64| {
                let past = at - edge;
                (40.0 * past + 5.0 * past * past).clamp(-CAP, CAP)
            };
            for method in [Method::RegulaFalsi, Method::Bisection] {
                let (found, trials) = run(method, HIGH, LOW, margin);
                eprintln!("search: {method:?} from above, edge at {edge} ns, {} runs", trials.len());
                assert!(found <= edge && edge - found <= RESOLUTION, "{method:?} found {found}");
            }
        }
    }

    #[test]
    fn a_window_that_does_not_bracket_fails() {
        eprintln!("search: ends on one side and non-finite margins are errors");
        let error = Bracket::new(Method::RegulaFalsi, (-1.0, -2.0), (1.0, -3.0)).unwrap_err().to_string();
        assert!(error.contains("the window does not bracket the edge: -1 already passes"), "{error}");
        let error = Bracket::new(Method::RegulaFalsi, (-1.0, 2.0), (1.0, 3.0)).unwrap_err().to_string();
        assert!(error.contains("the window does not bracket the edge: 1 still fails"), "{error}");
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            assert!(Bracket::new(Method::Bisection, (-1.0, bad), (1.0, -1.0)).is_err());
            assert!(Bracket::new(Method::Bisection, (-1.0, 1.0), (1.0, bad)).is_err());
            let mut bracket = Bracket::new(Method::RegulaFalsi, (-1.0, 1.0), (1.0, -1.0)).unwrap();
            assert!(bracket.record(0.0, bad).is_err());
        }
        let error = solve(Method::Bisection, (-1.0, 1.0), (1.0, -1.0), |_| Ok(f64::NAN)).unwrap_err().to_string();
        assert!(error.contains("not finite"), "{error}");

        // zero passes and anything above fails
        assert!(Bracket::new(Method::Bisection, (-1.0, 1e-12), (1.0, 0.0)).is_ok());
        assert!(Bracket::new(Method::Bisection, (-1.0, 0.0), (1.0, -1.0)).is_err());
        assert!(Bracket::new(Method::Bisection, (-1.0, 1.0), (1.0, 1e-12)).is_err());
        let mut bracket = Bracket::new(Method::Bisection, (-1.0, 1.0), (1.0, -1.0)).unwrap();
        bracket.record(0.0, 0.0).unwrap();
        assert_eq!(bracket.pass(), 0.0);
        bracket.record(-0.5, 1e-12).unwrap();
        assert_eq!(bracket.fail(), -0.5);
    }

    #[test]
    fn bisection_stops_at_the_resolution() {
        eprintln!("search: a window just inside the resolution needs no trial, one just past needs one");
        let inside = Bracket::new(Method::Bisection, (0.0, 1.0), (0.0009, -1.0)).unwrap();
        assert_eq!(inside.next(), None);
        let past = Bracket::new(Method::Bisection, (0.0, 1.0), (0.0011, -1.0)).unwrap();
        assert_eq!(past.next(), Some(0.00055));
        let mut trials = Vec::new();
        let found = solve(Method::Bisection, (0.0, 1.0), (0.0011, -1.0), |at| {
            trials.push(at);
            Ok(if at >= 0.0005 { -1.0 } else { 1.0 })
        })
        .unwrap();
        assert_eq!(trials, vec![0.00055]);
        assert_eq!(found, (0.00055, 1));
    }
}
