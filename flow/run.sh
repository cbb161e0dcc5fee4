#!/usr/bin/env bash
# ============================================================================
# run.sh    Trim logic through the OpenROAD flow on sky130hd
# ============================================================================
set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

ROOT=$(pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
WORK=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
CONFIG=$ROOT/flow/config.mk
HD_LIB=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib

[ -f rtl/pharb_trim.sv ] || fail "run from the project root"
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow Makefile under $FLOW_HOME"

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=2

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
mkdir -p "$WORK"
rm -rf "$WORK"/{logs,objects,reports,results}
RESULTS=$WORK/results/sky130hd/pharb_trim/base
REPORTS=$WORK/reports/sky130hd/pharb_trim/base
LOGS=$WORK/logs/sky130hd/pharb_trim/base

# The flow's Makefile must run its steps in its own order, so a -j from an
# outer make is not passed on.
unset MAKEFLAGS MFLAGS MAKELEVEL

start=$SECONDS
(cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG" \
  WORK_HOME="$WORK" NUM_CORES=2 finish) > "$WORK/flow.log" 2>&1 \
  || fail "the flow failed, see $WORK/flow.log"
echo "flow finished in $((SECONDS - start)) s"

for file in 6_final.odb 6_final.spef 6_final.v; do
  [ -s "$RESULTS/$file" ] || fail "missing $RESULTS/$file"
done

# ----------------------------------------------------------------------------
# Timing at each corner
# ----------------------------------------------------------------------------
declare -A lib=(
  [slow]=$HD_LIB/sky130_fd_sc_hd__ss_n40C_1v60.lib
  [fast]=$HD_LIB/sky130_fd_sc_hd__ff_100C_1v95.lib
)
for corner in slow fast; do
  FLOW_RESULTS=$RESULTS FLOW_CORNER=$corner FLOW_LIB=${lib[$corner]} \
    FLOW_SDC=$ROOT/flow/constraint.sdc \
    openroad -exit -no_init -threads 2 "$ROOT/flow/corner.tcl" \
    > "$WORK/sta_$corner.log" 2>&1 \
    || fail "OpenSTA failed at $corner, see $WORK/sta_$corner.log"
done

# One value from the corner logs, or stop
read_value() {
  local value
  value=$(awk -v key="$1" -v name="$2" '$1 == key && $(NF-1) == name { print $NF }' "$3")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $2 in $3"
  echo "$value"
}

setup=
hold=
slew=0
cap=0
fanout=0
for corner in slow fast; do
  log=$WORK/sta_$corner.log
  value=$(read_value corner setup_ns "$log")
  setup=$(awk -v a="$value" -v b="${setup:-$value}" 'BEGIN { print (a < b) ? a : b }')
  value=$(read_value corner hold_ns "$log")
  hold=$(awk -v a="$value" -v b="${hold:-$value}" 'BEGIN { print (a < b) ? a : b }')
  value=$(read_value corner max_slew "$log")
  slew=$((slew + value))
  value=$(read_value corner max_cap "$log")
  cap=$((cap + value))
  value=$(read_value corner max_fanout "$log")
  fanout=$((fanout + value))
done
antenna=$(read_value antenna antenna "$WORK/sta_slow.log")

# ----------------------------------------------------------------------------
# Routing DRC
# ----------------------------------------------------------------------------
# Take the count from the router's metrics and check it against the lines
# of its report, which lists every violation left after the last pass.
drc=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$LOGS/5_2_route.json" 2>/dev/null) || fail "no routing DRC count in $LOGS/5_2_route.json"
[ -f "$REPORTS/5_route_drc.rpt" ] || fail "missing $REPORTS/5_route_drc.rpt"
listed=$(grep -c 'violation type' "$REPORTS/5_route_drc.rpt" || true)
[ "$listed" -eq "$drc" ] || fail "routing DRC count $drc disagrees with $listed in 5_route_drc.rpt"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
echo "routing_drc = $drc"
echo "antenna = $antenna"
echo "max_slew = $slew"
echo "max_cap = $cap"
echo "max_fanout = $fanout"
echo "violations = $((drc + antenna + slew + cap + fanout))"
echo "setup_ns = $setup"
echo "hold_ns = $hold"
