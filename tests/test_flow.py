# ------------------------------------------------------------------------------
# test_flow.py    report parsing of the ORFS flow bench
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

import flow

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def corners(name):
    return flow.read_corners((CASES / name).read_text())


def metrics(name):
    return flow.read_metrics((CASES / name).read_text(), name)


def run_folder(tmp_path):
    """Lay the case files out as one run of the flow."""
    logs, reports = flow.run_folders(tmp_path)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "corners_setup_worse.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    (reports / "drt_antennas.log").write_text("")
    shutil.copy(CASES / "final_metrics.json", logs / "6_report.json")
    shutil.copy(CASES / "route_metrics.json", logs / "5_2_route.json")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    return logs, reports


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_known_slack():
    table = corners("corners_setup_worse.rpt")
    assert flow.corner_slack(table, "slow") == pytest.approx(-1.25, abs=1e-9)
    assert flow.corner_slack(table, "fast") == pytest.approx(0.05, abs=1e-9)


def test_worst_setup_then_hold():
    table = corners("corners_setup_worse.rpt")
    assert table["slow"]["setup"] < table["slow"]["hold"]
    assert flow.corner_slack(table, "slow") == table["slow"]["setup"]


def test_worst_hold_then_setup():
    table = corners("corners_hold_worse.rpt")
    assert table["slow"]["hold"] < table["slow"]["setup"]
    assert flow.corner_slack(table, "slow") == pytest.approx(-0.42, abs=1e-9)
    assert flow.corner_slack(table, "fast") == pytest.approx(-0.07, abs=1e-9)


@pytest.mark.parametrize("name", ["corners_garbled.rpt", "corners_untimed.rpt",
                                  "corners_short.rpt"])
def test_bad_table_fails(name):
    with pytest.raises(flow.BenchError):
        corners(name)


def test_table_agrees_with_flow():
    flow.check_worst(corners("corners_setup_worse.rpt"), metrics("final_metrics.json"))
    with pytest.raises(flow.BenchError):
        flow.check_worst(corners("corners_hold_worse.rpt"), metrics("final_metrics.json"))


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_route_counts():
    route = metrics("route_metrics.json")
    assert flow.drc_count(route, (CASES / "route_drc.rpt").read_text()) == 2
    assert flow.antenna_count(route, (CASES / "route.log").read_text()) == 1


def test_route_count_mismatch_fails():
    route = metrics("route_metrics.json")
    with pytest.raises(flow.BenchError):
        flow.drc_count(route, "")
    with pytest.raises(flow.BenchError):
        flow.antenna_count(route, "Design area 5274 um^2 56% utilization.\n")


def test_truncated_metrics_fail():
    with pytest.raises(flow.BenchError):
        metrics("route_metrics_truncated.json")


def test_count_not_number_fails():
    route = metrics("route_metrics.json")
    route["detailedroute__route__drc_errors"] = "2"
    with pytest.raises(flow.BenchError):
        flow.drc_count(route, (CASES / "route_drc.rpt").read_text())


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def test_run_figures(tmp_path):
    run_folder(tmp_path)
    figures = flow.read_figures(tmp_path)
    assert figures == {"slack_slow_ns": pytest.approx(-1.25, abs=1e-9),
                       "slack_fast_ns": pytest.approx(0.05, abs=1e-9),
                       "drc_violations": 2,
                       "antenna_violations": 1}


@pytest.mark.parametrize("name", ["6_corners.rpt", "5_route_drc.rpt", "drt_antennas.log"])
def test_missing_report_fails(tmp_path, name):
    _, reports = run_folder(tmp_path)
    (reports / name).unlink()
    with pytest.raises(flow.BenchError, match="missing report"):
        flow.read_figures(tmp_path)


def test_garbled_report_fails(tmp_path):
    _, reports = run_folder(tmp_path)
    shutil.copy(CASES / "corners_garbled.rpt", reports / "6_corners.rpt")
    with pytest.raises(flow.BenchError, match="not a number"):
        flow.read_figures(tmp_path)


def test_stale_report_fails(tmp_path):
    run_folder(tmp_path)
    with pytest.raises(flow.BenchError, match="older"):
        flow.read_figures(tmp_path, since=4e9)


def test_main_prints_four_figures(tmp_path, capsys):
    run_folder(tmp_path)
    assert flow.main(["--reuse", "--work", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["slack_slow_ns = -1.2500", "slack_fast_ns = 0.0500",
                     "drc_violations = 2", "antenna_violations = 1"]


def test_main_fails_on_missing_run(tmp_path, capsys):
    assert flow.main(["--reuse", "--work", str(tmp_path)]) != 0
    assert "error:" in capsys.readouterr().err
