// Command-line inversion

use std::process::Command;
use zigringvth::calibration::Calibration;
use zigringvth::config::Config;

fn zigringvth(args: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_zigringvth"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

/// Frequencies whose T0 and T12 are the calibration's own at a state
fn frequencies(calibration: &Calibration, dvtp: f64, dvtn: f64) -> [String; 3] {
    let n = calibration.geometry.stages as f64;
    let t0 = calibration.t0.value(dvtp, dvtn) * 1e-9;
    let t12 = calibration.t12.value(dvtp, dvtn) * 1e-9;
    let f2 = 1.0e8;
    let f1 = 1.0 / (n * (t12 + 1.0 / (n * f2)));
    let f0 = 1.0 / (n * t0);
    [f0, f1, f2].map(|f| format!("{f:.12e}"))
}

fn committed() -> Calibration {
    let config = Config::load(None).unwrap();
    Calibration::read(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(&config.calibration.file)).unwrap()
}

#[test]
fn invert_recovers_a_state_of_the_calibration() {
    let calibration = committed();
    let [f0, f1, f2] = frequencies(&calibration, 0.020, -0.030);
    let (ok, stdout, stderr) = zigringvth(&["invert", "--f0", &f0, "--f1", &f1, "--f2", &f2]);
    eprintln!("invert: {stdout}{stderr}");
    assert!(ok, "{stderr}");
    assert!(stdout.contains("dvtp_mv = 20.000\n"), "{stdout}");
    assert!(stdout.contains("dvtn_mv = -30.000\n"), "{stdout}");
}

#[test]
fn invert_refuses_a_state_past_the_domain_edge() {
    let calibration = committed();
    let [f0, f1, f2] = frequencies(&calibration, 0.1002, 0.0);
    let (ok, _, stderr) = zigringvth(&["invert", "--f0", &f0, "--f1", &f1, "--f2", &f2]);
    eprintln!("invert past the edge: {stderr}");
    assert!(!ok);
    assert!(stderr.contains("outside the calibrated grid"), "{stderr}");

    // Just inside the same edge solves
    let [f0, f1, f2] = frequencies(&calibration, 0.0998, 0.0);
    let (ok, stdout, stderr) = zigringvth(&["invert", "--f0", &f0, "--f1", &f1, "--f2", &f2]);
    assert!(ok, "{stderr}");
    assert!(stdout.contains("dvtp_mv = 99.800"), "{stdout}");
}

#[test]
fn invert_refuses_garbled_and_missing_input() {
    let (ok, _, stderr) = zigringvth(&["invert", "--f0", "abc", "--f1", "1e8", "--f2", "1e8"]);
    assert!(!ok && stderr.contains("invalid value"), "{stderr}");
    let (ok, _, stderr) = zigringvth(&["invert", "--f0", "1e8", "--f1", "-1e8", "--f2", "1e8"]);
    assert!(!ok && stderr.contains("F1"), "{stderr}");
    let (ok, _, stderr) = zigringvth(&["invert", "--f0", "1e8", "--f1", "1e8"]);
    assert!(!ok && stderr.contains("--f2"), "{stderr}");
    let (ok, _, stderr) =
        zigringvth(&["invert", "--f0", "1e8", "--f1", "1e8", "--f2", "1e8", "--calibration", "tests/cases/nokit.toml"]);
    assert!(!ok && stderr.contains("tests/cases/nokit.toml"), "{stderr}");
    let (ok, _, stderr) = zigringvth(&[
        "invert",
        "--f0",
        "1e8",
        "--f1",
        "1e8",
        "--f2",
        "1e8",
        "--calibration",
        "tests/cases/calibration_garbled.toml",
    ]);
    eprintln!("invert with a garbled calibration: {stderr}");
    assert!(!ok && stderr.contains("calibration_garbled.toml"), "{stderr}");
}
