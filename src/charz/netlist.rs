// Cell netlists for characterisation

use crate::kit::{Kit, Subckt};
use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;
use std::path::{Path, PathBuf};

/// Where a cell's plain netlist comes from
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "kebab-case")]
pub enum Source {
    KitSpice,
    KitCdl,
}

impl Source {
    pub fn describe(self) -> &'static str {
        match self {
            Source::KitSpice => "the kit's SPICE",
            Source::KitCdl => "the kit's CDL",
        }
    }
}

/// One cell's subcircuit from the chosen kit view
pub fn subckt(kit: &Kit, cell: &str, source: Source) -> Result<Subckt> {
    match source {
        Source::KitSpice => kit.cell(cell),
        Source::KitCdl => {
            let path = kit.cell_cdl_file();
            let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
            from_cdl(&text, cell).with_context(|| format!("in {}", path.display()))
        }
    }
}

/// Device parameters of the CDL that the kit's models do not take as instance parameters
const CDL_LAYOUT_PARAMETERS: [&str; 7] = ["mult", "sa", "sb", "sd", "topography", "area", "perim"];

/// Turn a CDL subcircuit into ngspice form: M devices become calls of the kit's fet subcircuits
pub fn from_cdl(text: &str, name: &str) -> Result<Subckt> {
    let mut lines: Vec<String> = Vec::new();
    let mut inside = false;
    for raw in text.lines() {
        let line = raw.trim();
        let words: Vec<&str> = line.split_whitespace().collect();
        if !inside && line.to_lowercase().starts_with(".subckt") && words.get(1) == Some(&name) {
            inside = true;
        }
        if !inside {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            let last = lines.last_mut().ok_or_else(|| anyhow!("continuation before .SUBCKT {name}"))?;
            last.push(' ');
            last.push_str(rest.trim());
        } else if !line.is_empty() && !line.starts_with('*') {
            lines.push(line.to_string());
        }
        if line.to_lowercase().starts_with(".ends") {
            break;
        }
    }
    if lines.is_empty() {
        bail!("no subcircuit {name}");
    }
    if !lines.last().unwrap().to_lowercase().starts_with(".ends") {
        bail!("subcircuit {name} has no .ENDS");
    }

    // Rewrite each device line
    let mut spice = format!(".subckt {}\n", lines[0].split_whitespace().skip(1).collect::<Vec<_>>().join(" "));
    for line in &lines[1..lines.len() - 1] {
        spice.push_str(&cdl_device(line).with_context(|| format!("subcircuit {name}"))?);
        spice.push('\n');
    }
    spice.push_str(".ends\n");
    Subckt::find(&spice, name)
}

fn cdl_device(line: &str) -> Result<String> {
    let words: Vec<&str> = line.split_whitespace().collect();
    if !words[0].to_uppercase().starts_with('M') || words.len() < 6 {
        bail!("unexpected CDL line `{line}`");
    }
    let model = if words[5].starts_with("sky130_fd_pr__") {
        words[5].to_string()
    } else {
        format!("sky130_fd_pr__{}", words[5])
    };
    let mut kept = Vec::new();
    for parameter in &words[6..] {
        let (key, value) = parameter.split_once('=').ok_or_else(|| anyhow!("garbled parameter `{parameter}` in `{line}`"))?;
        match key.to_lowercase().as_str() {
            "w" | "l" | "m" => kept.push(format!("{}={value}", key.to_lowercase())),
            key if CDL_LAYOUT_PARAMETERS.contains(&key) => {}
            _ => bail!("unknown device parameter `{key}` in `{line}`"),
        }
    }
    if !kept.iter().any(|p| p.starts_with("w=")) || !kept.iter().any(|p| p.starts_with("l=")) {
        bail!("device `{}` has no w or l", words[0]);
    }
    Ok(format!("X{} {} {} {} {} {model} {}", &words[0][1..], words[1], words[2], words[3], words[4], kept.join(" ")))
}

/// Write the netlist file that characterisation and signoff both simulate
pub fn write(folder: &Path, cell: &Subckt, source: Source, state: &str) -> Result<PathBuf> {
    let path = folder.join(format!("{}.spice", cell.name));
    let text = format!(
        "* {} for the {state} state, from {}, written by zigringvth\n{}",
        cell.name,
        source.describe(),
        cell.render()
    );
    crate::report::write_file(&path, &text)?;
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CDL: &str = "* nokit cells\n.SUBCKT nokit_buf A VGND VNB VPB VPWR X\n*.PININFO A:I X:O\n\
        MI1 Ab A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1\n+ sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n\
        MI2 X Ab VGND VNB nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265\n+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n\
        .ENDS nokit_buf\n";

    #[test]
    fn cdl_devices_become_fet_calls() {
        eprintln!("netlist: CDL subcircuit in ngspice form");
        let cell = from_cdl(CDL, "nokit_buf").unwrap();
        assert_eq!(cell.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "X"]);
        assert_eq!(cell.devices.len(), 2);
        assert_eq!(cell.devices[0].name, "XI1");
        assert_eq!(cell.devices[0].model, "sky130_fd_pr__pfet_01v8_hvt");
        assert_eq!(cell.devices[0].params, "m=1 w=1.0 l=0.15");
        assert_eq!(cell.devices[1].params, "m=4 w=0.65 l=0.15");
        assert_eq!(cell.devices[1].gate, "Ab");
    }

    #[test]
    fn garbled_cdl_fails() {
        eprintln!("netlist: missing and garbled CDL");
        assert!(from_cdl(CDL, "nokit_inv").is_err());
        assert!(from_cdl(&CDL.replace(".ENDS nokit_buf\n", ""), "nokit_buf").is_err());
        let error = format!("{:#}", from_cdl(&CDL.replace("mult=1\n+ sa", "nf=2\n+ sa"), "nokit_buf").unwrap_err());
        assert!(error.contains("unknown device parameter `nf`"), "{error}");
        assert!(from_cdl(&CDL.replace("MI1", "RI1"), "nokit_buf").is_err());
        assert!(from_cdl(&CDL.replace(" w=1.0", ""), "nokit_buf").is_err());
    }
}
