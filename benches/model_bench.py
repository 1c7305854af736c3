#!/usr/bin/env python3
"""Block decks at one corner, turned into the behavioural model's parameter file, then the model's report."""

import importlib.util
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import model_params

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SPEEDS = (1, 0)

# Lines of an ngspice log after which its results are worthless
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|undefined parameter|"
                    r"no such vector|can't evaluate|is not a valid|unable to open|^\s*\.?meas\w*\s.*failed|"
                    r"^warning: .*(upper|lower) limit|^warning : ic on non-existent node")
INCLUDE = re.compile(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""")


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: run this bench through signoff")
    return value


def defined_cells(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def included(base, name, provided, seen, owner):
    """An included cell file with its own includes written out; nothing for a cell that the netlist provides."""
    path = (base / name).resolve()
    if path.stem.lower() in provided or path in seen:
        return []
    if not path.exists():
        raise SystemExit(f"{owner} includes {name}, which does not exist")
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        lines += included(path.parent, match[1], provided, seen, path.name) if match else [line]
    return lines


def compose(deck, header, netlist, parameters):
    """The deck with the corner's header and netlist, its parent cells written out and its parameters set.

    vdd comes from the header and the bench's parameters replace the deck's own, so a deck line that
    sets one of them beside other parameters is refused.
    """
    provided = defined_cells(Path(netlist).read_text())
    replaced = {"vdd", *(name.lower() for name in parameters)}
    lines = Path(deck).read_text().splitlines()
    body, parents, seen = [], [], set()
    for line in lines[1:]:
        include = INCLUDE.match(line)
        names = {name.lower() for name in re.findall(r"(\w+)\s*=", line)} if re.match(r"(?i)\s*\.param\b", line) else set()
        if include:
            parents += included(Path(deck).parent, include[1], provided, seen, Path(deck).name)
        elif names & replaced:
            if len(names) > 1:
                raise SystemExit(f"{Path(deck).name}: '{line.strip()}' sets a parameter of the bench beside others")
        elif not re.match(r"(?i)\s*\.end\s*$", line):
            body.append(line)
    settings = [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *settings, *parents, *body, ".end", ""])


def simulate(deck, folder, parameters=None):
    """Run one deck in its own folder and return its log, or stop at any ngspice error.

    $ROOT in the deck (the d_cosim library's path) becomes the project's folder.
    """
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(BENCHES / deck, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), parameters or {})
    (folder / "run.sp").write_text(text.replace("$ROOT", str(ROOT)))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    bad = [line.strip() for line in output.splitlines() if ERRORS.search(line)]
    if done.returncode or bad:
        reason = bad[0] if bad else f"exit code {done.returncode}"
        raise SystemExit(f"{deck} in {folder}: ngspice failed: {reason}")
    return output


def post(script, folder):
    """Run a post script of the project on a deck's folder and return what it printed."""
    done = subprocess.run([sys.executable, str(BENCHES / script)], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"{script} failed on {folder}: {(done.stderr or done.stdout).strip()}")
    return done.stdout


def main():
    out = Path(setting("SIGNOFF_DIR"))
    corner = setting("SIGNOFF_CORNER")
    vdd = float(setting("SIGNOFF_VDD"))
    notes = []

    # DAC WEIGHTS
    log = simulate("dac_weights.sp", out / "dac_weights")
    weights, unit = model_params.dac_weights(log)

    # LOOP COEFFICIENTS
    loops = {}
    for speed in SPEEDS:
        folder = out / f"loop_speed{speed}"
        log = simulate("model_loop.sp", folder, {"speed": speed})
        loops[speed] = model_params.loop_coefficients(folder, log, weights)

    # QUANTIZER
    offset = loops[1]["summer_cm_v"]
    folder = out / "trip"
    simulate("model_trip.sp", folder, {"cm_offset": f"{offset:.6g}"})
    trips, trip_rms = model_params.trip_points(post("quantizer_trip.py", folder))
    notes.append("the trip points are taken at the summer's common mode of the 20 MHz loop (summer_cm_mv), "
                 "not at that of the 5 MHz loop (summer_cm_mv_5m)")

    # DIRECT PATH AND DAC TIMING
    folder = out / "path"
    log = simulate("model_path.sp", folder)
    path = model_params.path_timing(folder, log)
    notes.append("excess delay, summer pole and k0 are taken at 20 MHz for both speeds, because neither the "
                 "retiming latches nor the DAC nor the summer sees SPEED")

    # INTEGRATORS AND NOISE
    integrators, noise = {}, {}
    for speed in SPEEDS:
        integrators[speed] = {
            name: model_params.integrator(simulate(f"model_{name}.sp", out / f"{name}_speed{speed}", {"speed": speed}))
            for name in ("int1", "int2")}
        folder = out / f"noise_speed{speed}"
        simulate("noise.sp", folder, {"speed": speed})
        noise[speed] = model_params.noise_psd(folder)

    # DYNAMIC ERROR
    table = model_params.read_dynamic_table(ROOT / "model" / "dynamic_error.json")
    dynamic, note = model_params.dynamic_error(table, corner)
    if note:
        notes.append(note)

    full_scale = model_params.full_scale(unit, integrators[1]["int1"]["input_ohm"])
    parameters = model_params.assemble(corner, vdd, full_scale, trips, weights, dynamic, loops, path, integrators, noise)
    (out / "params.json").write_text(json.dumps(parameters, indent=1) + "\n")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    notes.append(f"simulation and post scripts took {usage.ru_utime + usage.ru_stime:.1f} s of CPU")
    for note in notes:
        print(f"note: {note}")

    for name, value in model_params.figures(parameters, trip_rms, loops, path).items():
        print(f"{name} = {value:.6g}")
    if importlib.util.find_spec("model.report") is None:
        print("note: model.report is not built yet, so the model's figures are missing")
        return 0
    sys.stdout.flush()
    done = subprocess.run([sys.executable, "-m", "model.report", str(out / "params.json")], cwd=ROOT,
                          capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode:
        raise SystemExit(f"model.report failed: {done.stderr.strip()[-2000:]}")
    report = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: the model's report took {report.ru_utime + report.ru_stime - usage.ru_utime - usage.ru_stime:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    sys.exit(main())
