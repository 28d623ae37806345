"""Strap resistance of a unit from its drawn via stacks and bus run, with the kit's LEF values."""

import re

import numpy as np

ROUTING = ("met1", "met2", "met3", "met4", "met5")
CUTS = ("mcon", "via", "via2", "via3", "via4")


def read_lef(path):
    """Sheet resistance of each metal and resistance of each cut, in ohm."""
    sheet, cut = {}, {}
    layer = None
    with open(path) as lef:
        for line in lef:
            words = line.split("#")[0].split()
            if not words:
                continue
            if words[0] == "LAYER" and len(words) == 2:
                layer = words[1]
            elif words[0] == "END" and len(words) == 2 and words[1] == layer:
                layer = None
            elif layer and words[0] == "RESISTANCE":
                value = words[-2] if words[-1] == ";" else words[-1].rstrip(";")
                if not re.fullmatch(r"[0-9]*\.?[0-9]+(e-?[0-9]+)?", value):
                    raise ValueError(f"{path}: unreadable resistance of {layer}: {line.strip()}")
                if words[1] == "RPERSQ":
                    sheet[layer] = float(value)
                else:
                    cut[layer] = float(value)
    missing = [name for name in ROUTING if name not in sheet] + [name for name in CUTS if name not in cut]
    if missing:
        raise ValueError(f"{path}: no resistance for {', '.join(missing)}")
    return {"sheet": sheet, "cut": cut}


def stack_ohms(tech, cuts):
    """Cuts of one level in parallel, the levels in series."""
    total = 0.0
    for name, count in cuts.items():
        if count < 1:
            raise ValueError(f"stack has no {name} cut")
        total += tech["cut"][name] / count
    return total


def run_ohms(tech, layer, length, width):
    if width <= 0 or length < 0:
        raise ValueError(f"bad {layer} run: {length} um long, {width} um wide")
    return tech["sheet"][layer] * length / width


def strap_ohms(tech, cuts, layer, length, width):
    """A unit's strap: its via stack, then the bus from the stack to the nearest port."""
    return stack_ohms(tech, cuts) + run_ohms(tech, layer, length, width)


def rail_feed_ohms(taps, feeds, branch_ohms, ohms_per_um):
    """Resistance from a common feed node to each tap on a straight rail.

    The rail is a line along x with ohms_per_um of resistance; each feed point
    joins it to the common node through branch_ohms. Returns one value a tap,
    in the order given.
    """
    if not taps or not feeds:
        raise ValueError("need at least one tap and one feed")
    if branch_ohms < 0 or ohms_per_um <= 0:
        raise ValueError(f"bad rail: branch {branch_ohms} ohm, {ohms_per_um} ohm/um")
    points = sorted(set(float(x) for x in list(taps) + list(feeds)))
    index = {x: number for number, x in enumerate(points)}
    size = len(points)
    conductance = np.zeros((size, size))

    def join(a, b, ohms):
        if ohms <= 0:
            raise ValueError("two points of the rail coincide with no resistance")
        conductance[a, a] += 1 / ohms
        conductance[b, b] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms

    for a, b in zip(points, points[1:]):
        join(index[a], index[b], ohms_per_um * (b - a))
    # the common node is ground, so a branch only adds to its feed's diagonal
    for x in feeds:
        node = index[float(x)]
        conductance[node, node] += 1 / max(branch_ohms, 1e-9)
    resistance = np.linalg.inv(conductance)
    return [float(resistance[index[float(x)], index[float(x)]]) for x in taps]


# uniformly loaded line: (effective, far end) share of its end-to-end resistance
LINE_SHARES = {"end": (1 / 3, 1 / 2), "centre": (1 / 12, 1 / 8)}


def comb(bus, tooth_ohms, feed="end", root_ohms=0.0, tips=1, tip_ohms=0.0):
    """A bus that feeds equal teeth, each a uniformly loaded line split into equal tips.

    bus holds one list for each side of the feed point, the bus resistance from the feed
    (then from the previous tooth) to each tooth, outward. A tooth is root_ohms lumped,
    then a line of tooth_ohms end to end fed at its end or centre; every tip adds tip_ohms.
    The load, a capacitance or a current, is the same for every tip.

    Returns (effective, far): the series resistance that the whole load sees at the feed
    (sum of R times the square of the load beyond it, over the load squared), and the
    resistance to the farthest tip (sum of R times the load beyond it, over the load).
    far times the load is the Elmore delay, or the drop, to the farthest tip.
    """
    if feed not in LINE_SHARES:
        raise ValueError(f"tooth feed must be one of {', '.join(LINE_SHARES)}, not {feed!r}")
    steps = [step for side in bus for step in side]
    teeth = len(steps)
    if teeth < 1 or tips < 1:
        raise ValueError(f"comb needs a tooth and a tip: {teeth} teeth, {tips} tips")
    for value in steps + [tooth_ohms, root_ohms, tip_ohms]:
        if not value >= 0:
            raise ValueError(f"resistance must be zero or more, not {value}")
    line_effective, line_far = LINE_SHARES[feed]

    # a tooth carries 1/teeth of the load, and its tips 1/(teeth * tips) each
    tooth = 1 / teeth
    tip = tooth / tips
    effective = teeth * ((root_ohms + line_effective * tooth_ohms) * tooth ** 2 + tips * tip_ohms * tip ** 2)
    tooth_far = (root_ohms + line_far * tooth_ohms) * tooth + tip_ohms * tip

    far = 0.0
    for side in bus:
        path = 0.0
        for index, step in enumerate(side):
            beyond = (len(side) - index) * tooth
            effective += step * beyond ** 2
            path += step * beyond
            far = max(far, path + tooth_far)
    return effective, far


def read_kit_corner(parameters_path, models_path, temp):
    """Factor on each metal's sheet and each cut's resistance at the kit's high resistor
    corner and at temp in C, against the typical values at the models' 30 C."""
    # layer: its name in the corner's parameters, then in the temperature coefficients
    names = {f"met{level}": (f"sky130_fd_pr__res_generic_m{level}",) * 2 for level in range(1, 6)}
    names.update({"mcon": ("rcl1", "rcl1"), "via": ("rcvia", "rvia"), "via2": ("rcvia2", "rvia2"),
                  "via3": ("rcvia3", "rvia3"), "via4": ("rcvia4", "rvia4")})
    number = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
    corner, tc = {}, {}
    with open(parameters_path) as handle:
        for line in handle:
            match = re.match(r"\.param\s+sw_(\S+?)(?:_rs)?\s*=\s*\{" + number + r"\+corner_factor\*" + number + r"\}", line)
            if match:
                corner[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    with open(models_path) as handle:
        for line in handle:
            match = re.match(r"\.param\s+(tc[12])(\S+?)\s*=\s*" + number + r"\s*$", line)
            if match:
                tc[(match.group(1), match.group(2))] = float(match.group(3))
    factors = {}
    for layer, (name, tc_name) in names.items():
        if name not in corner or ("tc1", tc_name) not in tc or ("tc2", tc_name) not in tc:
            raise ValueError(f"no high corner or temperature coefficients for {layer} ({name})")
        typical, step = corner[name]
        if typical <= 0:
            raise ValueError(f"typical resistance of {layer} ({name}) is {typical}")
        rise = temp - 30.0
        factors[layer] = (typical + step) / typical * (1 + tc[("tc1", tc_name)] * rise + tc[("tc2", tc_name)] * rise ** 2)
    return factors


def derated(tech, factors):
    """The tech's sheet and cut resistances times the factors."""
    missing = [name for name in ROUTING + CUTS if name not in factors]
    if missing:
        raise ValueError(f"no factor for {', '.join(missing)}")
    return {"sheet": {name: value * factors[name] for name, value in tech["sheet"].items() if name in factors},
            "cut": {name: value * factors[name] for name, value in tech["cut"].items() if name in factors}}


def bus_ohms(tech, pieces, start, end):
    """Resistance along a bus of parallel pieces (layer, x1, x2, width) between two x."""
    start, end = min(start, end), max(start, end)
    edges = sorted({start, end} | {x for _, x1, x2, _ in pieces for x in (x1, x2) if start < x < end})
    total = 0.0
    for left, right in zip(edges, edges[1:]):
        middle = (left + right) / 2
        conductance = sum(width / tech["sheet"][layer] for layer, x1, x2, width in pieces if x1 <= middle <= x2)
        if conductance <= 0:
            raise ValueError(f"bus is open between x {left:.3f} and {right:.3f}")
        total += (right - left) / conductance
    return total
