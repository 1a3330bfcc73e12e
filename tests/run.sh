#!/usr/bin/env bash
# zigringvth tests
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=${PDK:-sky130A}

# Time each step, and the step that fails too
started=$(date +%s)
current=""
end_step() {
    if [ -n "$current" ]; then
        now=$(date +%s)
        echo "tests: $current took $(( now - step_started )) s ($(( now - started )) s in all)"
        current=""
    fi
}
step() {
    end_step
    current=$1
    step_started=$(date +%s)
    echo "tests: $current"
}
trap end_step EXIT

step "build"
cargo build --release --locked

# CI checks the calibration on its nine-point sample; the whole grid is left to a user's flow
step "flow on the built-in configuration, calibration checked on the sample"
target/release/zigringvth flow --calibration-check sample

# The tests read the Liberty that the flow has just written
step "unit and ngspice tests"
cargo test --release --locked -- --test-threads 2

for config in rings lpflow_plain derates; do
    step "signoff of $config"
    signoff run "signoff/$config.toml" 2>&1 | tee "build/signoff-$config.txt"
    verdict=$(tail -n 1 "build/signoff-$config.txt")
    case "$verdict" in
        "SIGNOFF PASS"*) ;;
        "SIGNOFF OPEN"*)
            echo "tests: signoff of $config is open on rows of signoff/pending" ;;
        *)
            echo "tests: signoff of $config ended with '$verdict'" >&2
            exit 1 ;;
    esac
done

end_step
echo "tests: done in $(( $(date +%s) - started )) s"
