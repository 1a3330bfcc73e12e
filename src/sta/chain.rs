// Inverter chain timing

use crate::report;
use anyhow::{Context, Result};
use std::path::Path;

/// The chain's cell, stage count, input slew in ns and output load in pF
pub const CELL: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
pub const STAGES: usize = 6;
pub const SLEW: f64 = 1.0;
pub const LOAD: f64 = 0.05;

/// Latest (max) and earliest (min) arrival at the chain's output for each input edge, in ns
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Arrivals {
    pub rise_late: f64,
    pub rise_early: f64,
    pub fall_late: f64,
    pub fall_early: f64,
}

/// The chain's Verilog netlist
fn verilog() -> String {
    let mut text = String::from("module inverter_chain (a, y);\n  input a;\n  output y;\n");
    let net = |k: usize| match k {
        0 => "a".to_string(),
        k if k == STAGES => "y".to_string(),
        k => format!("n{k}"),
    };
    for stage in 1..=STAGES {
        if stage < STAGES {
            text.push_str(&format!("  wire {};\n", net(stage)));
        }
        text.push_str(&format!("  {CELL} stage{stage} (.A({}), .Y({}));\n", net(stage - 1), net(stage)));
    }
    text.push_str("endmodule\n");
    text
}

fn report_lines(label: &str, edge: &str, delay: &str) -> String {
    format!(
        "puts \"###{label}\"\nreport_checks -unconstrained -path_delay {delay} -{edge}_from [get_ports a] -to [get_ports y] -digits 6\n"
    )
}

/// Time the chain with a library, and with a derate script sourced after it if one is given
pub fn time(library: &Path, script: Option<&Path>, folder: &Path, name: &str) -> Result<Arrivals> {
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    let netlist = folder.join("inverter_chain.v");
    std::fs::write(&netlist, verilog()).with_context(|| format!("writing {}", netlist.display()))?;
    let absolute = |path: &Path| std::path::absolute(path).with_context(|| format!("locating {}", path.display()));

    // Write the commands
    let mut commands = format!(
        "read_liberty {}\nread_verilog {}\nlink_design inverter_chain\n\
         set_input_transition {SLEW} [get_ports a]\nset_load {LOAD} [get_ports y]\n",
        absolute(library)?.display(),
        absolute(&netlist)?.display()
    );
    if let Some(script) = script {
        commands.push_str(&format!("source {}\n", absolute(script)?.display()));
    }
    for (label, edge, delay) in
        [("rise late", "rise", "max"), ("rise early", "rise", "min"), ("fall late", "fall", "max"), ("fall early", "fall", "min")]
    {
        commands.push_str(&report_lines(label, edge, delay));
    }
    let path = folder.join(format!("{name}.tcl"));
    std::fs::write(&path, commands).with_context(|| format!("writing {}", path.display()))?;

    // Run sta and read the four arrivals
    let printed = super::run(&path, super::TIME_LIMIT)?;
    let read = |label: &str| super::arrival(&printed, label).with_context(|| format!("in {}", path.display()));
    Ok(Arrivals {
        rise_late: read("rise late")?,
        rise_early: read("rise early")?,
        fall_late: read("fall late")?,
        fall_early: read("fall early")?,
    })
}

/// The chain at one state: the aged library, and the fresh library with each script
#[derive(Debug, Clone, PartialEq)]
pub struct StateChain {
    pub state: String,
    pub aged: Arrivals,
    pub bound: Arrivals,
    pub fitted: Arrivals,
}

fn percent(script: f64, aged: f64) -> String {
    format!("{:+.2}", (script / aged - 1.0) * 100.0)
}

/// Section of reports/derates.md
pub fn section(fresh: &Arrivals, states: &[StateChain]) -> String {
    let mut text = format!(
        "\n## Inverter chain in OpenSTA\n\n\
         A chain of {STAGES} {CELL} with a {SLEW} ns input slew and a {LOAD} pF load on its output is timed by OpenSTA \
         with each aged library, and with the fresh library and each script. \
         Each script's arrival is given against the aged library's, as the latest arrival (-late) and the earliest (-early). \
         A positive late figure and a negative early figure are pessimistic. \
         With the fresh library a rising input arrives at {:.1} ps and a falling input at {:.1} ps.\n\n",
        fresh.rise_late * 1e3,
        fresh.fall_late * 1e3
    );
    let mut lines = Vec::new();
    for chain in states {
        for (input, aged_late, aged_early, bound_late, bound_early, fitted_late, fitted_early) in [
            ("rising", chain.aged.rise_late, chain.aged.rise_early, chain.bound.rise_late, chain.bound.rise_early, chain.fitted.rise_late, chain.fitted.rise_early),
            ("falling", chain.aged.fall_late, chain.aged.fall_early, chain.bound.fall_late, chain.bound.fall_early, chain.fitted.fall_late, chain.fitted.fall_early),
        ] {
            lines.push(vec![
                chain.state.clone(),
                input.to_string(),
                format!("{:.1} / {:.1}", aged_late * 1e3, aged_early * 1e3),
                format!("{} / {}", percent(bound_late, aged_late), percent(bound_early, aged_early)),
                format!("{} / {}", percent(fitted_late, aged_late), percent(fitted_early, aged_early)),
            ]);
        }
    }
    text.push_str(&report::table(
        &["state", "input", "aged library, late / early (ps)", "bound, late / early (%)", "fitted, late / early (%)"],
        &lines,
    ));
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn netlist_chains_six_stages() {
        let text = verilog();
        eprintln!("{text}");
        assert_eq!(text.matches(CELL).count(), STAGES);
        assert!(text.contains("stage1 (.A(a), .Y(n1));") && text.contains("stage6 (.A(n5), .Y(y));"), "{text}");
    }

    #[test]
    fn section_by_hand() {
        eprintln!("sta chain: 550 ps against 500 ps is +10.00 %, 490 ps against 500 ps is -2.00 %");
        let at = |late: f64, early: f64| Arrivals { rise_late: late, rise_early: early, fall_late: late, fall_early: early };
        let chain = StateChain { state: "age_1e7s".into(), aged: at(0.5, 0.5), bound: at(0.55, 0.49), fitted: at(0.495, 0.505) };
        let text = section(&at(0.48, 0.48), &[chain]);
        assert!(text.contains("| age_1e7s | rising | 500.0 / 500.0 | +10.00 / -2.00 | -1.00 / +1.00 |"), "{text}");
        assert!(text.contains("a rising input arrives at 480.0 ps"), "{text}");
    }
}
