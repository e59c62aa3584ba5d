import pytest

from volleyrx.decisions import count_errors, search_trip
from volleyrx.patterns import prbs7
from waves import CLK0, PERIOD, VDD, record
from test_cli import figures, run


def search(offset, count=7, span=12e-3, invert=False, undecided=()):
    """The deck's binary search on a chain whose decision is 1 when input plus offset is positive."""
    low, high, probe = -span, span, 0.0
    probes, decisions = [], []
    for index in range(count):
        decision = int(probe + offset > 0) ^ invert
        probes.append(probe)
        decisions.append(0.5 if index in undecided else decision)
        if decision:
            high = probe
        else:
            low = probe
        probe = (low + high) / 2
    return probes, decisions


def write(path, probes, decisions):
    with open(path, "w") as handle:
        handle.write("                                Constant values\n")
        handle.write("-" * 80 + "\n")
        handle.write("Index   probes          decisions       \n")
        handle.write("-" * 80 + "\n")
        for index, (probe, decision) in enumerate(zip(probes, decisions)):
            handle.write(f"{index}\t{probe:.10e}\t{decision:.10e}\t\n")


@pytest.mark.parametrize("offset", [1.1e-3, -2.35e-3, 0.03e-3, 7.7e-3])
def test_trip_known_answer(offset):
    assert search_trip(*search(offset)) == pytest.approx(-offset, abs=0.094e-3)


def test_trip_sign():
    assert search_trip(*search(1.1e-3)) < 0
    assert search_trip(*search(-1.1e-3)) > 0


def test_trip_order_of_probes_does_not_matter():
    probes, decisions = search(-2.35e-3)
    assert search_trip(probes[::-1], decisions[::-1]) == search_trip(probes, decisions)


def test_trip_inverted_decisions_fail():
    assert search_trip(*search(1e-3, invert=True)) is None


def test_trip_out_of_range_fails():
    assert search_trip(*search(13e-3)) is None
    assert search_trip(*search(-13e-3)) is None


def test_trip_undecided_probe_fails():
    assert search_trip(*search(1e-3, undecided={3})) is None


def test_trip_mismatched_lengths_fail():
    probes, decisions = search(1e-3)
    assert search_trip(probes, decisions[:-1]) is None
    assert search_trip([], []) is None


def test_errors_start_skips_early_rises():
    bits = prbs7()
    time, clk, dout = record([0, 0, 0] + bits)
    assert count_errors(time, clk, dout, bits, VDD, start=CLK0 + 2.5 * PERIOD)[1] == 0
    assert count_errors(time, clk, dout, bits, VDD)[1] > 0


@pytest.mark.parametrize("first, second", [(1.1e-3, -2.35e-3), (-2.35e-3, 1.1e-3)])
def test_offset_command_takes_larger_magnitude(tmp_path, first, second):
    paths = [tmp_path / "fast.txt", tmp_path / "slow.txt"]
    write(paths[0], *search(first))
    write(paths[1], *search(second))
    result = run("offset", *paths, "--names", "fast_mv", "slow_mv")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["input_mv"] == pytest.approx(2.35, abs=0.094)
    assert values["fast_mv"] == pytest.approx(-first * 1e3, abs=0.094)
    assert values["slow_mv"] == pytest.approx(-second * 1e3, abs=0.094)


def test_offset_command_failing_value(tmp_path):
    path = tmp_path / "fast.txt"
    write(path, *search(13e-3))
    result = run("offset", path, "--names", "fast_mv")
    assert figures(result.stdout)["input_mv"] == 99


def test_offset_command_garbled_table_fails(tmp_path):
    path = tmp_path / "fast.txt"
    write(path, *search(0.0))
    text = path.read_text().replace("decisions", "decision")
    path.write_text(text)
    result = run("offset", path, "--names", "fast_mv")
    assert result.returncode == 1
    assert "decisions" in result.stderr


def test_offset_command_missing_row_fails(tmp_path):
    path = tmp_path / "fast.txt"
    write(path, *search(0.0))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:5] + lines[6:]))
    result = run("offset", path, "--names", "fast_mv")
    assert result.returncode == 1
    assert "out of order" in result.stderr


def test_offset_command_needs_a_name_for_each_record(tmp_path):
    path = tmp_path / "fast.txt"
    write(path, *search(0.0))
    result = run("offset", path, path, "--names", "fast_mv")
    assert result.returncode == 1
