#!/usr/bin/env bash
# Stock ORFS flow for the March controller, then its five figures
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
cores=${FLOW_CORES:-2}

# Start from a clean tree so that every figure comes from this run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Flow
log=$work/flow.log
if ! /usr/bin/time -f "cpu_s %U %S wall_s %e" -o "$work/time.txt" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish >"$log" 2>&1; then
  tail -n 40 "$log" >&2
  echo "run.sh: the flow failed, see $log" >&2
  exit 1
fi
read -r _ user sys _ wall < "$work/time.txt"
awk -v u="$user" -v s="$sys" -v w="$wall" \
  'BEGIN { printf "flow: %.1f CPU minutes, %.1f wall minutes\n", (u + s) / 60, w / 60 }' >&2

# Figures
python3 "$flow_dir/report.py" "$work"
