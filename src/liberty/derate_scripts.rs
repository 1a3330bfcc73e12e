// OpenSTA derate scripts

use crate::config::AgeingState;
use crate::liberty::derates::{self, ArcDelays, DerateRow, Edge, FLOOR_DELAY, FLOOR_SLEW_SHARE, Point, input_edges, locate};
use crate::report;
use anyhow::{Result, anyhow, bail};
use std::path::{Path, PathBuf};

/// Greatest derate a script may hold, because OpenSTA warns about a larger one
pub const MAX_DERATE: f64 = 2.0;

/// A bound may fall short of a point by rounding alone, as a fraction of the aged delay
const BOUND_ROUNDING: f64 = 1e-12;

/// The two scripts of a state
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Script {
    /// Greatest and least per-point ratio above the floor, for sign-off
    Bound,
    /// Greatest and least least-squares derate, for estimates
    Fitted,
}

impl Script {
    pub const BOTH: [Script; 2] = [Script::Bound, Script::Fitted];

    pub fn file_name(self, state: &str) -> String {
        match self {
            Script::Bound => format!("derate_{state}.tcl"),
            Script::Fitted => format!("derate_{state}_fitted.tcl"),
        }
    }

    pub fn path(self, build: &Path, state: &str) -> PathBuf {
        build.join("lib/derates").join(self.file_name(state))
    }

    pub fn word(self) -> &'static str {
        match self {
            Script::Bound => "bound",
            Script::Fitted => "fitted",
        }
    }

    /// The row's candidates for -late and -early
    fn late_early(self, row: &DerateRow) -> (f64, f64) {
        match self {
            Script::Bound => (row.greatest, row.least),
            Script::Fitted => (row.derate, row.derate),
        }
    }
}

/// An input edge as it reads before "input": rising, falling
fn participle(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rising",
        Edge::Fall => "falling",
    }
}

/// -late and -early of one library cell and input edge
#[derive(Debug, Clone, PartialEq)]
pub struct CellDerate {
    pub cell: String,
    pub input: Edge,
    pub late: f64,
    pub early: f64,
}

/// Rows of one state, which must carry the state's time and shift
fn own_rows<'a>(state: &AgeingState, rows: &'a [DerateRow]) -> Result<Vec<&'a DerateRow>> {
    let own: Vec<&DerateRow> = rows.iter().filter(|r| r.state == state.name).collect();
    if own.is_empty() {
        bail!("there is no derate row of state {}", state.name);
    }
    if let Some(row) = own.iter().find(|r| r.seconds != state.seconds || r.dvtp_mv != state.dvtp * 1e3) {
        bail!(
            "a row of state {} has t = {:e} s and dVtp = {:.3} mV, but the state has {:e} s and {:.3} mV",
            state.name,
            row.seconds,
            row.dvtp_mv,
            state.seconds,
            state.dvtp * 1e3
        );
    }
    Ok(own)
}

fn cells<'a>(rows: &[&'a DerateRow]) -> Vec<&'a str> {
    let mut cells: Vec<&str> = Vec::new();
    for row in rows {
        if !cells.contains(&row.cell.as_str()) {
            cells.push(&row.cell);
        }
    }
    cells
}

/// Rows of a cell whose output edge a given input edge causes
fn caused_by<'a>(rows: &[&'a DerateRow], cell: &str, input: Edge) -> Vec<&'a DerateRow> {
    rows.iter().copied().filter(|r| r.cell == cell && input_edges(r.sense, r.kind, r.edge).contains(&input)).collect()
}

/// Each cell's -late and -early on every input edge that starts one of its arcs
pub fn values(state: &AgeingState, rows: &[DerateRow], script: Script) -> Result<Vec<CellDerate>> {
    let own = own_rows(state, rows)?;
    let mut values = Vec::new();
    for cell in cells(&own) {
        for input in [Edge::Rise, Edge::Fall] {
            let caused = caused_by(&own, cell, input);
            if caused.is_empty() {
                continue;
            }
            let late = caused.iter().map(|r| script.late_early(r).0).fold(f64::NEG_INFINITY, f64::max);
            let early = caused.iter().map(|r| script.late_early(r).1).fold(f64::INFINITY, f64::min);

            // Refuse what OpenSTA would take with a warning or not at all
            if !(early > 0.0 && late.is_finite()) {
                bail!(
                    "state {}, {cell} on a {} input: the {} derates run from {early} to {late}, not positive numbers",
                    state.name,
                    participle(input),
                    script.word()
                );
            }
            if late > MAX_DERATE {
                bail!(
                    "state {}, {cell} on a {} input: the {} script's -late derate {late:.4} is above {MAX_DERATE}, \
                     which OpenSTA warns about, so the script is not written",
                    state.name,
                    participle(input),
                    script.word()
                );
            }
            values.push(CellDerate { cell: cell.to_string(), input, late, early });
        }
    }
    Ok(values)
}

/// A name that get_lib_cells takes literally
fn check_tcl_name(name: &str) -> Result<()> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("`{name}` is not a plain library or cell name, so the script cannot name it");
    }
    Ok(())
}

fn header(library: &str, state: &AgeingState, run: &str, script: Script) -> String {
    let title = match script {
        Script::Bound => format!("# Bounding cell delay derates of state {} for the fresh library {library}, for sign-off\n", state.name),
        Script::Fitted => format!(
            "# Least-squares cell delay derates of state {} for the fresh library {library}, an estimate that is not for sign-off\n",
            state.name
        ),
    };
    let mut text = format!(
        "{title}# t = {:e} s, dVtp = {:.1} mV, dVtn = {:.1} mV\n# Run: {run}\n#\n",
        state.seconds,
        state.dvtp * 1e3,
        state.dvtn * 1e3
    );
    let floor = format!("at least {:.0} % of its input slew and at least {} ps", FLOOR_SLEW_SHARE * 100.0, FLOOR_DELAY * 1e3);
    let lines = match script {
        Script::Bound => vec![
            "-late is the greatest and -early the least aged/fresh delay ratio of any table point of the cell's arcs".to_string(),
            format!("whose fresh delay is {floor}. A scalar cannot bound a delay that changes sign,"),
            "so the points below that floor are not bounded, and reports/derates.md gives their error in ps.".to_string(),
            "Arcs of one cell that share an input edge share a value, so each arc's own pessimism over its points".to_string(),
            "above the floor is listed before the cell's values, as the derated delay against the aged one.".to_string(),
            format!("Sourcing {} after this script replaces its values.", Script::Fitted.file_name(&state.name)),
        ],
        Script::Fitted => vec![
            "Each value is the least-squares aged/fresh ratio of an arc, taken over the table points whose fresh delay is".to_string(),
            format!("{floor}. It is an average, so it times some points early and others late."),
            "-late is the greatest of the cell's arcs and -early the least.".to_string(),
            format!(
                "{} holds the bounds for sign-off. Sourcing one of the two scripts after the other replaces the first one's values.",
                Script::Bound.file_name(&state.name)
            ),
        ],
    };
    for line in lines {
        text.push_str(&format!("# {line}\n"));
    }
    text.push_str("# OpenSTA keys -rise and -fall on the arc's input edge, so each output edge is placed on the input edge that causes it.\n");
    text
}

/// Comment lines with each arc's pessimism under the cell's bounds
fn pessimism_lines(rows: &[&DerateRow], cell: &str, values: &[CellDerate]) -> String {
    let mut text = String::new();
    for input in [Edge::Rise, Edge::Fall] {
        let Some(value) = values.iter().find(|v| v.cell == cell && v.input == input) else {
            continue;
        };
        for row in caused_by(rows, cell, input) {
            text.push_str(&format!(
                "# {cell} {}, output {} on a {} input: -late {:.1} to {:.1} % above the aged delay, -early {:.1} to {:.1} % below it\n",
                row.arc,
                row.edge.word(),
                participle(input),
                (value.late / row.greatest - 1.0) * 100.0,
                (value.late / row.least - 1.0) * 100.0,
                (1.0 - value.early / row.least) * 100.0,
                (1.0 - value.early / row.greatest) * 100.0
            ));
        }
    }
    text
}

/// OpenSTA script that derates the fresh library's cells to one state
pub fn text(library: &str, state: &AgeingState, run: &str, rows: &[DerateRow], script: Script) -> Result<String> {
    check_tcl_name(library)?;
    if run.contains('\n') {
        bail!("the run line holds a line break, which would end the script's comment");
    }
    let own = own_rows(state, rows)?;
    let values = values(state, rows, script)?;

    let mut text = header(library, state, run, script);
    for cell in cells(&own) {
        check_tcl_name(cell)?;
        text.push('\n');
        if script == Script::Bound {
            text.push_str(&pessimism_lines(&own, cell, &values));
        }
        for input in [Edge::Rise, Edge::Fall] {
            let Some(value) = values.iter().find(|v| v.cell == cell && v.input == input) else {
                text.push_str(&format!("# {cell}: no delay arc starts on a {} input\n", participle(input)));
                continue;
            };
            for (which, derate) in [("late", value.late), ("early", value.early)] {
                text.push_str(&format!(
                    "set_timing_derate -cell_delay -{which} -{} {derate} [get_lib_cells {library}/{cell}]\n",
                    input.word()
                ));
            }
        }
    }
    Ok(text)
}

/// A figure at one table point
#[derive(Debug, Clone, PartialEq)]
pub struct AtPoint {
    pub value: f64,
    pub slew: f64,
    pub load: f64,
}

impl AtPoint {
    fn at(value: f64, point: &Point) -> AtPoint {
        AtPoint { value, slew: point.slew, load: point.load }
    }

    fn place(&self) -> String {
        format!("({} ns, {} pF)", self.slew, self.load)
    }
}

/// Least and greatest pessimism of one side of a script, in percent of the aged delay
#[derive(Debug, Clone, PartialEq)]
pub struct Pessimism {
    pub least: AtPoint,
    pub greatest: AtPoint,
}

/// Figures of one script on one arc and output edge
#[derive(Debug, Clone, PartialEq)]
pub struct ScriptFigures {
    /// Above the floor: how much later the -late delay is than the aged one, and the -early delay earlier
    pub late: Pessimism,
    pub early: Pessimism,
    /// Below the floor: derated less aged delay in ps, the one of largest magnitude on each side
    pub late_below: Option<AtPoint>,
    pub early_below: Option<AtPoint>,
}

/// Both scripts' figures on one arc and output edge of a state
#[derive(Debug, Clone, PartialEq)]
pub struct ArcFigures {
    pub state: String,
    pub cell: String,
    pub arc: String,
    pub edge: Edge,
    pub above: usize,
    pub below: usize,
    pub bound: ScriptFigures,
    pub fitted: ScriptFigures,
}

fn widen(range: &mut Option<Pessimism>, figure: AtPoint) {
    match range {
        None => *range = Some(Pessimism { least: figure.clone(), greatest: figure }),
        Some(range) => {
            if figure.value < range.least.value {
                range.least = figure.clone();
            }
            if figure.value > range.greatest.value {
                range.greatest = figure;
            }
        }
    }
}

fn larger(worst: &mut Option<AtPoint>, figure: AtPoint) {
    if worst.as_ref().is_none_or(|w| figure.value.abs() > w.value.abs()) {
        *worst = Some(figure);
    }
}

/// One script's figures over an arc's points, under every input edge that causes the output edge
fn script_figures(points: &[Point], values: &[&CellDerate], at: &str) -> Result<ScriptFigures> {
    let (mut late, mut early) = (None, None);
    let (mut late_below, mut early_below) = (None, None);
    for value in values {
        for point in points {
            if point.above_floor() {
                widen(&mut late, AtPoint::at((value.late / point.ratio() - 1.0) * 100.0, point));
                widen(&mut early, AtPoint::at((1.0 - value.early / point.ratio()) * 100.0, point));
            } else {
                larger(&mut late_below, AtPoint::at((value.late * point.fresh - point.aged) * 1e3, point));
                larger(&mut early_below, AtPoint::at((value.early * point.fresh - point.aged) * 1e3, point));
            }
        }
    }
    let (Some(late), Some(early)) = (late, early) else {
        bail!("{at}: no point lies above the floor");
    };
    Ok(ScriptFigures { late, early, late_below, early_below })
}

/// Both scripts' figures on every arc and output edge of one state, against its aged tables
pub fn figures(
    state: &AgeingState,
    fresh: &[ArcDelays],
    aged: &[ArcDelays],
    bound: &[CellDerate],
    fitted: &[CellDerate],
) -> Result<Vec<ArcFigures>> {
    let mut figures = Vec::new();
    for arc in fresh {
        let found = aged
            .iter()
            .find(|a| a.cell == arc.cell && a.arc == arc.arc)
            .ok_or_else(|| anyhow!("state {} has no arc {} {}", state.name, arc.cell, arc.arc))?;
        for edge in [Edge::Rise, Edge::Fall] {
            let at = locate(&state.name, &arc.cell, &arc.arc, edge);
            let points = derates::points(arc.table(edge), found.table(edge)).map_err(|error| anyhow!("{at}: {error}"))?;
            let inputs = input_edges(arc.sense, arc.kind, edge);
            let pick = |values: &'_ [CellDerate]| -> Result<Vec<CellDerate>> {
                inputs
                    .iter()
                    .map(|input| {
                        values
                            .iter()
                            .find(|v| v.cell == arc.cell && v.input == *input)
                            .cloned()
                            .ok_or_else(|| anyhow!("{at}: the script has no value on a {} input", participle(*input)))
                    })
                    .collect()
            };
            let (bound_values, fitted_values) = (pick(bound)?, pick(fitted)?);
            let bound_figures = script_figures(&points, &bound_values.iter().collect::<Vec<_>>(), &at)?;
            let fitted_figures = script_figures(&points, &fitted_values.iter().collect::<Vec<_>>(), &at)?;

            // Hold the bound to every point above the floor
            let short = [&bound_figures.late.least, &bound_figures.early.least]
                .into_iter()
                .find(|least| least.value < -BOUND_ROUNDING * 100.0);
            if let Some(short) = short {
                bail!("{at}: the bound falls {:.4} % short of the aged delay at {}", -short.value, short.place());
            }

            let above = points.iter().filter(|p| p.above_floor()).count();
            figures.push(ArcFigures {
                state: state.name.clone(),
                cell: arc.cell.clone(),
                arc: arc.arc.clone(),
                edge,
                above,
                below: points.len() - above,
                bound: bound_figures,
                fitted: fitted_figures,
            });
        }
    }
    Ok(figures)
}

fn picoseconds(figure: &Option<AtPoint>) -> String {
    figure.as_ref().map_or("none".to_string(), |f| format!("{:+.1}", f.value))
}

/// The worst of one figure over a state's arcs, and where it lies
struct Worst<'a> {
    what: &'static str,
    arc: &'a ArcFigures,
    figure: &'a AtPoint,
    /// Shown value per stored value: -1 turns the least pessimism into the greatest optimism
    sign: f64,
    percent: bool,
}

impl Worst<'_> {
    fn value(&self) -> f64 {
        self.sign * self.figure.value
    }

    fn shown(&self) -> String {
        if self.percent { format!("{:.2}", self.value()) } else { format!("{:+.1}", self.value()) }
    }
}

/// The greatest pessimism or optimism in percent, or the error in ps of largest magnitude
fn worst<'a>(
    arcs: &[&'a ArcFigures],
    what: &'static str,
    sign: f64,
    percent: bool,
    pick: impl Fn(&'a ArcFigures) -> Option<&'a AtPoint>,
) -> Option<Worst<'a>> {
    let key = |figure: &AtPoint| if percent { sign * figure.value } else { figure.value.abs() };
    arcs.iter()
        .filter_map(|arc| Some((*arc, pick(arc)?)))
        .max_by(|a, b| key(a.1).total_cmp(&key(b.1)))
        .map(|(arc, figure)| Worst { what, arc, figure, sign, percent })
}

/// The scripts' section of reports/derates.md
pub fn report_section(figures: &[ArcFigures]) -> Result<String> {
    if figures.is_empty() {
        bail!("there is no script figure to report");
    }
    let mut states: Vec<&str> = Vec::new();
    for arc in figures {
        if !states.contains(&arc.state.as_str()) {
            states.push(&arc.state);
        }
    }

    let mut text = format!(
        "\n## Derate scripts\n\n\
         Two OpenSTA scripts are written for each state, both for the fresh library.\n\n\
         | script | -late and -early of a library cell and input edge | use |\n\
         |---|---|---|\n\
         | `build/lib/derates/derate_STATE.tcl` | greatest and least aged/fresh ratio of a table point above the floor, over the cell's arcs | sign-off |\n\
         | `build/lib/derates/derate_STATE_fitted.tcl` | greatest and least least-squares derate of the cell's arcs | estimates only |\n\n\
         To time a design at a state, read the fresh library into OpenSTA and source one of the two scripts. \
         Sourcing one after the other replaces the first one's values. \
         OpenSTA keys `-rise` and `-fall` of a cell delay derate on the arc's input edge, \
         so each output edge's value is placed on the input edge that causes it, and arcs of one cell that share an input edge share a value. \
         The bound holds at every table point above the floor (at least {:.0} % of the input slew and {} ps), so its figures below are pessimism only. \
         The least-squares derate is an average, so the fitted script times some points on the unsafe side, \
         later than the aged delay with -early or earlier with -late, and its figures are that optimism. \
         Both are given in percent of the aged delay. \
         A scalar cannot bound a delay that changes sign, so below the floor each script's error is given in ps \
         as the derated fresh delay less the aged one, the error of largest magnitude on each side.\n\n",
        FLOOR_SLEW_SHARE * 100.0,
        FLOOR_DELAY * 1e3
    );

    // summary of every state
    let mut lines = Vec::new();
    let mut places = Vec::new();
    for state in &states {
        let arcs: Vec<&ArcFigures> = figures.iter().filter(|a| a.state == *state).collect();
        let found = [
            worst(&arcs, "bound pessimism, -late (%)", 1.0, true, |a| Some(&a.bound.late.greatest)),
            worst(&arcs, "bound pessimism, -early (%)", 1.0, true, |a| Some(&a.bound.early.greatest)),
            worst(&arcs, "fitted optimism, -late (%)", -1.0, true, |a| Some(&a.fitted.late.least)),
            worst(&arcs, "fitted optimism, -early (%)", -1.0, true, |a| Some(&a.fitted.early.least)),
            worst(&arcs, "bound below the floor, -late (ps)", 1.0, false, |a| a.bound.late_below.as_ref()),
            worst(&arcs, "bound below the floor, -early (ps)", 1.0, false, |a| a.bound.early_below.as_ref()),
            worst(&arcs, "fitted below the floor, -late (ps)", 1.0, false, |a| a.fitted.late_below.as_ref()),
            worst(&arcs, "fitted below the floor, -early (ps)", 1.0, false, |a| a.fitted.early_below.as_ref()),
        ];
        let shown = |k: usize| found[k].as_ref().map_or("none".to_string(), Worst::shown);
        let below: usize = arcs.iter().map(|a| a.below).sum();
        let above: usize = arcs.iter().map(|a| a.above).sum();
        lines.push(vec![
            state.to_string(),
            format!("{} / {}", shown(0), shown(1)),
            format!("{} / {}", shown(2), shown(3)),
            format!("{above} / {below}"),
            format!("{} / {}", shown(4), shown(5)),
            format!("{} / {}", shown(6), shown(7)),
        ]);
        for w in found.iter().flatten() {
            places.push(vec![
                state.to_string(),
                w.what.to_string(),
                w.shown(),
                format!("{} {} {}", w.arc.cell, w.arc.arc, w.arc.edge.word()),
                w.figure.place(),
            ]);
        }
    }
    text.push_str(&report::table(
        &[
            "state",
            "bound pessimism, -late / -early (%)",
            "fitted optimism, -late / -early (%)",
            "points above / below the floor",
            "bound below the floor, -late / -early (ps)",
            "fitted below the floor, -late / -early (ps)",
        ],
        &lines,
    ));
    text.push_str("\nEach figure above is found at this arc, output edge and table point (input slew, load):\n\n");
    text.push_str(&report::table(&["state", "figure", "value", "arc and output edge", "point (slew, load)"], &places));

    // table per state
    for state in &states {
        let mut lines = Vec::new();
        for arc in figures.iter().filter(|a| a.state == *state) {
            lines.push(vec![
                arc.cell.clone(),
                arc.arc.clone(),
                arc.edge.word().to_string(),
                format!("{} / {}", arc.above, arc.below),
                format!("{:.2} / {:.2}", arc.bound.late.greatest.value, arc.bound.early.greatest.value),
                format!("{:.2} / {:.2}", -arc.fitted.late.least.value, -arc.fitted.early.least.value),
                format!("{} / {}", picoseconds(&arc.bound.late_below), picoseconds(&arc.bound.early_below)),
                format!("{} / {}", picoseconds(&arc.fitted.late_below), picoseconds(&arc.fitted.early_below)),
            ]);
        }
        text.push_str(&format!("\n### Scripts of {state}\n\n"));
        text.push_str(&report::table(
            &[
                "cell",
                "arc",
                "output edge",
                "points above / below",
                "bound pessimism, -late / -early (%)",
                "fitted optimism, -late / -early (%)",
                "bound below, -late / -early (ps)",
                "fitted below, -late / -early (ps)",
            ],
            &lines,
        ));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charz::arc::ArcKind;
    use crate::charz::function::Sense;
    use crate::liberty::derates::tests::{aged_inverter, arc, assert_near, fresh_inverter, grid, made_up_rows, state};
    use crate::liberty::derates::table;

    /// Value of one set_timing_derate line of a script
    fn value(script: &str, which: &str, input: &str, cell: &str) -> f64 {
        let start = format!("-cell_delay -{which} -{input} ");
        let line = script
            .lines()
            .find(|l| l.contains(&start) && l.ends_with(&format!("nokit_lib/{cell}]")))
            .unwrap_or_else(|| panic!("no {which} {input} line of {cell}:\n{script}"));
        line[line.find(&start).unwrap() + start.len()..].split(' ').next().unwrap().parse().unwrap()
    }

    /// Inverter whose two points above the floor age by 1.10 and 1.05 on the output rise, and 1.02 on the fall.
    /// Its slow-slew row lies below the floor, and there the aged rise turns negative.
    fn spread_inverter() -> (AgeingState, Vec<ArcDelays>, Vec<ArcDelays>, Vec<DerateRow>) {
        let at = state(3.15e8, 0.0522);
        let aged = aged_inverter(vec![0.11, 0.21, -0.01, 0.19], vec![0.102, 0.204, 0.15, 0.19]);
        let rows = table(&[fresh_inverter()], &[(at.clone(), vec![aged.clone()])]).unwrap();
        (at, vec![fresh_inverter()], vec![aged], rows)
    }

    #[test]
    fn bound_takes_point_ratios_and_fitted_the_least_squares() {
        eprintln!("derate scripts: ratios 1.10 and 1.05 above the floor, least squares (0.011 + 0.042) / 0.05 = 1.06");
        let (at, _, _, rows) = spread_inverter();
        let bound = text("nokit_lib", &at, "test", &rows, Script::Bound).unwrap();
        let fitted = text("nokit_lib", &at, "test", &rows, Script::Fitted).unwrap();
        eprintln!("{bound}\n{fitted}");

        eprintln!("derate scripts: the output rise sits on the falling input");
        assert_near(value(&bound, "late", "fall", "nokit_inv_1"), 1.1);
        assert_near(value(&bound, "early", "fall", "nokit_inv_1"), 1.05);
        assert!((value(&fitted, "late", "fall", "nokit_inv_1") - 1.06).abs() < 1e-12);
        assert!((value(&fitted, "early", "fall", "nokit_inv_1") - 1.06).abs() < 1e-12);
        assert!((value(&bound, "late", "rise", "nokit_inv_1") - 1.02).abs() < 1e-12);

        eprintln!("derate scripts: each arc's pessimism, 1.10 / 1.05 - 1 = 4.76 % and 1 - 1.05 / 1.10 = 4.55 %");
        assert!(
            bound.contains("# nokit_inv_1 A->Y, output rise on a falling input: -late 0.0 to 4.8 % above the aged delay, -early 0.0 to 4.5 % below it\n"),
            "{bound}"
        );
        assert!(!fitted.contains("above the aged delay"), "{fitted}");
    }

    #[test]
    fn headers_say_which_script_is_for_sign_off() {
        let (at, _, _, rows) = spread_inverter();
        let bound = text("nokit_lib", &at, "`zigringvth flow`, test", &rows, Script::Bound).unwrap();
        let fitted = text("nokit_lib", &at, "`zigringvth flow`, test", &rows, Script::Fitted).unwrap();

        eprintln!("derate scripts: both headers name the state and the run");
        for script in [&bound, &fitted] {
            assert!(script.contains("# t = 3.15e8 s, dVtp = 52.2 mV, dVtn = 0.0 mV\n# Run: `zigringvth flow`, test\n"), "{script}");
        }

        eprintln!("derate scripts: the bound covers points above the floor only, and names the script that replaces it");
        assert!(bound.starts_with("# Bounding cell delay derates of state age_3p15e8s for the fresh library nokit_lib, for sign-off\n"));
        assert!(bound.contains("A scalar cannot bound a delay that changes sign"), "{bound}");
        assert!(bound.contains("at least 10 % of its input slew and at least 5 ps"), "{bound}");
        assert!(bound.contains("Sourcing derate_age_3p15e8s_fitted.tcl after this script replaces its values."), "{bound}");

        eprintln!("derate scripts: the fitted script is an estimate, not for sign-off");
        assert!(fitted.contains("an estimate that is not for sign-off"), "{fitted}");
        assert!(fitted.contains("derate_age_3p15e8s.tcl holds the bounds for sign-off"), "{fitted}");
        assert!(fitted.contains("replaces the first one's values"), "{fitted}");
        assert_eq!(Script::Fitted.file_name("age_1e7s"), "derate_age_1e7s_fitted.tcl");
        assert_eq!(Script::Bound.path(Path::new("build"), "age_1e7s"), Path::new("build/lib/derates/derate_age_1e7s.tcl"));
    }

    #[test]
    fn output_edges_land_on_the_input_edges_that_cause_them() {
        let rows = made_up_rows();
        let late = state(3.15e8, 0.0522);
        let derate = |cell: &str, arc: &str, edge: Edge| {
            rows.iter().find(|r| r.state == late.name && r.cell == cell && r.arc == arc && r.edge == edge).unwrap().derate
        };
        for script in Script::BOTH {
            let text = text("nokit_lib", &late, "test", &rows, script).unwrap();
            eprintln!("derate scripts: {} script, the inverter's output fall on its rising input", script.word());
            assert_near(value(&text, "late", "rise", "nokit_inv_1"), derate("nokit_inv_1", "A->Y", Edge::Fall));
            assert_near(value(&text, "late", "fall", "nokit_inv_1"), derate("nokit_inv_1", "A->Y", Edge::Rise));

            eprintln!("derate scripts: the latch's rising input takes D->Q rise and both SLEEP_B->Q edges");
            let on_rise = [
                derate("nokit_latch_1", "D->Q", Edge::Rise),
                derate("nokit_latch_1", "SLEEP_B->Q", Edge::Rise),
                derate("nokit_latch_1", "SLEEP_B->Q", Edge::Fall),
            ];
            let greatest = on_rise.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            let least = on_rise.iter().copied().fold(f64::INFINITY, f64::min);
            assert!(greatest > 1.5 && least < 1.1, "{on_rise:?}");
            assert_near(value(&text, "late", "rise", "nokit_latch_1"), greatest);
            assert_near(value(&text, "early", "rise", "nokit_latch_1"), least);
            assert_near(value(&text, "late", "fall", "nokit_latch_1"), derate("nokit_latch_1", "D->Q", Edge::Fall));
            assert!(!text.contains("age_1e5s"), "{text}");
        }
    }

    #[test]
    fn greatest_and_least_in_both_orders() {
        let buffer = |name: &str| arc("nokit_buf_1", name, Sense::Positive, grid(vec![0.1; 4]), grid(vec![0.1; 4]));
        let fresh = [buffer("A->X"), buffer("B->X")];
        for factors in [[1.05, 1.2], [1.2, 1.05]] {
            eprintln!("derate scripts: arcs slowed by {factors:?}");
            let aged: Vec<ArcDelays> = fresh
                .iter()
                .zip(factors)
                .map(|(a, factor)| {
                    let mut aged = a.clone();
                    aged.cell_rise.values.iter_mut().for_each(|v| *v *= factor);
                    aged
                })
                .collect();
            let at = state(1e7, 0.0289);
            let rows = table(&fresh, &[(at.clone(), aged)]).unwrap();
            for script in Script::BOTH {
                let text = text("nokit_lib", &at, "test", &rows, script).unwrap();
                assert_near(value(&text, "late", "rise", "nokit_buf_1"), 1.2);
                assert_near(value(&text, "early", "rise", "nokit_buf_1"), 1.05);
            }
        }
    }

    #[test]
    fn derate_above_two_is_refused() {
        for (factor, written) in [(1.999, true), (2.001, false)] {
            eprintln!("derate scripts: a cell slowed by {factor}");
            let fresh = fresh_inverter();
            let mut aged = fresh.clone();
            aged.cell_rise.values.iter_mut().for_each(|v| *v *= factor);
            let at = state(3.15e8, 0.0522);
            let rows = table(&[fresh], &[(at.clone(), vec![aged])]).unwrap();
            for script in Script::BOTH {
                let result = text("nokit_lib", &at, "test", &rows, script);
                if written {
                    assert!((value(&result.unwrap(), "late", "fall", "nokit_inv_1") - factor).abs() < 1e-12);
                } else {
                    let message = result.unwrap_err().to_string();
                    eprintln!("derate scripts: refused with: {message}");
                    assert!(message.contains("nokit_inv_1 on a falling input"), "{message}");
                    assert!(message.contains("above 2, which OpenSTA warns about"), "{message}");
                }
            }
        }
    }

    #[test]
    fn bad_rows_are_refused() {
        let rows = made_up_rows();
        let refused = |result: Result<String>, words: &str| {
            let message = result.unwrap_err().to_string();
            eprintln!("derate scripts: refused with: {message}");
            assert!(message.contains(words), "{message}");
        };

        eprintln!("derate scripts: a state with no rows, a state whose shift differs, a bad name and a zero derate");
        refused(text("nokit_lib", &state(1e6, 0.02), "test", &rows, Script::Bound), "no derate row of state age_1e6s");
        refused(
            text("nokit_lib", &state(1e5, 0.02), "test", &rows, Script::Fitted),
            "dVtp = 13.600 mV, but the state has 1e5 s and 20.000 mV",
        );
        refused(text("nokit lib", &state(1e5, 0.0136), "test", &rows, Script::Bound), "not a plain library or cell name");
        refused(text("nokit_lib", &state(1e5, 0.0136), "test\nexit", &rows, Script::Bound), "holds a line break");
        let mut zero = rows.clone();
        zero[1].derate = 0.0;
        zero[1].least = 0.0;
        for script in Script::BOTH {
            refused(text("nokit_lib", &state(1e5, 0.0136), "test", &zero, script), "nokit_inv_1 on a rising input");
        }
    }

    #[test]
    fn edge_without_an_arc_is_noted() {
        eprintln!("derate scripts: a cell with only a rising_edge arc has nothing on its falling input");
        let mut enable = arc("nokit_latch_1", "SLEEP_B->Q", Sense::None, grid(vec![0.1; 4]), grid(vec![0.1; 4]));
        enable.kind = ArcKind::RisingEdge;
        let at = state(1e7, 0.0289);
        let rows = table(&[enable.clone()], &[(at.clone(), vec![enable])]).unwrap();
        let script = text("nokit_lib", &at, "test", &rows, Script::Bound).unwrap();
        assert!(script.contains("# nokit_latch_1: no delay arc starts on a falling input\n"), "{script}");
        assert_eq!(script.matches("set_timing_derate").count(), 2, "{script}");
    }

    fn spread_figures() -> Vec<ArcFigures> {
        let (at, fresh, aged, rows) = spread_inverter();
        let bound = values(&at, &rows, Script::Bound).unwrap();
        let fitted = values(&at, &rows, Script::Fitted).unwrap();
        figures(&at, &fresh, &aged, &bound, &fitted).unwrap()
    }

    #[test]
    fn figures_by_hand() {
        let figures = spread_figures();
        let rise = figures.iter().find(|f| f.edge == Edge::Rise).unwrap();
        assert_eq!((rise.above, rise.below), (2, 2));

        eprintln!("derate scripts: the bound's pessimism, 1.10 / 1.05 - 1 and 1 - 1.05 / 1.10, at the 0.2 and 0.1 ns points");
        assert!((rise.bound.late.greatest.value - (1.1 / 1.05 - 1.0) * 100.0).abs() < 1e-9, "{rise:?}");
        assert_eq!(rise.bound.late.greatest.load, 0.01);
        assert!((rise.bound.early.greatest.value - (1.0 - 1.05 / 1.1) * 100.0).abs() < 1e-9, "{rise:?}");
        assert!(rise.bound.late.least.value.abs() < 1e-9 && rise.bound.early.least.value.abs() < 1e-9, "{rise:?}");

        eprintln!("derate scripts: the fitted script's optimism, 1 - 1.06 / 1.10 = 3.64 % late, 1.06 / 1.05 - 1 = 0.95 % early");
        assert!((-rise.fitted.late.least.value - (1.0 - 1.06 / 1.1) * 100.0).abs() < 1e-9, "{rise:?}");
        assert!((-rise.fitted.early.least.value - (1.06 / 1.05 - 1.0) * 100.0).abs() < 1e-9, "{rise:?}");

        eprintln!("derate scripts: below the floor, 1.10 * 150 + 10 = 175 ps with -late and 1.05 * 150 + 10 = 167.5 ps with -early");
        let late = rise.bound.late_below.as_ref().unwrap();
        assert!((late.value - 175.0).abs() < 1e-9 && late.slew == 2.0 && late.load == 0.001, "{late:?}");
        assert!((rise.bound.early_below.as_ref().unwrap().value - 167.5).abs() < 1e-9, "{rise:?}");
        assert!((rise.fitted.late_below.as_ref().unwrap().value - 169.0).abs() < 1e-9, "{rise:?}");
    }

    #[test]
    fn a_bound_short_of_a_point_is_refused() {
        eprintln!("derate scripts: a -late of 1.08 under a point ratio of 1.10");
        let (at, fresh, aged, rows) = spread_inverter();
        let mut bound = values(&at, &rows, Script::Bound).unwrap();
        let fitted = values(&at, &rows, Script::Fitted).unwrap();
        bound.iter_mut().filter(|v| v.input == Edge::Fall).for_each(|v| v.late = 1.08);
        let message = figures(&at, &fresh, &aged, &bound, &fitted).unwrap_err().to_string();
        eprintln!("derate scripts: refused with: {message}");
        assert!(message.contains("nokit_inv_1 A->Y, rise edge: the bound falls 1.8182 % short"), "{message}");

        eprintln!("derate scripts: a script without the value an arc needs");
        let missing: Vec<CellDerate> = fitted.iter().filter(|v| v.input == Edge::Rise).cloned().collect();
        let message = figures(&at, &fresh, &aged, &values(&at, &rows, Script::Bound).unwrap(), &missing).unwrap_err().to_string();
        assert!(message.contains("no value on a falling input"), "{message}");
    }

    #[test]
    fn report_takes_the_worst_arc_in_both_orders() {
        let figures = spread_figures();
        let text = report_section(&figures).unwrap();
        eprintln!("{text}");
        assert!(text.contains("| age_3p15e8s | 4.76 / 4.55 | 3.64 / 0.95 | 4 / 4 | +175.0 / +167.5 |"), "{text}");
        assert!(text.contains("| age_3p15e8s | bound below the floor, -late (ps) | +175.0 | nokit_inv_1 A->Y rise | (2 ns, 0.001 pF) |"), "{text}");
        assert!(text.contains("### Scripts of age_3p15e8s"), "{text}");

        for order in [[0, 1], [1, 0]] {
            eprintln!("derate scripts: two arcs in the order {order:?}, the second more pessimistic");
            let mut twice: Vec<ArcFigures> = figures.clone();
            twice[1].bound.late.greatest.value = 9.5;
            let ordered = vec![twice[order[0]].clone(), twice[order[1]].clone()];
            let text = report_section(&ordered).unwrap();
            assert!(text.contains("| age_3p15e8s | 9.50 / "), "{text}");
            assert!(text.contains("| bound pessimism, -late (%) | 9.50 | nokit_inv_1 A->Y fall |"), "{text}");
        }
        assert!(report_section(&[]).is_err());
    }
}
