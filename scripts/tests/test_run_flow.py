import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402

CASES = ROOT / "tests/cases/flow"


def test_corner_slack_known():
    slack = run_flow.read_corner_slack((CASES / "corner_slack.rpt").read_text())
    assert slack[("slow", "setup")] == pytest.approx(3.8864)
    assert slack[("fast", "hold")] == pytest.approx(0.1010)
    assert len(slack) == 4


def test_corner_slack_negative():
    text = "slow setup -0.25\nslow hold 0.1\nfast setup 2\nfast hold -1.5\n"
    slack = run_flow.read_corner_slack(text)
    assert slack[("slow", "setup")] == -0.25
    assert slack[("fast", "hold")] == -1.5


@pytest.mark.parametrize("text", [
    "slow setup 3.8\nslow hold 0.4\nfast setup 4.2\n",
    "slow setup 3.8\nslow hold 0.4\nfast setup 4.2\nfast hold INF\n",
    "slow setup 3.8\nslow hold 0.4\nfast setup 4.2\nfast hold 0.1\nfast hold 0.2\n",
    "slow setup 3.8\nslow hold 0.4\nfast setup 4.2\ntyp hold 0.1\n",
    "",
])
def test_corner_slack_missing_or_garbled(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_corner_slack(text)


def slack_of(slow_setup, fast_setup, slow_hold, fast_hold):
    return {("slow", "setup"): slow_setup, ("fast", "setup"): fast_setup,
            ("slow", "hold"): slow_hold, ("fast", "hold"): fast_hold}


@pytest.mark.parametrize("slack", [slack_of(1.0, 3.0, 0.2, 0.5), slack_of(3.0, 1.0, 0.5, 0.2)])
def test_worst_either_corner(slack):
    run_flow.check_worst(slack, {"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": 0.2})


@pytest.mark.parametrize("metrics", [
    {"finish__timing__setup__ws": 3.0, "finish__timing__hold__ws": 0.2},
    {"finish__timing__setup__ws": 1.0},
])
def test_worst_disagrees_or_missing(metrics):
    with pytest.raises(run_flow.FlowError):
        run_flow.check_worst(slack_of(1.0, 3.0, 0.2, 0.5), metrics)


def test_route_violations_known():
    assert run_flow.read_route_violations((CASES / "route.log").read_text()) == 0


def test_route_violations_last_iteration():
    done = "[INFO DRT-0198] Complete detail routing.\n"
    rising = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 3.\n"
    falling = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert run_flow.read_route_violations(rising + done) == 3
    assert run_flow.read_route_violations(falling + done) == 0


def test_route_violations_unfinished_or_empty():
    text = (CASES / "route.log").read_text()
    with pytest.raises(run_flow.FlowError):
        run_flow.read_route_violations(text.replace("[INFO DRT-0198] Complete detail routing.", ""))
    with pytest.raises(run_flow.FlowError):
        run_flow.read_route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_text(tmp_path / "6_corner_slack.rpt")
