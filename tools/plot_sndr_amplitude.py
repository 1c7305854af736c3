#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import performance  # noqa: E402
from model.parameters import SPEEDS, ParameterError, load  # noqa: E402
from model.spectrum import OSR  # noqa: E402

SNDR_LIMIT_DB = 56.0


def sweep(params, speed, amplitudes, points, seed):
    """SNDR of the corrected word at each amplitude, after one tuning and calibration."""
    calibration = performance.calibrated(params, speed, seed)
    if calibration.weights is None:
        raise RuntimeError(f"the tuning timed out at speed {speed}, so the model was not calibrated")
    return [performance.sndr(params, speed, calibration.trim, calibration.w1, calibration.w0,
                             amplitude_dbfs=amplitude, points=points, seed=seed)
            for amplitude in amplitudes]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="params.json of a model bench run")
    parser.add_argument("--out", default="doc/sndr_amplitude.png")
    parser.add_argument("--low", type=float, default=-40.0, help="lowest amplitude, dBFS")
    parser.add_argument("--high", type=float, default=0.0, help="highest amplitude, dBFS")
    parser.add_argument("--step", type=float, default=1.0, help="dB")
    parser.add_argument("--points", type=int, default=performance.POINTS)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    if arguments.step <= 0 or arguments.high < arguments.low:
        parser.error("--step must be positive and --high at least --low")

    try:
        params = load(arguments.params)
    except ParameterError as error:
        sys.exit(f"plot_sndr_amplitude: {error}")
    count = int(round((arguments.high - arguments.low) / arguments.step)) + 1
    amplitudes = arguments.low + arguments.step * np.arange(count)

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for speed in sorted(SPEEDS, reverse=True):
        clock = params["speeds"][str(speed)]["clock_hz"]
        try:
            values = sweep(params, speed, amplitudes, arguments.points, arguments.seed)
        except RuntimeError as error:
            sys.exit(f"plot_sndr_amplitude: {error}")
        best = int(np.argmax(values))
        print(f"speed {speed}: peak {values[best]:.2f} dB at {amplitudes[best]:g} dBFS, "
              f"{values[int(np.argmin(abs(amplitudes + 6)))]:.2f} dB at -6 dBFS")
        axes.plot(amplitudes, values, marker=".", markersize=3, linewidth=0.8,
                  label=f"{clock / 1e6:g} MHz, {clock / (2 * OSR) / 1e3:g} kHz band")
    axes.axhline(SNDR_LIMIT_DB, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xlim(arguments.low, arguments.high)
    axes.set_ylim(0, 70)
    axes.set_title(f"Model, {params['corner']}, corrected word after tuning and calibration, "
                   f"{arguments.points} points", fontsize=8)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
