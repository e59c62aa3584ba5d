import numpy as np
import pytest

from volleyrx.decisions import WAKE_FAIL, count_errors, crossings, format_decisions, wake_ns
from volleyrx.patterns import prbs7, slow_pattern, wake_pattern
from waves import CLK0, DELAY, PERIOD, VDD, fall_before, ready_wave, record, rise


def shifted(bits, by):
    return [None] * by + bits[:len(bits) - by]


# clean records

@pytest.mark.parametrize("bits", [prbs7(), slow_pattern()])
def test_clean_record_reads_pattern(bits):
    time, clk, dout = record(bits)
    picked, errors = count_errors(time, clk, dout, bits, VDD)
    assert picked == bits
    assert errors == 0


def test_rises_are_interpolated():
    time, clk, _ = record(prbs7())
    rises = crossings(time, clk, VDD / 2)
    expected = CLK0 + PERIOD * np.arange(len(rises))
    assert len(rises) == 130
    assert np.allclose(rises, expected, rtol=0, atol=1e-15)


# swapped edge or sign

def test_falls_at_capture_read_as_missing():
    # dout edges centred on the capturing fall, so a reader on the falls sees vdd/2
    bits = prbs7()
    time, clk, dout = record(bits, delay=0.0)
    assert count_errors(time, clk, dout, bits, VDD) == (bits, 0)
    picked, errors = count_errors(time, VDD - clk, dout, bits, VDD)
    changes = [index for index in range(len(bits) - 1) if bits[index + 1] != bits[index]]
    assert [index for index, value in enumerate(picked) if value is None] == changes
    assert errors == len(changes) == 63


def test_falls_read_one_bit_late():
    # with the clock starting high a fall precedes the first rise
    bits = prbs7()
    time, clk, dout = record(bits, start_high=True)
    assert count_errors(time, clk, dout, bits, VDD) == (bits, 0)
    picked, errors = count_errors(time, VDD - clk, dout, bits, VDD)
    assert picked[1:] == bits[:-1]
    changes = sum(1 for index in range(1, len(bits)) if bits[index] != bits[index - 1])
    assert errors == changes + (picked[0] != bits[0])
    assert errors > 50


def test_inverted_dout_is_all_errors():
    bits = prbs7()
    time, clk, dout = record(bits)
    picked, errors = count_errors(time, clk, VDD - dout, bits, VDD)
    assert picked == [1 - bit for bit in bits]
    assert errors == len(bits)


@pytest.mark.parametrize("latency", [1, 3])
def test_wrong_latency_is_detected(latency):
    bits = prbs7()
    time, clk, dout = record(bits)
    _, errors = count_errors(time, clk, dout, bits, VDD, latency=latency)
    assert errors > 50


# thresholds and missing decisions

def test_single_wrong_and_missing_bits_counted():
    bits = prbs7()
    time, clk, dout = record(bits, wrong={5, 90}, missing={40})
    picked, errors = count_errors(time, clk, dout, bits, VDD)
    assert errors == 3
    assert picked[40] is None
    assert picked[5] == 1 - bits[5] and picked[90] == 1 - bits[90]
    assert format_decisions(picked)[40] == "x"


@pytest.mark.parametrize("fraction, expected", [(0.71, 1), (0.69, None), (0.5, None),
                                                (0.31, None), (0.29, 0)])
def test_decision_thresholds(fraction, expected):
    bits = [1] * 40
    time, clk, _ = record(bits)
    dout = np.full_like(time, fraction * VDD)
    picked, errors = count_errors(time, clk, dout, bits, VDD)
    assert picked == [expected] * 40
    assert errors == (0 if expected == 1 else 40)


def test_dout_at_half_supply_is_all_errors():
    bits = prbs7()
    time, clk, _ = record(bits)
    picked, errors = count_errors(time, clk, np.full_like(time, VDD / 2), bits, VDD)
    assert picked == [None] * len(bits)
    assert errors == len(bits)


def test_truncated_record_counts_missing_bits():
    # keep rises 0 to 100, so bits 0 to 98 are read
    bits = prbs7()
    time, clk, dout = record(bits)
    keep = time <= rise(100) + PERIOD / 4
    picked, errors = count_errors(time[keep], clk[keep], dout[keep], bits, VDD)
    assert picked[:99] == bits[:99]
    assert picked[99:] == [None] * 28
    assert errors == 28


def test_errors_never_below_missing():
    bits = prbs7()
    time, clk, dout = record(bits, missing=set(range(0, 127, 3)))
    picked, errors = count_errors(time, clk, dout, bits, VDD)
    assert errors == picked.count(None) == 43


# wake

EN = CLK0 + 10.5 * PERIOD
READY_BIT = 30


def wake(bits, en=EN, ready_bit=READY_BIT, low_again=None, **faults):
    time, clk, dout = record(bits, **faults)
    ready = ready_wave(time, ready_bit, low_again=low_again)
    return wake_ns(time, clk, dout, ready, bits, VDD, en)


def expected_wake(bit):
    return (fall_before(bit + 2) + DELAY - EN) * 1e9


def test_wake_is_en_to_ready():
    bits = wake_pattern(200)
    assert wake(bits) == pytest.approx(expected_wake(READY_BIT), abs=0.01)


def test_wake_ignores_errors_before_ready():
    bits = wake_pattern(200)
    assert wake(bits, wrong=set(range(READY_BIT))) == pytest.approx(
        expected_wake(READY_BIT), abs=0.01)
    assert wake(bits, missing=set(range(READY_BIT))) == pytest.approx(
        expected_wake(READY_BIT), abs=0.01)


@pytest.mark.parametrize("faults", [{"wrong": {READY_BIT}}, {"wrong": {60}},
                                    {"missing": {199}}, {"wrong": {199}}])
def test_wake_fails_on_any_wrong_decision_under_ready(faults):
    assert wake(wake_pattern(200), **faults) == WAKE_FAIL


def test_wake_fails_when_ready_falls_again():
    assert wake(wake_pattern(200), low_again=120) == WAKE_FAIL


def test_wake_fails_without_ready():
    assert wake(wake_pattern(200), ready_bit=400) == WAKE_FAIL


def test_wake_fails_with_ready_before_en():
    assert wake(wake_pattern(200), ready_bit=5) == WAKE_FAIL


def test_wake_needs_8_decisions_under_ready():
    bits = wake_pattern(200)
    assert wake(bits, ready_bit=200 - 8) == pytest.approx(expected_wake(192), abs=0.01)
    assert wake(bits, ready_bit=200 - 7) == WAKE_FAIL


def test_wake_fails_with_dout_at_half_supply():
    bits = wake_pattern(200)
    time, clk, _ = record(bits)
    dout = np.full_like(time, VDD / 2)
    assert wake_ns(time, clk, dout, ready_wave(time, READY_BIT), bits, VDD, EN) == WAKE_FAIL


def test_wake_fails_with_ready_at_half_supply():
    bits = wake_pattern(200)
    time, clk, dout = record(bits)
    assert wake_ns(time, clk, dout, np.full_like(time, VDD / 2), bits, VDD, EN) == WAKE_FAIL
