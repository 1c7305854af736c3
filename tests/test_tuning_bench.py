import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tuning_bench  # noqa: E402

MODULATOR_LOG = """period_ns = 5.0000000000e+01
busy_rise           =  7.602714e-07
tuning_int1_peak_v  =  4.388603e-01 at=  4.286011e-06
tuning_cycles = 1.0300033804e+02
code = 6.0000000000e+00
Note: Simulation executed from .control section
"""


def test_code_is_read_from_the_log():
    assert tuning_bench.chosen_code(MODULATOR_LOG) == 6
    assert tuning_bench.chosen_code("code = 0.0000000000e+00\n") == 0


def test_failed_tuning_stops_with_the_deck_reason():
    log = MODULATOR_LOG.replace("code = 6.0000000000e+00", "tuning failed: the ramp timed out and calibration ended")
    with pytest.raises(SystemExit, match="ramp timed out"):
        tuning_bench.chosen_code(log)


@pytest.mark.parametrize("line", ["", "code = nan", "code = abc", "code = 2.5", "code = 8", "code = -1"])
def test_missing_or_garbled_code_fails(line):
    with pytest.raises(SystemExit):
        tuning_bench.chosen_code(f"period_ns = 50\n{line}\n")


def test_period_must_match_the_speed():
    tuning_bench.check_period("period_ns = 2.0000000000e+02\n", 0, "tuning.sp")
    tuning_bench.check_period("period_ns = 5.0000000000e+01\n", 1, "tuning.sp")
    for log, speed in (("period_ns = 5.0000000000e+01\n", 0), ("period_ns = 2.0000000000e+02\n", 1), ("", 1)):
        with pytest.raises(SystemExit):
            tuning_bench.check_period(log, speed, "tuning.sp")


def test_speed_setting():
    assert tuning_bench.speed_of("0") == 0
    assert tuning_bench.speed_of("1") == 1
    assert tuning_bench.speed_of("1.0") == 1
    for text in ("", "2", "high", "0.5"):
        with pytest.raises(SystemExit):
            tuning_bench.speed_of(text)


def test_missing_speed_fails_before_any_run(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_SPEED", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(tuning_bench, "transient", pytest.fail)
    with pytest.raises(SystemExit, match="SIGNOFF_SPEED"):
        tuning_bench.main([])


def run_main(monkeypatch, tmp_path, modulator_log, k1_log):
    monkeypatch.setenv("SIGNOFF_SPEED", "1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(tuning_bench, "transient", lambda deck, folder: modulator_log)
    monkeypatch.setattr(tuning_bench, "simulate", lambda deck, folder, parameters: k1_log)
    monkeypatch.setattr(tuning_bench, "script", lambda command, folder, name: "k1 = 2.0286\n")
    return tuning_bench.main([])


def test_bench_passes_the_figures_through(monkeypatch, tmp_path, capsys):
    run_main(monkeypatch, tmp_path, MODULATOR_LOG, "period_ns = 5.0000000000e+01\ncode = 6.0000000000e+00\n")
    lines = capsys.readouterr().out.splitlines()
    assert "code = 6.0000000000e+00" in lines
    assert "tuning_int1_peak_v  =  4.388603e-01 at=  4.286011e-06" in lines
    assert "k1 = 2.0286" in lines


@pytest.mark.parametrize("modulator_log, k1_log", [
    ("", "period_ns = 50\ncode = 6\n"),
    (MODULATOR_LOG.replace("5.0000000000e+01", "2.0000000000e+02"), "period_ns = 50\ncode = 6\n"),
    (MODULATOR_LOG, ""),
    (MODULATOR_LOG, "period_ns = 50\ncode = 5\n"),
    (MODULATOR_LOG, "period_ns = 50\ncode = x\n"),
])
def test_bench_with_a_missing_or_garbled_log_fails(monkeypatch, tmp_path, modulator_log, k1_log):
    with pytest.raises(SystemExit):
        run_main(monkeypatch, tmp_path, modulator_log, k1_log)
