// Fresh Liberty report

use crate::charz::characterise::TABLES;
use crate::charz::table::ARC_BOUND;
use crate::liberty::constraints::{WrittenLatch, parse_latch};
use crate::liberty::latch_report::{
    self, BenchFigure, LATCH_FIGURES, Previous, SpecSection, bench_figures, read_spec, spec_rows,
};
use crate::liberty::lpflow::{ArcSummary as RecordArc, FRESH_STATE, LibraryRecord as Record, signoff_arc};
use crate::liberty::mapping::LibraryText;
use crate::report::stats::median;
use crate::report::{table, utc_text, write_file};
use crate::sim::cache::sha256_hex;
use anyhow::{Context, Result, anyhow, bail};
use serde_json::Value;
use std::path::{Path, PathBuf};

/// Specification's bound on the median error against the kit, plain netlists
pub const SPEC_KIT_MEDIAN_PCT: f64 = 25.0;
/// Project's own goal for the same median
pub const GOAL_KIT_MEDIAN_PCT: f64 = 15.0;

const MEDIAN_FIGURE: &str = "kit_median_error_tt_plain_pct";

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Quantity {
    Delay,
    Slew,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

/// One table lookup that signoff compared with ngspice
#[derive(Debug, Clone, PartialEq)]
pub struct Lookup {
    pub cell: String,
    pub arc: String,
    pub quantity: Quantity,
    pub edge: Edge,
    pub between: bool,
    /// Number of a sharp-bend check, which signoff adds where a table bends
    pub bend: Option<u32>,
    pub status: String,
    pub table_ps: f64,
    pub ngspice_ps: Vec<f64>,
}

impl Lookup {
    /// The ngspice value furthest from the table, and the error to it in ps
    fn furthest(&self) -> (f64, f64) {
        self.ngspice_ps
            .iter()
            .map(|&simulated| (simulated, (self.table_ps - simulated).abs()))
            .fold((self.ngspice_ps[0], 0.0), |worst, next| if next.1 > worst.1 { next } else { worst })
    }

    pub fn error_ps(&self) -> f64 {
        self.furthest().1
    }

    pub fn error_pct(&self) -> f64 {
        let (simulated, _) = self.furthest();
        ARC_BOUND.error_pct(simulated * 1e-3, self.table_ps * 1e-3)
    }

    /// Error over the allowed error, so above 1 misses the bound
    pub fn share(&self) -> f64 {
        let (simulated, _) = self.furthest();
        ARC_BOUND.ratio(simulated * 1e-3, self.table_ps * 1e-3)
    }

    pub fn describe(&self) -> String {
        let quantity = match self.quantity {
            Quantity::Delay => "delay",
            Quantity::Slew => "slew",
        };
        let edge = match self.edge {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        };
        let point = match (self.bend, self.between) {
            (Some(bend), _) => format!("bend {bend}"),
            (None, true) => "between point".to_string(),
            (None, false) => "grid point".to_string(),
        };
        format!("{quantity} {edge}, {point}")
    }
}

/// The lookup furthest from ngspice relative to the bound
pub fn worst<'a>(lookups: impl IntoIterator<Item = &'a Lookup>) -> Option<&'a Lookup> {
    lookups.into_iter().fold(None, |worst: Option<&Lookup>, next| match worst {
        Some(current) if current.share() >= next.share() => Some(current),
        _ => Some(next),
    })
}

/// Signoff's capacitance item of one input pin
#[derive(Debug, Clone, PartialEq)]
pub struct CapacitanceItem {
    pub cell: String,
    pub pin: String,
    pub status: String,
    pub text: String,
}

/// Signoff's simulation of one setup, hold or pulse-width table of a latch
#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintItem {
    pub cell: String,
    /// Kind, pins and edge, such as `hold SLEEP_B-D fall`
    pub check: String,
    pub status: String,
    pub text: String,
}

/// The arcs items of one corner
#[derive(Debug, Clone, Default)]
pub struct CornerItems {
    pub corner: String,
    pub lookups: Vec<Lookup>,
    pub capacitance: Vec<CapacitanceItem>,
    pub constraints: Vec<ConstraintItem>,
}

/// What the report takes from signoff's report.json
#[derive(Debug, Clone)]
pub struct Signoff {
    pub folder: PathBuf,
    pub name: String,
    pub version: String,
    pub verdict: String,
    /// Date and where it came from
    pub date: (String, &'static str),
    pub kit_median_pct: f64,
    pub reference_text: String,
    pub arcs_status: String,
    pub arcs_notes: Vec<String>,
    pub lookups: Vec<Lookup>,
    pub capacitance: Vec<CapacitanceItem>,
    pub constraints: Vec<ConstraintItem>,
    /// The items of every corner but the fresh one, in the order signoff lists them
    pub corners: Vec<CornerItems>,
    pub spec: SpecSection,
    /// Input file and its sha256
    pub inputs: Vec<(String, String)>,
}

fn text_field(value: &Value, key: &str, place: &str) -> Result<String> {
    value
        .get(key)
        .and_then(Value::as_str)
        .map(str::to_string)
        .ok_or_else(|| anyhow!("{place} has no text field `{key}`"))
}

fn section<'a>(report: &'a Value, name: &str, path: &Path) -> Result<&'a Value> {
    report
        .get("checks")
        .and_then(|checks| checks.get(name))
        .ok_or_else(|| anyhow!("{} has no checks.{name} section", path.display()))
}

fn items<'a>(section: &'a Value, name: &str, path: &Path) -> Result<&'a Vec<Value>> {
    section
        .get("items")
        .and_then(Value::as_array)
        .ok_or_else(|| anyhow!("the checks.{name} section of {} has no items", path.display()))
}

fn number(value: &Value, key: &str, place: &str) -> Result<f64> {
    value
        .get(key)
        .and_then(Value::as_f64)
        .filter(|v| v.is_finite())
        .ok_or_else(|| anyhow!("{place} has no number `{key}`"))
}

/// ngspice_ps is a list of the runs' values, or a single value
fn ngspice_values(item: &Value, place: &str) -> Result<Vec<f64>> {
    let field = item.get("ngspice_ps").ok_or_else(|| anyhow!("{place} has no `ngspice_ps`"))?;
    let values: Option<Vec<f64>> = match field {
        Value::Array(list) => list.iter().map(|v| v.as_f64().filter(|v| v.is_finite())).collect(),
        other => other.as_f64().filter(|v| v.is_finite()).map(|v| vec![v]),
    };
    match values {
        Some(values) if !values.is_empty() => Ok(values),
        _ => bail!("{place} has a garbled `ngspice_ps`: {field}"),
    }
}

/// The corner of an item of the arcs check, named CELL/CORNER/KIND/... by signoff
fn item_corner(item: &Value) -> Result<String> {
    let name = text_field(item, "name", "an item of checks.arcs")?;
    let parts: Vec<&str> = name.split('/').collect();
    if parts.len() < 4 || parts.iter().any(|p| p.is_empty()) {
        bail!("arcs item {name} is not named CELL/CORNER/KIND/...");
    }
    Ok(parts[1].to_string())
}

/// Read one item of the arcs check, named CELL/CORNER/KIND/... by signoff
fn arcs_item(
    item: &Value,
    lookups: &mut Vec<Lookup>,
    capacitance: &mut Vec<CapacitanceItem>,
    constraints: &mut Vec<ConstraintItem>,
) -> Result<()> {
    let name = text_field(item, "name", "an item of checks.arcs")?;
    let place = format!("arcs item {name}");
    let status = text_field(item, "status", &place)?;
    let parts: Vec<&str> = name.split('/').collect();
    if parts.len() < 4 {
        bail!("{place} is not named CELL/CORNER/KIND/...");
    }
    let cell = parts[0].to_string();
    match (parts[2], &parts[3..]) {
        ("capacitance", [pin]) => {
            capacitance.push(CapacitanceItem { cell, pin: pin.to_string(), status, text: text_field(item, "text", &place)? });
        }
        (kind @ ("delay" | "slew"), [arc, edge, rest @ ..]) => {
            let quantity = if kind == "delay" { Quantity::Delay } else { Quantity::Slew };
            let edge = match *edge {
                "rise" => Edge::Rise,
                "fall" => Edge::Fall,
                other => bail!("{place} has the edge `{other}`, neither rise nor fall"),
            };
            let (between, bend) = match rest {
                [] => (false, None),
                ["between"] => (true, None),
                [last] if last.strip_prefix("bend").is_some_and(|n| n.parse::<u32>().is_ok()) => {
                    (false, last.strip_prefix("bend").and_then(|n| n.parse().ok()))
                }
                _ => bail!("{place} ends in neither the edge, `between` nor `bendN`"),
            };
            lookups.push(Lookup {
                cell,
                arc: arc.to_string(),
                quantity,
                edge,
                between,
                bend,
                status,
                table_ps: number(item, "table_ps", &place)?,
                ngspice_ps: ngspice_values(item, &place)?,
            });
        }
        (kind @ ("setup" | "hold" | "pulse"), [pins, edge]) => {
            constraints.push(ConstraintItem {
                cell,
                check: format!("{kind} {pins} {edge}"),
                status,
                text: text_field(item, "text", &place)?,
            });
        }
        _ => bail!("{place} is neither a capacitance, a delay or slew, nor a setup, hold or pulse check"),
    }
    Ok(())
}

/// Read report.json of a signoff run folder
pub fn read_signoff(folder: &Path) -> Result<Signoff> {
    let path = folder.join("report.json");
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading signoff's {}", path.display()))?;
    let report: Value = serde_json::from_str(&text).with_context(|| format!("{} is not JSON", path.display()))?;
    let place = path.display().to_string();

    // Take the date from the report, else from the file
    let date = match report.get("date").and_then(Value::as_str) {
        Some(date) => (date.to_string(), "report.json"),
        None => {
            let modified = std::fs::metadata(&path)
                .and_then(|m| m.modified())
                .with_context(|| format!("reading the modification time of {}", path.display()))?;
            (utc_text(modified)?, "the modification time of report.json")
        }
    };

    // Read the kit median and its item
    let reference = section(&report, "reference", &path)?;
    let figure = reference
        .get("figures")
        .and_then(|f| f.get(MEDIAN_FIGURE))
        .ok_or_else(|| anyhow!("the checks.reference section of {place} has no figure {MEDIAN_FIGURE}"))?;
    let kit_median_pct = figure
        .as_f64()
        .or_else(|| figure.get("value").and_then(Value::as_f64))
        .filter(|v| v.is_finite())
        .ok_or_else(|| anyhow!("the figure {MEDIAN_FIGURE} of {place} is not a number: {figure}"))?;
    let plain = format!("{FRESH_STATE}/plain");
    let reference_item = items(reference, "reference", &path)?
        .iter()
        .find(|item| item.get("name").and_then(Value::as_str) == Some(plain.as_str()))
        .ok_or_else(|| anyhow!("the checks.reference section of {place} has no item {plain}"))?;
    let reference_text = text_field(reference_item, "text", &format!("reference item {plain}"))?;

    // Read the table lookups and pin capacitances
    let arcs = section(&report, "arcs", &path)?;
    let arcs_status = text_field(arcs, "status", "the checks.arcs section")?;
    let arcs_notes = arcs
        .get("notes")
        .and_then(Value::as_array)
        .map(|notes| notes.iter().filter_map(|n| n.as_str().map(str::to_string)).collect())
        .unwrap_or_default();
    let mut lookups = Vec::new();
    let mut capacitance = Vec::new();
    let mut constraints = Vec::new();
    let mut corners: Vec<CornerItems> = Vec::new();
    for item in items(arcs, "arcs", &path)? {
        let corner = item_corner(item).with_context(|| format!("in {place}"))?;
        if corner == FRESH_STATE {
            arcs_item(item, &mut lookups, &mut capacitance, &mut constraints).with_context(|| format!("in {place}"))?;
            continue;
        }
        let position = match corners.iter().position(|c| c.corner == corner) {
            Some(position) => position,
            None => {
                corners.push(CornerItems { corner, ..Default::default() });
                corners.len() - 1
            }
        };
        let own = &mut corners[position];
        arcs_item(item, &mut own.lookups, &mut own.capacitance, &mut own.constraints).with_context(|| format!("in {place}"))?;
    }
    if lookups.is_empty() {
        bail!("the checks.arcs section of {place} holds no delay or slew check");
    }

    let inputs = report
        .get("inputs")
        .and_then(Value::as_object)
        .map(|inputs| inputs.iter().filter_map(|(k, v)| Some((k.clone(), v.as_str()?.to_string()))).collect())
        .unwrap_or_default();
    Ok(Signoff {
        folder: folder.to_path_buf(),
        name: text_field(&report, "name", &place)?,
        version: text_field(&report, "version", &place)?,
        verdict: text_field(&report, "verdict", &place)?,
        date,
        kit_median_pct,
        reference_text,
        arcs_status,
        arcs_notes,
        lookups,
        capacitance,
        constraints,
        corners,
        spec: read_spec(&report, &place)?,
        inputs,
    })
}

/// Each constraint table's difference from the kit's, from signoff's reference rows, in ps
fn constraints_against_kit(rows: &[ReferenceRow]) -> Result<String> {
    let mut tables: Vec<(String, String, String, String)> = Vec::new();
    for row in rows {
        let key = (row.cell.clone(), row.arc.clone(), row.timing_type.clone(), row.table.clone());
        if !tables.contains(&key) {
            tables.push(key);
        }
    }
    if tables.is_empty() {
        bail!("signoff's reference CSV has no setup, hold or pulse-width row of the latch");
    }
    let mut lines = Vec::new();
    for (cell, arc, timing_type, group) in &tables {
        let differences: Vec<f64> = rows
            .iter()
            .filter(|r| (&r.cell, &r.arc, &r.timing_type, &r.table) == (cell, arc, timing_type, group))
            .map(|r| r.own_ps - r.kit_ps)
            .collect();
        let magnitudes: Vec<f64> = differences.iter().map(|d| d.abs()).collect();
        let median = crate::report::stats::median(&magnitudes).ok_or_else(|| anyhow!("{cell} {arc} {group} has no row"))?;
        let worst = differences.iter().copied().max_by(|a, b| a.abs().total_cmp(&b.abs())).unwrap_or(f64::NAN);
        lines.push(vec![
            cell.clone(),
            arc.clone(),
            timing_type.clone(),
            group.clone(),
            differences.len().to_string(),
            format!("{median:.1}"),
            format!("{worst:+.1}"),
        ]);
    }
    let mut text = String::from(
        "\n### Constraints against the kit\n\nThe kit's constraints are defined in their own way, so signoff compares them \
         but judges nothing. The differences are the written value less the kit's, from signoff's reference CSV.\n\n",
    );
    text.push_str(&table(
        &["cell", "pins", "timing_type", "table", "points", "median of the size (ps)", "largest difference (ps)"],
        &lines,
    ));
    Ok(text)
}

/// One row of signoff's reference CSV
#[derive(Debug, Clone, PartialEq)]
pub struct ReferenceRow {
    pub cell: String,
    pub arc: String,
    pub timing_type: String,
    pub table: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

impl ReferenceRow {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.own_ps - self.kit_ps).abs() / self.kit_ps.abs()
    }

    /// A setup, hold or pulse-width row, which is compared with the kit but never judged
    pub fn is_constraint(&self) -> bool {
        matches!(self.timing_type.as_str(), "setup_falling" | "hold_falling" | "min_pulse_width")
    }
}

pub fn parse_reference(text: &str, source: &str) -> Result<Vec<ReferenceRow>> {
    let columns = ["cell", "arc", "timing_type", "table", "own_ps", "kit_ps"];
    let mut rows = Vec::new();
    for record in crate::report::csv_records(text, source, &columns)? {
        let row = ReferenceRow {
            cell: record.text(0).to_string(),
            arc: record.text(1).to_string(),
            timing_type: record.text(2).to_string(),
            table: record.text(3).to_string(),
            own_ps: record.number(4)?,
            kit_ps: record.number(5)?,
        };
        if row.kit_ps == 0.0 {
            bail!("{} has a kit value of zero, so it has no relative error", record.place);
        }
        if row.cell.is_empty() || row.arc.is_empty() {
            bail!("{} names no cell or no arc", record.place);
        }
        rows.push(row);
    }
    Ok(rows)
}

/// Everything the report shows of one written arc
#[derive(Debug, Clone)]
pub struct ArcView<'a> {
    pub record: &'a RecordArc,
    /// Indexed by quantity, edge and point (grid, between)
    pub lookups: [[[&'a Lookup; 2]; 2]; 2],
    /// Sharp-bend checks of the arc, where signoff made any
    pub bends: Vec<&'a Lookup>,
    pub rows: usize,
    pub median_pct: f64,
}

/// Match every record arc with its signoff lookups and its reference rows
pub fn arc_views<'a>(record: &'a Record, signoff: &'a Signoff, rows: &[ReferenceRow]) -> Result<Vec<ArcView<'a>>> {
    let report = signoff.folder.join("report.json");
    let named: Vec<(String, String)> = record.arcs.iter().map(|a| (a.cell.clone(), signoff_arc(&a.arc))).collect();

    // Refuse checks and rows of arcs that the record does not list
    for lookup in &signoff.lookups {
        if !named.contains(&(lookup.cell.clone(), lookup.arc.clone())) {
            bail!("{} checks {} {}, which the library record does not list", report.display(), lookup.cell, lookup.arc);
        }
    }
    for row in rows {
        if !named.contains(&(row.cell.clone(), row.arc.clone())) {
            bail!("the reference CSV has rows of {} {}, which the library record does not list", row.cell, row.arc);
        }
    }

    let mut views = Vec::new();
    for (arc, (cell, name)) in record.arcs.iter().zip(&named) {
        let find = |quantity: Quantity, edge: Edge, between: bool| -> Result<&'a Lookup> {
            let mut found = signoff.lookups.iter().filter(|l| {
                &l.cell == cell
                    && &l.arc == name
                    && l.quantity == quantity
                    && l.edge == edge
                    && l.between == between
                    && l.bend.is_none()
            });
            let first = found.next();
            if found.next().is_some() {
                bail!("{} holds two checks of {cell} {name} {:?} {:?} between={between}", report.display(), quantity, edge);
            }
            first.ok_or_else(|| {
                let point = if between { "/between" } else { "" };
                let kind = if quantity == Quantity::Delay { "delay" } else { "slew" };
                let edge = if edge == Edge::Rise { "rise" } else { "fall" };
                anyhow!(
                    "{} lacks the arcs item {cell}/{FRESH_STATE}/{kind}/{name}/{edge}{point} of an arc that the library record lists",
                    report.display()
                )
            })
        };
        let mut lookups = Vec::new();
        for quantity in [Quantity::Delay, Quantity::Slew] {
            let mut edges = Vec::new();
            for edge in [Edge::Rise, Edge::Fall] {
                edges.push([find(quantity, edge, false)?, find(quantity, edge, true)?]);
            }
            lookups.push([edges[0], edges[1]]);
        }
        let errors: Vec<f64> =
            rows.iter().filter(|r| &r.cell == cell && &r.arc == name).map(ReferenceRow::error_pct).collect();
        let median_pct = median(&errors)
            .ok_or_else(|| anyhow!("the reference CSV has no row of {cell} {name}, an arc that the library record lists"))?;
        let bends = signoff.lookups.iter().filter(|l| &l.cell == cell && &l.arc == name && l.bend.is_some()).collect();
        views.push(ArcView { record: arc, lookups: [lookups[0], lookups[1]], bends, rows: errors.len(), median_pct });
    }
    Ok(views)
}

fn ps_and_pct(lookup: &Lookup) -> String {
    format!("{:.2} ps ({:.2} %)", lookup.error_ps(), lookup.error_pct())
}

fn against(value: f64, bound: f64) -> &'static str {
    if value <= bound { "within" } else { "above" }
}

/// The latches read back from the written library, the bench figures with the configuration they were looked up in,
/// and the last report to compare with
#[derive(Debug, Clone, Default)]
pub struct Latches {
    pub written: Vec<WrittenLatch>,
    pub bench: Vec<BenchFigure>,
    pub config: PathBuf,
    pub previous: Previous,
}

/// Report text from the read inputs
pub fn markdown(
    library: &Path,
    record: &Record,
    signoff: &Signoff,
    rows: &[ReferenceRow],
    library_sha: &str,
    latches: &Latches,
) -> Result<String> {
    let (constraint_rows, rows): (Vec<ReferenceRow>, Vec<ReferenceRow>) = rows.iter().cloned().partition(ReferenceRow::is_constraint);
    let views = arc_views(record, signoff, &rows)?;
    let mut text = String::from("# Fresh lpflow Liberty\n\n");

    // Describe the method
    let written = if Path::new(&record.library) == library {
        format!("It was written by the run {}.", record.run)
    } else {
        format!(
            "It was written as `{}` by the run {}, and the file read here carries that run's line in its header.",
            record.library, record.run
        )
    };
    text.push_str(&format!(
        "The library `{}` holds the lpflow cells at the fresh state, characterised on the kit's plain netlists. \
         {} \
         The signoff figures below were read from report.json of the signoff run `{}` in `{}` (signoff {}, verdict {}). \
         That run is dated {} from {}, and it read this very library file (sha256 beginning {}). \
         Grid sizes, refinement rounds, between-point errors and pin capacitances come from the library's JSON record. \
         The per-arc medians against the kit were computed by `zigringvth liberty-report` from signoff's `models/reference.{FRESH_STATE}.csv`, not by signoff. \
         A table lookup must agree with ngspice within 5 % or 2 ps, whichever is larger, and an error is given in percent of the ngspice value.\n\n",
        library.display(),
        written,
        signoff.name,
        signoff.folder.display(),
        signoff.version,
        signoff.verdict,
        signoff.date.0,
        signoff.date.1,
        &library_sha[..12],
    ));

    // Compare with the kit
    let all: Vec<f64> = rows.iter().map(ReferenceRow::error_pct).collect();
    let overall = median(&all).ok_or_else(|| anyhow!("the reference CSV holds no row"))?;
    text.push_str("## Kit reference\n\n");
    text.push_str(&format!(
        "Signoff's median of |own − kit| / kit over the kit's {FRESH_STATE} tables is {:.3} %, {} the specification's bound of {SPEC_KIT_MEDIAN_PCT} % on plain netlists and {} the project's goal of {GOAL_KIT_MEDIAN_PCT} %. \
         Signoff's own words are \"{}\". \
         Over all {} rows of the CSV this command finds {:.3} %.\n\n",
        signoff.kit_median_pct,
        against(signoff.kit_median_pct, SPEC_KIT_MEDIAN_PCT),
        against(signoff.kit_median_pct, GOAL_KIT_MEDIAN_PCT),
        signoff.reference_text,
        all.len(),
        overall
    ));
    let cell_median = |cell: &str| -> Result<f64> {
        let errors: Vec<f64> = rows.iter().filter(|r| r.cell == cell).map(ReferenceRow::error_pct).collect();
        median(&errors).ok_or_else(|| anyhow!("the reference CSV has no row of {cell}"))
    };
    let reference_rows: Vec<Vec<String>> = views
        .iter()
        .map(|v| {
            Ok(vec![
                v.record.cell.clone(),
                v.record.arc.clone(),
                v.rows.to_string(),
                format!("{:.2}", v.median_pct),
                format!("{:.2}", cell_median(&v.record.cell)?),
            ])
        })
        .collect::<Result<_>>()?;
    text.push_str(&table(&["cell", "arc", "rows", "arc median (%)", "cell median (%)"], &reference_rows));

    // Compare lookups with ngspice
    text.push_str("\n## Table lookups against ngspice\n\n");
    text.push_str(&format!(
        "Signoff simulates every arc in ngspice at one point of the written grid and at one point between grid points, and looks the same point up in the table. \
         Its checks.arcs section has the status {}",
        signoff.arcs_status
    ));
    match signoff.arcs_notes.as_slice() {
        [] => text.push_str(".\n\n"),
        notes => text.push_str(&format!(", with the note \"{}\".\n\n", notes.join("\", \""))),
    }
    let mut lookup_rows = Vec::new();
    for view in &views {
        for (quantity, edges) in ["delay", "slew"].iter().zip(&view.lookups) {
            for (edge, points) in ["rise", "fall"].iter().zip(edges) {
                lookup_rows.push(vec![
                    view.record.cell.clone(),
                    view.record.arc.clone(),
                    format!("{quantity} {edge}"),
                    ps_and_pct(points[0]),
                    ps_and_pct(points[1]),
                ]);
            }
        }
    }
    text.push_str(&table(&["cell", "arc", "table", "grid point", "between point"], &lookup_rows));
    text.push('\n');
    let worst_rows: Vec<Vec<String>> = views
        .iter()
        .map(|view| {
            let lookup = worst(view.lookups.iter().flatten().flatten().chain(&view.bends).copied())
                .expect("eight lookups per arc");
            vec![
                view.record.cell.clone(),
                view.record.arc.clone(),
                lookup.describe(),
                ps_and_pct(lookup),
                format!("{:.0} %", 100.0 * lookup.share()),
                lookup.status.clone(),
            ]
        })
        .collect();
    text.push_str(&table(&["cell", "arc", "worst lookup", "error", "share of the bound", "signoff status"], &worst_rows));

    // Show the grid refinement
    text.push_str("\n## Grid refinement\n\n");
    text.push_str(
        "Each arc starts on the kit's grid, and index values are added until bilinear lookup meets the bound at every between point \
         (the edge midpoints and cell centres of the grid). \
         The worst between-point error of each table is given in percent of the ngspice value and in ps.\n\n",
    );
    let mut refinement_rows = Vec::new();
    for view in &views {
        let arc = view.record;
        let mut row = vec![
            arc.cell.clone(),
            arc.arc.clone(),
            format!("{}x{}", arc.kit_points.0, arc.kit_points.1),
            format!("{}x{}", arc.points.0, arc.points.1),
            arc.rounds.to_string(),
            arc.between_points.to_string(),
        ];
        for name in TABLES {
            let (_, pct, ps) = arc
                .worst_between
                .iter()
                .find(|(table, _, _)| table == name)
                .ok_or_else(|| anyhow!("the library record has no worst between-point error of {} {} {name}", arc.cell, arc.arc))?;
            row.push(format!("{pct:.2} % ({ps:.2} ps)"));
        }
        refinement_rows.push(row);
    }
    let mut head = vec!["cell", "arc", "kit grid", "written grid", "rounds", "between points"];
    head.extend(TABLES);
    text.push_str(&table(&head, &refinement_rows));

    // List pin capacitances
    text.push_str("\n## Pin capacitance\n\n");
    text.push_str("Capacitance is the input charge over the swing, at the middle kit slew and the smallest kit load.\n\n");
    let mut pin_rows = Vec::new();
    for (cell, pin, rise, fall) in &record.capacitance {
        let item = signoff
            .capacitance
            .iter()
            .find(|c| &c.cell == cell && &c.pin == pin)
            .ok_or_else(|| anyhow!("{} has no capacitance item of {cell} pin {pin}", signoff.folder.join("report.json").display()))?;
        pin_rows.push(vec![
            cell.clone(),
            pin.clone(),
            format!("{:.3}", rise * 1e3),
            format!("{:.3}", fall * 1e3),
            format!("{}: {}", item.status, item.text),
        ]);
    }
    if pin_rows.is_empty() {
        bail!("the library record lists no pin capacitance");
    }
    text.push_str(&table(&["cell", "pin", "rise (fF)", "fall (fF)", "signoff"], &pin_rows));

    // Show the latch constraints
    text.push('\n');
    text.push_str(&latch_report::section(&record.latch, &latches.written, &latches.bench, &latches.config)?);

    // Show signoff's own runs at each latch table
    if !record.latch.is_empty() {
        text.push_str("\n### signoff's constraint checks\n\n");
        text.push_str(
            "signoff simulates one point of each setup, hold and pulse-width table, where the cell must work, and a point 30 % \
             short of it, where it must be disturbed.\n\n",
        );
        let rows: Vec<Vec<String>> = signoff
            .constraints
            .iter()
            .map(|c| vec![c.cell.clone(), c.check.clone(), format!("{}: {}", c.status, c.text)])
            .collect();
        if rows.is_empty() {
            bail!("{} has no setup, hold or pulse item for the latch", signoff.folder.join("report.json").display());
        }
        text.push_str(&table(&["cell", "check", "signoff"], &rows));
        text.push_str(&constraints_against_kit(&constraint_rows)?);
        text.push_str(&latch_report::changes(&record.latch, &latches.previous)?);
    }

    text.push_str(&corners_section(signoff)?);

    // List left-out arcs
    text.push_str("\n## Left-out arcs\n\n");
    if record.left_out.is_empty() {
        text.push_str("No arc or cell was left out of the library.\n");
    } else {
        let rows: Vec<Vec<String>> =
            record.left_out.iter().map(|l| vec![l.cell.clone(), l.arc.clone(), l.reason.clone()]).collect();
        text.push_str(&table(&["cell", "arc", "reason"], &rows));
    }
    Ok(text)
}

/// signoff's lookups of each ageing corner, which the kit has no tables to compare with
fn corners_section(signoff: &Signoff) -> Result<String> {
    let mut text = String::from("\n## Ageing corners\n\n");
    if signoff.corners.is_empty() {
        text.push_str("The signoff run judged no corner but the fresh one.\n");
        return Ok(text);
    }
    text.push_str(
        "signoff judges each aged library on the aged netlists of its corner, at one grid point and one between point of \
         every table, as it does the fresh one. The kit ships no aged tables, so these corners have no kit median. Each \
         row gives the corner's items and its lookup with the largest error against the bound of 5 % or 2 ps.\n\n",
    );
    let mut rows = Vec::new();
    for corner in &signoff.corners {
        let lookup = worst(&corner.lookups).ok_or_else(|| anyhow!("corner {} has no delay or slew item", corner.corner))?;
        let items = corner.lookups.len() + corner.capacitance.len() + corner.constraints.len();
        let passed = corner.lookups.iter().map(|l| &l.status).chain(corner.capacitance.iter().map(|c| &c.status));
        let passed = passed.chain(corner.constraints.iter().map(|c| &c.status)).filter(|s| *s == "pass").count();
        rows.push(vec![
            corner.corner.clone(),
            format!("{passed} of {items}"),
            format!("{} {} {}: {}", lookup.cell, lookup.arc, lookup.describe(), ps_and_pct(lookup)),
        ]);
    }
    text.push_str(&table(&["corner", "items passed", "worst lookup"], &rows));
    Ok(text)
}

/// Paths the report reads and writes
pub struct Paths {
    /// Root of the project, which the signoff configuration's paths are relative to
    pub project: PathBuf,
    pub signoff: PathBuf,
    pub record: PathBuf,
    pub library: PathBuf,
    pub output: PathBuf,
    /// Earlier report whose latch values the new ones are compared with, often the output itself
    pub previous: PathBuf,
}

pub fn run(paths: &Paths) -> Result<()> {
    let record = Record::read(&paths.record)?;
    let library_text = std::fs::read_to_string(&paths.library)
        .with_context(|| format!("reading the written library {}", paths.library.display()))?;
    eprintln!("liberty report: read the record {} and the library {}", paths.record.display(), paths.library.display());

    // Tie the library to the record's run and to signoff's input
    if !library_text.contains(&format!("Run: {}", record.run)) {
        bail!("{} was not written by the run that {} names ({})", paths.library.display(), paths.record.display(), record.run);
    }
    let signoff = read_signoff(&paths.signoff)?;
    let library_sha = sha256_hex(library_text.as_bytes());
    let file_name = paths.library.file_name().and_then(|n| n.to_str()).unwrap_or_default().to_string();
    let (input, input_sha) = signoff
        .inputs
        .iter()
        .find(|(input, _)| Path::new(input).file_name().and_then(|n| n.to_str()) == Some(file_name.as_str()))
        .ok_or_else(|| anyhow!("signoff's report.json in {} lists no input named {file_name}", paths.signoff.display()))?;
    if *input_sha != library_sha {
        bail!(
            "signoff in {} read a different {input} (sha256 {input_sha}) than {} (sha256 {library_sha})",
            paths.signoff.display(),
            paths.library.display()
        );
    }
    eprintln!("liberty report: read signoff run {} ({} lookups)", signoff.name, signoff.lookups.len());

    let csv = paths.signoff.join(format!("models/reference.{FRESH_STATE}.csv"));
    let csv_text = std::fs::read_to_string(&csv).with_context(|| format!("reading signoff's {}", csv.display()))?;
    let rows = parse_reference(&csv_text, &csv.display().to_string())?;
    eprintln!("liberty report: read {} reference rows", rows.len());

    // Read the latches back from the library, and the bench figures through the configuration's rows
    let mut written = Vec::new();
    for (cell, _) in &record.latch {
        written.push(parse_latch(&library_text, cell).with_context(|| format!("in {}", paths.library.display()))?);
    }
    let parsed = LibraryText::parse(&library_text)?;
    for cell in parsed.library.cell.iter().filter(|c| c.latch.iter().next().is_some()) {
        if !record.latch.iter().any(|(name, _)| *name == cell.name) {
            bail!("{} has a latch in {}, which the library record does not list", paths.library.display(), cell.name);
        }
    }
    let config = paths.project.join("signoff").join(format!("{}.toml", signoff.name));
    let bench = bench_figures(&signoff.spec, &spec_rows(&paths.project, &config)?, &LATCH_FIGURES);
    eprintln!("liberty report: read {} latches back and looked the bench figures up through {}", written.len(), config.display());

    // Read the last report before the new one replaces it
    let previous = Previous::read(&paths.previous)?;
    match previous.text {
        Some(_) => eprintln!("liberty report: read the last report {}", paths.previous.display()),
        None => eprintln!("liberty report: found no last report at {}", paths.previous.display()),
    }
    let latches = Latches { written, bench, config, previous };

    let report = markdown(&paths.library, &record, &signoff, &rows, &library_sha, &latches)?;

    write_file(&paths.output, &report)?;
    eprintln!("liberty report: wrote {}", paths.output.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::liberty::KitLibrary;

    fn lookup(table_ps: f64, ngspice_ps: f64) -> Lookup {
        Lookup {
            cell: "nokit_buf_1".into(),
            arc: "A-X".into(),
            quantity: Quantity::Delay,
            edge: Edge::Rise,
            between: false,
            bend: None,
            status: "pass".into(),
            table_ps,
            ngspice_ps: vec![ngspice_ps],
        }
    }

    #[test]
    fn worst_takes_the_larger_share_in_either_order() {
        eprintln!("liberty report: worst lookup in both orders");
        let near = lookup(101.0, 100.0);
        let far = lookup(104.0, 100.0);
        assert_eq!(worst([&near, &far]).unwrap(), &far);
        assert_eq!(worst([&far, &near]).unwrap(), &far);

        // The 2 ps floor makes a large percentage on a small value the lesser share
        let small = lookup(21.5, 20.0);
        assert!(small.error_pct() > far.error_pct());
        assert_eq!(worst([&small, &far]).unwrap(), &far);
        assert_eq!(worst([&far, &small]).unwrap(), &far);
        assert!(worst(std::iter::empty()).is_none());
    }

    #[test]
    fn share_passes_one_just_past_the_bound() {
        eprintln!("liberty report: share of the bound either side of 5 % and 2 ps");
        assert!(lookup(104.99, 100.0).share() < 1.0);
        assert!(lookup(105.01, 100.0).share() > 1.0);
        assert!(lookup(21.99, 20.0).share() < 1.0);
        assert!(lookup(22.01, 20.0).share() > 1.0);

        // The furthest of several ngspice values counts
        let mut two = lookup(100.0, 99.0);
        two.ngspice_ps = vec![99.0, 94.0];
        assert!((two.error_ps() - 6.0).abs() < 1e-12);
        two.ngspice_ps.reverse();
        assert!((two.error_ps() - 6.0).abs() < 1e-12);
        assert_eq!(against(25.0, SPEC_KIT_MEDIAN_PCT), "within");
        assert_eq!(against(25.001, SPEC_KIT_MEDIAN_PCT), "above");
    }

    const CSV: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\n\
        nokit_buf_1,A-X,combinational,cell_rise,0 0,110,100\n\
        nokit_buf_1,A-X,combinational,cell_fall,0 0,47.5,50\n\
        nokit_buf_1,A-X,combinational,rise_transition,0 0,26,20\n";

    fn arcs_item(name: &str, table_ps: f64, ngspice_ps: f64) -> Value {
        serde_json::json!({"name": name, "status": "pass", "text": "", "table_ps": table_ps, "ngspice_ps": [ngspice_ps, ngspice_ps]})
    }

    fn report_json(with_arcs: bool, with_reference: bool) -> Value {
        let mut items = vec![serde_json::json!({
            "name": "nokit_buf_1/tt/capacitance/A", "status": "pass",
            "text": "capacitance is 2 fF; charge over swing in ngspice is 1.9 to 2.1 fF"
        })];
        for (kind, base) in [("delay", 100.0), ("slew", 40.0)] {
            for (edge, extra) in [("rise", 0.0), ("fall", 10.0)] {
                items.push(arcs_item(&format!("nokit_buf_1/tt/{kind}/A-X/{edge}"), base + extra + 1.0, base + extra));
                items.push(arcs_item(&format!("nokit_buf_1/tt/{kind}/A-X/{edge}/between"), base + extra + 3.0, base + extra));
            }
        }
        let mut checks = serde_json::Map::new();
        checks.insert("spec".into(), serde_json::json!({"status": "n/a", "items": [], "figures": {}}));
        if with_arcs {
            checks.insert("arcs".into(), serde_json::json!({"status": "pass", "items": items}));
        }
        if with_reference {
            checks.insert(
                "reference".into(),
                serde_json::json!({
                    "status": "pass",
                    "figures": {MEDIAN_FIGURE: {"value": 10.0}},
                    "items": [{"name": "tt/plain", "status": "pass", "text": "10.000 % (at most 25), the median of 3 entries"}]
                }),
            );
        }
        serde_json::json!({
            "version": "1.0", "name": "nokit_plain", "verdict": "PASS", "checks": checks,
            "date": "2000-01-01 00:00 UTC",
            "inputs": {"build/lib/fresh/nokit.lib": "00"}
        })
    }

    fn record() -> Record {
        serde_json::from_value(record_json()).unwrap()
    }

    fn record_json() -> Value {
        serde_json::json!({
            "run": "`zigringvth liberty`, test",
            "library": "nokit.lib",
            "logic": [],
            "arcs": [{
                "cell": "nokit_buf_1", "arc": "A->X", "timing_sense": "positive_unate",
                "kit_points": [7, 7], "points": [8, 7], "rounds": 2, "between_points": 130,
                "worst_between": [["cell_rise", 3.5, 4.25], ["cell_fall", 2.0, 1.5],
                                  ["rise_transition", 1.0, 0.5], ["fall_transition", 0.25, 0.125]]
            }],
            "capacitance": [["nokit_buf_1", "A", 0.002, 0.0021]],
            "left_out": [],
            "latch": []
        })
    }

    fn signoff_folder(tag: &str, report: Option<&str>) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("zigringvth-liberty-report-{}-{tag}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        if let Some(report) = report {
            std::fs::write(folder.join("report.json"), report).unwrap();
        }
        folder
    }

    #[test]
    fn missing_or_garbled_report_fails() {
        eprintln!("liberty report: missing report.json, garbled JSON, missing sections");
        let folder = signoff_folder("missing", None);
        let _ = std::fs::remove_file(folder.join("report.json"));
        assert!(read_signoff(&folder).is_err());

        std::fs::write(folder.join("report.json"), "{\"checks\": ").unwrap();
        let error = format!("{:#}", read_signoff(&folder).unwrap_err());
        assert!(error.contains("not JSON"), "{error}");

        for (arcs, reference, missing) in [(false, true, "checks.arcs"), (true, false, "checks.reference")] {
            std::fs::write(folder.join("report.json"), report_json(arcs, reference).to_string()).unwrap();
            let error = format!("{:#}", read_signoff(&folder).unwrap_err());
            assert!(error.contains(missing), "{error}");
        }

        // A lookup without its table value
        let mut report = report_json(true, true);
        report.pointer_mut("/checks/arcs/items/1").unwrap().as_object_mut().unwrap().remove("table_ps");
        std::fs::write(folder.join("report.json"), report.to_string()).unwrap();
        let error = format!("{:#}", read_signoff(&folder).unwrap_err());
        assert!(error.contains("table_ps"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn garbled_csv_row_fails() {
        eprintln!("liberty report: garbled reference rows");
        assert_eq!(parse_reference(CSV, "test").unwrap().len(), 3);
        let not_a_number = CSV.replace("47.5", "n/a");
        let error = format!("{:#}", parse_reference(&not_a_number, "test").unwrap_err());
        assert!(error.contains("line 3"), "{error}");
        let short = format!("{CSV}nokit_buf_1,A-X,combinational\n");
        assert!(parse_reference(&short, "test").is_err());
        let zero_kit = CSV.replace(",20\n", ",0\n");
        assert!(parse_reference(&zero_kit, "test").is_err());
        assert!(parse_reference("cell,arc,table,own_ps\n", "test").is_err());
        assert!(parse_reference("cell,arc,table,own_ps,kit_ps\n", "test").is_err());
    }

    #[test]
    fn made_up_run_gives_the_expected_rows() {
        eprintln!("liberty report: tables of a made-up nokit run");
        let folder = signoff_folder("rows", Some(&report_json(true, true).to_string()));
        let signoff = read_signoff(&folder).unwrap();
        assert_eq!(signoff.date, ("2000-01-01 00:00 UTC".to_string(), "report.json"));
        let rows = parse_reference(CSV, "test").unwrap();
        let text = markdown(Path::new("nokit.lib"), &record(), &signoff, &rows, &"0".repeat(64), &Latches::default()).unwrap();

        // Errors of 10 %, 5 % and 30 %, so the median is 10 %
        assert!(text.contains("| nokit_buf_1 | A->X | 3 | 10.00 | 10.00 |"), "{text}");
        assert!(text.contains("Over all 3 rows of the CSV this command finds 10.000 %"), "{text}");

        // Delay fall is 111 ps against 110 ps, and 113 ps between
        assert!(text.contains("| nokit_buf_1 | A->X | delay fall | 1.00 ps (0.91 %) | 3.00 ps (2.73 %) |"), "{text}");
        assert!(text.contains("| nokit_buf_1 | A->X | slew rise | 1.00 ps (2.50 %) | 3.00 ps (7.50 %) |"), "{text}");

        // Slew rise between: 3 ps over the allowed 2 ps is the worst share
        assert!(text.contains("| nokit_buf_1 | A->X | slew rise, between point | 3.00 ps (7.50 %) | 150 % | pass |"), "{text}");
        assert!(text.contains("| nokit_buf_1 | A->X | 7x7 | 8x7 | 2 | 130 | 3.50 % (4.25 ps) |"), "{text}");
        assert!(text.contains("| nokit_buf_1 | A | 2.000 | 2.100 | pass: capacitance is 2 fF"), "{text}");
        assert!(text.contains("No arc or cell was left out"), "{text}");

        // A sharp-bend check is read, and its larger share becomes the arc's worst
        let mut bent = report_json(true, true);
        let items = bent["checks"]["arcs"]["items"].as_array_mut().unwrap();
        items.push(arcs_item("nokit_buf_1/tt/delay/A-X/fall/bend3", 120.0, 110.0));
        let folder = signoff_folder("bend", Some(&bent.to_string()));
        let with_bend = read_signoff(&folder).unwrap();
        let text = markdown(Path::new("nokit.lib"), &record(), &with_bend, &rows, &"0".repeat(64), &Latches::default()).unwrap();
        assert!(text.contains("| nokit_buf_1 | A->X | delay fall, bend 3 | 10.00 ps (9.09 %) | 182 % | pass |"), "{text}");
        let items = bent["checks"]["arcs"]["items"].as_array_mut().unwrap();
        items.push(arcs_item("nokit_buf_1/tt/delay/A-X/fall/bendy", 120.0, 110.0));
        let folder = signoff_folder("garbled-bend", Some(&bent.to_string()));
        assert!(read_signoff(&folder).is_err());

        // An aged corner's items stay out of the fresh tables and get a row of their own, worst first in either order
        assert!(text.contains("The signoff run judged no corner but the fresh one."), "{text}");
        for order in [[3.0, 9.0], [9.0, 3.0]] {
            let mut aged = report_json(true, true);
            let items = aged["checks"]["arcs"]["items"].as_array_mut().unwrap();
            items.push(arcs_item("nokit_buf_1/age_1e7s/delay/A-X/rise", 100.0 + order[0], 100.0));
            items.push(arcs_item("nokit_buf_1/age_1e7s/delay/A-X/fall", 100.0 + order[1], 100.0));
            let folder = signoff_folder("aged", Some(&aged.to_string()));
            let signoff = read_signoff(&folder).unwrap();
            assert_eq!(signoff.corners.len(), 1);
            assert_eq!(signoff.lookups.len(), 8);
            let text = markdown(Path::new("nokit.lib"), &record(), &signoff, &rows, &"0".repeat(64), &Latches::default()).unwrap();
            let edge = if order[0] > order[1] { "rise" } else { "fall" };
            let row = format!("| age_1e7s | 2 of 2 | nokit_buf_1 A-X delay {edge}, grid point: 9.00 ps (9.00 %) |");
            assert!(text.contains(&row), "{row}\n{text}");
        }
        let mut garbled = report_json(true, true);
        garbled["checks"]["arcs"]["items"].as_array_mut().unwrap().push(arcs_item("nokit_buf_1//delay/A-X/rise", 1.0, 1.0));
        let folder = signoff_folder("no-corner", Some(&garbled.to_string()));
        assert!(format!("{:#}", read_signoff(&folder).unwrap_err()).contains("not named CELL/CORNER/KIND"));

        // An arc that report.json lacks
        let mut extra = record();
        let mut arc = extra.arcs[0].clone();
        arc.arc = "B->X".into();
        extra.arcs.push(arc);
        let error = format!("{:#}", markdown(Path::new("nokit.lib"), &extra, &signoff, &rows, &"0".repeat(64), &Latches::default()).unwrap_err());
        assert!(error.contains("nokit_buf_1/tt/delay/B-X/rise"), "{error}");

        // A record arc with no reference rows
        let error = format!("{:#}", arc_views(&record(), &signoff, &rows[..0]).unwrap_err());
        assert!(error.contains("no row of nokit_buf_1 A-X"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn made_up_latch_is_reported_with_its_bench_figures() {
        eprintln!("liberty report: the made-up latch beside the made-up buffer, with one bench figure in report.json");
        let mut report = report_json(true, true);
        report["checks"]["spec"] = serde_json::json!({
            "status": "pass",
            "items": [{"name": "latch_failures", "status": "pass", "text": "0 points (at most 0) at tt"}],
            "figures": {"spec.latch_failures": {"value": 0.0, "recorded": false, "scale": null}}
        });
        let items = report["checks"]["arcs"]["items"].as_array_mut().unwrap();
        items.push(serde_json::json!({
            "name": "nokit_latch/tt/hold/SLEEP_B-D/fall", "status": "pass",
            "text": "the table gives -20 ps at slews SLEEP_B 10 ps, D 500 ps; the cell works at -10 ps and is disturbed at -60 ps"
        }));
        let folder = signoff_folder("latch", Some(&report.to_string()));
        let signoff = read_signoff(&folder).unwrap();
        let csv = format!(
            "{CSV}nokit_latch,SLEEP_B-D,hold_falling,fall_constraint,0 0,-20,-30\n\
             nokit_latch,SLEEP_B-D,hold_falling,fall_constraint,0 1,15,10\n\
             nokit_latch,SLEEP_B-D,hold_falling,fall_constraint,1 0,-50,-80\n"
        );
        let rows = parse_reference(&csv, "test").unwrap();

        let made = crate::charz::made_up::latch();
        let mut record = record();
        record.latch.push(("nokit_latch".into(), made.latch.clone().unwrap()));
        let text = crate::liberty::writer::library(&crate::charz::made_up::header(), "nokit_lpflow", "test", &[made]).unwrap();
        let config = PathBuf::from("signoff/nokit_plain.toml");
        let spec = [latch_report::SpecRow { name: "latch_failures".into(), figure: LATCH_FIGURES[0].into() }];
        let latches = Latches {
            written: vec![parse_latch(&text, "nokit_latch").unwrap()],
            bench: bench_figures(&signoff.spec, &spec, &LATCH_FIGURES),
            config: config.clone(),
            previous: Previous { path: "reports/nokit.md".into(), text: None },
        };
        let markdown = markdown(Path::new("nokit.lib"), &record, &signoff, &rows, &"0".repeat(64), &latches).unwrap();
        assert!(markdown.contains("## Latch constraints\n\nSetup and hold are signed offsets"), "{markdown}");
        assert!(markdown.contains("| 1.5 | -21.4 ps (9.56 %) | 56.3 ps (9.67 %) | 170.6 ps (9.78 %) |"), "{markdown}");
        assert!(markdown.contains("| latch_constraints.failures | latch_failures | 0 | pass: 0 points (at most 0) at tt |"), "{markdown}");
        assert!(markdown.contains("| latch_constraints.worst_pushout_pct | none | absent, because no [[spec]] row"), "{markdown}");
        assert!(markdown.find("## Latch constraints").unwrap() < markdown.find("## Left-out arcs").unwrap());
        assert!(markdown.contains("| nokit_latch | hold SLEEP_B-D fall | pass: the table gives -20 ps"), "{markdown}");

        // Differences 10, 5 and 30 ps: the median size is 10 and the largest is +30
        assert!(markdown.contains("| nokit_latch | SLEEP_B-D | hold_falling | fall_constraint | 3 | 10.0 | +30.0 |"), "{markdown}");

        // No earlier report: the section ends with a plain sentence
        let changes = "### Changes against the last report\n\nNo earlier report was found at `reports/nokit.md`";
        assert!(markdown.contains(changes), "{markdown}");
        assert!(markdown.find(changes).unwrap() < markdown.find("## Ageing corners").unwrap());

        eprintln!("liberty report: a latch with no signoff constraint item, and one with no reference row");
        let mut bare = signoff.clone();
        bare.constraints.clear();
        assert!(markdown_error(&record, &bare, &rows, &latches).contains("no setup, hold or pulse item"));
        let delay_rows = parse_reference(CSV, "test").unwrap();
        assert!(markdown_error(&record, &signoff, &delay_rows, &latches).contains("no setup, hold or pulse-width row"));

        eprintln!("liberty report: a record latch that the written library lacks");
        let without = Latches { written: vec![], bench: vec![], config, previous: Previous::default() };
        let error = markdown_error(&record, &signoff, &rows, &without);
        assert!(error.contains("the written library has no latch of nokit_latch"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn largest_constraint_difference_in_either_order() {
        eprintln!("liberty report: the largest difference from the kit, negative or positive, in both orders");
        let csv = "cell,arc,timing_type,table,index,own_ps,kit_ps\n\
            nokit_latch,SLEEP_B-D,setup_falling,rise_constraint,0 0,10,50\n\
            nokit_latch,SLEEP_B-D,setup_falling,rise_constraint,0 1,30,5\n";
        let mut rows = parse_reference(csv, "test").unwrap();
        let forward = constraints_against_kit(&rows).unwrap();
        rows.reverse();
        let backward = constraints_against_kit(&rows).unwrap();
        for text in [forward, backward] {
            assert!(text.contains("| 2 | 32.5 | -40.0 |"), "{text}");
        }
    }

    fn markdown_error(record: &Record, signoff: &Signoff, rows: &[ReferenceRow], latches: &Latches) -> String {
        format!("{:#}", markdown(Path::new("nokit.lib"), record, signoff, rows, &"0".repeat(64), latches).unwrap_err())
    }

    const LIBRARY: &str = r#"/* nokit_tt: a made-up library */
library ("nokit_tt") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    operating_conditions ("nokit_typ") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "nokit_typ";
    cell ("nokit_inv_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
        }
    }
    cell ("nokit_buf_1") {
        area : 3.75;
        /* a brace in a comment } */
        pin ("A") {
            direction : input;
            capacitance : 0.0021;
        }
        pin ("X") {
            direction : output;
            function : "A";
        }
    }
}
"#;

    #[test]
    fn sample_keeps_the_header_and_one_cell() {
        use crate::liberty::sample::sample;
        eprintln!("liberty report: sample of one cell");
        assert_eq!(KitLibrary::parse(LIBRARY).unwrap().cell_names().len(), 2);
        let text = sample(LIBRARY, "nokit_buf_1", "Excerpt of nokit.lib").unwrap();
        assert!(text.starts_with("/* Excerpt of nokit.lib */\n/* nokit_tt: a made-up library */\nlibrary (\"nokit_tt\") {\n"));
        assert!(text.contains("default_operating_conditions : \"nokit_typ\";"));
        assert!(!text.contains("nokit_inv_1"), "{text}");
        assert!(text.ends_with("        }\n    }\n}\n"), "{text}");
        assert_eq!(KitLibrary::parse(&text).unwrap().cell_names(), ["nokit_buf_1"]);

        let first = sample(LIBRARY, "nokit_inv_1", "Excerpt").unwrap();
        assert_eq!(KitLibrary::parse(&first).unwrap().cell_names(), ["nokit_inv_1"]);

        assert!(sample(LIBRARY, "nokit_and2_1", "Excerpt").is_err());
        assert!(sample(LIBRARY, "nokit_buf_1", "a */ in the comment").is_err());
        assert!(sample(&LIBRARY.replace("    }\n}\n", "    }\n"), "nokit_buf_1", "Excerpt").is_err());
    }

    #[test]
    fn run_refuses_a_library_of_another_run_or_signoff() {
        eprintln!("liberty report: library tied to the record's run and to signoff's input");
        let folder = signoff_folder("run", None);
        let library_text = format!("/* Run: `zigringvth liberty`, test */\n{LIBRARY}");
        let library = folder.join("nokit.lib");
        std::fs::write(&library, &library_text).unwrap();
        std::fs::write(folder.join("record.json"), record_json().to_string()).unwrap();
        std::fs::create_dir_all(folder.join("models")).unwrap();
        std::fs::create_dir_all(folder.join("signoff")).unwrap();
        std::fs::write(folder.join("signoff/nokit_plain.toml"), "name = \"nokit_plain\"\n").unwrap();
        std::fs::write(folder.join("models/reference.tt.csv"), CSV).unwrap();
        let write_report = |sha: &str| {
            let mut report = report_json(true, true);
            report["inputs"] = serde_json::json!({"build/lib/fresh/nokit.lib": sha});
            std::fs::write(folder.join("report.json"), report.to_string()).unwrap();
        };
        let paths = Paths {
            project: folder.clone(),
            signoff: folder.clone(),
            record: folder.join("record.json"),
            library: library.clone(),
            output: folder.join("out/liberty.md"),
            previous: folder.join("out/liberty.md"),
        };

        write_report(&sha256_hex(library_text.as_bytes()));
        run(&paths).unwrap();
        let report = std::fs::read_to_string(&paths.output).unwrap();
        assert!(report.contains("No cell of the library has a latch"), "{report}");
        assert!(
            report.contains("| latch_constraints.failures | none | absent, because no [[spec]] row names the figure | no item |"),
            "{report}"
        );

        write_report(&sha256_hex(b"another library"));
        let error = format!("{:#}", run(&paths).unwrap_err());
        assert!(error.contains("read a different"), "{error}");

        write_report(&sha256_hex(library_text.as_bytes()));
        let mut other = record_json();
        other["run"] = "`zigringvth liberty`, another".into();
        std::fs::write(folder.join("record.json"), other.to_string()).unwrap();
        let error = format!("{:#}", run(&paths).unwrap_err());
        assert!(error.contains("was not written by the run"), "{error}");

        eprintln!("liberty report: a latch that the record does not list, and a missing signoff configuration");
        std::fs::write(folder.join("record.json"), record_json().to_string()).unwrap();
        let made = crate::charz::made_up::latch();
        let written = crate::liberty::writer::library(&crate::charz::made_up::header(), "nokit_tt", "test", &[made]).unwrap();
        let library_text = format!("/* Run: `zigringvth liberty`, test */\n{written}");
        std::fs::write(&library, &library_text).unwrap();
        write_report(&sha256_hex(library_text.as_bytes()));
        let error = format!("{:#}", run(&paths).unwrap_err());
        assert!(error.contains("has a latch in nokit_latch, which the library record does not list"), "{error}");

        std::fs::remove_file(folder.join("signoff/nokit_plain.toml")).unwrap();
        std::fs::write(&library, format!("/* Run: `zigringvth liberty`, test */\n{LIBRARY}")).unwrap();
        write_report(&sha256_hex(format!("/* Run: `zigringvth liberty`, test */\n{LIBRARY}").as_bytes()));
        let error = format!("{:#}", run(&paths).unwrap_err());
        assert!(error.contains("reading the signoff configuration") && error.contains("nokit_plain.toml"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
