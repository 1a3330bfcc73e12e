// Ring readings at the ageing states

use crate::config::AgeingState;
use crate::monitor::accept::read_row;
use crate::monitor::calibration::{Calibration, Half};
use crate::monitor::states::State;
use crate::setup::Setup;
use anyhow::{Result, bail};

/// The rings of one ageing state read against the committed calibration
#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    /// The state whose shifts were applied to the rings
    pub applied: AgeingState,
    pub periods: [f64; 3],
    pub single: Result<State, String>,
    pub half: Half,
    /// The split fit's shifts, which the inferred libraries are characterised at
    pub split: State,
}

impl Reading {
    /// The applied state's name and stress time with the split fit's shifts
    pub fn inferred(&self) -> AgeingState {
        AgeingState { dvtp: self.split.dvtp, dvtn: self.split.dvtn, ..self.applied.clone() }
    }
}

/// Keep both fits of one state; a state that the split fit cannot read has no inferred shifts
pub fn reading(
    applied: &AgeingState,
    periods: [f64; 3],
    (single, split): (Result<State, String>, Result<(Half, State), String>),
) -> Result<Reading> {
    let (half, split) = match split {
        Ok(pair) => pair,
        Err(error) => bail!("the split fit cannot read the rings of {}: {error}", applied.name),
    };
    Ok(Reading { applied: applied.clone(), periods, single, half, split })
}

/// Simulate the three rings at every ageing state of the configuration and read them with both fits
pub fn read(setup: &Setup) -> Result<Vec<Reading>> {
    let path = setup.calibration_path(None);
    let calibration = Calibration::read(&path)?;
    let plan = setup.plan()?;
    if calibration.geometry != plan.geometry {
        bail!(
            "the calibration {} is for {:?}, the configuration asks for {:?}",
            path.display(),
            calibration.geometry,
            plan.geometry
        );
    }

    let states = setup.config.ageing_states();
    let shifts: Vec<State> = states.iter().map(|s| State { dvtp: s.dvtp, dvtn: s.dvtn }).collect();
    let periods = plan.periods(&setup.pool, "rings at the ageing states", &shifts)?;
    states
        .iter()
        .zip(periods)
        .map(|(state, periods)| reading(state, periods, read_row(&calibration, plan.geometry.stages, periods)))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn applied() -> AgeingState {
        AgeingState { name: "age_1e7s".into(), seconds: 1e7, dvtp: 0.02936, dvtn: 0.0 }
    }

    #[test]
    fn the_split_fit_gives_the_inferred_state() {
        eprintln!("inferred rings: the split fit's shifts under the applied state's name and time");
        let single = Ok(State { dvtp: 0.0288, dvtn: 0.0003 });
        let split = Ok((Half::Upper, State { dvtp: 0.0295, dvtn: -0.00004 }));
        let reading = reading(&applied(), [1.0, 2.0, 3.0], (single, split)).unwrap();
        let inferred = reading.inferred();
        assert_eq!((inferred.name.as_str(), inferred.seconds), ("age_1e7s", 1e7));
        assert_eq!((inferred.dvtp, inferred.dvtn), (0.0295, -0.00004));
        assert_eq!(reading.single.unwrap().dvtp, 0.0288);
    }

    #[test]
    fn a_state_the_split_fit_cannot_read_is_refused() {
        eprintln!("inferred rings: no default shift for an unread state");
        let single = Ok(State { dvtp: 0.0288, dvtn: 0.0003 });
        let error = reading(&applied(), [1.0; 3], (single, Err("no half".into()))).unwrap_err().to_string();
        assert!(error.contains("age_1e7s") && error.contains("no half"), "{error}");
    }
}
