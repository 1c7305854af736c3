#!/usr/bin/env bash
# usage: corner_sines.sh OUTDIR CORNER...
set -euo pipefail

if [ $# -lt 2 ]; then
    echo "usage: $0 OUTDIR CORNER..." >&2
    exit 2
fi
OUTDIR=$1
shift
CONFIG=signoff/records/records.toml
mkdir -p "$OUTDIR"

# RUNS
# The sine after tuning and calibration, and the corner's noise estimate, side by side.
for corner in "$@"; do
    signoff sim "$CONFIG" sine_tuned --corner "$corner" -j 1 --out "$OUTDIR/sine_$corner" >"$OUTDIR/sine_$corner.log" 2>&1 &
    signoff sim "$CONFIG" noise --corner "$corner" -j 1 --out "$OUTDIR/noise_$corner" >"$OUTDIR/noise_$corner.log" 2>&1 &
done
wait

# SUMMARY
python3 tools/corner_margin.py "$OUTDIR" "$@" | tee "$OUTDIR/summary.txt"
