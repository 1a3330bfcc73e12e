// Cells as the characteriser sees them

use crate::charz::arc::{ArcKind, ArcPlan};
use crate::charz::function::{self, Expr, Sense};
use crate::charz::latch::{self, LatchPlan};
use crate::charz::netlist::{GateShift, Source};
use crate::charz::refine::Grid;
use crate::kit::liberty::{self as kit_liberty, KitLibrary};
use crate::kit::{Kit, Subckt};
use crate::sim::deck::render;
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const DC_TEMPLATE: &str = include_str!("../../decks/cell_dc.sp");
const ARC_TEMPLATE: &str = include_str!("../../decks/cell_arc.sp");
const LATCH_TEMPLATE: &str = include_str!("../../decks/latch.sp");

#[derive(Debug, Clone)]
pub struct CellPlan {
    pub kit: kit_liberty::Cell,
    pub subckt: Subckt,
    pub source: Source,
    pub netlist: PathBuf,
    /// The netlist as the decks name it, so that a build folder at another path hits the same cache entries. A plan
    /// from `plans` gives its state and file name (tt/NAME.spice), and any other plan the name of the file's folder
    /// and the file name.
    pub netlist_label: String,
    pub output: String,
    pub function: Expr,
    pub arcs: Vec<ArcPlan>,
    /// Deck node of every subcircuit port
    pub nodes: Vec<String>,
    /// Supply sources as (node, volts); grounded pins have none
    pub supplies: Vec<(String, f64)>,
    /// High level of each signal pin, from its related power pin
    pub levels: BTreeMap<String, f64>,
    /// Latch group, enable and constraint grids of a level-sensitive cell
    pub latch: Option<LatchPlan>,
}

impl CellPlan {
    /// Join the kit's Liberty view of a cell with its netlist
    pub fn new(library: &KitLibrary, name: &str, subckt: Subckt, source: Source, netlist: &Path) -> Result<CellPlan> {
        let kit = library.cell(name)?;
        let outputs = kit.outputs();
        if outputs.len() != 1 {
            bail!("cell {name} has {} outputs; the characteriser takes one", outputs.len());
        }
        let output = outputs[0].name.clone();
        let text = outputs[0].function.clone().ok_or_else(|| anyhow!("output {name}/{output} has no function"))?;
        let latch = match &kit.latch {
            Some(group) => Some(latch::plan(&kit, group, &output, &text)?),
            None => None,
        };

        // A latch is judged open, where the output follows the data
        let function = match &latch {
            Some(latch) => Expr::Pin(latch.data.clone()),
            None => Expr::parse(&text)?,
        };

        // Map ports to nodes and supplies
        let mut nodes = Vec::new();
        let mut supplies = Vec::new();
        let mut pg_volts = BTreeMap::new();
        for pg in &kit.pg_pins {
            pg_volts.insert(pg.name.clone(), library.voltage(&pg.voltage_name)?);
        }
        for port in &subckt.ports {
            if let Some(&volts) = pg_volts.get(port) {
                if volts == 0.0 {
                    nodes.push("0".to_string());
                } else {
                    let node = port.to_lowercase();
                    supplies.push((node.clone(), volts));
                    nodes.push(node);
                }
            } else if kit.pins.iter().any(|p| &p.name == port) {
                nodes.push(port.to_lowercase());
            } else {
                bail!("port {port} of the {name} netlist is neither a pin nor a pg_pin of its Liberty cell");
            }
        }
        for pin in kit.pins.iter().map(|p| &p.name).chain(kit.pg_pins.iter().map(|p| &p.name)) {
            if !subckt.ports.contains(pin) {
                bail!("the {name} netlist has no port {pin}");
            }
        }
        let mut levels = BTreeMap::new();
        for pin in &kit.pins {
            let volts = pg_volts
                .get(&pin.related_power_pin)
                .ok_or_else(|| anyhow!("pin {name}/{} names no pg_pin as related_power_pin", pin.name))?;
            levels.insert(pin.name.clone(), *volts);
        }

        let arcs = match &latch {
            Some(latch) => latch::arcs(&kit, latch, &output)?,
            None => arcs(&kit, &output, &function)?,
        };
        Ok(CellPlan {
            kit,
            subckt,
            source,
            netlist: netlist.to_path_buf(),
            netlist_label: label(netlist),
            output,
            function,
            arcs,
            nodes,
            supplies,
            levels,
            latch,
        })
    }

    pub fn name(&self) -> &str {
        &self.kit.name
    }

    pub fn inputs(&self) -> Vec<String> {
        self.kit.inputs().iter().map(|p| p.name.clone()).collect()
    }

    pub fn level(&self, pin: &str) -> Result<f64> {
        self.levels.get(pin).copied().ok_or_else(|| anyhow!("cell {} has no pin {pin}", self.name()))
    }

    /// The netlist file's text, pasted into the decks so that a copy of the project in another folder hits the same cache entries
    fn netlist_text(&self) -> Result<String> {
        std::fs::read_to_string(&self.netlist).with_context(|| format!("reading {}", self.netlist.display()))
    }

    fn supply_lines(&self) -> String {
        self.supplies.iter().map(|(node, volts)| format!("V{node} {node} 0 dc {volts}\n")).collect()
    }

    fn instance(&self) -> String {
        format!("Xdut {} {}", self.nodes.join(" "), self.name())
    }

    /// Vector name of a latch's storage node: a node inside the instance, or the deck node of a port
    pub fn storage_vector(&self) -> Result<String> {
        let node = latch::storage_node(&self.subckt, &self.output)?;
        match self.subckt.ports.iter().position(|port| *port == node) {
            Some(index) => Ok(self.nodes[index].to_lowercase()),
            None => Ok(format!("xdut.{}", node.to_lowercase())),
        }
    }

    /// Deck with a DC source on every input
    pub fn dc_deck(&self, kit: &Kit) -> Result<String> {
        let inputs: String = self.inputs().iter().map(|p| format!("V{} {} 0 dc 0\n", p.to_lowercase(), p.to_lowercase())).collect();
        render(
            DC_TEMPLATE,
            &[
                ("cell", self.name().to_string()),
                ("models", kit.include_lines()),
                ("path", self.netlist_label.clone()),
                ("netlist", self.netlist_text()?),
                ("supplies", self.supply_lines()),
                ("inputs", inputs),
                ("instance", self.instance()),
            ],
        )
    }

    /// Deck with a pulse source on the arc's input and its side inputs held
    pub fn arc_deck(&self, kit: &Kit, arc: &ArcPlan) -> Result<String> {
        let mut side = String::new();
        for (pin, high) in &arc.side {
            let volts = if *high { self.level(pin)? } else { 0.0 };
            side.push_str(&format!("V{} {} 0 dc {volts}\n", pin.to_lowercase(), pin.to_lowercase()));
        }
        render(
            ARC_TEMPLATE,
            &[
                ("cell", self.name().to_string()),
                ("arc", arc.name()),
                ("side", arc.side_text()),
                ("models", kit.include_lines()),
                ("path", self.netlist_label.clone()),
                ("netlist", self.netlist_text()?),
                ("supplies", self.supply_lines()),
                ("input", arc.related.to_lowercase()),
                ("swing", self.level(&arc.related)?.to_string()),
                ("side_inputs", side),
                ("instance", self.instance()),
                ("output", arc.output.to_lowercase()),
            ],
        )
    }
}

impl CellPlan {
    /// Deck with piecewise-linear sources on a latch's data and enable
    pub fn latch_deck(&self, kit: &Kit, latch: &LatchPlan) -> Result<String> {
        render(
            LATCH_TEMPLATE,
            &[
                ("cell", self.name().to_string()),
                ("models", kit.include_lines()),
                ("path", self.netlist_label.clone()),
                ("netlist", self.netlist_text()?),
                ("supplies", self.supply_lines()),
                ("data", latch.data.to_lowercase()),
                ("enable", latch.enable.to_lowercase()),
                ("instance", self.instance()),
                ("output", self.output.to_lowercase()),
                ("storage", self.storage_vector()?),
            ],
        )
    }
}

/// Combinational arcs of the kit's cell, each with its one switching side state
fn arcs(kit: &kit_liberty::Cell, output: &str, function: &Expr) -> Result<Vec<ArcPlan>> {
    let inputs: Vec<String> = kit.inputs().iter().map(|p| p.name.clone()).collect();
    let mut plans = Vec::new();
    for arc in kit.arcs.iter().filter(|a| a.pin == output && a.timing_type == "combinational") {
        let others: Vec<String> = inputs.iter().filter(|p| **p != arc.related_pin).cloned().collect();
        let mut switching = Vec::new();
        for side in function::states(&others) {
            let sense = function::sense(function, &arc.related_pin, &side)?;
            if sense != Sense::None {
                switching.push((side, sense));
            }
        }
        let (side, sense) = match switching.len() {
            1 => switching.remove(0),
            0 => bail!("{} never switches {output} from {}", kit.name, arc.related_pin),
            n => bail!("{}: {} switches {output} in {n} side states; the characteriser takes one", kit.name, arc.related_pin),
        };
        let plan = ArcPlan {
            related: arc.related_pin.clone(),
            output: output.to_string(),
            side,
            sense,
            kind: ArcKind::Combinational,
            grid: Grid { index_1: arc.index_1.clone(), index_2: arc.index_2.clone() },
        };
        if let Some(kit_sense) = &arc.timing_sense
            && kit_sense != plan.timing_sense()
        {
            bail!("{} {}: the function gives {} but the kit's Liberty says {kit_sense}", kit.name, plan.name(), plan.timing_sense());
        }
        if plan.grid.index_1.len() < 2 || plan.grid.index_2.len() < 2 {
            bail!("{} {}: the kit's tables have no two-axis index grid", kit.name, plan.name());
        }
        plans.push(plan);
    }
    if plans.is_empty() {
        bail!("cell {} has no combinational arc to {output}", kit.name);
    }
    Ok(plans)
}

/// Folder name and file name of a netlist, or the file name alone where the path has no folder
fn label(path: &Path) -> String {
    let file = path.file_name().map_or_else(|| path.display().to_string(), |name| name.to_string_lossy().into_owned());
    match path.parent().and_then(Path::file_name) {
        Some(folder) => format!("{}/{file}", folder.to_string_lossy()),
        None => file,
    }
}

/// Build every cell's plan and write its netlist file for one state
pub fn plans(
    kit: &Kit,
    library: &KitLibrary,
    cells: &[(String, Source)],
    folder: &Path,
    state: &str,
    shift: GateShift,
) -> Result<Vec<CellPlan>> {
    let mut plans = Vec::new();
    for (name, source) in cells {
        let subckt = crate::charz::netlist::subckt(kit, name, *source).with_context(|| format!("netlist of {name}"))?;
        let path = crate::charz::netlist::write(folder, &subckt, *source, state, shift)
            .with_context(|| format!("netlist of {name} for the {state} state"))?;
        let mut plan = CellPlan::new(library, name, subckt, *source, &path).with_context(|| format!("cell {name}"))?;

        // Name the netlist by its state, wherever the build folder lies
        if let Some(file) = path.file_name() {
            plan.netlist_label = label(&Path::new(state).join(file));
        }
        plans.push(plan);
    }
    Ok(plans)
}
