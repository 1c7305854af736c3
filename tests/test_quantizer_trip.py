import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import quantizer_trip  # noqa: E402

VDD = 1.62
PERIOD = 50e-9
FIRST_EDGE = 100e-9
STEP = 1e-12
TAPS = {"xq.tn3": -0.06, "xq.tn2": -0.04, "xq.tn1": -0.02, "vcm": 0.0, "xq.tp1": 0.02, "xq.tp2": 0.04, "xq.tp3": 0.06}
TRIPS_MV = [-121.3, -79.9, -41.25, 0.75, 40.1, 81.6, 119.4]
IDEAL_MV = [-120.0, -80.0, -40.0, 0.0, 40.0, 80.0, 120.0]


def schedule(trips_mv, gaps_mv):
    """Visits as (cycle, comparator, input in V): one visit a cycle, from cycle 1 on."""
    visits = []
    for comparator, trip in enumerate(trips_mv):
        for gap in gaps_mv:
            visits.append((len(visits) + 1, comparator, (trip + gap) * 1e-3))
    return visits


def record(visits, trips_mv, sign=1):
    """Waveforms of the visits: a latch difference that grows from each edge in proportion to the
    distance from the trip and saturates at the supply, positive below the trip."""
    cycles = max(cycle for cycle, _, _ in visits) + 2
    edges = FIRST_EDGE + PERIOD * np.arange(cycles)
    # 10 ps steps through each decision, 1 ns elsewhere
    fine = [edge + np.arange(-0.5e-9, 3e-9, 10e-12) for edge in edges]
    time = np.unique(np.round(np.concatenate([np.arange(0, edges[-1] + PERIOD, 1e-9)] + fine), 15))
    corners = np.concatenate([[edge, edge + 0.1e-9, edge + 25e-9, edge + 25.1e-9] for edge in edges])
    columns = {"time": time, "clk": np.interp(time, corners, np.tile([0.0, VDD, VDD, 0.0], len(edges)))}
    level = np.full_like(time, -0.2)
    for cycle, _, value in visits:
        level[(time >= edges[cycle] - 25e-9) & (time < edges[cycle] + 25e-9)] = value
    columns["inp"] = 0.81 + level / 2
    columns["inn"] = 0.81 - level / 2
    for name, tap in TAPS.items():
        columns[name] = np.full_like(time, 0.81 + tap * (1.0125 if name in ("xq.tn3", "xq.tp3") else 1.0))
    for comparator in range(7):
        latch = np.zeros_like(time)
        output = np.zeros_like(time)
        for cycle, visited, value in visits:
            if visited != comparator:
                continue
            window = (time >= edges[cycle]) & (time < edges[cycle] + 25e-9)
            growth = np.exp((time[window] - edges[cycle]) / 60e-12)
            latch[window] = sign * VDD * np.tanh(5 * (trips_mv[comparator] * 1e-3 - value) * growth / VDD)
            decided = (time >= edges[cycle] + 1e-9) & (time < edges[cycle] + PERIOD + 1e-9)
            output[decided] = VDD if value > trips_mv[comparator] * 1e-3 else 0.0
        columns[f"th{comparator}"] = output
        columns[f"xq.xcmp{comparator}.sn"] = VDD / 2 + latch / 2
        columns[f"xq.xcmp{comparator}.rn"] = VDD / 2 - latch / 2
    return columns


def write(folder, columns, visits, drop=None, garble=False):
    names = [name for name in columns if name != drop]
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    table = np.column_stack([columns[name] for name in names])
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in table]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (folder / "trip.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("".join(f"cycle {cycle} comparator {comparator}\n" for cycle, comparator in visits))


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(sys, "argv", ["quantizer_trip.py"])
    quantizer_trip.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    return {name: float(value) for name, value in printed.items()}


@pytest.fixture
def ideal_taps():
    """Ideal thresholds that the record's taps give: REFP minus REFN of each comparator."""
    values = {name: tap * (1.0125 if name in ("xq.tn3", "xq.tp3") else 1.0) for name, tap in TAPS.items()}
    return [(values[refp] - values[refn]) * 1e3 for refp, refn in quantizer_trip.REFERENCES.values()]


def test_known_trips_and_offsets(tmp_path, monkeypatch, capsys, ideal_taps):
    visits = schedule(TRIPS_MV, [-1.5, 0.9])
    write(tmp_path, record(visits, TRIPS_MV), [(c, k) for c, k, _ in visits])
    figures = run(tmp_path, monkeypatch, capsys)
    for comparator, trip in enumerate(TRIPS_MV):
        assert figures[f"trip{comparator}_mv"] == pytest.approx(trip, abs=0.02)
        assert figures[f"offset{comparator}_mv"] == pytest.approx(trip - ideal_taps[comparator], abs=0.02)
    offsets = [trip - ideal for trip, ideal in zip(TRIPS_MV, ideal_taps)]
    assert figures["offset_mv"] == pytest.approx(sum(offsets) / math.sqrt(7), abs=0.02)


def test_visit_order_and_extra_visits_do_not_matter(tmp_path, monkeypatch, capsys):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    visits = schedule(TRIPS_MV, [-1.5, 0.9])
    write(first, record(visits, TRIPS_MV), [(c, k) for c, k, _ in visits])
    later = schedule(TRIPS_MV, [2.5, 0.9, -4.0, -1.5])
    write(second, record(later, TRIPS_MV), [(c, k) for c, k, _ in later])
    assert run(first, monkeypatch, capsys) == pytest.approx(run(second, monkeypatch, capsys), abs=1e-3)


def test_nearest_visits_on_either_side_are_used():
    time = np.arange(0, 3e-9, 10e-12)
    def visit(value, trip):
        return value, time, VDD * np.tanh(5 * (trip - value) * np.exp(time / 60e-12) / VDD)
    assert quantizer_trip.interpolated_trip(visit(-0.3e-3, 0.2e-3), visit(1.7e-3, 0.2e-3), 0.3) == pytest.approx(0.2e-3, abs=1e-5)
    assert quantizer_trip.interpolated_trip(visit(-1.8e-3, 0.2e-3), visit(0.3e-3, 0.2e-3), 0.3) == pytest.approx(0.2e-3, abs=1e-5)
    with pytest.raises(ValueError):
        quantizer_trip.interpolated_trip(visit(1.7e-3, 0.2e-3), visit(-0.3e-3, 0.2e-3), 0.3)


def test_offset_figure_known_answer():
    assert quantizer_trip.offset_figure([1, 2, 3, 4, 5, 6, 7]) == pytest.approx(28 / math.sqrt(7))
    assert quantizer_trip.offset_figure([-1, -2, -3, -4, -5, -6, -7]) == pytest.approx(-28 / math.sqrt(7))
    with pytest.raises(ValueError):
        quantizer_trip.offset_figure([1, 2, 3])
    with pytest.raises(ValueError):
        quantizer_trip.offset_figure([1, 2, 3, 4, 5, 6, math.nan])


def test_swapped_latch_sign_fails(tmp_path, monkeypatch, capsys):
    visits = schedule(TRIPS_MV, [-1.5, 0.9])
    write(tmp_path, record(visits, TRIPS_MV, sign=-1), [(c, k) for c, k, _ in visits])
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


def test_comparator_seen_on_one_side_fails(tmp_path, monkeypatch, capsys):
    visits = schedule(TRIPS_MV, [-1.5, -0.4])
    write(tmp_path, record(visits, TRIPS_MV), [(c, k) for c, k, _ in visits])
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("change", ["no_record", "no_column", "garbled", "no_visits"])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys, change):
    visits = schedule(TRIPS_MV, [-1.5, 0.9])
    columns = record(visits, TRIPS_MV)
    write(tmp_path, columns, [(c, k) for c, k, _ in visits], drop="xq.xcmp4.rn" if change == "no_column" else None,
          garble=change == "garbled")
    if change == "no_record":
        (tmp_path / "trip.txt").unlink()
    if change == "no_visits":
        (tmp_path / "run.log").write_text("no visit was logged\n")
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)
