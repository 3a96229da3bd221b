#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}

rm -rf "$work"
mkdir -p "$work"
export REBEQ_ROOT=$root

# ORFS FLOW
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "the OpenROAD flow stopped, see build/flow/flow.log" >&2
  exit 1
fi

# FIGURES
/usr/bin/python3 "$root/flow/report.py" "$work"
