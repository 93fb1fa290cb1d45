#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"
work=$(mkdir -p "${FLOW_WORK:-$root/build/flow}" && cd "${FLOW_WORK:-$root/build/flow}" && pwd)

# one core, so that the flow repeats exactly and leaves the rest of the machine to ngspice
exec make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  "${@:-finish}"
