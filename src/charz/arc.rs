// Delay arcs

use crate::charz::function::Sense;
use crate::charz::refine::Grid;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Liberty timing_type of a delay arc
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum ArcKind {
    Combinational,
    /// The output follows the data when the enable rises, as a latch opens
    RisingEdge,
}

impl ArcKind {
    pub fn timing_type(self) -> &'static str {
        match self {
            ArcKind::Combinational => "combinational",
            ArcKind::RisingEdge => "rising_edge",
        }
    }
}

/// A delay arc with the side inputs that let it switch
#[derive(Debug, Clone, PartialEq)]
pub struct ArcPlan {
    pub related: String,
    pub output: String,
    pub side: BTreeMap<String, bool>,
    pub sense: Sense,
    pub kind: ArcKind,
    pub grid: Grid,
}

impl ArcPlan {
    pub fn timing_type(&self) -> &'static str {
        self.kind.timing_type()
    }

    pub fn timing_sense(&self) -> &'static str {
        match self.sense {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::None => "non_unate",
        }
    }

    pub fn name(&self) -> String {
        format!("{}->{}", self.related, self.output)
    }

    pub fn side_text(&self) -> String {
        if self.side.is_empty() {
            return "no side inputs".to_string();
        }
        self.side.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect::<Vec<_>>().join(" ")
    }
}
