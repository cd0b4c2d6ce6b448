"""Tests of the flow script's reading of the flow's reports."""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "flow")


def read_case(name):
    return subprocess.run([sys.executable, os.path.join(ROOT, "flow", "run.py"), "--read", os.path.join(CASES, name)],
                          capture_output=True, text=True)


def figures(text):
    return {name: value for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


def test_worse_corner_listed_first_or_second():
    # slow_first: setup worse at slow (first), hold worse at fast (second); fast_first the other way round
    result = read_case("slow_first")
    assert result.returncode == 0
    assert figures(result.stdout) == {"setup_slack_ns": "298.9891", "hold_slack_ns": "0.1459", "violations": "0"}

    result = read_case("fast_first")
    assert result.returncode == 0
    assert figures(result.stdout) == {"setup_slack_ns": "4.2500", "hold_slack_ns": "0.0310", "violations": "3"}


def test_missing_report_gives_no_figures():
    result = read_case("no_report")
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "6_corner_slack.rpt" in result.stderr


def test_garbled_value_gives_no_figures():
    result = read_case("garbled")
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "slow hold 0.42O5" in result.stderr


def test_missing_work_folder_gives_no_figures():
    result = read_case("no_such_run")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_every_input_but_the_clock_has_its_constraints():
    with open(os.path.join(ROOT, "rtl", "cal_sar.sv")) as handle:
        inputs = set(re.findall(r"^\s*input\s+logic\s*(?:\[[^]]*\]\s*)?(\w+)", handle.read(), re.MULTILINE))
    with open(os.path.join(ROOT, "flow", "constraint.sdc")) as handle:
        sdc = handle.read()
    listed = re.search(r"^set inputs \[list (.*?)\]\n", sdc, re.MULTILINE | re.DOTALL)
    assert listed, "constraint.sdc has no 'set inputs' list"
    constrained = set(re.findall(r"get_ports \{?(\w+)", listed[1]))
    assert {"clk", "gain", "code_in"} <= inputs
    assert constrained == inputs - {"clk"}
    assert "[get_ports clk]" in sdc
