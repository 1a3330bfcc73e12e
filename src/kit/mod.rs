// sky130 kit access

pub mod liberty;

use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

pub const LIBRARY: &str = "sky130_fd_sc_hd";

/// Cells of the characterisation table, by full name
pub const CELLS: [&str; 6] = [
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_2",
    "sky130_fd_sc_hd__lpflow_isobufsrc_4",
    "sky130_fd_sc_hd__lpflow_inputiso0p_1",
    "sky130_fd_sc_hd__lpflow_inputisolatch_1",
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4",
];

pub const RING_CELL: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

/// Temperature of the kit's tt_025C_1v80 library, in degrees Celsius
pub const TEMP_C: f64 = 25.0;

#[derive(Debug, Clone)]
pub struct Kit {
    pub root: PathBuf,
    /// Netlist that stands in for the kit's SPICE of the cells, such as the one signoff hands a bench
    pub netlist: Option<PathBuf>,
}

impl Kit {
    /// Find the kit from PDK_ROOT and PDK
    pub fn locate() -> Result<Kit> {
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        let pdk = std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string());
        Kit::at(&Path::new(&pdk_root).join(&pdk))
    }

    pub fn at(root: &Path) -> Result<Kit> {
        let kit = Kit { root: root.to_path_buf(), netlist: None };
        for path in kit.include_files().iter().chain([kit.cell_spice_file()].iter()) {
            if !path.is_file() {
                bail!(
                    "kit file {} is missing; set PDK_ROOT and PDK to a sky130A install",
                    path.display()
                );
            }
        }
        Ok(kit)
    }

    fn combined(&self) -> PathBuf {
        self.root.join("libs.tech/combined")
    }

    /// Typical fet set plus the special devices of the latch, with the mismatch slopes their models name
    pub fn include_files(&self) -> Vec<PathBuf> {
        let combined = self.combined();
        let primitives = self.root.join("libs.ref/sky130_fd_pr/spice");
        vec![
            combined.join("continuous/parameters_fet_tt.spice"),
            combined.join("continuous/parameters_res_nom.spice"),
            combined.join("continuous/parameters_cap_nom.spice"),
            combined.join("continuous/models_global.spice"),
            combined.join("continuous/models_fet.spice"),
            primitives.join("sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"),
            primitives.join("sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice"),
            primitives.join("sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice"),
            primitives.join("sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice"),
        ]
    }

    /// Deck lines that load the model set at the tt corner's temperature
    pub fn include_lines(&self) -> String {
        let mut text = format!(
            ".temp {TEMP_C}\n.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
        );
        for path in self.include_files() {
            text.push_str(&format!(".include \"{}\"\n", path.display()));
        }
        text
    }

    pub fn cell_spice_file(&self) -> PathBuf {
        self.root.join(format!("libs.ref/{LIBRARY}/spice/{LIBRARY}.spice"))
    }

    pub fn cell_cdl_file(&self) -> PathBuf {
        self.root.join(format!("libs.ref/{LIBRARY}/cdl/{LIBRARY}.cdl"))
    }

    pub fn liberty_tt(&self) -> PathBuf {
        self.root.join(format!("libs.ref/{LIBRARY}/lib/{LIBRARY}__tt_025C_1v80.lib"))
    }

    fn liberty_text(&self) -> Result<String> {
        let path = self.liberty_tt();
        std::fs::read_to_string(&path).with_context(|| format!("reading the kit's tt Liberty {}", path.display()))
    }

    /// Nominal voltage of the kit's tt Liberty header, in volts
    pub fn nominal_voltage(&self) -> Result<f64> {
        let text = self.liberty_text()?;
        header_number(&text, "nom_voltage").with_context(|| format!("in {}", self.liberty_tt().display()))
    }

    /// Area of one cell in the kit's tt Liberty, in square micrometres
    pub fn cell_area(&self, name: &str) -> Result<f64> {
        let text = self.liberty_text()?;
        cell_number(&text, name, "area").with_context(|| format!("in {}", self.liberty_tt().display()))
    }

    /// One cell's subcircuit from the kit's SPICE
    pub fn cell(&self, name: &str) -> Result<Subckt> {
        let path = self.netlist.clone().unwrap_or_else(|| self.cell_spice_file());
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        Subckt::find(&text, name).with_context(|| format!("in {}", path.display()))
    }
}

/// Deepest chain of `.include` lines followed when looking for a subcircuit
const INCLUDE_DEPTH: usize = 4;

/// The file that defines a subcircuit, looked for in a netlist and the files its `.include` lines name
pub fn locate_subckt(path: &Path, name: &str) -> Result<(PathBuf, Subckt)> {
    let mut searched = Vec::new();
    if let Some(found) = search_includes(path, name, 0, &mut searched)? {
        return Ok(found);
    }
    let files: Vec<String> = searched.iter().map(|p| p.display().to_string()).collect();
    bail!("no subcircuit {name} in {} or the files it includes ({})", path.display(), files.join(", "))
}

fn search_includes(path: &Path, name: &str, depth: usize, searched: &mut Vec<PathBuf>) -> Result<Option<(PathBuf, Subckt)>> {
    if depth > INCLUDE_DEPTH {
        bail!("{} lies more than {INCLUDE_DEPTH} .include lines deep", path.display());
    }
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    searched.push(path.to_path_buf());
    if let Ok(subckt) = Subckt::find(&text, name) {
        return Ok(Some((path.to_path_buf(), subckt)));
    }
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 2 || !words[0].eq_ignore_ascii_case(".include") {
            continue;
        }
        let named = Path::new(words[1].trim_matches(|c| c == '"' || c == '\''));
        let included = if named.is_absolute() {
            named.to_path_buf()
        } else {
            path.parent().unwrap_or(Path::new(".")).join(named)
        };
        if let Some(found) = search_includes(&included, name, depth + 1, searched)? {
            return Ok(Some(found));
        }
    }
    Ok(None)
}

/// Value of a simple attribute line `name : value;`
fn attribute(line: &str, name: &str) -> Option<Result<f64>> {
    let (key, rest) = line.trim().split_once(':')?;
    if key.trim() != name {
        return None;
    }
    let value = rest.trim().trim_end_matches(';').trim();
    Some(value.parse::<f64>().map_err(|_| anyhow::anyhow!("attribute {name} has the garbled value `{value}`")))
}

/// A number of the library header, which ends at the first cell group
pub fn header_number(text: &str, name: &str) -> Result<f64> {
    let header = text.find("cell (").map_or(text, |end| &text[..end]);
    if !header.trim_start().starts_with("library") {
        bail!("the Liberty text does not begin with a library group");
    }
    header
        .lines()
        .find_map(|line| attribute(line, name))
        .unwrap_or_else(|| bail!("the library header has no {name}"))
}

/// A number of one cell group, taken before the cell's first pin or pg_pin
pub fn cell_number(text: &str, cell: &str, name: &str) -> Result<f64> {
    let opening = format!("cell (\"{cell}\")");
    let start = text.find(&opening).with_context(|| format!("no cell {cell}"))?;
    let body = &text[start + opening.len()..];
    let end = ["pin (", "pg_pin (", "cell ("].iter().filter_map(|group| body.find(group)).min().unwrap_or(body.len());
    body[..end]
        .lines()
        .find_map(|line| attribute(line, name))
        .unwrap_or_else(|| bail!("cell {cell} has no {name}"))
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    P,
    N,
}

/// Polarity of a fet from its model name
pub fn polarity(model: &str) -> Option<Polarity> {
    let model = model.to_lowercase();
    if model.contains("pfet") {
        Some(Polarity::P)
    } else if model.contains("nfet") {
        Some(Polarity::N)
    } else {
        None
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    pub params: String,
}

impl Device {
    /// The device's SPICE line, with its newline
    pub fn line(&self) -> String {
        format!(
            "{} {} {} {} {} {} {}\n",
            self.name, self.drain, self.gate, self.source, self.bulk, self.model, self.params
        )
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// Voltage sources inside the subcircuit, such as an aged netlist's gate-series shifts, as written
    pub sources: Vec<String>,
}

impl Subckt {
    /// Parse the named subcircuit out of a SPICE file's text
    pub fn find(text: &str, name: &str) -> Result<Subckt> {
        let mut lines = Vec::new();
        let mut inside = false;
        for raw in text.lines() {
            let line = raw.trim();
            let lower = line.to_lowercase();
            let words: Vec<&str> = line.split_whitespace().collect();
            if !inside && lower.starts_with(".subckt") && words.get(1) == Some(&name) {
                inside = true;
            }
            if inside {
                if let Some(rest) = line.strip_prefix('+') {
                    match lines.last_mut() {
                        Some(last) => *last = format!("{last} {}", rest.trim()),
                        None => bail!("continuation before .subckt {name}"),
                    }
                } else if !line.is_empty() && !line.starts_with('*') {
                    lines.push(line.to_string());
                }
                if lower.starts_with(".ends") {
                    break;
                }
            }
        }
        if lines.is_empty() {
            bail!("no subcircuit {name}");
        }
        if !lines.last().unwrap().to_lowercase().starts_with(".ends") {
            bail!("subcircuit {name} has no .ends");
        }

        let header: Vec<&str> = lines[0].split_whitespace().collect();
        let ports = header[2..].iter().map(|s| s.to_string()).collect();
        let mut devices = Vec::new();
        let mut sources = Vec::new();
        for line in &lines[1..lines.len() - 1] {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words[0].to_lowercase().starts_with('v') && words.len() >= 4 {
                sources.push(line.clone());
                continue;
            }
            if !words[0].to_lowercase().starts_with('x') || words.len() < 6 {
                bail!("subcircuit {name}: unexpected line `{line}`");
            }
            devices.push(Device {
                name: words[0].to_string(),
                drain: words[1].to_string(),
                gate: words[2].to_string(),
                source: words[3].to_string(),
                bulk: words[4].to_string(),
                model: words[5].to_string(),
                params: words[6..].join(" "),
            });
        }
        Ok(Subckt { name: name.to_string(), ports, devices, sources })
    }

    /// Write the subcircuit back as SPICE text
    pub fn render(&self) -> String {
        let mut text = format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for source in &self.sources {
            text.push_str(&format!("{source}\n"));
        }
        for device in &self.devices {
            text.push_str(&device.line());
        }
        text.push_str(".ends\n");
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn subcircuits_are_found_through_includes() {
        eprintln!("kit: a subcircuit two includes deep, a missing one, and an include loop");
        let folder = std::env::temp_dir().join(format!("zigringvth-kit-includes-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("cells")).unwrap();
        std::fs::write(folder.join("top.spice"), "* top\n.include \"cells/list.spice\"\n").unwrap();
        std::fs::write(folder.join("cells/list.spice"), ".include inv.spice\n").unwrap();
        std::fs::write(folder.join("cells/inv.spice"), TEXT).unwrap();
        let (file, subckt) = locate_subckt(&folder.join("top.spice"), "inv").unwrap();
        assert_eq!(file, folder.join("cells/inv.spice"));
        assert_eq!(subckt.devices.len(), 2);

        let error = locate_subckt(&folder.join("top.spice"), "nokit_buf").unwrap_err().to_string();
        assert!(error.contains("no subcircuit nokit_buf") && error.contains("list.spice"), "{error}");

        std::fs::write(folder.join("loop.spice"), ".include loop.spice\n").unwrap();
        let error = locate_subckt(&folder.join("loop.spice"), "inv").unwrap_err().to_string();
        assert!(error.contains("deep"), "{error}");
        assert!(locate_subckt(&folder.join("absent.spice"), "inv").is_err());
    }

    const TEXT: &str = "* lib\n.subckt other A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n\
        .subckt inv A KAPWR VGND VNB VPB VPWR Y\nX0 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u\n+ l=150000u\n\
        X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n";

    #[test]
    fn subckt_is_parsed_with_continuations() {
        let cell = Subckt::find(TEXT, "inv").unwrap();
        assert_eq!(cell.ports, ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(cell.devices.len(), 2);
        assert_eq!(cell.devices[0].params, "w=840000u l=150000u");
        assert_eq!(cell.devices[1].gate, "A");
    }

    #[test]
    fn missing_or_cut_subckt_fails() {
        assert!(Subckt::find(TEXT, "nand2").is_err());
        assert!(Subckt::find(".subckt inv A Y\nX0 Y A 0 0 m w=1\n", "inv").is_err());
    }

    const LIBERTY: &str = "library (\"nokit_lib\") {\n    nom_voltage : 1.8000000000;\n    nom_temperature : 25.0;\n\
        cell (\"nokit_inv\") {\n        area : 3.7536000000;\n        pg_pin (\"VPWR\") {\n        }\n    }\n\
        cell (\"nokit_buf\") {\n        pin (\"A\") {\n            area : 9.0;\n        }\n    }\n}\n";

    #[test]
    fn header_and_cell_numbers_are_read() {
        eprintln!("kit: Liberty header and cell area");
        assert_eq!(header_number(LIBERTY, "nom_voltage").unwrap(), 1.8);
        assert_eq!(cell_number(LIBERTY, "nokit_inv", "area").unwrap(), 3.7536);
    }

    #[test]
    fn missing_or_garbled_liberty_numbers_fail() {
        eprintln!("kit: missing and garbled Liberty numbers");
        let error = format!("{:#}", header_number(LIBERTY, "nom_process").unwrap_err());
        assert!(error.contains("no nom_process"), "{error}");
        let garbled = LIBERTY.replace("1.8000000000", "1.8V");
        let error = format!("{:#}", header_number(&garbled, "nom_voltage").unwrap_err());
        assert!(error.contains("garbled"), "{error}");
        assert!(header_number("cell (\"x\") {}", "nom_voltage").is_err());
        assert!(header_number("", "nom_voltage").is_err());
        let error = format!("{:#}", cell_number(LIBERTY, "nokit_nand", "area").unwrap_err());
        assert!(error.contains("no cell nokit_nand"), "{error}");

        // an area inside a pin group is not the cell's
        let error = format!("{:#}", cell_number(LIBERTY, "nokit_buf", "area").unwrap_err());
        assert!(error.contains("has no area"), "{error}");
    }

    #[test]
    fn missing_kit_is_refused() {
        let error = Kit::at(Path::new("/nonexistent/nokit")).unwrap_err().to_string();
        assert!(error.contains("missing"), "{error}");
    }
}
