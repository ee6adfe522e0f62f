#!/usr/bin/env bash
# riage's benchmark, as Markdown on stdout (progress on stderr):
#
#   bash scripts/bench.sh > reports/bench.md
#
# (a) What one characterisation point of inv_1 costs: in a libngspice session
#     with the deck loaded once, against one `ngspice -b` process per point
#     with the kit's FET-only model files and with its full sky130.lib.spice
#     (section tt). (examples/bench_point.rs)
# (b) Wall time and parallel efficiency T1 / (N x TN) of the default job
#     (inv_1, nand2_4, buf_8; fresh and three stress times with the EXAMPLE
#     A) at 1, 2 and nproc workers.
#
# Wall times depend on the machine and on what else runs on it: the load
# average before each measurement is printed beside it. Measure on a quiet
# machine. RIAGE_BENCH_JOBS overrides the worker counts of (b), e.g. "1 2".
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/setup.sh >&2
cargo build --release --locked --bins --examples >&2

work=target/bench
mkdir -p "$work"
n=$(nproc)
jobs_list=${RIAGE_BENCH_JOBS:-$(printf '%s\n' 1 2 "$n" | awk '!seen[$0]++' | tr '\n' ' ')}
loadavg() { cut -d' ' -f1-3 /proc/loadavg; }
model=$(lscpu 2>/dev/null | sed -n 's/^Model name: *//p' | head -1)

echo "# riage benchmark"
echo
echo "Measured $(date -u '+%Y-%m-%d %H:%M UTC') with \`bash scripts/bench.sh\` on"
echo "$n cores (${model:-unknown CPU}), riage $(git describe --always --dirty 2>/dev/null || echo unknown),"
echo "$(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1). Load average (1, 5, 15 min) at the start: $(loadavg)."
echo

echo "## (a) One characterisation point of sky130_fd_sc_hd__inv_1 A->Y"
echo
echo "One point is one transient with both input edges (rise, hold, fall)."
echo "Load average before: $(loadavg)."
echo
echo "| how | per point | x in session |"
echo "|---|---|---|"
echo "bench: (a) points" >&2
./target/release/examples/bench_point "$work/point" 3
echo

echo "## (b) The default job at $(echo $jobs_list | sed 's/ /, /g') workers"
echo
echo "\`riage run --example-a\` (3 cells x 4 offsets), a new output folder each"
echo "time. Wall time is the whole command (preparation, units, Liberty)."
echo "Efficiency is T1 / (N x TN)."
echo
rows=()
t1=
for j in $jobs_list; do
  out="$work/job_$j"
  rm -rf "$out"
  before=$(loadavg)
  echo "bench: (b) $j workers" >&2
  start=$(date +%s.%N)
  ./target/release/riage run --example-a --out "$out" --jobs "$j" > "$work/job_$j.log"
  end=$(date +%s.%N)
  t=$(echo "$end - $start" | bc -l)
  [ -n "$t1" ] || t1=$t
  procs=$(sed -n 's/^units: .*; \([0-9]*\) worker processes$/\1/p' "$work/job_$j.log")
  longest=$(sed -n 's/.*: [0-9]* points\{0,1\} in \([0-9.]*\) s$/\1/p' "$work/job_$j.log" | sort -g | tail -1)
  rows+=("$(printf '| %s | %.1f | %.2f | %.0f %% | %s | %s | %s |' "$j" "$t" \
    "$(echo "$t1 / $t" | bc -l)" "$(echo "100 * $t1 / ($j * $t)" | bc -l)" \
    "$procs" "$longest" "$before")")
done
echo "| workers N | wall TN (s) | speed-up T1/TN | efficiency | worker processes | longest unit (s) | load average before |"
echo "|---|---|---|---|---|---|---|"
printf '%s\n' "${rows[@]}"
echo
echo "The longest unit bounds TN from below: no unit is split further than"
echo "one row (one slew, every load) of one arc at one offset."
