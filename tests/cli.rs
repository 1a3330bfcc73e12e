// Command-line inversion

use std::process::Command;
use zigringvth::config::Config;
use zigringvth::monitor::calibration::Calibration;
use zigringvth::monitor::invert;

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
    assert!(stderr.contains("\nsplit fit: No half of the split fit can be chosen"), "{stderr}");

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

/// The value that `invert` printed for a key
fn printed(stdout: &str, key: &str) -> f64 {
    let prefix = format!("{key} = ");
    let line = stdout.lines().find(|line| line.starts_with(&prefix)).unwrap_or_else(|| panic!("no {key} in {stdout}"));
    line[prefix.len()..].parse().unwrap_or_else(|error| panic!("{line}: {error}"))
}

#[test]
fn invert_prints_the_readme_example_as_read_in_process() {
    eprintln!("invert: README example frequencies against an in-process reading of the committed calibration");
    let (f0, f1, f2) = (1.893763e8, 1.390621e8, 2.753963e8);
    let (ok, stdout, stderr) = zigringvth(&["invert", "--f0", "1.893763e8", "--f1", "1.390621e8", "--f2", "2.753963e8"]);
    assert!(ok, "{stderr}");

    // read the same frequencies in process
    let calibration = committed();
    let (t0, t12) = invert::periods(calibration.geometry.stages, f0, f1, f2).unwrap();
    let reading = invert::read(&calibration, t0, t12);
    let single = reading.single.unwrap();
    let (half, split) = reading.split.unwrap();
    assert!(stdout.contains(&format!("split_half = {}\n", half.name())), "{stdout}");

    // compare with the process and with the simulated state
    let truth = (29.356, 0.0);
    for (key, in_process, true_value) in [
        ("single_dvtp_mv", single.dvtp * 1e3, truth.0),
        ("single_dvtn_mv", single.dvtn * 1e3, truth.1),
        ("split_dvtp_mv", split.dvtp * 1e3, truth.0),
        ("split_dvtn_mv", split.dvtn * 1e3, truth.1),
    ] {
        let value = printed(&stdout, key);
        eprintln!("invert: {key} printed {value:.3}, in process {in_process:.6}, true {true_value:.3}");
        assert!((value - in_process).abs() <= 1e-3, "{key}: printed {value}, in process {in_process}");
        assert!((value - true_value).abs() <= 10.0, "{key}: printed {value}, true {true_value}");
    }

    // the README shows this answer
    let readme = std::fs::read_to_string(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("README.md")).unwrap();
    assert!(
        readme.contains(&format!("$ zigringvth invert --f0 1.893763e8 --f1 1.390621e8 --f2 2.753963e8\n{stdout}```")),
        "README example differs from {stdout}"
    );
}

#[test]
fn invert_gives_both_verdicts_when_the_single_fit_refuses() {
    eprintln!("invert: F0 far above the calibrated range, where the single fit refuses");
    let (ok, stdout, stderr) = zigringvth(&["invert", "--f0", "3e8", "--f1", "1.390621e8", "--f2", "2.753963e8"]);
    eprintln!("invert: {stderr}");
    assert!(!ok);
    assert!(stdout.is_empty(), "{stdout}");
    assert!(stderr.contains("F0 = 3e8 Hz, F1 = 1.390621e8 Hz, F2 = 2.753963e8 Hz cannot be inverted"), "{stderr}");
    assert!(stderr.contains("\nsingle fit: The reading lies outside the calibrated domain"), "{stderr}");
    assert!(stderr.contains("did not converge in 50 iterations, and its last iterate ΔVtp = "), "{stderr}");
    assert!(stderr.contains("All 50 steps were cut by the step limit, so the last iterate is not a reading."), "{stderr}");
    assert!(
        stderr.contains(
            "\nsplit fit: No half of the split fit can be chosen: the single fit, whose root chooses the half, refused \
             the reading."
        ),
        "{stderr}"
    );
}

#[test]
fn invert_prints_the_single_fit_when_the_split_fit_refuses() {
    eprintln!("invert: upper half moved 40 mV, so its root for ΔVtp = +10 mV lies past the seam");
    let [f0, f1, f2] = frequencies(&committed(), 0.010, 0.020);
    let (ok, stdout, stderr) = zigringvth(&[
        "invert",
        "--f0",
        &f0,
        "--f1",
        &f1,
        "--f2",
        &f2,
        "--calibration",
        "tests/cases/calibration_upper_half_moved.toml",
    ]);
    eprintln!("invert: {stdout}{stderr}");
    assert!(!ok);
    assert!(stdout.contains("single_dvtp_mv = 10.000\n"), "{stdout}");
    assert!(stdout.contains("single_dvtn_mv = 20.000\n"), "{stdout}");
    assert!(!stdout.contains("split_"), "{stdout}");
    assert!(!stderr.contains("single fit:"), "{stderr}");
    assert!(stderr.contains("\nsplit fit: The reading lies outside the upper half's domain"), "{stderr}");
    assert!(stderr.contains("the edge ΔVtp = -25.0 mV"), "{stderr}");
}

#[test]
fn bad_ageing_options_are_refused_before_any_simulation() {
    let cases: [(&[&str], &str); 8] = [
        (&["--ageing-a", "0"], "--ageing-a 0e0: the ageing coefficient a = 0 V/s^(1/6) must be a positive number"),
        (&["--ageing-a", "-2e-3"], "--ageing-a -2e-3: the ageing coefficient"),
        (&["--ageing-a", "abc"], "invalid value 'abc' for '--ageing-a <VALUE>'"),
        (&["--ageing-times", "1e5,abc"], "invalid value 'abc' for '--ageing-times <LIST>'"),
        (&["--ageing-times", "1e5,-1e7"], "--ageing-times 1e5,-1e7: the stress time -10000000 s must be a positive number"),
        (&["--ageing-times", "1e5,0"], "--ageing-times 1e5,0e0: the stress time 0 s must be a positive number"),
        (&["--ageing-times", "1e7,1e5,1e7"], "--ageing-times 1e7,1e5,1e7: the stress time 10000000 s is given twice"),
        (&["--ageing-a", "3e-3", "--ageing-times", "1e5,1e5"], "--ageing-times 1e5,1e5: the stress time 100000 s"),
    ];
    let build = std::env::temp_dir().join(format!("zigringvth-cli-ageing-{}", std::process::id()));
    for command in ["flow", "liberty"] {
        for (options, says) in &cases {
            eprintln!("ageing options: zigringvth {command} {}", options.join(" "));
            let mut args = vec![command, "-j", "1", "--build", build.to_str().unwrap()];
            args.extend_from_slice(options);
            let (ok, stdout, stderr) = zigringvth(&args);
            assert!(!ok, "{stdout}{stderr}");
            assert!(stderr.contains(says), "{stderr}");

            // Check that nothing started: no build folder, so no cache and no run folder
            assert!(!build.exists(), "{} was made: {stderr}", build.display());
            assert!(!stderr.contains("step 1"), "{stderr}");
        }
    }
}

#[test]
fn ageing_states_past_the_calibration_are_refused_before_any_simulation() {
    let cases: [(&[&str], &str); 4] = [
        (
            &["--ageing-a", "0.01021", "--ageing-times", "1e6"],
            "--ageing-a 1.021e-2 with --ageing-times 1e6: the state age_1e6s has ΔVtp = 102.100 mV, beyond the \
             calibrated domain of -102.0 to +102.0 mV, so the rings could not read it",
        ),
        (&["--ageing-a", "0.004"], "--ageing-a 4e-3: the state age_3p15e8s has ΔVtp = 104.339 mV"),
        (&["--ageing-a", "1e308"], "--ageing-a 1e308: the state age_1e5s has ΔVtp = inf V, which is not a finite number"),
        (&["--ageing-times", "1e5,1e11"], "--ageing-times 1e5,1e11: the stress time 1e11 s is beyond the limit of 1e10 s"),
    ];

    // Run in the project, which holds the calibration file, and elsewhere, where the built-in copy is read
    let elsewhere = std::env::temp_dir().join(format!("zigringvth-cli-domain-{}", std::process::id()));
    std::fs::create_dir_all(&elsewhere).unwrap();
    let build = elsewhere.join("build");
    for folder in [std::path::Path::new(env!("CARGO_MANIFEST_DIR")), elsewhere.as_path()] {
        for command in ["flow", "liberty"] {
            for (options, says) in &cases {
                let mut args = vec![command, "-j", "1", "--build", build.to_str().unwrap()];
                args.extend_from_slice(options);
                let started = std::time::Instant::now();
                let (ok, stdout, stderr) = zigringvth_in(folder, &args);
                let seconds = started.elapsed().as_secs_f64();
                eprintln!("ageing domain: zigringvth {} in {} refused in {seconds:.2} s", args.join(" "), folder.display());
                assert!(!ok, "{stdout}{stderr}");
                assert!(stderr.contains(says), "{stderr}");

                // Check that nothing started: no build folder, so no cache and no run folder
                assert!(!build.exists(), "{} was made: {stderr}", build.display());
                assert!(!stderr.contains("step 1") && stdout.is_empty(), "{stdout}{stderr}");
                assert!(seconds < 10.0, "the refusal took {seconds:.1} s");
            }
        }
    }
}

#[test]
fn ageing_section_past_the_calibration_is_refused_before_any_simulation() {
    eprintln!("ageing domain: a configuration whose [ageing] section reaches 102.1 mV, and one with no calibration");
    let folder = std::env::temp_dir().join(format!("zigringvth-cli-section-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let build = folder.join("build");
    let config = folder.join("aged.toml");
    let calibration = committed_path().display().to_string();
    let text = zigringvth::config::DEFAULT
        .replace("times = [1e5, 1e7, 3.15e8]", "times = [1e6]")
        .replace("a = 2e-3", "a = 0.01021")
        .replace("calibration/sky130_tt_1v80_n11_k10_m30.toml", &calibration);
    let missing = folder.join("missing.toml").display().to_string();
    for (text, says) in [
        (text.clone(), "in the [ageing] section: the state age_1e6s has ΔVtp = 102.100 mV".to_string()),
        (text.replace(&calibration, &missing), format!("in the [calibration] section: reading calibration file {missing}")),
    ] {
        std::fs::write(&config, text).unwrap();
        let (ok, stdout, stderr) =
            zigringvth_in(&folder, &["flow", "-j", "1", "--build", build.to_str().unwrap(), "--config", config.to_str().unwrap()]);
        eprintln!("ageing domain: {}", stderr.trim_end());
        assert!(!ok, "{stdout}{stderr}");
        assert!(stderr.contains(&format!("in {}: {says}", config.display())), "{stderr}");
        assert!(!build.exists(), "{} was made: {stderr}", build.display());
    }
}

#[test]
fn flow_help_names_the_liberty_step() {
    let (ok, stdout, stderr) = zigringvth(&["flow", "--help"]);
    eprintln!("flow --help: {}", stdout.lines().next().unwrap_or(""));
    assert!(ok, "{stderr}");
    for says in ["the Liberty step", "Yosys mapping check", "every ageing state", "derates", "OpenSTA scripts"] {
        assert!(stdout.contains(says), "flow --help does not name {says}: {stdout}");
    }

    // the short help and the command list carry the first line
    let (_, list, _) = zigringvth(&["--help"]);
    assert!(list.lines().any(|line| line.contains("flow") && line.contains("the Liberty step")), "{list}");
}

#[test]
fn report_defaults_follow_the_build_folder() {
    for (command, says) in [
        ("accept", "[default: BUILD/reports/inversion.md]"),
        ("shift-study", "[default: BUILD/reports/shift_method.md]"),
        ("convergence", "[default: BUILD/reports/ring_convergence.md]"),
        ("benchmark", "[default: BUILD/reports/benchmark.md]"),
        ("geometry", "[default: BUILD/reports/geometry.md]"),
        ("geometry", "[default: BUILD/geometry/study.json]"),
        ("latch-constraints", "[default: BUILD/reports/latch_constraints.md]"),
    ] {
        let (ok, stdout, stderr) = zigringvth(&[command, "--help"]);
        eprintln!("{command} --help: {says}");
        assert!(ok, "{stderr}");
        assert!(stdout.contains(says), "{stdout}");
        assert!(!stdout.contains("[default: build/reports"), "{stdout}");
    }
}

#[test]
fn a_report_lands_in_the_named_build_folder() {
    let folder = std::env::temp_dir().join(format!("zigringvth-cli-report-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let build = folder.join("elsewhere");

    eprintln!("report defaults: shift-study --build {} from a folder of its own", build.display());
    let (ok, stdout, stderr) = zigringvth_in(&folder, &["shift-study", "-j", "2", "--build", build.to_str().unwrap()]);
    assert!(ok, "{stdout}{stderr}");
    assert!(build.join("reports/shift_method.md").is_file(), "{stderr}");
    assert!(!folder.join("build").exists(), "a report went to ./build: {stderr}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn liberty_refuses_a_missing_pending_list_or_derate_limit_before_any_simulation() {
    let folder = std::env::temp_dir().join(format!("zigringvth-cli-liberty-files-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("signoff")).unwrap();
    let build = folder.join("build");
    let args = ["liberty", "-j", "1", "--build", build.to_str().unwrap()];

    eprintln!("liberty files: no signoff/pending in the working folder");
    let (ok, stdout, stderr) = zigringvth_in(&folder, &args);
    assert!(!ok, "{stdout}{stderr}");
    assert!(stderr.contains("signoff/pending"), "{stderr}");
    assert!(!build.join("tt").exists(), "a netlist was written: {stderr}");

    eprintln!("liberty files: the pending list but no locked derate limits");
    let pending = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
    std::fs::copy(pending, folder.join("signoff/pending")).unwrap();
    let (ok, stdout, stderr) = zigringvth_in(&folder, &args);
    assert!(!ok, "{stdout}{stderr}");
    assert!(stderr.contains("signoff/derates.limits.toml"), "{stderr}");
    assert!(!build.join("tt").exists(), "a netlist was written: {stderr}");
}
