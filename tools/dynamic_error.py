#!/usr/bin/env python3
"""Table of the lower DAC cells' dynamic error in the running calibration loop, from calmode runs, for the model bench."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_RUNS = "build/signoff/keedac/spec/calmode"
FIGURES = {"w1": "w1_dynamic_signed_pct", "w0": "w0_dynamic_signed_pct"}
LOGS = ("post.log", "run.log")


def corner_names(limits):
    names = [corner["name"] for corner in tomllib.loads(Path(limits).read_text()).get("corner", [])]
    if not names:
        raise SystemExit(f"{limits} names no corners")
    return names


def figures_of(folder):
    """w1 and w0 from the signed lines that benches/cal_post.py prints, in the post or run log of one run."""
    for name in LOGS:
        path = Path(folder) / name
        if not path.exists():
            continue
        text = path.read_text(errors="replace")
        found = {}
        for weight, figure in FIGURES.items():
            lines = re.findall(rf"(?m)^{figure}\s*=\s*(\S+)\s*$", text)
            if lines:
                try:
                    found[weight] = float(lines[-1])
                except ValueError:
                    raise SystemExit(f"{path}: {figure} is not a number: {lines[-1]}")
        if len(found) == len(FIGURES):
            return found, path
        if found:
            raise SystemExit(f"{path} holds only some of {', '.join(FIGURES.values())}")
    raise SystemExit(f"{folder} has no log with {' and '.join(FIGURES.values())}")


def run_folders(paths, corners):
    """(corner, folder) of each run: a corner's folder, or a bench folder holding corner folders."""
    found = []
    for path in map(Path, paths):
        if not path.is_dir():
            raise SystemExit(f"{path} is not a folder")
        if path.name in corners:
            found.append((path.name, path))
        else:
            inner = [(child.name, child) for child in sorted(path.iterdir()) if child.is_dir() and child.name in corners]
            if not inner:
                raise SystemExit(f"{path} is neither a corner's run nor a folder of them")
            found += inner
    names = [name for name, _ in found]
    if len(set(names)) != len(names):
        raise SystemExit("two runs are given for one corner")
    return found


def table(runs, corners, root=ROOT):
    entries = {name: None for name in corners}
    for corner, folder in runs:
        values, log = figures_of(folder)
        try:
            source = str(Path(log).resolve().relative_to(root))
        except ValueError:
            source = str(Path(log).resolve())
        entries[corner] = values | {"run": source}
    return {"generated_by": "tools/dynamic_error.py",
            "unit": "% of the MSB weight, running calibration loop less the DC weight",
            "corners": entries}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="*", default=[DEFAULT_RUNS],
                        help="calmode run folders, or folders of them by corner")
    parser.add_argument("--limits", default=str(ROOT / "signoff/keedac.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "model/dynamic_error.json"))
    arguments = parser.parse_args()
    corners = corner_names(arguments.limits)
    result = table(run_folders(arguments.runs, corners), corners)
    Path(arguments.out).write_text(json.dumps(result, indent=1) + "\n")
    for corner, entry in result["corners"].items():
        print(f"{corner}: " + (f"w1 {entry['w1']:+.4f}%, w0 {entry['w0']:+.4f}% from {entry['run']}" if entry else "no run"))


if __name__ == "__main__":
    sys.exit(main())
