#!/bin/sh
# Stock ORFS flow for revlo_ctrl on sky130hd, into the folder given (default build/flow)
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${PDK_ROOT:=/opt/pdk}"
: "${FLOW_HOME:=/opt/orfs/flow}"
export PDK_ROOT FLOW_HOME

# ORFS does not track its configuration: start each run clean
cd "$work"
rm -rf results logs reports objects slack flow.log
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "run.sh: the flow failed (log: $work/flow.log)" >&2
  exit 1
}
test -s "$work/results/sky130hd/revlo_ctrl/base/6_final.odb" || {
  echo "run.sh: the flow wrote no 6_final.odb" >&2
  exit 1
}
