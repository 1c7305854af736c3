import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_box  # noqa: E402
from model.parameters import ideal_parameters  # noqa: E402


# SCALING
def test_k1_follows_one_over_c_vdd():
    params = ideal_parameters()
    for ratios in ((1.0, 2.0, 1.0), (1.0, 1.0, 2.0)):
        moved = model_box.scaled(params, *ratios)
        for speed in ("1", "0"):
            assert moved["speeds"][speed]["k1"] == pytest.approx([value / 2 for value in params["speeds"][speed]["k1"]])


def test_k2_follows_one_over_r_c_squared_vdd():
    params = ideal_parameters()
    for ratios, expected in (((2.0, 1.0, 1.0), 0.5), ((1.0, 2.0, 1.0), 0.25), ((1.0, 1.0, 2.0), 0.5),
                             ((0.5, 1.0, 1.0), 2.0)):
        moved = model_box.scaled(params, *ratios)
        assert moved["speeds"]["1"]["k2"] == pytest.approx(expected)
        assert moved["speeds"]["1"]["k2_cal"] == pytest.approx(0.25 * expected)


def test_r_alone_keeps_k1_and_moves_full_scale():
    params = ideal_parameters()
    moved = model_box.scaled(params, 1.2, 1.0, 1.0)
    assert moved["speeds"]["1"]["k1"] == pytest.approx(params["speeds"]["1"]["k1"])
    assert moved["full_scale_v"] == pytest.approx(0.84)
    assert moved["speeds"]["1"]["int2"]["tau_s"] == pytest.approx(1.2 * params["speeds"]["1"]["int2"]["tau_s"])


def test_scaling_leaves_the_anchor_alone_and_refuses_bad_ratios():
    params = ideal_parameters()
    model_box.scaled(params, 2.0, 2.0, 2.0)
    assert params == ideal_parameters()
    with pytest.raises(ValueError):
        model_box.scaled(params, 0.0, 1.0, 1.0)


def test_trimmed_k2_moves_with_the_c1_trim():
    params = ideal_parameters()
    k1, k2 = model_box.trimmed(params, 1, 5)
    assert k1 == pytest.approx(2.06 / 1.12, rel=1e-5)
    assert k2 == pytest.approx(1 / 1.12, rel=1e-5)


# KIT RUN
def test_kit_values_are_read_in_order():
    log = "ohm = 1.35e+04\nfarad = 1.1e-12\nohm = 1.38e+04\nfarad = 1.1e-12\nohm = 1.43e+04\nfarad = 1.1e-12\n"
    assert model_box.kit_values(log, "ohm") == [1.35e4, 1.38e4, 1.43e4]


@pytest.mark.parametrize("log", ["ohm = 1.35e+04\nohm = 1.38e+04\n",
                                 "ohm = 1.35e+04\nohm = x\nohm = 1.43e+04\n",
                                 "ohm = 1.35e+04\nohm = -1.38e+04\nohm = 1.43e+04\n"])
def test_missing_garbled_or_negative_kit_values_fail(log):
    with pytest.raises(SystemExit):
        model_box.kit_values(log, "ohm")


def test_kit_deck_takes_the_parameter_files_of_its_corner():
    deck = model_box.kit_deck("high", "/kit")
    assert "parameters_res_high.spice" in deck and "parameters_cap_high.spice" in deck
    assert "res_high__cap_high.spice" in deck
    assert "parameters_res_nom.spice" in model_box.kit_deck("typical", "/kit")


def test_relative_values_pick_the_temperature():
    spread = {"temperatures": [-40, 27, 85], "r": {"low": [0.83, 0.85, 0.88]}, "c": {"low": [0.9, 0.9, 0.9]}}
    assert model_box.relative_r(spread, "low", 85) == 0.88
    assert model_box.relative_r(spread, "low", -40) == 0.83


# SUMMARIES
def test_worst_picks_in_both_orders():
    low, high = {"sndr_db": 55.0}, {"sndr_db": 58.0}
    assert model_box.worst([low, high], "sndr_db") is low
    assert model_box.worst([high, low], "sndr_db") is low
    assert model_box.worst([low, high], "sndr_db", lowest=False) is high
    with pytest.raises(ValueError):
        model_box.worst([], "sndr_db")


def rows(values):
    return [{"step": step, "sndr_db": sndr} for step, sndr in values]


def test_retune_rule_is_the_last_step_before_the_first_failure():
    assert model_box.retune_rule(rows([(0.0, 58), (0.06, 57), (-0.06, 57.5), (0.12, 56.2), (-0.12, 55.9),
                                       (0.18, 57)])) == 0.06
    assert model_box.retune_rule(rows([(-0.12, 55.9), (0.18, 57), (0.12, 56.2), (0.0, 58), (-0.06, 57.5),
                                       (0.06, 57)])) == 0.06
    assert model_box.retune_rule(rows([(0.0, 58), (0.36, 56.0), (-0.36, 57)])) == 0.36


def test_retune_rule_without_a_pass_or_a_zero_step():
    assert model_box.retune_rule(rows([(0.0, 55.0), (0.06, 58)])) is None
    with pytest.raises(ValueError):
        model_box.retune_rule(rows([(0.06, 58)]))


# TUNING RAMP
def test_shifted_trips_move_every_threshold():
    params = ideal_parameters()
    assert model_box.shifted_trips(params, 0.25)["trip_points"] == pytest.approx([-5.75, -3.75, -1.75, 0.25, 2.25,
                                                                                  4.25, 6.25])


def test_ramp_on_the_ideal_loop_finds_the_code_of_its_k1():
    params = ideal_parameters()
    for speed in (1, 0):
        exact = model_box.ramp_job(("ideal", params, speed, 1.12))
        assert {row["trim"] for row in exact} == {5}
        assert max(abs(row["k1_error_pct"]) for row in exact) < 0.1
        low = model_box.ramp_job(("ideal", params, speed, 0.85))
        assert {row["trim"] for row in low} <= {0, 1}
        assert max(abs(row["k1_error_pct"]) for row in low) < 4


def test_passing_cases_drop_every_row_of_a_failing_tuning():
    retune = [{"anchor": "tt", "speed": 1, "tune_vdd": 1.62, "step": 0.0, "sndr_db": 57.0},
              {"anchor": "tt", "speed": 1, "tune_vdd": 1.62, "step": 0.12, "sndr_db": 55.0},
              {"anchor": "slow_cold", "speed": 0, "tune_vdd": 1.62, "step": 0.0, "sndr_db": 55.5},
              {"anchor": "slow_cold", "speed": 0, "tune_vdd": 1.62, "step": 0.06, "sndr_db": 56.5}]
    kept = model_box.passing_at_tuning(retune)
    assert [row["anchor"] for row in kept] == ["tt", "tt"]
    assert model_box.retune_rule(retune) is None
    assert model_box.retune_rule(kept) == 0.0


# NOTE
def synthetic_results(sndr_up):
    box, retune, ramp = [], [], []
    for anchor in model_box.CORNERS:
        for speed in model_box.SPEEDS:
            for vdd in (1.62, 1.98):
                box.append({"anchor": anchor, "speed": speed, "r": "low", "r_temp": -40, "c": "low", "vdd": vdd,
                            "trim": 3, "aborted": False, "k1": 2.06, "k2": 1.0, "sndr_db": 60.0,
                            "msa_dbfs": -3.5})
                for step in (0.0, 0.06, 0.12, 0.18):
                    run = round(vdd + step if vdd < 1.8 else vdd - step, 2)
                    sndr = 58.0 - (sndr_up if run > vdd else 0.5) * step / 0.06
                    retune.append({"anchor": anchor, "speed": speed, "tune_vdd": vdd, "vdd": run, "step": round(run - vdd, 2),
                                   "trim": 3, "aborted": False, "k1": 2.06, "k2": 1.0, "sndr_db": sndr})
            for factor in (0.9, 1.1):
                for phase in range(2):
                    ramp.append({"anchor": anchor, "speed": speed, "factor": factor, "phase": phase, "trim": 3 + phase,
                                 "aborted": False, "count": 200, "k1_error_pct": 2.0 + phase})
    spread = {"resistor": "r", "capacitor": "c", "temperatures": [-40, 27, 85], "r_ohm": 12200.0, "c_farad": 1e-12,
              "r": {level: [0.9, 1.0, 1.1] for level in model_box.LEVELS},
              "c": {level: [1.0, 1.0, 1.0] for level in model_box.LEVELS}}
    summary = {anchor: {"k1_code3": 2.06, "k2": 1.0, "trip_outer": 5.2} for anchor in model_box.CORNERS}
    return {"anchors": "anchors", "anchor_summary": summary, "spread": spread, "box": box, "retune": retune,
            "ramp": ramp}


def test_note_states_the_rule_of_its_results(tmp_path):
    path = tmp_path / "note.rst"
    model_box.write_document(path, synthetic_results(1.2), "build/model_box/sweep")
    text = " ".join(path.read_text().split())
    assert "more than 60 mV" in text
    assert "``build/model_box/sweep``" in text and "comes from the model" in text
    model_box.write_document(path, synthetic_results(0.9), "build/model_box/sweep")
    assert "more than 120 mV" in " ".join(path.read_text().split())


def test_missing_results_fail(tmp_path):
    with pytest.raises(SystemExit):
        model_box.main(["--anchors", "x", "--out", str(tmp_path), "--doc", str(tmp_path / "note.rst"),
                        "--document-only"])


def test_missing_anchor_fails(tmp_path):
    with pytest.raises(SystemExit):
        model_box.load_anchors(tmp_path)
