#!/usr/bin/env bash
# Usage: [FLOW_WORK=DIR] flow/run.sh [ORFS target ...]
# Runs the whole flow by default, into build/flow/{logs,objects,reports,results}/ihp-sg13g2/sar_cal/base.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"
work=$(mkdir -p "${FLOW_WORK:-$root/build/flow}" && cd "${FLOW_WORK:-$root/build/flow}" && pwd)

# One core: the flow shares the machine with ngspice runs, and one core keeps it repeatable.
exec make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  "${@:-finish}"
