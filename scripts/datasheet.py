#!/usr/bin/env python3
"""Write the datasheet of the shaper macro from the sign-off values of one run."""

import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from shaper.tester import AIM_VPP, DEFAULT_CODE  # noqa: E402

LEAVES = ("dac_array", "predriver", "bias", "ldo_amp", "ldo_divider", "ldo_pass", "decap")
CONFIGS = ("shaper", "crossings") + LEAVES
NOT_MEASURED = "not measured in this run"
HEADER = ["row", "where", "value", "unit", "netlist"]
STATISTIC = re.compile(r"(\w+), \w+ of \d+ samples")

CORE = "extracted core"
BENCH_SOURCES = {
    "dc": CORE,
    "ripple": CORE,
    "enable": CORE,
    "startup": CORE,
    "prbs9": CORE,
    "prbs5": CORE,
    "stability": "extracted regulator and bias",
    "array_levels": "extracted layout",
    "predriver": "extracted layout",
    "bias": "extracted layout",
    "amp_offset": "extracted layout",
    "ldo_divider": "extracted layout",
    "ldo_pass": "extracted layout",
    "decap": "extracted layout",
    "spectrum": "model",
    "logic": "logic simulation",
    "flow": "routed logic",
}
FIGURE_SOURCES = {
    "prbs5.agreement_db": "model against " + CORE,
    "flow.simulated_setup_slack_ns": "static timing of the simulated logic",
    "flow.simulated_hold_slack_ns": "static timing of the simulated logic",
}

LEAF_TITLES = {
    "dac_array": "Output array",
    "predriver": "Pre-driver",
    "bias": "Bias",
    "ldo_amp": "Error amplifier",
    "ldo_divider": "Feedback divider",
    "ldo_pass": "Pass device",
    "decap": "Decap",
}

# folders of the benches that run the tester's trim search
TRIM_BENCHES = ("dc", "ripple", "prbs5")

PINS = [
    ("vdd", "supply", "vdd", "Supply, 1.62 to 1.98 V, shared with busy logic"),
    ("vss", "supply", "common", "Ground of every block"),
    ("clk", "input", "vdd", "Symbol clock, 500 MHz, CMOS"),
    ("rst_n", "input", "vdd", "Reset, active low. It is asserted asynchronously and released on clk by a two-flop "
     "synchroniser. Reset holds the output at code 0 with the balance units on"),
    ("data", "input", "vdd", "Serial data, 125 Mb/s NRZ, changing midway between rising clk edges"),
    ("en", "input", "vdd", "Enables the bias and the regulator. When low, the rail discharges and the outputs "
     "idle low"),
    ("vref", "input", "analog", "Reference, 0.6 V. The testbenches feed it through 1 kOhm"),
    ("trim0 .. trim4", "input", "vdd", "Swing trim code, static, trim4 is the MSB. The default code is 16"),
    ("outp, outn", "output", "vreg", "Differential staircase, 50 Ohm a side, common mode vreg/2"),
    ("vreg", "output", "vreg", "Regulated rail of about 1.2 V, brought out for test only"),
]

OPERATING = [
    ("Supply vdd", "1.62 to 1.98 V"),
    ("Temperature", "-40 to 125 C"),
    ("Clock clk", "500 MHz"),
    ("Data rate", "125 Mb/s"),
    ("Reference vref", "0.6 V"),
    ("Load", "100 Ohm differential between outp and outn"),
    ("Trim code", f"0 to 31, default {DEFAULT_CODE}"),
]

DIAGRAM = """\
                   en, vref 0.6 V, trim[4:0]
                             |
 en --> [bias] --ibias--> [ldo] --vpd, vreg ~1.2 V--+--------------------+
                                                    | vpd                | vreg
                                                    v                    v
 clk 500 MHz --> [shaper_logic] --14 unit bits--> [predriver] x14 --> [dac_array] --> outp, outn
 data 125 Mb/s   (standard cells, on vdd)                                              100 Ohm differential
 rst_n"""

PLOTS = {
    "staircase": "datasheet_staircase.png",
    "spectrum": "datasheet_spectrum.png",
    "phase_margin": "datasheet_phase_margin.png",
    "enable": "datasheet_enable.png",
    "rejection": "datasheet_rejection.png",
    "layout": "datasheet_layout.png",
}
AGREEMENT = os.path.join("signoff", "shaper", "spec", "prbs5", "tt", "agreement.txt")
LOGIC_DEF = os.path.join("flow", "results", "sky130hd", "shaper_logic", "base", "6_final.def")


# configuration


def logic_die(build):
    """Width and height in um of the routed logic's die, or None when the build has no routed DEF."""
    path = os.path.join(build, LOGIC_DEF)
    if not os.path.isfile(path):
        return None
    units, area = None, None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:3] == ["UNITS", "DISTANCE", "MICRONS"]:
                units = float(words[3])
            elif words[:1] == ["DIEAREA"]:
                numbers = [float(word) for word in words if word.lstrip("-").isdigit()]
                if len(numbers) != 4:
                    raise ValueError(f"{path}: cannot read '{line.strip()}'")
                area = numbers
            if units and area:
                return (area[2] - area[0]) / units, (area[3] - area[1]) / units
    raise ValueError(f"{path}: no DIEAREA or no distance units")


def merge(base, extra):
    """Add the tables of `extra` onto `base`: lists add up, tables merge, scalars are replaced."""
    result = dict(base)
    for key, value in extra.items():
        if key in result and isinstance(result[key], list) and isinstance(value, list):
            result[key] = result[key] + value
        elif key in result and isinstance(result[key], dict) and isinstance(value, dict):
            result[key] = merge(result[key], value)
        else:
            result[key] = value
    return result


def load_config(path, root=ROOT, seen=()):
    path = os.path.abspath(path)
    if path in seen:
        raise ValueError(f"{path}: included twice")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.pop("include", [])
    if isinstance(included, str):
        included = [included]
    combined = {}
    for name in included:
        combined = merge(combined, load_config(os.path.join(root, name), root, seen + (path,)))
    combined = merge(combined, config)

    names = [spec["name"] for spec in combined.get("spec", [])]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise ValueError(f"{path}: rows listed twice: {', '.join(doubled)}")
    return combined


# values

def parse_where(text):
    """Split a `where` field into its corner, mismatch sample and sweep settings."""
    statistic = STATISTIC.fullmatch(text)
    if statistic:
        # a statistic over the samples, as "tt, 3sigma of 30 samples", stands for the corner
        return statistic.group(1), None, {}
    words = text.split()
    if not words or "=" in words[0]:
        raise ValueError(f"no corner in {text!r}")
    corner, rest = words[0], words[1:]
    sample = None
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit():
            raise ValueError(f"bad sample in {text!r}")
        sample = int(rest[1])
        rest = rest[2:]
    settings = {}
    for word in rest:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"bad setting {word!r} in {text!r}")
        settings[key] = float(value)
    return corner, sample, settings


def read_values(path):
    """Values of a values.csv by row name. Anything short, unknown or not a number raises ValueError."""
    values = {}
    with open(path, newline="") as handle:
        lines = csv.reader(handle)
        header = next(lines, None)
        if header != HEADER:
            raise ValueError(f"{path}: header {header}, expected {HEADER}")
        for number, fields in enumerate(lines, start=2):
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
            row, where, text, unit, _ = fields
            try:
                value = float(text)
                corner, sample, settings = parse_where(where)
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value {text!r} is not finite")
            if not row:
                raise ValueError(f"{path}:{number}: no row name")
            values.setdefault(row, []).append(
                {"corner": corner, "sample": sample, "settings": settings, "value": value, "unit": unit})
    return values


def check_values(values, config, path):
    """Refuse values of a row or corner that the configuration does not hold."""
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    corners = {corner["name"] for corner in config.get("corner", [])}
    for row, entries in values.items():
        if row not in specs:
            raise ValueError(f"{path}: row {row!r} is not in the configuration")
        for entry in entries:
            if entry["corner"] not in corners:
                raise ValueError(f"{path}: row {row!r} has unknown corner {entry['corner']!r}")
            if entry["unit"] != specs[row].get("unit", ""):
                raise ValueError(f"{path}: row {row!r} in {entry['unit']!r}, expected {specs[row].get('unit', '')!r}")


# summary of a row

SWEEP_NAMES = {"iload": "load", "trim": "trim code", "temp": "temperature", "vdd": "supply"}


def source(spec, kind):
    if kind == "analog":
        return "extracted layout"
    figure = spec["figure"]
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    bench = figure.split(".")[0]
    if bench not in BENCH_SOURCES:
        raise ValueError(f"row {spec['name']}: no source known for bench {bench!r}")
    return BENCH_SOURCES[bench]


def nominal_settings(config):
    """Sweep settings that count as typical: the tt corner's supply and temperature, the default code."""
    nominal = {"trim": float(DEFAULT_CODE)}
    for corner in config.get("corner", []):
        if corner["name"] == "tt":
            nominal["vdd"] = float(corner["vdd"])
            nominal["temp"] = float(corner["temp"])
    return nominal


def typical(entries, nominal):
    """Typical value and how it was taken, or None when the row has no tt value."""
    chosen = [entry for entry in entries if entry["corner"] == "tt"]
    if not chosen:
        return None
    held = []
    for key, value in nominal.items():
        if all(key in entry["settings"] for entry in chosen):
            narrowed = [entry for entry in chosen if entry["settings"][key] == value]
            if narrowed:
                chosen = narrowed
                held.append(key)
    left = sorted({key for entry in chosen for key in entry["settings"]} - set(held))

    words = ["tt"]
    if "temp" in held:
        words.append(f"{nominal['temp']:g} C")
    if "vdd" in held:
        words.append(f"{nominal['vdd']:g} V")
    if "trim" in held:
        words.append(f"code {nominal['trim']:g}")
    label = ", ".join(words)
    if len(chosen) > 1:
        if any(entry["sample"] is not None for entry in chosen):
            label = f"median of {len(chosen)} samples at {label}"
        else:
            over = ", ".join(SWEEP_NAMES.get(key, key) for key in left)
            label = f"median over {over} at {label}"
    return statistics.median(entry["value"] for entry in chosen), label


def summary(entries, nominal):
    """Least, typical and greatest value of a row as text cells."""
    if not entries:
        return NOT_MEASURED, NOT_MEASURED, NOT_MEASURED
    values = [entry["value"] for entry in entries]
    places = decimals(values)
    middle = typical(entries, nominal)
    middle_text = "no tt corner" if middle is None else f"{middle[0]:.{places}f} ({middle[1]})"
    return f"{min(values):.{places}f}", middle_text, f"{max(values):.{places}f}"


# formatting

def decimals(values, digits=4):
    """Decimal places that give the largest value of a row `digits` significant digits."""
    largest = max(abs(value) for value in values)
    if largest == 0:
        return 0
    return max(0, digits - 1 - math.floor(math.log10(largest)))


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.0f}" if abs(value) >= 1 else f"{value:.3e}"
    return text


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        return "none, reported"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def sweep(key, values):
    if key == "iload":
        return "load " + ", ".join(f"{1e3 * value:g}" for value in values) + " mA"
    if key == "trim":
        return "trim code " + ", ".join(f"{value:g}" for value in values)
    if key == "temp":
        return "temperature " + ", ".join(f"{value:g}" for value in values) + " C"
    if key == "vdd":
        return "vdd " + ", ".join(f"{value:g}" for value in values) + " V"
    return f"{key} " + ", ".join(f"{value:g}" for value in values)


def conditions(spec, config):
    corners = spec.get("corners") or [corner["name"] for corner in config.get("corner", [])]
    parts = [", ".join(corners)]
    if spec.get("samples"):
        parts.append(f"{spec['samples']} mismatch samples each")
    for key, values in spec.get("at", {}).items():
        parts.append(sweep(key, values))
    return ", ".join(parts)


def unit(spec):
    return spec.get("unit") or "count"


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lead = "   * - " if index == 0 else "     - "
            text = str(cell)
            # a cell of punctuation alone, such as %, would read as a section underline
            if text and not any(character.isalnum() for character in text):
                text = "\\" + text
            lines.append(lead + (text or "\\ "))
    return "\n".join(lines) + "\n"


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


# run folders

def corner_of(folder, corners):
    """Corner at the head of a run folder's name, such as ss_cold in ss_cold_sample_4."""
    for name in sorted(corners, key=len, reverse=True):
        if folder == name or folder.startswith(name + "_"):
            return name
    raise ValueError(f"run folder {folder!r} names no known corner")


def read_trim_code(path):
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"trim_code\s*=\s*(\d+)\s*", line)
            if match:
                return int(match.group(1))
    raise ValueError(f"{path}: no trim_code line")


def trim_codes(build, config_name, corners):
    """Trim codes that the tester picked, by corner, from every run of the trimming benches."""
    codes = {}
    spec = os.path.join(build, "signoff", config_name, "spec")
    for bench in TRIM_BENCHES:
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for run in sorted(os.listdir(folder)):
            log = os.path.join(folder, run, "command.log")
            if os.path.isfile(log):
                codes.setdefault(corner_of(run, corners), []).append(read_trim_code(log))
    return codes


def array_box(gds):
    """Width and height in um of a drawn leaf's top cell."""
    try:
        import klayout.db as db
    except ImportError:
        raise SystemExit("klayout.db is not importable here: run this script under $PYTHON_EXE") from None
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"{gds}: no drawn leaf")
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


# document

def characteristics(config, values, kind):
    nominal = nominal_settings(config)
    rows, missing = [], []
    for spec in config.get("spec", []):
        entries = values.get(spec["name"], [])
        if not entries:
            missing.append(spec["name"])
        low, middle, high = summary(entries, nominal)
        rows.append([f"{spec['about']} ({spec['name']})", conditions(spec, config), limit(spec),
                     low, middle, high, unit(spec), source(spec, kind)])
    header = ["Parameter", "Conditions", "Limit", "Min", "Typical", "Max", "Unit", "Source"]
    return table(header, rows, [24, 20, 9, 8, 14, 8, 5, 12]), missing


def corner_rows(configs):
    rows, seen = [], {}
    for config in configs:
        for corner in config.get("corner", []):
            entry = (corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typical"),
                     corner.get("cap", "typical"))
            if corner["name"] in seen:
                if seen[corner["name"]] != entry:
                    raise ValueError(f"corner {corner['name']} is defined twice, differently")
                continue
            seen[corner["name"]] = entry
            rows.append([corner["name"], entry[0], f"{entry[1]:g} V", f"{entry[2]:g} C", entry[3], entry[4]])
    return rows


def figure(name, caption, run):
    return f".. figure:: plots/{PLOTS[name]}\n\n   {caption} From the {run}.\n"


def render(run, configs, values, codes, boxes, spectrum_ready, die=None):
    shaper, crossings = configs["shaper"], configs["crossings"]
    out = []
    add = out.append

    add(heading("shaper datasheet", "="))
    add(f"This file is generated by scripts/datasheet.py from the values of the {run} "
        "and must not be edited by hand.\n")
    add("The shaper is a pulse-shaping transmit macro in SKY130. It takes a 125 Mb/s PRBS and sends it out as a "
        "five-level staircase at 500 MS/s, whose levels follow a sampled raised-cosine edge at 0, 1/6, 1/2, 5/6 "
        "and 1 of the span. The shaping pushes the first spectral side lobe (125 to 250 MHz) well below that of "
        "plain NRZ of the same swing.\n")
    add("The levels come from a voltage-mode DAC with non-binary weights. Each side has six unit slices, each an "
        "inverter and a 300 Ohm p+ poly resistor, grouped in 6R, 3R and 2R legs, so each side presents 50 Ohm to "
        "the 100 Ohm differential load. The slices run from a local rail of about 1.2 V, which a PMOS-pass "
        "regulator makes from vdd. The rail carries a production trim that sets the differential swing to "
        "1.2 V pp. A small synchronous logic block samples the data into a four-bit shift register, encodes it "
        "by the shaping table and retimes every unit on the same clock edge.\n")
    add("::\n\n" + "\n".join("   " + line if line else "" for line in DIAGRAM.splitlines()) + "\n")

    add(heading("Pins", "-"))
    add(table(["Pin", "Direction", "Domain", "Description"], [list(pin) for pin in PINS], [12, 10, 8, 70]))
    add("The digital inputs take CMOS levels on vdd. The outputs and vreg are on the regulated rail.\n")

    add(heading("Operating conditions", "-"))
    add(table(["Parameter", "Value"], [list(row) for row in OPERATING], [30, 70]))
    add("Every figure below was simulated at these corners. The crossings pair transistors, passives, supply and "
        "temperature in ways that no locked corner holds.\n")
    add(table(["Corner", "Process", "vdd", "Temperature", "Resistors", "Capacitors"],
              corner_rows([configs[name] for name in CONFIGS])))

    add(heading("Electrical characteristics", "-"))
    add(f"Every row that sign-off holds is listed with the values of the {run}. Min and max are taken over every "
        "value of the row, that is over every corner, mismatch sample and sweep point named under its "
        f"conditions. Typical is the value at tt (1.8 V, 27 C) and trim code {DEFAULT_CODE}, or the median at "
        "tt where mismatch samples or a sweep remain. The cell says which. A stretch row is a goal and gates "
        "nothing.\n")
    add("The source column says what was simulated. In \"extracted core\" every drawn leaf (bias, regulator "
        "leaves, decap, pre-drivers and output array) is extracted with capacitance only and its parallel "
        "fingers merged, and the logic runs as the kit's transistor netlists of its standard cells. The "
        "stability testbench holds the extracted bias and regulator alone, with a current load and 20 pF in "
        "place of the array. Rows of the model and of the logic flow say so.\n")
    add("The settling row is the worst of the first enable, from a discharged rail, and of twenty returns of en "
        "after 0.05 to 1.0 us low, in 0.05 us steps, while the rail still holds part of its charge.\n")
    missing = []
    sections = [
        ("Over the corners", shaper, values["shaper"]),
        ("At the crossings", crossings, values["crossings"]),
    ] + [(f"{LEAF_TITLES[name]} alone", configs[name], values[name]) for name in LEAVES]
    intros = {
        "At the crossings": "These rows repeat the specification's limits at the crossings.\n",
        "Output array alone": "The drawn array is simulated alone from its extracted netlist, with the rail held "
                              "at 1.2 V through a package resistance. The limit is the project's own.\n",
        "Pre-driver alone": "Each drawn leaf is also simulated alone from its extracted netlist. These limits "
                            "are the project's own.\n",
    }
    for title, config, row_values in sections:
        add(heading(title, "~"))
        if title in intros:
            add(intros[title])
        text, absent = characteristics(config, row_values, config["kind"])
        add(text)
        missing += absent
    if missing:
        add(f"These rows have no value in this run, so they are not met: {', '.join(missing)}.\n")

    add(heading("Waveforms", "-"))
    add(figure("staircase", "Differential output of the whole circuit at tt on PRBS-9, code 16, with the five "
                            "levels marked (extracted core).", run))
    if spectrum_ready:
        add(figure("spectrum", "Power spectrum over one steady-state period of PRBS-5 at tt: transistors "
                               "(extracted core), model, and NRZ of the same swing.", run))
    else:
        add("The spectrum of the transistors against the model is not plotted for this run, because its prbs5 "
            "run at tt wrote no agreement.txt.\n")
    add(figure("phase_margin", "Phase margin of the rail regulator over load for trim codes 0, 16 and 31 at "
                               "every corner (extracted regulator and bias).", run))
    add(figure("enable", "Rail at tt and 12 mA for trim codes 0, 16 and 31 after enable from a discharged rail, "
                         "and after the return of en that took longest to settle (extracted core).", run))
    add(figure("rejection", "Rejection of supply ripple at the rail over frequency at tt, code 16, for each "
                            "load (extracted regulator and bias).", run))

    add(heading("Trim", "-"))
    add(f"The swing is set by the rail, and the rail by the trim code on trim0 to trim4. On the tester, at 27 C "
        f"and 1.8 V, the data is held at one and then at zero, and the differential full-scale swing is read "
        f"with a voltmeter. A bisection over the 32 codes keeps the code whose swing lies nearest "
        f"{AIM_VPP:.4g} V. The aim sits slightly above 1.2 V because the swing falls by about 6% from -40 to "
        f"125 C, so the drift is centred in the window. The code is then held over supply and temperature.\n")
    add("In the testbenches the same search runs in one ngspice session per mismatch sample, so the sample stays "
        "the same while the code changes. These are the codes that it picked in this run, over every run of "
        "the dc, ripple and prbs5 testbenches at each corner:\n")
    rows = []
    for name in CONFIGS:
        for corner in [corner["name"] for corner in configs[name].get("corner", [])]:
            picked = codes.get(name, {}).get(corner)
            if not picked:
                continue
            rows.append([corner, f"{min(picked)} to {max(picked)}" if min(picked) != max(picked) else str(picked[0]),
                         str(len(picked))])
    add(table(["Corner", "Trim code", "Runs"], rows) if rows else "No run of this build picked a trim code.\n")

    add(heading("Layout", "-"))
    add("Every leaf of the analog core is drawn by its own klayout.db script. The areas are the bounding boxes "
        "of the leaves' top cells in the GDS of this build. The pre-driver is drawn once and placed fourteen "
        "times, so it counts fourteen times in the sum. The levels above the leaves have no layout, so the "
        "wiring between leaves is not in the sum.\n")
    rows, total = [], 0.0
    for name in LEAVES:
        width, height = boxes[name]
        count = 14 if name == "predriver" else 1
        total += count * width * height
        rows.append([LEAF_TITLES[name], f"{width:.1f} x {height:.1f}", f"{width * height:,.0f}", str(count)])
    rows.append(["Sum", "", f"{total:,.0f}", ""])
    add(table(["Leaf", "Size (um)", "Area (um2)", "Placed"], rows))
    logic = (f"The logic, placed and routed by the stock OpenROAD flow, sits on a die of {die[0]:.1f} um by "
             f"{die[1]:.1f} um (the DIEAREA of its routed DEF in this build)." if die
             else "The logic was not routed in this build.")
    add(logic + "\n")
    add(figure("layout", "The drawn output array, from the GDS of this build (drawn layout).", run))
    for name in LEAVES[1:]:
        add(f".. figure:: plots/{name}_layout.png\n\n   The drawn {LEAF_TITLES[name].lower()}, from the GDS of "
            f"the {run} (drawn layout).\n")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", required=True)
    parser.add_argument("--run", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--project", default=ROOT)
    arguments = parser.parse_args(argv)

    configs, values, codes = {}, {}, {}
    for name in CONFIGS:
        config = load_config(os.path.join(arguments.project, "signoff", f"{name}.toml"), arguments.project)
        path = os.path.join(arguments.build, "signoff", name, "spec", "values.csv")
        values[name] = read_values(path)
        check_values(values[name], config, path)
        configs[name] = config
        corners = [corner["name"] for corner in config.get("corner", [])]
        codes[name] = trim_codes(arguments.build, name, corners)

    boxes = {name: array_box(os.path.join(arguments.build, "layout", f"{name}.gds")) for name in LEAVES}
    spectrum_ready = os.path.isfile(os.path.join(arguments.build, AGREEMENT))
    text = render(arguments.run, configs, values, codes, boxes, spectrum_ready, logic_die(arguments.build))
    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
