#!/usr/bin/env bash
# ============================================================================
# run.sh    Synthesis to detailed route of pll_control
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: no OpenROAD flow at $FLOW_HOME (set FLOW_HOME)" >&2
    exit 1
fi
export FLOW_HOME

# The flow writes a few files into its working folder, so it runs inside the
# work folder and never in the installed tree. The target is the final
# report, which holds the extraction and the power, and the GDS is not
# streamed.
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 \
    "$work/logs/ihp-sg13g2/pll_control/base/6_report.log"
