import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases"

# loaded by path, since the folder flow/ would otherwise shadow the script
spec = importlib.util.spec_from_file_location("flow_script", ROOT / "tools" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

STA_SLOW = (CASES / "flow_sta_slow.txt").read_text()
ROUTE_LOG = (CASES / "flow_route.txt").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()


# timing log

def test_known_slacks_of_the_slow_corner():
    found = flow.slacks(STA_SLOW)
    assert found["setup"] == pytest.approx(2.7081, abs=1e-4)
    assert found["hold"] == pytest.approx(0.6079, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    text = STA_SLOW.replace("setup_slack_ns 2.7081", "setup_slack_ns -0.3150")
    assert flow.slacks(text)["setup"] == pytest.approx(-0.315)


def test_setup_and_hold_are_read_from_their_own_lines_in_either_order():
    lines = ["constraints complete", "hold_slack_ns 0.2500", "setup_slack_ns 5.0000"]
    assert flow.slacks("\n".join(lines)) == {"setup": 5.0, "hold": 0.25}
    assert flow.slacks("\n".join(reversed(lines))) == {"setup": 5.0, "hold": 0.25}


@pytest.mark.parametrize("line, garbled", [
    ("setup_slack_ns 2.7081", "setup_slack_ns 2.70x1"),
    ("setup_slack_ns 2.7081", "setup_slack_ns INF"),
    ("hold_slack_ns 0.6079", "hold_slack_ns 1000000000000000019884624838656.0000"),
    ("hold_slack_ns 0.6079", "hold_slack_ns"),
    ("hold_slack_ns 0.6079", ""),
    ("constraints complete", ""),
])
def test_garbled_or_missing_timing_line_fails(line, garbled):
    assert line in STA_SLOW
    with pytest.raises(flow.FlowError):
        flow.slacks(STA_SLOW.replace(line, garbled))


def test_repeated_slack_line_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks(STA_SLOW + "setup_slack_ns 9.0000\n")


# routing and antenna reports

def test_clean_route_is_read_from_the_last_iteration():
    assert flow.route_drc("", ROUTE_LOG) == 0


def test_iterations_out_of_order_fail():
    first, last = "Number of violations = 53.", "Number of violations = 0."
    swapped = ROUTE_LOG.replace(first, "@").replace(last, first).replace("@", last)
    with pytest.raises(flow.FlowError):
        flow.route_drc("", swapped)


def test_listed_violations_are_counted():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    assert flow.route_drc(DRC_REPORT, log) == 2


def test_report_that_disagrees_with_the_router_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc(DRC_REPORT, ROUTE_LOG)
    with pytest.raises(flow.FlowError):
        flow.route_drc("", ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 1."))


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc("", "[INFO DRT-0194] Start detail routing.\n")


def test_antenna_count():
    assert flow.antenna_violations((CASES / "flow_antennas.txt").read_text()) == 0
    assert flow.antenna_violations("[INFO ANT-0002] Found 3 net violations.\n") == 3


def test_antenna_log_without_a_count_fails():
    log = (CASES / "flow_antennas.txt").read_text()
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log.replace("Found 0 net violations.", "Found net violations."))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


# size

def test_size_from_final_metrics():
    metrics = '{"finish__design__instance__count__stdcell": 358, "finish__design__die__area": 4746.52}'
    assert flow.design_size(metrics) == (358, 4746.52)


@pytest.mark.parametrize("metrics", ['{"finish__design__die__area": 4746.52}', '{"finish__design__instance', ""])
def test_garbled_metrics_fail(metrics):
    with pytest.raises(flow.FlowError):
        flow.design_size(metrics)


# whole script

def test_script_without_the_flow_prints_no_figure():
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "flow.py")], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "FLOW_HOME" in result.stderr
