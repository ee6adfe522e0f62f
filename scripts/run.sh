#!/usr/bin/env bash
# The main job on a default: the eight cells (inv_1, nand2_4, buf_8, nor3_1,
# a2bb2oi_1, mux2_1, fa_2, ebufn_4) of sky130A/sky130_fd_sc_hd
# at tt_025C_1v80, fresh and BTI-aged with the EXAMPLE ageing prefactor A at
# three stress times. Liberty goes to out/lib/. Extra arguments are passed
# to `riage run` (e.g. --a 0.003 instead of the example).
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/setup.sh
cargo build --release --locked
if [ $# -eq 0 ]; then set -- --example-a; fi
./target/release/riage run --out out --stress 1e5,1e7,3.15e8 "$@"
