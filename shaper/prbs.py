"""Maximal-length PRBS sequences from Fibonacci LFSRs."""

# polynomial taps (x^n + x^m + 1), ITU-T O.150
TAPS = {5: (5, 3), 7: (7, 6), 9: (9, 5)}


def prbs(order, length=None, state=None):
    """Return `length` bits (default one period) of PRBS-`order` as a list of 0/1."""
    if order not in TAPS:
        raise ValueError(f"no taps for PRBS-{order}")
    period = (1 << order) - 1
    if length is None:
        length = period
    if length < 0:
        raise ValueError("length must not be negative")
    register = (1 << order) - 1 if state is None else state
    if not 0 < register <= period:
        raise ValueError("the register must start nonzero and within its width")

    first, second = TAPS[order]
    bits = []
    for _ in range(length):
        new = ((register >> (first - 1)) ^ (register >> (second - 1))) & 1
        bits.append(new)
        register = ((register << 1) | new) & period
    return bits
