#!/usr/bin/env bash
# Planted-fault check: rebuild, measure one cell and edge of the sample afresh and run the held-out gate
set -euo pipefail
export RUSTUP_HOME=${RUSTUP_HOME:-/root/.rustup}
export CARGO_HOME=${CARGO_HOME:-/root/.cargo}
export PATH="$CARGO_HOME/bin:$PATH"

cargo build --release --locked --quiet
target/release/resfit characterise --run ci/fault.toml --metastability-only -j "$(nproc)"
target/release/resfit verify --only heldout --table build/fault/metastability.csv -j "$(nproc)"
