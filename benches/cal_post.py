#!/usr/bin/env python3
"""Lower-cell weights of a calibration run of benches/calmode.sp, from counted bits and the charge balance of integrator 1."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from runlog import printed

STEPS = 3


def read_record(path):
    """Time, counted-cycle marker, MSB decision and integrator 1's capacitor voltage from one wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read {path}: {error}")
    if table.shape[0] < 2 or table.shape[1] != 6:
        raise SystemExit(f"{path} must hold three time-value pairs")
    time = table[:, 0]
    if not (np.allclose(table[:, 2], time) and np.allclose(table[:, 4], time)):
        raise SystemExit(f"{path}: the three columns are not on one time axis")
    return time, table[:, 1], table[:, 3], table[:, 5]


def windows(counted):
    """(first, last) edge indices of each run of counted edges."""
    runs = []
    start = None
    for index, high in enumerate(counted):
        if high and start is None:
            start = index
        elif not high and start is not None:
            runs.append((start, index - 1))
            start = None
    if start is not None:
        raise SystemExit("the record ends inside a counted window")
    return runs


def step_means(time, marker, decision, vcap, period, first_edge, pulse_delay, lead=5e-9):
    """For each counted window: cycles N, ones n, and the charge-balanced mean n/N + dV/(2aN).

    Edge k is first_edge + k T. The logic adds the decision held just before edge k when the marker is
    high there, and that decision's DAC pulse spans edges k - 1 to k, each shifted by pulse_delay.
    """
    edges = first_edge + period * np.arange(1, int((time[-1] - first_edge - pulse_delay) / period))
    if len(edges) < 8:
        raise SystemExit("the record is shorter than a few clock cycles")
    swing = max(np.max(marker), np.max(decision))
    if swing <= 0:
        raise SystemExit("the marker and decision lines never go high")
    counted = np.interp(edges - lead, time, marker) > swing / 2
    bits = np.interp(edges - lead, time, decision) > swing / 2
    boundaries = np.interp(edges + pulse_delay, time, vcap)
    before = np.interp(edges - period + pulse_delay, time, vcap)

    runs = windows(counted)
    if len(runs) != STEPS:
        raise SystemExit(f"expected {STEPS} counted windows, found {len(runs)}")
    results = []
    for first, last in runs:
        ones = bits[first:last + 1].astype(float)
        steps = boundaries[first:last + 1] - before[first:last + 1]
        if ones.min() == ones.max():
            raise SystemExit("a window holds one decision only, so the MSB charge cannot be fitted")
        slope, _ = np.polyfit(ones, steps, 1)
        msb = -slope / 2
        cycles = len(ones)
        count = ones.sum()
        change = boundaries[last] - before[first]
        results.append((cycles, count, count / cycles + change / (2 * msb * cycles), msb))
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="cal.txt")
    parser.add_argument("--clock", type=float, default=20e6)
    parser.add_argument("--first-edge", type=float, required=True, help="time of the rising edge that starts cycle 0, s")
    parser.add_argument("--pulse-delay", type=float, required=True, help="rising edge to the DAC switching, s")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    dc_w1 = printed(log, "dc_w1")
    dc_w0 = printed(log, "dc_w0")
    time, marker, decision, vcap = read_record(folder / arguments.file)
    (cycles, n_a, m_a, a_a), (_, n_b, m_b, _), (_, n_c, m_c, _) = step_means(
        time, marker, decision, vcap, 1 / arguments.clock, arguments.first_edge, arguments.pulse_delay)

    w1, w0 = m_a - m_b, m_b - m_c
    print(f"counted_cycles = {cycles}")
    print(f"msb_step_mv = {2e3 * a_a:.3f}")
    print(f"w1_count = {(n_a - n_b) / cycles:.5f}")
    print(f"w0_count = {(n_b - n_c) / cycles:.5f}")
    print(f"w1_est = {w1:.5f}")
    print(f"w0_est = {w0:.5f}")
    print(f"w1_dynamic_signed_pct = {100 * (w1 - dc_w1):.4f}")
    print(f"w0_dynamic_signed_pct = {100 * (w0 - dc_w0):.4f}")
    print(f"w1_dynamic_pct = {100 * abs(w1 - dc_w1):.4f}")
    print(f"w0_dynamic_pct = {100 * abs(w0 - dc_w0):.4f}")


if __name__ == "__main__":
    sys.exit(main())
