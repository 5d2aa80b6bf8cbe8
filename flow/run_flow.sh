#!/usr/bin/env bash
# Controller place and route
set -euo pipefail

root=$(pwd)
work=$root/build/flow
config=$root/flow/config.mk
sdc=$root/flow/constraint.sdc
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
flow_home=${FLOW_HOME:-/opt/orfs/flow}

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# Start from a clean work area
[[ -f $config && -f rtl/dll_ctrl.sv ]] || fail "run from the project root"
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow to a routed design
echo "run_flow: running OpenROAD-flow-scripts in $work"
start=$SECONDS
make -C "$flow_home" DESIGN_CONFIG="$config" WORK_HOME="$work" finish \
  > "$work/make.log" 2>&1 || { tail -n 30 "$work/make.log" >&2; fail "flow failed, see $work/make.log"; }
echo "run_flow: flow finished in $((SECONDS - start)) s"

# Check the results and reports
results=$work/results/sky130hd/dll_ctrl/base
reports=$work/reports/sky130hd/dll_ctrl/base
logs=$work/logs/sky130hd/dll_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log" "$logs/5_2_route.json"; do
  [[ -s $file ]] || fail "missing $file"
done
for file in "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
  [[ -f $file ]] || fail "missing $file"
done

# Read routing and antenna violations
# The router leaves its DRC report empty when clean, so the count in the report
# is checked against the router's own metric.
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
drc_metric=$(python3 -c 'import json,sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
[[ $drc == "$drc_metric" ]] || fail "DRC report has $drc violations, router metric $drc_metric"
antenna=$(sed -n 's/.*ANT-0002.* Found \([0-9]\+\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in $logs/5_2_route.log"
echo "run_flow: $drc DRC and $antenna antenna violations after routing"

# Time the routed design one corner at a time
corner() {
  local name=$1 lib=$2
  echo "run_flow: timing the $name corner" >&2
  CORNER_LIB=$lib FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef SDC_FILE=$sdc \
    openroad -no_init -no_splash -exit "$root/flow/report_corner.tcl" > "$work/timing_$name.log" 2>&1 \
    || fail "timing at $name failed, see $work/timing_$name.log"
}

figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\?[0-9.]\+\)$/\1/p" "$work/timing_$2.log" | tail -n 1)
  [[ -n $value ]] || fail "no $1 in $work/timing_$2.log"
  echo "$value"
}

corner slow "$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib"
corner fast "$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib"
corner typical "$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib"

setup_slow=$(figure corner_setup_slack_ns slow)
setup_fast=$(figure corner_setup_slack_ns fast)
hold_slow=$(figure corner_hold_slack_ns slow)
hold_fast=$(figure corner_hold_slack_ns fast)
power=$(figure corner_power_mw typical)
echo "run_flow: setup slack $setup_slow ns slow, $setup_fast ns fast"
echo "run_flow: hold slack $hold_slow ns slow, $hold_fast ns fast"

# Print the figures
minimum() { python3 -c 'import sys; print(min(float(a) for a in sys.argv[1:]))' "$@"; }
echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $(minimum "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(minimum "$hold_slow" "$hold_fast")"
echo "power_default_mw = $power"
