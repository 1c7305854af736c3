#!/usr/bin/env python3
"""SNDR of the tuned transistor sines with each corner's .noise estimate added, and its margin over 56 dB."""

import math
import re
import sys
from pathlib import Path

LIMIT_DB = 56
SIGNAL_DBFS = -6


def figure(log, pattern, name):
    found = re.search(pattern, log)
    if not found:
        raise SystemExit(f"{name}: not in the run log")
    return float(found.group(1))


def with_noise(sndr_db, noise_dbfs, signal_dbfs=SIGNAL_DBFS):
    """SNDR once an uncorrelated noise of noise_dbfs (in band, same full scale) is added."""
    noise_dbc = noise_dbfs - signal_dbfs
    return -10 * math.log10(10 ** (-sndr_db / 10) + 10 ** (noise_dbc / 10))


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: corner_margin.py OUTDIR CORNER...")
    folder = Path(sys.argv[1])
    failed = False
    print("corner, trim code, transistor SNDR dB, noise dBFS, SNDR with noise dB, margin dB")
    for corner in sys.argv[2:]:
        sine = (folder / f"sine_{corner}.log").read_text(errors="replace")
        noise = (folder / f"noise_{corner}.log").read_text(errors="replace")
        sndr = figure(sine, r"sndr_db=([-\d.e+]+)", f"sndr_db at {corner}")
        code = figure(sine, r"trim_code=([-\d.e+]+)", f"trim_code at {corner}")
        margin_us = figure(sine, r"cal_margin_us=([-\d.e+]+)", f"cal_margin_us at {corner}")
        if margin_us <= 0:
            print(f"{corner}: the calibration ended after the sine started")
            failed = True
        noise_dbfs = figure(noise, rf"noise {corner} speed=1: .*?noise_dbfs=([-\d.e+]+)", f"noise at {corner}")
        total = with_noise(sndr, noise_dbfs)
        print(f"{corner}, {code:.0f}, {sndr:.2f}, {noise_dbfs:.2f}, {total:.2f}, {total - LIMIT_DB:+.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
