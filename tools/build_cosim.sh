#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 1 ] || [ $# -eq 2 ]; then
    echo "usage: $0 OUTDIR [NAME -GPARAMETER=VALUE ...]" >&2
    exit 2
fi

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
mkdir -p "$1"
OUTDIR=$(cd "$1" && pwd)
shift

# A variant for one bench, for example -GTRIM_RESET=0, is built alone under its own name
if [ $# -gt 0 ]; then
    if [[ ! $1 =~ ^keedac_cosim_[a-z0-9_]+$ ]]; then
        echo "build_cosim: variant name $1 must start with keedac_cosim_" >&2
        exit 2
    fi
    for override in "${@:2}"; do
        if [[ ! $override =~ ^-G[A-Z0-9_]+=[0-9]+$ ]]; then
            echo "build_cosim: $override is not a -GPARAMETER=VALUE override" >&2
            exit 2
        fi
    done
fi

for tool in ngspice verilator g++ nm; do
    if ! command -v "$tool" >/dev/null; then
        echo "build_cosim: $tool not found" >&2
        exit 1
    fi
done

SCRATCH=$(mktemp -d "${TMPDIR:-/tmp}/keedac_cosim.XXXXXX")
trap 'rm -rf "$SCRATCH"' EXIT

# ngspice and the compiler cache look in HOME, which may be empty or read-only
if [ -z "${HOME:-}" ] || [ ! -w "${HOME}" ]; then
    export HOME="$SCRATCH/home"
    mkdir -p "$HOME"
fi

SOURCES=(
    "$ROOT/rtl/keedac_encoder.sv"
    "$ROOT/rtl/keedac_cal.sv"
    "$ROOT/rtl/keedac_correct.sv"
    "$ROOT/rtl/keedac_logic.sv"
)
for source in "${SOURCES[@]}" "$ROOT/rtl/keedac_cosim.sv"; do
    if [ ! -f "$source" ]; then
        echo "build_cosim: missing $source" >&2
        exit 1
    fi
done

build() {
    local name=$1
    shift
    local work="$SCRATCH/$name"
    mkdir -p "$work"

    # vlnggen names the library after the first .v argument, hence the copy
    cp "$ROOT/rtl/keedac_cosim.sv" "$work/$name.v"

    (cd "$work" && ngspice vlnggen -- --top-module keedac_cosim "$@" \
        "$name.v" "${SOURCES[@]}" </dev/null >build.log 2>&1) || true

    if [ -f "$work/$name.so" ]; then
        nm -D "$work/$name.so" >"$work/symbols.txt" || true
    fi
    if [ ! -f "$work/$name.so" ] || ! grep -q ' T Cosim_setup$' "$work/symbols.txt"; then
        echo "build_cosim: $name.so was not built" >&2
        tail -n 40 "$work/build.log" >&2
        exit 1
    fi
    # A new inode, so that ngspice runs still holding the old library are not disturbed
    cp "$work/$name.so" "$OUTDIR/$name.so.new"
    mv -f "$OUTDIR/$name.so.new" "$OUTDIR/$name.so"
    echo "built $OUTDIR/$name.so"
}

# LIBRARIES
if [ $# -gt 0 ]; then
    build "$@"
    exit 0
fi
build keedac_cosim
build keedac_cosim_short -GSETTLE=64 -GLOG2N=8
build keedac_cosim_cal -GSETTLE=32 -GLOG2N=6
