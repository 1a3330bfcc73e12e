// Build set-up

use sha2::{Digest, Sha256};
use std::process::Command;

// Files whose code decides a simulated result, and so takes part in every cache key
const MEASUREMENT_SOURCES: [&str; 6] = [
    "src/sim/period.rs",
    "src/sim/edge.rs",
    "src/sim/probe.rs",
    "src/sim/job.rs",
    "src/sim/waveform.rs",
    "src/sim/session.rs",
];

fn main() {
    link_ngspice();
    hash_measurement();
    describe_commit();
}

fn link_ngspice() {
    let dir = std::env::var("NGSPICE_LIB_DIR").unwrap_or_else(|_| "/usr/local/lib".to_string());
    println!("cargo:rerun-if-env-changed=NGSPICE_LIB_DIR");
    println!("cargo:rustc-link-search=native={dir}");
    println!("cargo:rustc-link-lib=dylib=ngspice");

    // Bake the library folder in, so the binary runs without LD_LIBRARY_PATH
    println!("cargo:rustc-link-arg=-Wl,-rpath,{dir}");
}

fn hash_measurement() {
    let mut hasher = Sha256::new();
    for path in MEASUREMENT_SOURCES {
        println!("cargo:rerun-if-changed={path}");
        let text = std::fs::read(path).unwrap_or_else(|error| panic!("reading {path}: {error}"));
        hasher.update(format!("{path} {}\n", text.len()).as_bytes());
        hasher.update(&text);
    }
    let digest: String = hasher.finalize().iter().map(|b| format!("{b:02x}")).collect();
    println!("cargo:rustc-env=ZIGRINGVTH_MEASUREMENT={digest}");
}

fn git(args: &[&str]) -> Option<String> {
    let output = Command::new("git").args(args).output().ok()?;
    output.status.success().then(|| String::from_utf8_lossy(&output.stdout).trim().to_string())
}

/// Commit of the tree being built, or empty outside a git checkout
fn describe_commit() {
    let commit = git(&["describe", "--always", "--dirty", "--abbrev=7"]).unwrap_or_default();
    println!("cargo:rustc-env=ZIGRINGVTH_COMMIT={commit}");

    // Watch what moves the commit, and the compiled-in files whose edits make the tree dirty
    let mut watched = vec!["HEAD".to_string(), "packed-refs".to_string()];
    if let Some(reference) = git(&["symbolic-ref", "-q", "HEAD"]) {
        watched.push(reference);
    }
    for name in watched {
        if let Some(path) = git(&["rev-parse", "--git-path", &name]).filter(|p| std::path::Path::new(p).exists()) {
            println!("cargo:rerun-if-changed={path}");
        }
    }
    for path in ["src", "decks", "flows", "tcl", "calibration", "Cargo.toml", "Cargo.lock", "build.rs"] {
        println!("cargo:rerun-if-changed={path}");
    }
}
