#!/usr/bin/env bash
# Planted-fault check: rebuild, measure one cell and edge of the sample and run the held-out gate.
# Runs whose decks the patch leaves unchanged come from the sample's build/cache.
# Takes the run configuration and its table, ci/fault.toml and build/fault/metastability.csv unless given.
set -euo pipefail
export RUSTUP_HOME=${RUSTUP_HOME:-/root/.rustup}
export CARGO_HOME=${CARGO_HOME:-/root/.cargo}
export PATH="$CARGO_HOME/bin:$PATH"
run=${1:-ci/fault.toml}
table=${2:-build/fault/metastability.csv}

trap 'echo "fault check took $SECONDS s"' EXIT
start=$SECONDS
cargo build --release --locked --quiet
echo "resfit rebuilt in $((SECONDS - start)) s"
target/release/resfit characterise --run "$run" --metastability-only --reuse -j "$(nproc)"
target/release/resfit verify --only heldout --table "$table" --reuse -j "$(nproc)"
