"""Tests of the logic bench's reading of the testbench log."""

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "logic")


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py"), *args],
                          capture_output=True, text=True)


def read_case(name, *args):
    return run("--log", os.path.join(CASES, name), *args)


def figures(text):
    return {name: value for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


def test_passing_log():
    result = read_case("pass.log")
    assert result.returncode == 0
    assert figures(result.stdout) == {"failures": "0", "unknown_outputs": "0"}


def test_failing_log_gives_its_counts():
    result = read_case("fail.log")
    assert result.returncode == 0
    assert figures(result.stdout) == {"failures": "17", "unknown_outputs": "104"}
    assert "FAIL power-up: saturated" in result.stderr


def test_require_pass_fails_on_counts():
    result = read_case("fail.log", "--require-pass")
    assert result.returncode == 1
    assert figures(result.stdout) == {"failures": "17", "unknown_outputs": "104"}


def test_missing_line_gives_no_figures():
    for name in ("cut.log", "time_limit.log"):
        result = read_case(name)
        assert result.returncode != 0, name
        assert figures(result.stdout) == {}, name
        assert "no '" in result.stderr, name


def test_garbled_line_gives_no_figures():
    result = read_case("garbled.log")
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "failures = x" in result.stderr
