#!/usr/bin/env bash
# Ninta sequencer flow run
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
cores=${NUM_CORES:-2}
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$out/results/ihp-sg13g2/ninta_seq/base
reports=$out/signoff
started=$(date +%s)

# Run the stock flow to a routed and filled database. The project's make flags are
# dropped, because a variable given to it (CORNER=ss_cold) would override the flow's own.
echo "flow: synthesis to detailed routing in $out ($cores cores)" >&2
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$out" NUM_CORES="$cores" route > "$out/flow.log" 2>&1 || {
  tail -n 30 "$out/flow.log" >&2
  echo "flow: the stock flow failed, see $out/flow.log" >&2
  exit 1
}

# Check, extract and write the netlists
echo "flow: checking and extracting the routed database" >&2
rm -rf "$reports"
mkdir -p "$reports"
ODB="$results/5_route.odb" OUT="$reports" RCX_RULES="$platform/rcx_patterns.rules" \
  LIBERTY="$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" CDL="$platform/cdl/sg13g2_stdcell.cdl" \
  openroad -no_init -exit "$root/flow/extract.tcl" > "$reports/extract.log" 2>&1 || {
  tail -n 20 "$reports/extract.log" >&2
  echo "flow: extraction failed, see $reports/extract.log" >&2
  exit 1
}
cp "$results/1_2_yosys.v" "$reports/ninta_seq_synth.v"

# Time each corner in its own OpenROAD run
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing the $corner corner" >&2
  ODB="$results/5_route.odb" SDC="$root/flow/ninta_seq.sdc" LIBERTY="$liberty" \
    SPEF="$reports/ninta_seq.spef" REPORT="$reports/timing_$corner.rpt" \
    openroad -no_init -exit "$root/flow/sta.tcl" > "$reports/timing_$corner.log" 2>&1 || {
    tail -n 20 "$reports/timing_$corner.log" >&2
    echo "flow: timing failed at the $corner corner, see $reports/timing_$corner.log" >&2
    exit 1
  }
done
echo "flow: done in $(( $(date +%s) - started )) s" >&2
# Read the times in this shell, because a command substitution would time only its own subshell
times > "$out/times.txt"
cpu=$(awk '{ for (i = 1; i <= NF; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
  END { printf "%.1f", total }' "$out/times.txt")
echo "flow: CPU time $cpu s, subprocesses included" >&2

# Print the figures
cd "$root"
python3 -m measure.flow "$out"
