import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def schematic_areas():
    """Gate area of each MOS and area of each MIM kind, from the decap schematic."""
    areas = {}
    with open(os.path.join(ROOT, "cells", "decap.spice")) as netlist:
        for line in netlist:
            words = line.split()
            if not words or not words[0].startswith("x"):
                continue
            params = {key: float(text) for key, _, text in (word.partition("=") for word in words if "=" in word)}
            areas[words[0]] = params["w"] * params["l"] * params.get("m", 1)
    return areas


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_drawn_areas_match_the_schematic(tmp_path):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run([python, os.path.join(ROOT, "layout", "decap.py"), str(tmp_path / "decap.gds")],
                            capture_output=True, text=True, check=True, timeout=120)
    mim = float(re.search(r"= ([0-9.]+) um2; via3", result.stdout).group(1))
    vreg = float(re.search(r"MOS gate on vreg ([0-9.]+) um2", result.stdout).group(1))
    vpd = float(re.search(r"on vpd ([0-9.]+) um2", result.stdout).group(1))
    areas = schematic_areas()
    # 440 units of 14.04 x 11.8 um, 22000 x 4 um and 5000 x 5 um of gate
    assert mim == pytest.approx(72896, rel=1e-4)
    assert areas["xdecap_m1"] == pytest.approx(mim, rel=1e-4)
    assert areas["xdecap_m2"] == pytest.approx(mim, rel=1e-4)
    assert vreg == pytest.approx(88000) and areas["xdecap_mos"] == pytest.approx(vreg)
    assert vpd == pytest.approx(25000) and areas["xvpd_mos"] == pytest.approx(vpd)


def test_schematic_keeps_the_planned_mim_area():
    # 270 x 270 um of each MIM kind in the first schematic
    areas = schematic_areas()
    assert areas["xdecap_m1"] == pytest.approx(270 * 270, rel=1e-3)
    assert areas["xdecap_m1"] != pytest.approx(2 * 270 * 270, rel=1e-3)


def test_feed_resistor_of_known_contacts():
    sys.path.insert(0, os.path.join(ROOT, "layout"))
    klayout = pytest.importorskip("klayout.db")
    assert klayout
    from layout.decap import feed_ohms
    # 0.1 square at 48.2 ohm/sq, and two heads of 100 contacts at 152 ohm
    assert feed_ohms(48.2, 2.0, 20.0, 152.0, 100) == pytest.approx(4.82 + 3.04, rel=1e-6)
    with pytest.raises(ValueError):
        feed_ohms(48.2, 2.0, 20.0, 152.0, 0)
