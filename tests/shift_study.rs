// Shift-method study against ngspice

use zigringvth::kit::Kit;
use zigringvth::monitor::shift_study::{self as study, LIMIT, Method};
use zigringvth::sim::pool::Pool;

#[test]
fn gate_series_source_moves_the_threshold_by_the_shift() {
    let folder = std::env::temp_dir().join(format!("zigringvth-it-shift-study-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();

    // SAFETY: set before any worker starts, to the same value in every test
    unsafe { std::env::set_var("ZIGRINGVTH_EXE", env!("CARGO_BIN_EXE_zigringvth")) };
    let pool = Pool::new(4, None, &folder).unwrap();
    let kit = Kit::locate().unwrap();

    eprintln!("shift study: 12 Id-Vg sweeps of pfet_01v8_hvt and nfet_01v8");
    let result = study::run(&kit, &pool).unwrap();
    for kit_value in &result.kit_delvto {
        eprintln!("  kit delvto of {}: {:+.4} mV", kit_value.transistor.name(), kit_value.value * 1e3);
    }
    for worst in &result.worst {
        eprintln!(
            "  {:<18} {:<13} |Vds| {:.2} V {:<16} worst {:+.3e} mV at {:+.0} mV",
            worst.method.name(),
            worst.transistor.name(),
            worst.drain,
            worst.extraction.name(),
            worst.error * 1e3,
            worst.shift * 1e3
        );
    }
    for method in study::METHODS {
        eprintln!("  {}: worst {:.3e} mV", method.name(), result.worst_of(method).unwrap() * 1e3);
    }

    // Check every gate-series case and the verdict
    let cases: Vec<_> = result.worst.iter().filter(|w| w.method == Method::GateSeries).collect();
    assert_eq!(cases.len(), 8);
    for case in cases {
        assert!(case.error.abs() <= LIMIT, "{case:?}");
    }
    assert_eq!(result.selected().unwrap(), Method::GateSeries);
    assert_eq!(result.verdict, Some(Method::GateSeries));

    // Check the report's verdict
    let text = result.markdown("zigringvth shift-study");
    assert!(text.contains("The gate-series source is selected."));
    let _ = std::fs::remove_dir_all(&folder);
}
