#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow_bench.sh   SAR logic through the OpenROAD flow, routed and timed
# ----------------------------------------------------------------------------
# Usage: flow/flow_bench.sh [OUT], OUT defaulting to $SIGNOFF_DIR
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "flow_bench: give an output folder or set SIGNOFF_DIR" >&2
  exit 1
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)

fail() {
  echo "flow_bench: $*" >&2
  exit 1
}

# ---- Tools -----------------------------------------------------------------
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME is not an OpenROAD flow"
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done
platform=$FLOW_HOME/platforms/ihp-sg13g2
[ -d "$platform" ] || fail "ihp-sg13g2 platform not in $FLOW_HOME"

# ---- Flow ------------------------------------------------------------------
# Each run starts empty and keeps Yosys's Liberty cache in its own folder.
work=$out/orfs
rm -rf "$work" "$out/tmp"
mkdir -p "$work" "$out/tmp"
export TMPDIR=$out/tmp

# Yosys drives yosys-abc through pipes, and with TERM unset or dumb (as
# under env -i in CI) the two wait on each other in the first ABC pass
# until the bench times out. The flow runs with TERM=xterm for that reason.
export TERM=xterm

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=1 finish > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  fail "the flow stopped, see $out/flow.log"
fi

results=$work/results/ihp-sg13g2/sar_cal/base
logs=$work/logs/ihp-sg13g2/sar_cal/base
reports=$work/reports/ihp-sg13g2/sar_cal/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$file" ] || fail "$file is missing or empty"
done

# ---- Timing, one corner at a time ------------------------------------------
declare -A liberty=(
  [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  if ! SAR_CORNER=$corner SAR_LIBERTY=${liberty[$corner]} SAR_ODB=$results/6_final.odb \
       SAR_SPEF=$results/6_final.spef SAR_SDC=$root/flow/sar_cal.sdc \
       SAR_REPORT=$out/sta_$corner.rpt \
       openroad -no_init -threads 1 -exit "$root/flow/flow_sta.tcl" > "$out/sta_$corner.log" 2>&1; then
    tail -n 20 "$out/sta_$corner.log" >&2
    fail "timing at the $corner corner stopped, see $out/sta_$corner.log"
  fi
  # A constraint that matches nothing is only a warning in OpenSTA.
  if grep -E "WARNING|^Warning" "$out/sta_$corner.log" >&2; then
    fail "timing at the $corner corner warned, see $out/sta_$corner.log"
  fi
done

# ---- Figures ---------------------------------------------------------------
grep -m 1 "^DIEAREA" "$results/6_final.def" || fail "6_final.def has no die area"
sed -n '/^Cell type report/,/^ *Total/p' "$logs/6_report.log"
python3 "$root/flow/flow_figures.py" \
  --route-log "$logs/5_2_route.log" \
  --drc-report "$reports/5_route_drc.rpt" \
  --sta slow="$out/sta_slow.rpt" \
  --sta fast="$out/sta_fast.rpt"
