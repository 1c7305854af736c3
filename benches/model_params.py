"""Block bench records and logs turned into the parameters of the behavioural model, in loop units."""

import json
import math
import re
from pathlib import Path

import numpy as np

from noise_post import read_band, read_spectra
from runlog import named_columns, printed

CODES = 8
COMPARATORS = 7
NOMINAL_TRIPS = [-6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0]
RAMP_CODE = 0           # static code of the k1 and tuning ramps, level -7
SECOND_CODE = 2         # static code of the integrator 2 runs, level -3
K1_WINDOW = (0.2, 0.8)  # periods after the release
K2_WINDOW = (0.3, 1.7)
LOW_HZ = 1e3
NOISE_POINTS = 20
COMMON_LIMIT_V = 0.1    # summer common mode against the ladder's VCM beyond which the OTAs are off
SCHEMA_SPEED = ("clock_hz", "k1", "k2", "k2_cal", "k0", "tune_c_ratio", "int1", "int2", "summer_tau_s",
                "excess_delay_s", "noise_psd")


def finite(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise SystemExit(f"{what} is not a finite number")
    return value


# DAC

def dac_weights(log):
    """Weights [4, 4 w1, 4 w0] of the 4-, 2- and 1-unit cells against the MSB, and the unit current (MSB/4) in A."""
    w1 = finite(printed(log, "w1"), "w1")
    w0 = finite(printed(log, "w0"), "w0")
    iu = finite(printed(log, "iu_ua"), "iu_ua") * 1e-6
    if not (0.4 < w1 < 0.6 and 0.2 < w0 < 0.3 and 0 < iu < 1e-5):
        raise SystemExit(f"DAC weights w1 {w1:.4g}, w0 {w0:.4g} and unit {iu * 1e6:.4g} uA are far from the design")
    unit = 7 * iu / (4 * (1 + w1 + w0))
    return [4.0, 4 * w1, 4 * w0], unit


def dac_level(code, weights):
    """Differential level of a code in units of MSB/4. A high bit steers its cell into vgn, which counts positive."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to 7")
    bits = [(code >> shift) & 1 for shift in (2, 1, 0)]
    return sum((2 * bit - 1) * weight for bit, weight in zip(bits, weights))


def full_scale(unit, input_ohm):
    """Differential peak input equal to 7 units: 7 Iu (R_in + 1 kOhm)."""
    if unit <= 0 or input_ohm <= 0:
        raise SystemExit("the unit current and the input path must be positive")
    return 7 * unit * input_ohm


# RECORDS

def read_columns(path, names):
    """Columns of a wrdata file, by name, with at least three rows and the given names."""
    return named_columns(path, names, rows=3)


def window(columns, start, stop, points):
    time = columns["time"]
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise SystemExit(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    return np.linspace(start, min(stop, time[-1]), points)


# LOOP COEFFICIENTS

def ramp_slope(columns, start, stop, points=200):
    """Least-squares slope of the summer output (V/s) and the mean loop unit (V) over a window."""
    grid = window(columns, start, stop, points)
    slope = np.polyfit(grid, np.interp(grid, columns["time"], columns["summer"]), 1)[0]
    unit = np.interp(grid, columns["time"], columns["unit"]).mean()
    if unit <= 0:
        raise SystemExit(f"the loop unit is {unit:.4g} V, not positive")
    return slope, unit


def k1_of(columns, period, release, level):
    """Summer movement per period in loop units for a level of -1: the DAC subtracts, so a negative level ramps up."""
    slope, unit = ramp_slope(columns, release + K1_WINDOW[0] * period, release + K1_WINDOW[1] * period)
    return -slope * period / (level * unit)


def k2_of(held, running, period, release, level, points=400):
    """Second-integral term of the summer in loop units, from the run with integrator 2 released less the run with it held.

    The difference is k2 (-level) unit ((t - t0)/T)^2 / 2, with t0 the start of the ramp and any lag.
    """
    grid = window(running, release + K2_WINDOW[0] * period, release + K2_WINDOW[1] * period, points)
    window(held, grid[0], grid[-1], 2)
    difference = np.interp(grid, running["time"], running["summer"]) - np.interp(grid, held["time"], held["summer"])
    curvature = np.polyfit((grid - release) / period, difference, 2)[0]
    unit = np.interp(grid, held["time"], held["unit"]).mean()
    if unit <= 0:
        raise SystemExit(f"the loop unit is {unit:.4g} V, not positive")
    return -2 * curvature / (level * unit)


def check_common(columns, path, start):
    worst = np.max(np.abs(columns["common"][columns["time"] >= start]))
    if worst > COMMON_LIMIT_V:
        raise SystemExit(f"{path}: the summer's common mode strays {worst * 1e3:.0f} mV from the ladder's VCM, "
                         "so the integrators sat at a wrong operating point")


def loop_coefficients(folder, log, weights):
    """k1 at every trim code, the tuning capacitance ratio, k2 and k2_cal at code 3, and the summer's common mode."""
    folder = Path(folder)
    period = finite(printed(log, "period"), "period")
    release = finite(printed(log, "release"), "release")
    names = ("summer", "unit", "common")

    def record(name):
        columns = read_columns(folder / name, names)
        check_common(columns, folder / name, release)
        return columns

    ramps = [record(f"ramp_code{code}.txt") for code in range(CODES)]
    level = dac_level(RAMP_CODE, weights)
    k1 = [float(k1_of(columns, period, release, level)) for columns in ramps]
    tuning = k1_of(record("ramp_tune.txt"), period, release, level)

    second = dac_level(SECOND_CODE, weights)
    k2 = [float(k2_of(record(f"int2_cal{segment}_hold1.txt"), record(f"int2_cal{segment}_hold0.txt"), period, release,
                      second)) for segment in (0, 1)]

    grid = window(ramps[3], release + K1_WINDOW[0] * period, release + K1_WINDOW[1] * period, 200)
    common = float(np.interp(grid, ramps[3]["time"], ramps[3]["common"]).mean())
    result = {"clock_hz": 1 / period, "k1": k1, "tune_c_ratio": float(k1[3] / tuning), "k2": k2[0], "k2_cal": k2[1],
              "summer_cm_v": common}
    if min(k1) <= 0 or min(k2) <= 0 or tuning <= 0:
        raise SystemExit(f"{folder}: a loop coefficient is not positive, so a sign in the loop is wrong")
    return result


# QUANTIZER

def trip_points(text):
    """Trip points in loop units and the offsets' root-mean-square in mV, from the lines of quantizer_trip.py.

    The ideal thresholds are the trip points less their offsets, the ladder's taps at 2 (k - 3) units.
    """
    trips = [finite(printed(text, f"trip{k}_mv"), f"trip{k}_mv") for k in range(COMPARATORS)]
    offsets = [finite(printed(text, f"offset{k}_mv"), f"offset{k}_mv") for k in range(COMPARATORS)]
    ideal = [trip - offset for trip, offset in zip(trips, offsets)]
    unit = (ideal[-1] - ideal[0]) / (NOMINAL_TRIPS[-1] - NOMINAL_TRIPS[0])
    if unit <= 0:
        raise SystemExit("the ladder's thresholds do not rise from comparator 0 to comparator 6")
    for threshold, nominal in zip(ideal, NOMINAL_TRIPS):
        if abs(threshold / unit - nominal) > 0.05:
            raise SystemExit(f"a ladder threshold lies at {threshold / unit:.3f} units, not {nominal:g}")
    rms = math.sqrt(sum(offset ** 2 for offset in offsets) / COMPARATORS)
    return [float(trip / unit) for trip in trips], rms


# DAC TIMING AND DIRECT PATH

def crossings(time, value, level, rising):
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def first_crossing(time, value, level, after):
    later = np.nonzero(time > after)[0]
    for index in later[:-1]:
        if (value[index] - level) * (value[index + 1] - level) <= 0 and value[index] != value[index + 1]:
            return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    raise SystemExit(f"no crossing of {level:.4g} after {after:.4g} s")


def mean_over(columns, name, start, stop):
    return float(np.interp(window(columns, start, stop, 200), columns["time"], columns[name]).mean())


def step_time(columns, name, start, stop, before, after):
    """Instant of the ideal step that moves as much charge as the record: the area above the normalised
    response, so a first-order response starting at t0 gives t0 + tau."""
    time = columns["time"]
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    share = (after - np.interp(grid, time, columns[name])) / (after - before)
    return start + float(np.sum((share[1:] + share[:-1]) / 2 * np.diff(grid)))


def path_timing(folder, log, levels=14):
    """Excess delay of the DAC after the falling edge, the summer's time constant and k0, over the steps of the record.

    Each step changes the code between 0 and 7 at a falling clock edge. A high code makes the drives
    positive and must raise the DAC's current into vgn and lower the summer output.
    """
    period = finite(printed(log, "period"), "period")
    supply = finite(printed(log, "supply_v"), "supply_v")
    columns = read_columns(Path(folder) / "path.txt", ("clk", "dac", "summer", "drive2", "drive1", "drive0", "unit"))
    time = columns["time"]
    edges = crossings(time, columns["clk"], supply / 2, rising=False)
    delays, taus, gains, retime, directions = [], [], [], [], []
    for edge in edges:
        before, after = edge - 0.4 * period, edge + 0.5 * period
        if before < time[0] or edge + 0.9 * period > time[-1]:
            continue
        drive = mean_over(columns, "drive2", edge + 0.5 * period, edge + 0.9 * period)
        if np.sign(drive) == np.sign(mean_over(columns, "drive2", before, edge - 0.1 * period)):
            continue
        direction = np.sign(drive)
        settled = {name: (mean_over(columns, name, before, edge - 0.1 * period),
                          mean_over(columns, name, edge + 0.5 * period, edge + 0.9 * period))
                   for name in ("dac", "summer", "unit")}
        dac_low, dac_high = settled["dac"]
        if np.sign(dac_high - dac_low) != direction:
            raise SystemExit("the DAC's current into vgn moves against its code")
        drives = [first_crossing(time, columns[f"drive{bit}"], 0, edge) for bit in (2, 1, 0)]
        start = sum(weight * instant for weight, instant in zip((4, 2, 1), drives)) / 7
        delays.append(step_time(columns, "dac", edge - 0.1 * period, after, dac_low, dac_high) - edge)
        summer_low, summer_high = settled["summer"]
        taus.append(step_time(columns, "summer", edge - 0.1 * period, after, summer_low, summer_high) - start)
        gains.append(-(summer_high - summer_low) / (direction * levels * np.mean(settled["unit"])))
        retime.append(drives[0] - edge)
        directions.append(int(direction))
    if sorted(set(directions)) != [-1, 1]:
        raise SystemExit("the record holds no code step up and down")
    if min(gains) <= 0:
        raise SystemExit("the summer output follows the code, so the direct path's sign is wrong")
    return {"excess_delay_s": float(np.mean(delays)), "summer_tau_s": float(np.mean(taus)), "k0": float(np.mean(gains)),
            "retime_delay_s": float(np.mean(retime))}


# INTEGRATORS AND NOISE

def integrator(log):
    figures = {"tau_s": finite(printed(log, "tau_s"), "tau_s"),
               "dc_gain": 10 ** (finite(printed(log, "dc_gain_db"), "dc_gain_db") / 20),
               "ugf_hz": finite(printed(log, "ugf_hz"), "ugf_hz")}
    if re.search(r"(?m)^input_ohm\s*=", log):
        figures["input_ohm"] = finite(printed(log, "input_ohm"), "input_ohm")
    if min(figures.values()) <= 0:
        raise SystemExit("an integrator figure is not positive")
    return figures


def resample_psd(frequency, density, low, high, points=NOISE_POINTS):
    """[[f, density], ...] at points log-spaced from low to high, interpolated in log-log."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise SystemExit("the noise spectrum needs rising frequencies and positive densities")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise SystemExit(f"{low:g} to {high:g} Hz is not inside the analysed {frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = np.logspace(math.log10(low), math.log10(high), points)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return [[float(f), float(v)] for f, v in zip(grid, values)]


def noise_psd(folder):
    """Input-referred differential PSD (V^2/Hz) of the noise deck, from 1 kHz to its band edge."""
    columns = read_spectra(Path(folder) / "noise_spectra.txt")
    band = read_band(Path(folder) / "noise_band.txt")
    return resample_psd(columns["frequency"], columns["inoise_spectrum"] ** 2, LOW_HZ, band)


# DYNAMIC ERROR

def read_dynamic_table(path):
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read {path}: {error}")
    corners = table.get("corners") if isinstance(table, dict) else None
    if not isinstance(corners, dict) or not corners:
        raise SystemExit(f"{path} lists no corners")
    for corner, entry in corners.items():
        if entry is None:
            continue
        if not isinstance(entry, dict) or not all(isinstance(entry.get(name), (int, float)) for name in ("w1", "w0")):
            raise SystemExit(f"{path}: the entry of {corner} has no numbers w1 and w0")
    return corners


def largest(values):
    """The value of largest magnitude, with its sign; the positive one of equal magnitudes."""
    return max(values, key=lambda value: (abs(value), value))


def dynamic_error(corners, corner):
    """Dynamic error [w1, w0] in % of the MSB at the corner, or the largest magnitudes known, with a note."""
    if corner not in corners:
        raise SystemExit(f"the dynamic error table does not list the corner {corner}")
    entry = corners[corner]
    if entry is not None:
        return [float(entry["w1"]), float(entry["w0"])], None
    known = {name: entry for name, entry in corners.items() if entry is not None}
    if not known:
        raise SystemExit("the dynamic error table holds no corner with a calibration run")
    values = [largest([entry[weight] for entry in known.values()]) for weight in ("w1", "w0")]
    return [float(value) for value in values], (f"no calibration run at {corner}: the dynamic error takes the largest "
                                                 f"magnitudes known, from {', '.join(sorted(known))}")


# PARAMETER FILE

def assemble(corner, vdd, full_scale_v, trips, weights, dynamic, loops, path, integrators, noise):
    speeds = {}
    for speed, loop in loops.items():
        speeds[str(speed)] = {
            "clock_hz": loop["clock_hz"],
            "k1": loop["k1"],
            "k2": loop["k2"],
            "k2_cal": loop["k2_cal"],
            "k0": path["k0"],
            "tune_c_ratio": loop["tune_c_ratio"],
            "int1": {name: integrators[speed]["int1"][name] for name in ("tau_s", "dc_gain", "ugf_hz")},
            "int2": {name: integrators[speed]["int2"][name] for name in ("tau_s", "dc_gain", "ugf_hz")},
            "summer_tau_s": path["summer_tau_s"],
            "excess_delay_s": path["excess_delay_s"],
            "noise_psd": noise[speed],
        }
    parameters = {"corner": corner, "vdd": vdd, "full_scale_v": full_scale_v, "input_offset_v": 0.0,
                  "trip_points": trips, "weights": weights, "dynamic_pct": dynamic, "speeds": speeds}
    check_schema(parameters)
    return parameters


def check_schema(parameters):
    """The parameter file's keys, list lengths and numbers, exactly."""
    def numbers(values, count, what):
        if not isinstance(values, list) or len(values) != count:
            raise SystemExit(f"{what} must hold {count} numbers")
        for value in values:
            finite(value, what)

    top = ("corner", "vdd", "full_scale_v", "input_offset_v", "trip_points", "weights", "dynamic_pct", "speeds")
    if tuple(parameters) != top:
        raise SystemExit(f"the parameter file's keys are {list(parameters)}, not {list(top)}")
    for name in ("vdd", "full_scale_v", "input_offset_v"):
        finite(parameters[name], name)
    numbers(parameters["trip_points"], COMPARATORS, "trip_points")
    numbers(parameters["weights"], 3, "weights")
    numbers(parameters["dynamic_pct"], 2, "dynamic_pct")
    if sorted(parameters["speeds"]) != ["0", "1"]:
        raise SystemExit("the parameter file needs speeds 0 and 1")
    for speed, entry in parameters["speeds"].items():
        if tuple(entry) != SCHEMA_SPEED:
            raise SystemExit(f"speed {speed} has the keys {list(entry)}, not {list(SCHEMA_SPEED)}")
        numbers(entry["k1"], CODES, "k1")
        for name in ("clock_hz", "k2", "k2_cal", "k0", "tune_c_ratio", "summer_tau_s", "excess_delay_s"):
            finite(entry[name], name)
        for block in ("int1", "int2"):
            if tuple(entry[block]) != ("tau_s", "dc_gain", "ugf_hz"):
                raise SystemExit(f"{block} needs exactly tau_s, dc_gain and ugf_hz")
            numbers(list(entry[block].values()), 3, block)
        if len(entry["noise_psd"]) < 2:
            raise SystemExit("noise_psd needs at least two points")
        for pair in entry["noise_psd"]:
            numbers(pair, 2, "noise_psd")


def figures(parameters, trip_rms_mv, loops, path):
    """Extracted figures to print while the model is not built, by name."""
    result = {}
    for speed, suffix in (("1", ""), ("0", "_5m")):
        entry = parameters["speeds"][speed]
        result |= {
            f"k1_code3{suffix}": entry["k1"][3],
            f"k1_span{suffix}": entry["k1"][0] / entry["k1"][7],
            f"k2{suffix}": entry["k2"],
            f"k2_cal{suffix}": entry["k2_cal"],
            f"tune_c_ratio{suffix}": entry["tune_c_ratio"],
            f"int1_tau_ns{suffix}": entry["int1"]["tau_s"] * 1e9,
            f"int1_gain_db{suffix}": 20 * math.log10(entry["int1"]["dc_gain"]),
            f"int1_ugf_mhz{suffix}": entry["int1"]["ugf_hz"] / 1e6,
            f"int2_tau_ns{suffix}": entry["int2"]["tau_s"] * 1e9,
            f"int2_gain_db{suffix}": 20 * math.log10(entry["int2"]["dc_gain"]),
            f"int2_ugf_mhz{suffix}": entry["int2"]["ugf_hz"] / 1e6,
            f"summer_cm_mv{suffix}": loops[int(speed)]["summer_cm_v"] * 1e3,
        }
    result |= {
        "k0": path["k0"],
        "excess_delay_ns": path["excess_delay_s"] * 1e9,
        "retime_delay_ns": path["retime_delay_s"] * 1e9,
        "summer_tau_ns": path["summer_tau_s"] * 1e9,
        "trip_outer_units": (parameters["trip_points"][6] - parameters["trip_points"][0]) / 2,
        "trip_rms_mv": trip_rms_mv,
        "w1": parameters["weights"][1] / 4,
        "w0": parameters["weights"][2] / 4,
        "full_scale_v": parameters["full_scale_v"],
        "w1_dynamic_pct": parameters["dynamic_pct"][0],
        "w0_dynamic_pct": parameters["dynamic_pct"][1],
    }
    return result
