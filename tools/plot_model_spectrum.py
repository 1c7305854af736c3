#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import performance  # noqa: E402
from model.calibration import WEIGHT2  # noqa: E402
from model.parameters import SPEEDS, ParameterError, load  # noqa: E402
from model.spectrum import OSR  # noqa: E402


def spectrum_dbfs(words, full_scale):
    """Hann-windowed power spectrum against a full-scale sine of the given word amplitude."""
    points = len(words)
    window = np.hanning(points)
    magnitude = np.abs(np.fft.rfft((words - np.mean(words)) * window))
    peak = full_scale * window.sum() / 2
    return 20 * np.log10(magnitude / peak + 1e-15)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="params.json of a model bench run")
    parser.add_argument("--out", default="doc/model_spectrum.png")
    parser.add_argument("--speed", type=int, choices=sorted(SPEEDS), default=1)
    parser.add_argument("--amplitude", type=float, default=performance.AMPLITUDE_DBFS, help="dBFS")
    parser.add_argument("--points", type=int, default=performance.POINTS)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    try:
        params = load(arguments.params)
    except ParameterError as error:
        sys.exit(f"plot_model_spectrum: {error}")
    calibration = performance.calibrated(params, arguments.speed, arguments.seed)
    if calibration.weights is None:
        sys.exit("plot_model_spectrum: the tuning timed out, so the model was not calibrated")
    record = performance.sine_record(params, arguments.speed, calibration.trim, calibration.w1, calibration.w0,
                                     amplitude_dbfs=arguments.amplitude, points=arguments.points,
                                     seed=arguments.seed)
    result = record.sndr_db()

    # Imported here, so that the tests of spectrum_dbfs run without matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Code 7 gives the largest word, so it sets full scale
    full_scale = WEIGHT2 + calibration.w1 + calibration.w0
    spectrum = spectrum_dbfs(record.words.astype(float), full_scale)
    clock = params["speeds"][str(arguments.speed)]["clock_hz"]
    frequency = np.arange(len(spectrum)) * clock / arguments.points
    band_hz = clock / (2 * OSR)

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency[1:] / 1e3, spectrum[1:], linewidth=0.6)
    axes.axvline(band_hz / 1e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-140, 5)
    axes.set_title(f"Model, {params['corner']}, {arguments.amplitude:g} dBFS, {clock / 1e6:g} MHz, "
                   f"{arguments.points} points, trim {calibration.trim}: "
                   f"SNDR {result:.1f} dB in {band_hz / 1e3:g} kHz", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"sndr_db = {result:.2f}")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
