#!/usr/bin/env bash
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/flow}
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)

for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
    exit 1
fi
[ -n "${PDK_ROOT:-}" ] || { echo "flow: PDK_ROOT is not set" >&2; exit 1; }

# FLOW
# Make runs in the work folder, because some steps write into the current directory.
# The folder is emptied first, so that no stage of an earlier run is taken as done.
rm -rf "$WORK/orfs"
if ! (cd "$WORK" && make -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK/orfs" NUM_CORES=2 finish) \
        >"$WORK/flow.log" 2>&1; then
    echo "flow: the OpenROAD flow failed, see $WORK/flow.log" >&2
    tail -n 30 "$WORK/flow.log" >&2
    exit 1
fi

# FIGURES
# Power is the higher of the slow and fast corners at 20 MHz, with every input but the
# clock at 0.1 transitions a cycle (flow/activity.tcl).
python3 "$ROOT/flow/flow_report.py" "$WORK/orfs" --design keedac_logic --platform sky130hd
