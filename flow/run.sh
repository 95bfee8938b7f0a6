#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
reports=$work/reports
results=$orfs/results/sky130hd/rawl_fsm/base

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDKs}"
export TMPDIR=/tmp

flow_make() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" "$@"
}

variable() {
  flow_make --no-print-directory "print-$1" | sed -n "s/^$1: //p"
}

# routed block
# a fresh run, so that nothing of an earlier one is read
rm -rf "$orfs" "$reports"
mkdir -p "$reports"
if ! flow_make > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# timing at each corner, power at typical
status=0
for corner in slow fast typical; do
  case $corner in
    slow) liberty=$(variable SLOW_LIB_FILES) ;;
    fast) liberty=$(variable FAST_LIB_FILES) ;;
    typical) liberty=$(variable LIB_FILES) ;;
  esac
  if [ -z "$liberty" ]; then
    echo "flow: no Liberty for the $corner corner" >&2
    status=1
    continue
  fi
  if ! FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
      FLOW_SDC=$root/flow/constraint.sdc \
      openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" > "$reports/sta_$corner.log" 2>&1; then
    tail -n 20 "$reports/sta_$corner.log" >&2
    echo "flow: the $corner session failed, see $reports/sta_$corner.log" >&2
    status=1
  fi
done

# analog-facing pins, in rawl_analog's order on the top edge
python3 "$root/flow/pin_order.py" "$results/6_final.def" || status=1

python3 "$root/flow/read_reports.py" "$work" || status=1
exit $status
