import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import powerup_post  # noqa: E402

FINAL = 8.9e-6   # A, the DAC current's order at tt
TAU = 20e-6      # s, the gate filter's time constant
BAND = 1e-3      # 0.1%
FINAL_FROM = 0.9e-3
VDD = 1.8


def grid(step=0.5e-6, stop=1e-3):
    return np.arange(0, stop + step / 2, step)


def supply(time, ramp=1e-6):
    return VDD * np.clip(time / ramp, 0, 1)


def rising(time, tau=TAU):
    """First-order rise from zero: within the band after tau*ln(1/band)."""
    return FINAL * (1 - np.exp(-time / tau))


def write_record(path, time, current, volts, header="time idac supply"):
    rows = [header]
    rows += [f"{t:.10e} {i:.10e} {v:.10e}" for t, i, v in zip(time, current, volts)]
    Path(path).write_text("\n".join(rows) + "\n")


def test_first_order_rise_settles_at_its_known_time_after_the_ramp():
    time = grid()
    final, drift, start, settle = powerup_post.settling(time, rising(time), supply(time), BAND, FINAL_FROM)
    assert final == pytest.approx(FINAL, rel=1e-6)
    assert abs(drift) < 1e-9
    assert start == pytest.approx(1e-6)
    assert settle == pytest.approx(TAU * math.log(1 / BAND) - 1e-6, abs=0.05e-6)


def test_slower_ramp_counts_from_its_own_end():
    time = grid()
    _, _, start, settle = powerup_post.settling(time, rising(time), supply(time, ramp=20e-6), BAND, FINAL_FROM)
    assert start == pytest.approx(20e-6)
    assert settle == pytest.approx(TAU * math.log(1 / BAND) - 20e-6, abs=0.05e-6)


def test_a_current_falling_from_above_settles_at_its_own_time():
    time = grid()
    current = FINAL * (1 + 0.5 * np.exp(-time / TAU))
    _, _, _, settle = powerup_post.settling(time, current, supply(time), BAND, FINAL_FROM)
    assert settle == pytest.approx(TAU * math.log(0.5 / BAND) - 1e-6, abs=0.05e-6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_late_excursion_either_way_sets_the_time(sign):
    """An early settle followed by a 0.3% excursion at 400 us: the later crossing counts."""
    time = grid()
    bump = sign * 3e-3 * np.exp(-((time - 400e-6) / 10e-6) ** 2)
    current = rising(time) * (1 + bump)
    _, _, _, settle = powerup_post.settling(time, current, supply(time), BAND, FINAL_FROM)
    # The bump falls back inside the band where exp(-x^2) = 1/3, x = 10 us * sqrt(ln 3).
    assert settle == pytest.approx(400e-6 + 10e-6 * math.sqrt(math.log(3)) - 1e-6, abs=0.1e-6)


def test_a_band_twice_as_wide_settles_earlier_by_tau_ln2():
    time = grid()
    _, _, _, narrow = powerup_post.settling(time, rising(time), supply(time), BAND, FINAL_FROM)
    _, _, _, wide = powerup_post.settling(time, rising(time), supply(time), 2 * BAND, FINAL_FROM)
    assert narrow - wide == pytest.approx(TAU * math.log(2), abs=0.1e-6)


def test_a_record_that_ends_before_the_current_settles_fails():
    time = grid()
    with pytest.raises(ValueError, match="drifts"):
        powerup_post.settling(time, rising(time, tau=300e-6), supply(time), BAND, FINAL_FROM)


def test_a_current_that_never_leaves_the_band_fails():
    time = grid()
    with pytest.raises(ValueError, match="never leaves"):
        powerup_post.settling(time, FINAL * np.ones_like(time), supply(time), BAND, FINAL_FROM)


def test_a_supply_still_rising_in_the_final_stretch_fails():
    time = grid()
    with pytest.raises(ValueError, match="supply's arrival"):
        powerup_post.settling(time, rising(time), supply(time, ramp=2e-3), BAND, FINAL_FROM)


def test_a_final_stretch_outside_the_record_fails():
    time = grid()
    with pytest.raises(ValueError, match="final stretch"):
        powerup_post.settling(time, rising(time), supply(time), BAND, 2e-3)


def test_main_prints_figures_from_the_run_folder(tmp_path, monkeypatch, capsys):
    time = grid()
    write_record(tmp_path / "powerup_current.txt", time, rising(time), supply(time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["powerup_post.py", "--band-pct", "0.1", "--final-from", "0.9e-3"])
    powerup_post.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"final_ua", "final_drift_pct", "supply_reached_us", "settle_us"}
    assert float(figures["final_ua"]) == pytest.approx(8.9, rel=1e-5)
    assert float(figures["supply_reached_us"]) == pytest.approx(1.0)
    assert float(figures["settle_us"]) == pytest.approx(1e6 * TAU * math.log(1000) - 1, abs=0.05)


def test_missing_record_fails(tmp_path):
    with pytest.raises(SystemExit):
        powerup_post.read_record(tmp_path / "powerup_current.txt")


@pytest.mark.parametrize("header", ["time idac", "time idac current", "idac supply"])
def test_a_missing_column_fails(tmp_path, header):
    time = grid()
    write_record(tmp_path / "record.txt", time, rising(time), supply(time), header=header)
    with pytest.raises(SystemExit):
        powerup_post.read_record(tmp_path / "record.txt")


def test_columns_are_read_by_name(tmp_path):
    time = grid(stop=10e-6)
    write_record(tmp_path / "record.txt", time, supply(time), rising(time), header="time supply idac")
    _, current, volts = powerup_post.read_record(tmp_path / "record.txt")
    assert current == pytest.approx(rising(time), rel=1e-9)
    assert volts == pytest.approx(supply(time), rel=1e-9)


def edited_record(folder, row, edit):
    """A short record with one row passed through edit."""
    path = folder / "record.txt"
    time = grid(stop=10e-6)
    write_record(path, time, rising(time), supply(time))
    lines = path.read_text().splitlines()
    lines[row] = edit(lines[row])
    path.write_text("\n".join(lines) + "\n")
    return path


def test_garbled_number_fails(tmp_path):
    path = edited_record(tmp_path, 4, lambda line: line.replace("e-06", "e-0x", 1))
    with pytest.raises(SystemExit):
        powerup_post.read_record(path)


def test_short_row_fails(tmp_path):
    path = edited_record(tmp_path, 3, lambda line: " ".join(line.split()[:2]))
    with pytest.raises(SystemExit):
        powerup_post.read_record(path)


def test_time_that_does_not_rise_fails(tmp_path):
    path = tmp_path / "record.txt"
    time = grid(stop=10e-6)
    time[5] = time[4]
    write_record(path, time, rising(time), supply(time))
    with pytest.raises(SystemExit):
        powerup_post.read_record(path)
