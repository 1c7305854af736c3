import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_params"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import dynamic_error  # noqa: E402
import model_bench  # noqa: E402
import model_params  # noqa: E402

PERIOD = 50e-9
RELEASE = 50e-9
UNIT = 0.0225
NOMINAL = [4.0, 2.0, 1.0]


def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.12e")


# DAC

def test_dac_weights_from_a_typed_log():
    weights, unit = model_params.dac_weights((CASES / "dac_weights.log").read_text())
    assert weights == pytest.approx([4.0, 2.008, 0.996])
    assert unit == pytest.approx(7 * 1.25e-6 / (4 * (1 + 0.502 + 0.249)))


@pytest.mark.parametrize("log", ["w1 = 0.5\niu_ua = 1.25\n", "w1 = 0.5\nw0 = abc\niu_ua = 1.25\n",
                                 "w1 = 1.0\nw0 = 0.25\niu_ua = 1.25\n", ""])
def test_missing_garbled_or_foreign_dac_log_fails(log):
    with pytest.raises(SystemExit):
        model_params.dac_weights(log)


def test_dac_levels_follow_the_bits_with_high_into_vgn():
    assert model_params.dac_level(0, NOMINAL) == -7
    assert model_params.dac_level(7, NOMINAL) == 7
    assert model_params.dac_level(2, NOMINAL) == -3
    assert model_params.dac_level(4, NOMINAL) == 1
    assert model_params.dac_level(2, [4.0, 2.02, 1.0]) == pytest.approx(-2.98)
    with pytest.raises(ValueError):
        model_params.dac_level(8, NOMINAL)


def test_full_scale_is_seven_units_through_the_input_path():
    assert model_params.full_scale(1.25e-6, 80e3) == pytest.approx(0.70)
    with pytest.raises(SystemExit):
        model_params.full_scale(1.25e-6, 0)


# LOOP COEFFICIENTS

def ramp(k1, level, period=PERIOD, release=RELEASE, unit=UNIT, k2=0.0, common=0.01, points=600):
    """Summer output of a static level from the release: k1 x1 + k2 x2 in loop units, x1 = -level t/T."""
    time = np.linspace(0, release + 2 * period, points)
    cycles = np.clip(time - release, 0, None) / period
    summer = 0.16 + unit * (-level) * (k1 * cycles + k2 * cycles ** 2 / 2)
    return {"time": time, "summer": summer, "unit": np.full_like(time, unit), "common": np.full_like(time, common),
            "integrator": summer / 0.445}


def loop_folder(folder, k1, tune_ratio, k2, k2_cal, unit=UNIT, common=0.01, sign=1):
    folder.mkdir(exist_ok=True)
    shutil.copy(CASES / "loop.log", folder / "run.log")
    for code, value in enumerate(k1):
        write_record(folder / f"ramp_code{code}.txt", ramp(sign * value, -7, unit=unit, common=common))
    write_record(folder / "ramp_tune.txt", ramp(sign * k1[3] / tune_ratio, -7, unit=unit, common=common))
    for segment, value in enumerate((k2, k2_cal)):
        write_record(folder / f"int2_cal{segment}_hold1.txt", ramp(k1[3], -3, unit=unit, common=common))
        write_record(folder / f"int2_cal{segment}_hold0.txt", ramp(k1[3], -3, unit=unit, k2=value, common=common))
    return folder


K1 = [2.512, 2.341, 2.191, 2.06, 1.943, 1.839, 1.746, 1.661]


def test_loop_coefficients_from_known_ramps(tmp_path):
    folder = loop_folder(tmp_path / "loop", K1, 3.9, 0.97, 0.248)
    result = model_params.loop_coefficients(folder, (folder / "run.log").read_text(), NOMINAL)
    assert result["k1"] == pytest.approx(K1, rel=1e-6)
    assert result["tune_c_ratio"] == pytest.approx(3.9, rel=1e-6)
    assert result["k2"] == pytest.approx(0.97, rel=1e-6)
    assert result["k2_cal"] == pytest.approx(0.248, rel=1e-6)
    assert result["clock_hz"] == pytest.approx(20e6)
    assert result["summer_cm_v"] == pytest.approx(0.01)


def test_double_loop_unit_halves_the_coefficients(tmp_path):
    folder = loop_folder(tmp_path / "loop", K1, 4.0, 1.0, 0.25)
    for name in folder.glob("*.txt"):
        columns = model_params.read_columns(name, ("summer", "unit", "common"))
        columns["unit"] = 2 * columns["unit"]
        write_record(name, columns)
    result = model_params.loop_coefficients(folder, (folder / "run.log").read_text(), NOMINAL)
    assert result["k1"] == pytest.approx([value / 2 for value in K1], rel=1e-6)
    assert result["k2"] == pytest.approx(0.5, rel=1e-6)
    assert result["tune_c_ratio"] == pytest.approx(4.0, rel=1e-6)


def test_ramp_the_wrong_way_fails(tmp_path):
    folder = loop_folder(tmp_path / "loop", K1, 4.0, 1.0, 0.25, sign=-1)
    with pytest.raises(SystemExit):
        model_params.loop_coefficients(folder, (folder / "run.log").read_text(), NOMINAL)


def test_integrators_off_fail(tmp_path):
    folder = loop_folder(tmp_path / "loop", K1, 4.0, 1.0, 0.25, common=-0.8)
    with pytest.raises(SystemExit):
        model_params.loop_coefficients(folder, (folder / "run.log").read_text(), NOMINAL)


def test_missing_or_garbled_loop_record_fails(tmp_path):
    folder = loop_folder(tmp_path / "loop", K1, 4.0, 1.0, 0.25)
    (folder / "ramp_code5.txt").unlink()
    with pytest.raises(SystemExit):
        model_params.loop_coefficients(folder, (folder / "run.log").read_text(), NOMINAL)
    folder = loop_folder(tmp_path / "other", K1, 4.0, 1.0, 0.25)
    (folder / "ramp_tune.txt").write_text("time summer unit common\n0 1 2\n")
    with pytest.raises(SystemExit):
        model_params.loop_coefficients(folder, (folder / "run.log").read_text(), NOMINAL)
    with pytest.raises(SystemExit):
        model_params.loop_coefficients(folder, "release = 5e-08\n", NOMINAL)


def test_short_record_fails(tmp_path):
    columns = ramp(2.06, -7)
    keep = columns["time"] < RELEASE + 0.5 * PERIOD
    with pytest.raises(SystemExit):
        model_params.k1_of({name: value[keep] for name, value in columns.items()}, PERIOD, RELEASE, -7)


# QUANTIZER

def test_trip_points_in_loop_units_from_typed_lines():
    trips, rms = model_params.trip_points((CASES / "trip.txt").read_text())
    assert trips == pytest.approx([-118 / 22.5, -3.4, -37.5 / 22.5, 0.02, 37.5 / 22.5, 3.4, 118 / 22.5])
    assert rms == pytest.approx(math.sqrt((2 * 17 ** 2 + 2 * 13.5 ** 2 + 2 * 7.5 ** 2 + 0.45 ** 2) / 7))


def test_trip_points_follow_the_ladder_not_the_volts():
    text = (CASES / "trip.txt").read_text()
    doubled = "\n".join(f"{line.split('=')[0]}= {2 * float(line.split('=')[1])}" for line in text.strip().splitlines())
    trips, rms = model_params.trip_points(doubled)
    assert trips[0] == pytest.approx(-118 / 22.5)
    assert rms == pytest.approx(2 * model_params.trip_points(text)[1])


def test_missing_or_misplaced_trip_fails():
    text = (CASES / "trip.txt").read_text()
    with pytest.raises(SystemExit):
        model_params.trip_points(text.replace("trip4_mv", "trip9_mv"))
    with pytest.raises(SystemExit):
        model_params.trip_points(text.replace("offset2_mv = 7.5000", "offset2_mv = -7.5000"))
    with pytest.raises(SystemExit):
        model_params.trip_points(text.replace("trip5_mv = 76.5000", "trip5_mv = nan"))


# DAC TIMING AND DIRECT PATH

def path_record(folder, delay=0.6e-9, tau=2.4e-9, k0=1.0, retime=0.35e-9, dac_sign=1, summer_sign=1, steps=(2, 4)):
    """Code 0 to 7 at the falling edge after rising edge 2, back to 0 after edge 4: the drives switch
    `retime` after it, the DAC current steps `delay` after it, the summer follows the drives with `tau`."""
    time = np.arange(0, 10e-9 + 6.5 * PERIOD, 5e-12)
    phase = np.mod(time - 10e-9, PERIOD)
    clock = np.where((phase >= 0.1e-9) & (phase < PERIOD / 2 + 0.1e-9), 1.8, 0.0)
    clock = np.where(time < 10e-9, 0.0, clock)
    falls = [10e-9 + PERIOD * step + PERIOD / 2 + 0.1e-9 for step in steps]
    code = np.zeros_like(time)
    dac = np.full_like(time, -7 * 1.25e-6)
    summer = np.full_like(time, k0 * 7 * UNIT)
    for index, edge in enumerate(falls):
        sign = 1 if index % 2 == 0 else -1
        code += sign * (time >= edge + retime)
        dac += dac_sign * sign * 14 * 1.25e-6 * (time >= edge + delay)
        after = np.clip(time - edge - retime, 0, None)
        summer -= summer_sign * sign * k0 * 14 * UNIT * (1 - np.exp(-after / tau)) * (time >= edge + retime)
    drive = np.where(code > 0.5, 1.8, -1.8) + 0.001 * (code - 0.5)
    write_record(folder / "path.txt", {"time": time, "clk": clock, "dac": dac, "summer": summer, "drive2": drive,
                                       "drive1": drive, "drive0": drive, "unit": np.full_like(time, UNIT)})
    (folder / "run.log").write_text("period = 5.0000000000e-08\nsupply_v = 1.8000000000e+00\n")
    return folder


def test_path_timing_from_known_steps(tmp_path):
    folder = path_record(tmp_path, delay=0.63e-9, tau=2.4e-9, k0=0.995)
    result = model_params.path_timing(folder, (folder / "run.log").read_text())
    assert result["excess_delay_s"] == pytest.approx(0.63e-9, abs=6e-12)
    assert result["summer_tau_s"] == pytest.approx(2.4e-9, abs=6e-12)
    assert result["k0"] == pytest.approx(0.995, rel=1e-4)
    assert result["retime_delay_s"] == pytest.approx(0.35e-9, abs=6e-12)


def test_path_timing_doubles_with_the_delay(tmp_path):
    folder = path_record(tmp_path, delay=1.26e-9, k0=2.0)
    result = model_params.path_timing(folder, (folder / "run.log").read_text())
    assert result["excess_delay_s"] == pytest.approx(1.26e-9, abs=6e-12)
    assert result["k0"] == pytest.approx(2.0, rel=1e-4)


def test_summer_following_the_code_fails(tmp_path):
    folder = path_record(tmp_path, summer_sign=-1)
    with pytest.raises(SystemExit):
        model_params.path_timing(folder, (folder / "run.log").read_text())


def test_dac_against_its_code_fails(tmp_path):
    folder = path_record(tmp_path, dac_sign=-1)
    with pytest.raises(SystemExit):
        model_params.path_timing(folder, (folder / "run.log").read_text())


def test_single_step_fails(tmp_path):
    folder = path_record(tmp_path, steps=(2,))
    with pytest.raises(SystemExit):
        model_params.path_timing(folder, (folder / "run.log").read_text())


def test_missing_path_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("period = 5e-08\nsupply_v = 1.8\n")
    with pytest.raises(SystemExit):
        model_params.path_timing(tmp_path, (tmp_path / "run.log").read_text())


# INTEGRATORS AND NOISE

def test_integrator_figures_from_a_typed_log():
    figures = model_params.integrator((CASES / "int1.log").read_text())
    assert figures == pytest.approx({"tau_s": 48e-9, "dc_gain": 1000.0, "ugf_hz": 95e6, "input_ohm": 80e3})


def test_integrator_log_without_its_gain_fails():
    text = (CASES / "int1.log").read_text()
    with pytest.raises(SystemExit):
        model_params.integrator(text.replace("dc_gain_db", "gain"))
    with pytest.raises(SystemExit):
        model_params.integrator(text.replace("4.8000000000e-08", "-4.8e-08"))


def test_noise_resampled_from_1khz_to_the_band_edge():
    frequency = np.logspace(3, 5.85, 58)
    density = 4e-17 + 3e-11 / frequency
    table = model_params.resample_psd(frequency, density, 1e3, 625e3)
    assert len(table) == 20
    assert table[0][0] == pytest.approx(1e3)
    assert table[-1][0] == pytest.approx(625e3)
    assert table[0][1] == pytest.approx(4e-17 + 3e-14, rel=1e-9)
    for f, value in table:
        assert value == pytest.approx(4e-17 + 3e-11 / f, rel=2e-3)


def test_noise_band_outside_the_sweep_fails():
    frequency = np.logspace(3, 5.5, 40)
    with pytest.raises(SystemExit):
        model_params.resample_psd(frequency, 1e-16 + 0 * frequency, 1e3, 625e3)
    with pytest.raises(SystemExit):
        model_params.resample_psd(frequency, 0 * frequency, 1e3, 1e5)


# DYNAMIC ERROR

def test_dynamic_error_of_a_corner_with_a_run():
    corners = {"tt": {"w1": 0.0246, "w0": 0.0076}, "slow_hot": None}
    assert model_params.dynamic_error(corners, "tt") == ([0.0246, 0.0076], None)


@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_corner_without_a_run_takes_the_largest_magnitude_in_either_order(order):
    known = {"tt": {"w1": 0.02, "w0": -0.05}, "slow_cold": {"w1": -0.04, "w0": 0.01}}
    corners = {name: known[name] for name in order} | {"slow_hot": None}
    values, note = model_params.dynamic_error(corners, "slow_hot")
    assert values == [-0.04, -0.05]
    assert "slow_hot" in note and "=" not in note


@pytest.mark.parametrize("values", [[0.05, -0.05], [-0.05, 0.05]])
def test_equal_magnitudes_give_the_same_worst_in_either_order(values):
    assert model_params.largest(values) == 0.05


def test_dynamic_table_without_runs_or_corner_fails(tmp_path):
    with pytest.raises(SystemExit):
        model_params.dynamic_error({"tt": None}, "tt")
    with pytest.raises(SystemExit):
        model_params.dynamic_error({"tt": {"w1": 0.0, "w0": 0.0}}, "slow_hot")
    (tmp_path / "table.json").write_text('{"corners": {"tt": {"w1": "x", "w0": 0.1}}}')
    with pytest.raises(SystemExit):
        model_params.read_dynamic_table(tmp_path / "table.json")
    (tmp_path / "table.json").write_text("{corners")
    with pytest.raises(SystemExit):
        model_params.read_dynamic_table(tmp_path / "table.json")


def test_committed_dynamic_table_reads():
    corners = model_params.read_dynamic_table(ROOT / "model" / "dynamic_error.json")
    assert set(corners) == {"tt", "slow_cold", "slow_hot", "slow_hot_hv", "fast_cold_lv"}


def test_table_generator_reads_signed_figures(tmp_path):
    corners = ["tt", "slow_cold", "slow_hot"]
    runs = dynamic_error.run_folders([CASES / "calmode"], corners)
    table = dynamic_error.table(runs, corners)
    assert table["generated_by"] == "tools/dynamic_error.py"
    assert table["corners"]["tt"] | {"run": None} == {"w1": 0.0246, "w0": 0.0076, "run": None}
    assert table["corners"]["slow_hot"]["w0"] == -0.2813
    assert table["corners"]["slow_cold"] is None
    assert table["corners"]["tt"]["run"].endswith("calmode/tt/post.log")


def test_table_generator_fails_on_missing_or_partial_figures(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "post.log").write_text("w1_dynamic_pct = 0.0246\nw0_dynamic_pct = 0.0076\n")
    with pytest.raises(SystemExit):
        dynamic_error.figures_of(folder)
    (folder / "post.log").write_text("w1_dynamic_signed_pct = 0.0246\n")
    with pytest.raises(SystemExit):
        dynamic_error.figures_of(folder)
    (folder / "post.log").write_text("w1_dynamic_signed_pct = 0.0246\nw0_dynamic_signed_pct = none\n")
    with pytest.raises(SystemExit):
        dynamic_error.figures_of(folder)
    with pytest.raises(SystemExit):
        dynamic_error.run_folders([tmp_path / "nowhere"], ["tt"])


# PARAMETER FILE

def parameters():
    loop = {"clock_hz": 20e6, "k1": K1, "k2": 0.97, "k2_cal": 0.248, "tune_c_ratio": 3.9, "summer_cm_v": 0.01}
    path = {"excess_delay_s": 0.63e-9, "summer_tau_s": 2.4e-9, "k0": 0.995, "retime_delay_s": 0.35e-9}
    block = {"tau_s": 48e-9, "dc_gain": 390.0, "ugf_hz": 95e6, "input_ohm": 80e3}
    integrators = {speed: {"int1": block, "int2": block} for speed in (1, 0)}
    noise = {speed: [[1e3, 3e-14], [625e3, 1e-16]] for speed in (1, 0)}
    return model_params.assemble("tt", 1.8, 0.7, [-6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0], NOMINAL, [0.0246, 0.0076],
                                 {1: loop, 0: loop | {"clock_hz": 5e6}}, path, integrators, noise)


def test_parameter_file_has_exactly_the_schema():
    result = parameters()
    assert list(result) == ["corner", "vdd", "full_scale_v", "input_offset_v", "trip_points", "weights",
                            "dynamic_pct", "speeds"]
    assert list(result["speeds"]["1"]) == list(model_params.SCHEMA_SPEED)
    assert list(result["speeds"]["0"]["int1"]) == ["tau_s", "dc_gain", "ugf_hz"]
    assert result["speeds"]["0"]["clock_hz"] == 5e6
    json.dumps(result, allow_nan=False)


def test_parameter_file_with_a_stray_key_or_nan_fails():
    result = parameters()
    result["speeds"]["1"]["extra"] = 1
    with pytest.raises(SystemExit):
        model_params.check_schema(result)
    result = parameters()
    result["speeds"]["0"]["k2"] = math.nan
    with pytest.raises(SystemExit):
        model_params.check_schema(result)


# DECK COMPOSITION

def test_deck_composed_with_parents_written_out_and_parameters_set(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (cells / "parent.spice").write_text(".include leaf.spice\n.subckt parent a b\nx1 a b leaf\n.ends parent\n")
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("Title line\n.include ../cells/leaf.spice\n.include ../cells/parent.spice\n.param vdd=1.8\n"
                    ".param speed=1\nx1 a 0 parent\n.end\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt leaf a b\nr1 a b 2k\n.ends leaf\n")
    text = model_bench.compose(deck, "header.spice", netlist, {"speed": 0})
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1:4] == ['.include "header.spice"', f'.include "{netlist}"', ".param speed=0"]
    assert ".subckt parent a b" in lines and ".subckt leaf a b" not in lines
    assert ".param vdd=1.8" not in lines and ".param speed=1" not in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_deck_setting_a_parameter_among_others_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.param speed=1 period=50n\n.end\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("")
    with pytest.raises(SystemExit):
        model_bench.compose(deck, "header.spice", netlist, {"speed": 0})
    deck.write_text("Title line\n.param vdd=1.8 period=50n\n.end\n")
    with pytest.raises(SystemExit):
        model_bench.compose(deck, "header.spice", netlist, {})
