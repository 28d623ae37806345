#!/usr/bin/env python3
"""Plots of the main job: the staircase and its spectrum against NRZ of the same swing."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from shaper.prbs import prbs
from shaper.stimulus import BIT_TIME, DATA_START
from shaper.waves import read_wrdata
from shaper.wholecircuit import COLUMNS

BITS = 128


def main(waves, folder):
    time, vectors = read_wrdata(waves, COLUMNS)
    out = vectors["out"]

    figure, axis = plt.subplots(figsize=(7, 3))
    shown = (time > DATA_START) & (time < DATA_START + 16 * BIT_TIME)
    axis.plot(1e9 * time[shown], out[shown])
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("outp - outn (V)")
    axis.set_title("Staircase, whole circuit at tt (schematic), PRBS-9")
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "staircase.png"), dpi=100)

    # uniform resampling over the data, 16 points a symbol
    step = BIT_TIME / 64
    grid = np.arange(DATA_START, DATA_START + BITS * BIT_TIME, step)
    shaped = np.interp(grid, time, out)
    swing = np.percentile(shaped, 99) - np.percentile(shaped, 1)
    bits = np.array(prbs(9, BITS))
    nrz = (np.repeat(bits, 64) - 0.5) * swing
    frequency = np.fft.rfftfreq(grid.size, step)
    figure, axis = plt.subplots(figsize=(7, 3))
    spectra = {label: np.abs(np.fft.rfft(signal * np.hanning(signal.size))) ** 2
               for label, signal in (("NRZ, same swing", nrz), ("shaper", shaped - shaped.mean()))}
    reference = spectra["NRZ, same swing"].max()
    for label, power in spectra.items():
        axis.plot(1e-6 * frequency, 10 * np.log10(power / reference + 1e-15), label=label)
    axis.set_xlim(0, 500)
    axis.set_ylim(-70, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB)")
    axis.set_title("Spectrum, 128 bits, whole circuit at tt (schematic)")
    axis.legend()
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "spectrum.png"), dpi=100)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
