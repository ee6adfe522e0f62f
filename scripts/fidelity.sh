#!/usr/bin/env bash
# Issue 15's flow study: the eight mission cells, fresh, characterised with
# each candidate flow (model cards x extraction), and each library's signed
# median error per table against the kit's (examples/fidelity.rs); then the
# adopted flow at the ss_100C_1v60 and ff_n40C_1v95 corners against the
# kit's libraries of those corners. Every number is riage's own ngspice
# runs; the kit's Liberty is only the reference.
#
#   bash scripts/fidelity.sh [OUT] [JOBS]
#
# OUT (default out/fidelity) gets one run folder per flow and corner, and
# study.md, corners.md. JOBS (default: the cores) is shared by the runs,
# which go one after another. Each run resumes if interrupted.
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/setup.sh
cargo build --release --locked --bin riage --example fidelity
out=${1:-out/fidelity}
jobs=${2:-$(nproc)}
mkdir -p "$out"
kit_lib() { echo "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$1.lib"; }
args=()
for flow in continuous:c continuous:rc binned:c binned:rc; do
    models=${flow%%:*}
    extract=${flow#*:}
    dir="$out/$models-$extract"
    ./target/release/riage run --stress "" --models "$models" --extract "$extract" \
        --jobs "$jobs" --out "$dir" > "$dir.log" 2>&1 || { tail -20 "$dir.log"; exit 1; }
    args+=("$models+$extract=$dir/lib/sky130_fd_sc_hd__tt_025C_1v80__riage_fresh.lib")
done
./target/release/examples/fidelity "$(kit_lib tt_025C_1v80)" "${args[@]}" > "$out/study.md"
: > "$out/corners.md"
for corner in ss_100C_1v60 ff_n40C_1v95; do
    dir="$out/binned-rc-$corner"
    ./target/release/riage run --stress "" --corner "$corner" \
        --jobs "$jobs" --out "$dir" > "$dir.log" 2>&1 || { tail -20 "$dir.log"; exit 1; }
    { echo "## $corner"; echo;
      ./target/release/examples/fidelity "$(kit_lib "$corner")" \
          "binned+rc=$dir/lib/sky130_fd_sc_hd__${corner}__riage_fresh.lib"; echo; } >> "$out/corners.md"
done
echo "wrote $out/study.md and $out/corners.md"
