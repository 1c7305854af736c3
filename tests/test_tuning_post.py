import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tuning_post  # noqa: E402

PERIOD = 50e-9
STEP = 0.045


def ramp(k1, level=-7, period=PERIOD, step=STEP, offset=0.16, points=400):
    """Summer output that starts to ramp one period in, at k1 x |level| half-steps a period."""
    time = np.linspace(0, 1.8 * period, points)
    rate = -k1 * level * step / 2 / period
    summer = offset + rate * np.clip(time - period, 0, None)
    return time, summer, np.full_like(time, step)


def fit(time, summer, step, level=-7, period=PERIOD):
    return tuning_post.ramp_k1(time, summer, step, period, level, 1.2 * period, 1.6 * period)


def test_nominal_ramp_gives_nominal_k1():
    k1, spacing = fit(*ramp(2.06))
    assert k1 == pytest.approx(2.06, rel=1e-6)
    assert spacing == pytest.approx(STEP)


def test_double_slope_doubles_k1():
    k1, _ = fit(*ramp(4.12))
    assert k1 == pytest.approx(4.12, rel=1e-6)


def test_reversed_ramp_gives_negative_k1():
    time, summer, step = ramp(2.06)
    k1, _ = fit(time, 2 * summer[0] - summer, step)
    assert k1 == pytest.approx(-2.06, rel=1e-6)


def test_level_and_period_scale_k1():
    time, summer, step = ramp(2.06, level=1, period=200e-9)
    k1, _ = fit(time, summer, step, level=1, period=200e-9)
    assert k1 == pytest.approx(2.06, rel=1e-6)
    k1, _ = fit(time, summer, step, level=-1, period=200e-9)
    assert k1 == pytest.approx(-2.06, rel=1e-6)


def test_wider_step_lowers_k1():
    time, summer, step = ramp(2.06)
    k1, _ = fit(time, summer, 2 * step)
    assert k1 == pytest.approx(1.03, rel=1e-6)


def test_window_outside_the_record_fails():
    time, summer, step = ramp(2.06)
    with pytest.raises(SystemExit):
        tuning_post.ramp_k1(time, summer, step, PERIOD, -7, 1.5 * PERIOD, 2.5 * PERIOD)


def test_missing_step_fails():
    time, summer, step = ramp(2.06)
    with pytest.raises(SystemExit):
        fit(time, summer, 0 * step)


def test_missing_ramp_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        tuning_post.read_ramp(tmp_path / "ramp.txt")


def test_garbled_ramp_file_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("0 0.1 0 0.045\n1e-9 x 1e-9 0.045\n")
    with pytest.raises(SystemExit):
        tuning_post.read_ramp(path)


def test_ramp_file_with_two_time_axes_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("0 0.1 0 0.045\n1e-9 0.2 2e-9 0.045\n")
    with pytest.raises(SystemExit):
        tuning_post.read_ramp(path)


def test_ramp_file_round_trip(tmp_path):
    time, summer, step = ramp(1.9)
    path = tmp_path / "ramp.txt"
    np.savetxt(path, np.column_stack([time, summer, time, step]))
    k1, _ = fit(*tuning_post.read_ramp(path))
    assert k1 == pytest.approx(1.9, rel=1e-6)


def test_log_without_code_fails():
    with pytest.raises(SystemExit):
        tuning_post.printed("period_ns = 50\ntuning failed: the ramp timed out\n", "code")


def test_garbled_period_fails():
    with pytest.raises(SystemExit):
        tuning_post.printed("period_ns = fifty\n", "period_ns")
