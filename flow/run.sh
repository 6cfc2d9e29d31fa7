#!/bin/sh
set -u

# a folder of its own, inside the one that signoff gives
root=$(pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then work=$SIGNOFF_DIR/flow; else work=build/flow; fi
case $work in /*) ;; *) work=$root/$work ;; esac
sources=$work/sources

fail() {
  [ -f "$2" ] && tail -n 25 "$2" >&2
  echo "flow: $1, see $2" >&2
  exit 1
}

rm -rf "$sources" "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/flow.log" "$work/figures.log"
mkdir -p "$sources" || exit 1
cp rtl/range_ctl.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/figures.tcl "$sources"/ || exit 1

orfs() {
  timeout 1500 make -C "$FLOW_HOME" DESIGN_CONFIG="$sources/config.mk" WORK_HOME="$work" NUM_CORES=2 TMPDIR=/tmp "$@"
}

# stock flow, synthesis to the final report
orfs > "$work/flow.log" 2>&1 || fail "a step of the flow failed" "$work/flow.log"

# the figures, read from the routed database with the flow's own settings
for name in RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES RANGE_CTL_SDC; do
  value=$(orfs -s print-$name 2>/dev/null | sed -n "s/^$name: //p")
  [ -n "$value" ] || fail "the flow does not define $name" "$work/flow.log"
  export "$name=$value"
done
timeout 600 openroad -no_init -no_splash -exit "$sources/figures.tcl" > "$work/figures.log" 2>&1 ||
  fail "reading the routed design failed" "$work/figures.log"

figures=$(grep -E '^(violations|setup_slack_ns|hold_slack_ns) = -?[0-9.]+$' "$work/figures.log")
[ "$(printf '%s\n' "$figures" | grep -c .)" -eq 3 ] || fail "the figures are incomplete" "$work/figures.log"
printf '%s\n' "$figures"
