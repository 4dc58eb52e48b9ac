#!/usr/bin/env bash
# Planted-fault check: rebuild, measure one cell and edge of the sample and run the held-out gate.
# Runs whose decks the patch leaves unchanged come from the sample's build/cache.
set -euo pipefail
export RUSTUP_HOME=${RUSTUP_HOME:-/root/.rustup}
export CARGO_HOME=${CARGO_HOME:-/root/.cargo}
export PATH="$CARGO_HOME/bin:$PATH"

trap 'echo "fault check took $SECONDS s"' EXIT
start=$SECONDS
cargo build --release --locked --quiet
echo "resfit rebuilt in $((SECONDS - start)) s"
target/release/resfit characterise --run ci/fault.toml --metastability-only --reuse -j "$(nproc)"
target/release/resfit verify --only heldout --table build/fault/metastability.csv --reuse -j "$(nproc)"
