import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECK_SECTIONS = {"setup": "report_checks -path_delay max", "hold": "report_checks -path_delay min"}
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^\s*Corner:\s*(\S+)\s*$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")
PHYSICAL_CLASSES = ("fill_cell", "tap_cell")


class ReportError(Exception):
    pass


def number(text, what):
    if not NUMBER.match(text):
        raise ReportError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


def section(report, title):
    """Body of a report_metrics section, between its dashed line and the next rule."""
    lines = report.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == f"finish {title}":
            if index + 1 >= len(lines) or not lines[index + 1].startswith("-----"):
                raise ReportError(f"section '{title}' has no dashed line")
            body = []
            for rest in lines[index + 2:]:
                if rest.startswith("====="):
                    break
                body.append(rest)
            return body
    raise ReportError(f"no section '{title}' in the final report")


# SLACK
def path_slacks(report, check):
    slacks = []
    corner = None
    for line in section(report, CHECK_SECTIONS[check]):
        found = CORNER.match(line)
        if found:
            corner = found.group(1)
            continue
        if "slack (" in line:
            found = SLACK.match(line)
            if not found:
                raise ReportError(f"{check}: unreadable slack line '{line.strip()}'")
            if corner not in CORNERS:
                raise ReportError(f"{check}: path with no known corner ({corner})")
            value = number(found.group(1), f"{check} slack")
            # A violation that rounds to -0.00 must not pass as zero slack
            violated = found.group(2) == "VIOLATED"
            if (value < 0 and not violated) or (value >= 0 and violated):
                raise ReportError(f"{check}: slack {found.group(1)} marked {found.group(2)}")
            slacks.append((corner, value))
            corner = None
    if not slacks:
        raise ReportError(f"{check}: no timed path in the final report")
    return slacks


def worst_slack(report, check):
    return min(value for _, value in path_slacks(report, check))


# POWER
def power_by_corner(report):
    powers = {}
    corner = None
    for line in section(report, "report_power"):
        found = CORNER.match(line)
        if found:
            corner = found.group(1)
            continue
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5 and corner is not None:
            if corner in powers:
                raise ReportError(f"power: corner {corner} reported twice")
            powers[corner] = number(fields[4], f"total power at {corner}")
            corner = None
    missing = [name for name in CORNERS if name not in powers]
    if missing:
        raise ReportError(f"power: no total for corner {', '.join(missing)}")
    return powers


def worst_power_w(report):
    return max(power_by_corner(report).values())


# METRICS
def metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"metric {key} missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"metric {key} = {value!r} is not a number")
    return value


def count(metrics, key):
    value = metric(metrics, key)
    if value < 0 or value != int(value):
        raise ReportError(f"metric {key} = {value} is not a count")
    return int(value)


def route_violations(route_metrics):
    return (count(route_metrics, "detailedroute__route__drc_errors")
            + count(route_metrics, "detailedroute__antenna__violating__nets"))


def logic_cells(final_metrics):
    prefix = "finish__design__instance__count__class:"
    classes = {key[len(prefix):]: count(final_metrics, key)
               for key in final_metrics if key.startswith(prefix)}
    logic = [name for name in classes if name not in PHYSICAL_CLASSES]
    if not logic:
        raise ReportError("no logic cell classes in the final metrics")
    return sum(classes[name] for name in logic)


def core_area_um2(final_metrics):
    area = metric(final_metrics, "finish__design__core__area")
    if area <= 0:
        raise ReportError(f"core area {area} is not positive")
    return area


# FIGURES
def figures(route_metrics, final_metrics, report):
    return {
        "route_violations": route_violations(route_metrics),
        "setup_slack_ns": worst_slack(report, "setup"),
        "hold_slack_ns": worst_slack(report, "hold"),
        "logic_power_uw": worst_power_w(report) * 1e6,
        "logic_area_um2": core_area_um2(final_metrics),
        "logic_cells": logic_cells(final_metrics),
    }


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a routed ORFS run")
    parser.add_argument("work_home")
    parser.add_argument("--design", required=True)
    parser.add_argument("--platform", required=True)
    parser.add_argument("--variant", default="base")
    args = parser.parse_args(argv)

    tail = Path(args.platform) / args.design / args.variant
    logs = Path(args.work_home) / "logs" / tail
    reports = Path(args.work_home) / "reports" / tail
    try:
        values = figures(read_json(logs / "5_2_route.json"),
                         read_json(logs / "6_report.json"),
                         read_text(reports / "6_finish.rpt"))
    except ReportError as error:
        sys.exit(f"flow_report: {error}")

    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"logic_power_uw = {values['logic_power_uw']:.1f}")
    print(f"logic_area_um2 = {values['logic_area_um2']:.0f}")
    print(f"logic_cells = {values['logic_cells']}")


if __name__ == "__main__":
    main()
