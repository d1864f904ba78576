#!/bin/sh
# Runs hg_cal through the kit's OpenROAD flow into build/flow.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work="${FLOW_WORK:-$root/build/flow}"
mkdir -p "$work"

make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/hg_cal/config.mk" \
  WORK_HOME="$work" FLOW_VARIANT=base \
  NUM_CORES="${NUM_CORES:-2}" \
  "${@:-finish}"
