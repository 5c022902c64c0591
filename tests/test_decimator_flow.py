import os
import subprocess
import sys
from pathlib import Path

import pytest

from decimator_flow import FlowError, read, slack, violations

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "decimator_flow.py"


def case(name):
    return (CASES / name).read_text()


# slack

def test_slack_is_the_worse_of_setup_and_hold():
    assert slack(case("decimator_timing_slow.log")) == pytest.approx(0.3245)


def test_negative_slack_is_kept():
    assert slack("setup_slack_ns = -1.25\nhold_slack_ns = 0.2\n") == pytest.approx(-1.25)
    assert slack("setup_slack_ns = 40\nhold_slack_ns = -3e-2\n") == pytest.approx(-0.03)


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        slack(case("decimator_timing_garbled.log"))


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns = 41.6\n",
    "setup_slack_ns = 41.6\nhold_slack_ns = 0.3\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = 41.6\nhold_slack_ns = nan\n",
    "setup_slack_ns = 100000000000000001988462483865600.0000\nhold_slack_ns = 0.3\n",
    "[ERROR STA-0164] cannot read file\nsetup_slack_ns = 41.6\nhold_slack_ns = 0.3\n",
])
def test_incomplete_timing_fails(text):
    with pytest.raises(FlowError):
        slack(text)


# routing violations

def test_clean_routing_counts_zero():
    assert violations(case("decimator_route_clean.rpt"), case("decimator_route_clean.log")) == 0


def test_violations_are_counted():
    assert violations(case("decimator_route_dirty.rpt"), case("decimator_route_dirty.log")) == 2


def test_report_and_log_must_agree():
    with pytest.raises(FlowError):
        violations(case("decimator_route_clean.rpt"), case("decimator_route_dirty.log"))


def test_log_without_a_count_fails():
    with pytest.raises(FlowError):
        violations(case("decimator_route_clean.rpt"), "[INFO DRT-0194] Start detail routing.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read(tmp_path / "5_route_drc.rpt")


# the script

def test_flow_without_its_kit_prints_no_figure(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
