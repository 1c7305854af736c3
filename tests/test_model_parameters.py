import copy
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.parameters import ParameterError, ideal_parameters, load, validate  # noqa: E402

NOMINAL = Path(__file__).resolve().parents[1] / "model" / "nominal.json"


def written(tmp_path, params):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    return path


def test_nominal_file_is_the_ideal_parameter_set():
    assert load(NOMINAL) == ideal_parameters()


def test_nominal_coefficients_are_set_for_the_nominal_delay():
    block = load(NOMINAL)["speeds"]["1"]
    delay = 0.5 + block["excess_delay_s"] * block["clock_hz"]
    assert block["k1"][3] == pytest.approx(1.5 + delay)
    assert block["k0"] == pytest.approx(2 - block["k1"][3] * (1 - delay) - (1 - delay) ** 2 / 2, abs=1e-6)


def test_missing_file_fails_with_its_name(tmp_path):
    with pytest.raises(ParameterError, match="absent.json: cannot read"):
        load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(NOMINAL.read_text()[:300])
    with pytest.raises(ParameterError, match="not valid JSON"):
        load(path)


def test_not_a_number_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(NOMINAL.read_text().replace('"vdd": 1.8', '"vdd": NaN'))
    with pytest.raises(ParameterError, match="not valid JSON"):
        load(path)


@pytest.mark.parametrize("where, field", [((), "weights"), (("speeds", "1"), "k2_cal"),
                                          (("speeds", "0", "int2"), "ugf_hz"), (("speeds",), "0")])
def test_missing_field_fails(tmp_path, where, field):
    params = ideal_parameters()
    block = params
    for key in where:
        block = block[key]
    del block[field]
    with pytest.raises(ParameterError, match=f"missing field {field}"):
        load(written(tmp_path, params))


@pytest.mark.parametrize("where", [(), ("speeds", "1"), ("speeds", "0", "int1")])
def test_extra_field_fails(tmp_path, where):
    params = ideal_parameters()
    block = params
    for key in where:
        block = block[key]
    block["k3"] = 1.0
    with pytest.raises(ParameterError, match="unknown field k3"):
        load(written(tmp_path, params))


@pytest.mark.parametrize("field, value", [("trip_points", [-6, -4, -2, 0, 2, 4]), ("weights", [4, 2, 1, 0.5]),
                                          ("dynamic_pct", [0.0]), ("trip_points", "[-6, 6]")])
def test_list_of_wrong_length_fails(tmp_path, field, value):
    params = ideal_parameters()
    params[field] = value
    with pytest.raises(ParameterError, match=f"field {field}: expected a list"):
        load(written(tmp_path, params))


def test_trim_table_of_wrong_length_fails(tmp_path):
    params = ideal_parameters()
    params["speeds"]["0"]["k1"] = params["speeds"]["0"]["k1"][:7]
    with pytest.raises(ParameterError, match=r"speeds.0.k1: expected a list of 8 numbers, got 7"):
        load(written(tmp_path, params))


@pytest.mark.parametrize("change, message", [
    (lambda p: p.update(vdd="1.8"), "field vdd: expected a finite number"),
    (lambda p: p.update(full_scale_v=True), "field full_scale_v: expected a finite number"),
    (lambda p: p.update(full_scale_v=-0.7), "full_scale_v: -0.7 must be above 0"),
    (lambda p: p.update(corner=3), "field corner"),
    (lambda p: p["weights"].__setitem__(1, None), r"weights\[1\]"),
    (lambda p: p["speeds"]["1"].update(excess_delay_s=30e-9), "excess_delay_s"),
    (lambda p: p["speeds"]["1"].update(excess_delay_s=-1e-9), "excess_delay_s"),
    (lambda p: p["speeds"]["1"]["int1"].update(dc_gain=0), "int1.dc_gain"),
    (lambda p: p["speeds"]["0"].update(noise_psd=[[1e3, 1e-15]]), "noise_psd"),
    (lambda p: p["speeds"]["0"].update(noise_psd=[[1e3, 1e-15], [5e2, 1e-15]]), r"noise_psd\[1\]\[0\]"),
    (lambda p: p["speeds"]["0"].update(noise_psd=[[1e3, 1e-15], [1e4, -1e-15]]), r"noise_psd\[1\]\[1\]"),
    (lambda p: p["speeds"]["0"].update(noise_psd=[[1e3, 1e-15], [1e4]]), r"noise_psd\[1\]"),
    (lambda p: p.update(speeds=[]), "speeds: expected an object"),
])
def test_garbled_field_fails(tmp_path, change, message):
    params = ideal_parameters()
    change(params)
    with pytest.raises(ParameterError, match=message):
        load(written(tmp_path, params))


def test_validate_keeps_a_good_set():
    params = ideal_parameters()
    assert validate(copy.deepcopy(params)) == params
