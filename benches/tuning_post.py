#!/usr/bin/env python3
"""k1 of integrator 1 from the summer ramp of benches/tuning_k1.sp, against the ladder's threshold step."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from runlog import printed

NOMINAL_K1 = 2.06


def read_ramp(path):
    """Time, differential summer output and threshold step from one wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read {path}: {error}")
    if table.shape[0] < 2 or table.shape[1] != 4:
        raise SystemExit(f"{path} must hold two time-value pairs")
    if not np.allclose(table[:, 2], table[:, 0], rtol=1e-9, atol=1e-18):
        raise SystemExit(f"{path}: the two columns are not on one time axis")
    if not np.all(np.isfinite(table)):
        raise SystemExit(f"{path} holds values that are not numbers")
    return table[:, 0], table[:, 1], table[:, 3]


def ramp_k1(time, summer, step, period, level, start, stop, points=200):
    """k1 = -2 slope T / (level step), with the slope a least-squares line over [start, stop].

    The DAC subtracts, so a negative level ramps the summer output up. step is one differential
    threshold spacing, two ladder taps, which is two loop units.
    """
    if period <= 0 or level == 0:
        raise ValueError("the period must be positive and the level non-zero")
    if not time[0] <= start < stop <= time[-1]:
        raise SystemExit(f"the fit window {start:.4g} to {stop:.4g} s is outside the record")
    grid = np.linspace(start, stop, points)
    slope, _ = np.polyfit(grid, np.interp(grid, time, summer), 1)
    spacing = np.interp(grid, time, step).mean()
    if spacing <= 0:
        raise SystemExit(f"the threshold step is {spacing:.4g} V, not positive")
    return -2 * slope * period / (level * spacing), spacing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--level", type=int, required=True, help="net DAC level of the static code")
    parser.add_argument("--release", type=float, required=True, help="reset release, in clock periods")
    parser.add_argument("--start", type=float, required=True, help="fit start, periods after release")
    parser.add_argument("--stop", type=float, required=True, help="fit end, periods after release")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    printed(log, "code")
    period = printed(log, "period_ns") * 1e-9
    time, summer, step = read_ramp(folder / "ramp.txt")
    k1, spacing = ramp_k1(time, summer, step, period, arguments.level,
                          (arguments.release + arguments.start) * period,
                          (arguments.release + arguments.stop) * period)
    print(f"step_mv = {spacing * 1e3:.3f}")
    print(f"k1 = {k1:.4f}")
    print(f"k1_error_pct = {abs(k1 / NOMINAL_K1 - 1) * 100:.3f}")


if __name__ == "__main__":
    sys.exit(main())
