import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "")

needs_klayout = pytest.mark.skipif(not PYTHON_EXE or not shutil.which(PYTHON_EXE),
                                   reason="needs $PYTHON_EXE with the klayout module")


def draw(tmp_path, lef):
    return subprocess.run([PYTHON_EXE, os.path.join(ROOT, "layout", "ldo_amp.py"), str(tmp_path / "ldo_amp.gds"),
                           "--lef", os.path.join(CASES, lef)], capture_output=True, text=True, timeout=120)


def straps(output):
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if words and words[0] in ("vss", "gate_drv"):
            rows[words[0]] = {"mcon": int(words[2]), "via": int(words[3]), "via2": int(words[4]),
                              "track": (float(words[5]), float(words[7])), "ohm": float(words[8])}
    return rows


@needs_klayout
def test_drive_drain_strap_against_hand_figure(tmp_path):
    result = draw(tmp_path, "straps_tech.tlef")
    assert result.returncode == 0, result.stderr
    row = straps(result.stdout)["gate_drv"]
    # 270 mcons of 9.3 ohm, 80 vias of 4.5 ohm, 35 via2 of 3.41 ohm and 12.4 um of 2.8 um met2
    hand = 9.3 / 270 + 4.5 / 80 + 3.41 / 35 + 0.125 * 12.4 / 2.8
    assert row["ohm"] == pytest.approx(hand, rel=0.03)
    assert row["ohm"] != pytest.approx(2 * hand, rel=0.03)


@needs_klayout
def test_printed_strap_follows_printed_geometry(tmp_path):
    result = draw(tmp_path, "straps_tech.tlef")
    assert result.returncode == 0, result.stderr
    for net, row in straps(result.stdout).items():
        length, width = row["track"]
        expected = 9.3 / row["mcon"] + 4.5 / row["via"] + 3.41 / row["via2"] + 0.125 * length / width
        assert row["ohm"] == pytest.approx(expected, abs=0.01), net


@needs_klayout
@pytest.mark.parametrize("lef", ["straps_tech_no_met5.tlef", "straps_tech_garbled.tlef"])
def test_bad_technology_file_fails(tmp_path, lef):
    result = draw(tmp_path, lef)
    assert result.returncode != 0
    assert "resistance" in result.stderr
