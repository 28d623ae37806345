"""Nominal feedback-divider ratio of the rail regulator for a trim code."""

CODES = 32
DEFAULT_CODE = 16
STEP = 0.0075


def ratio(code):
    """Rail over vref for trim code 0 to 31, 2.0 at the default code."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"trim code must be an integer, not {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
    return 2.0 * (1.0 + STEP * (code - DEFAULT_CODE))
