#!/usr/bin/env python3
"""Settling of the DAC current in benches/powerup.sp after VDD and IREF have reached their values.

The record holds the DAC current and the supply. The supply has reached its value at the first
point within the band of its value at the record's end; VDD and IREF ramp together, so the count
starts there. The current's final value is its mean over the record's last stretch (from
--final-from on), and it has settled after the last instant at which it is outside the band of
--band-pct around that value.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from runlog import named_columns

# The final stretch must itself be still to a tenth of the band, or the record is too short.
STILLNESS = 0.1


def read_record(path):
    """Time, DAC current and supply from the deck's wrdata file."""
    columns = named_columns(path, ("idac", "supply"), rows=3)
    return columns["time"], columns["idac"], columns["supply"]


def supply_reached(time, supply, band):
    """First instant at which the supply is within the band of its value at the record's end."""
    final = supply[-1]
    if final <= 0:
        raise ValueError("the supply ends at or below zero")
    outside = np.flatnonzero(np.abs(supply / final - 1) > band)
    if outside.size == 0:
        raise ValueError("the supply never leaves its final value; the record holds no power-up")
    return time[outside[-1] + 1]


def settling(time, current, supply, band, final_from):
    """Final current, drift of the final stretch (a fraction), instant the supply reached its value,
    and the settling time counted from that instant, in SI units.

    band is a fraction (1e-3 for 0.1%). Raises ValueError where the record cannot answer."""
    start = supply_reached(time, supply, band)
    if not start < final_from < time[-1]:
        raise ValueError(f"the final stretch from {final_from:g} s does not lie between the supply's "
                         f"arrival at {start:g} s and the record's end at {time[-1]:g} s")
    final_mask = time >= final_from
    if np.count_nonzero(final_mask) < 4:
        raise ValueError("the final stretch holds fewer than four time points")
    final_time, final_current = time[final_mask], current[final_mask]
    final = np.trapezoid(final_current, final_time) / (final_time[-1] - final_time[0])
    if final == 0:
        raise ValueError("the final current is zero")
    half = len(final_time) // 2
    drift = (np.mean(final_current[half:]) - np.mean(final_current[:half])) / final
    if abs(drift) > STILLNESS * band:
        raise ValueError(f"the final stretch drifts by {100 * drift:.4f}%, the record ends before the current settles")

    error = np.abs(current / final - 1)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        raise ValueError("the current never leaves the band; the record holds no power-up")
    last = outside[-1]
    if time[last] >= final_from:
        raise ValueError("the current leaves the band within the final stretch")
    # Between the last point outside and the first inside, the band edge is crossed.
    before, after = error[last], error[last + 1]
    crossing = time[last] + (before - band) / (before - after) * (time[last + 1] - time[last])
    return final, drift, start, crossing - start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default="powerup_current.txt")
    parser.add_argument("--band-pct", type=float, required=True, help="half-width of the band, % of the final value")
    parser.add_argument("--final-from", type=float, required=True, help="start of the final stretch, s")
    arguments = parser.parse_args()
    if not 0 < arguments.band_pct < 100:
        raise SystemExit(f"band of {arguments.band_pct}% is not a band")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, current, supply = read_record(folder / arguments.record)
    try:
        final, drift, start, settle = settling(time, current, supply, arguments.band_pct / 100,
                                               arguments.final_from)
    except ValueError as error:
        raise SystemExit(str(error))
    figures = {
        "final_ua": 1e6 * final,
        "final_drift_pct": 100 * abs(drift),
        "supply_reached_us": 1e6 * start,
        "settle_us": 1e6 * settle,
    }
    for name, number in figures.items():
        if not math.isfinite(number):
            raise SystemExit(f"{name} is not finite")
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    sys.exit(main())
