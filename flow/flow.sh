#!/usr/bin/env bash
# kavcol logic through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() {
  echo "flow: $*" >&2
  exit 1
}

# check tools and kit
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in FLOW_HOME ($FLOW_HOME)"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make python3; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done

# Run in a fresh folder each time, because the flow's make rules would
# otherwise keep stages built from older sources.
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"
logs=$work/logs/sky130hd/kavcol/base
reports=$work/reports/sky130hd/kavcol/base

# Run synthesis through the finish stage. Keep the flow's log out of stdout,
# where signoff would read its "name = value" lines as figures.
echo "flow: running OpenROAD-flow-scripts in $work (log flow.log)"
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        finish >flow.log 2>&1); then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Count violations from the detailed-route metrics: DRC errors after the last
# routing pass plus nets that check_antennas flags. Unrouted nets stop the flow
# itself. Slack comes from the corner report that corner_slack.tcl writes in the
# final report stage, checked against that stage's worst-slack metrics.
python3 "$root/flow/flow_figures.py" \
  --route "$logs/5_2_route.json" \
  --finish "$logs/6_report.json" \
  --slack "$reports/6_corner_slack.rpt" \
  --corners "slow fast"
