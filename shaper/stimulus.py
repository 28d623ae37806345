"""Clock, reset and data timing of the whole-circuit benches."""

CLOCK_PERIOD = 2e-9
FIRST_EDGE = 1e-9
EDGE = 100e-12
BIT_TIME = 4 * CLOCK_PERIOD
RESET_RELEASE = FIRST_EDGE + 6.5 * CLOCK_PERIOD
# data moves midway between rising clock edges
DATA_START = FIRST_EDGE + 12.5 * CLOCK_PERIOD
FIRST_SAMPLE = DATA_START + CLOCK_PERIOD / 2


def data_pwl(bits, high="vdd"):
    """PWL points of an NRZ bit stream from DATA_START, 100 ps edges."""
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"bit {bit!r} is not 0 or 1")
    level = lambda bit: f"{{{high}}}" if bit else "0"
    points = [(0.0, level(0))]
    previous = 0
    for index, bit in enumerate(bits):
        if bit != previous:
            moment = DATA_START + index * BIT_TIME
            points += [(moment - EDGE / 2, level(previous)), (moment + EDGE / 2, level(bit))]
            previous = bit
    return points


def pwl_source(name, node, points):
    body = "\n".join(f"+ {time:.4e} {value}" for time, value in points)
    return f"{name} {node} 0 pwl(\n{body}\n+ )"


def data_stop(bit_count, tail_cycles=8):
    return DATA_START + bit_count * BIT_TIME + tail_cycles * CLOCK_PERIOD


def steady_state(bit_count, latency_cycles):
    """Span of a whole-circuit record that lies in the periodic steady state.

    The output follows the data by the latency, and each symbol needs the bit
    before its own in the register, so the span starts two bits into the data.
    """
    if bit_count < 3 or latency_cycles < 0:
        raise ValueError("the record needs three bits or more and a latency of zero or more")
    delay = latency_cycles * CLOCK_PERIOD
    return DATA_START + 2 * BIT_TIME + delay, DATA_START + bit_count * BIT_TIME + delay
