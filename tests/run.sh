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

step "unit and ngspice tests"
cargo test --release --locked -- --test-threads 2

step "flow on the built-in configuration"
target/release/zigringvth flow

step "signoff of the ring monitor"
signoff run signoff/rings.toml 2>&1 | tee build/signoff-rings.txt
verdict=$(tail -n 1 build/signoff-rings.txt)
case "$verdict" in
    "SIGNOFF PASS"*) ;;
    "SIGNOFF OPEN"*)
        echo "tests: signoff is open on rows of signoff/pending" ;;
    *)
        echo "tests: signoff ended with '$verdict'" >&2
        exit 1 ;;
esac

step "done"
