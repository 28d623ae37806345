"""Shaping table of the raised-cosine reference (section IV, Table II) as a model."""

LEVEL_FRACTIONS = (0.0, 1 / 6, 0.5, 5 / 6, 1.0)
SYMBOLS_PER_BIT = 4


def encode(a0, a1, a2, a3):
    """Return (b0, b1, b2) for one shift-register state, a0 newest."""
    b0 = (a0 and not a1) or (a0 and a3) or (not a2 and a3)
    b1 = a1 and a2
    b2 = (a0 and a1) or (a2 and a3)
    return int(bool(b0)), int(bool(b1)), int(bool(b2))


def units_high(b0, b1, b2):
    """Units switched high on the P side: 1, 2 and 3 units for b0, b1, b2."""
    return b0 + 2 * b1 + 3 * b2


def symbol_units(bits, history=0):
    """Units high for every symbol of a bit stream, four symbols a bit.

    The register starts filled with `history`, the value held before the first bit.
    """
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"bit {bit!r} is not 0 or 1")
    register = [history] * 4
    units = []
    for bit in bits:
        for _ in range(SYMBOLS_PER_BIT):
            register = [bit] + register[:3]
            units.append(units_high(*encode(*register)))
    return units


def differential_level(units, swing):
    """Differential output for `units` of six high, for a full-scale swing (pp)."""
    if not 0 <= units <= 6:
        raise ValueError(f"{units} units is outside 0 to 6")
    return (2 * units / 6 - 1) * swing / 2
