"""Symbol decoding of the differential staircase against the shaping table."""

import numpy as np

from .encoder import differential_level

UNIT_CODES = (0, 1, 3, 5, 6)


def slice_levels(samples, swing):
    """Nearest of the five ideal levels for a full-scale swing, as units high."""
    ideal = np.array([differential_level(units, swing) for units in UNIT_CODES])
    samples = np.asarray(samples, dtype=float)
    nearest = np.abs(samples[:, None] - ideal[None, :]).argmin(axis=1)
    margin = np.sort(np.abs(samples[:, None] - ideal[None, :]), axis=1)
    return np.array(UNIT_CODES)[nearest], (margin[:, 1] - margin[:, 0]) / 2


def decode(time, vdiff, first_edge, period, expected_units, swing,
           latencies=range(0, 12), phases=16, skip=0, least=16):
    """Count wrongly decoded symbols at the best latency and sampling phase.

    Symbol n of `expected_units` is sampled at first_edge + (n + latency + phase
    / phases) * period. The first `skip` symbols are not judged, and at least
    `least` judged symbols must lie inside the record. Ties in the error count
    go to the sampling point with the widest margin to a decision threshold.
    """
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if time.ndim != 1 or time.shape != vdiff.shape or time.size < 2:
        raise ValueError("time and vdiff must be vectors of one length")
    if not period > 0 or not swing > 0:
        raise ValueError("period and swing must be positive")
    for units in expected_units:
        if units not in UNIT_CODES:
            raise ValueError(f"{units} units high is not a level of the table")
    expected = np.asarray(expected_units)

    best = None
    for latency in latencies:
        for phase in range(phases):
            index = np.arange(skip, expected.size)
            instants = first_edge + (index + latency + phase / phases) * period
            inside = instants <= time[-1]
            if np.count_nonzero(inside) < least:
                continue
            samples = np.interp(instants[inside], time, vdiff)
            decoded, margin = slice_levels(samples, swing)
            errors = int(np.count_nonzero(decoded != expected[index[inside]]))
            score = (errors, -float(margin.min()))
            if best is None or score < best[0]:
                best = (score, latency, phase, int(np.count_nonzero(inside)))
    if best is None:
        raise ValueError(f"fewer than {least} symbols inside the record")
    (errors, negative_margin), latency, phase, judged = best
    return {"errors": errors, "latency": latency, "phase": phase,
            "judged": judged, "margin": -negative_margin}
