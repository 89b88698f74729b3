#!/bin/sh
# Stock OpenROAD flow of the test sequencer
# From the project's root: sh flow/run.sh [FOLDER]   (default build/flow)
set -eu

out=${1:-build/flow}
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
: "${PYTHON:=python3}"
export FLOW_HOME PDK_ROOT
root=$(pwd)
config=$root/flow/config.mk
test -f "$config" || { echo "flow/run.sh: run it from the project's root" >&2; exit 2; }

# every run starts afresh, so that no figure comes from an earlier one
mkdir -p "$out"
out=$(cd "$out" && pwd)
for part in logs objects reports results; do rm -rf "$out/$part/sky130hd/test_seq"; done

# ORFS reads settings.mk and leaves files in its working folder: run it in the output folder
start=$(date +%s)
status=0
( cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$out" \
    NUM_CORES=2 finish ) > "$out/flow.log" 2>&1 || status=$?
echo "flow took $(( $(date +%s) - start )) s; log $out/flow.log" >&2
if [ "$status" -ne 0 ]; then
  tail -n 30 "$out/flow.log" >&2
  echo "flow/run.sh: the flow failed (exit $status)" >&2
  exit 1
fi

logs=$out/logs/sky130hd/test_seq/base
"$PYTHON" "$root/tools/flow_report.py" --route "$logs/5_2_route.json" --finish "$logs/6_report.json" \
  --corners "$out/reports/sky130hd/test_seq/base/6_corner_slack.rpt"
