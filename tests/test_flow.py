"""Tests of the flow bench's reading of its reports (flow/run.py), with no flow run: the corner
report of flow/corner_slack.tcl, the final report's metrics and the detailed router's count, from
the project's own cases (tests/cases/flow_*, in the form a run of the flow writes them) and texts
written here. A report missing, a corner missing or a line garbled must fail, never give a figure."""

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN = ROOT / "flow" / "run.py"

_spec = importlib.util.spec_from_file_location("flow_run", RUN)
flow_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError

PS = 9.999999960041972e-13  # OpenSTA's time unit on asap7, as the corner report states it


def corner_text(lines, unit=PS):
    return "# test\n" + f"time_unit_s {unit!r}\n" + "".join(line + "\n" for line in lines)


def lay_out_run(folder, corners=None, report=None, route=None):
    """A finished run's three reports under folder/orfs, from the cases unless given; None as a
    text leaves that report out."""
    reports = folder / "orfs" / "reports" / "asap7" / "ocaclk7_ctrl" / "base"
    logs = folder / "orfs" / "logs" / "asap7" / "ocaclk7_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    texts = {reports / "6_finish_corners.rpt": corners, logs / "6_report.json": report,
             logs / "5_2_route.json": route}
    cases = {"6_finish_corners.rpt": "flow_finish_corners.rpt", "6_report.json": "flow_6_report.json",
             "5_2_route.json": "flow_5_2_route.json"}
    for path, text in texts.items():
        if text == "":
            continue
        path.write_text((CASES / cases[path.name]).read_text() if text is None else text)
    return folder / "orfs"


def run_reports_only(folder):
    return subprocess.run([sys.executable, str(RUN), "--reports-only", str(folder)],
                          capture_output=True, text=True)


def test_flow_known_answer(tmp_path):
    work_home = lay_out_run(tmp_path)
    violations, setup, hold = flow_run.figures(work_home)
    assert violations == 0
    assert setup == pytest.approx(0.533319, abs=1e-8)  # slow's setup
    assert hold == pytest.approx(0.019311, abs=1e-8)  # fast's hold
    done = run_reports_only(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["route_violations = 0", "setup_slack_ns = 0.5333",
                                        "hold_slack_ns = 0.0193"]


def test_flow_route_count():
    text = (CASES / "flow_5_2_route.json").read_text().replace('"detailedroute__route__drc_errors": 0',
                                                               '"detailedroute__route__drc_errors": 7')
    assert flow_run.parse_route_violations(text) == 7


@pytest.mark.parametrize("lines, setup_ps, hold_ps", [
    (["slow setup -12.5000 hold 40.0000", "fast setup 300.0000 hold 3.2500"], -12.5, 3.25),  # slow worse in setup
    (["slow setup 300.0000 hold 3.2500", "fast setup -12.5000 hold 40.0000"], -12.5, 3.25),  # fast worse in setup
    (["slow setup 10.0000 hold -2.0000", "fast setup 20.0000 hold 5.0000"], 10.0, -2.0),  # slow worse in both
    (["fast setup 10.0000 hold -2.0000", "slow setup 20.0000 hold 5.0000"], 10.0, -2.0),  # fast worse in both
])
def test_flow_worst_of_unequal_corners(lines, setup_ps, hold_ps):
    by_corner, unit = flow_run.parse_corner_slack(corner_text(lines))
    assert unit == PS
    assert set(by_corner) == {"slow", "fast"}
    setup, hold = flow_run.worst_slack(by_corner)
    assert setup == pytest.approx(setup_ps * PS * 1e9, abs=1e-12)
    assert hold == pytest.approx(hold_ps * PS * 1e9, abs=1e-12)


@pytest.mark.parametrize("lines, says", [
    (["slow setup 533.3190 hold 46.3300"], "corner fast missing"),
    (["fast setup 868.1800 hold 19.3110"], "corner slow missing"),
    ([], "corner slow, fast missing"),
])
def test_flow_missing_corner_fails(lines, says):
    with pytest.raises(FlowError, match=says):
        flow_run.parse_corner_slack(corner_text(lines))


def test_flow_missing_corner_fails_the_bench(tmp_path):
    lay_out_run(tmp_path, corners=corner_text(["slow setup 533.3190 hold 46.3300"]))
    done = run_reports_only(tmp_path)
    assert done.returncode != 0
    assert "corner fast missing" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("left_out", ["6_finish_corners.rpt", "6_report.json", "5_2_route.json"])
def test_flow_missing_report_fails(tmp_path, left_out):
    texts = {"corners": None, "report": None, "route": None}
    texts[{"6_finish_corners.rpt": "corners", "6_report.json": "report", "5_2_route.json": "route"}[left_out]] = ""
    work_home = lay_out_run(tmp_path, **texts)
    with pytest.raises(FlowError, match=f"{left_out} missing"):
        flow_run.figures(work_home)
    done = run_reports_only(tmp_path)
    assert done.returncode != 0 and left_out in done.stderr and done.stdout == ""


@pytest.mark.parametrize("line", [
    "slow setup 533.3x hold 46.3300",  # a number cut by a stray character
    "slow setup 533.3190",  # hold lost
    "slow setup 533.3190 hold",
    "slow hold 46.3300 setup 533.3190",  # the words swapped
    "Error: sta::worst_slack_scene failed",
    "slow setup INF hold 46.3300",
    "slow setup 1.0000e+30 hold 46.3300",  # OpenSTA's 'no path'
    "slow setup nan hold 46.3300",
])
def test_flow_garbled_line_fails(line):
    text = corner_text([line, "fast setup 868.1800 hold 19.3110"])
    with pytest.raises(FlowError, match="6_finish_corners.rpt line"):
        flow_run.parse_corner_slack(text)


@pytest.mark.parametrize("text, says", [
    ("slow setup 1.0 hold 1.0\nfast setup 1.0 hold 1.0\n", "slack before the time unit"),
    ("time_unit_s ps\nslow setup 1.0 hold 1.0\nfast setup 1.0 hold 1.0\n", "is not a number"),
    (corner_text(["slow setup 1.0 hold 1.0", "slow setup 2.0 hold 2.0", "fast setup 1.0 hold 1.0"]),
     "given twice"),
    (corner_text(["slow setup 1.0 hold 1.0", "fast setup 1.0 hold 1.0", "typical setup 1.0 hold 1.0"]),
     "not among"),
    ("", "no time unit"),
])
def test_flow_corner_report_form(text, says):
    with pytest.raises(FlowError, match=says):
        flow_run.parse_corner_slack(text)


@pytest.mark.parametrize("text, says", [
    ('{"detailedroute__route__drc_errors__iter:0": 3}', "drc_errors missing"),
    ('{"detailedroute__route__drc_errors": "0"}', "is not a number"),
    ('{"detailedroute__route__drc_errors": 1.5}', "is not a count"),
    ('{"detailedroute__route__drc_errors": 0', "not JSON"),
])
def test_flow_route_report_garbled_fails(text, says):
    with pytest.raises(FlowError, match=says):
        flow_run.parse_route_violations(text)


def test_flow_metrics_must_agree_with_corners(tmp_path):
    report = (CASES / "flow_6_report.json").read_text().replace('"finish__timing__hold__ws": 19.311',
                                                                '"finish__timing__hold__ws": 12.0')
    work_home = lay_out_run(tmp_path, report=report)
    with pytest.raises(FlowError, match="worst hold slack"):
        flow_run.figures(work_home)


def test_flow_metrics_key_missing_fails(tmp_path):
    report = '{"finish__timing__setup__ws": 533.319}'
    work_home = lay_out_run(tmp_path, report=report)
    with pytest.raises(FlowError, match="finish__timing__hold__ws missing"):
        flow_run.figures(work_home)


def test_flow_no_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow_run.run_flow(tmp_path / "orfs", 1)
