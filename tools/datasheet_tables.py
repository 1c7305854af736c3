#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
DASH = "–"
SAMPLES = re.compile(r"\bof (\d+) samples?\b")

# DATASHEET WORDING
# row: (table, parameter, conditions, source)
MAIN, INTERNAL = "Electrical characteristics", "Block and logic figures"
ROWS = {
    "sndr_20m": (MAIN, "SNDR after calibration", "-6 dBFS, 20 MHz, 625 kHz band", "model"),
    "sndr_5m": (MAIN, "SNDR after calibration", "-6 dBFS, 5 MHz, 156.25 kHz band", "model"),
    "sndr_m4": (MAIN, "SNDR after calibration", "-4 dBFS, 20 MHz, 625 kHz band", "model"),
    "stability": (MAIN, "Maximum stable amplitude", "both speeds", "model"),
    "yield": (MAIN, "Share of draws reaching 54 dB", "-6 dBFS, 20 MHz, mismatch draws of the blocks",
              "model on mismatch draws"),
    "input_offset": (MAIN, "Input offset, untrimmed", "mean - 3 sigma and mean + 3 sigma over the draws",
                     "extracted DAC core, mismatch draws"),
    "cal_weights": (MAIN, "Calibration error of the lower weights",
                    "against the DC weights, % of the MSB, nominal and shifted weights", "model"),
    "sine_typical": (MAIN, "SNDR of the raw code", "-6 dBFS, 20 MHz, 625 kHz band, 1024 points, no circuit noise",
                     "extracted DAC core"),
    "mean_code": (MAIN, "Mean-code error", "half-scale DC, 128 cycles, 20 MHz, % of full scale",
                  "extracted DAC core"),
    "mean_code_5m": (MAIN, "Mean-code error", "half-scale DC, 128 cycles, 5 MHz, % of full scale",
                     "extracted DAC core"),
    "model_agreement": (MAIN, "Model against transistors", "mean code of the mean-code run, % of full scale",
                        "model and extracted DAC core"),
    "power": (MAIN, "Supply power, analog blocks", "20 MHz, half-scale DC, logic not included",
              "extracted DAC core"),
    "noise_budget": (MAIN, "Input-referred noise", "thermal and flicker, .noise estimate, both bands",
                     "extracted DAC core"),
    "tuning_k1": (MAIN, "k1 error after tuning", "against 2.06, both speeds", "extracted DAC core"),
    "ota1_pm": (INTERNAL, "Phase margin, integrator 1", "differential and common mode, both speeds",
                "extracted DAC core"),
    "ota2_pm": (INTERNAL, "Phase margin, integrator 2", "differential and common mode, both speeds", "schematic"),
    "cal_swing_int1": (INTERNAL, "Integrator 1 peak swing", "tuning and calibration, differential",
                       "extracted DAC core"),
    "cal_swing_int2": (INTERNAL, "Integrator 2 peak swing", "calibration, differential", "extracted DAC core"),
    "cal_dynamic_w1": (INTERNAL, "2-unit weight, running loop against DC", "% of the MSB", "extracted DAC core"),
    "cal_dynamic_w0": (INTERNAL, "1-unit weight, running loop against DC", "% of the MSB", "extracted DAC core"),
    "direct_path_settling": (INTERNAL, "Direct-path step settled", "by the next sample", "schematic"),
    "comparator_delay": (INTERNAL, "Comparator decision time", "1 mV overdrive", "schematic"),
    "comparator_offset": (INTERNAL, "Comparator offset", "middle comparator, sigma", "schematic"),
    "quantizer_offset": (INTERNAL, "Quantizer offset", "seven comparators, root-mean-square sigma", "schematic"),
    "retime_delay": (INTERNAL, "Retiming delay", "falling clock edge to the DAC switch drives", "schematic"),
    "logic_bench": (INTERNAL, "RTL testbench failures", "self-checking bench", "RTL"),
    "logic_reset": (INTERNAL, "Unknown outputs after reset", "Icarus", "RTL"),
    "flow_route": (INTERNAL, "Route violations", "stock OpenROAD flow", "routed logic"),
    "flow_setup": (INTERNAL, "Setup slack", "slow and fast corners, 5% derate, 20 MHz", "routed logic"),
    "flow_hold": (INTERNAL, "Hold slack", "slow and fast corners, 5% derate", "routed logic"),
}
DECIMALS = {"dB": 1, "dBFS": 1, "deg": 1, "%": 3, "mV": 2, "V": 3, "ns": 2, "mW": 2}


class TableError(Exception):
    pass


# CONFIGURATION
def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None


def configuration(path):
    """Rows and corner names of a signoff configuration and the files it includes."""
    path = Path(path)
    parts = [read_toml(path)]
    includes = parts[0].get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        parts.append(read_toml(ROOT / name))
    try:
        rows = {row["name"]: row for part in parts for row in part.get("spec", [])}
        corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    except (KeyError, TypeError):
        raise TableError(f"{path}: a [[spec]] or [[corner]] entry has no name") from None
    if not rows or not corners:
        raise TableError(f"{path}: no [[spec]] rows or no [[corner]] entries")
    return rows, corners


# VALUES
def point_of(where, corners):
    """Corner and sorted NAME=VALUE settings of a 'where' field, and its sample count if it has one.

    'tt speed=1.0' and 'tt speed=1' are the same point; 'slow_cold, sigma of 30 samples' is
    slow_cold with 30 samples.
    """
    head, _, statistic = where.partition(",")
    words = head.split()
    if not words or words[0] not in corners:
        raise TableError(f"'{where}' names no corner of the configuration")
    settings = []
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise TableError(f"'{where}': '{word}' is not NAME=VALUE")
        try:
            value = f"{float(value):g}"
        except ValueError:
            pass
        settings.append(f"{name}={value}")
    counted = SAMPLES.search(statistic)
    if statistic.strip() and not counted:
        raise TableError(f"'{where}': '{statistic.strip()}' gives no sample count")
    return (words[0], *sorted(settings)), int(counted[1]) if counted else None


def read_values(path, rows, corners):
    """{(row, corner, settings...): ([values], {sample counts})} of one values.csv, checked against the configuration."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"{path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: the first line is not {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}, line {number}"
        if len(fields) != len(HEADER):
            raise TableError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        name, place, text, unit, netlist = fields
        if name not in rows:
            raise TableError(f"{where}: {name} is not a row of the configuration")
        if unit != rows[name].get("unit", ""):
            raise TableError(f"{where}: unit '{unit}', but row {name} is in '{rows[name].get('unit', '')}'")
        if netlist not in NETLISTS:
            raise TableError(f"{where}: netlist '{netlist}' is none of {', '.join(NETLISTS)}")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{where}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{where}: '{text}' is not finite")
        try:
            point, samples = point_of(place, corners)
        except TableError as error:
            raise TableError(f"{where}: {error}") from None
        found, counts = values.setdefault((name, *point), ([], set()))
        found.append(value)
        if samples:
            counts.add(samples)
    if not values:
        raise TableError(f"{path}: no values")
    return values


def run_of(path):
    """The run folder of a values.csv, and the command that makes such a folder."""
    path = Path(path)
    if path.parent.name != "spec":
        return str(path), ""
    folder = path.parent.parent
    return str(folder), "signoff run" if (folder / "report.json").exists() else "signoff sim"


# FIGURES
def worst(row, values):
    """The value that stands furthest toward the row's limit, or the range for a row with no single bound."""
    if "min" in row and "max" not in row:
        return (min(values),)
    if "max" in row and "min" not in row:
        return (max(values),)
    return (min(values), max(values)) if len(set(values)) > 1 else (values[0],)


def number(value, unit):
    text = f"{value:.{DECIMALS[unit]}f}" if unit in DECIMALS else f"{value:g}"
    return "0" if float(text) == 0 else text


def figure(row, values, unit):
    return " to ".join(number(value, unit) for value in worst(row, values))


def limit(row):
    parts = [f"{word} {row[key]:g}" for key, word in (("min", "min"), ("max", "max")) if key in row]
    if not parts:
        return "reported"
    return ", ".join(parts) + ", goal" * bool(row.get("stretch"))


def row_corners(row, corners):
    return row.get("corners", corners)


def placeholder(row, corner):
    return f"``|FIG:{row.get('figure', row['name'])}:{corner}|``"


# TABLES
def run_numbers(numbers):
    """Run numbers with consecutive ones joined: 1, 3 to 5."""
    groups = []
    for value in sorted(numbers):
        if groups and value == groups[-1][1] + 1:
            groups[-1][1] = value
        else:
            groups.append([value, value])
    return ", ".join(f"{low}" if low == high else f"{low}, {high}" if high == low + 1 else f"{low} to {high}"
                     for low, high in groups)


def cell(text):
    return str(text) if text else " "


def list_table(title, columns, body, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [columns, *body]:
        lines.append(f"   * - {cell(line[0])}")
        lines += [f"     - {cell(text)}" for text in line[1:]]
    return "\n".join(lines) + "\n"


def conditions_of(row, base, counts):
    """The conditions, with the sample count of the figures shown, or of the row where none is."""
    shown = sorted(counts) or ([row["samples"]] if row.get("samples") else [])
    if not shown:
        return base
    text = " or ".join(map(str, shown))
    return f"{base}, {text} samples" if base else f"{text} samples"


def tables(rows, corners, runs, placeholders):
    """reStructuredText of the characteristics, with the runs listed under them.

    runs holds (name, command, values) in the order given; a later run's figures at a corner and
    setting (speed=1, for example) replace an earlier one's. Each cell is the worst over the
    settings of its corner. A figure is shown at every corner that has one, also outside the
    row's own corners.
    """
    chosen = {}
    for index, (_, _, values) in enumerate(runs, start=1):
        for key, found in values.items():
            chosen[key] = (index, found)
    gathered = {}
    for (name, corner, *_), (index, (found, samples)) in chosen.items():
        entry = gathered.setdefault((name, corner), ([], set(), set()))
        entry[0].extend(found)
        entry[1].add(index)
        entry[2].update(samples)
    measured = {name for name, _ in gathered}
    several = len(runs) > 1
    order = [name for name in ROWS if name in rows] + [name for name in rows if name not in ROWS]

    text = []
    for title in (MAIN, INTERNAL):
        body = []
        for name in order:
            row = rows[name]
            table, parameter, base, source = ROWS.get(name, (INTERNAL, row.get("about", name), "", ""))
            if table != title or (name not in measured and not placeholders):
                continue
            unit = row.get("unit", "")
            figures, used, counts = [], set(), set()
            for corner in corners:
                if (name, corner) in gathered:
                    found, indices, samples = gathered[name, corner]
                    figures.append(figure(row, found, unit))
                    used |= indices
                    counts |= samples
                elif corner not in row_corners(row, corners):
                    figures.append(DASH)
                else:
                    figures.append(placeholder(row, corner) if placeholders else "no figure")
            line = [f"{parameter} (``{name}``)", conditions_of(row, base, counts), limit(row), unit, *figures, source]
            if several:
                line.append(run_numbers(used) or DASH)
            body.append(line)
        if not body:
            continue
        columns = ["Parameter", "Conditions", "Limit", "Unit", *corners, "Source"] + ["Run"] * several
        widths = [16, 18, 8, 5, *[7] * len(corners), 10] + [5] * several
        text.append(list_table(title, columns, body, widths))

    if several:
        text.append("Runs:\n\n" + "".join(f"{index}. {name} ({command or 'values file'})\n"
                                          for index, (name, command, _) in enumerate(runs, start=1)))
    else:
        name, command, _ = runs[0]
        text.append(f"Every figure is from {name}" + (f" ({command})" if command else "") + ".\n")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characteristics tables of a datasheet from signoff values files")
    parser.add_argument("values", nargs="+", help="spec/values.csv of a run; a later file replaces an earlier one's "
                                                  "figures at the same row, corner and setting")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "keedac.toml"))
    parser.add_argument("--placeholders", action="store_true",
                        help="|FIG:bench.figure:corner| where no run gave a figure, for the CI run to fill")
    args = parser.parse_args(argv)

    try:
        rows, corners = configuration(args.config)
        runs = [(*run_of(path), read_values(path, rows, corners)) for path in args.values]
        text = tables(rows, corners, runs, args.placeholders)
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    sources = args.values[0] if len(args.values) == 1 else "the values files of the runs listed below"
    print(f".. Generated by tools/datasheet_tables.py from {sources}. Regenerate it, do not edit it.\n")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
