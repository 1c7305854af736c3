import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import modulator_bench  # noqa: E402


def test_gap_is_in_percent_of_seven_levels():
    assert modulator_bench.gap_pct(3.5, 3.5) == 0
    assert modulator_bench.gap_pct(3.57, 3.5) == pytest.approx(1.0)
    assert modulator_bench.gap_pct(3.5, 3.36) == pytest.approx(2.0)


def test_gap_is_the_same_in_both_orders():
    assert modulator_bench.gap_pct(3.2, 3.4) == pytest.approx(modulator_bench.gap_pct(3.4, 3.2))


def test_swapped_sign_is_a_full_scale_gap():
    assert modulator_bench.gap_pct(-3.5, 3.5) == pytest.approx(100)


def test_bad_levels_fail():
    for model, transistor in ((float("nan"), 3.5), (3.5, float("inf")), (7.5, 3.5)):
        with pytest.raises(ValueError):
            modulator_bench.gap_pct(model, transistor)


def test_settle_of_both_decks_matches_the_model():
    assert modulator_bench.settle_cycles(3.71e-6, 20e6) == 66
    assert modulator_bench.settle_cycles(14.81e-6, 5e6) == 66


def test_record_start_off_an_edge_or_inside_reset_fails():
    with pytest.raises(SystemExit):
        modulator_bench.settle_cycles(3.735e-6, 20e6)
    with pytest.raises(SystemExit):
        modulator_bench.settle_cycles(0.31e-6, 20e6)


def test_speed_follows_the_clock():
    assert modulator_bench.speed_of(20e6) == 1
    assert modulator_bench.speed_of(5e6) == 0
    with pytest.raises(SystemExit):
        modulator_bench.speed_of(10e6)


def test_deck_figures_keep_measures_and_prints_only():
    log = "\n".join([
        "No. of Data Rows : 19841",
        "vinp                =  1.072990e+00 from=  3.710000e-06 to=  1.011000e-05",
        "a.xdut.abridgeout#branch_1_0       5.90243e-12",
        "rin_kohm = 7.9084776393e+01",
        "power_mw = 1.8928098000e+00",
        "Note: Simulation executed from .control section",
        "doing analysis at TEMP = 27.000000",
    ])
    assert modulator_bench.deck_figures(log) == [
        "vinp                =  1.072990e+00 from=  3.710000e-06 to=  1.011000e-05",
        "rin_kohm = 7.9084776393e+01",
        "power_mw = 1.8928098000e+00",
    ]


# WHOLE BENCH, SIMULATORS REPLACED
def fake_runs(monkeypatch, tmp_path, model_output):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(modulator_bench, "transient", lambda deck, folder: "rin_kohm = 7.9e+01\npower_mw = 1.97\n")

    def script(command, folder, log_name):
        folder.mkdir(parents=True, exist_ok=True)
        if command[0] == "benches/mean_code.py":
            return "mean_level = 3.4375\nfull_scale_v = 0.7120\ncode_error_pct = 0.049\n"
        if command[0] == "benches/model_bench.py":
            (folder / "params.json").write_text('{"full_scale_v": 0.7121}')
            return "sndr_20m_db = 58.7\n"
        assert command[:2] == ["-m", "model.report"] and command[command.index("--dc") + 1] == repr(0.35 / 0.70)
        return model_output

    monkeypatch.setattr(modulator_bench, "script", script)


def test_bench_prints_the_gap_of_both_runs(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, "mean_code = 3.4531\n")
    assert modulator_bench.main(["--first-edge", "3.71e-6", "--count", "128", "--vdiff", "0.35"]) == 0
    printed = capsys.readouterr().out
    for line in ("power_mw = 1.97", "code_error_pct = 0.049", "model_mean_level = 3.4531", "model_gap_pct = 0.223"):
        assert line in printed
    assert "sndr_20m_db" not in printed


def test_bench_without_a_model_mean_code_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, "model: tuning timed out\n")
    with pytest.raises(SystemExit):
        modulator_bench.main(["--first-edge", "3.71e-6", "--count", "128", "--vdiff", "0.35"])


def test_bench_refuses_a_record_the_model_does_not_run(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, "mean_code = 3.4531\n")
    with pytest.raises(SystemExit):
        modulator_bench.main(["--first-edge", "3.76e-6", "--count", "128", "--vdiff", "0.35"])
