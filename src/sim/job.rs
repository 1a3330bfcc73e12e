// Job kinds

use crate::sim::edge::{self, EdgeRequest, EdgeResult};
use crate::sim::period::{self, PeriodRequest, PeriodResult};
use crate::sim::probe::{self, ProbeRequest, ProbeResult, Run};
use crate::sim::session::Session;
use anyhow::{Result, anyhow};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(tag = "kind", rename_all = "snake_case")]
pub enum Measure {
    Period(PeriodRequest),
    Edge(EdgeRequest),
    Probe(ProbeRequest),
    /// Transients run one after the other on the loaded deck, each read by its own probes
    Runs { runs: Vec<Run> },
    Vectors { analysis: String, vectors: Vec<String> },
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(tag = "kind", rename_all = "snake_case")]
pub enum Outcome {
    Period(PeriodResult),
    Edge(EdgeResult),
    Probe(ProbeResult),
    Runs { results: Vec<ProbeResult> },
    Vectors { values: BTreeMap<String, Vec<f64>> },
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Job {
    pub label: String,
    pub deck: String,
    pub alters: Vec<String>,
    pub measure: Measure,
}

impl Outcome {
    pub fn period(&self) -> Result<&PeriodResult> {
        match self {
            Outcome::Period(result) => Ok(result),
            other => Err(anyhow!("expected a period result, got {other:?}")),
        }
    }

    pub fn edge(&self) -> Result<&EdgeResult> {
        match self {
            Outcome::Edge(result) => Ok(result),
            other => Err(anyhow!("expected an edge result, got {other:?}")),
        }
    }

    pub fn probe(&self) -> Result<&ProbeResult> {
        match self {
            Outcome::Probe(result) => Ok(result),
            other => Err(anyhow!("expected probe values, got {other:?}")),
        }
    }

    pub fn runs(&self) -> Result<&[ProbeResult]> {
        match self {
            Outcome::Runs { results } => Ok(results),
            other => Err(anyhow!("expected the probe values of several runs, got {other:?}")),
        }
    }

    pub fn vectors(&self) -> Result<&BTreeMap<String, Vec<f64>>> {
        match self {
            Outcome::Vectors { values } => Ok(values),
            other => Err(anyhow!("expected vectors, got {other:?}")),
        }
    }
}

/// Run one job in this process's ngspice
pub fn execute(session: &Session, loaded: &mut Option<String>, job: &Job) -> Result<Outcome> {
    if loaded.as_deref() != Some(job.deck.as_str()) {
        *loaded = None;
        session.load(&job.deck)?;
        *loaded = Some(job.deck.clone());
    }
    for alter in &job.alters {
        session.command(alter)?;
    }
    let outcome = match &job.measure {
        Measure::Period(request) => Outcome::Period(period::measure(session, request)?),
        Measure::Edge(request) => Outcome::Edge(edge::measure(session, request)?),
        Measure::Probe(request) => Outcome::Probe(probe::measure(session, request)?),
        Measure::Runs { runs } => {
            let mut results = Vec::new();
            for run in runs {
                for alter in &run.alters {
                    session.command(alter)?;
                }
                results.push(probe::measure(session, &run.request)?);
                session.command("destroy all")?;
            }
            Outcome::Runs { results }
        }
        Measure::Vectors { analysis, vectors } => {
            session.run(analysis)?;
            let mut values = BTreeMap::new();
            for name in vectors {
                values.insert(name.clone(), session.vector(name)?);
            }
            Outcome::Vectors { values }
        }
    };
    session.command("destroy all")?;
    Ok(outcome)
}

