#!/bin/sh
# The flow's own "make lvs" is left out: as installed it compares nothing on ihp-sg13g2 and
# only writes "LVS not supported on this platform" as its result.
set -eu
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow directory}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# a fresh run every time, because the flow's make keeps results that look up to date
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }
