#!/usr/bin/env bash
# Planted-fault check: rebuild, measure the sample's metastability afresh and run the held-out gate
set -euo pipefail
export RUSTUP_HOME=${RUSTUP_HOME:-/root/.rustup}
export CARGO_HOME=${CARGO_HOME:-/root/.cargo}
export PATH="$CARGO_HOME/bin:$PATH"

cargo build --release --locked --quiet
target/release/resfit characterise --run ci/sample.toml --metastability-only -j "$(nproc)"
target/release/resfit verify --only heldout --table build/sample/metastability.csv -j "$(nproc)"
