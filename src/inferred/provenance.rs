// Netlists behind the compared derate tables

use anyhow::{Context, Result, anyhow, bail};
use std::collections::HashMap;
use std::path::Path;

/// Shifts that a netlist must carry may differ from the table's by this much, in mV
const SHIFT_TOLERANCE_MV: f64 = 1e-9;

/// A subcircuit as the bench reads it: devices by name, and gate-series sources by their inner node
#[derive(Debug, Clone, PartialEq)]
pub struct Circuit {
    pub name: String,
    devices: Vec<Vec<String>>,
    sources: HashMap<String, (String, f64)>,
}

/// Read the first subcircuit of a netlist, with continuation lines joined and everything but its name lower-cased
pub fn circuit(text: &str, source: &str) -> Result<Circuit> {
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines().map(str::trim) {
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(line.to_string()),
        }
    }
    let start = lines.iter().position(|l| l.to_lowercase().starts_with(".subckt ")).ok_or_else(|| anyhow!("{source} holds no .subckt"))?;
    let name = lines[start].split_whitespace().nth(1).ok_or_else(|| anyhow!("{source}: the .subckt line has no name"))?.to_string();
    let end = lines[start..].iter().position(|l| l.to_lowercase().starts_with(".ends")).ok_or_else(|| anyhow!("{source}: {name} has no .ends"))?;

    let mut devices = Vec::new();
    let mut sources = HashMap::new();
    for line in &lines[start + 1..start + end] {
        let words: Vec<String> = line.to_lowercase().split_whitespace().map(str::to_string).collect();
        match words[0].chars().next() {
            Some('x') | Some('m') if words.len() >= 6 => devices.push(words),
            Some('v') if words.len() == 5 && words[3] == "dc" => {
                let volts: f64 = words[4].parse().map_err(|_| anyhow!("{source}: `{line}` has no value in volts"))?;
                sources.insert(words[1].clone(), (words[2].clone(), volts));
            }
            _ => bail!("{source}: `{line}` is neither a transistor nor a gate-series source"),
        }
    }
    if devices.is_empty() {
        bail!("{source}: {name} holds no transistor");
    }
    Ok(Circuit { name, devices, sources })
}

fn polarity(device: &[String]) -> Option<char> {
    let model = &device[5];
    if model.contains("pfet") {
        Some('p')
    } else if model.contains("nfet") {
        Some('n')
    } else {
        None
    }
}

/// Require a state's netlist to be the fresh circuit with every pMOS gate raised by ΔVtp and, where ΔVtn is not
/// zero, every nMOS gate lowered by ΔVtn, as the derate table gives the state's shifts
pub fn check_shifted(fresh: &Circuit, aged: &Circuit, source: &str, dvtp_mv: f64, dvtn_mv: f64) -> Result<()> {
    if !aged.name.eq_ignore_ascii_case(&fresh.name) {
        bail!("{source} holds {}, not {}", aged.name, fresh.name);
    }
    if aged.devices.len() != fresh.devices.len() {
        bail!("{source} has {} transistors, the fresh netlist {}", aged.devices.len(), fresh.devices.len());
    }
    let mut used = 0;
    for device in &fresh.devices {
        let at = format!("{source}: {}", device[0]);
        let shifted = aged.devices.iter().find(|d| d[0] == device[0]).ok_or_else(|| anyhow!("{at} is missing"))?;
        let others_equal = shifted.len() == device.len() && shifted.iter().zip(device).enumerate().all(|(k, (a, b))| k == 2 || a == b);
        if !others_equal {
            bail!("{at} differs from the fresh netlist apart from its gate: `{}`", shifted.join(" "));
        }

        // The gate source each polarity must carry, in volts
        let wanted = match polarity(device) {
            Some('p') => Some(dvtp_mv * 1e-3),
            Some(_) if dvtn_mv != 0.0 => Some(-dvtn_mv * 1e-3),
            Some(_) => None,
            None => bail!("{at} has the model {}, which is neither a pfet nor an nfet", device[5]),
        };
        match (wanted, aged.sources.get(&shifted[2])) {
            (None, None) if shifted[2] == device[2] => {}
            (Some(volts), Some((gate, value))) if gate == &device[2] => {
                if (value - volts).abs() * 1e3 > SHIFT_TOLERANCE_MV {
                    bail!("{at} has its gate moved by {value} V, but the table's shifts need {volts} V");
                }
                used += 1;
            }
            (None, _) => bail!("{at} must have its gate on {} with no source, as ΔVtn is 0", device[2]),
            (Some(volts), _) => bail!("{at} has no source of {volts} V between {} and its gate", device[2]),
        }
    }
    if used != aged.sources.len() {
        bail!("{source} holds {} gate sources, of which {used} sit in front of a gate", aged.sources.len());
    }
    Ok(())
}

/// Text of a netlist file with its `.include` lines replaced by the files they name, as signoff hands a bench its
/// cells through an include
pub fn expand(path: &Path, depth: usize) -> Result<String> {
    if depth > 8 {
        bail!("{} is included more than 8 deep", path.display());
    }
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the netlist {}", path.display()))?;
    let mut expanded = String::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() == 2 && words[0].eq_ignore_ascii_case(".include") {
            let name = words[1].trim_matches(|c| c == '"' || c == '\'');
            let included = path.parent().unwrap_or(Path::new(".")).join(name);
            expanded.push_str(&expand(&included, depth + 1)?);
        } else {
            expanded.push_str(line);
            expanded.push('\n');
        }
    }
    Ok(expanded)
}

/// Check the netlist of one state against the fresh one
pub fn check_file(fresh: &Circuit, path: &Path, dvtp_mv: f64, dvtn_mv: f64) -> Result<()> {
    let source = path.display().to_string();
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the netlist {source}"))?;
    check_shifted(fresh, &circuit(&text, &source)?, &source, dvtp_mv, dvtn_mv)
}

#[cfg(test)]
mod tests {
    use super::*;

    const FRESH: &str = "* nokit\n.subckt nokit_inv_1 A VGND VNB VPB VPWR Y\n\
        X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u\n\
        X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u\n+ l=150000u\n.ends\n";

    fn aged(p: &str, n: Option<&str>) -> String {
        let nmos = match n {
            Some(volts) => format!("VX1 x1_g A dc {volts}\nX1 Y x1_g VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"),
            None => "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n".to_string(),
        };
        format!(
            ".subckt nokit_inv_1 A VGND VNB VPB VPWR Y\nVX0 x0_g A dc {p}\n\
             X0 Y x0_g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u\n{nmos}.ends\n"
        )
    }

    fn check(text: &str, dvtp_mv: f64, dvtn_mv: f64) -> Result<()> {
        let fresh = circuit(FRESH, "fresh").unwrap();
        check_shifted(&fresh, &circuit(text, "aged")?, "aged", dvtp_mv, dvtn_mv)
    }

    #[test]
    fn a_netlist_with_the_table_shifts_passes() {
        eprintln!("provenance: pMOS and nMOS sources at the table's shifts, and a pMOS-only state");
        check(&aged("5.2152e-2", Some("-2.8e-5")), 52.152, 0.028).unwrap();
        check(&aged("2.9356e-2", None), 29.356, 0.0).unwrap();
    }

    #[test]
    fn a_netlist_at_other_shifts_fails() {
        eprintln!("provenance: the applied shifts where the inferred ones are claimed, a missing or reversed source");
        for (text, dvtp, dvtn) in [
            (aged("5.2169e-2", None), 52.152, 0.028),
            (aged("5.2152e-2", None), 52.152, 0.028),
            (aged("5.2152e-2", Some("2.8e-5")), 52.152, 0.028),
            (aged("-2.9356e-2", None), 29.356, 0.0),
            (aged("2.9356e-2", Some("0")), 29.356, 0.0),
            (FRESH.to_string(), 29.356, 0.0),
            (aged("2.9356e-2", None).replace("w=840000u", "w=420000u"), 29.356, 0.0),
            (aged("2.9356e-2", None).replace("nokit_inv_1", "nokit_inv_2"), 29.356, 0.0),
            (aged("2.9356e-2", None).replace("VX0 x0_g A", "VX0 x0_g Y"), 29.356, 0.0),
        ] {
            let error = check(&text, dvtp, dvtn).unwrap_err();
            eprintln!("provenance: refused with: {error:#}");
        }
    }

    #[test]
    fn an_included_netlist_is_read() {
        eprintln!("provenance: a netlist reached through .include lines, relative and absolute, and a missing one");
        let folder = std::env::temp_dir().join(format!("zigringvth-provenance-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("cells")).unwrap();
        std::fs::write(folder.join("cells/inv.spice"), FRESH).unwrap();
        std::fs::write(folder.join("relative.spice"), "* cells\n.include \"cells/inv.spice\"\n").unwrap();
        let absolute = format!(".INCLUDE {}\n", folder.join("cells/inv.spice").display());
        std::fs::write(folder.join("absolute.spice"), absolute).unwrap();
        for file in ["relative.spice", "absolute.spice"] {
            let text = expand(&folder.join(file), 0).unwrap();
            assert_eq!(circuit(&text, file).unwrap(), circuit(FRESH, "fresh").unwrap());
        }
        std::fs::write(folder.join("missing.spice"), ".include \"cells/none.spice\"\n").unwrap();
        assert!(expand(&folder.join("missing.spice"), 0).is_err());
        std::fs::write(folder.join("loop.spice"), ".include \"loop.spice\"\n").unwrap();
        assert!(expand(&folder.join("loop.spice"), 0).is_err());
    }

    #[test]
    fn a_garbled_netlist_is_refused() {
        eprintln!("provenance: no subcircuit, no .ends, a resistor or a source without a value");
        for bad in [
            "* nothing\n".to_string(),
            ".subckt nokit_inv_1 A Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1\n".to_string(),
            FRESH.replace("X1 Y A", "R1 Y A"),
            aged("volts", None),
        ] {
            assert!(circuit(&bad, "bad").is_err(), "{bad}");
        }
        let fresh = circuit(FRESH, "fresh").unwrap();
        assert!(check_file(&fresh, Path::new("/nonexistent/nokit_inv_1.spice"), 1.0, 0.0).is_err());
    }
}
