#!/usr/bin/env python3
"""Histogram of the yield bench's SNDR over its mismatch draws, as a small PNG for the datasheet."""

import argparse
import csv
import re
import sys
from pathlib import Path

ROW = "yield"
BENCH = "yield"
PASS_DB = 54.0
WHERE = re.compile(r"^(\w+), mean of (\d+) samples$")


def read_yields(path):
    """{corner: (yield, samples)} of the yield row in a signoff values table."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}")
    found = {}
    for row in rows:
        if row.get("row") != ROW:
            continue
        match = WHERE.match(row.get("where") or "")
        if not match:
            raise SystemExit(f"{path}: the yield row's place '{row.get('where')}' is not 'CORNER, mean of N samples'")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise SystemExit(f"{path}: the yield at {match[1]} is not a number: {row.get('value')}")
        found[match[1]] = (value, int(match[2]))
    if not found:
        raise SystemExit(f"{path} holds no row {ROW}")
    return found


def read_draws(spec, corner, samples):
    """SNDR in dB of every draw of a corner, from the logs of the bench's sample folders."""
    values = []
    for sample in range(1, samples + 1):
        log = spec / BENCH / f"{corner}_sample_{sample}" / "command.log"
        try:
            found = re.findall(r"(?m)^sndr_db\s*=\s*(\S+)\s*$", log.read_text(errors="replace"))
        except OSError:
            raise SystemExit(f"cannot read {log}")
        try:
            values.append(float(found[-1]))
        except (IndexError, ValueError):
            raise SystemExit(f"{log} holds no number sndr_db")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="spec folder of a signoff run or sim, holding values.csv")
    parser.add_argument("--out", default="doc/yield_histogram.png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec = Path(arguments.spec)
    yields = read_yields(spec / "values.csv")
    draws = {corner: read_draws(spec, corner, samples) for corner, (_, samples) in sorted(yields.items())}
    low = min(min(values) for values in draws.values())
    high = max(max(values) for values in draws.values())
    edges = [low - 0.25 + 0.5 * index for index in range(int((high - low) / 0.5) + 2)]

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, values in draws.items():
        share, samples = yields[corner]
        axes.hist(values, bins=edges, histtype="step", linewidth=1.2,
                  label=f"{corner}: {100 * share:.1f}% of {samples} at {PASS_DB:g} dB or more")
    axes.axvline(PASS_DB, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(0, axes.get_ylim()[1] * 1.3)
    axes.set_xlabel("SNDR after calibration (dB), -6 dBFS, 20 MHz")
    axes.set_ylabel("draws")
    axes.set_title(arguments.title, fontsize=9)
    axes.legend(fontsize=8, frameon=False, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    sys.exit(main())
