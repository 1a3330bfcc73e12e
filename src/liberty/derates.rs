// Ageing derates

use crate::charz::arc::{ArcKind, ArcPlan};
use crate::charz::characterise::CellTables;
use crate::charz::function::Sense;
use crate::charz::table::Table;
use crate::config::AgeingState;
use crate::liberty::writer;
use crate::report;
use anyhow::{Result, anyhow, bail};
use std::path::{Path, PathBuf};

/// Share of the input slew that a fresh delay must reach to count
pub const FLOOR_SLEW_SHARE: f64 = 0.1;
/// Least fresh delay that counts, in ns
pub const FLOOR_DELAY: f64 = 0.005;

const CSV_COLUMNS: [&str; 13] = [
    "state",
    "seconds",
    "dvtp_mv",
    "dvtn_mv",
    "cell",
    "arc",
    "timing_sense",
    "timing_type",
    "edge",
    "derate",
    "least",
    "greatest",
    "points",
];

pub fn csv_path(build: &Path) -> PathBuf {
    build.join("lib/derates/derates.csv")
}

/// Output edge of an arc, or the input edge that OpenSTA keys a derate on
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    fn table(self) -> &'static str {
        match self {
            Edge::Rise => "cell_rise",
            Edge::Fall => "cell_fall",
        }
    }

    fn parse(word: &str) -> Result<Edge> {
        match word {
            "rise" => Ok(Edge::Rise),
            "fall" => Ok(Edge::Fall),
            _ => bail!("`{word}` is not an edge (rise or fall)"),
        }
    }
}

pub fn sense_word(sense: Sense) -> &'static str {
    match sense {
        Sense::Positive => "positive_unate",
        Sense::Negative => "negative_unate",
        Sense::None => "non_unate",
    }
}

pub fn parse_sense(word: &str) -> Result<Sense> {
    match word {
        "positive_unate" => Ok(Sense::Positive),
        "negative_unate" => Ok(Sense::Negative),
        "non_unate" => Ok(Sense::None),
        _ => bail!("`{word}` is not a timing_sense"),
    }
}

pub fn parse_kind(word: &str) -> Result<ArcKind> {
    match word {
        "combinational" => Ok(ArcKind::Combinational),
        "rising_edge" => Ok(ArcKind::RisingEdge),
        _ => bail!("`{word}` is not the timing_type of a delay arc"),
    }
}

/// Delay tables of one written arc at one state
#[derive(Debug, Clone, PartialEq)]
pub struct ArcDelays {
    pub cell: String,
    pub arc: String,
    pub sense: Sense,
    pub kind: ArcKind,
    pub cell_rise: Table,
    pub cell_fall: Table,
}

impl ArcDelays {
    pub fn table(&self, edge: Edge) -> &Table {
        match edge {
            Edge::Rise => &self.cell_rise,
            Edge::Fall => &self.cell_fall,
        }
    }
}

/// Delay tables of one arc from its tables in the characteriser's order, with the values as the file holds them, so
/// that a bound holds for what OpenSTA reads
pub fn written_delays(cell: &str, arc: &ArcPlan, tables: &[Table]) -> Result<ArcDelays> {
    let [cell_rise, cell_fall, ..] = tables else {
        bail!("{cell} {} has {} tables, not cell_rise and cell_fall", arc.name(), tables.len());
    };
    let written = |table: &Table| {
        let mut rounded = table.clone();
        rounded.values.iter_mut().for_each(|v| *v = writer::as_written(*v));
        rounded
    };
    Ok(ArcDelays {
        cell: cell.to_string(),
        arc: arc.name(),
        sense: arc.sense,
        kind: arc.kind,
        cell_rise: written(cell_rise),
        cell_fall: written(cell_fall),
    })
}

/// Delay tables of every written arc, in the order of the cells
pub fn arc_delays(cells: &[CellTables]) -> Result<Vec<ArcDelays>> {
    let mut arcs = Vec::new();
    for cell in cells {
        for arc in &cell.arcs {
            arcs.push(written_delays(cell.plan.name(), &arc.arc, &arc.refinement.tables)?);
        }
    }
    Ok(arcs)
}

/// Derate of one arc and output edge at one state
#[derive(Debug, Clone, PartialEq)]
pub struct DerateRow {
    pub state: String,
    pub seconds: f64,
    pub dvtp_mv: f64,
    pub dvtn_mv: f64,
    pub cell: String,
    pub arc: String,
    pub sense: Sense,
    pub kind: ArcKind,
    pub edge: Edge,
    pub derate: f64,
    /// Per-point ratios aged / fresh over the points used
    pub least: f64,
    pub greatest: f64,
    pub points: usize,
}

/// Whether a fresh table point counts towards the derate
pub fn above_floor(slew: f64, fresh: f64) -> bool {
    fresh >= FLOOR_SLEW_SHARE * slew && fresh >= FLOOR_DELAY
}

/// A fresh table point with its aged value, in ns
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
    pub fresh: f64,
    pub aged: f64,
}

impl Point {
    pub fn above_floor(&self) -> bool {
        above_floor(self.slew, self.fresh)
    }

    pub fn ratio(&self) -> f64 {
        self.aged / self.fresh
    }
}

/// Every point of the fresh table with the aged value at the same index values
pub fn points(fresh: &Table, aged: &Table) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    for (i, &slew) in fresh.index_1.iter().enumerate() {
        for (j, &load) in fresh.index_2.iter().enumerate() {
            // Match the aged point by exact index values, because the aged grid starts from the fresh one
            let aged_i = aged.index_1.iter().position(|&x| x == slew);
            let aged_j = aged.index_2.iter().position(|&y| y == load);
            let (Some(aged_i), Some(aged_j)) = (aged_i, aged_j) else {
                bail!("the aged table has no point at the fresh point ({slew} ns, {load} pF)");
            };
            points.push(Point { slew, load, fresh: fresh.value(i, j), aged: aged.value(aged_i, aged_j) });
        }
    }
    Ok(points)
}

struct Ratio {
    derate: f64,
    least: f64,
    greatest: f64,
    points: usize,
}

/// Least-squares ratio of the aged to the fresh table over the fresh points above the floor
fn ratio(fresh: &Table, aged: &Table) -> Result<Ratio> {
    let (mut cross, mut square) = (0.0, 0.0);
    let (mut least, mut greatest) = (f64::INFINITY, f64::NEG_INFINITY);
    let mut points = 0;
    for point in self::points(fresh, aged)?.iter().filter(|p| p.above_floor()) {
        cross += point.aged * point.fresh;
        square += point.fresh * point.fresh;
        least = least.min(point.ratio());
        greatest = greatest.max(point.ratio());
        points += 1;
    }

    if points == 0 {
        bail!(
            "no fresh delay reaches {} % of its input slew and {} ps",
            FLOOR_SLEW_SHARE * 100.0,
            FLOOR_DELAY * 1e3
        );
    }
    let derate = cross / square;
    if !(derate.is_finite() && derate > 0.0) {
        bail!("the derate is {derate} over {points} points, not a positive number");
    }
    Ok(Ratio { derate, least, greatest, points })
}

pub fn locate(state: &str, cell: &str, arc: &str, edge: Edge) -> String {
    format!("state {state}, {cell} {arc}, {} edge", edge.word())
}

/// Refuse an arc listed twice
fn check_unique(arcs: &[ArcDelays], what: &str) -> Result<()> {
    for (k, arc) in arcs.iter().enumerate() {
        if arcs[..k].iter().any(|a| a.cell == arc.cell && a.arc == arc.arc) {
            bail!("{what} lists {} {} twice", arc.cell, arc.arc);
        }
    }
    Ok(())
}

/// Derate rows of every state, cell, arc and output edge
pub fn table(fresh: &[ArcDelays], states: &[(AgeingState, Vec<ArcDelays>)]) -> Result<Vec<DerateRow>> {
    if fresh.is_empty() {
        bail!("the fresh library has no arc to derate");
    }
    if states.is_empty() {
        bail!("there is no ageing state to derate");
    }
    check_unique(fresh, "the fresh library")?;

    let mut rows = Vec::new();
    for (k, (state, aged)) in states.iter().enumerate() {
        if states[..k].iter().any(|(s, _)| s.name == state.name) {
            bail!("the ageing state {} is given twice", state.name);
        }
        check_unique(aged, &format!("state {}", state.name))?;

        // Refuse an aged arc that the fresh library does not hold
        if let Some(extra) = aged.iter().find(|a| !fresh.iter().any(|f| f.cell == a.cell && f.arc == a.arc)) {
            bail!("state {} has {} {}, which the fresh library does not hold", state.name, extra.cell, extra.arc);
        }

        for arc in fresh {
            let found = aged.iter().find(|a| a.cell == arc.cell && a.arc == arc.arc);
            for edge in [Edge::Rise, Edge::Fall] {
                let at = locate(&state.name, &arc.cell, &arc.arc, edge);
                let Some(found) = found else {
                    bail!("{at}: the state has no {} table", edge.table());
                };
                if (found.sense, found.kind) != (arc.sense, arc.kind) {
                    bail!(
                        "{at}: the aged arc is {} {}, the fresh one {} {}",
                        sense_word(found.sense),
                        found.kind.timing_type(),
                        sense_word(arc.sense),
                        arc.kind.timing_type()
                    );
                }
                let ratio = ratio(arc.table(edge), found.table(edge)).map_err(|error| anyhow!("{at}: {error}"))?;
                rows.push(DerateRow {
                    state: state.name.clone(),
                    seconds: state.seconds,
                    dvtp_mv: state.dvtp * 1e3,
                    dvtn_mv: state.dvtn * 1e3,
                    cell: arc.cell.clone(),
                    arc: arc.arc.clone(),
                    sense: arc.sense,
                    kind: arc.kind,
                    edge,
                    derate: ratio.derate,
                    least: ratio.least,
                    greatest: ratio.greatest,
                    points: ratio.points,
                });
            }
        }
    }
    Ok(rows)
}

/// Rows as CSV, numbers written so that they read back exactly
pub fn to_csv(rows: &[DerateRow]) -> Result<String> {
    let mut text = CSV_COLUMNS.join(",");
    text.push('\n');
    for row in rows {
        let names = [&row.state, &row.cell, &row.arc];
        if let Some(name) = names.iter().find(|n| n.is_empty() || n.contains([',', '\n', '"'])) {
            bail!("`{name}` cannot be written as a CSV field");
        }
        let fields = [
            row.state.clone(),
            row.seconds.to_string(),
            row.dvtp_mv.to_string(),
            row.dvtn_mv.to_string(),
            row.cell.clone(),
            row.arc.clone(),
            sense_word(row.sense).to_string(),
            row.kind.timing_type().to_string(),
            row.edge.word().to_string(),
            row.derate.to_string(),
            row.least.to_string(),
            row.greatest.to_string(),
            row.points.to_string(),
        ];
        text.push_str(&fields.join(","));
        text.push('\n');
    }
    Ok(text)
}

/// Rows read back from CSV; a missing column, a bad field or an empty file is refused
pub fn parse_csv(text: &str, source: &str) -> Result<Vec<DerateRow>> {
    let mut rows: Vec<DerateRow> = Vec::new();
    for record in crate::report::csv_records(text, source, &CSV_COLUMNS)? {
        let place = &record.place;
        let field = |k: usize| record.text(k);
        let number = |k: usize| record.number(k);
        let word = |k: usize| -> Result<String> {
            match field(k) {
                "" => bail!("{place} has no {}", CSV_COLUMNS[k]),
                text => Ok(text.to_string()),
            }
        };
        let row = DerateRow {
            state: word(0)?,
            seconds: number(1)?,
            dvtp_mv: number(2)?,
            dvtn_mv: number(3)?,
            cell: word(4)?,
            arc: word(5)?,
            sense: parse_sense(field(6)).map_err(|error| anyhow!("{place}: {error}"))?,
            kind: parse_kind(field(7)).map_err(|error| anyhow!("{place}: {error}"))?,
            edge: Edge::parse(field(8)).map_err(|error| anyhow!("{place}: {error}"))?,
            derate: number(9)?,
            least: number(10)?,
            greatest: number(11)?,
            points: field(12).parse().map_err(|_| anyhow!("{place} has `{}` for points", field(12)))?,
        };
        if row.points == 0 {
            bail!("{place} has a derate over no point");
        }
        if !(row.derate > 0.0) {
            bail!("{place} has the derate {}, not a positive number", row.derate);
        }
        if row.least > row.greatest {
            bail!("{place} has its least point ratio {} above its greatest {}", row.least, row.greatest);
        }
        let same = |r: &DerateRow| r.state == row.state && r.cell == row.cell && r.arc == row.arc && r.edge == row.edge;
        if rows.iter().any(same) {
            bail!("{place} repeats {}", locate(&row.state, &row.cell, &row.arc, row.edge));
        }
        rows.push(row);
    }
    Ok(rows)
}

/// Input edges whose OpenSTA derate scales an output edge of the arc. OpenSTA looks a cell delay derate up by the
/// arc's input edge, and a rising_edge arc starts only on a rising input.
pub fn input_edges(sense: Sense, kind: ArcKind, output: Edge) -> Vec<Edge> {
    let opposite = match output {
        Edge::Rise => Edge::Fall,
        Edge::Fall => Edge::Rise,
    };
    match (kind, sense) {
        (ArcKind::RisingEdge, _) => vec![Edge::Rise],
        (ArcKind::Combinational, Sense::Positive) => vec![output],
        (ArcKind::Combinational, Sense::Negative) => vec![opposite],
        (ArcKind::Combinational, Sense::None) => vec![Edge::Rise, Edge::Fall],
    }
}

/// Rows of one state in the order they came, with its name, time and shifts
pub(crate) fn by_state(rows: &[DerateRow]) -> Vec<(&DerateRow, Vec<&DerateRow>)> {
    let mut states: Vec<(&DerateRow, Vec<&DerateRow>)> = Vec::new();
    for row in rows {
        match states.iter_mut().find(|(first, _)| first.state == row.state) {
            Some((_, own)) => own.push(row),
            None => states.push((row, vec![row])),
        }
    }
    states
}

/// Arcs of one state in order, each with its rise and fall rows
fn by_arc<'a>(rows: &[&'a DerateRow]) -> Result<Vec<(&'a DerateRow, &'a DerateRow)>> {
    let mut arcs = Vec::new();
    let mut seen: Vec<(&str, &str)> = Vec::new();
    for row in rows {
        if seen.contains(&(row.cell.as_str(), row.arc.as_str())) {
            continue;
        }
        seen.push((&row.cell, &row.arc));
        let edge = |edge: Edge| {
            let mut found = rows.iter().filter(|r| r.cell == row.cell && r.arc == row.arc && r.edge == edge);
            match (found.next(), found.next()) {
                (Some(one), None) => Ok(*one),
                (None, _) => Err(anyhow!("{}: there is no row", locate(&row.state, &row.cell, &row.arc, edge))),
                (Some(_), Some(_)) => Err(anyhow!("{}: there are two rows", locate(&row.state, &row.cell, &row.arc, edge))),
            }
        };
        arcs.push((edge(Edge::Rise)?, edge(Edge::Fall)?));
    }
    Ok(arcs)
}

pub(crate) fn state_text(row: &DerateRow) -> String {
    format!("t = {:e} s, ΔVtp = {:.1} mV, ΔVtn = {:.1} mV", row.seconds, row.dvtp_mv, row.dvtn_mv)
}

/// Section of reports/derates.md
pub fn report_text(rows: &[DerateRow], run: &str) -> Result<String> {
    let states = by_state(rows);
    let Some(last) = states.iter().map(|(first, _)| *first).max_by(|a, b| a.seconds.total_cmp(&b.seconds)) else {
        bail!("there is no derate row to report");
    };

    let mut text = format!(
        "# Ageing derates\n\n\
         A derate scales a cell delay of the fresh library to an ageing state. \
         It is the least-squares ratio Σ(aged·fresh)/Σ(fresh²) of the aged to the fresh delay of one arc and output edge, \
         taken over the fresh table's points. \
         A point is used only when its fresh delay is at least {:.0} % of its input slew and at least {} ps, \
         because below that the delay is a small difference of two edges. \
         The range beside each derate gives the least and greatest ratio aged/fresh of a single point used. \
         The table goes to `build/lib/derates/derates.csv`, and the derates were computed by the run {run}.\n",
        FLOOR_SLEW_SHARE * 100.0,
        FLOOR_DELAY * 1e3
    );

    // table per state
    let range = |row: &DerateRow| format!("{:.4}..{:.4}", row.least, row.greatest);
    for (first, own) in &states {
        let mut lines = Vec::new();
        for (rise, fall) in by_arc(own)? {
            lines.push(vec![
                rise.cell.clone(),
                rise.arc.clone(),
                format!("{:.4}", rise.derate),
                format!("{:.4}", fall.derate),
                range(rise),
                range(fall),
                format!("{} / {}", rise.points, fall.points),
            ]);
        }
        text.push_str(&format!("\n## {}\n\n{}.\n\n", first.state, state_text(first)));
        text.push_str(&report::table(
            &["cell", "arc", "rise derate", "fall derate", "rise range", "fall range", "points (rise / fall)"],
            &lines,
        ));
    }

    // end-of-life summary
    let own = &states.iter().find(|(first, _)| first.state == last.state).expect("the last state is one of them").1;
    let mut lines = Vec::new();
    for (rise, fall) in by_arc(own)? {
        let slower = |row: &DerateRow| format!("{:.2}", (row.derate - 1.0) * 100.0);
        lines.push(vec![rise.cell.clone(), rise.arc.clone(), slower(rise), slower(fall)]);
    }
    text.push_str(&format!(
        "\n## End of life\n\n\
         At the last state, {} ({}), each arc is slower than fresh by the percentages below. \
         A negative figure means the arc has become faster.\n\n",
        last.state,
        state_text(last)
    ));
    text.push_str(&report::table(&["cell", "arc", "rise slower (%)", "fall slower (%)"], &lines));
    Ok(text)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn grid(values: Vec<f64>) -> Table {
        Table::new(vec![0.01, 2.0], vec![0.001, 0.01], values).unwrap()
    }

    pub(crate) fn arc(cell: &str, name: &str, sense: Sense, rise: Table, fall: Table) -> ArcDelays {
        ArcDelays { cell: cell.into(), arc: name.into(), sense, kind: ArcKind::Combinational, cell_rise: rise, cell_fall: fall }
    }

    pub(crate) fn state(seconds: f64, dvtp: f64) -> AgeingState {
        AgeingState { name: crate::config::state_name(seconds), seconds, dvtp, dvtn: 0.0 }
    }

    /// Inverter whose fresh slow-slew row is below the 10 % floor, so two points count per edge
    pub(crate) fn fresh_inverter() -> ArcDelays {
        let fresh = grid(vec![0.1, 0.2, 0.15, 0.19]);
        arc("nokit_inv_1", "A->Y", Sense::Negative, fresh.clone(), fresh)
    }

    pub(crate) fn aged_inverter(rise: Vec<f64>, fall: Vec<f64>) -> ArcDelays {
        arc("nokit_inv_1", "A->Y", Sense::Negative, grid(rise), grid(fall))
    }

    fn one_state(fresh: ArcDelays, aged: ArcDelays) -> Result<Vec<DerateRow>> {
        table(&[fresh], &[(state(1e7, 0.0289), vec![aged])])
    }

    fn error_of(result: Result<Vec<DerateRow>>) -> String {
        let message = result.unwrap_err().to_string();
        eprintln!("derates: refused with: {message}");
        message
    }

    pub(crate) fn assert_near(got: f64, expected: f64) {
        assert!((got - expected).abs() < 1e-12, "got {got}, expected {expected}");
    }

    #[test]
    fn delays_are_taken_as_the_file_holds_them() {
        eprintln!("derates: each value rounded as the writer prints it, so a bound holds for the written file");
        let cell = crate::charz::made_up::inverter();
        let mut cells = vec![cell];
        cells[0].arcs[0].refinement.tables[0].values[0] = 0.123456789;
        let arcs = arc_delays(&cells).unwrap();
        assert_eq!(arcs[0].cell_rise.values[0], 0.1234568);
        assert_eq!(writer::as_written(-0.00000004), -0.0);
    }

    #[test]
    fn derate_by_hand_from_two_points() {
        eprintln!("derates: two points above the floor, two below");
        // Used: fresh 0.1 and 0.2 ns at a 0.01 ns slew; the 2 ns slew row (0.15, 0.19) is below 0.2 ns.
        // Σ(aged·fresh) = 0.11·0.1 + 0.21·0.2 = 0.011 + 0.042 = 0.053, Σ(fresh²) = 0.01 + 0.04 = 0.05,
        // derate = 0.053 / 0.05 = 1.06, point ratios 1.1 and 1.05.
        let rows = one_state(fresh_inverter(), aged_inverter(vec![0.11, 0.21, 0.5, 0.5], vec![0.1, 0.2, 0.15, 0.19])).unwrap();
        assert_eq!(rows.len(), 2);
        let rise = &rows[0];
        assert_eq!((rise.edge, rise.points), (Edge::Rise, 2));
        assert_near(rise.derate, 1.06);
        assert_near(rise.least, 1.05);
        assert_near(rise.greatest, 1.1);
        assert_eq!((rise.state.as_str(), rise.seconds, rise.dvtn_mv), ("age_1e7s", 1e7, 0.0));
        assert_near(rise.dvtp_mv, 28.9);

        eprintln!("derates: the fall edge is taken from cell_fall");
        assert_eq!((rows[1].edge, rows[1].points), (Edge::Fall, 2));
        assert_near(rows[1].derate, 1.0);
    }

    #[test]
    fn floor_at_ten_percent_of_slew() {
        eprintln!("derates: fresh delay exactly 10 % of a 0.5 ns slew is used");
        let table_at = |values: Vec<f64>| Table::new(vec![0.01, 0.5], vec![0.001, 0.01], values).unwrap();
        let fresh = arc("nokit_buf_1", "A->X", Sense::Positive, table_at(vec![0.1, 0.1, 0.05, 0.1]), table_at(vec![0.1; 4]));
        let aged = arc("nokit_buf_1", "A->X", Sense::Positive, table_at(vec![0.1, 0.1, 0.1, 0.1]), table_at(vec![0.1; 4]));
        let rows = one_state(fresh.clone(), aged.clone()).unwrap();
        assert_eq!(rows[0].points, 4);
        assert_near(rows[0].greatest, 2.0);

        eprintln!("derates: fresh delay just under 10 % of the slew is left out");
        let mut below = fresh;
        below.cell_rise = table_at(vec![0.1, 0.1, 0.04999, 0.1]);
        let rows = one_state(below, aged).unwrap();
        assert_eq!(rows[0].points, 3);
        assert_near(rows[0].greatest, 1.0);
    }

    #[test]
    fn floor_at_five_ps() {
        eprintln!("derates: fresh delay of exactly 5 ps at a 0.01 ns slew is used");
        let fresh = arc("nokit_buf_1", "A->X", Sense::Positive, grid(vec![0.005, 0.1, 1.0, 1.0]), grid(vec![0.1; 4]));
        let aged = arc("nokit_buf_1", "A->X", Sense::Positive, grid(vec![0.006, 0.1, 1.0, 1.0]), grid(vec![0.1; 4]));
        let rows = one_state(fresh.clone(), aged.clone()).unwrap();
        assert_eq!(rows[0].points, 4);
        assert_near(rows[0].greatest, 1.2);

        eprintln!("derates: fresh delay just under 5 ps is left out");
        let mut below = fresh;
        below.cell_rise = grid(vec![0.00499, 0.1, 1.0, 1.0]);
        let rows = one_state(below, aged).unwrap();
        assert_eq!(rows[0].points, 3);
        assert_near(rows[0].greatest, 1.0);
    }

    #[test]
    fn least_and_greatest_in_both_orders() {
        let fresh = arc("nokit_buf_1", "A->X", Sense::Positive, grid(vec![0.1, 0.2, 1.0, 1.0]), grid(vec![0.1; 4]));
        for (values, least, greatest) in [
            (vec![0.09, 0.26, 1.1, 1.0], 0.9, 1.3),
            (vec![0.13, 0.18, 1.0, 1.1], 0.9, 1.3),
        ] {
            eprintln!("derates: point ratios {:?} give {least} and {greatest}", values);
            let aged = arc("nokit_buf_1", "A->X", Sense::Positive, grid(values), grid(vec![0.1; 4]));
            let rows = one_state(fresh.clone(), aged).unwrap();
            assert_near(rows[0].least, least);
            assert_near(rows[0].greatest, greatest);
        }
    }

    #[test]
    fn arc_with_no_point_above_the_floor_fails() {
        eprintln!("derates: every fresh point under the floor");
        let low = grid(vec![0.004, 0.004, 0.19, 0.19]);
        let fresh = arc("nokit_inv_1", "A->Y", Sense::Negative, low.clone(), grid(vec![0.1; 4]));
        let aged = arc("nokit_inv_1", "A->Y", Sense::Negative, low, grid(vec![0.1; 4]));
        let message = error_of(one_state(fresh, aged));
        assert!(message.contains("state age_1e7s, nokit_inv_1 A->Y, rise edge"), "{message}");
        assert!(message.contains("no fresh delay reaches 10 % of its input slew and 5 ps"), "{message}");
    }

    #[test]
    fn non_positive_derate_is_refused() {
        eprintln!("derates: aged delays that turned negative");
        let aged = aged_inverter(vec![0.1, 0.2, 0.15, 0.19], vec![-0.1, -0.2, 0.15, 0.19]);
        let message = error_of(one_state(fresh_inverter(), aged));
        assert!(message.contains("nokit_inv_1 A->Y, fall edge") && message.contains("not a positive number"), "{message}");

        eprintln!("derates: aged delays of exactly zero");
        let aged = aged_inverter(vec![0.0; 4], vec![0.1; 4]);
        let message = error_of(one_state(fresh_inverter(), aged));
        assert!(message.contains("rise edge") && message.contains("the derate is 0"), "{message}");
    }

    #[test]
    fn missing_aged_table_fails() {
        eprintln!("derates: a state without one of the fresh arcs");
        let other = arc("nokit_buf_1", "A->X", Sense::Positive, grid(vec![0.1; 4]), grid(vec![0.1; 4]));
        let states = [(state(1e5, 0.0136), vec![fresh_inverter()])];
        let message = error_of(table(&[fresh_inverter(), other], &states));
        assert!(message.contains("state age_1e5s, nokit_buf_1 A->X, rise edge: the state has no cell_rise table"), "{message}");

        eprintln!("derates: an aged arc whose timing sense differs from the fresh one");
        let mut turned = fresh_inverter();
        turned.sense = Sense::Positive;
        let message = error_of(one_state(fresh_inverter(), turned));
        assert!(message.contains("the aged arc is positive_unate combinational, the fresh one negative_unate"), "{message}");

        eprintln!("derates: a state with an arc that the fresh library does not hold");
        let extra = arc("nokit_buf_1", "A->X", Sense::Positive, grid(vec![0.1; 4]), grid(vec![0.1; 4]));
        let states = [(state(1e5, 0.0136), vec![fresh_inverter(), extra])];
        let message = error_of(table(&[fresh_inverter()], &states));
        assert!(message.contains("state age_1e5s has nokit_buf_1 A->X"), "{message}");

        eprintln!("derates: no state and a state given twice");
        error_of(table(&[fresh_inverter()], &[]));
        let twice = [(state(1e5, 0.0136), vec![fresh_inverter()]), (state(1e5, 0.0136), vec![fresh_inverter()])];
        assert!(error_of(table(&[fresh_inverter()], &twice)).contains("given twice"));
    }

    #[test]
    fn fresh_point_missing_from_the_aged_grid_fails() {
        eprintln!("derates: an aged grid with more points holds the fresh ones");
        let finer = Table::new(vec![0.01, 0.5, 2.0], vec![0.001, 0.004, 0.01], vec![
            0.11, 9.0, 0.21, 9.0, 9.0, 9.0, 0.5, 9.0, 0.5,
        ])
        .unwrap();
        let aged = arc("nokit_inv_1", "A->Y", Sense::Negative, finer.clone(), finer);
        let rows = one_state(fresh_inverter(), aged).unwrap();
        assert_near(rows[0].derate, 1.06);

        eprintln!("derates: an aged grid whose slew axis moved");
        let moved = Table::new(vec![0.0101, 2.0], vec![0.001, 0.01], vec![0.1; 4]).unwrap();
        let aged = arc("nokit_inv_1", "A->Y", Sense::Negative, moved.clone(), moved);
        let message = error_of(one_state(fresh_inverter(), aged));
        assert!(message.contains("state age_1e7s, nokit_inv_1 A->Y, rise edge"), "{message}");
        assert!(message.contains("no point at the fresh point (0.01 ns, 0.001 pF)"), "{message}");
    }

    pub(crate) fn made_up_rows() -> Vec<DerateRow> {
        let inverter = fresh_inverter();
        let latch_d = arc("nokit_latch_1", "D->Q", Sense::Positive, grid(vec![0.1; 4]), grid(vec![0.1; 4]));
        let mut latch_enable = arc("nokit_latch_1", "SLEEP_B->Q", Sense::None, grid(vec![0.1; 4]), grid(vec![0.1; 4]));
        latch_enable.kind = ArcKind::RisingEdge;
        let fresh = [inverter, latch_d, latch_enable];
        let scaled = |factor: f64, arcs: &[ArcDelays]| -> Vec<ArcDelays> {
            arcs.iter()
                .map(|a| {
                    let mut aged = a.clone();
                    aged.cell_rise.values.iter_mut().for_each(|v| *v *= factor);
                    aged.cell_fall.values.iter_mut().for_each(|v| *v *= factor * 1.5);
                    aged
                })
                .collect()
        };
        let states = [(state(1e5, 0.0136), scaled(1.02, &fresh)), (state(3.15e8, 0.0522), scaled(1.08, &fresh))];
        table(&fresh, &states).unwrap()
    }

    #[test]
    fn csv_round_trip() {
        eprintln!("derates: CSV written and read back");
        let rows = made_up_rows();
        let text = to_csv(&rows).unwrap();
        assert_eq!(parse_csv(&text, "test").unwrap(), rows);
        assert!(text.starts_with("state,seconds,dvtp_mv,dvtn_mv,cell,arc,timing_sense,timing_type,edge,"), "{text}");
        assert!(text.contains(",nokit_latch_1,SLEEP_B->Q,non_unate,rising_edge,fall,"), "{text}");

        eprintln!("derates: columns in another order read the same");
        let mut lines: Vec<Vec<&str>> = text.lines().map(|l| l.split(',').collect()).collect();
        lines.iter_mut().for_each(|fields| fields.swap(0, 9));
        let shuffled: String = lines.iter().map(|f| f.join(",") + "\n").collect();
        assert_eq!(parse_csv(&shuffled, "test").unwrap(), rows);

        eprintln!("derates: a name with a comma is not written");
        let mut bad = rows.clone();
        bad[0].arc = "A,B->Y".into();
        assert!(to_csv(&bad).unwrap_err().to_string().contains("cannot be written"));
    }

    #[test]
    fn garbled_csv_is_refused() {
        let text = to_csv(&made_up_rows()).unwrap();
        let refused = |garbled: &str, words: &str| {
            let message = parse_csv(garbled, "derates.csv").unwrap_err().to_string();
            eprintln!("derates: refused with: {message}");
            assert!(message.contains(words), "{message}");
        };

        eprintln!("derates: empty file, header alone and a missing column");
        refused("", "derates.csv is empty");
        refused(text.lines().next().unwrap(), "holds no row");
        refused(&text.replacen("greatest", "most", 1), "has no column `greatest`");

        eprintln!("derates: unparsable numbers and words");
        let head = text.lines().next().unwrap();
        let second: Vec<&str> = text.lines().nth(1).unwrap().split(',').collect();
        let with = |column: usize, value: &str| {
            let mut fields = second.clone();
            fields[column] = value;
            format!("{head}\n{}\n", fields.join(","))
        };
        refused(&with(1, "1e5s"), "line 2 has `1e5s` for seconds");
        refused(&with(2, ""), "line 2 has `` for dvtp_mv");
        refused(&with(6, "inverting"), "`inverting` is not a timing_sense");
        refused(&with(7, "setup_rising"), "`setup_rising` is not the timing_type of a delay arc");
        refused(&with(8, "up"), "`up` is not an edge");
        refused(&with(10, "NaN"), "has `NaN` for least");
        refused(&with(12, "two"), "has `two` for points");
        refused(&with(12, "0"), "a derate over no point");
        refused(&with(0, ""), "has no state");
        refused(&format!("{head}\n{},\n", second.join(",")), "has 14 fields, not 13");
        refused(&format!("{head}\n{0}\n{0}\n", second.join(",")), "line 3 repeats state age_1e5s, nokit_inv_1 A->Y, rise edge");

        eprintln!("derates: a derate that is not positive, and point ratios in the wrong order");
        refused(&with(9, "0"), "the derate 0, not a positive number");
        refused(&with(9, "-1"), "the derate -1, not a positive number");
        refused(&with(10, "1.5"), "least point ratio 1.5 above its greatest");
    }

    #[test]
    fn report_gives_each_state_and_the_end_of_life() {
        let rows = made_up_rows();
        let text = report_text(&rows, "`zigringvth flow -j 2`, test").unwrap();
        eprintln!("{text}");

        eprintln!("derates: run, floor rule and one table per state");
        assert!(text.contains("computed by the run `zigringvth flow -j 2`, test."), "{text}");
        assert!(text.contains("at least 10 % of its input slew and at least 5 ps"), "{text}");
        assert!(text.contains("## age_1e5s\n\nt = 1e5 s, ΔVtp = 13.6 mV, ΔVtn = 0.0 mV.\n"), "{text}");
        assert!(text.contains("| nokit_inv_1 | A->Y | 1.0200 | 1.5300 | 1.0200..1.0200 | 1.5300..1.5300 | 2 / 2 |"), "{text}");

        eprintln!("derates: the end of life is the longest stress time, in percent slower");
        assert!(text.contains("At the last state, age_3p15e8s (t = 3.15e8 s, ΔVtp = 52.2 mV"), "{text}");
        assert!(text.contains("| nokit_inv_1 | A->Y | 8.00 | 62.00 |"), "{text}");

        eprintln!("derates: the last state does not depend on the row order");
        let mut reversed = rows.clone();
        reversed.reverse();
        let text = report_text(&reversed, "test").unwrap();
        assert!(text.contains("At the last state, age_3p15e8s"), "{text}");

        eprintln!("derates: no rows, and an arc without its fall row");
        assert!(report_text(&[], "test").is_err());
        let mut missing = rows.clone();
        missing.remove(1);
        let message = report_text(&missing, "test").unwrap_err().to_string();
        assert!(message.contains("nokit_inv_1 A->Y, fall edge: there is no row"), "{message}");
    }
}
