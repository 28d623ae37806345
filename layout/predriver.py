"""Draw the pre-driver (cells/predriver.spice) into build/layout/predriver.gds and print its rail straps.

Run with $PYTHON_EXE, which has the klayout module. Sizes are in um.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Canvas  # noqa: E402
from straps import read_lef, strap_ohms  # noqa: E402

SD = 0.29           # contacted source or drain strip between gates
BAR = (0.3, 0.8)    # gate bar above the diffusion
STRAP = (0.35, 0.75)
SOURCE_BUS = (-1.15, -0.7)
RAIL_W = 1.2
BUS_H = 0.45
TRACK = 0.4

# rows, y
N_Y = 2.3            # bottom of every nmos diffusion
N_WIDEST = 4.125
P_WIDEST = 5.125
N_DRAIN = N_WIDEST + 1.2
P_DRAIN = P_WIDEST + 1.2
CHANNEL = 1.2
P_Y = N_Y + N_DRAIN + BUS_H + CHANNEL + P_DRAIN + BUS_H   # top of every pmos diffusion
HEIGHT = P_Y + 0.85 + RAIL_W
TRACK_Y = N_Y + N_DRAIN + BUS_H + (CHANNEL - TRACK) / 2

# name: kind, finger width, length, fingers, gate side; pair cells where fingers are even
DEVICES = {
    "xn1": ("n", 3.5, 0.15, 1, "left"),
    "xnc": ("n", 1.2, 0.15, 1, "right"),
    "xp1": ("p", 3.11, 0.35, 1, "left"),
    "xn2": ("n", 3.65, 0.15, 2, "left"),
    "xp2": ("p", 4.0, 0.35, 4, "left"),
    "xn3": ("n", 4.125, 0.15, 8, "left"),
    "xp3": ("p", 5.125, 0.35, 16, "left"),
}
X1, X2, X3, X4 = 1.2, 3.15, 6.05, 10.55
PLACES = {"xn1": X1, "xnc": X2, "xp1": X1, "xn2": X3, "xp2": X3, "xn3": X4, "xp3": X4}


def pitch(length):
    return length + SD


def extent(name):
    _, _, length, fingers, _ = DEVICES[name]
    return fingers * pitch(length) + SD


def column(canvas, xc, width, reach):
    """Contacted strip across the diffusion, with its met1 run to y = reach; returns its mcons."""
    low, high = canvas.cut_column("licon", xc, 0.06, width - 0.06, 0.17)
    canvas.rect("li1", xc - 0.085, low - 0.08, xc + 0.085, high + 0.08)
    low, high = canvas.cut_column("mcon", xc, low - 0.08, high + 0.08, 0.17)
    if reach < 0:
        canvas.rect("met1", xc - 0.115, reach, xc + 0.115, high + 0.06)
    else:
        canvas.rect("met1", xc - 0.115, low - 0.06, xc + 0.115, reach)
    return round((high - low + 0.19) / 0.36)


def bar_contact(canvas, xc, width):
    """Gate bar up to the met2 strap, over a source strip, where no drain run crosses."""
    yc = width + sum(BAR) / 2
    canvas.rect("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    canvas.rect("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    canvas.rect("li1", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
    canvas.rect("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    canvas.rect("met1", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)
    canvas.rect("via", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)


def fingers(canvas, count, width, length, source_reach, drain_reach):
    """count fingers from x = 0, each a contacted strip and a gate; the last strip is left out."""
    step = pitch(length)
    canvas.rect("diff", 0, 0, count * step, width)
    canvas.rect("poly", 0, width + BAR[0], count * step, width + BAR[1])
    mcons = 0
    for i in range(count):
        xc = i * step + SD / 2
        canvas.rect("poly", SD + i * step, -0.13, SD + i * step + length, width + BAR[1])
        if i % 2 == 0:
            mcons += column(canvas, xc, width, source_reach)
            bar_contact(canvas, xc, width)
        else:
            column(canvas, xc, width, drain_reach)
    return mcons


def device(layout, name, drain_reach, source_bus=SOURCE_BUS):
    """One transistor in its own cell, drawn as an nmos with sources down; returns the cell and source mcons."""
    kind, width, length, count, side = DEVICES[name]
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    step = pitch(length)
    if count % 2 == 0:
        pair = layout.create_cell(f"{name}_pair")
        mcons = fingers(Canvas(layout, pair), 2, width, length, source_bus[0], drain_reach) * count // 2
        cell.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(0, 0), db.DVector(2 * step, 0), db.DVector(0, 0), count // 2, 1))
    else:
        mcons = fingers(canvas, count, width, length, source_bus[0], drain_reach)
    end = count * step
    canvas.rect("diff", end, 0, end + SD, width)
    last = column(canvas, end + SD / 2, width, source_bus[0] if count % 2 == 0 else drain_reach)
    if count % 2 == 0:
        mcons += last

    length_x = end + SD
    canvas.rect("nsdm" if kind == "n" else "psdm", -0.125, -0.125, length_x + 0.125, width + 0.125)
    if kind == "p":
        canvas.rect("lvtn", -0.18, -0.18, length_x + 0.18, width + 0.18)
    canvas.rect("met1", 0, source_bus[0], length_x, source_bus[1])
    canvas.rect("met1", 0, drain_reach - BUS_H, length_x, drain_reach)
    left, right = (-0.9, end) if side == "left" else (0, length_x + 0.9)
    canvas.rect("met2", left, width + STRAP[0], right, width + STRAP[1])
    return cell, mcons


def main():
    out_path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/predriver.gds"
    lef_path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    tech = read_lef(lef_path)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("predriver")
    canvas = Canvas(layout, top)
    rect, cuts = canvas.rect, canvas.cuts
    width = X4 + extent("xp3") + 0.6

    # devices; the pmos row is the nmos drawing mirrored, sources up to vpd
    mcons = {}
    for name, (kind, finger_w, _, _, _) in DEVICES.items():
        reach = N_DRAIN + BUS_H if kind == "n" else P_DRAIN + BUS_H
        bus = (-0.65, -0.25) if name == "xnc" else SOURCE_BUS
        cell, mcons[name] = device(layout, name, reach, bus)
        if kind == "n":
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(PLACES[name], N_Y)))
        else:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, PLACES[name], P_Y)))

    def n_bus(name):
        return N_Y + N_DRAIN, N_Y + N_DRAIN + BUS_H

    def p_bus(name):
        return P_Y - P_DRAIN - BUS_H, P_Y - P_DRAIN

    def n_strap(name):
        return N_Y + DEVICES[name][1] + STRAP[0], N_Y + DEVICES[name][1] + STRAP[1]

    def p_strap(name):
        return P_Y - DEVICES[name][1] - STRAP[1], P_Y - DEVICES[name][1] - STRAP[0]

    def via_box(x1, y1, x2, y2):
        rect("met2", x1, y1, x2, y2)
        cuts("via", x1, y1, x2, y2, 0.055)

    # rails, taps and well
    rect("met1", 0, 0, width, RAIL_W)
    canvas.tap_strip("p", 0.3, width - 0.3, 0.45, 0.75)
    rect("met1", 0, HEIGHT - RAIL_W, width, HEIGHT)
    canvas.tap_strip("n", 0.3, width - 0.3, HEIGHT - 0.75, HEIGHT - 0.45)
    rect("nwell", 0, TRACK_Y + TRACK + 0.2, width, HEIGHT + 0.2)

    # gates of each stage, joined left of the stage's devices
    for n_name, p_name in (("xn1", "xp1"), ("xn2", "xp2"), ("xn3", "xp3")):
        x = PLACES[n_name]
        rect("met2", x - 0.9, n_strap(n_name)[0], x - 0.5, p_strap(p_name)[1])

    # c joins the input nfet's drain to the cascode's source
    c_x = X1 + extent("xn1") + 0.4
    low, high = n_bus("xn1")
    rect("met1", X1, low, c_x + 0.4, high)
    rect("met1", c_x, N_Y - 0.65, X2 + 0.3, N_Y - 0.25)
    rect("met2", c_x, N_Y - 0.65, c_x + 0.4, high)
    cuts("via", c_x, low, c_x + 0.4, high, 0.055)
    cuts("via", c_x, N_Y - 0.65, c_x + 0.4, N_Y - 0.25, 0.055)

    # the cascode's gate on vpd, up on met3
    tie_x = X2 + extent("xnc") + 0.5
    low, high = n_strap("xnc")
    rect("met2", tie_x - 0.05, low, tie_x + 0.45, high)
    rect("met3", tie_x - 0.05, low, tie_x + 0.45, HEIGHT - 0.1)
    cuts("via2", tie_x - 0.05, low - 0.05, tie_x + 0.45, high + 0.05, 0.065)
    via_box(tie_x - 0.05, HEIGHT - RAIL_W + 0.1, tie_x + 0.45, HEIGHT - 0.1)
    cuts("via2", tie_x - 0.05, HEIGHT - RAIL_W + 0.1, tie_x + 0.45, HEIGHT - 0.1, 0.065)

    # drains of each stage across the channel, then on to the next stage's gates
    low, high = p_bus("xp1")
    rect("met1", X1, low, X2 + extent("xnc"), high)
    for n_name, p_name, following in (("xnc", "xp1", "xn2"), ("xn2", "xp2", "xn3"), ("xn3", "xp3", None)):
        x = PLACES[n_name] + 0.1
        rect("met2", x, n_bus(n_name)[0], x + TRACK, p_bus(p_name)[1])
        cuts("via", x, n_bus(n_name)[0], x + TRACK, n_bus(n_name)[1], 0.055)
        cuts("via", x, p_bus(p_name)[0], x + TRACK, p_bus(p_name)[1], 0.055)
        if following:
            rect("met2", x, TRACK_Y, PLACES[following] - 0.5, TRACK_Y + TRACK)

    # ports, in the schematic's order
    out_x = X4 + 0.1 + TRACK / 2
    labels = {"vpd": ("met1.pin", width - 0.6, HEIGHT - RAIL_W / 2), "vss": ("met1.pin", width - 0.6, RAIL_W / 2),
              "in": ("met2.pin", X1 - 0.7, TRACK_Y + TRACK / 2), "out": ("met2.pin", out_x, TRACK_Y + TRACK / 2)}
    for port, (layer, x, y) in labels.items():
        rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        canvas.label(layer, port, x, y)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)

    # output stage's sources along their rail to the port label
    print(f"predriver {width:.2f} x {HEIGHT:.2f} um")
    centre = X4 + extent("xp3") / 2
    for name, net, run in (("xp3", "vpd", labels["vpd"][1] - centre), ("xn3", "vss", labels["vss"][1] - centre)):
        ohms = strap_ohms(tech, {"mcon": mcons[name]}, "met1", abs(run), RAIL_W)
        print(f"{name} sources to {net}: {mcons[name]} mcons, {abs(run):.2f} um of met1 rail, {ohms:.3f} ohm")


if __name__ == "__main__":
    main()
