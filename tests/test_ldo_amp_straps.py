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
    # 108 mcons of 9.3 ohm, 32 vias of 4.5 ohm, 35 via2 of 3.41 ohm and 15.8 um of 2.8 um met2
    hand = 9.3 / 108 + 4.5 / 32 + 3.41 / 35 + 0.125 * 15.8 / 2.8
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


# shielding of the first stage

FIRST_STAGE = {"tail", "nd", "no", "o1", "vref", "fb_amp", "c1z", "md"}
FOLLOW_VDD = {"vdd", "ibias1", "ibias2", "gate_drv", "en_on", "rail_ok", "kick", "kick_md", "en"}

PROBE = """
import sys
sys.path.insert(0, sys.argv[1])
import ldo_amp
amplifier = ldo_amp.Amplifier()
amplifier.draw()
for net, x1, y1, x2, y2, _ in amplifier.tracks:
    print("track", net, x1, y1, x2, y2)
for nets in sys.argv[2:]:
    print("order", nets, " ".join(ldo_amp.channel_order(nets.split(","), outer=True)))
"""


def probe(*channels):
    result = subprocess.run([PYTHON_EXE, "-c", PROBE, os.path.join(ROOT, "layout"), *channels],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def read_tracks(text):
    tracks = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "track":
            if len(words) != 6:
                raise ValueError(f"garbled track line: {line}")
            tracks.append((words[1], *map(float, words[2:])))
    if not tracks:
        raise ValueError("no tracks")
    return tracks


def unshielded(tracks, reach=10.0):
    """Pairs of a first-stage track and a track that follows vdd, less than reach apart, with no
    vss track between them over the length where they run side by side."""
    found = []
    for net, x1, y1, x2, y2 in tracks:
        if net not in FIRST_STAGE:
            continue
        for other, u1, v1, u2, v2 in tracks:
            left, right = max(x1, u1), min(x2, u2)
            if other not in FOLLOW_VDD or right <= left or max(v1 - y2, y1 - v2) >= reach:
                continue
            low, high = min(y2, v2), max(y1, v1)
            if not any(name == "vss" and w1 <= left and w2 >= right and low <= z1 and z2 <= high
                       for name, w1, z1, w2, z2 in tracks):
                found.append((net, other))
    return found


def test_unshielded_pairs_are_found():
    with open(os.path.join(CASES, "ldo_amp_tracks_unshielded.txt")) as handle:
        tracks = read_tracks(handle.read())
    assert sorted(unshielded(tracks)) == [("no", "en_on"), ("o1", "ibias2")]
    assert sorted(unshielded(list(reversed(tracks)))) == [("no", "en_on"), ("o1", "ibias2")]


def test_garbled_track_list_fails():
    with pytest.raises(ValueError):
        read_tracks("track o1 1.0 2.0\n")
    with pytest.raises(ValueError):
        read_tracks("")


@needs_klayout
def test_first_stage_tracks_never_run_beside_a_net_that_follows_vdd():
    tracks = read_tracks(probe())
    assert any(net == "o1" for net, *_ in tracks)
    assert unshielded(tracks) == []


@needs_klayout
def test_shield_goes_between_the_groups():
    orders = {}
    for line in probe("md,ibias2,o1,drive_off", "drive_off,o1,ibias2,md", "tail,nd,no", "en_b,ibias1,vdd").splitlines():
        words = line.split()
        if words and words[0] == "order":
            orders[words[1]] = words[2:]
    assert orders["md,ibias2,o1,drive_off"] == ["ibias2", "drive_off", "shield", "o1", "md"]
    assert orders["drive_off,o1,ibias2,md"] == ["ibias2", "drive_off", "shield", "o1", "md"]
    assert orders["tail,nd,no"] == ["tail", "nd", "no"]
    assert orders["en_b,ibias1,vdd"] == ["vdd", "ibias1", "en_b", "shield"]
