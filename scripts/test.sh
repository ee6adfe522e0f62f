#!/usr/bin/env bash
# All of riage's tests: format, lints, unit tests and the spine (which
# regenerates the sample models from ngspice and runs every check).
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/setup.sh
start=$(date +%s)
cargo fmt --check
cargo clippy --release --locked --all-targets -- -D warnings
cargo test --release --locked -- --nocapture
echo "riage tests took $(( $(date +%s) - start )) s on $(nproc) cores"
