#!/usr/bin/env python3
"""Plots of the datasheet from the run folders of one sign-off run."""

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import datasheet  # noqa: E402
from shaper.loopgain import read_columns  # noqa: E402
from shaper.settling import enable_windows, read_waveform  # noqa: E402
from shaper.stimulus import BIT_TIME, DATA_START  # noqa: E402
from shaper.waves import read_wrdata  # noqa: E402
from shaper.wholecircuit import COLUMNS  # noqa: E402

SIZE = (6, 3.5)
DPI = 100
SPEC = os.path.join("signoff", "shaper", "spec")
CODES = (0, 16, 31)
LOADS = (0.004, 0.009, 0.014)
LEVELS = (0, 1 / 6, 1 / 2, 5 / 6, 1)
LEVEL_NAMES = ("0", "1/6", "1/2", "5/6", "1")

# bits 34 to 38 of PRBS-9 (01001) hold a lone one and a lone zero between longer runs
STAIRCASE_FIRST_BIT = 34
STAIRCASE_BITS = 5

PRBS5_PERIOD = 31 * BIT_TIME
AGREEMENT_HEADER = ["#", "time_s", "transistors_v", "model_v", "nrz_v"]
SIDE_LOBE = (125e6, 250e6)


def footnote(figure, run, folder, source):
    figure.text(0.01, 0.01, f"{run}, {folder}, {source}", fontsize=7, color="0.35")


def save(figure, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def run_folder(build, *parts):
    folder = os.path.join(build, SPEC, *parts)
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"{folder}: no such run folder")
    return folder


# staircase

def level_marks(out):
    """The five levels of a staircase from the median of its top and bottom samples."""
    top = np.median(out[out > 0.75 * out.max()])
    bottom = np.median(out[out < 0.75 * out.min()])
    return [bottom + fraction * (top - bottom) for fraction in LEVELS]


def plot_staircase(build, run, path):
    folder = run_folder(build, "prbs9", "tt")
    time, vectors = read_wrdata(os.path.join(folder, "prbs9.txt"), COLUMNS)
    out = vectors["out"]
    start = DATA_START + STAIRCASE_FIRST_BIT * BIT_TIME
    stop = start + STAIRCASE_BITS * BIT_TIME
    if time[-1] < stop:
        raise ValueError(f"{folder}/prbs9.txt ends before {1e9 * stop:.0f} ns")
    shown = (time >= start) & (time <= stop)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(1e9 * time[shown], out[shown], color="C0", linewidth=1.2)
    for level, name in zip(level_marks(out), LEVEL_NAMES):
        axis.axhline(level, color="0.5", linestyle=":", linewidth=0.8)
        axis.annotate(name, (1.005, level), xycoords=("axes fraction", "data"), va="center", fontsize=8)
    axis.set_xlim(1e9 * start, 1e9 * stop)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("outp - outn (V)")
    axis.set_title("Staircase at tt, PRBS-9, code 16")
    axis.grid(True, axis="x", alpha=0.3)
    footnote(figure, run, "prbs9/tt", datasheet.CORE)
    save(figure, path)


# spectrum

def read_agreement(path):
    """Time and the three waveforms of one PRBS-5 period: transistors, model and NRZ."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path} is missing, so the spectrum cannot be plotted")
    with open(path) as handle:
        header = handle.readline().split()
        if header != AGREEMENT_HEADER:
            raise ValueError(f"{path}: header {' '.join(header)!r}, expected {' '.join(AGREEMENT_HEADER)!r}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected 4")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if len(rows) < 64 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: fewer than 64 rows or a value that is not finite")
    step = np.diff(data[:, 0])
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError(f"{path}: the time is not uniformly sampled")

    # The file may repeat the period's first point at its end.
    span = data[-1, 0] - data[0, 0]
    if abs(span - PRBS5_PERIOD) < 0.5 * step.mean():
        data = data[:-1]
    elif abs(span + step.mean() - PRBS5_PERIOD) > 0.5 * step.mean():
        raise ValueError(f"{path}: spans {1e9 * span:.2f} ns, not one PRBS-5 period of {1e9 * PRBS5_PERIOD:.0f} ns")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def line_spectrum(signal, step):
    """Frequencies and one-sided power of each line of one period's DFT."""
    count = len(signal)
    lines = np.fft.rfft(signal - np.mean(signal)) / count
    power = np.abs(lines) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return np.fft.rfftfreq(count, step), power


def plot_spectrum(build, run, path):
    time, transistors, model, nrz = read_agreement(os.path.join(build, SPEC, "prbs5", "tt", "agreement.txt"))
    step = time[1] - time[0]
    frequency, reference = line_spectrum(nrz, step)
    scale = reference.max()
    shown = (frequency > 0) & (frequency <= 1e9)
    floor = -80

    def decibels(power):
        return np.maximum(10 * np.log10(power[shown] / scale + 1e-30), floor)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.axvspan(1e-6 * SIDE_LOBE[0], 1e-6 * SIDE_LOBE[1], color="0.9", label="first side lobe")
    megahertz = 1e-6 * frequency[shown]
    axis.plot(megahertz, decibels(reference), ".-", markersize=2, linewidth=0.7, color="0.55", label="NRZ, same swing")
    axis.plot(megahertz, decibels(line_spectrum(transistors, step)[1]), "o", markersize=2.5, color="C0",
              label="transistors")
    axis.plot(megahertz, decibels(line_spectrum(model, step)[1]), "x", markersize=3, color="C1", label="model")
    axis.set_xlim(0, 1000)
    axis.set_ylim(floor, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("line power (dB to largest NRZ line)")
    axis.set_title("Spectrum over one PRBS-5 period at tt")
    axis.legend(fontsize=7, loc="upper right")
    footnote(figure, run, "prbs5/tt", f"model and {datasheet.CORE}")
    save(figure, path)


# regulator

def plot_phase_margin(build, run, path):
    config = datasheet.load_config(os.path.join(datasheet.ROOT, "signoff", "shaper.toml"))
    values = datasheet.read_values(os.path.join(build, "signoff", "shaper", "spec", "values.csv"))
    entries = values.get("phase_margin", [])
    if not entries:
        raise ValueError("values.csv holds no phase_margin values")
    corners = [corner["name"] for corner in config["corner"]]
    low = next(spec["min"] for spec in config["spec"] if spec["name"] == "phase_margin")

    figure, axes = plt.subplots(1, len(corners), figsize=SIZE, sharey=True)
    for axis, corner in zip(axes, corners):
        for index, code in enumerate(CODES):
            points = sorted((entry["settings"]["iload"], entry["value"]) for entry in entries
                            if entry["corner"] == corner and entry["settings"].get("trim") == code)
            if [load for load, _ in points] != list(LOADS):
                raise ValueError(f"phase_margin at {corner}, code {code}: loads {[l for l, _ in points]}")
            axis.plot([1e3 * load for load, _ in points], [margin for _, margin in points], marker="o",
                      markersize=3, color=f"C{index}", label=f"code {code}")
        axis.axhline(low, color="C3", linestyle="--", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xticks([1e3 * load for load in LOADS])
        axis.set_xlabel("load (mA)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("phase margin (degrees)")
    axes[0].set_ylim(low - 5, None)
    axes[-1].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Regulator phase margin over load, limit of {low:g} degrees dashed", fontsize=10)
    footnote(figure, run, "stability, phase_margin rows", "extracted regulator and bias")
    save(figure, path)


def read_settling(path):
    """Settling figures of the enable bench's post.log, by name."""
    found = {}
    with open(path) as handle:
        for line in handle:
            key, equals, value = line.partition("=")
            if equals:
                found[key.strip()] = float(value)
    for name in ("first_settle_us", "reenable_settle_us", "reenable_low_us"):
        if name not in found:
            raise ValueError(f"{path}: no {name} line")
    return found


def plot_enable(build, run, path, threshold=0.9):
    figure, axis = plt.subplots(figsize=SIZE)
    for index, code in enumerate(CODES):
        folder = run_folder(build, "enable", f"tt_trim_{code}")
        time, rail, enable = read_waveform(os.path.join(folder, "vreg.txt"))
        settled = read_settling(os.path.join(folder, "post.log"))
        windows, falls = enable_windows(time, enable, threshold)
        lows = [rise - max(fall for fall in falls if fall < rise) for rise, _ in windows[1:]]
        worst = windows[1 + int(np.argmin(np.abs(np.array(lows) - 1e-6 * settled["reenable_low_us"])))][0]
        cases = [(windows[0][0], "-", f"code {code}, first enable, {settled['first_settle_us']:.2f} us"),
                 (worst, "--", f"code {code}, after {settled['reenable_low_us']:.2f} us low, "
                               f"{settled['reenable_settle_us']:.2f} us")]
        for start, style, label in cases:
            since = 1e6 * (time - start)
            shown = (since >= -0.2) & (since <= 3)
            axis.plot(since[shown], rail[shown], style, color=f"C{index}", label=label)
    axis.axvline(2, color="C3", linestyle=":", linewidth=0.8, label="limit, 2 us")
    axis.set_xlim(-0.2, 3)
    axis.set_xlabel("time after en rises (us)")
    axis.set_ylabel("vreg (V)")
    axis.set_title("Rail after enable and after the slowest return of en at tt, 12 mA", fontsize=9)
    axis.legend(fontsize=6, loc="lower right")
    axis.grid(True, alpha=0.3)
    footnote(figure, run, "enable/tt_trim_*", datasheet.CORE)
    save(figure, path)


def plot_rejection(build, run, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for index, load in enumerate(LOADS):
        folder = run_folder(build, "stability", f"tt_iload_{load:g}_trim_16")
        frequency, (rail,) = read_columns(os.path.join(folder, "psrr.txt"), 1)
        rejection = -20 * np.log10(np.abs(rail))
        at = np.interp(7, np.log10(frequency), rejection)
        axis.semilogx(frequency, rejection, color=f"C{index}",
                      label=f"{1e3 * load:g} mA, {at:.1f} dB at 10 MHz")
        axis.plot([1e7], [at], "o", color=f"C{index}", markersize=4)
    axis.set_xlim(10, 2e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("vdd to vreg rejection (dB)")
    axis.set_title("Supply rejection at the rail, tt, code 16")
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(True, which="both", alpha=0.3)
    footnote(figure, run, "stability/tt_iload_*_trim_16/psrr.txt", "extracted regulator and bias, 20 pF in place of the array")
    save(figure, path)


# layout

def plot_layout(build, run, path):
    import klayout.db as db
    import plot_layout as drawing

    gds = os.path.join(build, "layout", "dac_array.gds")
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"{gds}: no drawn array")
    layout = db.Layout()
    layout.read(gds)
    shapes = [drawing.polygons(layout, layout.top_cell(), number) for number, _, _, _ in drawing.LAYERS]

    figure = plt.figure(figsize=SIZE)
    grid = figure.add_gridspec(2, 4, height_ratios=[1, 2.3], width_ratios=[1, 1, 1, 0.8])
    row = figure.add_subplot(grid[0, :])
    drawing.draw(row, shapes)
    row.set_title("dac_array, 16 slots", fontsize=9)
    row.tick_params(labelsize=7)
    row.set_xlabel("um", fontsize=7)

    # slot 7 holds p0
    window = (20.4 * 7 - 0.5, -0.5, 20.4 * 8 + 0.5, 59)
    views = [("p0: devices, met1", ("nwell", "diff", "tap", "rpm", "poly", "met1")),
             ("p0: met2, met3", ("rpm", "met2", "met3")),
             ("p0: met4, met5", ("met4", "met5"))]
    for column, (title, names) in enumerate(views):
        axis = figure.add_subplot(grid[1, column])
        drawing.draw(axis, shapes, window, names)
        axis.set_title(title, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.set_xlabel("um", fontsize=7)
    handles, labels = row.get_legend_handles_labels()
    key = figure.add_subplot(grid[1, 3])
    key.axis("off")
    key.legend(handles, labels, fontsize=7, loc="center left", frameon=False)
    footnote(figure, run, "layout/dac_array.gds", "drawn layout")
    save(figure, path)


PLOTTERS = {
    "staircase": plot_staircase,
    "spectrum": plot_spectrum,
    "phase_margin": plot_phase_margin,
    "enable": plot_enable,
    "rejection": plot_rejection,
    "layout": plot_layout,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", required=True)
    parser.add_argument("--run", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--plot", action="append", choices=sorted(PLOTTERS),
                        help="make only this plot (repeatable)")
    arguments = parser.parse_args(argv)

    os.makedirs(arguments.output, exist_ok=True)
    failed = []
    for name in arguments.plot or PLOTTERS:
        path = os.path.join(arguments.output, datasheet.PLOTS[name])
        try:
            PLOTTERS[name](arguments.build, arguments.run, path)
        except (OSError, ValueError) as error:
            plt.close("all")
            # An old plot of another run must not stay beside this run's.
            if os.path.exists(path):
                os.remove(path)
            print(f"plot_datasheet: {name} not plotted: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plot_datasheet: {len(failed)} plot(s) failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
