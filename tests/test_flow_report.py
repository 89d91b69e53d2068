import json
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

FINISH = {
    "finish__timing__setup__ws": 37.6832,
    "finish__timing__hold__ws": 0.209533,
    "finish__design__instance__area__stdcell": 1989.41,
}
ROUTE = {"detailedroute__route__drc_errors__iter:0": 35, "detailedroute__route__drc_errors": 0}
REPORT_LOG = "read_liberty -corner slow ss.lib\nread_liberty -corner fast ff.lib\nread_db 6_1_fill.odb\n"


def make_run(work, finish=FINISH, route=ROUTE, report_log=REPORT_LOG, odb=True):
    """Lay out the parts of a flow run that the report reads."""
    logs = work / "logs/sky130hd/pa_ctrl/base"
    results = work / "results/sky130hd/pa_ctrl/base"
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    if finish is not None:
        (logs / "6_report.json").write_text(json.dumps(finish))
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.log").write_text(report_log)
    if odb:
        (results / "6_final.odb").write_bytes(b"")
    return work


def report(work):
    return subprocess.run(["bash", "benches/flow.sh", "--report", str(work)], cwd=ROOT,
                          capture_output=True, text=True)


def test_prints_the_four_figures(tmp_path):
    result = report(make_run(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 37.683",
        "hold_slack_ns = 0.210",
        "route_violations = 0",
        "area_um2 = 1989.4",
    ]


def test_negative_slack_and_violations_are_printed(tmp_path):
    finish = dict(FINISH, **{"finish__timing__hold__ws": -0.0421})
    result = report(make_run(tmp_path, finish=finish, route={"detailedroute__route__drc_errors": 3}))
    assert result.returncode == 0, result.stderr
    assert "hold_slack_ns = -0.042" in result.stdout
    assert "route_violations = 3" in result.stdout


@pytest.mark.parametrize("key", list(FINISH))
def test_missing_metric_fails(tmp_path, key):
    finish = {name: value for name, value in FINISH.items() if name != key}
    result = report(make_run(tmp_path, finish=finish))
    assert result.returncode != 0
    assert result.stdout == ""
    assert key in result.stderr


@pytest.mark.parametrize("value", ["N/A", None, True, float("inf")])
def test_value_that_is_not_a_number_fails(tmp_path, value):
    finish = dict(FINISH, **{"finish__timing__setup__ws": value})
    result = report(make_run(tmp_path, finish=finish))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("errors", [2.5, -1])
def test_violations_that_are_not_a_count_fail(tmp_path, errors):
    result = report(make_run(tmp_path, route={"detailedroute__route__drc_errors": errors}))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_route_report_fails(tmp_path):
    result = report(make_run(tmp_path, route=None))
    assert result.returncode != 0
    assert "5_2_route.json" in result.stderr


def test_missing_final_layout_fails(tmp_path):
    result = report(make_run(tmp_path, odb=False))
    assert result.returncode != 0
    assert "6_final.odb" in result.stderr


def test_one_corner_only_fails(tmp_path):
    result = report(make_run(tmp_path, report_log="read_liberty -corner slow ss.lib\n"))
    assert result.returncode != 0
    assert "not slow and fast" in result.stderr


def test_unreadable_json_fails(tmp_path):
    work = make_run(tmp_path)
    (work / "logs/sky130hd/pa_ctrl/base/6_report.json").write_text("{")
    result = report(work)
    assert result.returncode != 0
    assert result.stdout == ""
