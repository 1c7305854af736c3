#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from model_bench import ROOT, setting, simulate
from runlog import printed

LEVELS = 7
NOMINAL_FULL_SCALE_V = 0.70        # model.report --dc takes the input as a fraction of this
FIRST_EDGE_S = 10e-9               # first rising clock edge of modulator_harness.inc
RESET_EDGES = 8                    # reset ends at this edge
SPEEDS = {20e6: 1, 5e6: 0}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*[-+]?(\d|\.\d)")


def speed_of(clock):
    for frequency, speed in SPEEDS.items():
        if math.isclose(clock, frequency, rel_tol=1e-6):
            return speed
    raise SystemExit(f"clock {clock:g} Hz is neither 20 MHz nor 5 MHz")


def settle_cycles(first_edge, clock):
    """Cycles from the end of reset to the first edge of the record."""
    edges = (first_edge - FIRST_EDGE_S) * clock
    if abs(edges - round(edges)) > 1e-6:
        raise SystemExit(f"the record's first edge {first_edge:g} s is not a rising clock edge")
    settle = round(edges) - RESET_EDGES
    if settle < 0:
        raise SystemExit(f"the record starts at {first_edge:g} s, before reset ends")
    return settle


def gap_pct(model_level, transistor_level):
    """|model mean level - transistor mean level| in % of the full scale of 7 levels, as mean_code.py counts it."""
    for name, value in (("model", model_level), ("transistor", transistor_level)):
        if not math.isfinite(value) or abs(value) > LEVELS:
            raise ValueError(f"the {name} mean level {value!r} is not a level between -7 and 7")
    return abs(model_level - transistor_level) / LEVELS * 100


def deck_figures(log):
    """The lines 'name = number' that the deck's measures and prints wrote, as they stand."""
    return [line.strip() for line in log.splitlines() if FIGURE.match(line)]


# RUNS
def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def transient(deck, folder):
    """The modulator deck with the corner's header and netlist; $ROOT points the d_cosim model at the project."""
    return simulate(deck, folder)


def script(command, folder, log_name):
    """A Python step from the project's root with SIGNOFF_DIR set to folder; its output goes to a log there."""
    done = subprocess.run([sys.executable, *command], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    (folder / log_name).write_text(done.stdout + done.stderr)
    if done.returncode:
        tail = (done.stderr or done.stdout).strip()[-1500:]
        raise SystemExit(f"{' '.join(command)} failed (see {folder / log_name}): {tail}")
    return done.stdout


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", default="modulator.sp")
    parser.add_argument("--first-edge", type=float, required=True)
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--clock", type=float, default=20e6)
    parser.add_argument("--vdiff", type=float, required=True)
    options = parser.parse_args(arguments)
    speed = speed_of(options.clock)
    settle = settle_cycles(options.first_edge, options.clock)

    from model.report import DC_SETTLE
    if settle != DC_SETTLE:
        raise SystemExit(f"the record starts {settle} cycles after reset, the model's DC record {DC_SETTLE}")

    out = Path(setting("SIGNOFF_DIR"))

    # TRANSISTORS
    folder = out / "modulator"
    log = transient(options.deck, folder)
    for line in deck_figures(log):
        print(line)
    measured = script(["benches/mean_code.py", "--first-edge", repr(options.first_edge), "--count", str(options.count),
                       "--clock", repr(options.clock), "--vdiff", repr(options.vdiff)], folder, "post.log")
    sys.stdout.write(measured)
    transistor_level = printed(measured, "mean_level")
    transient_cpu = cpu_seconds()
    print(f"note: the transient and mean_code.py took {transient_cpu:.0f} s of CPU", flush=True)

    # MODEL
    # The model bench writes the corner's parameter file; its own figures stay in its log.
    extraction = out / "model"
    extraction.mkdir(parents=True, exist_ok=True)
    script(["benches/model_bench.py"], extraction, "model_bench.log")
    params = extraction / "params.json"
    fraction = options.vdiff / NOMINAL_FULL_SCALE_V
    answer = script(["-m", "model.report", str(params), "--dc", repr(fraction), "--speed", str(speed),
                     "--count", str(options.count)], extraction, "model_dc.log")
    model_level = printed(answer, "mean_code")
    full_scale = json.loads(params.read_text())["full_scale_v"]

    print(f"note: the model bench and the model's DC record took {cpu_seconds() - transient_cpu:.0f} s of CPU")
    print(f"model_mean_level = {model_level:.4f}")
    print(f"model_full_scale_v = {full_scale:.4f}")
    print(f"model_gap_pct = {gap_pct(model_level, transistor_level):.3f}")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    sys.exit(main())
