// Inferred against direct derates

use crate::inferred::provenance;
use anyhow::{Context, Result, anyhow, bail};
use std::path::Path;

/// Columns the bench reads from either table
const COLUMNS: [&str; 7] = ["state", "cell", "arc", "edge", "derate", "dvtp_mv", "dvtn_mv"];

/// One derate as a table file holds it
#[derive(Debug, Clone, PartialEq)]
struct Entry {
    state: String,
    cell: String,
    arc: String,
    edge: String,
    derate: f64,
    dvtp_mv: f64,
    dvtn_mv: f64,
}

impl Entry {
    fn same(&self, other: &Entry) -> bool {
        self.state == other.state && self.cell == other.cell && self.arc == other.arc && self.edge == other.edge
    }

    fn place(&self) -> String {
        format!("state {}, {} {}, {} edge", self.state, self.cell, self.arc, self.edge)
    }
}

/// Read a derate table by its column names; a missing column, a bad field or a repeated row is refused
fn entries(text: &str, source: &str) -> Result<Vec<Entry>> {
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
    let (_, head) = lines.next().ok_or_else(|| anyhow!("{source} is empty"))?;
    let names: Vec<&str> = head.split(',').map(str::trim).collect();
    let at: Vec<usize> = COLUMNS
        .iter()
        .map(|column| names.iter().position(|n| n == column).ok_or_else(|| anyhow!("{source} has no column `{column}`")))
        .collect::<Result<_>>()?;

    let mut entries: Vec<Entry> = Vec::new();
    for (index, line) in lines {
        let place = format!("{source} line {}", index + 1);
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != names.len() {
            bail!("{place} has {} fields, not {}", fields.len(), names.len());
        }
        let field = |k: usize| fields[at[k]];
        if let Some(k) = (0..4).find(|&k| field(k).is_empty()) {
            bail!("{place} has no {}", COLUMNS[k]);
        }
        if !matches!(field(3), "rise" | "fall") {
            bail!("{place} has the edge `{}`, not rise or fall", field(3));
        }
        let derate: f64 = field(4).parse().map_err(|_| anyhow!("{place} has the derate `{}`", field(4)))?;
        if !(derate.is_finite() && derate > 0.0) {
            bail!("{place} has the derate {derate}, not a positive number");
        }
        let shift = |k: usize| -> Result<f64> {
            let mv: f64 = field(k).parse().map_err(|_| anyhow!("{place} has the {} `{}`", COLUMNS[k], field(k)))?;
            if !mv.is_finite() {
                bail!("{place} has the {} {mv}", COLUMNS[k]);
            }
            Ok(mv)
        };
        let entry = Entry {
            state: field(0).to_string(),
            cell: field(1).to_string(),
            arc: field(2).to_string(),
            edge: field(3).to_string(),
            derate,
            dvtp_mv: shift(5)?,
            dvtn_mv: shift(6)?,
        };
        if entries.iter().any(|e| e.same(&entry)) {
            bail!("{place} repeats {}", entry.place());
        }
        entries.push(entry);
    }
    if entries.is_empty() {
        bail!("{source} holds no derate");
    }
    Ok(entries)
}

fn states(entries: &[Entry]) -> Vec<&str> {
    let mut states: Vec<&str> = Vec::new();
    for entry in entries {
        if !states.contains(&entry.state.as_str()) {
            states.push(&entry.state);
        }
    }
    states
}

/// The largest |inferred - direct| derate and where it lies
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub worst: f64,
    pub place: String,
    pub inferred: f64,
    pub direct: f64,
    pub pairs: usize,
    pub states: Vec<String>,
}

/// Pair every derate of the two tables by state, cell, arc and edge; a state, arc or edge that one table lacks
/// is an error
pub fn compare(direct: &str, direct_source: &str, inferred: &str, inferred_source: &str) -> Result<Comparison> {
    let direct = entries(direct, direct_source)?;
    let inferred = entries(inferred, inferred_source)?;

    // Same states on both sides
    let (direct_states, inferred_states) = (states(&direct), states(&inferred));
    for (own, other, source, other_source) in [
        (&direct_states, &inferred_states, direct_source, inferred_source),
        (&inferred_states, &direct_states, inferred_source, direct_source),
    ] {
        if let Some(state) = own.iter().find(|s| !other.contains(s)) {
            bail!("{source} has the state {state}, which {other_source} lacks");
        }
    }
    if let Some(entry) = inferred.iter().find(|i| !direct.iter().any(|d| d.same(i))) {
        bail!("{inferred_source} has {}, which {direct_source} lacks", entry.place());
    }

    let mut worst: Option<(f64, &Entry, &Entry)> = None;
    for d in &direct {
        let i = inferred
            .iter()
            .find(|i| i.same(d))
            .ok_or_else(|| anyhow!("{direct_source} has {}, which {inferred_source} lacks", d.place()))?;
        let error = (i.derate - d.derate).abs();
        if worst.is_none_or(|(largest, _, _)| error > largest) {
            worst = Some((error, d, i));
        }
    }
    let (error, d, i) = worst.expect("the direct table holds a derate");
    Ok(Comparison {
        worst: error,
        place: d.place(),
        inferred: i.derate,
        direct: d.derate,
        pairs: direct.len(),
        states: direct_states.iter().map(|s| s.to_string()).collect(),
    })
}

/// Every state of a table with its shifts in mV; rows of one state that disagree on them are an error
pub fn shifts(text: &str, source: &str) -> Result<Vec<(String, f64, f64)>> {
    let entries = entries(text, source)?;
    let mut shifts: Vec<(String, f64, f64)> = Vec::new();
    for entry in &entries {
        match shifts.iter().find(|s| s.0 == entry.state) {
            Some(&(_, dvtp, dvtn)) if (dvtp, dvtn) != (entry.dvtp_mv, entry.dvtn_mv) => bail!(
                "{source} gives the state {} the shifts ({dvtp}, {dvtn}) mV and ({}, {}) mV",
                entry.state,
                entry.dvtp_mv,
                entry.dvtn_mv
            ),
            Some(_) => {}
            None => shifts.push((entry.state.clone(), entry.dvtp_mv, entry.dvtn_mv)),
        }
    }
    Ok(shifts)
}

fn read(path: &Path, what: &str) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("reading the {what} {}", path.display()))
}

/// Compare the two table files
pub fn compare_files(direct: &Path, inferred: &Path) -> Result<Comparison> {
    let (direct_text, inferred_text) = (read(direct, "derate table")?, read(inferred, "derate table")?);
    compare(&direct_text, &direct.display().to_string(), &inferred_text, &inferred.display().to_string())
}

/// Require the netlist of the bench's cell at every state of both tables to be the given fresh netlist at the
/// shifts that the table gives the state, so that the figure belongs to that circuit and to those shifts
pub fn check_netlists(netlist: &Path, build: &Path, direct: &Path, inferred: &Path) -> Result<usize> {
    let fresh = provenance::circuit(&provenance::expand(netlist, 0)?, &netlist.display().to_string())?;
    let mut checked = 0;
    for (table, at_inferred_shifts) in [(direct, false), (inferred, true)] {
        for (state, dvtp_mv, dvtn_mv) in shifts(&read(table, "derate table")?, &table.display().to_string())? {
            let folder = if at_inferred_shifts { crate::inferred::inferred_name(&state) } else { state.clone() };
            let path = build.join(folder).join(format!("{}.spice", fresh.name));
            provenance::check_file(&fresh, &path, dvtp_mv, dvtn_mv)?;
            checked += 1;
        }
    }
    Ok(checked)
}

impl Comparison {
    /// Figure line for signoff
    pub fn figures(&self) -> String {
        format!("worst_abs_error = {:.6}\n", self.worst)
    }

    pub fn describe(&self) -> String {
        format!(
            "worst |inferred - direct| derate {:.6} at {} (inferred {:.6}, direct {:.6}), over {} derates of the states {}",
            self.worst,
            self.place,
            self.inferred,
            self.direct,
            self.pairs,
            self.states.join(", ")
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEAD: &str = "state,seconds,dvtp_mv,dvtn_mv,cell,arc,timing_sense,timing_type,edge,derate,least,greatest,points\n";

    fn line(state: &str, arc: &str, edge: &str, derate: f64) -> String {
        format!("{state},1e7,29.4,0,nokit_inv_1,{arc},negative_unate,combinational,{edge},{derate},1,1.1,4\n")
    }

    fn table(lines: &[String]) -> String {
        HEAD.to_string() + &lines.concat()
    }

    fn direct() -> String {
        table(&[
            line("age_1e5s", "A->Y", "rise", 1.02),
            line("age_1e5s", "A->Y", "fall", 1.0),
            line("age_1e7s", "A->Y", "rise", 1.04),
            line("age_1e7s", "A->Y", "fall", 0.999),
        ])
    }

    fn run(direct: &str, inferred: &str) -> Result<Comparison> {
        compare(direct, "direct.csv", inferred, "inferred.csv")
    }

    fn refused(direct: &str, inferred: &str) -> String {
        let message = run(direct, inferred).unwrap_err().to_string();
        eprintln!("derates bench: refused with: {message}");
        message
    }

    #[test]
    fn the_worst_difference_in_either_order() {
        eprintln!("derates bench: the largest difference wins wherever it stands, above or below the direct value");
        let small = 0.001;
        let large = 0.004;
        for (early, late, expected) in [(large, small, "age_1e5s"), (small, large, "age_1e7s")] {
            let inferred = table(&[
                line("age_1e5s", "A->Y", "rise", 1.02 + early),
                line("age_1e5s", "A->Y", "fall", 1.0),
                line("age_1e7s", "A->Y", "rise", 1.04 - late),
                line("age_1e7s", "A->Y", "fall", 0.999),
            ]);
            let comparison = run(&direct(), &inferred).unwrap();
            assert!((comparison.worst - large).abs() < 1e-12, "{comparison:?}");
            assert!(comparison.place.starts_with(&format!("state {expected}, nokit_inv_1 A->Y, rise")), "{comparison:?}");
            assert_eq!(comparison.pairs, 4);
            assert_eq!(comparison.figures(), format!("worst_abs_error = {large:.6}\n"));
        }
    }

    #[test]
    fn rows_are_paired_by_key_not_by_order() {
        eprintln!("derates bench: an inferred table in another order pairs the same rows");
        let mut lines: Vec<String> = direct().lines().skip(1).map(|l| format!("{l}\n")).collect();
        lines.reverse();
        assert_eq!(run(&direct(), &table(&lines)).unwrap().worst, 0.0);
    }

    #[test]
    fn a_state_in_one_table_only_is_an_error() {
        eprintln!("derates bench: a state missing from either table");
        let short = table(&[line("age_1e5s", "A->Y", "rise", 1.02), line("age_1e5s", "A->Y", "fall", 1.0)]);
        assert!(refused(&direct(), &short).contains("direct.csv has the state age_1e7s, which inferred.csv lacks"));
        assert!(refused(&short, &direct()).contains("inferred.csv has the state age_1e7s, which direct.csv lacks"));
    }

    #[test]
    fn an_arc_or_edge_in_one_table_only_is_an_error() {
        eprintln!("derates bench: an edge or arc missing from either table");
        let no_fall: String = direct().lines().filter(|l| !l.starts_with("age_1e7s") || l.contains("rise")).map(|l| format!("{l}\n")).collect();
        assert!(refused(&direct(), &no_fall).contains("fall edge, which inferred.csv lacks"));
        assert!(refused(&no_fall, &direct()).contains("fall edge, which direct.csv lacks"));
        let more = direct() + &line("age_1e7s", "B->Y", "rise", 1.03);
        assert!(refused(&direct(), &more).contains("B->Y"));
    }

    #[test]
    fn a_garbled_table_is_refused() {
        eprintln!("derates bench: empty, short, unreadable or repeated rows");
        let good = direct();
        for bad in [
            String::new(),
            HEAD.to_string(),
            good.replace("derate,", "ratio,"),
            good.replacen("1.02,", "1.02x,", 1),
            good.replacen(",rise,", ",up,", 1),
            good.replacen("1.02,", "-1.02,", 1),
            good.replacen("1.02,", "NaN,", 1),
            good.replacen(",1.02,1,1.1,4", ",1.02,1,1.1", 1),
            good.clone() + &line("age_1e5s", "A->Y", "rise", 1.03),
        ] {
            refused(&good, &bad);
            refused(&bad, &good);
        }
    }

    #[test]
    fn a_state_has_one_pair_of_shifts() {
        eprintln!("derates bench: each state's shifts, and rows of one state that disagree on them");
        assert_eq!(shifts(&direct(), "direct.csv").unwrap(), vec![("age_1e5s".into(), 29.4, 0.0), ("age_1e7s".into(), 29.4, 0.0)]);
        let split = direct().replacen("age_1e7s,1e7,29.4,0,", "age_1e7s,1e7,29.5,0,", 1);
        assert!(shifts(&split, "direct.csv").unwrap_err().to_string().contains("age_1e7s"));
        assert!(shifts(&direct().replacen(",29.4,0,", ",29.4,x,", 1), "direct.csv").is_err());
    }

    #[test]
    fn each_state_netlist_is_held_to_its_table() {
        eprintln!("derates bench: the netlists of both tables' states against the fresh one");
        let build = std::env::temp_dir().join(format!("zigringvth-derates-netlists-{}", std::process::id()));
        let fresh = ".subckt nokit_inv_1 A VGND VNB VPB VPWR Y
\
            X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
";
        let aged = |p: &str, n: &str| {
            format!(
                ".subckt nokit_inv_1 A VGND VNB VPB VPWR Y
VX0 x0_g A dc {p}
X0 Y x0_g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1
\
                 VX1 x1_g A dc {n}
X1 Y x1_g VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"
            )
        };
        let write = |folder: &str, text: &str| {
            std::fs::create_dir_all(build.join(folder)).unwrap();
            std::fs::write(build.join(folder).join("nokit_inv_1.spice"), text).unwrap();
        };
        let table = |state: &str, dvtp: &str, dvtn: &str| {
            let text = format!("{HEAD}{state},1,{dvtp},{dvtn},nokit_inv_1,A->Y,negative_unate,combinational,rise,1.01,1,1.1,4
");
            let path = build.join(format!("{state}_{dvtp}.csv"));
            std::fs::write(&path, text).unwrap();
            path
        };
        write("tt", fresh);
        write("age_1e7s", &fresh.replace("X0 Y A", "VX0 x0_g A dc 2.9e-2\nX0 Y x0_g"));
        write("age_1e7s_inferred", &aged("2.95e-2", "1e-4"));
        let netlist = build.join("tt/nokit_inv_1.spice");
        let direct = table("age_1e7s", "29", "0");
        assert_eq!(check_netlists(&netlist, &build, &direct, &table("age_1e7s", "29.5", "-0.1")).unwrap(), 2);

        // The inferred table claiming the applied shifts, or a state without its netlist
        let error = check_netlists(&netlist, &build, &direct, &table("age_1e7s", "29", "0")).unwrap_err().to_string();
        eprintln!("derates bench: refused with: {error}");
        let error = check_netlists(&netlist, &build, &table("age_1e9s", "40", "0"), &direct).unwrap_err();
        assert!(format!("{error:#}").contains("age_1e9s"), "{error:#}");
    }

    #[test]
    fn a_missing_file_is_refused() {
        eprintln!("derates bench: a table file that is not there");
        let folder = std::env::temp_dir().join(format!("zigringvth-derates-bench-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let direct_path = folder.join("derates.csv");
        std::fs::write(&direct_path, direct()).unwrap();
        let error = compare_files(&direct_path, &folder.join("inferred.csv")).unwrap_err().to_string();
        assert!(error.contains("inferred.csv"), "{error}");
        assert_eq!(compare_files(&direct_path, &direct_path).unwrap().worst, 0.0);
    }
}
