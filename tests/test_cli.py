import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from volleyrx.patterns import prbs7, slow_pattern, wake_pattern
from waves import CLK0, DELAY, PERIOD, VDD, fall_before, ready_wave, record, write_record

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def run(*words):
    result = subprocess.run([sys.executable, "-m", "volleyrx", *map(str, words)],
                            cwd=ROOT, capture_output=True, text=True)
    return result


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


# figures

def test_errors_clean(tmp_path):
    path = tmp_path / "chain.txt"
    write_record(path, record(prbs7()), header=("time", "V(CLK)", "v(dout)"))
    result = run("errors", path, "--pattern", "prbs7", "--vdd", VDD, "--name", "errors")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "decisions: " + "".join(map(str, prbs7()))
    assert figures(result.stdout) == {"errors": 0}


def test_errors_with_extra_column(tmp_path):
    path = tmp_path / "chain.txt"
    time, clk, dout = record(slow_pattern(), wrong={3}, missing={20})
    write_record(path, (time, clk, np.full_like(time, VDD), dout),
                 header=("time", "v(clk)", "v(en)", "v(dout)"))
    result = run("errors", path, "--pattern", "slow", "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"errors": 2}
    assert result.stdout.splitlines()[0][len("decisions: ") + 20] == "x"


def test_errors_inverted_dout(tmp_path):
    path = tmp_path / "chain.txt"
    time, clk, dout = record(prbs7())
    write_record(path, (time, clk, VDD - dout))
    result = run("errors", path, "--pattern", "prbs7", "--vdd", VDD)
    assert figures(result.stdout) == {"errors": 127}


def test_errors_truncated_record(tmp_path):
    path = tmp_path / "chain.txt"
    time, clk, dout = record(prbs7())
    keep = time <= CLK0 + 100.25 * PERIOD
    write_record(path, (time[keep], clk[keep], dout[keep]))
    result = run("errors", path, "--pattern", "prbs7", "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"errors": 28}
    assert result.stdout.splitlines()[0].endswith("x" * 28)


def test_errors_dout_at_half_supply(tmp_path):
    path = tmp_path / "chain.txt"
    time, clk, _ = record(prbs7())
    write_record(path, (time, clk, np.full_like(time, VDD / 2)))
    result = run("errors", path, "--pattern", "prbs7", "--vdd", VDD)
    assert figures(result.stdout) == {"errors": 127}
    assert result.stdout.splitlines()[0] == "decisions: " + "x" * 127


WAKE_HEADER = ("time", "v(clk)", "v(dout)", "v(ready)")


def wake_record(bits, ready_bit=30, **faults):
    time, clk, dout = record(bits, **faults)
    return time, clk, dout, ready_wave(time, ready_bit)


def test_wake(tmp_path):
    path = tmp_path / "wake.txt"
    bits = wake_pattern(200)
    en = CLK0 + 10.5 * PERIOD
    write_record(path, wake_record(bits, missing=set(range(25)), wrong={28}), WAKE_HEADER)
    result = run("wake", path, "--pattern", "wake", "--bits", 200, "--vdd", VDD,
                 "--en", en, "--name", "fast_ns")
    assert result.returncode == 0, result.stderr
    value = figures(result.stdout)["fast_ns"]
    assert value == pytest.approx((fall_before(32) + DELAY - en) * 1e9, abs=0.01)


def test_wake_failing_value(tmp_path):
    path = tmp_path / "wake.txt"
    write_record(path, wake_record(wake_pattern(200), wrong={199}), WAKE_HEADER)
    result = run("wake", path, "--pattern", "wake", "--bits", 200, "--vdd", VDD,
                 "--en", CLK0, "--name", "slow_ns")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"slow_ns": 1e9}


def test_wake_decisions_under_ready(tmp_path):
    # a record that ends with four decisions under READY: enough for four, not for the default
    path = tmp_path / "wake.txt"
    bits = wake_pattern(40)
    time, clk, dout, ready = wake_record(bits)
    keep = time <= CLK0 + 35.25 * PERIOD
    write_record(path, (time[keep], clk[keep], dout[keep], ready[keep]), WAKE_HEADER)
    words = ("wake", path, "--pattern", "wake", "--bits", 40, "--vdd", VDD, "--en", CLK0,
             "--name", "fast_ns")
    four = run(*words, "--decisions", 4)
    assert four.returncode == 0, four.stderr
    assert figures(four.stdout)["fast_ns"] < 1e9
    five = run(*words, "--decisions", 5)
    assert figures(five.stdout) == {"fast_ns": 1e9}
    assert figures(run(*words).stdout) == {"fast_ns": 1e9}


def test_wake_needs_ready(tmp_path):
    path = tmp_path / "wake.txt"
    write_record(path, record(wake_pattern(200)))
    result = run("wake", path, "--pattern", "wake", "--bits", 200, "--vdd", VDD,
                 "--en", CLK0, "--name", "fast_ns")
    assert result.returncode != 0
    assert "fast_ns" not in result.stdout


def test_noise():
    result = run("noise", CASES / "pair_white.txt", "--window", 15.625e-9)
    assert result.returncode == 0, result.stderr
    expected = np.sqrt(4 * BOLTZMANN * 300.0 * (2 / 3) / (1e-3 * 15.625e-9)) * 1e6
    assert figures(result.stdout)["input_uv"] == pytest.approx(expected, rel=0.01)
    assert "estimate from .noise" in result.stdout


def test_stimulus(tmp_path):
    path = tmp_path / "stim.inc"
    result = run("stimulus", "--pattern", "wake", "--bits", 300, "--period", 31.25e-9,
                 "--clk0", 20e-9, "--amplitude", 10e-3, "--rise", 0.5e-9, "--out", path)
    assert result.returncode == 0, result.stderr
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* generated by python3 -m volleyrx stimulus --pattern wake")
    assert lines[1] == "VSTIMP stim_p 0 pwl("
    assert sum(line.startswith("VSTIMN stim_n 0 pwl(") for line in lines) == 1


def test_stimulus_wake_needs_bits(tmp_path):
    result = run("stimulus", "--pattern", "wake", "--period", 31.25e-9, "--clk0", 20e-9,
                 "--amplitude", 10e-3, "--rise", 0.5e-9, "--out", tmp_path / "stim.inc")
    assert result.returncode != 0
    assert not (tmp_path / "stim.inc").exists()


# unreadable input

BAD_RECORDS = ["empty.txt", "header_only.txt", "no_dout.txt", "text_row.txt",
               "short_row.txt", "no_header.txt", "nan_row.txt", "does_not_exist.txt"]


@pytest.mark.parametrize("name", BAD_RECORDS)
def test_errors_refuses_bad_record(name):
    result = run("errors", CASES / name, "--pattern", "prbs7", "--vdd", VDD)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "errors =" not in result.stdout


@pytest.mark.parametrize("name", BAD_RECORDS)
def test_wake_refuses_bad_record(name):
    result = run("wake", CASES / name, "--pattern", "wake", "--bits", 200, "--vdd", VDD,
                 "--en", 0, "--name", "fast_ns")
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "fast_ns" not in result.stdout


@pytest.mark.parametrize("name", ["empty.txt", "noise_no_column.txt", "no_dout.txt",
                                  "does_not_exist.txt"])
def test_noise_refuses_bad_file(name):
    result = run("noise", CASES / name, "--window", 15.625e-9)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "input_uv" not in result.stdout


def test_decreasing_time_is_refused(tmp_path):
    path = tmp_path / "chain.txt"
    time, clk, dout = record(prbs7())
    write_record(path, (time[::-1], clk, dout))
    result = run("errors", path, "--pattern", "prbs7", "--vdd", VDD)
    assert result.returncode != 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_wake_takes_worst_record(tmp_path, order):
    bits = wake_pattern(200)
    en = CLK0 + 10.5 * PERIOD
    records = [wake_record(bits, ready_bit=30), wake_record(bits, ready_bit=60)]
    paths = []
    for index in order:
        paths.append(tmp_path / f"wake{index}.txt")
        write_record(paths[-1], records[index], WAKE_HEADER)
    result = run("wake", *paths, "--pattern", "wake", "--bits", 200, "--vdd", VDD,
                 "--en", en, en, "--name", "fast_ns")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["fast_ns"] == pytest.approx(
        (fall_before(62) + DELAY - en) * 1e9, abs=0.01)


def test_wake_needs_an_en_time_for_each_record(tmp_path):
    path = tmp_path / "wake.txt"
    write_record(path, wake_record(wake_pattern(200)), WAKE_HEADER)
    result = run("wake", path, path, "--pattern", "wake", "--bits", 200, "--vdd", VDD,
                 "--en", CLK0, "--name", "fast_ns")
    assert result.returncode == 1
