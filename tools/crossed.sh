#!/usr/bin/env bash
# usage: crossed.sh OUTDIR BENCH...
set -euo pipefail

if [ $# -lt 2 ]; then
    echo "usage: $0 OUTDIR BENCH..." >&2
    exit 2
fi
OUTDIR=$1
shift
CONFIG=signoff/records/records.toml
CORNERS=$(sed -n 's/^name = "\(x_[a-z_]*\)"$/\1/p' "$CONFIG")
mkdir -p "$OUTDIR"

# RUNS
# Four at a time, each in its own folder, nominal devices only.
for bench in "$@"; do
    for corner in $CORNERS; do
        echo "$bench $corner"
    done
done | xargs -P 4 -n 2 sh -c 'signoff sim '"$CONFIG"' "$0" --corner "$1" --samples 0 -j 1 --out '"$OUTDIR"'/"$0"_"$1" >'"$OUTDIR"'/"$0"_"$1".log 2>&1 || echo "$0 $1: signoff sim failed" >&2'

# SUMMARY
for bench in "$@"; do
    for corner in $CORNERS; do
        log=$OUTDIR/${bench}_$corner.log
        if ! grep -q "^$bench $corner" "$log"; then
            echo "$bench $corner: no figures (see $log)"
            continue
        fi
        grep "^$bench $corner" "$log"
        grep "^row .*\(missed\|not measured\)" "$log" | sed "s/^/    /" || true
    done
done | tee "$OUTDIR/summary.txt"
! grep -q "no figures" "$OUTDIR/summary.txt"
