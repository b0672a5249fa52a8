#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------------------
# flow.sh  Control logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-$here/../build/flow}")

# A fresh work folder every run, so that no report of an earlier run is read as this one's.
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish
