import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cal_post  # noqa: E402

PERIOD = 50e-9
FIRST = 10e-9
PULSE = 25.5e-9


def calibration_record(weights=(0.5, 0.25), msb_step=0.4, settle=32, count=64, offset=0.013, dc=0.0):
    """Single-bit loop of the three steps, sampled ten times a cycle, as calmode.sp writes it.

    Each cycle the capacitor voltage moves by msb_step (1 - 2 D) + msb_step x (lower cells + offset),
    linearly over the DAC pulse; D is the sign of the state at the pulse's start.
    """
    w1, w0 = weights
    lower = [w1 + w0, -w1 + w0, -w1 - w0]
    marker_edges = []
    decisions = []
    state = 0.3
    cycles = 8
    plan = []
    for step in range(3):
        plan += [(lower[step], False)] * settle + [(lower[step], True)] * count
    plan += [(lower[2], False)] * 8
    vcap = [state]
    for constant, counted in plan:
        decision = 1 if state > 0 else 0
        state += msb_step * (1 - 2 * decision) + msb_step * (constant + offset)
        decisions.append(decision)
        marker_edges.append(counted)
        vcap.append(state)
        cycles += 1
    # cycle j's decision is held before edge j + 1, its pulse spans edges j and j + 1 shifted by PULSE
    bounds = FIRST + PULSE + PERIOD * np.arange(len(vcap))
    time = np.union1d(np.arange(0, FIRST + (len(plan) + 2) * PERIOD, PERIOD / 10), bounds)
    cap = np.interp(time, bounds, vcap) + dc
    edge_of = np.floor((time - FIRST - 1e-9) / PERIOD).astype(int)
    index = np.clip(edge_of, 0, len(plan) - 1)
    decision_line = np.where(edge_of >= 0, np.array(decisions)[index], 0) * 1.8
    marker_line = np.where(edge_of >= 0, np.array(marker_edges)[index], False) * 1.8
    return time, marker_line, decision_line, cap


def estimate(record):
    time, marker, decision, vcap = record
    results = cal_post.step_means(time, marker, decision, vcap, PERIOD, FIRST, PULSE)
    (_, n_a, m_a, _), (_, n_b, m_b, _), (_, n_c, m_c, _) = results
    return m_a - m_b, m_b - m_c, results


def test_charge_balance_recovers_the_weights_below_a_count():
    w1, w0, results = estimate(calibration_record(weights=(0.5037, 0.2481)))
    assert w1 == pytest.approx(0.5037, abs=2e-5)
    assert w0 == pytest.approx(0.2481, abs=2e-5)
    assert [cycles for cycles, *_ in results] == [64, 64, 64]


def test_counts_alone_are_off_by_the_end_state():
    time, marker, decision, vcap = calibration_record(weights=(0.5037, 0.2481))
    results = cal_post.step_means(time, marker, decision, vcap, PERIOD, FIRST, PULSE)
    counts = [count / cycles for cycles, count, _, _ in results]
    assert abs((counts[0] - counts[1]) - 0.5037) > 1e-3


def test_msb_step_is_fitted_and_cancels():
    small = estimate(calibration_record(weights=(0.5, 0.25), msb_step=0.2))
    large = estimate(calibration_record(weights=(0.5, 0.25), msb_step=0.8))
    assert small[2][0][3] == pytest.approx(0.2, rel=1e-3)
    assert large[2][0][3] == pytest.approx(0.8, rel=1e-3)
    assert small[0] == pytest.approx(0.5, abs=2e-5) and large[0] == pytest.approx(0.5, abs=2e-5)


def test_a_doubled_weight_shows():
    w1, w0, _ = estimate(calibration_record(weights=(0.25, 0.25)))
    assert w1 == pytest.approx(0.25, abs=2e-5)
    w1, w0, _ = estimate(calibration_record(weights=(0.5, 0.125)))
    assert w0 == pytest.approx(0.125, abs=2e-5)


def test_swapped_cells_swap_the_estimates():
    w1, w0, _ = estimate(calibration_record(weights=(0.26, 0.49)))
    assert (w1, w0) == (pytest.approx(0.26, abs=2e-5), pytest.approx(0.49, abs=2e-5))


def test_offset_and_dc_level_cancel():
    w1, w0, _ = estimate(calibration_record(weights=(0.5, 0.25), offset=-0.07, dc=0.9))
    assert (w1, w0) == (pytest.approx(0.5, abs=2e-5), pytest.approx(0.25, abs=2e-5))


def test_two_windows_fail():
    time, marker, decision, vcap = calibration_record()
    marker = np.where(time > time[-1] * 0.7, 0.0, marker)
    with pytest.raises(SystemExit):
        cal_post.step_means(time, marker, decision, vcap, PERIOD, FIRST, PULSE)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit):
        cal_post.read_record(tmp_path / "absent.txt")
    garbled = tmp_path / "cal.txt"
    garbled.write_text("0 1 0 0\n1e-9 x 1e-9 1\n")
    with pytest.raises(SystemExit):
        cal_post.read_record(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0\n1e-9 1 1e-9 1\n")
    with pytest.raises(SystemExit):
        cal_post.read_record(short)


def test_log_without_dc_weights_fails():
    with pytest.raises(SystemExit):
        cal_post.printed("dc_w1 = 0.5\n", "dc_w0")
    with pytest.raises(SystemExit):
        cal_post.printed("dc_w0 = nan?\n", "dc_w0")
