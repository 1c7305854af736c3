import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import performance, report  # noqa: E402
from model.noise import input_noise, noise_sequence, psd_at  # noqa: E402
from model.parameters import ideal_parameters  # noqa: E402
from model.spectrum import is_prime, signal_bin, sndr_db  # noqa: E402

NOMINAL = Path(__file__).resolve().parents[1] / "model" / "nominal.json"
FIGURES = ["trim_code_20m", "trim_code_5m", "w1_est", "w0_est", "sndr_20m_db", "sndr_5m_db", "cal_error_pct",
           "msa_dbfs", "msa_dbfs", "sndr_m4dbfs_db", "breakdown_sqnr_db", "breakdown_noise_db",
           "breakdown_trip_points_db", "breakdown_input_offset_db", "breakdown_uncorrected_db",
           "breakdown_calibrated_db", "breakdown_all_db"]


def figures(text):
    found = re.findall(r"^(\w+) = (-?[\d.]+)(.*)$", text, re.M)
    return [(name, float(value), rest) for name, value, rest in found]


# SPECTRUM
def sine_with_noise(points, signal, amplitude, sigma, seed=4):
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * signal * np.arange(points) / points + 0.4) + rng.normal(0, sigma, points)


def test_white_noise_sndr_matches_theory():
    points, band, signal = 8192, 256, 61
    measured = sndr_db(sine_with_noise(points, signal, 1.0, 0.01), signal, band)
    noise_bins = band - 5
    expected = 10 * math.log10(0.5 / (0.01 ** 2 * noise_bins / (points / 2)))
    assert measured == pytest.approx(expected, abs=0.5)


def test_double_amplitude_gains_six_db():
    low = sndr_db(sine_with_noise(8192, 61, 1.0, 0.01), 61, 256)
    high = sndr_db(sine_with_noise(8192, 61, 2.0, 0.01), 61, 256)
    assert high - low == pytest.approx(6.02, abs=0.2)


def test_tone_out_of_band_is_ignored_and_one_in_band_counts():
    clean = sine_with_noise(8192, 61, 1.0, 1e-4)
    tone = 0.01 * np.sin(2 * np.pi * 700 * np.arange(8192) / 8192)
    assert sndr_db(clean + tone, 61, 256) == pytest.approx(sndr_db(clean, 61, 256), abs=0.1)
    harmonic = 0.01 * np.sin(2 * np.pi * 183 * np.arange(8192) / 8192)
    assert sndr_db(clean + harmonic, 61, 256) == pytest.approx(40, abs=0.3)


def test_signal_bin_is_prime_and_in_band():
    assert signal_bin(8192) == 61
    for points in (8192, 10000, 16384):
        chosen = signal_bin(points)
        assert is_prime(chosen) and points % chosen and chosen <= points // 128


def test_record_without_room_fails():
    with pytest.raises(ValueError):
        sndr_db(np.zeros(1024), 31, 32)


# NOISE
def test_flat_psd_gives_its_variance():
    rng = np.random.default_rng(7)
    samples = noise_sequence([[1e3, 4e-15], [1e6, 4e-15]], 20e6, 1 << 16, rng)
    assert samples.var() == pytest.approx(4e-15 * 10e6, rel=0.03)


def test_four_times_the_psd_doubles_the_rms():
    low = noise_sequence([[1e3, 1e-15], [1e6, 1e-15]], 20e6, 1 << 14, np.random.default_rng(2))
    high = noise_sequence([[1e3, 4e-15], [1e6, 4e-15]], 20e6, 1 << 14, np.random.default_rng(2))
    assert high.std() / low.std() == pytest.approx(2.0, rel=1e-9)


def test_flicker_table_puts_more_noise_at_low_frequency():
    table = [[1e3, 1e-13], [1e4, 1e-14], [1e5, 1e-15], [1e6, 1e-15]]
    assert psd_at(table, np.array([1e2, 3e3, 1e5, 5e6])) == pytest.approx([1e-13, 1e-13 - 0.477 * 9e-14, 1e-15, 1e-15],
                                                                           rel=0.01)
    samples = noise_sequence(table, 20e6, 1 << 16, np.random.default_rng(5))
    power = np.abs(np.fft.rfft(samples)) ** 2
    low, high = power[1:10].mean(), power[3000:3300].mean()
    assert low / high == pytest.approx(100, rel=0.5)


def test_input_noise_is_in_loop_units_and_seeded():
    params = ideal_parameters()
    params["speeds"]["1"]["noise_psd"] = [[1e3, 1e-14], [1e6, 1e-14]]
    volts = noise_sequence([[1e3, 1e-14], [1e6, 1e-14]], 20e6, 4096, np.random.default_rng(9))
    units = input_noise(params, 1, 4096, np.random.default_rng(9))
    assert units == pytest.approx(volts * 10)
    assert not input_noise(params, 0, 4096, np.random.default_rng(9)).any()


# COMMAND LINE
def test_dc_mean_code_follows_the_input_in_both_signs(capsys):
    for fraction, expected in ((0.5, 3.5), (-0.25, -1.75)):
        assert report.main([str(NOMINAL), "--dc", str(fraction), "--speed", "1", "--count", "128"]) == 0
        found = figures(capsys.readouterr().out)
        assert [name for name, _, _ in found] == ["mean_code"]
        assert found[0][1] == pytest.approx(expected, abs=0.08)


def test_dc_input_is_the_same_voltage_on_a_larger_full_scale(capsys, tmp_path):
    params = ideal_parameters()
    params["full_scale_v"] = 0.84
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    assert report.main([str(path), "--dc", "0.5", "--speed", "0"]) == 0
    assert figures(capsys.readouterr().out)[0][1] == pytest.approx(3.5 * 0.70 / 0.84, abs=0.08)


def test_raw_record_of_the_ideal_loop(capsys):
    assert report.main([str(NOMINAL), "--raw-record"]) == 0
    found = figures(capsys.readouterr().out)
    assert [name for name, _, _ in found] == ["sndr_raw_db"]
    assert 55 < found[0][1] < 66


@pytest.mark.parametrize("figures", [[50.0, 60.0], [60.0, 50.0]])
def test_mean_sndr_is_the_mean_noise_ratio_in_either_order(figures):
    assert report.mean_sndr_db(figures) == pytest.approx(-10 * math.log10((1e-5 + 1e-6) / 2))
    assert report.mean_sndr_db([57.0, 57.0]) == pytest.approx(57.0)


def test_raw_record_over_settling_lengths(capsys):
    assert report.main([str(NOMINAL), "--raw-record", "--settlings", "4", "--trim", "3"]) == 0
    found = {name: value for name, value, _ in figures(capsys.readouterr().out)}
    assert list(found) == ["sndr_raw_db", "sndr_raw_lowest_db", "sndr_raw_highest_db", "sndr_raw_mean_db"]
    assert found["sndr_raw_lowest_db"] <= found["sndr_raw_mean_db"] <= found["sndr_raw_highest_db"]
    assert found["sndr_raw_lowest_db"] <= found["sndr_raw_db"] <= found["sndr_raw_highest_db"]


def test_raw_record_trim_moves_the_figure(capsys):
    assert report.main([str(NOMINAL), "--raw-record", "--trim", "0"]) == 0
    low = figures(capsys.readouterr().out)[0][1]
    assert report.main([str(NOMINAL), "--raw-record", "--trim", "3"]) == 0
    nominal = figures(capsys.readouterr().out)[0][1]
    assert low != nominal


@pytest.mark.parametrize("arguments", [["--settlings", "0"], ["--trim", "8"], ["--trim", "-1"]])
def test_raw_record_options_out_of_range_fail(arguments):
    with pytest.raises(SystemExit):
        report.main([str(NOMINAL), "--raw-record", *arguments])


def test_missing_and_garbled_files_fail(capsys, tmp_path):
    assert report.main([str(tmp_path / "absent.json")]) == 2
    assert "cannot read" in capsys.readouterr().err
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "vdd": 1.8,')
    assert report.main([str(garbled), "--dc", "0.5"]) == 2
    assert "not valid JSON" in capsys.readouterr().err


def test_full_report_of_the_nominal_set(capsys):
    assert report.main([str(NOMINAL)]) == 0
    text = capsys.readouterr().out
    assert "from .noise, an estimate" in text
    found = figures(text)
    assert [name for name, _, _ in found] == FIGURES
    values = {name: value for name, value, _ in found}
    assert values["trim_code_20m"] == 3 and values["trim_code_5m"] == 3
    assert values["w1_est"] == pytest.approx(0.5, abs=1e-3) and values["w0_est"] == pytest.approx(0.25, abs=1e-3)
    assert values["sndr_20m_db"] > 59 and values["sndr_5m_db"] > 59
    assert values["cal_error_pct"] < 0.1
    assert values["msa_dbfs"] >= -3
    assert all(rest == "" for _, _, rest in found)


# BREAKDOWN
def loop_with_errors():
    params = ideal_parameters()
    params["trip_points"] = [-5.4, -3.6, -1.7, 0.05, 1.8, 3.5, 5.3]
    params["weights"] = [4.0, 2.04, 0.99]
    params["dynamic_pct"] = [0.02, -0.01]
    params["input_offset_v"] = 0.004
    params["speeds"]["1"]["noise_psd"] = [[1e3, 1e-15], [1e7, 1e-15]]
    return params


def test_breakdown_phase_zero_is_the_sndr_record():
    params = loop_with_errors()
    lines = report.breakdown(params, 4, 8360, 4050, phases=1)
    assert lines["breakdown_all_db"] == performance.sndr(params, 1, 4, 8360, 4050, noise=False)
    noisy = report.phase_sndr(params, 1, 4, 8360, 4050, 0.0, noise=True, seed=3)
    assert noisy == performance.sndr(params, 1, 4, 8360, 4050, seed=3)


def test_each_breakdown_line_adds_only_its_own_error():
    params = ideal_parameters()
    params["trip_points"] = [-5.4, -3.6, -1.7, 0.05, 1.8, 3.5, 5.3]
    lines = report.breakdown(params, 3, 8192, 4096, phases=2)
    clean = lines["breakdown_sqnr_db"]
    assert lines["breakdown_trip_points_db"] != clean
    assert lines["breakdown_all_db"] == lines["breakdown_trip_points_db"]
    for name in ("breakdown_noise_db", "breakdown_input_offset_db", "breakdown_uncorrected_db",
                 "breakdown_calibrated_db"):
        assert lines[name] == clean


def test_weight_error_costs_only_without_correction():
    params = ideal_parameters()
    params["weights"] = [4.0, 2.04, 1.0]
    right = report.breakdown(params, 3, 8356, 4096, phases=4)
    assert right["breakdown_uncorrected_db"] < right["breakdown_sqnr_db"] - 10
    assert right["breakdown_calibrated_db"] == pytest.approx(right["breakdown_sqnr_db"], abs=1.0)
    assert right["breakdown_all_db"] == right["breakdown_calibrated_db"]
    wrong_sign = report.breakdown(params, 3, 8028, 4096, phases=4)
    assert wrong_sign["breakdown_calibrated_db"] < right["breakdown_uncorrected_db"]


def test_white_input_noise_line_matches_its_power():
    params = ideal_parameters()
    signal_power = (7 * 10 ** (-6 / 20)) ** 2 / 2
    density = signal_power * 1e-4 / (100 * 625e3)          # 40 dB below the sine over the band
    params["speeds"]["1"]["noise_psd"] = [[1e3, density], [1e7, density]]
    measured = report.ensemble_sndr(params, 1, 3, 8192, 4096, phases=8, noise=True)
    expected = -10 * math.log10(1e-4 * 251 / 256 + 1e-6)
    assert measured == pytest.approx(expected, abs=0.4)
    params["speeds"]["1"]["noise_psd"] = [[1e3, 2 * density], [1e7, 2 * density]]
    doubled = report.ensemble_sndr(params, 1, 3, 8192, 4096, phases=8, noise=True)
    assert measured - doubled == pytest.approx(3.0, abs=0.4)


def test_breakdown_refuses_an_unknown_error_field():
    with pytest.raises(ValueError):
        report.with_errors(ideal_parameters(), "trip_point")


def test_breakdown_of_the_full_report_is_consistent(capsys, tmp_path):
    params = loop_with_errors()
    params["speeds"]["0"]["noise_psd"] = [[1e3, 1e-15], [1e7, 1e-15]]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    assert report.main([str(path)]) == 0
    values = {name: value for name, value, _ in figures(capsys.readouterr().out)}
    calibration = performance.calibrated(params, 1)
    assert values["trim_code_20m"] == calibration.trim
    lines = report.breakdown(params, calibration.trim, calibration.w1, calibration.w0)
    for name, value in lines.items():
        assert values[name] == pytest.approx(value, abs=6e-5)
