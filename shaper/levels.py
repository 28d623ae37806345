"""Level error of the five-level staircase, endpoint fit."""

from .encoder import LEVEL_FRACTIONS


def level_errors_pct(levels):
    """Errors of five levels in percent of the span between the first and last.

    `levels` are the differential outputs at 0, 1, 3, 5 and 6 units high. The
    ideal level k sits at V0 + f_k * (V6 - V0).
    """
    if len(levels) != len(LEVEL_FRACTIONS):
        raise ValueError(f"expected {len(LEVEL_FRACTIONS)} levels, got {len(levels)}")
    span = levels[-1] - levels[0]
    if not span > 0:
        raise ValueError(f"span {span} is not positive: no swing or swapped outputs")
    return [100 * (level - levels[0] - fraction * span) / span
            for level, fraction in zip(levels, LEVEL_FRACTIONS)]


def worst_level_error_pct(levels):
    return max(abs(error) for error in level_errors_pct(levels))
