#!/usr/bin/env python3
"""dac_block bench: pre-drivers and output array on the rail that the tester trim gives."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "scripts")]

from shaper import bench
from shaper.levels import level_errors_pct, worst_level_error_pct
from shaper.logiccheck import crossings
from shaper.session import Session, run_batch
from shaper.stimulus import CLOCK_PERIOD, EDGE, FIRST_EDGE, pwl_source
from shaper.waves import read_wrdata
from logic_to_spice import read_kit_pins

# the staircase up, full scale both ways, then the staircase down
CODES = (0, 1, 3, 5, 6, 0, 6, 5, 3, 1, 0)
LEVELS = (0, 1, 3, 5, 6)
LEAD_CYCLES = 4
HOLD_CYCLES = 3
WINDOW = 1.5e-9
# The flops come from the kit's own transistor netlists.
CELL_LIBRARY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOGIC_NETLIST = os.path.join(bench.ROOT, "build", "logic", "shaper_logic.spice")
RAIL_DECAP = 1e-9
OUTPUT_UNITS = bench.UNIT_NAMES[:12]
FLOP_PINS = {"CLK": "clock_tree", "RESET_B": "vdd", "SET_B": "vdd", "VGND": "0", "VNB": "0",
             "VPB": "vdd", "VPWR": "vdd"}
SIDES = (bench.UNIT_NAMES[:6], bench.UNIT_NAMES[6:12])
SAVED = ([f"v({name})" for name in bench.UNIT_NAMES]
         + [f"v(xdac.u{name})" for name in OUTPUT_UNITS]
         + [f"v(gate_{name})" for name in bench.UNIT_NAMES]
         + ["v(clk)", "v(outp)", "v(outn)", "v(vreg)", "v(vpd)", "i(vrail)", "i(vpdsrc)"])
NAMES = (list(bench.UNIT_NAMES) + [f"unit_{name}" for name in OUTPUT_UNITS]
         + [f"gate_{name}" for name in bench.UNIT_NAMES]
         + ["clk", "outp", "outn", "vreg", "vpd", "irail", "ipd"])


def load_edge(index):
    """Clock edge that loads CODES[index] into the retiming flops."""
    return FIRST_EDGE + CLOCK_PERIOD * (LEAD_CYCLES + (index - 1) * HOLD_CYCLES)


def stop_time():
    return load_edge(len(CODES))


def held_window(index):
    """The last WINDOW before the next code is loaded."""
    end = load_edge(index + 1)
    return end - WINDOW, end


def input_points(name):
    """PWL points of one flop's D input; D moves midway between clock edges."""
    level = lambda code: "{vdd}" if bench.unit_bits(code)[name] else "0"
    points = [(0.0, level(CODES[0]))]
    for index in range(1, len(CODES)):
        before, after = bench.unit_bits(CODES[index - 1])[name], bench.unit_bits(CODES[index])[name]
        if before != after:
            moment = load_edge(index) - CLOCK_PERIOD / 2
            points += [(moment - EDGE / 2, level(CODES[index - 1])), (moment + EDGE / 2, level(CODES[index]))]
    return points


def retiming_flops(netlist, pins):
    """Kit cells of the flop, and of the buffer behind it if any, that drive each pre-driver input."""
    lines = []
    with open(netlist) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    # driving cell of each net, by the output pin of a flop (Q) or a buffer (X)
    drivers = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 3 or not fields[0].lower().startswith("x"):
            continue
        cell, nets = fields[-1], fields[1:-1]
        if cell not in pins or len(nets) != len(pins[cell]):
            continue
        for pin in ("Q", "X"):
            if pin in pins[cell]:
                drivers[nets[pins[cell].index(pin)]] = (cell, pin, nets)

    flops = {}
    for name in bench.UNIT_NAMES:
        found = drivers.get(f"unit_{name}") or drivers.get(name)
        if found and found[1] == "X":
            buffer, _, nets = found
            found = drivers.get(nets[pins[buffer].index("A")])
            if found and found[1] == "Q":
                flops[name] = (found[0], buffer)
        elif found:
            flops[name] = (found[0], None)
    missing = [name for name in bench.UNIT_NAMES if name not in flops]
    if missing:
        raise ValueError(f"{netlist}: no flop drives {', '.join(missing)}")
    return flops


def kit_instance(instance, cell, pins, nets):
    unknown = [pin for pin in pins if pin not in nets]
    if unknown:
        raise ValueError(f"{cell}: no bench net for pin {', '.join(unknown)}")
    return f"{instance} " + " ".join(nets[pin] for pin in pins) + f" {cell}"


def flop_instance(name, cell, pins, output=None):
    nets = dict(FLOP_PINS, D=f"d_{name}", Q=output or name, Q_N=f"q_n_{name}")
    return kit_instance(f"xflop_{name}", cell, pins, nets)


def buffer_instance(name, cell, pins):
    return kit_instance(f"xbuffer_{name}", cell, pins, dict(FLOP_PINS, A=f"q_{name}", X=name))


def stage_instances(name, flop, buffer, pins):
    if buffer is None:
        return [flop_instance(name, flop, pins[flop])]
    return [flop_instance(name, flop, pins[flop], f"q_{name}"), buffer_instance(name, buffer, pins[buffer])]


def block_deck(env, rail, pd_rail):
    library = os.path.expandvars(CELL_LIBRARY)
    pins = read_kit_pins(library)
    flops = retiming_flops(LOGIC_NETLIST, pins)
    lines = [
        "dac_block: retiming flops, pre-drivers and output array",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {library}",
        "",
        "* rails at the trimmed level of this run",
        f"vrail rail 0 {rail:.6f}",
        "rrail rail vreg 0.2",
        f"creg vreg 0 {RAIL_DECAP:g}",
        f"vpdsrc pdrail 0 {pd_rail:.6f}",
        "rpd pdrail vpd 2",
        f"cpd vpd 0 {RAIL_DECAP:g}",
        "vlogic vdd 0 {vdd}",
        "",
        "* clock root as in the shaper level",
        "vclock clock_source 0 pulse(0 {vdd} 0.95n 100p 100p 0.9n 2n)",
        "rclock clock_source clk 50",
        "xclock clk 0 0 vdd vdd clock_tree sky130_fd_sc_hd__clkbuf_16",
        "cwire_clock clock_tree 0 30f",
        "",
        "* one retiming flop of the synthesised logic and one pre-driver a unit, 150 um of met2 between them",
        "* and the output wire of shaper_analog from each pre-driver to its unit",
    ]
    for name in bench.UNIT_NAMES:
        lines += [
            pwl_source(f"vd_{name}", f"d_{name}_source", input_points(name)),
            f"rd_{name} d_{name}_source d_{name} 50",
            *stage_instances(name, *flops[name], pins),
            f"cwire_{name} {name} 0 15f",
            f"xpre_{name} vpd 0 {name} gate_{name} predriver",
            f"cwire_gate_{name} gate_{name} 0 5f",
        ]
    lines += [
        "",
        "xdac vreg 0 " + " ".join(f"gate_{name}" for name in bench.UNIT_NAMES) + " outp outn dac_array",
        "rload outp outn 100",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "",
        ".control",
        "save " + " ".join(SAVED),
        f"tran 5p {stop_time():.4e}",
        "wrdata block.txt " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    return bench.write_deck(env, "block.sp", lines)


def average(time, wave, start, end):
    inside = (time >= start) & (time <= end)
    return np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def integral(time, wave, start, end):
    inside = (time >= start) & (time <= end)
    return np.trapezoid(wave[inside], time[inside])


def at(time, wave, moment):
    return float(np.interp(moment, time, wave))


def first_crossing(time, wave, threshold, start, end):
    found = [moment for moment in crossings(time, wave, threshold) if start <= moment <= end]
    if not found:
        raise ValueError(f"no crossing of {threshold:.3f} V between {start:g} and {end:g} s")
    return found[0]


def switching_time(time, wave, start, end):
    """Midpoint crossing between the settled values at two clock edges.

    A weak pull-up leaves a unit node short of the rail by a load-dependent
    amount, so each node is timed at the middle of its own step.
    """
    threshold = (at(time, wave, start) + at(time, wave, end)) / 2
    return first_crossing(time, wave, threshold, start, end)


def edge_times(time, wave, low, high, start):
    """20-80% rise and fall times of every full edge after `start`."""
    rises, falls = [], []
    for moment in crossings(time, wave, low):
        if moment < start:
            continue
        before = at(time, wave, moment - 5e-12) < low
        nearby = [other for other in crossings(time, wave, high) if abs(other - moment) < 1e-9]
        if not nearby:
            continue
        other = min(nearby, key=lambda value: abs(value - moment))
        (rises if before else falls).append(abs(other - moment))
    return rises, falls


def edge_skews(times, rising):
    """Like-edge and same-side unlike-edge skew of the unit gates that moved on one clock edge.

    Like edges are gates that move the same way; unlike edges are a rising and a falling
    gate of the same side (the 1/6 to 1/2 step), where a late edge leaves a glitch.
    """
    like = 0.0
    for direction in (True, False):
        group = [moment for name, moment in times.items() if rising[name] == direction]
        if len(group) > 1:
            like = max(like, max(group) - min(group))
    unlike = 0.0
    for side in SIDES:
        ups = [times[name] for name in side if name in times and rising[name]]
        downs = [times[name] for name in side if name in times and not rising[name]]
        for up in ups:
            for down in downs:
                unlike = max(unlike, abs(up - down))
    return like, unlike


def figures(path, rail, supply):
    time, waves = read_wrdata(path, NAMES)
    result = {}

    # held levels and rail current, first pass of the staircase
    levels, currents = [], []
    for index, units in enumerate(LEVELS):
        start, end = held_window(index)
        levels.append(average(time, waves["outp"] - waves["outn"], start, end))
        currents.append(-1e3 * average(time, waves["irail"], start, end))
    for units, level in zip(LEVELS, levels):
        result[f"level_k{units}"] = level
    for units, error in zip(LEVELS, level_errors_pct(levels)):
        if units in (1, 3, 5):
            result[f"error_k{units}"] = error
    result["level_error_pct"] = worst_level_error_pct(levels)
    result["swing_vpp"] = levels[-1] - levels[0]
    for units, current in zip(LEVELS, currents):
        result[f"rail_ma_k{units}"] = current

    # inverter resistance at full scale, where every unit carries a sixth of the load current
    start, end = held_window(LEVELS.index(6))
    unit_current = levels[-1] / 600
    high = np.mean([average(time, waves[f"unit_p{index}"], start, end) for index in range(6)])
    low = np.mean([average(time, waves[f"unit_n{index}"], start, end) for index in range(6)])
    result["ron_up_ohm"] = (average(time, waves["vreg"], start, end) - high) / unit_current
    result["ron_down_ohm"] = low / unit_current

    # pre-driver charge over the staircase 0, 1, 3, 5, 6, leakage taken out and the charge left on cpd counted
    def drawn(start, end):
        charge = -integral(time, waves["ipd"], start, end)
        return charge + RAIL_DECAP * (at(time, waves["vpd"], start) - at(time, waves["vpd"], end))

    idle_start, idle_end = held_window(0)
    idle = drawn(idle_start, idle_end) / (idle_end - idle_start)
    start, end = load_edge(1) - EDGE, load_edge(5) - EDGE
    result["predriver_charge_pc"] = 1e12 * (drawn(start, end) - idle * (end - start))

    # edges at a unit gate
    rises, falls = edge_times(time, waves["gate_p0"], 0.2 * rail, 0.8 * rail, load_edge(1))
    result["gate_rise_ps"] = 1e12 * max(rises)
    result["gate_fall_ps"] = 1e12 * max(falls)

    # unit switching at every transition, from each pre-driver's input
    delays, skews, input_skews, chain_skews = [], [], [], []
    like_skews, unlike_skews, clock_delays = [], [], []
    for index in range(1, len(CODES)):
        before, after = bench.unit_bits(CODES[index - 1]), bench.unit_bits(CODES[index])
        moving = [name for name in OUTPUT_UNITS if before[name] != after[name]]
        start, end = load_edge(index), load_edge(index + 1)

        # clock pin to the units' gates, every unit that moves, balance units included
        clock = first_crossing(time, waves["clk"], supply / 2, start - CLOCK_PERIOD / 4, end)
        gates = [name for name in bench.UNIT_NAMES if before[name] != after[name]]
        times = {name: switching_time(time, waves[f"gate_{name}"], start, end) for name in gates}
        rising = {name: at(time, waves[f"gate_{name}"], end) > at(time, waves[f"gate_{name}"], start)
                  for name in gates}
        like, unlike = edge_skews(times, rising)
        like_skews.append(like)
        unlike_skews.append(unlike)
        clock_delays += [moment - clock for moment in times.values()]

        inputs = {name: first_crossing(time, waves[name], supply / 2, start, end) for name in moving}
        units = {name: switching_time(time, waves[f"unit_{name}"], start, end) for name in moving}
        chain = [units[name] - inputs[name] for name in moving]
        delays += chain
        chain_skews.append(max(chain) - min(chain))
        skews.append(max(units.values()) - min(units.values()))
        input_skews.append(max(inputs.values()) - min(inputs.values()))
    result["unit_delay_ps"] = 1e12 * max(delays)
    result["unit_delay_min_ps"] = 1e12 * min(delays)
    result["flop_skew_ps"] = 1e12 * max(input_skews)
    result["chain_skew_ps"] = 1e12 * max(chain_skews)
    result["skew_ps"] = 1e12 * max(skews)
    result["clock_to_gate_max_ps"] = 1e12 * max(clock_delays)
    result["clock_to_gate_min_ps"] = 1e12 * min(clock_delays)
    result["like_skew_ps"] = 1e12 * max(like_skews)
    result["unlike_skew_ps"] = 1e12 * max(unlike_skews)
    return result


def main():
    env = bench.environment()

    with Session(bench.analog_deck(env), env["dir"]) as session:
        code, _ = bench.tester_trim(session)
        bench.run_conditions(session, env)
        session.set_params(**bench.trim_bits(code), **bench.unit_bits(6))
        healthy = bench.rail_guard(session, code)
        rail, pd_rail = session.values(["v(vreg)", "v(xdut.vpd)"])
    print(f"trim_code = {code}")
    print(f"rail_v = {rail:.5f}")
    if not healthy:
        print("skew_ps = 999")
        return

    supply = float(env["vdd"])
    run_batch(block_deck(env, rail, pd_rail), env["dir"])
    for name, value in figures(os.path.join(env["dir"], "block.txt"), rail, supply).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
