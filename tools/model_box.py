#!/usr/bin/env python3
import argparse
import copy
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import performance, report  # noqa: E402
from model.calibration import TUNE_EDGES_MAX, tune  # noqa: E402
from model.noise import idle_input  # noqa: E402
from model.parameters import TRIM_NOMINAL, load, validate  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "slow_hot_hv", "fast_cold_lv")
SPEEDS = (1, 0)
SPEED_NAMES = {1: "20 MHz", 0: "5 MHz"}

# KIT SPREAD
# One segment of R2 and the fixed plate of C2, as drawn in keedac_int2
LEVELS = ("low", "typical", "high")
TEMPERATURES = (-40, 27, 85)
RESISTOR = "sky130_fd_pr__res_high_po_0p35 l=11.294"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21"
PARAMETER_FILE = {"low": "low", "typical": "nom", "high": "high"}

# BOX
# R takes its extremes over temperature with its corner: low at -40 C, high at 85 C.
R_POINTS = (("low", -40), ("typical", 27), ("high", 85))
C_POINTS = ("low", "typical", "high")
SUPPLIES = (1.62, 1.8, 1.98)
RECORDS = 4                        # records averaged for each SNDR of the sweep
SNDR_LIMIT_DB = 56.0
MSA_LIMIT_DBFS = -4.0

# SUPPLY RETUNE
CONVERT_SUPPLIES = (1.62, 1.68, 1.74, 1.8, 1.86, 1.92, 1.98)

# TUNING RAMP
K1_TARGET = 2.06
K1_FACTORS = (0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25)
START_PHASES = 8                   # start levels a whole cycle's ramp step apart, in eighths
K1_LIMIT_PCT = 5.0
WIDTH = 100                        # line length of the note


# KIT SPREAD
def kit_deck(level, kit):
    """Deck that prints one R2 segment's resistance and one C2 plate's capacitance at each temperature."""
    base = Path(kit) / "sky130A" / "libs.tech" / "combined"
    name = PARAMETER_FILE[level]
    rescap = f"res_{level}__cap_{level}.spice"
    lines = [
        f"* res_high_po and cap_mim_m3_1 at res and cap {level}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_tt.spice",
        f".include {base}/continuous/parameters_res_{name}.spice",
        f".include {base}/continuous/parameters_cap_{name}.spice",
        f".include {base}/continuous/models_global.spice",
        f".include {base}/continuous/models_resistors.spice",
        f".include {base}/continuous/models_capacitors.spice",
        f".include {base}/rescap/{rescap}",
        "vr r 0 1",
        f"xr r 0 0 {RESISTOR}",
        "vc c 0 dc 0 ac 1",
        f"xc c 0 {CAPACITOR}",
        ".control",
        "set num_threads=1",
        f"foreach t {' '.join(str(t) for t in TEMPERATURES)}",
        "  option temp=$t",
        "  op",
        "  let ohm = -1/i(vr)",
        "  print ohm",
        "  ac lin 1 1meg 1meg",
        "  let farad = -imag(i(vc))/(2*pi*1e6)",
        "  print farad",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def kit_values(log, name):
    """The values printed as 'name = number', one a temperature, all positive."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != len(TEMPERATURES):
        raise SystemExit(f"the kit run printed {len(found)} values of {name}, not {len(TEMPERATURES)}")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise SystemExit(f"the kit run printed a value of {name} that is not a number: {found}")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise SystemExit(f"the kit run printed {name} values that are not positive: {values}")
    return values


def kit_spread(folder, kit):
    """R and C at each corner and temperature, relative to typical at 27 C."""
    folder.mkdir(parents=True, exist_ok=True)
    resistance, capacitance = {}, {}
    for level in LEVELS:
        deck = folder / f"kit_{level}.sp"
        deck.write_text(kit_deck(level, kit))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"kit_{level}.log").write_text(log)
        if done.returncode or re.search(r"(?im)^\s*error|can't|not found", log):
            raise SystemExit(f"the kit run at {level} failed; see {folder / f'kit_{level}.log'}")
        resistance[level] = kit_values(log, "ohm")
        capacitance[level] = kit_values(log, "farad")
    middle = TEMPERATURES.index(27)
    r0, c0 = resistance["typical"][middle], capacitance["typical"][middle]
    return {
        "resistor": RESISTOR, "capacitor": CAPACITOR, "temperatures": list(TEMPERATURES),
        "r": {level: [value / r0 for value in values] for level, values in resistance.items()},
        "c": {level: [value / c0 for value in values] for level, values in capacitance.items()},
        "r_ohm": r0, "c_farad": c0,
    }


def relative_r(spread, level, temperature):
    return spread["r"][level][spread["temperatures"].index(temperature)]


def relative_c(spread, level, temperature):
    return spread["c"][level][spread["temperatures"].index(temperature)]


# SCALING
def scaled(params, r_ratio, c_ratio, vdd_ratio):
    """Parameters with R, C and VDD scaled from those of params: k1 ~ 1/(C VDD), k2 ~ 1/(R C^2 VDD).

    The integrators' time constants follow R C and the full scale follows R. Every other
    parameter is kept.
    """
    if min(r_ratio, c_ratio, vdd_ratio) <= 0:
        raise ValueError("R, C and VDD ratios must be positive")
    moved = copy.deepcopy(params)
    k1_scale = 1 / (c_ratio * vdd_ratio)
    k2_scale = 1 / (r_ratio * c_ratio ** 2 * vdd_ratio)
    for block in moved["speeds"].values():
        block["k1"] = [value * k1_scale for value in block["k1"]]
        block["k2"] *= k2_scale
        block["k2_cal"] *= k2_scale
        block["int1"]["tau_s"] *= r_ratio * c_ratio
        block["int2"]["tau_s"] *= r_ratio * c_ratio
    moved["full_scale_v"] *= r_ratio
    moved["vdd"] = params["vdd"] * vdd_ratio
    return validate(moved)


def trimmed(params, speed, trim):
    """k1 at the trim code and k2 as the loop sees it there (k2 moves with the C1 trim)."""
    block = params["speeds"][str(speed)]
    return block["k1"][trim], block["k2"] * block["k1"][trim] / block["k1"][TRIM_NOMINAL]


def converted(params, speed, calibration, stability=True):
    """Trimmed k1 and k2, SNDR at -6 dBFS (mean of RECORDS records with noise) and, with stability,
    the model bench's stable amplitude."""
    k1, k2 = trimmed(params, speed, calibration.trim)
    registers = (calibration.trim, calibration.w1, calibration.w0)
    result = {"trim": calibration.trim, "aborted": calibration.tuning.aborted, "k1": k1, "k2": k2,
              "sndr_db": report.ensemble_sndr(params, speed, *registers, phases=RECORDS, noise=True)}
    if stability:
        result["msa_dbfs"] = performance.msa(params, speed, *registers)
    return result


# ANCHORS
def anchor_corners(limits):
    """R and C corner, VDD and temperature of each corner of the limits file."""
    corners = {}
    for corner in tomllib.loads(Path(limits).read_text()).get("corner", []):
        corners[corner["name"]] = {"r": corner.get("res", "typical"), "c": corner.get("cap", "typical"),
                                   "vdd": float(corner["vdd"]), "temp": int(corner["temp"])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise SystemExit(f"{limits} has no corner {', '.join(missing)}")
    return corners


def load_anchors(folder):
    anchors = {}
    for name in CORNERS:
        path = Path(folder) / name / "params.json"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run the model bench at {name} first")
        anchors[name] = load(path)
        if anchors[name]["corner"] != name:
            raise SystemExit(f"{path} holds the corner {anchors[name]['corner']}, not {name}")
    return anchors


# JOBS
def box_job(job):
    name, params, corner, spread, speed, r_point, c_level, vdd = job
    r_level, r_temp = r_point
    r_ratio = relative_r(spread, r_level, r_temp) / relative_r(spread, corner["r"], corner["temp"])
    c_ratio = relative_c(spread, c_level, r_temp) / relative_c(spread, corner["c"], corner["temp"])
    point = scaled(params, r_ratio, c_ratio, vdd / corner["vdd"])
    calibration = performance.calibrated(point, speed)
    result = converted(point, speed, calibration)
    return dict(result, anchor=name, speed=speed, r=r_level, r_temp=r_temp, c=c_level, vdd=vdd)


def retune_job(job):
    name, params, corner, speed, tune_vdd = job
    tuned = scaled(params, 1.0, 1.0, tune_vdd / corner["vdd"])
    calibration = performance.calibrated(tuned, speed)
    rows = []
    for vdd in CONVERT_SUPPLIES:
        point = scaled(params, 1.0, 1.0, vdd / corner["vdd"])
        rows.append(dict(converted(point, speed, calibration, stability=False), anchor=name, speed=speed,
                         tune_vdd=tune_vdd, vdd=vdd, step=round(vdd - tune_vdd, 2)))
    return rows


def shifted_trips(params, offset):
    moved = copy.deepcopy(params)
    moved["trip_points"] = [value + offset for value in params["trip_points"]]
    return validate(moved)


def ramp_job(job):
    """Trim codes over start phases for one anchor, speed and k1 factor, without noise.

    The start level of the ramps is moved against the ladder by a common shift of the seven trip
    points, in eighths of one cycle's ramp step, so that the crossings sweep a whole clock period.
    """
    name, params, speed, factor = job
    untrimmed = params["speeds"][str(speed)]["k1"][TRIM_NOMINAL]
    point = scaled(params, 1.0, untrimmed / (factor * K1_TARGET), 1.0)
    block = point["speeds"][str(speed)]
    step = block["k1"][TRIM_NOMINAL] / block["tune_c_ratio"]
    rows = []
    for phase in range(START_PHASES):
        moved = shifted_trips(point, step * phase / START_PHASES)
        result = tune(moved, speed, idle_input(moved, speed, TUNE_EDGES_MAX))
        k1 = block["k1"][result.code]
        rows.append({"anchor": name, "speed": speed, "factor": factor, "phase": phase, "trim": result.code,
                     "aborted": result.aborted, "count": result.total,
                     "k1_error_pct": 100 * (k1 / K1_TARGET - 1)})
    return rows


def run_jobs(function, jobs, workers):
    if workers <= 1:
        return [function(job) for job in jobs]
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(function, jobs))


# SUMMARIES
def worst(rows, key, lowest=True):
    """The row with the lowest (or highest) value of key; the first of equal ones."""
    if not rows:
        raise ValueError(f"no rows to pick the worst {key} from")
    pick = min if lowest else max
    return pick(rows, key=lambda row: row[key])


def retune_rule(rows, limit=SNDR_LIMIT_DB):
    """Largest |VDD step| up to which every conversion, at or below that step either way, meets the limit."""
    steps = sorted({abs(row["step"]) for row in rows})
    if 0 not in steps:
        raise ValueError("the retune rows hold no conversion at the tuning supply")
    allowed = None
    for step in steps:
        if min(row["sndr_db"] for row in rows if abs(row["step"]) == step) < limit:
            break
        allowed = step
    return allowed


def passing_at_tuning(rows, limit=SNDR_LIMIT_DB):
    """The rows of each anchor, speed and tuning supply whose conversion at the tuning supply meets the limit."""
    cases = {(row["anchor"], row["speed"], row["tune_vdd"]) for row in rows
             if row["step"] == 0 and row["sndr_db"] >= limit}
    return [row for row in rows if (row["anchor"], row["speed"], row["tune_vdd"]) in cases]


# DOCUMENT
def paragraph(*sentences):
    return [textwrap.fill(" ".join(" ".join(sentences).split()), WIDTH, break_on_hyphens=False), ""]


def listing(values):
    words = [f"{value:g}" for value in values]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule, ""]


def heading(text, underline="-"):
    return [text, underline * len(text), ""]


def place(row):
    return f"R {row['r']} at {row['r_temp']} C, C {row['c']}, {row['vdd']:.2f} V"


def anchor_summary(anchors):
    """k1 at code 3, k2 and the mean outer trip point of each anchor at 20 MHz, for the note."""
    summary = {}
    for name, params in anchors.items():
        trips = params["trip_points"]
        summary[name] = {"k1_code3": params["speeds"]["1"]["k1"][TRIM_NOMINAL], "k2": params["speeds"]["1"]["k2"],
                         "trip_outer": (trips[-1] - trips[0]) / 2}
    return summary


def box_section(box):
    points = sum(row["anchor"] == box[0]["anchor"] and row["speed"] == box[0]["speed"] for row in box)
    lines = heading("Box")
    lines += paragraph(
        f"The table gives the worst case of each anchor and speed over its {points} points. The stable",
        "amplitude is the model bench's msa_dbfs: the highest amplitude below the first one whose record",
        "overloads, drives an integrator beyond 40 units or falls more than 3 dB below the best SNDR of"
        " the amplitudes below it.")
    header = ["anchor", "speed", "k1 trimmed", "k2 trimmed", "SNDR (dB)", "at", "MSA (dBFS)", "at"]
    rows = []
    for name in CORNERS:
        for speed in SPEEDS:
            group = [row for row in box if row["anchor"] == name and row["speed"] == speed]
            low, unstable = worst(group, "sndr_db"), worst(group, "msa_dbfs")
            k1 = [row["k1"] for row in group]
            k2 = [row["k2"] for row in group]
            rows.append([name, SPEED_NAMES[speed], f"{min(k1):.2f} to {max(k1):.2f}", f"{min(k2):.2f} to {max(k2):.2f}",
                         f"{low['sndr_db']:.1f}", place(low), f"{unstable['msa_dbfs']:.1f}", place(unstable)])
    lines += table(header, rows)

    lowest, unstable = worst(box, "sndr_db"), worst(box, "msa_dbfs")
    low_sndr = [row for row in box if row["sndr_db"] < SNDR_LIMIT_DB]
    overloaded = [row for row in box if row["msa_dbfs"] < MSA_LIMIT_DBFS]
    lines += paragraph(
        f"Over all {len(box)} points the lowest SNDR is {lowest['sndr_db']:.1f} dB ({lowest['anchor']},",
        f"{SPEED_NAMES[lowest['speed']]}, {place(lowest)}, trimmed k2 {lowest['k2']:.2f}), and",
        f"{len(low_sndr)} points are below {SNDR_LIMIT_DB:.0f} dB. The lowest stable amplitude is",
        f"{unstable['msa_dbfs']:.1f} dBFS ({unstable['anchor']}, {SPEED_NAMES[unstable['speed']]},",
        f"{place(unstable)}, trimmed k2 {unstable['k2']:.2f}), and {len(overloaded)} points are below",
        f"{MSA_LIMIT_DBFS:.0f} dBFS. The tuning timed out at {sum(row['aborted'] for row in box)} points.")
    if low_sndr or overloaded:
        lines += paragraph(f"The points below {SNDR_LIMIT_DB:.0f} dB or {MSA_LIMIT_DBFS:.0f} dBFS:")
        header = ["anchor", "speed", "point", "trim", "k1", "k2", "SNDR (dB)", "MSA (dBFS)"]
        rows = [[row["anchor"], SPEED_NAMES[row["speed"]], place(row), row["trim"], f"{row['k1']:.2f}",
                 f"{row['k2']:.2f}", f"{row['sndr_db']:.1f}", f"{row['msa_dbfs']:.1f}"]
                for row in sorted({id(row): row for row in low_sndr + overloaded}.values(),
                                  key=lambda row: row["sndr_db"])]
        lines += table(header, rows)
    return lines


def millivolts(step):
    return "none" if step is None else f"{step * 1e3:.0f} mV"


def retune_section(retune):
    passing = passing_at_tuning(retune)
    everywhere, among_passing = retune_rule(retune), retune_rule(passing) if passing else None
    supplies = listing(sorted({row["tune_vdd"] for row in retune}))
    converts = sorted({row["vdd"] for row in retune})
    lines = heading("Supply change after tuning")
    lines += paragraph(
        f"Each anchor, at its own R and C, is tuned and calibrated at {supplies} V and then converts at",
        f"every supply from {converts[0]:g} to {converts[-1]:g} V in 60 mV steps with the",
        "trim and weights it got. For each size of step, up or down, the table gives the worst SNDR over",
        "the five anchors, both speeds and the tuning supplies, and the worst over the cases that meet",
        f"{SNDR_LIMIT_DB:.0f} dB at their tuning supply.")
    header = ["VDD step (V)", "worst SNDR (dB)", "at", "passing cases (dB)", "at"]
    rows = []
    for step in sorted({abs(row["step"]) for row in retune}):
        cells = [f"{step:.2f}"]
        for group in ([row for row in retune if abs(row["step"]) == step],
                      [row for row in passing if abs(row["step"]) == step]):
            if not group:
                cells += ["", ""]
                continue
            low = worst(group, "sndr_db")
            cells += [f"{low['sndr_db']:.1f}", f"{low['anchor']}, {SPEED_NAMES[low['speed']]}, tuned at "
                                               f"{low['tune_vdd']:.2f} V, run at {low['vdd']:.2f} V"]
        rows.append(cells)
    lines += table(header, rows)

    if everywhere is not None:
        margin = worst([row for row in retune if abs(row["step"]) == everywhere], "sndr_db")["sndr_db"] - SNDR_LIMIT_DB
        lines += paragraph(
            f"Rule: calibration must be repeated once the supply has moved by more than {millivolts(everywhere)}",
            "from the supply at which CAL_START ran. This is the largest step, in 60 mV increments, that keeps",
            f"the SNDR at -6 dBFS at or above {SNDR_LIMIT_DB:.0f} dB at the worst corner. The worst case at that",
            f"step is {margin:.1f} dB above the limit, while a mean of {RECORDS} records is estimated to move by",
            "about 0.3 dB with the noise seeds and start phases. A margin below that means that a run with",
            "other seeds may set the step one increment lower.")
        return lines
    failing = sorted({f"{row['anchor']} at {SPEED_NAMES[row['speed']]}" for row in retune
                      if row["step"] == 0 and row["sndr_db"] < SNDR_LIMIT_DB})
    worst_rows = [worst([row for row in passing if abs(row["step"]) == step], "sndr_db")
                  for step in sorted({abs(row["step"]) for row in passing}) if step > 0]
    rising = all(row["step"] > 0 for row in worst_rows)
    lines += paragraph(
        "The rule is the largest VDD step that keeps the SNDR at -6 dBFS at or above",
        f"{SNDR_LIMIT_DB:.0f} dB at the worst corner. In this run the worst corner is below",
        f"{SNDR_LIMIT_DB:.0f} dB already at the supply where it was tuned ({', '.join(failing)}), so the rule",
        "cannot be set yet. Over the cases that meet the limit at their tuning supply the step is",
        f"{millivolts(among_passing)}.",
        "At every step the worst of those cases runs above its tuning supply, where k2, already low after"
        " the trim, falls as 1/VDD." if rising and worst_rows else "")
    return lines


def ramp_section(ramp, anchors):
    factors = sorted({row["factor"] for row in ramp})
    lines = heading("Tuning ramp at 5 MHz")
    lines += paragraph(
        f"The untrimmed k1 of each anchor is set to {factors[0]:g} to {factors[-1]:g} times {K1_TARGET} through C,",
        "and the ramps'",
        f"start level is moved against the ladder in {START_PHASES} steps of an eighth of one cycle's ramp",
        "step (a common shift of the seven trip points), so that the threshold crossings sweep a whole",
        f"clock period. The tuning runs without noise. The error is that of k1 at the chosen code against",
        f"{K1_TARGET}, worst over the five anchors and the start phases, with 20 MHz beside it.")
    header = ["k1 factor", "5 MHz error (%)", "5 MHz codes", "20 MHz error (%)", "20 MHz codes"]
    rows = []
    for factor in factors:
        cells = [f"{factor:.2f}"]
        for speed in (0, 1):
            group = [row for row in ramp if row["factor"] == factor and row["speed"] == speed]
            largest = max(group, key=lambda row: abs(row["k1_error_pct"]))
            codes = sorted({row["trim"] for row in group})
            cells += [f"{largest['k1_error_pct']:+.1f}", f"{codes[0]} to {codes[-1]}"]
        rows.append(cells)
    lines += table(header, rows)

    slow = [row for row in ramp if row["speed"] == 0]
    largest = max(slow, key=lambda row: abs(row["k1_error_pct"]))
    moves = max(max(row["trim"] for row in group) - min(row["trim"] for row in group)
                for group in ([row for row in slow if row["anchor"] == name and row["factor"] == factor]
                              for name in CORNERS for factor in factors))
    within = sum(abs(row["k1_error_pct"]) <= K1_LIMIT_PCT for row in slow)
    outer = [anchors[name]["trip_outer"] for name in CORNERS]
    lines += paragraph(
        f"At 5 MHz the largest error is {largest['k1_error_pct']:+.1f}% ({largest['anchor']}, k1 factor",
        f"{largest['factor']:.2f}, start phase {largest['phase']}/{START_PHASES}), and {within} of {len(slow)}",
        f"tunings are within the {K1_LIMIT_PCT:.0f}% of the tuning_k1 row. For one anchor and k1 the start",
        f"phase moves the chosen code by at most {moves}. The anchors' outer trip points sit at",
        f"{min(outer):.2f} to {max(outer):.2f} units against 6.",
        f"Timed-out tunings: {sum(row['aborted'] for row in ramp)}.")
    return lines


def write_document(path, results, run):
    spread = results["spread"]
    lines = heading("Model over the R, C, VDD and temperature box", "=")
    lines += paragraph(
        "The C1 trim takes the C and VDD terms out of k1, so after tuning the loop keeps k2 ~ 1/(R C)",
        "and whatever supply change follows the tuning. We ran the behavioural model over the whole box at",
        "both speeds, with the supply moved after tuning, and with the 5 MHz tuning ramp swept in k1 and",
        "start phase. Every figure in this note comes from the model, none from a transistor-level run.")
    lines += heading("Method")
    lines += paragraph(
        f"All figures are from the model run ``{run}`` (``make model-box``). The anchors are the model",
        f"bench's parameter files at the five corners, in ``{results['anchors']}``. From each anchor the box",
        "moves k1 as 1/(C VDD) and k2 and k2_cal as 1/(R C^2 VDD) against the anchor's own R, C and VDD,",
        "the integrators' time constants as R C and the full scale as R. Every other parameter (OTAs,",
        "comparators and trip points, excess delay, DAC weights, noise) stays the anchor's. Each point is",
        "tuned and calibrated with noise as CAL_START runs it. The SNDR is that of the corrected word at",
        f"-6 dBFS, from the mean noise-to-signal ratio of {RECORDS} records (start phases a quarter period",
        f"apart, noise seeds 1 to {RECORDS}).")
    lines += heading("Kit spread")
    lines += paragraph(
        "R and C were measured by a small ngspice run on the kit's models with the res and cap parameter",
        f"files of each corner: one R2 segment (``{spread['resistor']}``) and the fixed plate of C2",
        f"(``{spread['capacitor']}``), against typical at 27 C ({spread['r_ohm'] / 1e3:.3f} kOhm and",
        f"{spread['c_farad'] * 1e12:.4f} pF). The MIM capacitor has no temperature term in the kit.")
    header = ["corner", *[f"R at {t} C" for t in spread["temperatures"]], "C"]
    rows = [[level, *[f"{value:.3f}" for value in spread["r"][level]], f"{spread['c'][level][0]:.3f}"]
            for level in LEVELS]
    lines += table(header, rows)
    lines += paragraph(
        "R is lowest at the low corner and -40 C and highest at the high corner and 85 C, so the box",
        "takes R at those two points and at typical and 27 C, C at its three corners, and VDD at",
        f"{listing(sorted({row['vdd'] for row in results['box']}))} V.")
    lines += box_section(results["box"])
    lines += retune_section(results["retune"])
    lines += ramp_section(results["ramp"], results["anchor_summary"])
    Path(path).write_text("\n".join(lines[:-1]) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--anchors", required=True, help="folder with one folder of params.json a corner")
    parser.add_argument("--out", required=True, help="folder for the kit runs and results.json")
    parser.add_argument("--doc", required=True, help="engineering note to write")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "keedac.limits.toml"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--document-only", action="store_true", help="rewrite the note from the results of --out")
    options = parser.parse_args(arguments)
    out = Path(options.out)
    if options.document_only:
        try:
            results = json.loads((out / "results.json").read_text())
        except (OSError, ValueError) as error:
            raise SystemExit(f"cannot read {out / 'results.json'}: {error}")
        write_document(options.doc, results, out.as_posix())
        return 0

    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("PDK_ROOT is not set")

    corners = anchor_corners(options.limits)
    anchors = load_anchors(options.anchors)
    spread = kit_spread(out / "kit", kit)
    print("kit: R", {level: [round(value, 4) for value in values] for level, values in spread["r"].items()},
          "C", {level: round(values[0], 4) for level, values in spread["c"].items()}, flush=True)

    box_jobs = [(name, anchors[name], corners[name], spread, speed, r_point, c_level, vdd)
                for name in CORNERS for speed in SPEEDS for r_point in R_POINTS for c_level in C_POINTS
                for vdd in SUPPLIES]
    box = run_jobs(box_job, box_jobs, options.jobs)
    print(f"box: {len(box)} points, lowest SNDR {worst(box, 'sndr_db')['sndr_db']:.2f} dB, "
          f"lowest msa {worst(box, 'msa_dbfs')['msa_dbfs']:.1f} dBFS", flush=True)

    retune_jobs = [(name, anchors[name], corners[name], speed, vdd) for name in CORNERS for speed in SPEEDS
                   for vdd in SUPPLIES]
    retune = [row for rows in run_jobs(retune_job, retune_jobs, options.jobs) for row in rows]
    passing = passing_at_tuning(retune)
    print(f"retune: largest VDD step keeping {SNDR_LIMIT_DB:.0f} dB: {retune_rule(retune)} V at every case, "
          f"{retune_rule(passing) if passing else None} V over the cases that meet it at the tuning supply", flush=True)

    ramp_jobs = [(name, anchors[name], speed, factor) for name in CORNERS for speed in SPEEDS for factor in K1_FACTORS]
    ramp = [row for rows in run_jobs(ramp_job, ramp_jobs, options.jobs) for row in rows]
    slow = [row for row in ramp if row["speed"] == 0]
    print(f"ramp: largest 5 MHz k1 error {max(abs(row['k1_error_pct']) for row in slow):.2f}%", flush=True)

    results = {"anchors": str(options.anchors), "anchor_summary": anchor_summary(anchors), "spread": spread,
               "box": box, "retune": retune, "ramp": ramp}
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    write_document(options.doc, results, out.as_posix())
    return 0


if __name__ == "__main__":
    sys.exit(main())
