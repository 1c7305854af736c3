#!/usr/bin/env python3
"""One mismatch draw of the blocks at a corner over the corner's nominal parameters, then the model after tuning and calibration."""

import copy
import fcntl
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import model_bench
import model_params
from model_bench import post, setting, simulate
from runlog import printed

ROOT = model_bench.ROOT
sys.path.insert(0, str(ROOT))
from model.parameters import ParameterError, validate  # noqa: E402
from model.performance import calibrated_sndr  # noqa: E402

SPEED = 1                  # 20 MHz
PASS_DB = 54.0
SWITCH = re.compile(r"(?im)^[ \t]*\.param[ \t]+mc_mm_switch[ \t]*=[ \t]*\S+[ \t]*$")
SEED = re.compile(r"(?im)^([ \t]*\.option\b.*\bseed[ \t]*=[ \t]*)\d+")


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# NOMINAL PARAMETERS

def nominal_header(text):
    """The header with the devices' mismatch switched off, its comments dropped and the seed set to 1,
    so that every draw of a corner gives the same text."""
    if len(SWITCH.findall(text)) != 1:
        raise SystemExit("the header does not set MC_MM_SWITCH exactly once, so mismatch cannot be switched off")
    text = SEED.sub(r"\g<1>1", SWITCH.sub(".param MC_MM_SWITCH=0", text))
    return "".join(line for line in text.splitlines(keepends=True) if not line.lstrip().startswith("*"))


def extract(folder, header):
    """The model bench without mismatch: its parameter file and the summer's common mode at 20 MHz in V.

    The model bench also runs the model's report, about 8 CPU s once a corner, which is only logged.
    """
    (folder / "header.spice").write_text(header)
    run = folder / "model"
    run.mkdir(exist_ok=True)
    environment = os.environ | {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(folder / "header.spice")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"the model bench failed: {(done.stderr or done.stdout).strip()[-500:]}")
    parameters = json.loads((run / "params.json").read_text())
    return {"parameters": parameters, "summer_cm_v": printed(done.stdout, "summer_cm_mv") / 1e3}


def nominal(cache, corner):
    """The corner's nominal parameters. The first draw of a run extracts them and the others wait on the lock.

    The folder is named after the nominal header and the netlist, and lies beside the draws' own
    folders, which signoff empties at each run.
    """
    header = nominal_header(Path(setting("SIGNOFF_HEADER")).read_text())
    netlist = Path(setting("SIGNOFF_NETLIST")).read_text()
    key = hashlib.sha256(f"{header}\0{netlist}".encode()).hexdigest()[:12]
    folder = cache / f"nominal_{corner}_{key}"
    folder.mkdir(parents=True, exist_ok=True)
    result, failed = folder / "nominal.json", folder / "failed.txt"
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if failed.exists():
            raise SystemExit(f"the nominal extraction at {corner} failed in another draw: {failed.read_text().strip()}")
        if not result.exists():
            try:
                entry = extract(folder, header)
            except (SystemExit, OSError, ValueError) as error:
                failed.write_text(f"{error}\n")
                raise SystemExit(f"the nominal extraction at {corner} failed: {error}")
            staged = folder / "nominal.json.part"
            staged.write_text(json.dumps(entry, indent=1) + "\n")
            staged.rename(result)
            print(f"note: this draw extracted the nominal parameters of {corner} in {folder}")
    return json.loads(result.read_text())


# ONE DRAW

def input_offset_mv(log):
    """The modulator's input-referred offset in mV, the source in series with its input that the model adds.

    The offset decks print the input that nulls integrator 1, which is its negative.
    """
    return -model_params.finite(printed(log, "input_offset_mv"), "input_offset_mv")


def draw_parameters(nominal_parameters, trips, weights, offset_mv):
    """The nominal parameters with the draw's trip points, DAC weights and input offset."""
    parameters = copy.deepcopy(nominal_parameters)
    parameters["trip_points"] = [float(trip) for trip in trips]
    parameters["weights"] = [float(weight) for weight in weights]
    parameters["input_offset_v"] = float(offset_mv) / 1e3
    try:
        return validate(parameters)
    except ParameterError as error:
        raise SystemExit(f"the draw's parameters are off the schema: {error}")


def passed(sndr_db):
    if not math.isfinite(sndr_db):
        raise SystemExit(f"the model's SNDR is {sndr_db}")
    return int(sndr_db >= PASS_DB)


def main():
    out = Path(setting("SIGNOFF_DIR"))
    corner = setting("SIGNOFF_CORNER")
    seed = int(setting("SIGNOFF_SEED"))
    costs = {}

    start = cpu_seconds()
    entry = nominal(out.parent, corner)
    costs["nominal"] = cpu_seconds() - start

    # DAC WEIGHTS
    start = cpu_seconds()
    weights, _ = model_params.dac_weights(simulate("dac_weights.sp", out / "dac_weights"))
    costs["dac"] = cpu_seconds() - start

    # TRIP POINTS
    start = cpu_seconds()
    folder = out / "trip"
    simulate("model_trip.sp", folder, {"cm_offset": f"{entry['summer_cm_v']:.6g}"})
    trips, _ = model_params.trip_points(post("quantizer_trip.py", folder))
    costs["trip"] = cpu_seconds() - start

    # INPUT OFFSET
    start = cpu_seconds()
    offset = input_offset_mv(simulate("yield_offset.sp", out / "offset"))
    costs["offset"] = cpu_seconds() - start

    # MODEL
    start = cpu_seconds()
    parameters = draw_parameters(entry["parameters"], trips, weights, offset)
    (out / "params.json").write_text(json.dumps(parameters, indent=1) + "\n")
    calibration, sndr_db = calibrated_sndr(parameters, SPEED, seed)
    costs["model"] = cpu_seconds() - start

    if calibration.weights is None:
        print("note: tuning timed out, so the weights stayed nominal")
    print("note: CPU s " + ", ".join(f"{name} {value:.1f}" for name, value in costs.items()))
    print(f"trim_code = {calibration.trim}")
    print(f"w1 = {weights[1] / weights[0]:.6f}")
    print(f"w0 = {weights[2] / weights[0]:.6f}")
    print(f"pass = {passed(sndr_db)}")
    print(f"sndr_db = {sndr_db:.4f}")
    print(f"offset_mv = {offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
