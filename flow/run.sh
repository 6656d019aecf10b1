#!/usr/bin/env bash
# Run ORFS on nikel_ctrl
set -euo pipefail
flow_dir="$(cd "$(dirname "$0")" && pwd)"
work_home="${WORK_HOME:-$flow_dir/../build/flow}"
: "${FLOW_HOME:=/opt/orfs/flow}"

mkdir -p "$work_home"
echo "flow: ORFS in $work_home"
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$(cd "$work_home" && pwd)" \
  NUM_CORES="${NUM_CORES:-2}" "${@:-finish}"
