// Command-line inversion

use std::process::Command;
use zigringvth::config::Config;
use zigringvth::monitor::calibration::Calibration;

fn zigringvth(args: &[&str]) -> (bool, String, String) {
    zigringvth_in(std::path::Path::new(env!("CARGO_MANIFEST_DIR")), args)
}

fn zigringvth_in(folder: &std::path::Path, args: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_zigringvth"))
        .args(args)
        .current_dir(folder)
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

fn committed_path() -> std::path::PathBuf {
    std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(Config::load(None).unwrap().calibration.file)
}

fn committed() -> Calibration {
    Calibration::read(committed_path()).unwrap()
}

#[test]
fn invert_recovers_a_state_of_the_calibration() {
    let calibration = committed();
    let [f0, f1, f2] = frequencies(&calibration, 0.020, -0.030);
    let (ok, stdout, stderr) = zigringvth(&["invert", "--f0", &f0, "--f1", &f1, "--f2", &f2]);
    eprintln!("invert: {stdout}{stderr}");
    assert!(ok, "{stderr}");
    assert!(stdout.contains("single_dvtp_mv = 20.000\n"), "{stdout}");
    assert!(stdout.contains("single_dvtn_mv = -30.000\n"), "{stdout}");
    assert!(stdout.contains("split_half = upper\n"), "{stdout}");
    assert!(stdout.contains("split_dvtp_mv = "), "{stdout}");
    assert!(stdout.contains("split_dvtn_mv = "), "{stdout}");

    // corner starts that end outside the domain are counted, not refused
    assert!(stdout.contains("single_starts_outside = "), "{stdout}");
    assert!(stdout.contains("split_starts_outside = "), "{stdout}");
}

#[test]
fn invert_works_from_any_folder() {
    let calibration = committed();
    let [f0, f1, f2] = frequencies(&calibration, -0.045, 0.060);
    let elsewhere = std::env::temp_dir().join(format!("zigringvth-cli-{}", std::process::id()));
    std::fs::create_dir_all(&elsewhere).unwrap();
    let (ok, stdout, stderr) = zigringvth_in(&elsewhere, &["invert", "--f0", &f0, "--f1", &f1, "--f2", &f2]);
    eprintln!("invert from {}: {stdout}{stderr}", elsewhere.display());
    assert!(ok, "{stderr}");
    assert!(stdout.contains("single_dvtp_mv = -45.000\n"), "{stdout}");
    assert!(stdout.contains("split_half = lower\n"), "{stdout}");

    // a named file is read from that folder
    let file = committed_path();
    let (ok, stdout, stderr) = zigringvth_in(
        &elsewhere,
        &["invert", "--f0", &f0, "--f1", &f1, "--f2", &f2, "--calibration", file.to_str().unwrap()],
    );
    assert!(ok && stdout.contains("single_dvtn_mv = 60.000\n"), "{stdout}{stderr}");
}

#[test]
fn invert_refuses_a_state_past_the_guard_band() {
    let calibration = committed();
    let [f0, f1, f2] = frequencies(&calibration, 0.0, -0.1022);
    let (ok, _, stderr) = zigringvth(&["invert", "--f0", &f0, "--f1", &f1, "--f2", &f2]);
    eprintln!("invert past the guard band: {stderr}");
    assert!(!ok);
    assert!(stderr.contains("outside the calibrated domain"), "{stderr}");
    assert!(stderr.contains("the edge ΔVtn = -102.0 mV"), "{stderr}");
    assert!(stderr.contains(&format!("F0 = {:e} Hz", f0.parse::<f64>().unwrap())), "{stderr}");

    // Just inside the guard band solves
    let [f0, f1, f2] = frequencies(&calibration, 0.0, -0.1018);
    let (ok, stdout, stderr) = zigringvth(&["invert", "--f0", &f0, "--f1", &f1, "--f2", &f2]);
    assert!(ok, "{stderr}");
    assert!(stdout.contains("single_dvtn_mv = -101.800"), "{stdout}");
}

/// Invert equal frequencies against a calibration file
fn invert_against(calibration: &str) -> (bool, String, String) {
    zigringvth(&["invert", "--f0", "1e8", "--f1", "1e8", "--f2", "1e8", "--calibration", calibration])
}

#[test]
fn invert_refuses_a_calibration_without_the_split_fit() {
    let (ok, _, stderr) = invert_against("tests/cases/calibration_without_split.toml");
    eprintln!("invert with an old calibration: {stderr}");
    assert!(!ok && stderr.contains("no split-fit coefficients"), "{stderr}");
}

#[test]
fn invert_refuses_garbled_and_missing_input() {
    let (ok, _, stderr) = zigringvth(&["invert", "--f0", "abc", "--f1", "1e8", "--f2", "1e8"]);
    assert!(!ok && stderr.contains("invalid value"), "{stderr}");
    let (ok, _, stderr) = zigringvth(&["invert", "--f0", "1e8", "--f1", "-1e8", "--f2", "1e8"]);
    assert!(!ok && stderr.contains("F1"), "{stderr}");
    let (ok, _, stderr) = zigringvth(&["invert", "--f0", "1e8", "--f1", "1e8"]);
    assert!(!ok && stderr.contains("--f2"), "{stderr}");
    let (ok, _, stderr) = invert_against("tests/cases/nokit.toml");
    assert!(!ok && stderr.contains("tests/cases/nokit.toml"), "{stderr}");
    let (ok, _, stderr) = invert_against("tests/cases/calibration_garbled.toml");
    eprintln!("invert with a garbled calibration: {stderr}");
    assert!(!ok && stderr.contains("calibration_garbled.toml"), "{stderr}");
}
