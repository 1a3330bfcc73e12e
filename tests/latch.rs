// Isolation latch: stored states, constraint searches and their errors

mod common;

use common::{kit, pool, scratch};
use std::path::Path;
use zigringvth::charz::cell::{self, CellPlan};
use zigringvth::charz::constraint::{self, Mode, Point, Sequence};
use zigringvth::charz::logic;
use zigringvth::charz::netlist::{GateShift, Source};
use zigringvth::kit::liberty::KitLibrary;
use zigringvth::kit::{Kit, Subckt};
use zigringvth::liberty::{latch_bench, lpflow};

const LATCH: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

fn latch_plan(kit: &Kit, library: &KitLibrary, folder: &Path) -> CellPlan {
    let cells = [(LATCH.to_string(), Source::KitSpice)];
    let mut plans = cell::plans(kit, library, &cells, folder, lpflow::FRESH_STATE, GateShift::FRESH).unwrap();
    plans.remove(0)
}

#[test]
fn latch_passes_the_logic_check_open_and_stored() {
    let (kit, library) = kit();
    let folder = scratch("latch", "logic");
    let pool = pool(2, &folder);
    let plan = latch_plan(&kit, &library, &folder);
    eprintln!("latch: DC logic check with the latch open, and the stored states after the data moves");
    let results = logic::check(&kit, &library.header, &pool, &plan).unwrap();
    for result in &results {
        eprintln!("  {}: Q at {:.4} V, expected {}", result.describe(), result.volts, u8::from(result.expected));
    }
    assert_eq!(results.len(), 4);
    assert_eq!(results.iter().filter(|r| r.stored.is_some()).count(), 2);
    assert!(results.iter().any(|r| r.stored == Some(true) && r.describe() == "D=0 SLEEP_B=0 after storing 1"));
}

#[test]
fn hold_of_falling_data_is_negative_with_a_fast_enable_and_slow_data() {
    let (kit, library) = kit();
    let folder = scratch("latch", "negative-hold");
    let pool = pool(2, &folder);
    let plan = latch_plan(&kit, &library, &folder);
    let latch = plan.latch.as_ref().unwrap();

    // Falling D at SLEEP_B 10 ps and D 500 ps, where the kit's own hold is -0.35 ns
    let point = Point { sequence: Sequence::Hold { data_rises: false }, enable_slew: 0.01, data_slew: 0.5 };
    eprintln!("latch: {}", point.describe(latch));
    let windows = [(point, point.window(&library.header))];
    let found = constraint::search(&kit, &library.header, &pool, &plan, latch, &windows, Mode::Fast).unwrap();
    let hold = &found[0];
    eprintln!(
        "  hold {:.4} ns after {} runs, Q within {:.2} % of its rail there",
        hold.value,
        hold.runs,
        hold.figure_pct
    );
    assert!(hold.value < 0.0, "hold {} ns is not negative", hold.value);
    assert!(hold.figure_pct <= 10.0);
}

#[test]
fn a_latch_whose_output_never_moves_is_refused_at_the_named_point() {
    let (kit, library) = kit();
    let folder = scratch("latch", "stuck");
    let pool = pool(2, &folder);
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/latch_stuck.spice");
    let text = std::fs::read_to_string(&path).unwrap();
    let subckt = Subckt::find(&text, LATCH).unwrap();
    let plan = CellPlan::new(&library, LATCH, subckt, Source::KitSpice, &path).unwrap();
    let latch = plan.latch.as_ref().unwrap();

    // Setup: the output never follows the data, even with the data settled long before
    let setup = Point { sequence: Sequence::Setup { data_rises: true }, enable_slew: 0.5, data_slew: 0.01 };
    eprintln!("latch: {} on {}", setup.describe(latch), path.display());
    let windows = [(setup, setup.window(&library.header))];
    let error = constraint::search(&kit, &library.header, &pool, &plan, latch, &windows, Mode::Fast).unwrap_err();
    let error = format!("{error:#}");
    eprintln!("  {error}");
    assert!(error.contains("setup of rising D at SLEEP_B 0.5 ns, D 0.01 ns"), "{error}");
    assert!(error.contains("never switches"), "{error}");

    // Hold: its runs end by the settling of the setup with D settled long before, which never comes
    let hold = Point { sequence: Sequence::Hold { data_rises: true }, enable_slew: 0.01, data_slew: 1.5 };
    eprintln!("latch: {} on {}", hold.describe(latch), path.display());
    let windows = [(hold, hold.window(&library.header))];
    let error = constraint::search(&kit, &library.header, &pool, &plan, latch, &windows, Mode::Fast).unwrap_err();
    let error = format!("{error:#}");
    eprintln!("  {error}");
    assert!(error.contains("hold of rising D at SLEEP_B 0.01 ns, D 1.5 ns: the reference run"), "{error}");
    assert!(error.contains("never switches"), "{error}");
}

#[test]
fn a_narrow_window_must_bracket() {
    let (kit, library) = kit();
    let folder = scratch("latch", "narrow");
    let pool = pool(2, &folder);
    let cells = [(LATCH.to_string(), Source::KitSpice)];
    let shift = GateShift { dvtp: 0.052, dvtn: 0.0 };
    let plan = cell::plans(&kit, &library, &cells, &folder, "age_3p15e8s", shift).unwrap().remove(0);
    let latch = plan.latch.as_ref().unwrap();
    let setup = Point { sequence: Sequence::Setup { data_rises: true }, enable_slew: 0.5, data_slew: 0.5 };
    let point = Point { sequence: Sequence::Hold { data_rises: false }, enable_slew: 0.01, data_slew: 0.5 };

    // Search the aged latch over the whole window, then over a narrow one around that value; a setup is judged
    // against the run with D settled long before, in a narrow window as in the whole one
    let mut centre = 0.0;
    for point in [setup, point] {
        eprintln!("latch: {} at dVtp = 52 mV, whole window and a window of 0.1 ns either side", point.describe(latch));
        let whole = [(point, point.window(&library.header))];
        let found = constraint::search(&kit, &library.header, &pool, &plan, latch, &whole, Mode::Fast).unwrap();
        centre = found[0].value;
        let narrow = [(point, (centre - constraint::NARROW, centre + constraint::NARROW))];
        let near = constraint::search(&kit, &library.header, &pool, &plan, latch, &narrow, Mode::Fast).unwrap();
        eprintln!(
            "  whole window {:.4} ns in {} runs, narrow window {:.4} ns in {} runs",
            centre,
            found[0].runs,
            near[0].value,
            near[0].runs
        );
        assert!((near[0].value - centre).abs() <= 2.0 * constraint::RESOLUTION, "{} against {centre}", near[0].value);
        assert!(near[0].runs < found[0].runs);
    }

    // A narrow window that misses the edge on either side fails with the point named
    for (away, says) in [(-0.3, "fails even at"), (0.3, "passes already")] {
        let window = [(point, (centre + away - constraint::NARROW, centre + away + constraint::NARROW))];
        let error = constraint::search(&kit, &library.header, &pool, &plan, latch, &window, Mode::Fast).unwrap_err();
        let error = format!("{error:#}");
        eprintln!("  {away:+} ns away: {error}");
        assert!(error.contains("hold of falling D at SLEEP_B 0.01 ns, D 0.5 ns"), "{error}");
        assert!(error.contains("does not bracket") && error.contains(says), "{error}");
    }
}

#[test]
fn a_found_setup_settles_by_the_benchs_own_measurement() {
    let (kit, library) = kit();
    let folder = scratch("latch", "settling");
    let pool = pool(2, &folder);
    let plan = latch_plan(&kit, &library, &folder);
    let latch = plan.latch.as_ref().unwrap();

    // Falling D at the fastest slews, where Q crosses 50 % in time just before the data is lost but settles late
    let point = Point { sequence: Sequence::Setup { data_rises: false }, enable_slew: 0.01, data_slew: 0.01 };
    eprintln!("latch: {} searched by the characteriser, then judged by the bench", point.describe(latch));
    let windows = [(point, point.window(&library.header))];
    let found = constraint::search(&kit, &library.header, &pool, &plan, latch, &windows, Mode::Fast).unwrap();
    let setup = found[0].value;
    eprintln!("  setup {setup:.4} ns after {} runs, figure {:.2} %", found[0].runs, found[0].figure_pct);

    let checked = latch_bench::judge_points(&kit, &library.header, &pool, &plan, &[(point, setup)]).unwrap();
    let item = &checked[0];
    eprintln!(
        "  bench: delay push-out {:?} %, settling push-out {:?} %, passes {}",
        item.delay_pushout_pct, item.settling_pushout_pct, item.passes
    );
    assert!(
        item.passes,
        "the bench's own measurement fails the setup of {setup:.4} ns that the characteriser found: delay push-out \
         {:?} %, settling push-out {:?} %",
        item.delay_pushout_pct,
        item.settling_pushout_pct
    );
}
