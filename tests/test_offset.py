import numpy as np
import pytest

from volleyrx.decisions import count_errors, trip_point
from volleyrx.patterns import prbs7
from waves import CLK0, PERIOD, STEP, VDD, record, steps
from test_cli import figures, run


def staircase(offset, first=-4e-3, step=0.25e-3, count=32, latency=2, invert=False, missing=()):
    """A chain whose decision is 1 when the input plus its offset is positive."""
    levels = [first + step * index for index in range(count)]
    bits = [int(level + offset > 0) ^ invert for level in levels]
    time, clk, dout = record(bits, latency=latency, missing=missing)
    changes = [(CLK0 + index * PERIOD - PERIOD / 4, level) for index, level in enumerate(levels)]
    vin = np.interp(time, *steps(levels[0], changes, time[-1]))
    return time, clk, dout, vin


def write(path, columns):
    with open(path, "w") as handle:
        handle.write("time v(clk) v(dout) vin\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")


@pytest.mark.parametrize("offset", [1.1e-3, -2.35e-3, 0.0])
def test_trip_known_answer(offset):
    trip = trip_point(*staircase(offset), VDD)
    assert trip == pytest.approx(-offset, abs=0.125e-3 + 1e-9)


def test_trip_sign():
    assert trip_point(*staircase(1.1e-3), VDD) < 0
    assert trip_point(*staircase(-1.1e-3), VDD) > 0


def test_trip_inverted_decisions_fail():
    assert trip_point(*staircase(1e-3, invert=True), VDD) is None


def test_trip_out_of_range_fails():
    assert trip_point(*staircase(6e-3), VDD) is None
    assert trip_point(*staircase(-6e-3), VDD) is None


def test_trip_missing_decision_fails():
    assert trip_point(*staircase(1e-3, missing={5}), VDD) is None


def test_trip_wrong_latency_is_off():
    columns = staircase(1.1e-3)
    assert trip_point(*columns, VDD) == pytest.approx(-1.1e-3, abs=0.13e-3)
    assert abs(trip_point(*columns, VDD, latency=3) + 1.1e-3) > 0.2e-3


def test_errors_start_skips_early_rises():
    bits = prbs7()
    time, clk, dout = record([0, 0, 0] + bits)
    assert count_errors(time, clk, dout, bits, VDD, start=CLK0 + 2.5 * PERIOD)[1] == 0
    assert count_errors(time, clk, dout, bits, VDD)[1] > 0


@pytest.mark.parametrize("first, second", [(1.1e-3, -2.35e-3), (-2.35e-3, 1.1e-3)])
def test_offset_command_takes_larger_magnitude(tmp_path, first, second):
    paths = [tmp_path / "fast.txt", tmp_path / "slow.txt"]
    write(paths[0], staircase(first))
    write(paths[1], staircase(second))
    result = run("offset", *paths, "--names", "fast_mv", "slow_mv", "--vdd", VDD, "--start", 0, 0)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["input_mv"] == pytest.approx(2.35, abs=0.13)
    assert values["fast_mv"] == pytest.approx(-first * 1e3, abs=0.13)


def test_offset_command_failing_value(tmp_path):
    path = tmp_path / "fast.txt"
    write(path, staircase(9e-3))
    result = run("offset", path, "--names", "fast_mv", "--vdd", VDD, "--start", 0)
    assert figures(result.stdout)["input_mv"] == 99


def test_offset_command_needs_input_column(tmp_path):
    path = tmp_path / "fast.txt"
    time, clk, dout, _ = staircase(0.0)
    with open(path, "w") as handle:
        handle.write("time v(clk) v(dout)\n")
        for row in zip(time, clk, dout):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")
    result = run("offset", path, "--names", "fast_mv", "--vdd", VDD, "--start", 0)
    assert result.returncode == 1
    assert "vin" in result.stderr


def test_offset_command_needs_a_start_for_each_record(tmp_path):
    path = tmp_path / "fast.txt"
    write(path, staircase(0.0))
    result = run("offset", path, path, "--names", "fast_mv", "slow_mv", "--vdd", VDD, "--start", 0)
    assert result.returncode == 1
