#!/usr/bin/env bash
set -euo pipefail

[ $# -eq 1 ] || { echo "usage: $0 OUT" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
platform=$FLOW_HOME/platforms/ihp-sg13g2

# STOCK FLOW
# The stages of an earlier run in the same folder would be taken as up to date, so they go first.
# Make runs in the output folder, since some steps write into the current one.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
(cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2) \
  > "$out/flow.log" 2>&1 || { tail -30 "$out/flow.log" >&2; echo "run_flow: the flow failed, see $out/flow.log" >&2; exit 1; }
results=$out/results/ihp-sg13g2/wake_seq/base
for file in 6_final.odb 6_final.spef 6_final.v; do
  [ -s "$results/$file" ] || { echo "run_flow: the flow wrote no $file" >&2; exit 1; }
done

# SLACK, ONE CORNER AT A TIME
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS=$results LIBERTY=$liberty SDC=$root/flow/constraint.sdc CORNER=$corner \
    openroad -no_init -exit "$root/flow/time_corner.tcl" > "$out/time_$corner.log" 2>&1 \
    || { tail -20 "$out/time_$corner.log" >&2; echo "run_flow: timing at $corner failed" >&2; exit 1; }
  grep -E "^(setup|hold)_slack_${corner}_ns = -?[0-9.]+$" "$out/time_$corner.log" > "$out/figures_$corner.txt" || true
  [ "$(wc -l < "$out/figures_$corner.txt")" -eq 2 ] \
    || { echo "run_flow: no slack read at $corner, see $out/time_$corner.log" >&2; exit 1; }
done

# ROUTING VIOLATIONS
metrics=$out/logs/ihp-sg13g2/wake_seq/base/5_2_route.json
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$metrics") \
  || { echo "run_flow: no violation count in $metrics" >&2; exit 1; }

cat "$out/figures_slow.txt" "$out/figures_fast.txt"
echo "route_violations = $violations"
