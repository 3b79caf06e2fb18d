#!/usr/bin/env bash
set -euo pipefail

fail() { echo "flow: $*" >&2; exit 1; }

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || fail "usage: flow/run.sh WORK_FOLDER (or set SIGNOFF_DIR)"
work=$(realpath -m "$work")
case "$work/" in
  "$root"/build/*) ;;
  "$root"/*) fail "$work is inside the tracked tree, give a folder under build/ or outside the project" ;;
esac
mkdir -p "$work"

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS flow at FLOW_HOME=$FLOW_HOME"
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
variant=$work/results/ihp-sg13g2/kamphase_test/base
logs=$work/logs/ihp-sg13g2/kamphase_test/base
reports=$work/reports/ihp-sg13g2/kamphase_test/base

# STOCK FLOW
# make reuses whatever results it finds, so an earlier run in the same folder is cleared first
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/sta"
echo "flow: ORFS route of kamphase_test into $work (log flow.log)" >&2
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 route \
  >"$work/flow.log" 2>&1 || { tail -n 20 "$work/flow.log" >&2; fail "ORFS flow failed, see $work/flow.log"; }
[ -s "$variant/5_route.odb" ] || fail "ORFS wrote no $variant/5_route.odb"

# ONE CORNER A SESSION
# the Liberty and extraction rules are the ones the flow itself used
setting() {
  local line
  line=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "print-$1" 2>/dev/null | grep "^$1: ") \
    || fail "ORFS has no setting $1"
  line=${line#"$1: "}
  [ -n "$line" ] || fail "ORFS setting $1 is empty"
  echo "$line"
}
rcx=$(setting RCX_RULES)
for corner in slow fast; do
  libs=$(setting "${corner^^}_LIB_FILES")
  mkdir -p "$work/sta/$corner"
  (cd "$work/sta/$corner" && \
    STA_LIBERTY=$libs STA_ODB=$variant/5_route.odb STA_SDC=$root/flow/constraint.sdc STA_RCX=$rcx \
    openroad -no_init -exit -threads 1 "$root/flow/sta.tcl" >sta.log 2>&1) \
    || { tail -n 20 "$work/sta/$corner/sta.log" >&2; fail "OpenSTA at the $corner corner failed, see $work/sta/$corner/sta.log"; }
  # a constraint that matches nothing only warns, and would leave its paths untimed
  if grep -E "^\[(WARNING|ERROR)|^Error" "$work/sta/$corner/sta.log" >&2; then
    fail "OpenSTA at the $corner corner warned, see $work/sta/$corner/sta.log"
  fi
done

# FIGURES
python3 "$root/flow/figures.py" \
  --setup "$work"/sta/{slow,fast}/setup.rpt \
  --hold "$work"/sta/{slow,fast}/hold.rpt \
  --groups asynchronous ph0 ring_clk tclk \
  --route-log "$logs/5_2_route.log" \
  --route-report "$reports/5_route_drc.rpt"
