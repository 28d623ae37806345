import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

needs_klayout = pytest.mark.skipif(
    subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True).returncode != 0,
    reason="needs the klayout module")


def draw(tmp_path, script, lef_case):
    """Run a layout script with a kit folder that holds only the given LEF."""
    kit = tmp_path / "kit"
    (kit / os.path.dirname(LEF)).mkdir(parents=True)
    shutil.copy(os.path.join(CASES, lef_case), kit / LEF)
    env = dict(os.environ, PDK_ROOT=str(kit))
    gds = tmp_path / "cell.gds"
    result = subprocess.run([PYTHON, os.path.join(ROOT, "layout", script), str(gds)],
                            env=env, capture_output=True, text=True, timeout=120)
    return result, gds


@needs_klayout
def test_predriver_output_stage_strap(tmp_path):
    result, gds = draw(tmp_path, "predriver.py", "leaf_straps.tlef")
    assert result.returncode == 0, result.stderr
    assert gds.exists()
    line = next(text for text in result.stdout.splitlines() if text.startswith("xp3 sources to vpd"))
    mcons, run, ohms = map(float, re.findall(r"([0-9.]+) (?:mcons|um|ohm)", line))
    # nine source strips of 14 mcons at 10 ohm, then half the 10.53 um device of 1.2 um met1 at 0.2 ohm/sq
    assert mcons == 126
    assert run == pytest.approx(5.265, abs=0.01)
    assert ohms == pytest.approx(10.0 / 126 + 0.2 * 5.265 / 1.2, abs=0.002)


@needs_klayout
def test_bias_resistor_node_strap(tmp_path):
    result, _ = draw(tmp_path, "bias.py", "leaf_straps.tlef")
    assert result.returncode == 0, result.stderr
    lines = [text for text in result.stdout.splitlines() if text.startswith("ns from")]
    assert len(lines) == 2
    # 16.5 um of 0.4 um met2 at 0.1 ohm/sq and one 5 ohm via at each end, the same on both sides
    for line in lines:
        assert float(line.split()[-2]) == pytest.approx(2 * 5.0 + 0.1 * 16.5 / 0.4, abs=0.002)


@needs_klayout
@pytest.mark.parametrize("script", ["predriver.py", "bias.py"])
def test_garbled_lef_fails(tmp_path, script):
    result, gds = draw(tmp_path, script, "straps_tech_garbled.tlef")
    assert result.returncode != 0
    assert "met4" in result.stderr
    assert not gds.exists()
