"""Report reading of the flow bench against known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "flow_run"
BENCH = Path(__file__).resolve().parent.parent / "benches" / "flow.py"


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
