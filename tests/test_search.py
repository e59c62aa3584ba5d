import pytest

from volleyrx.decisions import drift, search_trip
from test_cli import figures, run


def search(offset, count=8, span=12e-3, invert=False, undecided=()):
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


def write(path, probes, decisions, bias=None):
    bias = [0.3075] * len(probes) if bias is None else bias
    with open(path, "w") as handle:
        handle.write("                                Constant values\n")
        handle.write("-" * 80 + "\n")
        handle.write("Index   probes          decisions       bias            \n")
        handle.write("-" * 80 + "\n")
        for index, row in enumerate(zip(probes, decisions, bias)):
            handle.write(f"{index}\t" + "".join(f"{value:.10e}\t" for value in row) + "\n")


@pytest.mark.parametrize("offset", [1.1e-3, -2.35e-3, 0.03e-3, 7.7e-3])
def test_trip_known_answer(offset):
    assert search_trip(*search(offset)) == pytest.approx(-offset, abs=0.047e-3)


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



@pytest.mark.parametrize("fast, slow", [(1.1e-3, -2.35e-3), (-0.3e-3, 0.2e-3)])
def test_search_command_gives_each_mode(tmp_path, fast, slow):
    paths = [tmp_path / "fast.txt", tmp_path / "slow.txt"]
    write(paths[0], *search(fast))
    write(paths[1], *search(slow))
    result = run("search", *paths, "--names", "fast_mv", "slow_mv")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["fast_mv"] == pytest.approx(-fast * 1e3, abs=0.047)
    assert values["slow_mv"] == pytest.approx(-slow * 1e3, abs=0.047)
    assert "input_mv" not in values


def test_search_command_failing_value(tmp_path):
    path = tmp_path / "fast.txt"
    write(path, *search(13e-3))
    result = run("search", path, "--names", "fast_mv")
    assert figures(result.stdout)["fast_mv"] == 99


def test_search_command_garbled_table_fails(tmp_path):
    path = tmp_path / "fast.txt"
    write(path, *search(0.0))
    text = path.read_text().replace("decisions", "decision")
    path.write_text(text)
    result = run("search", path, "--names", "fast_mv")
    assert result.returncode == 1
    assert "decisions" in result.stderr


def test_search_command_missing_row_fails(tmp_path):
    path = tmp_path / "fast.txt"
    write(path, *search(0.0))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:5] + lines[6:]))
    result = run("search", path, "--names", "fast_mv")
    assert result.returncode == 1
    assert "out of order" in result.stderr


def test_search_command_needs_a_name_for_each_record(tmp_path):
    path = tmp_path / "fast.txt"
    write(path, *search(0.0))
    result = run("search", path, path, "--names", "fast_mv")
    assert result.returncode == 1


def test_drift_of_settled_readings():
    assert drift([0.3, 0.3, 0.3]) == 0
    assert drift([0.297, 0.2985, 0.3]) == pytest.approx(0.01)


def test_drift_of_unreadable_readings_is_infinite():
    assert drift([]) == float("inf")
    assert drift([0.3, 0.0]) == float("inf")
    assert drift([0.3, float("nan"), 0.3]) == float("inf")


def test_search_command_unsettled_bias_fails(tmp_path):
    path = tmp_path / "fast.txt"
    probes, decisions = search(1.1e-3)
    bias = [0.26 + 0.0075 * index for index in range(len(probes))]
    write(path, probes, decisions, bias)
    result = run("search", path, "--names", "fast_mv")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["fast_mv"] == 99
    assert "drift" in result.stdout


def test_search_command_bias_within_drift_passes(tmp_path):
    path = tmp_path / "fast.txt"
    probes, decisions = search(1.1e-3)
    bias = [0.3055, 0.3062, 0.3066, 0.307, 0.3072, 0.3074, 0.3075, 0.3075]
    write(path, probes, decisions, bias)
    result = run("search", path, "--names", "fast_mv")
    assert figures(result.stdout)["fast_mv"] == pytest.approx(-1.1, abs=0.047)
