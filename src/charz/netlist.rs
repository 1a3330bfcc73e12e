// Cell netlists for characterisation

use crate::kit::{Device, Kit, Polarity, Subckt, polarity};
use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;
use std::collections::HashSet;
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

/// Threshold shifts of an ageing state, in volts, each a rise in magnitude
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct GateShift {
    pub dvtp: f64,
    pub dvtn: f64,
}

impl GateShift {
    pub const FRESH: GateShift = GateShift { dvtp: 0.0, dvtn: 0.0 };

    pub fn is_fresh(self) -> bool {
        self.dvtp == 0.0 && self.dvtn == 0.0
    }
}

/// Write the netlist file that characterisation and signoff both simulate
pub fn write(folder: &Path, cell: &Subckt, source: Source, state: &str, shift: GateShift) -> Result<PathBuf> {
    let path = folder.join(format!("{}.spice", cell.name));

    // Keep the fresh file exactly as before, because the result cache keys on its text
    let text = if shift.is_fresh() {
        format!("* {} for the {state} state, from {}, written by zigringvth\n{}", cell.name, source.describe(), cell.render())
    } else {
        format!(
            "* {} for the {state} state (dVtp = {} mV, dVtn = {} mV), from {}, written by zigringvth\n{}",
            cell.name,
            millivolts(shift.dvtp),
            millivolts(shift.dvtn),
            source.describe(),
            aged(cell, shift)?
        )
    };
    crate::report::write_file(&path, &text)?;
    Ok(path)
}

fn millivolts(volts: f64) -> String {
    if volts == 0.0 { "0".to_string() } else { format!("{:+.2}", volts * 1e3) }
}

/// The subcircuit with a source in series with every shifted gate: pMOS gate = gate + dVtp, nMOS gate = gate - dVtn
pub fn aged(cell: &Subckt, shift: GateShift) -> Result<String> {
    if let Some(source) = cell.sources.first() {
        bail!("{} already holds the source `{source}`, so it is no plain netlist to shift", cell.name);
    }
    if !(shift.dvtp.is_finite() && shift.dvtn.is_finite()) {
        bail!("the shifts of {} are not numbers: dVtp = {} V, dVtn = {} V", cell.name, shift.dvtp, shift.dvtn);
    }
    let mut nodes: HashSet<String> = cell.ports.iter().map(|port| port.to_lowercase()).collect();
    for device in &cell.devices {
        for node in [&device.drain, &device.gate, &device.source, &device.bulk] {
            nodes.insert(node.to_lowercase());
        }
    }

    let mut text = format!(".subckt {} {}\n", cell.name, cell.ports.join(" "));
    for device in &cell.devices {
        let volts = match polarity(&device.model) {
            Some(Polarity::P) => Some(shift.dvtp),
            Some(Polarity::N) if shift.dvtn != 0.0 => Some(-shift.dvtn),
            Some(Polarity::N) => None,
            None => bail!(
                "device {} of {} has the model {}, which is neither a pfet nor an nfet, so its shift is unknown",
                device.name,
                cell.name,
                device.model
            ),
        };
        let Some(volts) = volts else {
            text.push_str(&device.line());
            continue;
        };

        // Insert the source and move the device's gate behind it
        let inner = format!("{}_g", device.name.to_lowercase());
        if nodes.contains(&inner) {
            bail!("{} already has a node {inner}, which the gate source of {} needs", cell.name, device.name);
        }
        text.push_str(&format!("V{} {inner} {} dc {volts:e}\n", device.name, device.gate));
        text.push_str(&Device { gate: inner, ..device.clone() }.line());
    }
    text.push_str(".ends\n");
    Ok(text)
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

    const SPICE: &str = ".subckt nokit_inv A VGND VNB VPB VPWR Y\n\
        X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u\n\
        X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n";

    fn written(test: &str, shift: GateShift) -> Result<String> {
        let folder = std::env::temp_dir().join(format!("zigringvth-netlist-{test}-{}", std::process::id()));
        let cell = Subckt::find(SPICE, "nokit_inv").unwrap();
        let path = write(&folder, &cell, Source::KitSpice, "age_1e7s", shift)?;
        Ok(std::fs::read_to_string(path).unwrap())
    }

    #[test]
    fn fresh_netlist_is_written_as_before() {
        eprintln!("netlist: zero shift gives the plain netlist, byte for byte");
        let text = written("fresh", GateShift::FRESH).unwrap();
        assert_eq!(text, format!("* nokit_inv for the age_1e7s state, from the kit's SPICE, written by zigringvth\n{SPICE}"));
    }

    #[test]
    fn aged_sources_have_the_right_sense() {
        eprintln!("netlist: pMOS gate + dVtp, nMOS gate - dVtn, and no nMOS source at dVtn = 0");
        let text = written("sense", GateShift { dvtp: 0.029356, dvtn: 0.0 }).unwrap();
        assert_eq!(
            text,
            "* nokit_inv for the age_1e7s state (dVtp = +29.36 mV, dVtn = 0 mV), from the kit's SPICE, written by zigringvth\n\
             .subckt nokit_inv A VGND VNB VPB VPWR Y\n\
             VX0 x0_g A dc 2.9356e-2\n\
             X0 Y x0_g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u\n\
             X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n"
        );
        let text = written("sense", GateShift { dvtp: 0.052, dvtn: 0.01 }).unwrap();
        assert!(text.starts_with("* nokit_inv for the age_1e7s state (dVtp = +52.00 mV, dVtn = +10.00 mV)"), "{text}");
        assert!(text.contains("VX0 x0_g A dc 5.2e-2\nX0 Y x0_g VPWR "), "{text}");
        assert!(text.contains("VX1 x1_g A dc -1e-2\nX1 Y x1_g VGND "), "{text}");
    }

    #[test]
    fn unshiftable_cells_fail() {
        eprintln!("netlist: unknown device polarity, a taken gate node and a shift that is not a number");
        let shift = GateShift { dvtp: 0.052, dvtn: 0.0 };
        let resistor = Subckt::find(&SPICE.replace("sky130_fd_pr__nfet_01v8", "nokit_res"), "nokit_inv").unwrap();
        let error = aged(&resistor, shift).unwrap_err().to_string();
        assert!(error.contains("device X1 of nokit_inv has the model nokit_res"), "{error}");
        let taken = Subckt::find(&SPICE.replace("X1 Y A", "X1 x0_g A"), "nokit_inv").unwrap();
        let error = aged(&taken, shift).unwrap_err().to_string();
        assert!(error.contains("already has a node x0_g"), "{error}");
        assert!(written("nan", GateShift { dvtp: f64::NAN, dvtn: 0.0 }).is_err());

        // An aged netlist read back keeps its sources and is not shifted twice
        let text = written("twice", shift).unwrap();
        let again = Subckt::find(&text, "nokit_inv").unwrap();
        assert_eq!(again.sources, ["VX0 x0_g A dc 5.2e-2"]);
        assert_eq!(again.devices[0].gate, "x0_g");
        let error = aged(&again, shift).unwrap_err().to_string();
        assert!(error.contains("already holds the source `VX0 x0_g A dc 5.2e-2`"), "{error}");
        assert!(written("infinite", GateShift { dvtp: 0.052, dvtn: f64::INFINITY }).is_err());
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
