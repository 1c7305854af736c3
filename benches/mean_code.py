#!/usr/bin/env python3
"""Mean-code error of the half-scale DC record of benches/modulator.sp, against the instance's own full scale."""

import argparse
import os
import sys
from pathlib import Path

from runlog import printed
from sndr import read_levels

LEVELS = 7


def code_error_pct(mean_level, vdiff, rin_ohm, source_ohm, unit_a):
    """Error of the mean level, in % of the full scale of +-7 levels, against vdiff over the instance's full scale."""
    if rin_ohm <= 0 or unit_a <= 0:
        raise ValueError("input resistance and unit current must be positive")
    full_scale = LEVELS * unit_a * (rin_ohm + source_ohm)
    ideal = LEVELS * vdiff / full_scale
    return abs(mean_level - ideal) / LEVELS * 100, full_scale


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--first-edge", type=float, required=True)
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--clock", type=float, default=20e6)
    parser.add_argument("--vdiff", type=float, required=True)
    parser.add_argument("--source", type=float, default=1e3)
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    rin = printed(log, "rin_kohm") * 1e3
    unit = printed(log, "iu_ua") * 1e-6
    levels = read_levels(folder / "codes.txt", 1 / arguments.clock, arguments.first_edge, arguments.count)
    error, full_scale = code_error_pct(levels.mean(), arguments.vdiff, rin, arguments.source, unit)
    print(f"mean_level = {levels.mean():.4f}")
    print(f"full_scale_v = {full_scale:.4f}")
    print(f"code_error_pct = {error:.3f}")


if __name__ == "__main__":
    sys.exit(main())
