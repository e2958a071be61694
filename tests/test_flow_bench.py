import os
import subprocess
import sys

import pytest

from bench import flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def corner_report(setup, hold):
    return ("design cells 2035 area_um2 19234.7\ncorner slow\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


def route_log():
    with open(os.path.join(CASES, "flow_route.log")) as handle:
        return handle.read()


# SLACK

def test_known_report():
    assert flow.parse_slack(corner_report("1.2345", "0.0879")) == (1.2345, 0.0879)


def test_negative_slack_keeps_its_sign():
    assert flow.parse_slack(corner_report("-4.9478", "0.2555")) == (-4.9478, 0.2555)


def test_worst_of_corners_in_both_orders():
    first = {"slow": corner_report("0.50", "0.30"), "fast": corner_report("7.00", "0.08")}
    second = {"slow": corner_report("7.00", "0.08"), "fast": corner_report("0.50", "0.30")}
    for reports in (first, second):
        setup, hold, _ = flow.worst_slack(reports)
        assert setup == 0.5
        assert hold == 0.08


def test_missing_hold_line():
    with pytest.raises(flow.FlowError):
        flow.parse_slack("worst slack max 1.0\n")


def test_garbled_slack():
    with pytest.raises(flow.FlowError):
        flow.parse_slack(corner_report("1.0", "0.1x"))


def test_unconstrained_slack():
    with pytest.raises(flow.FlowError):
        flow.parse_slack(corner_report("1e+30", "0.1"))


def test_repeated_slack_line():
    with pytest.raises(flow.FlowError):
        flow.parse_slack(corner_report("1.0", "0.1") + "worst slack max 2.0\n")


def test_missing_corner():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({"slow": corner_report("1.0", "0.1")})


def test_empty_report():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({"slow": corner_report("1.0", "0.1"), "fast": ""})


def test_unconstrained_endpoint():
    report = "Warning: There is 1 unconstrained endpoint.\n  vco_en\n" + corner_report("1.0", "0.1")
    with pytest.raises(flow.FlowError):
        flow.worst_slack({"slow": corner_report("1.0", "0.1"), "fast": report})


# ROUTE

def test_known_route_log():
    assert flow.parse_route_violations(route_log()) == 0


def test_count_after_last_iteration():
    text = route_log().replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow.parse_route_violations(text) == 3


def test_route_log_cut_short():
    text = route_log().split("[INFO DRT-0198]")[0]
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(text)


def test_garbled_violation_count():
    text = route_log().replace("Number of violations = 0.", "Number of violations = none.")
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(text)


def test_missing_violation_count():
    text = "\n".join(line for line in route_log().splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(text)


# CELLS

def test_known_cells():
    assert flow.parse_cells(corner_report("1.0", "0.1")) == (2035, 19234.7)


def test_missing_cells():
    with pytest.raises(flow.FlowError):
        flow.parse_cells("corner slow\n")


# BENCH

def test_bench_without_routed_result_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_NETLIST="none", SIGNOFF_HEADER="none")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "flow.py"), "--reuse",
                             "--folder", str(tmp_path)], capture_output=True, text=True, env=env, timeout=120)
    assert result.returncode != 0
    assert "slack" not in result.stdout
    assert "route_violations" not in result.stdout
