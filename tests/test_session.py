import os
import shutil

import pytest

from shaper.session import Session, SessionError
from shaper.tester import search

CASES = os.path.join(os.path.dirname(__file__), "cases")
COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
OFFSET = "i(vone)-i(vtwo)"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is missing")


def deck(folder, seed):
    with open(os.path.join(CASES, "mismatch_pair.sp")) as handle:
        text = handle.read().replace("PDK_COMBINED", COMBINED).replace("SEED", str(seed))
    path = folder / f"pair_{seed}.sp"
    path.write_text(text)
    return str(path)


def test_sample_survives_a_search(tmp_path):
    """The same mismatch draw before and after alterparam, reset and a search."""
    with Session(deck(tmp_path, 7), str(tmp_path)) as session:
        before = session.operating_point([OFFSET])[0]
        assert before != 0

        def swing_at(code):
            session.set_params(gate=0.5 + 0.02 * code)
            return session.operating_point(["i(vone)"])[0]

        search(swing_at, aim=swing_at(16))
        session.set_params(gate=0.7)
        after = session.operating_point([OFFSET])[0]
    assert after == before


def test_seeds_draw_different_samples(tmp_path):
    offsets = []
    for seed in (7, 8):
        with Session(deck(tmp_path, seed), str(tmp_path)) as session:
            offsets.append(session.operating_point([OFFSET])[0])
    assert offsets[0] != offsets[1]


def test_session_refuses_unknown_vector(tmp_path):
    with Session(deck(tmp_path, 7), str(tmp_path)) as session:
        with pytest.raises(SessionError):
            session.operating_point(["v(nowhere)"])


def test_temperature_holds_across_reset(tmp_path):
    with Session(deck(tmp_path, 7), str(tmp_path)) as session:
        cold = session.operating_point(["i(vone)"])[0]
        session.set_temperature(125)
        hot = session.operating_point(["i(vone)"])[0]
        session.set_params(gate=0.7)
        assert session.operating_point(["i(vone)"])[0] == hot
        assert hot != cold


def test_first_failure_reads_each_line():
    from shaper.session import first_failure
    lines = ["Circuit: x", "Error: incomplete or empty netlist", "doAnalyses: TRAN:  Timestep too small"]
    assert first_failure(lines) == "Error: incomplete or empty netlist"
    assert first_failure(lines, ignored=("incomplete",)) == "doAnalyses: TRAN:  Timestep too small"
    assert first_failure(["Circuit: x", "No. of Data Rows : 12"]) is None


def test_hung_command_fails_naming_ngspice(tmp_path, monkeypatch):
    import shaper.session
    monkeypatch.setattr(shaper.session, "COMMAND_LIMIT_S", 1)
    with Session(deck(tmp_path, 7), str(tmp_path)) as session:
        # a picosecond step over a millisecond runs for hours
        with pytest.raises(SessionError, match="ngspice gave no answer within 1 s"):
            session.command("tran 1p 1m 0 1p")
