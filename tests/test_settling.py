import numpy as np
import pytest

from shaper import settling


def exponential(tau, start=1e-6, final=1.2, stop=10e-6, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_first_order_settles_in_ln100_time_constants():
    time, value = exponential(0.3e-6)
    settled = settling.settling_time(time, value, 1e-6)
    final = value[-1]
    exact = -0.3e-6 * np.log(1 - (final * 0.99) / 1.2)
    assert settled == pytest.approx(exact, rel=1e-3)
    assert settled == pytest.approx(1.38e-6, rel=0.01)


def test_overshoot_counts_from_above():
    time = np.linspace(0, 10e-6, 20001)
    value = 1.2 * (1 + 0.1 * np.exp(-time / 1e-6) * np.cos(2 * np.pi * time / 1e-6))
    settled = settling.settling_time(time, value, 0.0)
    envelope = -1e-6 * np.log(0.01 / 0.1)
    assert 0.5 * envelope < settled <= envelope


def test_rising_edge_is_the_midpoint_crossing():
    time = np.linspace(0, 1e-6, 1001)
    enable = np.clip((time - 0.5e-6) / 1e-10, 0, 1) * 1.8
    assert settling.rising_edge(time, enable, 0.9) == pytest.approx(0.5e-6, abs=2e-9)
    with pytest.raises(ValueError):
        settling.rising_edge(time, 1.8 - enable, 0.9)


def test_waveform_still_moving_at_the_end_is_not_settled():
    time, value = exponential(3e-6)
    assert settling.settling_time(time, value, 1e-6) is None


def test_already_settled_gives_zero():
    time = np.linspace(0, 1e-6, 101)
    assert settling.settling_time(time, np.full(101, 1.2), 0.1e-6) == 0.0


def test_garbled_inputs_raise():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        settling.settling_time(time, np.full(100, 1.2), 0.0)
    with pytest.raises(ValueError):
        settling.settling_time(time, np.where(time > 0.5e-6, np.nan, 1.2), 0.0)
    with pytest.raises(ValueError):
        settling.settling_time(time, np.full(101, 1.2), 2e-6)
    with pytest.raises(ValueError):
        settling.read_waveform("tests/cases/settling_garbled.txt")


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        settling.main([str(tmp_path)])


def write_run(folder, tau, op_text):
    time, value = exponential(tau, start=0.5e-6, stop=6.5e-6)
    enable = np.clip((time - 0.5e-6) / 1e-10 + 0.5, 0, 1) * 1.8
    with open(folder / "vreg.txt", "w") as handle:
        handle.write(" time vreg en\n")
        for row in zip(time, value, enable):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    (folder / "op.txt").write_text(op_text)


def test_main_prints_settling(tmp_path, capsys):
    write_run(tmp_path, 0.2e-6, "rail_error_pct = 0.4\npass_margin_mv = 450\nvdd = 1.8\n")
    settling.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "settle_us = 0.92" in out


def test_main_fails_a_rail_outside_the_guard(tmp_path, capsys):
    write_run(tmp_path, 0.2e-6, "rail_error_pct = 1.6\npass_margin_mv = 450\nvdd = 1.8\n")
    settling.main([str(tmp_path)])
    assert "settle_us = 99" in capsys.readouterr().out


def test_fall_of_a_rail_that_dips_during_start_up():
    time = np.linspace(0, 4e-6, 4001)
    rail = np.interp(time, [0, 1e-6, 1.5e-6, 2e-6, 3e-6], [0, 0.83, 0.72, 0.72, 1.2])
    assert settling.largest_fall(time, rail, 0.0) == pytest.approx(0.11, abs=1e-6)
    # the same dip before the start does not count
    assert settling.largest_fall(time, rail, 2e-6) == pytest.approx(0.0, abs=1e-9)


def test_rising_rail_has_no_fall_and_a_falling_one_falls_whole():
    time, value = exponential(0.3e-6)
    assert settling.largest_fall(time, value, 0.0) == 0.0
    assert settling.largest_fall(time, value[::-1], 0.0) == pytest.approx(value.max(), rel=1e-9)


def test_fall_refuses_garbled_records():
    time, value = exponential(0.3e-6)
    with pytest.raises(ValueError):
        settling.largest_fall(time, np.where(time > 5e-6, np.nan, value), 0.0)
    with pytest.raises(ValueError):
        settling.largest_fall(time[:10], value, 0.0)
    with pytest.raises(ValueError):
        settling.largest_fall(time, value, 20e-6)


def test_crossings_of_a_pulse_train_in_order():
    time = np.linspace(0, 10e-6, 100001)
    enable = np.where((time > 1e-6) & (time < 4e-6) | (time > 6e-6) & (time < 7e-6), 1.8, 0.0)
    rises, falls = settling.crossings(time, enable, 0.9)
    assert rises == pytest.approx([1e-6, 6e-6], abs=1e-9)
    assert falls == pytest.approx([4e-6, 7e-6], abs=1e-9)


def test_windows_run_from_each_rise_to_the_next_fall():
    time = np.linspace(0, 10e-6, 100001)
    enable = np.where((time > 1e-6) & (time < 4e-6) | (time > 6e-6), 1.8, 0.0)
    windows, falls = settling.enable_windows(time, enable, 0.9)
    assert np.array(windows) == pytest.approx(np.array([[1e-6, 4e-6], [6e-6, 10e-6]]), abs=1e-9)
    assert falls == pytest.approx([4e-6], abs=1e-9)
    with pytest.raises(ValueError):
        settling.enable_windows(time, 1.8 - enable, 0.9)
    with pytest.raises(ValueError):
        settling.enable_windows(time, np.zeros_like(time), 0.9)


def write_returns(folder, taus, low=0.5e-6, high=3e-6, first=0.5e-6, final=1.2):
    """A first enable from zero, then en low for `low` and back high after each further tau; the
    rail holds half its final value while en is low and settles with that tau once it returns."""
    rises = [first]
    for _ in taus[1:]:
        rises.append(rises[-1] + (4e-6 if len(rises) == 1 else high) + low)
    stop = rises[-1] + high
    time = np.linspace(0, stop, round(stop / 1e-9) + 1)
    value = np.zeros(time.size)
    enable = np.zeros(time.size)
    for index, (rise, tau) in enumerate(zip(rises, taus)):
        end = rises[index + 1] - low if index + 1 < len(rises) else stop + 1
        start_value = 0.0 if index == 0 else final / 2
        on = (time >= rise) & (time < end)
        value[on] = final + (start_value - final) * np.exp(-(time[on] - rise) / tau)
        enable[on] = 1.8
        if index + 1 < len(rises):
            value[(time >= end) & (time < rises[index + 1])] = final / 2
    with open(folder / "vreg.txt", "w") as handle:
        handle.write(" time vreg en\n")
        for row in zip(time, value, enable):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    (folder / "op.txt").write_text("rail_error_pct = 0.4\npass_margin_mv = 450\nvdd = 1.8\n")


def printed(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"{name} = "))
    return float(line.split("=")[1])


@pytest.mark.parametrize("taus", [(0.2e-6, 0.1e-6, 0.4e-6), (0.2e-6, 0.4e-6, 0.1e-6)])
def test_worst_return_is_picked_in_either_order(tmp_path, capsys, taus):
    write_returns(tmp_path, taus)
    settling.main([str(tmp_path)])
    out = capsys.readouterr().out
    # from half the rail, a first-order return settles in ln(50) time constants
    assert printed(out, "reenable_settle_us") == pytest.approx(0.4 * np.log(50), rel=0.01)
    assert printed(out, "first_settle_us") == pytest.approx(0.2 * np.log(100), rel=0.01)
    assert printed(out, "settle_us") == pytest.approx(0.4 * np.log(50), rel=0.01)
    assert printed(out, "reenable_low_us") == pytest.approx(0.5, abs=0.002)
    assert printed(out, "reenable_rail_v") == pytest.approx(0.6, abs=0.005)


def test_slow_first_enable_outweighs_fast_returns(tmp_path, capsys):
    write_returns(tmp_path, (0.45e-6, 0.1e-6, 0.2e-6))
    settling.main([str(tmp_path)])
    assert printed(capsys.readouterr().out, "settle_us") == pytest.approx(0.45 * np.log(100), rel=0.01)


def test_return_that_has_not_settled_when_en_falls_fails(tmp_path, capsys):
    write_returns(tmp_path, (0.2e-6, 1e-6, 0.1e-6))
    settling.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "not settled" in out
    assert printed(out, "settle_us") == 99
