#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
mkdir -p "$work"

# The flow's make lvs fails as installed, so the run ends at the final report.
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT="$root" \
  WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" finish
