import numpy as np
import pytest

from shaper.encoder import differential_level, symbol_units
from shaper.prbs import prbs
from shaper.stimulus import CLOCK_PERIOD, FIRST_SAMPLE, data_stop
from shaper.wholecircuit import figures

BITS = prbs(5, 31)


def write_run(path, rail=1.2, vdsat=0.2, current=-10e-3, latency=3, vpd_dip=0.0):
    units = symbol_units(BITS)
    time = np.arange(0, data_stop(len(BITS)), CLOCK_PERIOD / 20)
    out = np.full(time.size, differential_level(0, 1.2))
    for index, count in enumerate(units):
        out[time >= FIRST_SAMPLE + (index + latency) * CLOCK_PERIOD + 0.5e-9] = differential_level(count, 1.2)
    columns = [out, np.full(time.size, rail), np.full(time.size, current),
               np.full(time.size, 1.8 - rail), np.full(time.size, vdsat), np.full(time.size, rail - 0.01)]
    # one dip of vpd well inside the data
    columns[5][(time > FIRST_SAMPLE + 10 * CLOCK_PERIOD) & (time < FIRST_SAMPLE + 11 * CLOCK_PERIOD)] -= vpd_dip
    with open(path, "w") as handle:
        for row in range(time.size):
            handle.write(" ".join(f"{time[row]:.6e} {column[row]:.6e}" for column in columns) + "\n")
    return path


def test_healthy_run(tmp_path):
    result = figures(write_run(tmp_path / "run.txt"), BITS, 16, 1.8)
    assert result["symbol_errors"] == 0
    assert result["latency_cycles"] == 3
    assert result["power_mw"] == pytest.approx(18.0)
    assert result["pass_margin_mv"] == pytest.approx(400.0)
    assert result["rail_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("rail, vdsat", [(1.2 * 0.98, 0.2), (1.2, 0.7)])
def test_guard_fails_every_symbol(tmp_path, rail, vdsat):
    result = figures(write_run(tmp_path / "run.txt", rail=rail, vdsat=vdsat), BITS, 16, 1.8)
    assert result["symbol_errors"] == 4 * len(BITS)


def test_short_record_is_refused(tmp_path):
    path = write_run(tmp_path / "run.txt")
    lines = open(path).read().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError):
        figures(tmp_path / "short.txt", BITS, 16, 1.8)


def test_guard_rail_error_and_limits():
    from shaper import guard
    assert guard.rail_error_pct(1.2 * 1.01, 16) == pytest.approx(1.0)
    assert guard.rail_error_pct(0.6 * 2 * (1 + 0.0075 * 15) * 0.99, 31) == pytest.approx(-1.0)
    assert guard.holds(1.4, 10) and guard.holds(-1.4, 10)
    assert not guard.holds(1.6, 10) and not guard.holds(-1.6, 10) and not guard.holds(0.0, -1)


def test_vpd_droop(tmp_path):
    flat = figures(write_run(tmp_path / "flat.txt"), BITS, 16, 1.8)
    dipped = figures(write_run(tmp_path / "dip.txt", vpd_dip=0.04), BITS, 16, 1.8)
    assert flat["vpd_droop_mv"] == pytest.approx(0.0, abs=1e-6)
    assert dipped["vpd_droop_mv"] == pytest.approx(40.0, rel=1e-6)
