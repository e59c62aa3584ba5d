SLOW = "11110000101100111000101001011010"


def prbs7():
    state = [1] * 7
    bits = []
    for _ in range(127):
        bits.append(state[0])
        state = state[1:] + [state[0] ^ state[1]]
    return bits


def slow_pattern():
    return [int(bit) for bit in SLOW]


def repeat(bits, count):
    return [bits[index % len(bits)] for index in range(count)]


def wake_pattern(count):
    # the first zero of prbs7 is bit 7
    if count < 8:
        raise ValueError(f"a wake pattern needs at least 8 bits, got {count}")
    return repeat(prbs7(), count)
