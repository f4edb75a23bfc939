"""Report reading of the flow bench against known answers."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "flow_run"
BENCH = Path(__file__).resolve().parent.parent / "benches" / "flow.py"
GATING = Path("reports") / flow.DESIGN / "6_gating_slack.rpt"


def read_run(folder):
    return subprocess.run([sys.executable, str(BENCH), "--read", str(folder)], capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def test_known_run():
    print("flow: figures of a finished run with a known answer")
    result = read_run(RUN)
    print(result.stdout)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["setup_slack_ns"] == pytest.approx(25.5508)
    assert values["hold_slack_ns"] == pytest.approx(0.0918)
    assert values["route_violations"] == 5
    assert values["gating_slack_slow_ns"] == pytest.approx(0.8888)
    assert values["gating_slack_fast_ns"] == pytest.approx(0.2691)
    assert values["gating_slack_ns"] == pytest.approx(0.2691)


def test_worst_corner_in_both_orders():
    print("flow: worst setup and hold over two corners, in both row orders")
    slow_first = flow.corner_slack(RUN / "reports" / flow.DESIGN / "6_corner_slack.rpt")
    assert flow.worst_slack(slow_first) == pytest.approx((25.5508, 0.0918))

    fast_first = flow.corner_slack(CASES / "flow_slack_fast_first.rpt")
    assert fast_first["fast"] == pytest.approx((-0.312, 0.25))
    assert flow.worst_slack(fast_first) == pytest.approx((-0.312, -0.04))


@pytest.mark.parametrize("name", ["flow_slack_garbled.rpt", "flow_slack_one_corner.rpt", "no_such_report.rpt"])
def test_bad_slack_report_fails(name):
    print(f"flow: {name} must not be read")
    with pytest.raises(flow.ReportError):
        flow.corner_slack(CASES / name)


@pytest.mark.parametrize("name", ["flow_route_garbled.json", "flow_route_truncated.json", "no_such_metrics.json"])
def test_bad_route_metrics_fail(name):
    print(f"flow: {name} must not be read")
    with pytest.raises(flow.ReportError):
        flow.route_violations(CASES / name)


def test_missing_run_fails():
    print("flow: a run without reports prints no figure and fails")
    result = read_run(CASES / "no_such_run")
    print(result.stdout)
    assert result.returncode != 0
    assert not figures(result.stdout)


def test_gating_report_read():
    print("flow: comparator clock gate slack of a finished run with a known answer")
    slacks = flow.corner_slack(RUN / GATING)
    assert slacks["slow"] == pytest.approx((48.5535, 0.8888))
    assert slacks["fast"] == pytest.approx((49.3824, 0.2691))


def test_worst_gating_corner_in_both_orders():
    print("flow: worst comparator clock gate slack over two corners, in both row orders")
    slow_first, worst = flow.gating_slack(flow.corner_slack(RUN / GATING))
    assert slow_first == pytest.approx({"slow": 0.8888, "fast": 0.2691})
    assert worst == pytest.approx(0.2691)

    fast_first, worst = flow.gating_slack(flow.corner_slack(CASES / "flow_gating_fast_first.rpt"))
    assert fast_first == pytest.approx({"fast": -0.03, "slow": 0.12})
    assert worst == pytest.approx(-0.03)


@pytest.mark.parametrize("name", ["flow_gating_garbled.rpt", "no_such_report.rpt"])
def test_bad_gating_report_fails(name, tmp_path):
    print(f"flow: a run with {name} as its gating report prints no figure and fails")
    with pytest.raises(flow.ReportError):
        flow.corner_slack(CASES / name)

    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / GATING).unlink()
    if (CASES / name).is_file():
        shutil.copy(CASES / name, run / GATING)
    result = read_run(run)
    print(result.stdout)
    assert result.returncode != 0
    assert not figures(result.stdout)
