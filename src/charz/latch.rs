// Latch setup, hold and pulse width

use crate::charz::refine::Grid;
use crate::charz::table::Table;
use serde::{Deserialize, Serialize};

/// The latch of a level-sensitive cell as the characteriser sees it
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LatchPlan {
    /// State variables of the latch group, such as IQ and IQ_N
    pub variables: (String, String),
    pub data: String,
    pub enable: String,
    /// Constraint grid: index_1 the enable slew, index_2 the data slew, in ns
    pub constraint_grid: Grid,
    /// Enable slews of the pulse-width table, in ns
    pub pulse_slews: Vec<f64>,
    /// Output load during the constraint searches, in pF
    pub load: f64,
}

/// Setup or hold of the data against the closing (falling) enable
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum ConstraintKind {
    Setup,
    Hold,
}

impl ConstraintKind {
    pub fn timing_type(self) -> &'static str {
        match self {
            ConstraintKind::Setup => "setup_falling",
            ConstraintKind::Hold => "hold_falling",
        }
    }
}

/// One constraint table: signed offsets in ns from the enable's 50 % crossing to the data's
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ConstraintTable {
    pub kind: ConstraintKind,
    /// The data rises (rise_constraint) or falls (fall_constraint)
    pub data_rises: bool,
    /// index_1 the enable slew, index_2 the data slew
    pub table: Table,
    /// At each point, row-major as the table: the push-out of the later delay in percent (setup), or the
    /// output's largest excursion from its stored rail in percent of the swing (hold)
    pub figure_pct: Vec<f64>,
}

impl ConstraintTable {
    /// rise_constraint or fall_constraint
    pub fn group(&self) -> &'static str {
        if self.data_rises { "rise_constraint" } else { "fall_constraint" }
    }
}

/// Shortest enable high pulse, in ns, at each enable slew
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PulseWidth {
    pub slews: Vec<f64>,
    /// The greater of the two data values' widths
    pub values: Vec<f64>,
    /// Push-out of the enable-to-output delay at the written width, in percent
    pub pushout_pct: Vec<f64>,
    /// Which data value set the width: true where the output rises
    pub output_rises: Vec<bool>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LatchTables {
    pub plan: LatchPlan,
    /// Setup rising and falling, then hold rising and falling
    pub constraints: Vec<ConstraintTable>,
    pub pulse_width: PulseWidth,
}
