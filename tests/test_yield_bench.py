import json
import subprocess
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "yield"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import plot_yield  # noqa: E402
import yield_bench  # noqa: E402
from model.parameters import ideal_parameters  # noqa: E402

TRIPS = [-4.9, -2.8, -1.6, -0.1, 1.6, 3.2, 5.2]
WEIGHTS = [4.0, 1.99, 0.995]


# NOMINAL HEADER

def test_nominal_header_switches_mismatch_off_and_forgets_the_sample():
    text = (CASES / "header_sample2.spice").read_text()
    assert ".param MC_MM_SWITCH=1" in text and "seed=2" in text
    header = yield_bench.nominal_header(text)
    assert ".param MC_MM_SWITCH=0\n" in header
    assert "MC_MM_SWITCH=1" not in header
    assert ".option seed=1 reltol=1e-3\n" in header
    assert "sample" not in header
    assert ".temp -40\n" in header and "parameters_fet_ss.spice" in header
    assert header == yield_bench.nominal_header(text.replace("seed=2", "seed=17").replace("sample 2", "sample 17"))
    assert header == yield_bench.nominal_header(header)


@pytest.mark.parametrize("text", ["", ".param MC_PR_SWITCH=0\n.temp 27\n",
                                  ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=1\n"])
def test_header_without_exactly_one_mismatch_switch_fails(text):
    with pytest.raises(SystemExit):
        yield_bench.nominal_header(text)


# INPUT OFFSET

def test_input_offset_is_the_negative_of_the_nulling_input():
    assert yield_bench.input_offset_mv((CASES / "integrator_offset.log").read_text()) == pytest.approx(-2.1477766218)
    assert yield_bench.input_offset_mv("input_offset_mv = -3.5e-01\n") == pytest.approx(0.35)


@pytest.mark.parametrize("log", ["", "ota1_offset_mv = 0.7\n", "input_offset_mv = nan\n", "input_offset_mv = abc\n"])
def test_missing_or_garbled_offset_log_fails(log):
    with pytest.raises(SystemExit):
        yield_bench.input_offset_mv(log)


# DRAW PARAMETERS

def test_draw_replaces_trips_weights_and_offset_in_volts():
    nominal = ideal_parameters()
    parameters = yield_bench.draw_parameters(nominal, TRIPS, WEIGHTS, 2.5)
    assert parameters["trip_points"] == TRIPS
    assert parameters["weights"] == WEIGHTS
    assert parameters["input_offset_v"] == pytest.approx(0.0025)
    assert parameters["speeds"] == nominal["speeds"]
    assert nominal["trip_points"] == [-6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0]
    assert nominal["input_offset_v"] == 0.0


@pytest.mark.parametrize("trips, weights", [(TRIPS[:6], WEIGHTS), (TRIPS, WEIGHTS[:2]),
                                            (TRIPS, [4.0, float("nan"), 1.0])])
def test_draw_off_the_schema_fails(trips, weights):
    with pytest.raises(SystemExit):
        yield_bench.draw_parameters(ideal_parameters(), trips, weights, 0.0)


def test_pass_at_54_db_and_not_below():
    assert yield_bench.passed(54.0) == 1
    assert yield_bench.passed(60.2) == 1
    assert yield_bench.passed(53.99) == 0
    assert yield_bench.passed(27.0) == 0
    with pytest.raises(SystemExit):
        yield_bench.passed(float("nan"))


# NOMINAL EXTRACTION

def fake_model_bench(stdout, code=0):
    """A stand-in for the model bench's process that writes an ideal parameter file."""
    def run(argv, cwd, env, capture_output, text):
        assert argv[-1].endswith("benches/model_bench.py")
        assert "MC_MM_SWITCH=0" in Path(env["SIGNOFF_HEADER"]).read_text()
        (Path(env["SIGNOFF_DIR"]) / "params.json").write_text(json.dumps(ideal_parameters()))
        return subprocess.CompletedProcess(argv, code, stdout, "")
    return run


def test_extract_reads_the_summer_common_mode_in_volts(tmp_path, monkeypatch):
    monkeypatch.setattr(yield_bench.subprocess, "run", fake_model_bench("k0 = 1.0\nsummer_cm_mv = 12.072\n"))
    entry = yield_bench.extract(tmp_path, ".param MC_MM_SWITCH=0\n")
    assert entry["summer_cm_v"] == pytest.approx(0.012072)
    assert entry["parameters"] == ideal_parameters()


@pytest.mark.parametrize("stdout, code", [("summer_cm_mv = 12.072\n", 1), ("k0 = 1.0\n", 0),
                                          ("summer_cm_mv = twelve\n", 0)])
def test_failed_or_incomplete_model_bench_fails(tmp_path, monkeypatch, stdout, code):
    monkeypatch.setattr(yield_bench.subprocess, "run", fake_model_bench(stdout, code))
    with pytest.raises(SystemExit):
        yield_bench.extract(tmp_path, ".param MC_MM_SWITCH=0\n")


@pytest.fixture
def sample(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "header_sample2.spice").read_text())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt keedac_x a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header


def test_draws_of_a_run_share_one_extraction(tmp_path, sample, monkeypatch):
    calls = []

    def extract(folder, header):
        calls.append(header)
        return {"parameters": ideal_parameters(), "summer_cm_v": 0.012}

    monkeypatch.setattr(yield_bench, "extract", extract)
    workers = [threading.Thread(target=yield_bench.nominal, args=(tmp_path / "runs", "slow_cold")) for _ in range(3)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    sample.write_text(sample.read_text().replace("seed=2", "seed=3"))
    assert yield_bench.nominal(tmp_path / "runs", "slow_cold")["summer_cm_v"] == 0.012
    assert len(calls) == 1 and "MC_MM_SWITCH=0" in calls[0]

    sample.write_text(sample.read_text().replace(".temp -40", ".temp 85"))
    yield_bench.nominal(tmp_path / "runs", "slow_cold")
    assert len(calls) == 2


def test_failed_extraction_fails_the_later_draws_without_a_rerun(tmp_path, sample, monkeypatch):
    calls = []

    def extract(folder, header):
        calls.append(header)
        raise SystemExit("model_loop.sp: ngspice failed")

    monkeypatch.setattr(yield_bench, "extract", extract)
    for _ in range(2):
        with pytest.raises(SystemExit, match="ngspice failed"):
            yield_bench.nominal(tmp_path / "runs", "slow_cold")
    assert len(calls) == 1


# HISTOGRAM INPUT

def write_run(spec, values, rows):
    (spec / "yield").mkdir(parents=True)
    for sample, value in enumerate(values, start=1):
        folder = spec / "yield" / f"slow_hot_sample_{sample}"
        folder.mkdir()
        (folder / "command.log").write_text(f"note: CPU s dac 0.7\npass = 1\nsndr_db = {value}\noffset_mv = 1.2\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)


def test_histogram_reads_the_yield_row_and_every_draw(tmp_path):
    write_run(tmp_path, [55.25, 53.5, 57.0], 'yield,"slow_hot, mean of 3 samples",0.6666666666666666,,schematic\n'
                                             'input_offset,"slow_hot, 3sigma of 3 samples",-9.1,mV,schematic\n')
    yields = plot_yield.read_yields(tmp_path / "values.csv")
    assert yields == {"slow_hot": (pytest.approx(2 / 3), 3)}
    assert plot_yield.read_draws(tmp_path, "slow_hot", 3) == [55.25, 53.5, 57.0]


@pytest.mark.parametrize("rows", ["", 'yield,"slow_hot, sigma of 3 samples",0.6,,schematic\n',
                                  'yield,"slow_hot, mean of 3 samples",n/a,,schematic\n'])
def test_histogram_without_a_readable_yield_row_fails(tmp_path, rows):
    write_run(tmp_path, [55.0], rows)
    with pytest.raises(SystemExit):
        plot_yield.read_yields(tmp_path / "values.csv")


@pytest.mark.parametrize("values, samples, missing", [([55.0, "x"], 2, "sample_2"), ([55.0, ""], 2, "sample_2"),
                                                      ([55.0, 56.0], 3, "sample_3")])
def test_histogram_with_a_missing_or_garbled_draw_fails(tmp_path, values, samples, missing):
    write_run(tmp_path, values, "")
    with pytest.raises(SystemExit, match=missing):
        plot_yield.read_draws(tmp_path, "slow_hot", samples)


def test_histogram_without_a_values_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_yield.read_yields(tmp_path / "absent.csv")
