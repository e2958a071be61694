#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

export TMPDIR=/tmp
export WORK_HOME="${FLOW_WORK:-$root/build/flow/waspclk_logic}"
export NUM_CORES=${NUM_CORES:-2}
mkdir -p "$WORK_HOME"

make -C "${FLOW_HOME:?FLOW_HOME must name the stock flow}" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$WORK_HOME" "${@:-finish}"
