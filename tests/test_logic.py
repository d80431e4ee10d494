import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture
def in_project(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(logic, "WORK", str(tmp_path))


# PARSING

def test_parse_reads_cases_and_failures_apart():
    text = "FAIL code 5: code 0000100, expected 0000101\ncases = 1049\nfailures = 3\n$finish called\n"
    assert logic.parse(text) == {"cases": 1049, "failures": 3}


def test_parse_takes_either_order():
    assert logic.parse("failures = 12\ncases = 40\n") == {"cases": 40, "failures": 12}


def test_parse_fails_without_a_failures_line():
    with pytest.raises(logic.BenchError):
        logic.parse("cases = 1049\n")


def test_parse_fails_on_an_empty_output():
    with pytest.raises(logic.BenchError):
        logic.parse("")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures ="])
def test_parse_fails_on_a_garbled_figure(line):
    with pytest.raises(logic.BenchError):
        logic.parse(f"cases = 10\n{line}\n")


def test_parse_fails_on_a_figure_printed_twice():
    with pytest.raises(logic.BenchError):
        logic.parse("cases = 10\nfailures = 0\nfailures = 0\n")


def test_parse_fails_when_nothing_was_checked():
    with pytest.raises(logic.BenchError):
        logic.parse("cases = 0\nfailures = 0\n")


# RUNS

def test_rtl_bench_passes(in_project, capsys):
    assert logic.main(["--rtl"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "rtl_failures = 0" in printed
    assert "rtl_cases = 1049" in printed


def test_missing_netlist_fails(in_project, capsys):
    assert logic.main(["--netlist", os.path.join(CASES, "no_such_netlist.v")]) == 1
    assert "_failures" not in capsys.readouterr().out


def test_netlist_that_does_not_compile_fails(in_project, capsys):
    assert logic.main(["--netlist", os.path.join(CASES, "trim_sar_broken.v")]) == 1
    assert "_failures" not in capsys.readouterr().out


def test_bench_without_a_failures_line_fails(in_project, monkeypatch):
    monkeypatch.setattr(logic, "BENCH", os.path.join(CASES, "trim_sar_silent_tb.sv"))
    with pytest.raises(logic.BenchError):
        logic.run("rtl", [])


def test_bench_that_stops_fails(in_project, monkeypatch, capsys):
    monkeypatch.setattr(logic, "BENCH", os.path.join(CASES, "trim_sar_fatal_tb.sv"))
    with pytest.raises(logic.BenchError):
        logic.run("rtl", [])
    assert "rtl_failures" not in capsys.readouterr().out
