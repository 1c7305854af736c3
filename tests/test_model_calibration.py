import copy
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import performance  # noqa: E402
from model.calibration import (LOG2N, SETTLE, TUNE_EDGES_MAX, WEIGHT2, calibrate, correct,  # noqa: E402
                               Weights, schedule, sum_limit, tune)
from model.noise import idle_input  # noqa: E402
from model.parameters import ideal_parameters, relative_c1, validate  # noqa: E402
from model.report import calibration_error_pct  # noqa: E402

CALIBRATION_EDGES = 3 * (SETTLE + (1 << LOG2N)) + 1


def with_k1_ratio(ratio):
    """Untrimmed k1 at ratio times nominal, at both speeds."""
    params = ideal_parameters()
    for block in params["speeds"].values():
        block["k1"] = [ratio * value for value in block["k1"]]
    return validate(params)


def with_weights(w1, w0, dynamic=(0.0, 0.0)):
    params = ideal_parameters()
    params["weights"] = [4.0, w1, w0]
    params["dynamic_pct"] = list(dynamic)
    return validate(params)


# TUNING
def test_limits_are_the_ones_of_the_logic():
    assert [sum_limit(code, False) for code in range(7)] == [257, 240, 225, 212, 200, 190, 180]
    assert [sum_limit(code, True) for code in range(7)] == [257, 240, 225, 212, 200, 190, 180]
    assert sum_limit(0, False, trim_reset=0) != sum_limit(0, True, trim_reset=0)


@pytest.mark.parametrize("speed", [1, 0])
@pytest.mark.parametrize("ratio, code", [(0.82, 0), (1.00, 3), (1.25, 7), (0.94, 2), (1.12, 5)])
def test_tuning_picks_the_codes_of_the_logic_bench(speed, ratio, code):
    params = with_k1_ratio(ratio)
    tuning = tune(params, speed, idle_input(params, speed, TUNE_EDGES_MAX))
    assert not tuning.aborted
    assert tuning.code == code


@pytest.mark.parametrize("speed", [1, 0])
def test_trimmed_k1_stays_within_four_percent_over_the_range(speed):
    worst = 0.0
    for index in range(87):
        ratio = 0.82 + 0.005 * index
        params = with_k1_ratio(ratio)
        tuning = tune(params, speed, idle_input(params, speed, TUNE_EDGES_MAX))
        worst = max(worst, abs(ratio / relative_c1(tuning.code) - 1))
    assert worst < 0.041


def test_nominal_tuning_takes_about_a_hundred_clocks():
    params = ideal_parameters()
    tuning = tune(params, 1, idle_input(params, 1, TUNE_EDGES_MAX))
    assert 212 <= tuning.total < 225
    assert 90 <= tuning.edges <= 110


def test_short_outer_thresholds_read_as_a_high_k1():
    params = ideal_parameters()
    params["trip_points"] = [-4.85, -3.11, -1.51, 0.0, 1.51, 3.11, 4.85]
    tuning = tune(params, 1, idle_input(params, 1, TUNE_EDGES_MAX))
    assert tuning.code >= 6


def test_a_ramp_that_never_moves_times_out_at_the_reset_code():
    params = with_k1_ratio(1e-6)
    tuning = tune(params, 1, idle_input(params, 1, TUNE_EDGES_MAX))
    assert tuning.aborted and tuning.code == 3
    assert tuning.edges == 4 + 128 + 4


# WEIGHT CALIBRATION
def test_schedule_counts_the_last_edges_of_each_step():
    settle, cycles = 3, 4
    plan = [schedule(edge, settle, cycles) for edge in range(22)]
    assert [counted for counted, _ in plan] == [None, None, None, None, 0, 0, 0, 0,
                                                None, None, None, 1, 1, 1, 1,
                                                None, None, None, 2, 2, 2, 2]
    assert [bits for _, bits in plan] == [0b00] * 7 + [0b10] * 7 + [0b11] * 8


@pytest.mark.parametrize("w1, w0", [(2.1, 0.95), (1.93, 1.06)])
def test_calibration_recovers_injected_weights(w1, w0):
    params = with_weights(w1, w0)
    weights = calibrate(params, 1, 3, idle_input(params, 1, CALIBRATION_EDGES))
    assert abs(weights.w1 / WEIGHT2 - w1 / 4) < 0.001
    assert abs(weights.w0 / WEIGHT2 - w0 / 4) < 0.001


def test_calibration_of_nominal_weights_counts_the_expected_duty_cycles():
    params = ideal_parameters()
    weights = calibrate(params, 0, 3, idle_input(params, 0, CALIBRATION_EDGES))
    assert weights.counts == (14336, 6144, 2048)
    assert (weights.w1, weights.w0) == (8192, 4096)


def test_calibration_ignores_the_input_offset():
    params = ideal_parameters()
    params["input_offset_v"] = 0.03
    weights = calibrate(params, 1, 3, idle_input(params, 1, CALIBRATION_EDGES))
    assert abs(weights.w1 - 8192) <= 4 and abs(weights.w0 - 4096) <= 4
    assert weights.counts[0] != 14336


def test_calibration_measures_the_running_weights():
    params = with_weights(2.0, 1.0, dynamic=(0.4, -0.2))
    weights = calibrate(params, 1, 3, idle_input(params, 1, CALIBRATION_EDGES))
    assert weights.w1 / WEIGHT2 == pytest.approx(0.504, abs=2e-4)
    assert weights.w0 / WEIGHT2 == pytest.approx(0.248, abs=2e-4)


def test_calibration_error_takes_the_worse_cell_in_either_order():
    params = ideal_parameters()
    for w1, w0 in ((8192 + 33, 4096 - 8), (8192 - 8, 4096 + 33)):
        estimate = performance.Calibrated(tuning=None, weights=Weights(w1=w1, w0=w0, counts=()))
        assert calibration_error_pct(params, estimate) == pytest.approx(100 * 33 / 16384)


# CORRECTION
def test_words_of_every_code_with_nominal_weights():
    assert list(correct(range(8))) == [-28672, -20480, -12288, -4096, 4096, 12288, 20480, 28672]


def test_words_use_the_calibrated_weights_and_saturate():
    assert list(correct([0, 2, 5, 7], 7168, 2048)) == [-25600, -11264, 11264, 25600]
    assert list(correct([7, 0], 20000, 10000)) == [32767, -32768]


def corrected_sndr(params, w1, w0):
    record = performance.sine_record(params, 1, 3, noise=False)
    return performance.Record(codes=record.codes, words=correct(record.codes, w1, w0),
                              states=record.states, signal=record.signal).sndr_db()


def test_faults_in_the_correction_show_in_the_sndr():
    params = with_weights(2.1, 0.95)
    weights = calibrate(params, 1, 3, idle_input(params, 1, CALIBRATION_EDGES))
    good = corrected_sndr(params, weights.w1, weights.w0)
    assert good > 58
    assert corrected_sndr(params, 8192, 4096) < good - 10
    assert corrected_sndr(params, 2 * weights.w1, weights.w0) < good - 10
    assert corrected_sndr(params, weights.w1, 2 * weights.w0) < good - 10
    assert corrected_sndr(params, weights.w0, weights.w1) < good - 10
    assert corrected_sndr(params, 2 * 8192 - weights.w1, 2 * 4096 - weights.w0) < good - 10


def test_a_lower_weight_off_by_two_shows_in_the_raw_code():
    ideal = performance.sndr(ideal_parameters(), 1, 3, corrected=False, noise=False)
    doubled = performance.sndr(with_weights(2.0, 2.0), 1, 3, corrected=False, noise=False)
    assert doubled < ideal - 10


def test_calibrated_flow_gives_the_nominal_figures():
    calibration = performance.calibrated(ideal_parameters(), 1, noise=False)
    assert calibration.trim == 3 and (calibration.w1, calibration.w0) == (8192, 4096)
    shifted = performance.calibrated(with_weights(2.06, 0.98), 1, noise=False)
    assert abs(shifted.w1 / WEIGHT2 - 2.06 / 4) < 0.001
    assert abs(shifted.w0 / WEIGHT2 - 0.98 / 4) < 0.001


def test_noise_moves_the_counts_but_not_the_weights():
    params = copy.deepcopy(ideal_parameters())
    frequencies = np.logspace(3, np.log10(625e3), 20)
    params["speeds"]["1"]["noise_psd"] = [[float(f), 1e-11 * (1 + 1e4 / f)] for f in frequencies]
    quiet = performance.calibrated(params, 1, noise=False)
    noisy = performance.calibrated(params, 1, seed=3, noise=True)
    assert noisy.weights.counts != quiet.weights.counts
    assert abs(noisy.w1 - 8192) < 16 and abs(noisy.w0 - 4096) < 16
