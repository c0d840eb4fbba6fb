#!/usr/bin/env bash
set -euo pipefail
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}" FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"
results="$work/results/ihp-sg13g2/channel_logic/base"

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@"
}

# PLACE AND ROUTE
# ORFS skips the steps whose results look current, so every run starts empty.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
if ! orfs finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "logic flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi

# TIMING
for corner in slow fast; do
  liberty="$(orfs -s "print-${corner^^}_LIB_FILES" | sed 's/^[^:]*: //')"
  FLOW_CORNER=$corner FLOW_LIBERTY="$liberty" FLOW_RESULTS="$results" \
    FLOW_SDC="$root/flow/channel_logic.sdc" \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.rpt"
done
