"""Shared parts of the command benches: the analog level at held codes."""

import os
import sys

from . import guard, tester
from .encoder import encode

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNIT_NAMES = [f"{side}{index}" for side in "pn" for index in range(6)] + ["bal0", "bal1"]
LEAST_SWING = 0.6
TRIM_CELSIUS = 27.0
TRIM_VOLTS = 1.8

# register states that hold each level (a0 newest), from the shaping table
HOLD_STATES = {0: (0, 0, 0, 0), 1: (1, 0, 0, 0), 3: (1, 1, 0, 0), 5: (1, 1, 1, 0), 6: (1, 1, 1, 1)}


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"missing {', '.join(missing)}")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def unit_bits(units):
    """Logic levels of the fourteen unit inputs that hold `units` high."""
    b0, b1, b2 = encode(*HOLD_STATES[units])
    p_side = [b0, b1, b1, b2, b2, b2]
    mid_level = b2 and not b1 and not b0
    full_scale = b0 == b1 == b2
    bits = p_side + [1 - bit for bit in p_side] + [int(not mid_level), int(full_scale)]
    return dict(zip(UNIT_NAMES, bits))


def trim_bits(code):
    if code not in range(32):
        raise ValueError(f"trim code {code} is outside 0 to 31")
    return {f"t{bit}": (code >> bit) & 1 for bit in range(5)}


PASS_COPY = """* copy of the pass device at a twentieth of its width on its own terminal voltages, for
* its margin out of triode; extraction renames the drawn device, so it can't be probed
epass_source pass_source 0 {ldo}.vdd_pass 0 1
epass_gate pass_gate 0 {ldo}.gate_pass 0 1
epass_drain pass_drain 0 {ldo}.vreg_pass 0 1
xpass_copy pass_drain pass_gate pass_source pass_source sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=100 ad=116 as=116 pd=829 ps=829
"""


def analog_deck(env):
    """A deck of shaper_analog with held codes, driven like the tester does."""
    lines = [
        "shaper_analog at held codes",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/cells/shaper_analog.spice",
        "* levels are read to 0.01% of the span",
        ".options reltol=1e-4",
        ".param vsup=1.8 ripple=0 supply_ac=0 rail_ac=0",
        ".param " + " ".join(f"{name}=0" for name in UNIT_NAMES),
        ".param t0=0 t1=0 t2=0 t3=0 t4=16",
        "",
        "* supply through the package estimate",
        "vsupply supply 0 dc {vsup} ac {supply_ac} sin({vsup} {ripple} 10meg)",
        "rpackage supply vdd 0.2",
        "",
        "vvref vref_source 0 0.6",
        "rvref vref_source vref 1k",
        "ven en_source 0 {vsup}",
        "ren en_source en 1k",
    ]
    for bit in range(5):
        lines += [f"vtrim{bit} trim{bit}_source 0 {{t{bit}*vsup}}",
                  f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    for name in UNIT_NAMES:
        lines += [f"vlogic_{name} {name}_source 0 {{{name}*vsup}}",
                  f"rlogic_{name} {name}_source {name} 50"]
    lines += [
        "",
        "xdut vdd 0 en vref trim0 trim1 trim2 trim3 trim4 " + " ".join(UNIT_NAMES)
        + " outp outn vreg shaper_analog",
        "",
        "* differential load",
        "rload outp outn 100",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "",
        "* small-signal current drawn from the rail, for its response",
        "irail_probe vreg 0 dc 0 ac {rail_ac}",
        "",
        *PASS_COPY.format(ldo="xdut.xldo").splitlines(),
        ".end",
    ]
    return write_deck(env, "analog.sp", lines)


def write_deck(env, name, lines):
    path = os.path.join(env["dir"], name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def held_level(session, code, units):
    """Differential output with `units` held high at trim `code`."""
    session.set_params(**trim_bits(code), **unit_bits(units))
    return session.operating_point(["v(outp)-v(outn)"])[0]


def full_scale_swing(session, code):
    return held_level(session, code, 6) - held_level(session, code, 0)


def tester_trim(session):
    """Trim search at 27 C and 1.8 V, as on the tester; returns the code and the swings read."""
    session.set_temperature(TRIM_CELSIUS)
    session.set_params(vsup=TRIM_VOLTS)
    return tester.search(lambda code: full_scale_swing(session, code))


def run_conditions(session, env):
    session.set_temperature(float(env["temp"]))
    session.set_params(vsup=float(env["vdd"]))


PASS_VDSAT = "@m.xpass_copy.msky130_fd_pr__pfet_01v8[vdsat]"


def rail_guard(session, code, label=""):
    """Rail against vref times the divider ratio, and the pass device's margin out of triode.

    Prints both figures and returns True when the operating point is the one
    that the bench's figure assumes.
    """
    rail, source, drain, vdsat = session.operating_point(["v(vreg)", "v(pass_source)", "v(pass_drain)", PASS_VDSAT])
    error = guard.rail_error_pct(rail, code)
    margin = 1e3 * (source - drain - abs(vdsat))
    print(f"rail_error{label}_pct = {error:.4f}")
    print(f"pass_margin{label}_mv = {margin:.2f}")
    return guard.holds(error, margin)


def fail(message):
    print(message, file=sys.stderr)
    raise SystemExit(1)
