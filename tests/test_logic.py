import os
import subprocess
import sys
from pathlib import Path

import pytest

from volleyrx import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def run(*words, env=None):
    return subprocess.run([sys.executable, "-m", "volleyrx", *map(str, words)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


# summary lines

def test_summary_reads_counts():
    text = "fail at 3 ns: ready 1\nchecks = 12\nfailures = 2\n"
    assert logic.summary(text, ("checks", "failures"), "bench") == {"checks": 12, "failures": 2}


def test_summary_without_its_line_fails():
    with pytest.raises(ValueError, match="no failures line"):
        logic.summary("checks = 12\n", ("checks", "failures"), "bench")


def test_summary_with_a_value_that_is_not_a_count_fails():
    with pytest.raises(ValueError, match="not a count"):
        logic.summary("checks = 12\nfailures = x\n", ("checks", "failures"), "bench")


def test_summary_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        logic.summary("failures = 0\nfailures = 1\n", ("failures",), "bench")


# simulations of small cases

def test_simulate_reads_the_summary(tmp_path):
    values = logic.simulate(tmp_path, "clean", "clean_bench", [CASES / "logic_clean.sv"],
                            logic.BENCH_FIGURES)
    assert values == {"sessions": 1, "checks": 4, "decisions": 2, "failures": 3}


def test_compile_error_fails(tmp_path):
    with pytest.raises(ValueError, match="iverilog failed"):
        logic.simulate(tmp_path, "broken", "broken_bench", [CASES / "logic_broken.sv"],
                       logic.BENCH_FIGURES)


def test_output_without_summary_fails(tmp_path):
    with pytest.raises(ValueError, match="no failures line"):
        logic.simulate(tmp_path, "short", "no_summary_bench", [CASES / "logic_no_summary.sv"],
                       logic.BENCH_FIGURES)


def test_bench_that_stops_after_its_summary_fails(tmp_path):
    with pytest.raises(ValueError, match="vvp exited"):
        logic.simulate(tmp_path, "fatal", "fatal_bench", [CASES / "logic_fatal.sv"],
                       logic.BENCH_FIGURES)


def test_missing_top_fails(tmp_path):
    with pytest.raises(ValueError, match="iverilog failed"):
        logic.simulate(tmp_path, "clean", "absent_bench", [CASES / "logic_clean.sv"],
                       logic.BENCH_FIGURES)


def test_run_with_a_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BENCH", CASES / "logic_broken.sv")
    with pytest.raises(ValueError, match="logic_bench: iverilog failed"):
        logic.run(tmp_path)


# command

def test_command_with_missing_netlist_fails(tmp_path):
    result = run("logic", "--dir", tmp_path, "--netlist", tmp_path / "nokit.v")
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "nokit.v is missing" in result.stderr


def test_command_without_kit_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = run("logic", "--dir", tmp_path, env=env)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "PDK_ROOT" in result.stderr
