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
