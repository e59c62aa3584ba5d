import numpy as np

VDD = 1.2
PERIOD = 32e-9
CLK0 = 24e-9
EDGE = 1e-9
DELAY = 2e-9
STEP = 0.25e-9


def steps(initial, changes, end):
    times, values = [0.0], [initial]
    for time, value in changes:
        times += [time - EDGE / 2, time + EDGE / 2]
        values += [values[-1], value]
    times.append(end)
    values.append(values[-1])
    return np.array(times), np.array(values)


def record(bits, latency=2, wrong=(), missing=(), delay=DELAY, start_high=False):
    rises = len(bits) + latency + 1
    end = CLK0 + rises * PERIOD
    time = np.arange(0.0, end + STEP / 2, STEP)

    # clock, first rise at CLK0
    changes = []
    if start_high:
        changes.append((CLK0 - PERIOD / 2, 0.0))
    for index in range(rises):
        changes.append((CLK0 + index * PERIOD, VDD))
        changes.append((CLK0 + index * PERIOD + PERIOD / 2, 0.0))
    clk = np.interp(time, *steps(VDD if start_high else 0.0, changes, end))

    # dout takes bit k at the fall after rise k + latency - 1
    changes = []
    for index, bit in enumerate(bits):
        fall = CLK0 + (index + latency - 1) * PERIOD + PERIOD / 2
        level = VDD * bit
        if index in wrong:
            level = VDD - level
        if index in missing:
            level = VDD / 2
        changes.append((fall + delay, level))
    dout = np.interp(time, *steps(0.0, changes, end))

    return time, clk, dout


def ready_wave(time, bit, latency=2, delay=DELAY, low_again=None):
    """READY rising with the decision of bit, and falling with that of low_again if given."""
    changes = [(CLK0 + (bit + latency - 1) * PERIOD + PERIOD / 2 + delay, VDD)]
    if low_again is not None:
        changes.append((CLK0 + (low_again + latency - 1) * PERIOD + PERIOD / 2 + delay, 0.0))
    return np.interp(time, *steps(0.0, changes, time[-1]))


def rise(index):
    return CLK0 + index * PERIOD


def fall_before(index):
    return rise(index) - PERIOD / 2


def write_record(path, columns, header=("time", "v(clk)", "v(dout)")):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")
