import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import spectrum_full
from shaper import model
from shaper.encoder import differential_level, symbol_units
from shaper.prbs import prbs
from shaper.stimulus import CLOCK_PERIOD, DATA_START

BITS = 575


def write_record(path, levels):
    """An exact staircase of PRBS-9, one clock late, in the columns of the prbs9 bench."""
    units = symbol_units(prbs(9, BITS))
    edges = DATA_START + CLOCK_PERIOD * (np.arange(len(units)) + 1 + 1 / 256)
    rows = [(0.0, levels[0])]
    for edge, before, after in zip(edges, [0] + units[:-1], units):
        rows += [(edge, levels[before]), (edge, levels[after])]
    rows.append((edges[-1] + 20 * CLOCK_PERIOD, levels[units[-1]]))
    with open(path, "w") as handle:
        for time, value in rows:
            handle.write(" ".join(f"{time:.12e} {column:.9e}" for column in (value, 1.2, -0.014, 0.6, 0.1, 1.19)) + "\n")


def ideal_levels(swing=1.2):
    return {units: differential_level(units, swing) for units in (0, 1, 3, 5, 6)}


def test_exact_staircase_gives_the_ideal_suppression(tmp_path):
    path = tmp_path / "prbs9.txt"
    write_record(path, ideal_levels())
    found = spectrum_full.transistor_figures(str(path), BITS)
    assert found["symbol_errors"] == 0
    assert found["swing_vpp"] == pytest.approx(1.2)
    assert found["suppression_db"] == pytest.approx(model.suppression_db(prbs(9), model.ideal_parameters()), abs=1e-3)


def test_a_low_mid_level_costs_suppression(tmp_path):
    path = tmp_path / "prbs9.txt"
    levels = ideal_levels()
    levels[3] -= 0.02 * 1.2
    write_record(path, levels)
    found = spectrum_full.transistor_figures(str(path), BITS)
    expected = model.suppression_db(prbs(9), model.Parameters(levels=levels))
    assert found["suppression_db"] == pytest.approx(expected, abs=1e-3)
    assert found["suppression_db"] < 23.5


def test_too_few_bits_or_a_short_record_fail(tmp_path):
    path = tmp_path / "prbs9.txt"
    write_record(path, ideal_levels())
    with pytest.raises(ValueError):
        spectrum_full.transistor_figures(str(path), 511)
    lines = path.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError):
        spectrum_full.transistor_figures(str(short), BITS)


def test_spectrum_log_needs_both_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim_code = 17\nsidelobe_power_uv2 = 1234\nsuppression_db = 24.1\n")
    assert spectrum_full.printed_figures(str(log))["suppression_db"] == pytest.approx(24.1)
    log.write_text("trim_code = 17\nsidelobe_power_uv2 = 1234\n")
    with pytest.raises(ValueError):
        spectrum_full.printed_figures(str(log))
    log.write_text("sidelobe_power_uv2 = 1234\nsuppression_db = 2x4\n")
    with pytest.raises(ValueError):
        spectrum_full.printed_figures(str(log))
