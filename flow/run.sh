#!/usr/bin/env bash
# ============================================================================
# run.sh  stock flow on ctrl, then timing at slow and fast
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/ctrl/base
reports=$work/reports/sky130hd/ctrl/base
libs=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?FLOW_HOME is not set}"

for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

# ---- place and route ----
# Every run starts from an empty folder, and make runs there, so nothing is
# written into the flow's own tree.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
       WORK_HOME="$work" CTRL_ROOT="$root" NUM_CORES=2 finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# ---- timing at each corner ----
for corner in slow fast; do
  case $corner in
    slow) liberty=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  if ! LIBERTY=$liberty RESULTS=$results openroad -no_init -no_splash -threads 2 \
         -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1; then
    tail -n 20 "timing_$corner.log" >&2
    echo "run.sh: timing at $corner failed" >&2
    exit 1
  fi
done

# ---- gate netlist as SPICE ----
# netlist/ctrl.spice is committed from this file (make ctrl-spice).
python3 "$root/tools/ctrl_spice.py" "$results/1_2_yosys.v" "$work/ctrl.spice" \
  --source "the stock flow's synthesis of rtl/ctrl.sv (sky130hd, 1_2_yosys.v)"

# ---- figures ----
read_figure() {
  local value
  value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2")
  if [ "$(printf '%s\n' "$value" | grep -c .)" -ne 1 ]; then
    echo "run.sh: no single $1 in $2" >&2
    exit 1
  fi
  printf '%s\n' "$value"
}

worse() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }

# The router's last count and its report must both be there; the larger is kept.
[ -f "$reports/5_route_drc.rpt" ] || { echo "run.sh: no detailed-route DRC report" >&2; exit 1; }
drc_report=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
drc_log=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' \
            "$work/logs/sky130hd/ctrl/base/5_2_route.log" | tail -n 1)
[ -n "$drc_log" ] || { echo "run.sh: no violation count in the route log" >&2; exit 1; }
drc=$(( drc_log > drc_report ? drc_log : drc_report ))
antenna=$(read_figure antenna_violations timing_slow.log)

setup=$(worse "$(read_figure setup_slack_ns timing_slow.log)" "$(read_figure setup_slack_ns timing_fast.log)")
hold=$(worse "$(read_figure hold_slack_ns timing_slow.log)" "$(read_figure hold_slack_ns timing_fast.log)")

echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
