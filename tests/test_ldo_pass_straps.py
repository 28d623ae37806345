import os
import re
import subprocess
import sys

import pytest

from layout.ldo_pass import strap_bound
from layout.straps import read_lef

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture
def tech():
    return read_lef(os.path.join(CASES, "straps_tech.tlef"))


def test_path_of_known_parts(tech):
    # plate 50 um over 200 um, 100 via4, ten lanes of 47 um over 9.4 um, 50 cells
    ohms = strap_bound(tech, 50.0, 200.0, 100, 47.0, 9.4, 10, {"via": 200, "via2": 100, "via3": 50}, 50)
    expected = 0.25 * 0.0285 + 0.38 / 100 + 5 * 0.047 / 10 + (4.5 / 200 + 3.41 / 100 + 3.41 / 50) / 50
    assert ohms == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.03692, rel=1e-3)


def test_more_lanes_and_cells_lower_the_path(tech):
    one = strap_bound(tech, 50.0, 200.0, 100, 47.0, 9.4, 10, {"via3": 50}, 50)
    two = strap_bound(tech, 50.0, 200.0, 200, 47.0, 9.4, 20, {"via3": 50}, 100)
    assert two < one
    assert two > one / 2


def test_path_without_lanes_fails(tech):
    with pytest.raises(ValueError):
        strap_bound(tech, 50.0, 200.0, 100, 47.0, 9.4, 0, {"via3": 50}, 50)
    with pytest.raises(ValueError):
        strap_bound(tech, 50.0, 200.0, 0, 47.0, 9.4, 10, {"via3": 50}, 50)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_drawn_vdd_strap_against_hand_figure(tmp_path):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run([python, os.path.join(ROOT, "layout", "ldo_pass.py"), str(tmp_path / "ldo_pass.gds")],
                            capture_output=True, text=True, check=True, timeout=120)
    ohms = float(re.search(r"vdd to pass device ([0-9.]+) ohm", result.stdout).group(1))
    # met5 plate 56.2 um down over 200.2 um, 10 lanes of 175 via4, 46.4 um of 8.7 um met4 lane,
    # then 50 cells of 204 via, 123 via2 and 57 via3 on the source bus
    hand = (0.0285 * 56.2 / 200.2 + 0.38 / 1750 + 0.047 * 46.4 / 8.7 / 10
            + (4.5 / 204 + 3.41 / 123 + 3.41 / 57) / 50)
    assert ohms == pytest.approx(hand, rel=0.02)
