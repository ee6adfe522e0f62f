#!/usr/bin/env bash
# riage's benchmark, as Markdown on stdout (progress on stderr):
#
#   bash scripts/bench.sh > reports/bench.md
#
# (a) What one characterisation point of inv_1 costs: in a libngspice session
#     with the deck loaded once, against one `ngspice -b` process per point
#     with the kit's FET-only model files and with its full sky130.lib.spice
#     (section tt). (examples/bench_point.rs)
# (b) Parallel efficiency: first the machine's own scaling (one CPU-bound
#     awk loop alone against nproc copies at once, the ceiling), then the
#     wall time and efficiency T1 / (N x TN) of the default job (inv_1,
#     nand2_4, buf_8; fresh and three stress times with the EXAMPLE A) at
#     1, 2 and nproc workers.
#
# Wall times depend on the machine and on what else runs on it: the load
# average before each measurement is printed beside it. Measure on a quiet
# machine. RIAGE_BENCH_JOBS overrides the worker counts of (b), e.g. "1 2";
# the first is the reference (T1 and U1 stand for its figures).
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

echo "## (b) Parallel efficiency"
echo
echo "### The machine alone: one CPU-bound loop against $n at once"
echo
loop() { awk 'BEGIN { for (i = 0; i < 3e7; i++) x += i * i }'; }
before=$(loadavg)
echo "bench: (b) machine" >&2
start=$(date +%s.%N); loop; end=$(date +%s.%N)
one=$(echo "$end - $start" | bc -l)
start=$(date +%s.%N)
for _ in $(seq "$n"); do loop & done
wait
end=$(date +%s.%N)
all=$(echo "$end - $start" | bc -l)
printf 'The same awk loop (no riage) took %.2f s alone and %.2f s with %s copies at\n' "$one" "$all" "$n"
printf 'once (load average before: %s): %.0f %% of perfect scaling. No process\n' "$before" "$(echo "100 * $one / $all" | bc -l)"
echo "pool on this machine can do better than that at $n workers."
echo

echo "### The default job at $(echo $jobs_list | sed 's/ /, /g') workers"
echo
echo "\`riage run --example-a\` (3 cells x 4 offsets), a new output folder each"
echo "time. Wall time is the whole command (preparation, units, Liberty)."
echo "Efficiency is T1 / (N x TN)."
echo
rows=()
t1=
j1=
b1=
for j in $jobs_list; do
  out="$work/job_$j"
  rm -rf "$out"
  before=$(loadavg)
  echo "bench: (b) $j workers" >&2
  start=$(date +%s.%N)
  ./target/release/riage run --example-a --out "$out" --jobs "$j" > "$work/job_$j.log"
  end=$(date +%s.%N)
  t=$(echo "$end - $start" | bc -l)
  [ -n "$t1" ] || { t1=$t; j1=$j; }
  procs=$(sed -n 's/^units: .*; \([0-9]*\) worker processes$/\1/p' "$work/job_$j.log")
  secs=$(sed -n 's/.*: [0-9]* points\{0,1\} in \([0-9.]*\) s$/\1/p' "$work/job_$j.log")
  longest=$(echo "$secs" | sort -g | tail -1)
  busy=$(echo "$secs" | paste -sd+ | bc -l)
  [ -n "$b1" ] || b1=$busy
  rows+=("$(printf '| %s | %.1f | %.2f | **%.0f %%** | %.0f | %.2f | %.0f %% | %s | %s | %s |' "$j" "$t" \
    "$(echo "$t1 / $t" | bc -l)" "$(echo "100 * $j1 * $t1 / ($j * $t)" | bc -l)" \
    "$busy" "$(echo "$busy / $b1" | bc -l)" "$(echo "100 * $busy / ($j * $t)" | bc -l)" \
    "$procs" "$longest" "$before")")
done
echo "| workers N | wall TN (s) | speed-up T1/TN | efficiency T1/(N TN) | unit time U (s) | U / U1 | pool use U/(N TN) | worker processes | longest unit (s) | load average before |"
echo "|---|---|---|---|---|---|---|---|---|---|"
printf '%s\n' "${rows[@]}"
echo
echo "U is the sum of the units' own times (each measured inside its worker,"
echo "deck loading excluded). U / U1 > 1 means the same units ran slower with"
echo "N of them at once (shared cores, caches, clock; or other load): that part"
echo "of the loss is the machine's. U / (N TN) is how busy the pool kept the N"
echo "workers with units; the rest is preparation, process starts and deck"
echo "loads, and the tail. The longest unit bounds TN from below: no unit is"
echo "split further than one row (one slew, every load) of one arc at one offset."
