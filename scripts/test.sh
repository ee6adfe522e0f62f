#!/usr/bin/env bash
# All of riage's tests: format, lints, unit tests and the spine (which
# regenerates the sample models from ngspice and runs every check).
set -euo pipefail
cd "$(dirname "$0")/.."
start=$(date +%s)
source scripts/setup.sh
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
took=$(( $(date +%s) - start ))
echo "riage tests took $took s on $(nproc) cores"
# The brief's bound on the whole run (riage::spec::CI_MINUTES, pinned by
# tests/spec.rs), from the start of set-up to here.
limit=$(sed -n 's/^pub const CI_MINUTES: u64 = \([0-9]*\);$/\1/p' src/spec.rs)
if [ -z "$limit" ]; then
  echo "riage: no CI_MINUTES in src/spec.rs" >&2
  rc=1
elif [ "$took" -gt $(( limit * 60 )) ]; then
  echo "riage: the tests took $took s, over the brief's $limit minutes" >&2
  rc=1
fi
echo "riage: ${passed:-0} passed, ${failed:-0} failed"
exit "$rc"
