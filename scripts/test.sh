#!/usr/bin/env bash
# All of riage's tests: format, lints, unit tests and the spine (which
# regenerates the sample models from ngspice and runs every check).
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/setup.sh
start=$(date +%s)
cargo fmt --check
cargo clippy --release --locked --all-targets -- -D warnings
log=$(mktemp)
set +e
cargo test --release --locked --all-targets -- --nocapture 2>&1 | tee "$log"
rc=${PIPESTATUS[0]}
set -e
counts=$(awk '/^test result:/ { for (i = 1; i <= NF; i++) { if ($(i+1) ~ /^passed/) p += $i; if ($(i+1) ~ /^failed/) f += $i } } END { printf "%d %d", p, f }' "$log")
passed=${counts% *}
failed=${counts#* }
rm -f "$log"
echo "riage tests took $(( $(date +%s) - start )) s on $(nproc) cores"
echo "riage: ${passed:-0} passed, ${failed:-0} failed"
exit "$rc"
