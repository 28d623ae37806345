"""Operating-point guard shared by every bench: the rail at its code, the pass device out of triode."""

from .divider import ratio

VREF = 0.6
GUARD_PCT = 1.5


def rail_error_pct(rail, code):
    """Rail against vref times the divider ratio of trim `code`, in percent."""
    expected = VREF * ratio(code)
    return 100 * (rail - expected) / expected


def holds(rail_error, pass_margin_mv):
    return abs(rail_error) <= GUARD_PCT and pass_margin_mv > 0
