#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$PWD/build/flow
rm -rf "$work"
mkdir -p "$work"

# Only up to the final report and GDS. The flow's make lvs fails as installed, so it is not run.
export TMPDIR=/tmp
if ! make -C "$work" -f "$flow_home/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" FLOW_HOME="$flow_home" \
    WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the flow stopped; see $work/flow.log" >&2
  exit 1
fi
