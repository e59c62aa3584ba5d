import itertools

import pytest

from volleyrx.patterns import prbs7, slow_pattern, wake_pattern


def longest_run(bits):
    return max(len(list(group)) for _, group in itertools.groupby(bits))


def test_prbs7_counts():
    bits = prbs7()
    assert len(bits) == 127
    assert sum(bits) == 64
    assert set(bits) == {0, 1}


def test_prbs7_first_bits():
    assert "".join(map(str, prbs7()[:14])) == "11111110000001"


def test_prbs7_recurrence():
    # x^7 + x^6 + 1 over one period
    bits = prbs7()
    for index in range(127):
        assert bits[index] == bits[index - 6] ^ bits[index - 7]


def test_prbs7_visits_every_state():
    bits = prbs7() * 2
    states = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(states) == 127
    assert (0,) * 7 not in states


def test_slow_pattern():
    bits = slow_pattern()
    assert len(bits) == 32
    assert sum(bits) == 16
    assert bits[0] == 1
    assert longest_run(bits) == 4
    assert longest_run(bits * 2) == 4


@pytest.mark.parametrize("count", [8, 100, 127, 300])
def test_wake_pattern(count):
    bits = wake_pattern(count)
    assert len(bits) == count
    assert bits[0] == 1
    assert set(bits) == {0, 1}
    assert bits == (prbs7() * 3)[:count]


def test_wake_pattern_too_short():
    with pytest.raises(ValueError):
        wake_pattern(7)
