# Flow figure tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import flow_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def run(capsys, route="flow_route.json", finish="flow_finish_slow.json", slack="flow_slack_slow.rpt"):
    code = flow_figures.main([
        "--route", case(route), "--finish", case(finish),
        "--slack", case(slack), "--corners", "slow fast",
    ])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# known answers
def test_violations_add_drc_and_antenna_nets():
    metrics = flow_figures.read_metrics(case("flow_route.json"))
    assert flow_figures.route_violations(metrics, "flow_route.json") == 5


@pytest.mark.parametrize("slack_case, setup, hold", [
    ("flow_slack_slow.rpt", (12.5, "slow"), (-0.042, "slow")),
    ("flow_slack_fast.rpt", (12.5, "fast"), (0.31, "fast")),
])
def test_worst_slack_at_either_corner(slack_case, setup, hold):
    slack = flow_figures.read_corner_slack(case(slack_case), ["slow", "fast"])
    assert flow_figures.worst_slack(slack, "setup") == setup
    assert flow_figures.worst_slack(slack, "hold") == hold


def test_figures_of_a_run_with_slow_worse(capsys):
    code, out, _ = run(capsys)
    assert code == 0
    assert out.splitlines() == ["violations = 5", "setup_slack_ns = 12.5", "hold_slack_ns = -0.042"]


def test_figures_of_a_run_with_fast_worse(capsys):
    code, out, _ = run(capsys, finish="flow_finish_fast.json", slack="flow_slack_fast.rpt")
    assert code == 0
    assert out.splitlines() == ["violations = 5", "setup_slack_ns = 12.5", "hold_slack_ns = 0.31"]


# broken inputs
@pytest.mark.parametrize("inputs, message", [
    ({"route": "flow_route_missing.json"}, "no detailedroute__antenna__violating__nets"),
    ({"route": "flow_route_garbled.json"}, "not JSON"),
    ({"route": "flow_no_such_file.json"}, "cannot read metrics"),
    ({"slack": "flow_slack_missing.rpt", "finish": "flow_finish_fast.json"}, "no hold slack at corner fast"),
    ({"slack": "flow_slack_garbled.rpt", "finish": "flow_finish_fast.json"}, "'40.25ns' is not a number"),
    ({"slack": "flow_slack_none.rpt", "finish": "flow_finish_fast.json"}, "no hold path at corner slow"),
    ({"finish": "flow_finish_fast.json"}, "differs from finish__timing__hold__ws"),
    ({"finish": "flow_route.json"}, "no finish__timing__setup__ws"),
])
def test_broken_input_fails(capsys, inputs, message):
    code, out, err = run(capsys, **inputs)
    assert code == 1
    assert out == ""
    assert message in err


def test_unknown_corner_fails():
    with pytest.raises(flow_figures.FlowError, match="outside slow: fast"):
        flow_figures.read_corner_slack(case("flow_slack_slow.rpt"), ["slow"])


def test_script_needs_the_flow():
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run(["bash", os.path.join(ROOT, "flow", "flow.sh")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
    assert result.stdout == ""
