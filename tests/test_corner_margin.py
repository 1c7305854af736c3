import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import corner_margin  # noqa: E402


def test_negligible_noise_leaves_the_sndr():
    assert corner_margin.with_noise(60, -200) == pytest.approx(60, abs=1e-6)


def test_equal_powers_lose_3_db():
    # -66 dBFS of noise is -60 dBc against the -6 dBFS sine
    assert corner_margin.with_noise(60, -66) == pytest.approx(60 - 10 * 0.30103, abs=1e-3)


def test_order_of_the_two_terms_does_not_matter():
    assert corner_margin.with_noise(58, -70) == pytest.approx(corner_margin.with_noise(64, -64), abs=1e-9)


def test_louder_noise_costs_more():
    assert corner_margin.with_noise(59, -72) < corner_margin.with_noise(59, -75)


def test_missing_figure_fails():
    with pytest.raises(SystemExit):
        corner_margin.figure("sine_tuned tt: mean_code=0.01", r"sndr_db=([-\d.e+]+)", "sndr_db")


def test_missing_logs_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["corner_margin.py", str(tmp_path), "slow_hot"])
    with pytest.raises(FileNotFoundError):
        corner_margin.main()
