"""Spectrum model of the transmitted staircase over one period of a PRBS.

A period of P bits holds N = 4P symbols of T = 2 ns, and k_n is the number of
units high in symbol n, from the shaping table with the register filled by the
period before. Symbol n starts at t_n = n T + d_n and

    y(t) = [L_a + (L_b - L_a) (s_ab(t - t_n) - S_a) / (S_b - S_a)] (1 + r(t) / V)

for t_n <= t < t_n + T, with a = k_(n-1) and b = k_n, where

    L_k       differential level with k units high, code held, at this corner after trim
    s_ab(τ)   measured output over one symbol that moves from a to b, which carries
              the edges, the skew between units and the glitches at mid level
    S_k       settled output with k units high in the run that gave s_ab
              (for a = b the bracket is L_a + s_aa - S_a)
    d_n       clock jitter, normal with an rms value estimated from .noise (fixed seed)
    r(t)      rail deviation, r = IDFT[H(f) I(f)], with I the spectrum of the rail
              current i(t) = c_ab(t - t_n) less its mean, c_ab the measured current
              over the same symbols, and H the rail's response to drawn current
    V         rail voltage.

The first side lobe is the power of the period's Fourier lines in
f_b <= f < 2 f_b (125 to 250 MHz), and the suppression is that power for NRZ of
the same bits with levels L_0 and L_6 over the power of y(t), in dB.
"""

from dataclasses import dataclass, field

import numpy as np

from .encoder import SYMBOLS_PER_BIT, differential_level, symbol_units

SYMBOL_TIME = 2e-9
BIT_RATE = 1 / (SYMBOLS_PER_BIT * SYMBOL_TIME)
SAMPLES_PER_SYMBOL = 128
LEVEL_UNITS = (0, 1, 3, 5, 6)
JITTER_SEED = 511


@dataclass
class Parameters:
    levels: dict
    responses: dict = field(default_factory=dict)
    settled: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    rail_volts: float = 1.2
    rail_frequency: np.ndarray = None
    rail_response: np.ndarray = None
    jitter_seconds: float = 0.0

    def check(self):
        missing = [units for units in LEVEL_UNITS if units not in self.levels]
        if missing:
            raise ValueError(f"no level for {missing} units high")
        for values in list(self.responses.values()) + list(self.currents.values()):
            if np.shape(values) != (SAMPLES_PER_SYMBOL,) or not np.all(np.isfinite(values)):
                raise ValueError("a measured symbol must hold SAMPLES_PER_SYMBOL finite samples")
        if self.responses and set(self.settled) != set(LEVEL_UNITS):
            raise ValueError("measured responses need the settled level of every code")
        if not self.jitter_seconds >= 0:
            raise ValueError(f"jitter {self.jitter_seconds} s is not a positive rms value")
        if self.currents and self.rail_response is None:
            raise ValueError("rail currents need the rail's response")


def ideal_parameters(swing=1.2):
    """The staircase of the shaping table with exact levels and instant edges."""
    return Parameters(levels={units: differential_level(units, swing) for units in LEVEL_UNITS})


def steady_symbols(bits):
    """Units high for each symbol of one period in the periodic steady state."""
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    return symbol_units(bits * 2)[SYMBOLS_PER_BIT * len(bits):]


def symbol(parameters, before, after, shift=0.0):
    """Output over one symbol that moves from `before` to `after` units high."""
    low, high = parameters.levels[before], parameters.levels[after]
    flat = np.full(SAMPLES_PER_SYMBOL, high)
    if not parameters.responses:
        return flat
    measured = parameters.responses[(before, after)]
    if shift:
        tau = np.arange(SAMPLES_PER_SYMBOL)
        measured = np.interp(tau - shift * SAMPLES_PER_SYMBOL / SYMBOL_TIME, tau, measured)
    if before == after:
        return low + measured - parameters.settled[before]
    settled_low, settled_high = parameters.settled[before], parameters.settled[after]
    return low + (high - low) * (measured - settled_low) / (settled_high - settled_low)


def rail_deviation(units, parameters):
    """r(t) over one period from the measured rail current of each symbol."""
    current = np.concatenate([parameters.currents[(units[n - 1], units[n])]
                              for n in range(len(units))])
    return periodic_response(current, SYMBOL_TIME / SAMPLES_PER_SYMBOL,
                             parameters.rail_frequency, parameters.rail_response)


def periodic_response(current, sample_time, known_frequency, known_response):
    """IDFT[H(f) I(f)] for one period of a current, its mean left out."""
    current = np.asarray(current, dtype=float)
    spectrum = np.fft.rfft(current - current.mean())
    frequency = np.fft.rfftfreq(current.size, sample_time)
    response = interpolate_response(frequency, known_frequency, known_response)
    return np.fft.irfft(response * spectrum, current.size)


def interpolate_response(frequency, known_frequency, known_response):
    """H at each DFT line, linear in log frequency, held beyond the sweep, zero at DC."""
    known_frequency = np.asarray(known_frequency, dtype=float)
    known_response = np.asarray(known_response, dtype=complex)
    if known_frequency.ndim != 1 or known_frequency.size < 2 or known_frequency.shape != known_response.shape:
        raise ValueError("the rail's response needs two or more points")
    if np.any(np.diff(known_frequency) <= 0) or known_frequency[0] <= 0:
        raise ValueError("the rail's response must rise in frequency from above zero")
    result = np.zeros(frequency.size, dtype=complex)
    inside = frequency > 0
    where = np.log(np.clip(frequency[inside], known_frequency[0], known_frequency[-1]))
    grid = np.log(known_frequency)
    result[inside] = (np.interp(where, grid, known_response.real)
                      + 1j * np.interp(where, grid, known_response.imag))
    return result


def waveform(bits, parameters, seed=JITTER_SEED):
    """y(t) over one period, SAMPLES_PER_SYMBOL samples a symbol."""
    parameters.check()
    units = steady_symbols(bits)
    kinds = {(units[n - 1], units[n]) for n in range(len(units))}
    for measured in ("responses", "currents"):
        missing = kinds - set(getattr(parameters, measured)) if getattr(parameters, measured) else set()
        if missing:
            raise ValueError(f"no measured {measured} for the moves {sorted(missing)}")
    jitter = np.random.default_rng(seed).normal(0.0, parameters.jitter_seconds, len(units))
    output = np.concatenate([symbol(parameters, units[n - 1], units[n], jitter[n])
                             for n in range(len(units))])
    if parameters.currents:
        output = output * (1 + rail_deviation(units, parameters) / parameters.rail_volts)
    return output


def nrz(bits, low, high):
    """NRZ of one period of `bits` with instant edges, on the model's time grid."""
    per_bit = SYMBOLS_PER_BIT * SAMPLES_PER_SYMBOL
    return np.repeat(np.where(np.asarray(bits) > 0, high, low).astype(float), per_bit)


def sidelobe_power(wave, sample_time, bit_rate=BIT_RATE):
    """Power of one period's Fourier lines from bit_rate up to twice bit_rate, V^2."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or wave.size < 8 or not np.all(np.isfinite(wave)):
        raise ValueError("a period needs eight or more finite samples")
    coefficients = np.fft.rfft(wave) / wave.size
    frequency = np.fft.rfftfreq(wave.size, sample_time)
    band = (frequency >= bit_rate * (1 - 1e-9)) & (frequency < 2 * bit_rate * (1 - 1e-9))
    if np.count_nonzero(band) < 1 or frequency[-1] < 2 * bit_rate:
        raise ValueError("the period is too short or too coarse for the first side lobe")
    return float(2 * np.sum(np.abs(coefficients[band]) ** 2))


def suppression_db(bits, parameters, seed=JITTER_SEED):
    """First side lobe of NRZ over that of the model, in dB."""
    sample_time = SYMBOL_TIME / SAMPLES_PER_SYMBOL
    shaped = waveform(bits, parameters, seed)
    reference = nrz(bits, parameters.levels[0], parameters.levels[6])
    return 10 * np.log10(sidelobe_power(reference, sample_time) / sidelobe_power(shaped, sample_time))


def one_period(time, wave, start, period, first, last, samples):
    """`samples` points of exactly one period from `start`, resampled uniformly.

    The window must lie inside [first, last], the part of the record that is
    in the periodic steady state, and inside the record itself.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be vectors of one length")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")
    if not period > 0 or samples < 8:
        raise ValueError("a period must be positive and hold eight or more samples")
    end = start + period
    if start < first or end > last:
        raise ValueError(f"window {start:.4e} to {end:.4e} s leaves the steady state {first:.4e} to {last:.4e} s")
    if start < time[0] or end > time[-1]:
        raise ValueError(f"window {start:.4e} to {end:.4e} s leaves the record")
    instants = start + period * np.arange(samples) / samples
    return np.interp(instants, time, wave)
