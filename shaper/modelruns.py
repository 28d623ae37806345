"""Block simulations that give the spectrum model its parameters at one corner."""

import math
import os

import numpy as np

from . import bench
from .encoder import symbol_units
from .logiccheck import crossings
from .model import LEVEL_UNITS, SAMPLES_PER_SYMBOL, SYMBOL_TIME, Parameters
from .session import run_batch
from .stimulus import CLOCK_PERIOD, DATA_START, FIRST_SAMPLE, data_pwl, data_stop, pwl_source
from .symbols import decode
from .waves import read_wrdata

# every kind of symbol that 125 Mb/s data makes, twice or more after the first bit
TRANSITION_BITS = (0, 0, 1, 1, 0, 0, 1, 0)
# symbols before this one are not used, the logic is still leaving reset
FIRST_USED_SYMBOL = 4
CELL_LIBRARY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOGIC_NETLIST = os.path.join(bench.ROOT, "build", "logic", "shaper_logic.spice")
RAIL_DECAP = 1e-9
RAIL_SWEEP = (1e5, 2e10)
NOISE_START = 1e6
STAGES = ("clock_buffer", "retiming_flop", "predriver")


def rail_response(session, folder):
    """Rail voltage for 1 A drawn from vreg, over frequency, from an AC run."""
    session.set_params(rail_ac=1)
    start, stop = RAIL_SWEEP
    session.command(f"ac dec 10 {start:g} {stop:g}")
    path = os.path.join(folder, "rail_ac.txt")
    session.command(f"wrdata {path} real(v(vreg)) imag(v(vreg))")
    session.set_params(rail_ac=0)
    frequency, vectors = read_wrdata(path, ["real", "imag"])
    return frequency, vectors["real"] + 1j * vectors["imag"]


def block_deck(env, rail, pd_rail):
    units = bench.UNIT_NAMES
    lines = [
        "model block: logic, pre-drivers and output array on a stiff trimmed rail",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {os.path.expandvars(CELL_LIBRARY)}",
        f".include {LOGIC_NETLIST}",
        "",
        "* rails at this run's trimmed level, stiff, so the regulator's own response is added in the model",
        f"vrail rail 0 {rail:.6f}",
        "rrail rail vreg 0.2",
        f"creg vreg 0 {RAIL_DECAP:g}",
        f"vpdsrc pdrail 0 {pd_rail:.6f}",
        "rpd pdrail vpd 2",
        f"cpd vpd 0 {RAIL_DECAP:g}",
        "vlogic vdd 0 {vdd}",
        "",
        "* clock, reset and data as in the whole-circuit benches",
        "vclock clock_source 0 pulse(0 {vdd} 0.95n 100p 100p 0.9n 2n)",
        "rclock clock_source clk 50",
        "xclock clk 0 0 vdd vdd clock_tree sky130_fd_sc_hd__clkbuf_16",
        "cwire_clock clock_tree 0 30f",
        "vreset reset_source 0 pwl(0 0 13.95n 0 14.05n {vdd})",
        "rreset reset_source rst_n 50",
        pwl_source("vdata", "data_source", data_pwl(TRANSITION_BITS, high="vdd")),
        "rdata data_source data 50",
        "",
        "xlogic vdd 0 clock_tree rst_n data " + " ".join(f"logic_{name}" for name in units) + " shaper_logic",
        "",
        "* pre-drivers and array as in shaper_analog",
    ]
    for name in units:
        lines += [f"cwire_{name} logic_{name} 0 15f",
                  f"xpre_{name} vpd 0 logic_{name} drive_{name} predriver"]
    lines += [
        "xdac vreg 0 " + " ".join(f"drive_{name}" for name in units) + " outp outn dac_array",
        "cwire_outp outp 0 40f",
        "cwire_outn outn 0 40f",
        "rload outp outn 100",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "",
        ".control",
        "save v(outp) v(outn) i(vrail) i(vpdsrc) v(clock_tree) v(logic_p0) v(logic_n0)",
        f"tran 5p {data_stop(len(TRANSITION_BITS)):.4e} 0 20p",
        "wrdata block.txt v(outp)-v(outn) i(vrail)+i(vpdsrc) v(clock_tree) v(logic_p0) v(logic_n0)",
        ".endc",
        ".end",
    ]
    return bench.write_deck(env, "block.sp", lines)


def block_waveforms(path):
    """The block run's vectors, with the rail current counted as drawn from the rails."""
    time, waves = read_wrdata(path, ["out", "supplied", "clock", "flop_p", "flop_n"])
    # ngspice counts a source's current as flowing into its positive node
    waves["current"] = -waves["supplied"]
    return time, waves


def symbol_records(time, output, current, units, instants, first=FIRST_USED_SYMBOL):
    """Mean output and rail current of each kind of symbol, and each code's settled output.

    Symbol n runs from instants[n - 1] to instants[n], the settled sampling
    points of its neighbours, so that it holds the whole move from units[n - 1]
    to units[n]. Each record is resampled to SAMPLES_PER_SYMBOL points.
    """
    if len(instants) != len(units):
        raise ValueError("one sampling instant is needed for each symbol")
    if instants[-1] > time[-1]:
        raise ValueError("the record ends before the last symbol")
    records, charges, settled = {}, {}, {}
    for n in range(max(first, 1), len(units)):
        start, end = instants[n - 1], instants[n]
        grid = start + (end - start) * np.arange(SAMPLES_PER_SYMBOL) / SAMPLES_PER_SYMBOL
        kind = (units[n - 1], units[n])
        records.setdefault(kind, []).append(np.interp(grid, time, output))
        charges.setdefault(kind, []).append(np.interp(grid, time, current))
        settled.setdefault(units[n], []).append(float(np.interp(end, time, output)))
    missing = [units for units in LEVEL_UNITS if units not in settled]
    if missing:
        raise ValueError(f"the run never settles at {missing} units high")
    mean = lambda groups: {kind: np.mean(values, axis=0) for kind, values in groups.items()}
    return mean(records), mean(charges), {units: float(np.mean(values)) for units, values in settled.items()}


def edge_slope(time, wave, threshold, start):
    """Least |dv/dt| at the threshold crossings after `start`, rising and falling edges alike."""
    slope = np.gradient(wave, time)
    moments = [moment for moment in crossings(time, wave, threshold) if moment >= start]
    if not moments:
        raise ValueError(f"no crossing of {threshold:.3f} V after {start:g} s")
    return min(abs(float(np.interp(moment, time, slope))) for moment in moments)


def transition_run(env, rail, pd_rail, supply):
    """Output and rail current of every kind of symbol, and the edge slopes of the clock and a flop."""
    run_batch(block_deck(env, rail, pd_rail), env["dir"])
    time, waves = block_waveforms(os.path.join(env["dir"], "block.txt"))
    units = symbol_units(TRANSITION_BITS)
    # The block's own swing slices its symbols, since the held levels may belong to a different circuit.
    running = waves["out"][time >= DATA_START]
    block_swing = np.percentile(running, 99.5) - np.percentile(running, 0.5)
    found = decode(time, waves["out"], FIRST_SAMPLE, CLOCK_PERIOD, units, block_swing, skip=FIRST_USED_SYMBOL)
    if found["errors"]:
        raise ValueError(f"the model's block run decodes {found['errors']} symbols wrongly")
    instants = FIRST_SAMPLE + (np.arange(len(units)) + found["latency"] + found["phase"] / 16) * CLOCK_PERIOD
    responses, currents, settled = symbol_records(time, waves["out"], waves["current"], units, instants)
    slopes = {
        "clock": edge_slope(time, waves["clock"], supply / 2, DATA_START),
        "flop": min(edge_slope(time, waves[name], supply / 2, DATA_START) for name in ("flop_p", "flop_n")),
    }
    return responses, currents, settled, slopes


def noise_deck(env, stage, supply, pd_rail, edge):
    """Input noise of one stage, its input held at its own switching point.

    The noise is taken up to 1 / (2 edge), the band that an input edge of that
    length passes, because a stage held at its high-gain point would otherwise
    count noise that an edge crosses too fast to see.
    """
    source = "vin in 0 dc 0 ac 1"
    if stage == "clock_buffer":
        circuit = [source,
                   "xstage in 0 0 vdd vdd out sky130_fd_sc_hd__clkbuf_16",
                   "* the clock pins of 22 flops and the tree's wire",
                   "cload out 0 100f"]
        half, node = supply / 2, "v(out)"
    elif stage == "retiming_flop":
        circuit = [source,
                   "xstage in 0 vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1",
                   "cload q 0 17f"]
        # the flop's clock edge is set by its two clock inverters
        half, node = supply / 2, "v(xstage.a_193_47#)"
    elif stage == "predriver":
        circuit = [source,
                   "xstage vpd 0 in out predriver",
                   "* one unit gate",
                   "cload out 0 450f"]
        half, node = pd_rail / 2, "v(out)"
    else:
        raise ValueError(f"no stage {stage}")
    lines = [
        f"model jitter: {stage} at its switching point",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {os.path.expandvars(CELL_LIBRARY)}",
        "vsupply vdd 0 {vdd}",
        f"vpdsupply vpd 0 {pd_rail:.6f}",
        *circuit,
        ".control",
        f"dc vin 0 {supply:.4f} 0.0005",
        f"meas dc switching when {node}={half:.5f}",
        "alter vin dc = $&switching",
        "op",
        f"noise {node} vin dec 20 {NOISE_START:g} {1 / (2 * edge):.4e}",
        "setplot noise2",
        "print inoise_total",
        ".endc",
        ".end",
    ]
    return bench.write_deck(env, f"noise_{stage}.sp", lines)


def printed(log_path, name):
    """The last value printed as `name = value` in an ngspice log."""
    value = None
    with open(log_path) as handle:
        for line in handle:
            fields = line.split("=")
            if len(fields) == 2 and fields[0].strip() == name:
                try:
                    value = float(fields[1])
                except ValueError:
                    raise ValueError(f"{log_path}: unreadable {name} in '{line.strip()}'") from None
    if value is None or not math.isfinite(value):
        raise ValueError(f"{log_path}: no value of {name}")
    return value


def jitter_estimate(noise, slopes):
    """rms jitter of one unit edge: each stage's input noise over its input slope, in quadrature.

    This is an estimate: ngspice has no periodic noise analysis, so each stage
    is held at its own switching point.
    """
    if set(noise) != set(STAGES) or set(slopes) != set(STAGES):
        raise ValueError(f"noise and slope of {list(STAGES)} are needed")
    parts = {}
    for stage in STAGES:
        if not noise[stage] > 0 or not abs(slopes[stage]) > 0:
            raise ValueError(f"{stage}: noise {noise[stage]} V over slope {slopes[stage]} V/s")
        parts[stage] = noise[stage] / abs(slopes[stage])
    return math.sqrt(sum(part ** 2 for part in parts.values())), parts


def measure(env, session, code):
    """Model parameters at this run's corner, with the trim `code` already chosen.

    Returns the parameters and the figures to print, or None for the
    parameters when the rail guard fails.
    """
    supply = float(env["vdd"])
    bench.run_conditions(session, env)
    levels = {units: bench.held_level(session, code, units) for units in LEVEL_UNITS}
    healthy = bench.rail_guard(session, code)
    rail, pd_rail = session.values(["v(vreg)", "v(xdut.vpd)"])
    swing = levels[6] - levels[0]
    figures = {"rail_v": rail, "swing_vpp": swing}
    if not healthy or swing < bench.LEAST_SWING:
        return None, figures
    frequency, response = rail_response(session, env["dir"])

    responses, currents, settled, slopes = transition_run(env, rail, pd_rail, supply)
    # each stage's input edge, as a full-swing ramp
    edges = {"clock_buffer": 100e-12, "retiming_flop": supply / slopes["clock"],
             "predriver": supply / slopes["flop"]}
    noise = {}
    for stage in STAGES:
        log = run_batch(noise_deck(env, stage, supply, pd_rail, edges[stage]), env["dir"])
        noise[stage] = printed(log, "inoise_total")
    jitter, parts = jitter_estimate(noise, {stage: supply / edges[stage] for stage in STAGES})

    for stage, part in parts.items():
        figures[f"jitter_{stage}_fs"] = 1e15 * part
    figures["jitter_estimate_fs"] = 1e15 * jitter
    figures["rail_impedance_10meg_ohm"] = float(abs(np.interp(1e7, frequency, np.abs(response))))
    parameters = Parameters(levels=levels, responses=responses, settled=settled, currents=currents,
                            rail_volts=rail, rail_frequency=frequency, rail_response=response,
                            jitter_seconds=jitter)
    parameters.check()
    return parameters, figures
