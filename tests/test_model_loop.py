import copy
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import performance  # noqa: E402
from model.noise import idle_input  # noqa: E402
from model.loop import LEVELS, W1, X1, Y, Loop, coefficients, dac_level  # noqa: E402
from model.parameters import ideal_parameters, validate  # noqa: E402
from model.spectrum import band_bins, signal_bin, sndr_db  # noqa: E402


def realistic(params=None):
    """Finite OTA gain and bandwidth, a summer pole and a short latch delay at both speeds."""
    params = copy.deepcopy(params or ideal_parameters())
    for speed, scale in (("1", 1.0), ("0", 0.25)):
        block = params["speeds"][speed]
        block["int1"].update(dc_gain=800.0, ugf_hz=100e6 * scale)
        block["int2"].update(dc_gain=600.0, ugf_hz=60e6 * scale)
        block["summer_tau_s"] = 2.3e-9
        block["excess_delay_s"] = 0.8e-9
    return validate(params)


# COEFFICIENTS
def test_half_clock_delay_gives_the_textbook_coefficients():
    assert coefficients(0.5) == pytest.approx((2.0, 1.0, 0.875))


def test_longer_delay_raises_k1_and_k0():
    assert coefficients(0.6) == pytest.approx((2.1, 1.0, 1.08))


def test_nominal_delay_gives_the_summer_weights_that_are_set():
    assert coefficients(0.56) == pytest.approx((2.06, 1.0, 0.9968))


def test_delay_outside_a_period_fails():
    with pytest.raises(ValueError):
        coefficients(1.2)


# QUANTIZER AND DAC
def test_quantizer_counts_thresholds_below():
    loop = Loop(ideal_parameters(), 1, 3)
    assert [loop.quantize(y) for y in (-20, -6.1, -5.9, -0.1, 0.1, 5.9, 6.1, 20)] == [0, 0, 1, 3, 4, 6, 7, 7]


def test_quantizer_with_crossed_thresholds_counts_ones():
    params = ideal_parameters()
    params["trip_points"] = [-6.0, -4.0, 0.5, -0.5, 2.0, 4.0, 6.0]
    loop = Loop(params, 1, 3)
    assert loop.quantize(0.0) == 3
    assert loop.quantize(1.0) == 4


def test_dac_levels_follow_the_bits_and_weights():
    assert [dac_level(code, (4, 2, 1)) for code in range(8)] == [-7, -5, -3, -1, 1, 3, 5, 7]
    assert dac_level(4, (4.0, 2.1, 0.95)) == pytest.approx(0.95)
    assert dac_level(3, (4.0, 2.1, 0.95)) == pytest.approx(-0.95)


def test_dynamic_error_applies_in_the_running_loop_only():
    params = ideal_parameters()
    params["dynamic_pct"] = [0.5, -0.25]
    assert Loop(params, 1, 3).weights == pytest.approx([4.0, 2.02, 0.99])
    assert Loop(params, 1, 3, "cal").weights == pytest.approx([4.0, 2.02, 0.99])
    assert Loop(params, 1, 3, "tune").weights == pytest.approx([4.0, 2.0, 1.0])


def test_modes_set_the_coefficients():
    params = ideal_parameters()
    block = params["speeds"]["1"]
    assert Loop(params, 1, 3).k1 == pytest.approx(2.06)
    assert Loop(params, 1, 3, "tune").k1 == pytest.approx(2.06 / 4)
    assert Loop(params, 1, 3, "cal").k1 == pytest.approx(2.06 / 4)
    assert Loop(params, 1, 3, "cal").k2 == pytest.approx(0.25 / 4)
    assert Loop(params, 0, 3, "cal").k1 == pytest.approx(2.06 / 4)
    code7 = block["k1"][7] / 2.06
    assert Loop(params, 1, 7, "cal").k1 == pytest.approx(2.06 * code7 / 4)
    assert Loop(params, 0, 7, "cal").k1 == pytest.approx(2.06 * code7 / (1 + 3 * code7))
    assert Loop(params, 1, 0).k2 == pytest.approx(block["k1"][0] / 2.06)


# EXACT STEP
def rk4_period(loop, state, previous, current, u_now, u_next, hold_first=False, hold_second=False, steps=4000):
    """Fine RK4 integration of the loop's equations over one period, written out state by state."""
    T = loop.period
    held2 = loop.mode == "tune"

    def rates(time, x, level, direct, held1):
        u = u_now + (u_next - u_now) * time / T
        w1, x1, w2, x2, y = x
        dw1 = 0.0 if held1 else -w1 / (loop.gain1 * loop.tau1) + loop.k1 / T * (u - level)
        dx1 = 0.0 if held1 else loop.omega1 * (w1 - x1)
        dw2 = 0.0 if held2 else -w2 / (loop.gain2 * loop.tau2) + loop.k2 / (loop.k1 * T) * x1
        dx2 = 0.0 if held2 else loop.omega2 * (w2 - x2)
        dy = (x1 + x2 - loop.k0 * direct - y) / loop.summer_tau
        return np.array([dw1, dx1, dw2, dx2, dy])

    x = np.array(state, dtype=float)
    pieces = ((0.0, T / 2, previous, hold_first), (T / 2, loop.pulse_start, previous, hold_second),
              (loop.pulse_start, T, current, hold_second))
    for start, stop, code, held1 in pieces:
        if held1:
            x[W1] = x[X1] = 0.0
        if held2:
            x[2] = x[3] = 0.0
        level, direct = loop.dac_levels[code], loop.direct_levels[code]
        h = (stop - start) / steps
        for index in range(steps):
            time = start + index * h
            k_1 = rates(time, x, level, direct, held1)
            k_2 = rates(time + h / 2, x + h / 2 * k_1, level, direct, held1)
            k_3 = rates(time + h / 2, x + h / 2 * k_2, level, direct, held1)
            k_4 = rates(time + h, x + h * k_3, level, direct, held1)
            x = x + h / 6 * (k_1 + 2 * k_2 + 2 * k_3 + k_4)
    return x


def exact_period(loop, state, previous, current, u_now, u_next, hold_first=False, hold_second=False):
    return loop.advance(state, loop.step(hold_first, hold_second), previous, current, u_now, u_next)


@pytest.mark.parametrize("speed", [1, 0])
def test_exact_step_matches_fine_integration(speed):
    params = realistic()
    params["weights"] = [4.0, 2.1, 0.95]
    loop = Loop(params, speed, 5)
    state = np.array([1.3, 0.9, -2.2, -2.5, 0.7])
    exact = exact_period(loop, state, 6, 1, 2.0, 2.6)
    assert np.abs(exact - rk4_period(loop, state, 6, 1, 2.0, 2.6)).max() < 1e-6


def test_exact_step_of_a_half_cycle_release_matches_fine_integration():
    loop = Loop(realistic(), 1, 3, "tune")
    state = np.array([0.0, 0.0, 0.0, 0.0, -1.0])
    exact = exact_period(loop, state, 4, 4, 0.1, 0.1, hold_first=True)
    assert np.abs(exact - rk4_period(loop, state, 4, 4, 0.1, 0.1, hold_first=True)).max() < 1e-6
    assert exact[X1] != 0.0


def test_calibration_mode_step_matches_fine_integration():
    loop = Loop(realistic(), 1, 2, "cal")
    state = np.array([0.4, 0.5, 3.0, 2.9, 1.2])
    exact = exact_period(loop, state, 7, 3, -0.2, -0.2)
    assert np.abs(exact - rk4_period(loop, state, 7, 3, -0.2, -0.2)).max() < 1e-6


def test_dac_pulse_starts_after_the_falling_edge():
    loop = Loop(ideal_parameters(), 1, 3, "tune")
    state = loop.settled_state(4)
    after = exact_period(loop, state, 4, 3, 0.0, 0.0)
    fraction = loop.pulse_start / loop.period
    expected = -loop.k1 * (fraction - (1 - fraction))
    assert after[X1] == pytest.approx(expected, abs=1e-5)
    assert after[Y] == pytest.approx(expected + loop.k0, abs=1e-5)


# AGAINST THE DISCRETE-TIME LOOP
def discrete_time_levels(inputs):
    """(1 - z^-1)^2 error-feedback loop with the 3-bit quantizer: levels -7..7, thresholds at even numbers."""
    errors = [0.0, 0.0]
    levels = np.empty(len(inputs))
    for n, u in enumerate(inputs):
        y = u - 2 * errors[-1] + errors[-2]
        level = min(max(2 * np.floor(y / 2) + 1, -7), 7)
        errors.append(level - y)
        levels[n] = level
    return levels


def test_ideal_loop_matches_the_discrete_time_loop():
    points, settle = 8192, 512
    signal = signal_bin(points)
    cycles = np.arange(settle + points)
    inputs = LEVELS * 10 ** (-6 / 20) * np.sin(2 * np.pi * signal * (cycles - settle) / points)
    codes, _ = Loop(ideal_parameters(), 1, 3).run(inputs)
    model = sndr_db(2 * codes[settle:] - LEVELS, signal, band_bins(points))
    reference = sndr_db(discrete_time_levels(inputs)[settle:], signal, band_bins(points))
    assert model == pytest.approx(reference, abs=0.5)
    assert 59 < model < 62


def test_loop_follows_dc_inputs_of_either_sign():
    loop = Loop(realistic(), 1, 3)
    for value in (2.5, -4.0):
        codes, _ = loop.run(np.full(3000, value))
        assert (2 * codes[300:] - LEVELS).mean() == pytest.approx(value, abs=0.02)


def test_input_offset_moves_the_mean_code():
    params = ideal_parameters()
    params["input_offset_v"] = 0.05
    codes, _ = Loop(params, 1, 3).run(idle_input(params, 1, 3000))
    assert (2 * codes[300:] - LEVELS).mean() == pytest.approx(0.5, abs=0.02)


# STABILITY
def test_stable_amplitude_of_the_ideal_loop_and_of_an_overloaded_one():
    nominal = performance.msa(ideal_parameters(), 1, 3, noise=False)
    assert -3.0 <= nominal <= 0.0
    params = realistic()
    params["speeds"]["1"]["k2"] = 2.5
    assert performance.msa(params, 1, 3, noise=False) < nominal - 1.0


class FakeRecord:
    def __init__(self, sndr, summer):
        self.sndr, self.states = sndr, np.zeros((100, 5))
        self.states[10:10 + summer, Y] = 9.0

    def sndr_db(self):
        return self.sndr


@pytest.mark.parametrize("peak, expected", [(-5.0, -5.0), (-3.5, -3.5)])
def test_stable_amplitude_ends_where_the_sndr_collapses(monkeypatch, peak, expected):
    def record(params, speed, trim, w1, w0, amplitude_dbfs, **options):
        rise = 66 + amplitude_dbfs
        return FakeRecord(rise if amplitude_dbfs <= peak else rise - 6 * (amplitude_dbfs - peak) / 0.5, 0)

    monkeypatch.setattr(performance, "sine_record", record)
    assert performance.msa(ideal_parameters(), 1, 3) == expected


@pytest.mark.parametrize("dip, expected", [(2.5, 0.0), (3.5, -5.5)])
def test_stable_amplitude_rides_over_a_small_dip(monkeypatch, dip, expected):
    def record(params, speed, trim, w1, w0, amplitude_dbfs, **options):
        return FakeRecord(66 + amplitude_dbfs - (dip + 1.0 if amplitude_dbfs == -5.0 else 0.0), 0)

    monkeypatch.setattr(performance, "sine_record", record)
    assert performance.msa(ideal_parameters(), 1, 3) == expected


@pytest.mark.parametrize("first_overload, expected", [(-7.0, -7.5), (-2.0, -2.5)])
def test_stable_amplitude_ends_at_a_long_overload(monkeypatch, first_overload, expected):
    def record(params, speed, trim, w1, w0, amplitude_dbfs, **options):
        return FakeRecord(66 + amplitude_dbfs, 5 if amplitude_dbfs >= first_overload else 4)

    monkeypatch.setattr(performance, "sine_record", record)
    assert performance.msa(ideal_parameters(), 1, 3) == expected


def test_overload_run_counts_the_longest_stretch():
    states = np.zeros((10, 5))
    states[[1, 2, 5, 6, 7], Y] = [9.0, 9.5, -8.5, -9.0, -20.0]
    record = performance.Record(codes=np.zeros(10, int), words=np.zeros(10), states=states, signal=3)
    assert performance.overload_run(record, [-6, -4, -2, 0, 2, 4, 6]) == 3
    states[[1, 2, 3, 4], Y] = 9.0
    assert performance.overload_run(record, [-6, -4, -2, 0, 2, 4, 6]) == 7
