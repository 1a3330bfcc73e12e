#!/usr/bin/env bash
# zigringvth tests
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=${PDK:-sky130A}

step() {
    echo "tests: $1 ($(( $(date +%s) - started )) s)"
}
started=$(date +%s)

step "build"
cargo build --release --locked

step "flow on the built-in configuration"
target/release/zigringvth flow

# The tests read the Liberty that the flow has just written
step "unit and ngspice tests"
cargo test --release --locked -- --test-threads 2

for config in rings lpflow_plain; do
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

step "done"
