#!/usr/bin/env bash
# riage's benchmark, as Markdown on stdout (progress on stderr):
#
#   bash scripts/bench.sh > reports/bench.md
#
# (a) What one characterisation point of inv_1 costs: in a libngspice session
#     with the deck loaded once, against one `ngspice -b` process per point
#     with the kit's FET-only model files and with its full sky130.lib.spice
#     (section tt). (examples/bench_point.rs)
# (b) Parallel efficiency: the wall time and efficiency T1 / (N x TN) of the
#     default job (inv_1, nand2_4, buf_8; fresh and three stress times with
#     the EXAMPLE A) at 1, 2 and nproc workers; then the machine's own
#     scaling (an awk loop and a batch of buf_8's rows, each alone against 2
#     and nproc copies at once: the ceiling for any pool of workers).
#
# Wall times depend on the machine and on what else runs on it: the load
# average before each measurement is printed beside it. Measure on a quiet
# machine. RIAGE_BENCH_JOBS overrides the worker counts of (b), e.g. "1 2";
# the first is the reference (T1 and U1 stand for its figures).
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/setup.sh >&2
command -v bc >/dev/null 2>&1 || riage_apt bc >&2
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
echo
echo "### The machine alone: one task against 2 and $n copies at once"
echo
echo "Each task alone, then 2 and $n copies of it at once (wall time of the"
echo "group); scaling = alone / together (100 % is perfect). The second task"
echo "is a batch of riage's own units (buf_8's four fresh rows at the"
echo "smallest and largest slews, prepared by the 1-worker job above), so its"
echo "scaling bounds the efficiency any pool of riage workers can reach on"
echo "this machine."
echo
echo "| task | alone (s) | 2 at once (s) | scaling | $n at once (s) | scaling | load average before |"
echo "|---|---|---|---|---|---|---|"
group() { # function, copies: wall time (s) of that many copies at once
  local start end
  start=$(date +%s.%N)
  for k in $(seq "$2"); do "$1" "$k" & done
  wait
  end=$(date +%s.%N)
  echo "$end - $start" | bc -l
}
scale() { # name, function
  local before one two all
  before=$(loadavg)
  one=$(group "$2" 1)
  two=$(group "$2" 2)
  all=$(group "$2" "$n")
  printf '| %s | %.2f | %.2f | %.0f %% | %.2f | %.0f %% | %s |\n' "$1" "$one" "$two" \
    "$(echo "100 * $one / $two" | bc -l)" "$all" "$(echo "100 * $one / $all" | bc -l)" "$before"
}
loop() { awk 'BEGIN { for (i = 0; i < 2e8; i++) x += i * i }'; }
cal="$work/calib"
rm -rf "$cal"
mkdir -p "$cal"
for k in $(seq 1 "$n"); do
  mkdir -p "$cal/c$k"
  cp -r "$work/job_$j1/runs/buf_8/extract" "$work/job_$j1/runs/buf_8/worker.json" \
    "$work/job_$j1/runs/buf_8/"*.sp "$cal/c$k/"
done
rows_buf8() {
  rm -rf "$cal/c$1/units"
  ./target/release/riage units --run-dir "$cal/c$1" --offsets fresh:0e0:- \
    --units fresh__A-X__s0,fresh__A-X__s1,fresh__A-X__s5,fresh__A-X__s6 > /dev/null
}
echo "bench: (b) machine" >&2
scale "awk loop (CPU only)" loop
scale "riage units: buf_8's rows 1, 2, 6, 7 fresh (deck load included)" rows_buf8
echo

# The issue's goal (riage::spec::PARALLEL_EFFICIENCY_GOAL, pinned by
# tests/spec.rs) at 8 workers, and UNMET.md kept true: a miss must be
# listed there, and a listed row must be a miss.
goal=$(sed -n 's/^pub const PARALLEL_EFFICIENCY_GOAL: f64 = \([0-9.]*\);$/\1/p' src/spec.rs)
[ -n "$goal" ] || { echo "bench: no PARALLEL_EFFICIENCY_GOAL in src/spec.rs" >&2; exit 1; }
eff=$(echo "100 * $j1 * $t1 / ($j * $t)" | bc -l)
met=$(echo "$eff >= 100 * $goal" | bc -l)
row=$(grep -c '^| bench-efficiency ' UNMET.md || true)
echo
if [ "$j" != 8 ]; then
  printf 'Goal: efficiency >= %.0f %% at 8 workers; not judged here (the largest count run was %s).\n' \
    "$(echo "100 * $goal" | bc -l)" "$j"
  exit 0
fi
printf 'Goal: efficiency >= %.0f %% at %s workers. Measured: %.0f %% (%s).\n' \
  "$(echo "100 * $goal" | bc -l)" "$j" "$eff" "$([ "$met" = 1 ] && echo met || echo "not met: a row of UNMET.md")"
if [ "$met" = 1 ] && [ "$row" != 0 ]; then
  echo "bench: UNMET.md lists bench-efficiency, but it is met here" >&2
  exit 1
elif [ "$met" != 1 ] && [ "$row" = 0 ]; then
  echo "bench: efficiency $eff % at $j workers is below the goal and not listed in UNMET.md" >&2
  exit 1
fi
