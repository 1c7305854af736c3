#!/usr/bin/env python3
"""Trip points of the seven comparators from the visits recorded by benches/quantizer_trip.sp."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from runlog import named_columns

COMPARATORS = 7
REFERENCES = {0: ("xq.tn3", "xq.tp3"), 1: ("xq.tn2", "xq.tp2"), 2: ("xq.tn1", "xq.tp1"), 3: ("vcm", "vcm"),
              4: ("xq.tp1", "xq.tn1"), 5: ("xq.tp2", "xq.tn2"), 6: ("xq.tp3", "xq.tn3")}
SETTLED = 0.3e-9    # before the clock crossing, where the input is read
DECIDED = 20e-9     # after the clock crossing, where the output is read
WINDOW = 3e-9       # latch record used after the clock crossing
GRID = 1e-12


def read_record(path):
    """Columns of the trip record, by vector name."""
    return named_columns(path)


def read_visits(log):
    """(cycle, comparator) of every visit, from the 'cycle N comparator K' lines of the run log."""
    visits = [(int(cycle), int(comparator)) for cycle, comparator in re.findall(r"(?m)^cycle (\d+) comparator (\d+)\s*$", log)]
    if not visits:
        raise SystemExit("the run log lists no visits")
    if any(not 0 <= comparator < COMPARATORS for _, comparator in visits):
        raise SystemExit("the run log names a comparator outside 0 to 6")
    return visits


def rising_edges(time, clock):
    """Times at which the clock crosses half its swing upward."""
    half = (np.min(clock) + np.max(clock)) / 2
    above = clock > half
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (half - clock[index]) * (time[index + 1] - time[index]) / (clock[index + 1] - clock[index])


def interpolated_trip(low, high, limit):
    """Input at which the latch would balance, from a visit below the trip and one above it.

    Each visit is (input, times after the clock crossing, latch difference sn - rn), which is positive
    below the trip. Both differences grow from the same instant in proportion to the distance from the
    trip, so the input is interpolated at the latest instant at which neither has passed the limit.
    """
    (input_low, time_low, latch_low), (input_high, time_high, latch_high) = low, high
    if not input_low < input_high:
        raise ValueError("the visit below the trip must have the lower input")
    end = min(time_low[-1], time_high[-1])
    grid = np.arange(0, end, GRID)
    difference_low = np.interp(grid, time_low, latch_low)
    difference_high = np.interp(grid, time_high, latch_high)
    passed = np.nonzero(np.maximum(np.abs(difference_low), np.abs(difference_high)) > limit)[0]
    if len(passed) == 0 or passed[0] == 0:
        raise ValueError("the latch difference never stays below the limit and then passes it")
    chosen = passed[0] - 1
    spread = difference_low[chosen] - difference_high[chosen]
    if spread <= 0:
        raise ValueError("the latch differences do not lie on either side of the balance")
    return input_low + difference_low[chosen] * (input_high - input_low) / spread


def trips(record, visits, limit):
    """Trip point, ideal threshold and decisions of each comparator, in volts."""
    for name in ["time", "clk", "inp", "inn"] + [f"th{k}" for k in range(COMPARATORS)] + \
            [f"xq.xcmp{k}.{node}" for k in range(COMPARATORS) for node in ("sn", "rn")] + \
            sorted({name for pair in REFERENCES.values() for name in pair}):
        if name not in record:
            raise SystemExit(f"the record has no {name}")
    time = record["time"]
    edges = rising_edges(time, record["clk"])
    swing = np.max(record["clk"])
    if max(cycle for cycle, _ in visits) >= len(edges):
        raise SystemExit(f"the record holds {len(edges)} clock edges, fewer than the visits need")
    results = {}
    for comparator in range(COMPARATORS):
        below, above, ideal = [], [], []
        refp, refn = REFERENCES[comparator]
        for cycle, _ in [visit for visit in visits if visit[1] == comparator]:
            edge = edges[cycle]
            read = edge - SETTLED
            level = np.interp(read, time, record["inp"]) - np.interp(read, time, record["inn"])
            ideal.append(np.interp(read, time, record[refp]) - np.interp(read, time, record[refn]))
            window = (time >= edge) & (time <= edge + WINDOW)
            latch = record[f"xq.xcmp{comparator}.sn"][window] - record[f"xq.xcmp{comparator}.rn"][window]
            high = np.interp(edge + DECIDED, time, record[f"th{comparator}"]) > swing / 2
            (above if high else below).append((level, time[window] - edge, latch))
        if not below or not above:
            raise SystemExit(f"comparator {comparator} was not seen on both sides of its trip")
        low = max(below, key=lambda visit: visit[0])
        high = min(above, key=lambda visit: visit[0])
        try:
            trip = interpolated_trip(low, high, limit)
        except ValueError as error:
            raise SystemExit(f"comparator {comparator}: {error}")
        # The decisions place the trip between the two visits, so a small excursion is clipped to them;
        # one as wide as their spacing means the record is not what the deck wrote.
        spacing = high[0] - low[0]
        if not low[0] - spacing < trip < high[0] + spacing:
            raise SystemExit(f"comparator {comparator}: the trip {trip * 1e3:.4f} mV falls far outside its visits "
                             f"at {low[0] * 1e3:.4f} and {high[0] * 1e3:.4f} mV")
        results[comparator] = (min(max(trip, low[0]), high[0]), float(np.mean(ideal)))
    return results


def offset_figure(offsets):
    """Sum of the offsets over the square root of their count: independent offsets of equal spread give
    it the spread of one, so its sigma over samples is the comparators' root-mean-square sigma."""
    if len(offsets) != COMPARATORS or not all(math.isfinite(value) for value in offsets):
        raise ValueError("one finite offset a comparator is needed")
    return sum(offsets) / math.sqrt(len(offsets))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="trip.txt")
    parser.add_argument("--limit", type=float, default=0.3, help="latch difference up to which it is taken as linear, V")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    results = trips(read_record(folder / arguments.file), read_visits(log), arguments.limit)
    offsets = []
    for comparator, (trip, ideal) in sorted(results.items()):
        offsets.append((trip - ideal) * 1e3)
        print(f"trip{comparator}_mv = {trip * 1e3:.4f}")
        print(f"offset{comparator}_mv = {offsets[-1]:.4f}")
    print(f"offset_mv = {offset_figure(offsets):.4f}")


if __name__ == "__main__":
    sys.exit(main())
