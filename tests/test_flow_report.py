import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "flow_finish.rpt").read_text()
ROUTE = json.loads((CASES / "flow_route.json").read_text())
FINAL = json.loads((CASES / "flow_final.json").read_text())


def path(corner, slack):
    state = "VIOLATED" if slack < 0 else "MET"
    return f"Path Type: max\nCorner: {corner}\n\n    {slack:.2f}   slack ({state})\n\n"


def checks(title, *paths):
    return (f"==========\nfinish {title}\n----------\n" + "".join(paths) + "==========\n")


def power(*corners):
    body = "".join(f"Corner: {name}\nTotal  1e-04  1e-04  1e-06  {watts:.2e} 100.0%\n"
                   for name, watts in corners)
    return f"==========\nfinish report_power\n----------\n{body}"


# KNOWN ANSWER
def test_case_figures():
    values = flow_report.figures(ROUTE, FINAL, REPORT)
    assert values["route_violations"] == 5
    assert values["setup_slack_ns"] == pytest.approx(-1.25)
    assert values["hold_slack_ns"] == pytest.approx(0.05)
    assert values["logic_power_uw"] == pytest.approx(983.0)
    assert values["logic_area_um2"] == pytest.approx(27934.3)
    assert values["logic_cells"] == 1321


def test_case_keeps_corners_of_paths():
    assert flow_report.path_slacks(REPORT, "hold") == [("fast", 0.62), ("slow", 0.05)]


def test_main_prints_figures(tmp_path, capsys):
    tail = Path("sky130hd") / "keedac_logic" / "base"
    logs = tmp_path / "logs" / tail
    reports = tmp_path / "reports" / tail
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_final.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    flow_report.main([str(tmp_path), "--design", "keedac_logic", "--platform", "sky130hd"])
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 5",
        "setup_slack_ns = -1.250",
        "hold_slack_ns = 0.050",
        "logic_power_uw = 983.0",
        "logic_area_um2 = 27934",
        "logic_cells = 1321",
    ]


# WORST OF
@pytest.mark.parametrize("order", [1, -1])
def test_worst_setup_in_either_order(order):
    paths = [path("slow", 0.75), path("fast", 2.5)][::order]
    report = checks("report_checks -path_delay max", *paths)
    assert flow_report.worst_slack(report, "setup") == pytest.approx(0.75)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hold_in_either_order(order):
    paths = [path("fast", -0.12), path("slow", 0.3)][::order]
    report = checks("report_checks -path_delay min", *paths)
    assert flow_report.worst_slack(report, "hold") == pytest.approx(-0.12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_power_in_either_order(order):
    report = power(*[("slow", 4.0e-4), ("fast", 9.0e-4)][::order])
    assert flow_report.worst_power_w(report) == pytest.approx(9.0e-4)


# MISSING OR GARBLED
def test_missing_section_fails():
    report = checks("report_checks -path_delay max", path("slow", 1.0))
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(report, "hold")


def test_section_without_paths_fails():
    report = checks("report_checks -path_delay max", "No paths found.\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(report, "setup")


@pytest.mark.parametrize("line", ["    0.x5   slack (MET)", "    slack (MET)", "    1.00   slack (maybe)"])
def test_garbled_slack_fails(line):
    report = checks("report_checks -path_delay max", "Corner: slow\n" + line + "\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(report, "setup")


def test_slack_sign_against_its_verdict_fails():
    report = checks("report_checks -path_delay max", "Corner: slow\n    -0.40   slack (MET)\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(report, "setup")


def test_violation_rounded_to_zero_fails():
    report = checks("report_checks -path_delay min", "Corner: fast\n    -0.00   slack (VIOLATED)\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(report, "hold")


def test_path_of_unknown_corner_fails():
    report = checks("report_checks -path_delay max", path("typical", 1.0))
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(report, "setup")


def test_power_of_one_corner_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_power_w(power(("slow", 4.0e-4)))


def test_garbled_power_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_power_w(power(("slow", 4.0e-4)).replace("4.00e-04", "4.00e-O4")
                                  + "Corner: fast\nTotal 1 1 1 2e-4 100%\n")


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__nets"])
def test_missing_route_metric_fails(key):
    metrics = {name: value for name, value in ROUTE.items() if name != key}
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(metrics)


@pytest.mark.parametrize("value", ["0", None, -1, 2.5, float("nan")])
def test_garbled_route_metric_fails(value):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(dict(ROUTE, detailedroute__route__drc_errors=value))


def test_missing_core_area_fails():
    metrics = {name: value for name, value in FINAL.items() if name != "finish__design__core__area"}
    with pytest.raises(flow_report.ReportError):
        flow_report.core_area_um2(metrics)


def test_metrics_without_logic_cells_fail():
    metrics = {name: value for name, value in FINAL.items() if "tap_cell" in name or "fill_cell" in name}
    with pytest.raises(flow_report.ReportError):
        flow_report.logic_cells(metrics)


def test_missing_report_file_exits(tmp_path):
    with pytest.raises(SystemExit) as stop:
        flow_report.main([str(tmp_path), "--design", "keedac_logic", "--platform", "sky130hd"])
    assert stop.value.code not in (0, None)
