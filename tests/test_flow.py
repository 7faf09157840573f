import json
import os
import shutil
import subprocess
import sys

import pytest

from csa.measure import MeasurementError
from csa.post import flow, report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "flow")

# the case's slow setup, fast hold, and route errors + antenna nets + KLayout items + slew violations
CASE_FIGURES = {"setup_slack_ns": 12.5, "hold_slack_ns": 0.12, "violations": 3 + 1 + 2 + 1, "route_drc_errors": 3,
                "antenna_nets": 1, "klayout_drc_errors": 2, "drv": 1}


def run_flow(folder):
    return subprocess.run([sys.executable, "-m", "csa.post.flow", str(folder), str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def fails(folder, problem):
    result = run_flow(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert problem in result.stderr, result.stderr


@pytest.fixture
def case(tmp_path):
    return shutil.copytree(CASE, tmp_path / "flow")


def write_slacks(folder, lines):
    (folder / "6_corner_slack.rpt").write_text("".join(line + "\n" for line in lines))


def edit_metrics(path, **changes):
    metrics = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    path.write_text(json.dumps(metrics))


def test_known_answer():
    result = run_flow(CASE)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout == "\n".join(report.format_figures(flow.flow_figures(CASE, CASE))) + "\n"
    assert dict(flow.flow_figures(CASE, CASE)) == pytest.approx(CASE_FIGURES, abs=1e-9)


def test_negative_slack_stays_negative(case):
    write_slacks(case, ["slow setup -0.3500", "slow hold 0.3100", "fast setup 1.2000", "fast hold -0.0400"])
    edit_metrics(case / "6_report.json", finish__timing__setup__ws=-0.35, finish__timing__hold__ws=-0.04)
    figures = dict(flow.flow_figures(case, case))
    assert figures["setup_slack_ns"] == pytest.approx(-0.35)
    assert figures["hold_slack_ns"] == pytest.approx(-0.04)


@pytest.mark.parametrize("slow_first", [True, False])
@pytest.mark.parametrize("setup_slow, setup_fast, hold_slow, hold_fast", [
    (3.0, 5.0, 0.40, 0.20),
    (5.0, 3.0, 0.20, 0.40),
])
def test_worst_of_two_corners(case, slow_first, setup_slow, setup_fast, hold_slow, hold_fast):
    slow = [f"slow setup {setup_slow:.4f}", f"slow hold {hold_slow:.4f}"]
    fast = [f"fast setup {setup_fast:.4f}", f"fast hold {hold_fast:.4f}"]
    write_slacks(case, slow + fast if slow_first else fast + slow)
    edit_metrics(case / "6_report.json", finish__timing__setup__ws=3.0, finish__timing__hold__ws=0.2)
    figures = dict(flow.flow_figures(case, case))
    assert figures["setup_slack_ns"] == pytest.approx(3.0)
    assert figures["hold_slack_ns"] == pytest.approx(0.2)


def test_clean_route_counts_no_violation(case):
    edit_metrics(case / "5_2_route.json", detailedroute__route__drc_errors=0, detailedroute__antenna__violating__nets=0)
    edit_metrics(case / "6_report.json", finish__timing__drv__max_slew=0)
    text = (case / "6_drc.lyrdb").read_text()
    (case / "6_drc.lyrdb").write_text(text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n")
    assert dict(flow.flow_figures(case, case))["violations"] == 0


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "6_corner_slack.rpt", "6_drc.lyrdb"])
def test_missing_file_fails(case, name):
    os.remove(case / name)
    fails(case, name)


@pytest.mark.parametrize("path, key", [
    ("6_report.json", "finish__timing__setup__ws"),
    ("6_report.json", "finish__timing__hold__ws"),
    ("6_report.json", "finish__timing__drv__max_cap"),
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
])
def test_missing_metric_fails(case, path, key):
    edit_metrics(case / path, **{key: None})
    fails(case, key)


@pytest.mark.parametrize("value", ["12.5", None, True, float("nan")])
def test_metric_that_is_no_number_fails(case, value):
    metrics = json.loads((case / "6_report.json").read_text())
    metrics["finish__timing__setup__ws"] = value
    (case / "6_report.json").write_text(json.dumps(metrics))
    fails(case, "finish__timing__setup__ws")


def test_route_count_that_is_no_count_fails(case):
    edit_metrics(case / "5_2_route.json", detailedroute__route__drc_errors=2.5)
    fails(case, "a count is expected")


@pytest.mark.parametrize("lines, problem", [
    (["slow setup 12.5000", "slow hold 0.3100", "fast setup 14.2000"], "no slack for hold at fast"),
    (["slow setup 12.5000", "slow hold", "fast setup 14.2000", "fast hold 0.1200"], "is not 'CORNER CHECK SLACK'"),
    (["slow setup twelve", "slow hold 0.3100", "fast setup 14.2000", "fast hold 0.1200"], "is not a number"),
    (["slow setup 12.5000", "slow hold 0.3100", "fast setup 14.2000", "fast hold 0.1200", "fast hold 0.1300"],
     "given twice"),
    (["slow setup 12.5000", "slow hold 0.3100", "typical setup 14.2000", "fast hold 0.1200"], "typical setup"),
    (["slow setup 12.5000", "slow hold nan", "fast setup 14.2000", "fast hold 0.1200"], "slack is nan"),
])
def test_garbled_corner_report_fails(case, lines, problem):
    write_slacks(case, lines)
    fails(case, problem)


def test_corners_that_disagree_with_the_flow_fail(case):
    edit_metrics(case / "6_report.json", finish__timing__hold__ws=0.31)
    fails(case, "differs from the flow's")


@pytest.mark.parametrize("name, content", [
    ("6_report.json", '{"finish__timing__setup__ws": 12.5,'),
    ("6_report.json", "[12.5, 0.12]"),
    ("5_2_route.json", "detailedroute__route__drc_errors 3"),
    ("6_drc.lyrdb", "<report-database><items><item></items>"),
    ("6_drc.lyrdb", "<?xml version='1.0'?><report-database><categories/></report-database>"),
])
def test_garbled_report_fails(case, name, content):
    (case / name).write_text(content)
    fails(case, name)


def test_wrong_arguments_fail():
    result = subprocess.run([sys.executable, "-m", "csa.post.flow", CASE], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""


def test_worst_slack_raises_on_disagreement():
    slacks = {("slow", "setup"): 1.0, ("fast", "setup"): 2.0, ("slow", "hold"): 0.3, ("fast", "hold"): 0.2}
    assert flow.worst_slack(slacks, "setup", 1.0, "case") == 1.0
    with pytest.raises(MeasurementError):
        flow.worst_slack(slacks, "setup", 2.0, "case")
