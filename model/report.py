import argparse
import copy
import math
import sys

import numpy as np

from . import performance
from .calibration import TRIM_RESET, WEIGHT0_NOMINAL, WEIGHT1_NOMINAL, WEIGHT2, correct
from .loop import LEVELS, Loop
from .noise import idle_input
from .parameters import ParameterError, ideal_parameters, load, validate
from .spectrum import band_bins, signal_bin, sndr_db

NOMINAL_FULL_SCALE_V = 0.70        # the transistor benches drive fractions of this voltage
WEIGHT_SHIFTS = ((0.0, 0.0), (0.03, -0.02), (-0.02, 0.03))   # lower cells, relative to their own weight

# BREAKDOWN
# A noiseless record's SNDR moves by 1 to 2 dB when the input moves by 0.001 dB or a weight by
# 1e-5 of the MSB, because the loop's idle pattern changes. Each line is therefore the mean
# noise-to-signal ratio over start phases of the sine, with phase 0 the record of sndr_20m_db.
BREAKDOWN_PHASES = 16
ERROR_FIELDS = ("trip_points", "weights", "dynamic_pct", "input_offset_v")

# TRANSISTOR-BENCH RECORDS
# The modulator and sine decks release reset at edge 8 and start their records at edge 74.
DC_SETTLE = 66
RAW_POINTS = 1024
RAW_SIGNAL_BIN = 7
RAW_SETTLE = 74


def show(name, value, note=""):
    if value is None or not math.isfinite(value):
        raise RuntimeError(f"{name} could not be worked out (got {value})")
    text = f"{value}" if isinstance(value, int) else f"{value:.4f}"
    print(f"{name} = {text}{' ' + note if note else ''}", flush=True)


def shifted(params, shift):
    """Parameters with the two lower cells' DC weights scaled by 1 + shift."""
    weights = list(params["weights"])
    weights[1] *= 1 + shift[0]
    weights[2] *= 1 + shift[1]
    changed = copy.deepcopy(params)
    changed["weights"] = weights
    return validate(changed)


def calibration_error_pct(params, calibration):
    """Largest |estimated - injected| lower weight, in % of the MSB, against the DC weights."""
    msb, w1, w0 = params["weights"]
    errors = (calibration.w1 / WEIGHT2 - w1 / msb, calibration.w0 / WEIGHT2 - w0 / msb)
    return 100 * max(abs(error) for error in errors)


def without_errors(params):
    """The same loop with ideal DAC weights, ideal thresholds and no input offset."""
    ideal = ideal_parameters()
    clean = copy.deepcopy(params)
    for field in ERROR_FIELDS:
        clean[field] = ideal[field]
    return validate(clean)


def with_errors(params, *fields):
    """The clean loop of without_errors with the named error fields of params put back."""
    unknown = set(fields) - set(ERROR_FIELDS)
    if unknown:
        raise ValueError(f"not an error field: {', '.join(sorted(unknown))}")
    loop = without_errors(params)
    for field in fields:
        loop[field] = copy.deepcopy(params[field])
    return validate(loop)


def phase_sndr(params, speed, trim, w1, w0, phase, corrected=True, noise=False, seed=1,
               points=performance.POINTS):
    """SNDR of one sine record as performance.sine_record makes it, with the sine started at a phase.

    At phase 0 it is the record of performance.sndr with the same arguments.
    """
    settle = performance.SETTLE_CYCLES
    signal = signal_bin(points)
    cycles = np.arange(settle + points)
    amplitude = LEVELS * 10 ** (performance.AMPLITUDE_DBFS / 20)
    inputs = amplitude * np.sin(2 * np.pi * signal * (cycles - settle) / points + phase)
    rng = performance.rng_for(seed, speed, performance.RECORD_STREAM) if noise else None
    inputs += idle_input(params, speed, len(cycles), rng)
    codes, _ = Loop(params, speed, trim).run(inputs)
    codes = codes[settle:]
    samples = correct(codes, w1, w0) if corrected else 2 * codes - LEVELS
    return sndr_db(samples, signal, band_bins(points))


def mean_sndr_db(figures):
    """SNDR of the mean noise-to-signal ratio of several records' SNDRs in dB."""
    return -10 * math.log10(np.mean([10 ** (-value / 10) for value in figures]))


def ensemble_sndr(params, speed, trim, w1, w0, phases=BREAKDOWN_PHASES, corrected=True, noise=False,
                  seed=1, points=performance.POINTS):
    """SNDR from the mean noise-to-signal ratio of records at phases 2 pi k / phases.

    Record k with noise draws the noise of seed + k, so record 0 has the noise of sndr_20m_db.
    """
    return mean_sndr_db([phase_sndr(params, speed, trim, w1, w0, 2 * np.pi * index / phases, corrected,
                                    noise, seed + index, points) for index in range(phases)])


def breakdown(params, trim, w1, w0, phases=BREAKDOWN_PHASES, seed=1, points=performance.POINTS):
    """SNDR at 20 MHz and -6 dBFS with one error at a time added to the clean loop, then with all of them.

    Every line runs at the tuned code. The weight lines use the calibration's registers w1 and w0,
    the clean lines the nominal ones. The last line is sndr_20m_db's loop and registers without noise.
    """
    record = dict(phases=phases, seed=seed, points=points)
    nominal = (WEIGHT1_NOMINAL, WEIGHT0_NOMINAL)
    clean = without_errors(params)
    weighted = with_errors(params, "weights", "dynamic_pct")
    return {
        "breakdown_sqnr_db": ensemble_sndr(clean, 1, trim, *nominal, **record),
        "breakdown_noise_db": ensemble_sndr(clean, 1, trim, *nominal, noise=True, **record),
        "breakdown_trip_points_db": ensemble_sndr(with_errors(params, "trip_points"), 1, trim, *nominal, **record),
        "breakdown_input_offset_db": ensemble_sndr(with_errors(params, "input_offset_v"), 1, trim, *nominal,
                                                   **record),
        "breakdown_uncorrected_db": ensemble_sndr(weighted, 1, trim, *nominal, corrected=False, **record),
        "breakdown_calibrated_db": ensemble_sndr(weighted, 1, trim, w1, w0, **record),
        "breakdown_all_db": ensemble_sndr(params, 1, trim, w1, w0, **record),
    }


def full_report(params, points, seed):
    print("note: every figure but the breakdown's noiseless lines includes input-referred noise from .noise, an estimate", flush=True)
    calibrations = {speed: performance.calibrated(params, speed, seed) for speed in (1, 0)}
    fast, slow = calibrations[1], calibrations[0]
    show("trim_code_20m", fast.trim)
    show("trim_code_5m", slow.trim)
    show("w1_est", fast.w1 / WEIGHT2)
    show("w0_est", fast.w0 / WEIGHT2)

    record = dict(points=points, seed=seed)
    for speed, name in ((1, "sndr_20m_db"), (0, "sndr_5m_db")):
        calibration = calibrations[speed]
        show(name, performance.sndr(params, speed, calibration.trim, calibration.w1, calibration.w0, **record))

    worst = 0.0
    for shift in WEIGHT_SHIFTS:
        injected = shifted(params, shift)
        for speed in (1, 0):
            calibration = calibrations[speed] if shift == (0.0, 0.0) else performance.calibrated(injected, speed, seed)
            if calibration.weights is None:
                raise RuntimeError(f"tuning timed out at speed {speed} with lower weights shifted by {shift}")
            worst = max(worst, calibration_error_pct(injected, calibration))
    show("cal_error_pct", worst)

    for speed in (1, 0):
        calibration = calibrations[speed]
        stable = performance.msa(params, speed, calibration.trim, calibration.w1, calibration.w0, **record)
        show("msa_dbfs", stable)
    loud = performance.sndr(params, 1, fast.trim, fast.w1, fast.w0, amplitude_dbfs=-4.0, **record)
    show("sndr_m4dbfs_db", loud)

    print(f"note: each breakdown line is the mean noise-to-signal ratio of {BREAKDOWN_PHASES} start phases "
          "of the sine, with phase 0 the record of sndr_20m_db", flush=True)
    for name, value in breakdown(params, fast.trim, fast.w1, fast.w0, seed=seed, points=points).items():
        show(name, value)


def dc_report(params, fraction, speed, count):
    """Mean raw code at reset trim for a DC input of fraction x 0.70 V, as the modulator bench runs."""
    volts = fraction * NOMINAL_FULL_SCALE_V
    inputs = idle_input(params, speed, DC_SETTLE + count) + volts * LEVELS / params["full_scale_v"]
    codes, _ = Loop(params, speed, TRIM_RESET).run(inputs)
    show("mean_code", float(np.mean(2 * codes[DC_SETTLE:] - LEVELS)))


def raw_record_report(params, speed, trim=TRIM_RESET, settlings=1):
    """SNDR of the raw code of the transistor sine bench's record: 0.35 V peak, no noise.

    With settlings > 1 the record is run again after 3, 6, ... more settling cycles, because a
    1024-point record's SNDR depends on the loop's state where it starts by a few dB.
    """
    amplitude_dbfs = 20 * math.log10(NOMINAL_FULL_SCALE_V / 2 / params["full_scale_v"])
    figures = []
    for index in range(settlings):
        record = performance.sine_record(params, speed, trim, amplitude_dbfs=amplitude_dbfs,
                                         points=RAW_POINTS, noise=False, settle=RAW_SETTLE + 3 * index,
                                         signal=RAW_SIGNAL_BIN)
        figures.append(record.sndr_db(corrected=False))
    show("sndr_raw_db", figures[0])
    if settlings > 1:
        show("sndr_raw_lowest_db", min(figures))
        show("sndr_raw_highest_db", max(figures))
        show("sndr_raw_mean_db", mean_sndr_db(figures), f"(noise-to-signal mean over {settlings} settling lengths)")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.report",
                                     description="Behavioural model figures of one parameter file.")
    parser.add_argument("params", help="parameter file (JSON)")
    parser.add_argument("--points", type=int, default=performance.POINTS, help="sine record length")
    parser.add_argument("--seed", type=int, default=1, help="seed of the noise")
    parser.add_argument("--dc", type=float, help="mean code for a DC input of this fraction of 0.70 V")
    parser.add_argument("--speed", type=int, choices=(0, 1), default=1, help="for --dc and --raw-record")
    parser.add_argument("--count", type=int, default=128, help="cycles averaged for --dc")
    parser.add_argument("--raw-record", action="store_true", help="SNDR of the transistor sine bench's record")
    parser.add_argument("--trim", type=int, default=TRIM_RESET, help="trim code for --raw-record")
    parser.add_argument("--settlings", type=int, default=1, help="settling lengths for --raw-record")
    options = parser.parse_args(arguments)
    if options.points < 8192 or options.count < 1:
        parser.error("--points must be at least 8192 and --count at least 1")
    if options.settlings < 1 or not 0 <= options.trim <= 7:
        parser.error("--settlings must be at least 1 and --trim 0 to 7")

    try:
        params = load(options.params)
        if options.dc is not None:
            dc_report(params, options.dc, options.speed, options.count)
        elif options.raw_record:
            raw_record_report(params, options.speed, options.trim, options.settlings)
        else:
            full_report(params, options.points, options.seed)
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    except (RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
