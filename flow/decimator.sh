#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
logs=${SIGNOFF_DIR:-$work}
results=$work/results/sky130hd/sinc3_decimator/base
liberty_dir=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

number() {
  [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$2 could not be read"
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at the ORFS flow"
[[ -d $liberty_dir ]] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"

# stock flow
# make runs inside build/flow, because some steps drop files in their working folder
# and FLOW_HOME must stay untouched
rm -rf "$work"
mkdir -p "$work" "$logs"
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work") >"$logs/flow.log" 2>&1; then
  tail -n 40 "$logs/flow.log" >&2
  fail "the flow stopped, see $logs/flow.log"
fi

# drc count of the last detailed-route iteration
metrics=$work/logs/sky130hd/sinc3_decimator/base/5_2_route.json
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$metrics") || fail "no route metrics in $metrics"
number "$violations" route_violations

# routed timing, one corner at a time
setup=""
hold=""
for corner in ss_100C_1v60 ff_n40C_1v95; do
  report=$logs/slack_$corner.log
  LIBERTY=$liberty_dir/sky130_fd_sc_hd__$corner.lib DESIGN_ODB=$results/6_final.odb \
    PARASITICS=$results/6_final.spef CONSTRAINTS=$root/flow/constraint.sdc \
    openroad -exit -no_init -no_splash -threads 1 "$root/flow/slack.tcl" >"$report" 2>&1 ||
    fail "timing at $corner failed, see $report"
  corner_setup=$(awk '$1 == "setup" {print $2}' "$report")
  corner_hold=$(awk '$1 == "hold" {print $2}' "$report")
  number "$corner_setup" "setup slack at $corner"
  number "$corner_hold" "hold slack at $corner"
  setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN {print (a < b) ? a : b}')
  hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN {print (a < b) ? a : b}')
done

# cpu time of every child process, from the second line of times
times >"$logs/times.log"
cpu=$(awk 'NR == 2 {
  total = 0
  for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
  printf "%.1f", total
}' "$logs/times.log")
number "$cpu" cpu_s

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "cpu_s = $cpu"
