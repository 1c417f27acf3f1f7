#!/usr/bin/env bash
# ============================================================================
# run.sh  Route of the detector's logic through OpenROAD-flow-scripts
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
run_dir=${SIGNOFF_DIR:-$root/build/flow_xy_logic}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
logs=logs/sky130hd/xy_logic/base
reports=reports/sky130hd/xy_logic/base

# Yosys's ABC hangs where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp

fail() { echo "flow: $*" >&2; exit 1; }

mkdir -p "$run_dir"
cd "$run_dir"

# ----------------------------------------------------------------------------
# Flow: synthesis to the final stage, then KLayout's DRC
# ----------------------------------------------------------------------------
rm -rf logs objects reports results
start=$SECONDS
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk"
      NUM_CORES="${NUM_CORES:-2}")
for target in finish drc; do
  "${flow[@]}" "$target" > "flow_$target.log" 2>&1 ||
    { tail -n 30 "flow_$target.log" >&2; fail "make $target failed; see $run_dir/flow_$target.log"; }
done
echo "flow: make finish drc took $((SECONDS - start)) s" >&2

# ----------------------------------------------------------------------------
# Figures, one corner at a time
# ----------------------------------------------------------------------------
figures() {  # corner liberty
  FIGURES_CORNER=$1 FIGURES_LIB=$libs/sky130_fd_sc_hd__$2.lib FIGURES_SDC=$here/xy_logic.sdc \
    openroad -exit -no_splash -threads "${NUM_CORES:-2}" "$here/figures.tcl" \
    > "figures_$1.log" 2>&1 || fail "openroad at $1 failed; see $run_dir/figures_$1.log"
}
figures slow ss_n40C_1v60
figures fast ff_n40C_1v95
figures typ  tt_025C_1v80

number='^-?[0-9]+([.][0-9]+)?([eE][-+]?[0-9]+)?$'
value() {  # file name: the one number printed as "name = number"
  local found
  found=$(sed -n "s/^$2 = //p" "$1")
  [[ $(wc -l <<< "$found") -eq 1 && $found =~ $number ]] || fail "no $2 in $1"
  echo "$found"
}

setup=$(value figures_slow.log setup_slack_ns)
hold=$(value figures_fast.log hold_slack_ns)
leakage=$(value figures_typ.log leakage_nw)
power=$(value figures_typ.log logic_power_nw)
power_free=$(value figures_typ.log logic_power_free_nw)
cells=$(value figures_typ.log cells)
area=$(value figures_typ.log area_um2)
final_drc=$(value figures_typ.log final_route_drc)
antenna=$(value figures_typ.log antenna_nets)

# The router's own count after its last iteration
route_drc=$(python3 -c 'import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || fail "no detailedroute__route__drc_errors in $logs/5_2_route.json"
[[ $route_drc =~ ^[0-9]+$ ]] || fail "unread router count: $route_drc"

# KLayout's markers, as counted by the flow's drc target
klayout_drc=$(cat "$reports/6_drc_count.rpt") || fail "no $reports/6_drc_count.rpt"
[[ $klayout_drc =~ ^[0-9]+$ ]] || fail "unread KLayout count: $klayout_drc"

# The larger of the router's count and its re-check stands, as in flow/run.sh.
echo "flow: router $route_drc, re-check $final_drc, KLayout $klayout_drc, antenna nets $antenna" >&2
violations=$(( (route_drc > final_drc ? route_drc : final_drc) + klayout_drc + antenna ))

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
echo "cells = $cells"
echo "area_um2 = $area"
echo "leakage_nw = $leakage"
echo "logic_power_nw = $power"
echo "logic_ua = $(awk -v p="$power" 'BEGIN { printf "%.4f", p / 1.8 / 1000 }')"
echo "logic_power_free_nw = $power_free"
