import numpy as np

HIGH = 0.7
LOW = 0.3
WAKE_DECISIONS = 8
WAKE_FAIL = 1e9


def crossings(time, wave, level, rising=True):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    before, after = wave[:-1], wave[1:]
    if rising:
        hits = np.nonzero((before < level) & (after >= level))[0]
    else:
        hits = np.nonzero((before >= level) & (after < level))[0]
    fraction = (level - before[hits]) / (after[hits] - before[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def decide(time, dout, instants, vdd):
    values = np.interp(instants, time, dout)
    return [1 if value > HIGH * vdd else 0 if value < LOW * vdd else None
            for value in values]


def read_decisions(time, clk, dout, vdd, start=0.0, at="rise"):
    """Clock rises from start, and the decision at each, or at the fall before it."""
    rises = crossings(time, clk, vdd / 2)
    rises = rises[rises >= start]
    if at == "rise":
        return rises, decide(time, dout, rises, vdd)
    if at != "fall":
        raise ValueError(f"decisions are read at a rise or a fall, not {at}")
    falls = crossings(time, clk, vdd / 2, rising=False)
    before = np.searchsorted(falls, rises) - 1
    if rises.size and before[0] < 0:
        rises, before = rises[1:], before[1:]
    return rises, decide(time, dout, falls[before], vdd)


def count_errors(time, clk, dout, bits, vdd, latency=2, start=0.0):
    rises, decisions = read_decisions(time, clk, dout, vdd, start)
    picked = [decisions[index + latency] if index + latency < len(rises) else None
              for index in range(len(bits))]
    errors = sum(1 for bit, decision in zip(bits, picked) if decision != bit)
    return picked, errors


def wake_ns(time, clk, dout, ready, bits, vdd, en_time, latency=2, needed=WAKE_DECISIONS):
    """EN to the rise of READY, or WAKE_FAIL unless every decision under READY is right.

    The record must hold at least `needed` decisions under READY, each one right.
    """
    rises, decisions = read_decisions(time, clk, dout, vdd)
    flags = decide(time, ready, rises, vdd)
    if any(flag != 0 for rise, flag in zip(rises, flags) if rise < en_time):
        return WAKE_FAIL

    # bits whose own rise follows EN and whose decision is in the record
    judged = [index for index in range(len(bits))
              if index + latency < len(rises) and rises[index] > en_time]
    if any(flags[index + latency] is None for index in judged):
        return WAKE_FAIL
    under = [index for index in judged if flags[index + latency] == 1]
    if len(under) < needed or under != judged[judged.index(under[0]):]:
        return WAKE_FAIL
    if any(decisions[index + latency] != bits[index] for index in under):
        return WAKE_FAIL

    ready_rises = crossings(time, ready, vdd / 2)
    ready_rises = ready_rises[ready_rises > en_time]
    if ready_rises.size == 0:
        return WAKE_FAIL
    return (ready_rises[0] - en_time) * 1e9


def format_decisions(decisions):
    return "".join("x" if decision is None else str(decision) for decision in decisions)


def trip_point(time, clk, dout, vin, vdd, latency=2, start=0.0, at="rise"):
    """The input at which the decisions of a rising staircase change from 0 to 1, or None.

    The input of bit k is read a quarter period after its rise, inside its S1 window.
    """
    rises, decisions = read_decisions(time, clk, dout, vdd, start, at)
    if len(rises) < latency + 2:
        return None
    period = np.median(np.diff(rises))
    levels = np.interp(rises + period / 4, time, vin)
    pairs = [(levels[index], decisions[index + latency]) for index in range(len(rises) - latency)]
    if any(decision is None for _, decision in pairs):
        return None

    # the last zero and the first one after it must bound one change
    ones = [index for index, (_, decision) in enumerate(pairs) if decision == 1]
    zeros = [index for index, (_, decision) in enumerate(pairs) if decision == 0]
    if not ones or not zeros or max(zeros) > min(ones):
        return None
    return (pairs[max(zeros)][0] + pairs[min(ones)][0]) / 2


def search_trip(probes, decisions):
    """The input at which the decisions of a search change from 0 to 1, or None.

    Every probe decided 0 must lie below every probe decided 1; a probe whose decision was
    neither (0.5 in the deck's table) voids the search, as does a search that never saw both.
    """
    if len(probes) != len(decisions) or not probes:
        return None
    if any(decision not in (0, 1) for decision in decisions):
        return None
    zeros = [probe for probe, decision in zip(probes, decisions) if decision == 0]
    ones = [probe for probe, decision in zip(probes, decisions) if decision == 1]
    if not zeros or not ones or max(zeros) >= min(ones):
        return None
    return (max(zeros) + min(ones)) / 2


def drift(values):
    """The largest relative distance of a settling quantity's readings from its last one."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values[-1] == 0 or not np.all(np.isfinite(values)):
        return np.inf
    return float(np.max(np.abs(values / values[-1] - 1)))
