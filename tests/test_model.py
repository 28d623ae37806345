import numpy as np
import pytest

from shaper import model, modelruns
from shaper.encoder import symbol_units
from shaper.prbs import prbs

SAMPLE_TIME = model.SYMBOL_TIME / model.SAMPLES_PER_SYMBOL
KINDS = [(0, 0), (0, 1), (1, 3), (3, 5), (5, 6), (6, 6), (6, 5), (5, 3), (3, 1), (1, 0)]


def band_power(wave, sample_time, low=125e6, high=250e6):
    lines = np.fft.rfft(wave) / len(wave)
    frequency = np.fft.rfftfreq(len(wave), sample_time)
    band = (frequency > low - 1) & (frequency < high - 1)
    return 2 * np.sum(np.abs(lines[band]) ** 2)


def ideal_staircase(bits, swing=1.2):
    units = np.array(symbol_units(list(bits) * 2)[4 * len(bits):])
    return np.repeat((units / 3 - 1) * swing / 2, model.SAMPLES_PER_SYMBOL)


def flat_parameters(levels, settled=None, shift_samples=0):
    """Measured symbols that step at `shift_samples` from one settled level to the next."""
    settled = settled or levels
    responses = {}
    for before, after in KINDS:
        record = np.full(model.SAMPLES_PER_SYMBOL, float(settled[after]))
        record[:shift_samples] = settled[before]
        responses[(before, after)] = record
    return model.Parameters(levels=dict(levels), responses=responses, settled=dict(settled))


def test_ideal_staircase_of_prbs5_against_a_direct_spectrum():
    bits = prbs(5)
    staircase = ideal_staircase(bits)
    nrz = np.repeat(np.where(np.array(bits) > 0, 0.6, -0.6), 4 * model.SAMPLES_PER_SYMBOL)
    expected = 10 * np.log10(band_power(nrz, SAMPLE_TIME) / band_power(staircase, SAMPLE_TIME))
    found = model.suppression_db(bits, model.ideal_parameters())
    assert found == pytest.approx(expected, abs=1e-6)
    assert found == pytest.approx(25.0, abs=0.1)


def test_nrz_first_side_lobe_of_prbs5():
    # random NRZ puts 2 x 0.0245 of its power (0.36 V^2 at 1.2 V pp) in the first side lobe of sinc^2
    bits = prbs(5)
    power = model.sidelobe_power(model.nrz(bits, -0.6, 0.6), SAMPLE_TIME)
    assert power == pytest.approx(band_power(model.nrz(bits, -0.6, 0.6), SAMPLE_TIME))
    assert power == pytest.approx(0.36 * 2 * 0.0245, rel=0.05)


def test_side_lobe_power_of_sines():
    samples = 31 * 4 * model.SAMPLES_PER_SYMBOL
    time = SAMPLE_TIME * np.arange(samples)
    period = samples * SAMPLE_TIME
    inside = 0.3 * np.sin(2 * np.pi * round(187.5e6 * period) / period * time)
    below = 0.3 * np.sin(2 * np.pi * round(100e6 * period) / period * time)
    above = 0.3 * np.sin(2 * np.pi * round(300e6 * period) / period * time)
    assert model.sidelobe_power(inside, SAMPLE_TIME) == pytest.approx(0.045, rel=1e-9)
    assert model.sidelobe_power(below, SAMPLE_TIME) < 1e-20
    assert model.sidelobe_power(above, SAMPLE_TIME) < 1e-20


def test_uniform_gain_moves_the_side_lobe_but_not_the_suppression():
    bits = prbs(5)
    ideal = model.ideal_parameters()
    louder = model.Parameters(levels={units: 1.1 * level for units, level in ideal.levels.items()})
    power = model.sidelobe_power(model.waveform(bits, ideal), SAMPLE_TIME)
    louder_power = model.sidelobe_power(model.waveform(bits, louder), SAMPLE_TIME)
    assert 10 * np.log10(louder_power / power) == pytest.approx(20 * np.log10(1.1), abs=1e-9)
    assert model.suppression_db(bits, louder) == pytest.approx(model.suppression_db(bits, ideal), abs=1e-9)


@pytest.mark.parametrize("error", [0.02, -0.02])
def test_mid_level_error_moves_the_side_lobe_by_its_own_spectrum(error):
    # the mid level moved by 2% of the span adds error * span on every mid-level symbol
    bits = prbs(5)
    ideal = model.ideal_parameters()
    levels = dict(ideal.levels)
    levels[3] += error * 1.2
    staircase = ideal_staircase(bits)
    units = np.repeat(np.array(symbol_units(bits * 2)[4 * len(bits):]), model.SAMPLES_PER_SYMBOL)
    expected = band_power(staircase + error * 1.2 * (units == 3), SAMPLE_TIME)
    found = model.sidelobe_power(model.waveform(bits, model.Parameters(levels=levels)), SAMPLE_TIME)
    assert found == pytest.approx(expected, rel=1e-9)
    # a 2% level error costs several dB against the ideal 25 dB
    assert model.suppression_db(bits, model.Parameters(levels=levels)) < 23.5


def test_measured_steps_with_a_delay_keep_the_ideal_suppression():
    bits = prbs(5)
    ideal = model.ideal_parameters()
    delayed = flat_parameters(ideal.levels, shift_samples=40)
    assert model.suppression_db(bits, delayed) == pytest.approx(model.suppression_db(bits, ideal), abs=1e-6)


def test_measured_symbols_are_stretched_onto_the_corner_levels():
    bits = prbs(5)
    ideal = model.ideal_parameters()
    # a block run whose settled levels are twice the corner's gives the corner's levels
    doubled = flat_parameters(ideal.levels, settled={u: 2 * v for u, v in ideal.levels.items()}, shift_samples=10)
    reference = flat_parameters(ideal.levels, shift_samples=10)
    assert np.allclose(model.waveform(bits, doubled), model.waveform(bits, reference))


def test_glitch_at_mid_level_costs_suppression():
    bits = prbs(5)
    ideal = model.ideal_parameters()
    glitched = flat_parameters(ideal.levels, shift_samples=20)
    for kind in ((1, 3), (3, 1)):
        glitched.responses[kind][20:30] += 0.1
    assert model.suppression_db(bits, glitched) < model.suppression_db(bits, ideal) - 0.1


def test_rail_current_with_a_resistive_rail():
    bits = prbs(5)
    ideal = model.ideal_parameters()
    steady = flat_parameters(ideal.levels)
    steady.rail_volts = 1.2
    steady.rail_frequency = np.array([1e5, 1e11])
    steady.rail_response = np.array([-1.0, -1.0], dtype=complex)
    steady.currents = {kind: np.full(model.SAMPLES_PER_SYMBOL, 0.012) for kind in KINDS}
    assert np.allclose(model.waveform(bits, steady), model.waveform(bits, flat_parameters(ideal.levels)))

    # 6 mA more at full scale on a 1 ohm rail lowers the full-scale level
    loaded = flat_parameters(ideal.levels)
    loaded.rail_volts, loaded.rail_frequency, loaded.rail_response = 1.2, steady.rail_frequency, steady.rail_response
    loaded.currents = {kind: np.full(model.SAMPLES_PER_SYMBOL, 0.018 if kind[1] == 6 else 0.012) for kind in KINDS}
    units = np.repeat(np.array(model.steady_symbols(bits)), model.SAMPLES_PER_SYMBOL)
    difference = model.waveform(bits, loaded) - model.waveform(bits, flat_parameters(ideal.levels))
    assert np.all(difference[units == 6] < 0)
    assert np.max(np.abs(difference)) < 0.6 * 0.006 / 1.2 * 1.01


def test_rail_response_is_held_beyond_the_sweep_and_zero_at_dc():
    frequency = np.array([0.0, 1e3, 1e6, 1e9, 1e12])
    found = model.interpolate_response(frequency, [1e4, 1e8], [1 + 1j, 3 + 0j])
    assert found[0] == 0
    assert found[1] == 1 + 1j
    assert found[2] == pytest.approx(2 + 0.5j)
    assert found[4] == 3


def test_jitter_is_repeatable_and_small_jitter_costs_little():
    bits = prbs(5)
    ideal = model.ideal_parameters()
    shaky = flat_parameters(ideal.levels, shift_samples=40)
    shaky.jitter_seconds = 1e-12
    assert np.array_equal(model.waveform(bits, shaky), model.waveform(bits, shaky))
    assert model.suppression_db(bits, shaky) == pytest.approx(model.suppression_db(bits, ideal), abs=0.05)


def test_one_period_window_holds_exactly_one_period():
    period = 248e-9
    time = np.linspace(0, 600e-9, 60001)
    wave = np.sin(2 * np.pi * time / period) + 0.5 * np.sin(6 * np.pi * time / period)
    first = model.one_period(time, wave, 100e-9, period, 50e-9, 500e-9, 1024)
    later = model.one_period(time, wave, 213e-9, period, 50e-9, 500e-9, 1024)
    lines = np.abs(np.fft.rfft(first)) / 1024
    assert lines[1] == pytest.approx(0.5, abs=1e-3)
    assert lines[3] == pytest.approx(0.25, abs=1e-3)
    assert np.sum(lines ** 2) - lines[1] ** 2 - lines[3] ** 2 < 1e-5
    assert np.allclose(np.abs(np.fft.rfft(first)), np.abs(np.fft.rfft(later)), atol=1e-2)


@pytest.mark.parametrize("start, first, last", [
    (100e-9, 150e-9, 500e-9),   # starts before the steady state
    (300e-9, 50e-9, 500e-9),    # runs past the steady state
    (400e-9, 50e-9, 700e-9),    # runs past the record
])
def test_one_period_window_refuses_to_leave_the_steady_state(start, first, last):
    time = np.linspace(0, 600e-9, 601)
    with pytest.raises(ValueError):
        model.one_period(time, np.sin(time), start, 248e-9, first, last, 1024)


def test_one_period_window_refuses_a_garbled_record():
    time = np.linspace(0, 600e-9, 601)
    time[10] = time[20]
    with pytest.raises(ValueError):
        model.one_period(time, np.sin(time), 100e-9, 248e-9, 50e-9, 500e-9, 1024)


def test_missing_or_garbled_parameters_fail():
    bits = prbs(5)
    ideal = model.ideal_parameters()
    with pytest.raises(ValueError):
        model.waveform(bits, model.Parameters(levels={0: -0.6, 6: 0.6}))
    short = flat_parameters(ideal.levels)
    short.responses[(1, 3)] = short.responses[(1, 3)][:-1]
    with pytest.raises(ValueError):
        model.waveform(bits, short)
    garbled = flat_parameters(ideal.levels)
    garbled.responses[(3, 5)][5] = np.nan
    with pytest.raises(ValueError):
        model.waveform(bits, garbled)
    missing = flat_parameters(ideal.levels)
    del missing.responses[(5, 6)]
    with pytest.raises(ValueError):
        model.waveform(bits, missing)
    no_rail = flat_parameters(ideal.levels)
    no_rail.currents = {kind: np.zeros(model.SAMPLES_PER_SYMBOL) for kind in KINDS}
    with pytest.raises(ValueError):
        model.waveform(bits, no_rail)


def test_symbol_records_average_each_kind_and_refuse_a_missing_code():
    units = [0, 0, 1, 3, 5, 6, 6, 5, 3, 1, 0]
    instants = 1e-9 + 2e-9 * np.arange(len(units))
    time = np.linspace(0, 25e-9, 25001)
    # each symbol holds its units in volts, stepping 0.5 ns after the earlier sampling instant
    output = np.zeros_like(time)
    for n, value in enumerate(units):
        output[time >= instants[n] - 1.5e-9] = value
    responses, currents, settled = modelruns.symbol_records(time, output, 2 * output, units, instants, first=1)
    assert settled == {0: 0.0, 1: 1.0, 3: 3.0, 5: 5.0, 6: 6.0}
    record = responses[(3, 5)]
    assert record[0] == pytest.approx(3) and record[-1] == pytest.approx(5)
    assert np.argmax(record > 4) == pytest.approx(model.SAMPLES_PER_SYMBOL // 4, abs=1)
    assert np.allclose(currents[(3, 5)], 2 * record)
    with pytest.raises(ValueError):
        modelruns.symbol_records(time, output, output, units[:5], instants[:5], first=1)
    with pytest.raises(ValueError):
        modelruns.symbol_records(time[:5000], output[:5000], output[:5000], units, instants, first=1)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_edge_slope_takes_the_slower_edge(order):
    # two edges through 0.9 V, at 1 V/ns and 2 V/ns, in either order
    first, second = order
    time = np.linspace(0, 10e-9, 100001)
    wave = np.clip((time - 1e-9) * first * 1e9, 0, 1.8)
    fall = np.clip(1.8 - (time - 5e-9) * second * 1e9, 0, 1.8)
    wave = np.where(time < 5e-9, wave, fall)
    assert modelruns.edge_slope(time, wave, 0.9, 0) == pytest.approx(1e9, rel=1e-3)


def test_jitter_estimate_in_quadrature_and_refusals():
    noise = {"clock_buffer": 1e-3, "retiming_flop": 2e-3, "predriver": 2e-3}
    slopes = {stage: 1e9 for stage in noise}
    jitter, parts = modelruns.jitter_estimate(noise, slopes)
    assert jitter == pytest.approx(3e-12)
    assert parts["clock_buffer"] == pytest.approx(1e-12)
    with pytest.raises(ValueError):
        modelruns.jitter_estimate({"clock_buffer": 1e-3}, slopes)
    with pytest.raises(ValueError):
        modelruns.jitter_estimate(dict(noise, predriver=0.0), slopes)


def test_printed_value_from_a_log(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("Circuit: x\ninoise_total = 1.5e-03\n")
    assert modelruns.printed(str(log), "inoise_total") == pytest.approx(1.5e-3)
    log.write_text("Circuit: x\nonoise_total = 1.5e-03\n")
    with pytest.raises(ValueError):
        modelruns.printed(str(log), "inoise_total")
    log.write_text("inoise_total = nan\n")
    with pytest.raises(ValueError):
        modelruns.printed(str(log), "inoise_total")
    log.write_text("inoise_total = 1.5e-0x\n")
    with pytest.raises(ValueError):
        modelruns.printed(str(log), "inoise_total")


def test_rail_response_of_a_one_pole_rail_to_a_square_current():
    # 1 ohm with a 1 ns pole, 10 mA drawn for half of a 64 ns period
    sample_time = 15.625e-12
    samples = 4096
    time = sample_time * np.arange(samples)
    current = np.where(time < 32e-9, 0.010, 0.0)
    frequency = np.logspace(5, 12, 701)
    response = -1.0 / (1 + 1j * frequency * 2 * np.pi * 1e-9)
    rail = model.periodic_response(current, sample_time, frequency, response)
    # the rail falls after the current starts, by (1 - e^-1) of its 10 mV step in 1 ns
    settled_high = rail[np.searchsorted(time, 31e-9)]
    settled_low = rail[np.searchsorted(time, 63e-9)]
    assert settled_high - settled_low == pytest.approx(-0.010, rel=1e-3)
    at_one_tau = rail[np.searchsorted(time, 33e-9)] - settled_high
    assert at_one_tau == pytest.approx(0.010 * (1 - np.exp(-1)), rel=2e-2)
    # causal: nothing moves before the current does
    assert abs(rail[np.searchsorted(time, 31.9e-9)] - settled_high) < 1e-5


def test_jitter_moves_a_measured_edge_by_exactly_its_shift():
    ideal = model.ideal_parameters()
    parameters = flat_parameters(ideal.levels, shift_samples=40)
    sample_time = model.SYMBOL_TIME / model.SAMPLES_PER_SYMBOL
    later = model.symbol(parameters, 1, 3, shift=3 * sample_time)
    earlier = model.symbol(parameters, 1, 3, shift=-3 * sample_time)
    assert np.argmax(later > 0) == 43
    assert np.argmax(earlier > 0) == 37


def test_a_held_symbol_keeps_its_measured_residual_once():
    ideal = model.ideal_parameters()
    parameters = flat_parameters(ideal.levels)
    parameters.responses[(6, 6)] = parameters.responses[(6, 6)] + 0.005
    assert np.allclose(model.symbol(parameters, 6, 6), ideal.levels[6] + 0.005)


def test_steady_state_span_follows_the_latency():
    from shaper.stimulus import BIT_TIME, CLOCK_PERIOD, DATA_START, steady_state
    first, last = steady_state(62, 2)
    assert first == pytest.approx(DATA_START + 2 * BIT_TIME + 2 * CLOCK_PERIOD)
    assert last == pytest.approx(DATA_START + 62 * BIT_TIME + 2 * CLOCK_PERIOD)
    # a window that starts while the register still fills is refused
    time = np.linspace(0, 600e-9, 6001)
    with pytest.raises(ValueError):
        model.one_period(time, np.sin(time), DATA_START + BIT_TIME, 248e-9, first, last, 1024)
    model.one_period(time, np.sin(time), DATA_START + 15 * BIT_TIME, 248e-9, first, last, 1024)
    with pytest.raises(ValueError):
        steady_state(2, 2)


def test_block_run_counts_rail_current_as_drawn(tmp_path):
    path = tmp_path / "block.txt"
    with open(path, "w") as handle:
        for time in np.linspace(0, 1e-9, 11):
            # a source that delivers 12 mA reads -12 mA in ngspice
            handle.write(" ".join(f"{time:.6e} {value:.6e}" for value in (0.5, -0.012, 1.8, 0.0, 1.8)) + "\n")
    time, waves = modelruns.block_waveforms(str(path))
    assert np.allclose(waves["current"], 0.012)
    path.write_text("0 0.5 0 -0.012 0 1.8\n")
    with pytest.raises(ValueError):
        modelruns.block_waveforms(str(path))


def test_noise_runs_end_at_the_band_of_their_input_edge(tmp_path):
    env = {"header": "header.spice", "netlist": "cells.spice", "dir": str(tmp_path)}
    for stage, node in (("clock_buffer", "v(out)"), ("retiming_flop", "v(xstage.a_193_47#)"), ("predriver", "v(out)")):
        text = open(modelruns.noise_deck(env, stage, 1.8, 1.2, 100e-12)).read()
        assert f"noise {node} vin dec 20 1e+06 5.0000e+09" in text
        assert "print inoise_total" in text
    with pytest.raises(ValueError):
        modelruns.noise_deck(env, "no_such_stage", 1.8, 1.2, 100e-12)
