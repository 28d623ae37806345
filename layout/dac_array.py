"""Draw the output array (cells/dac_array.spice) into build/layout/dac_array.gds and print its straps.

Run with $PYTHON_EXE, which has the klayout module. Sizes are in um.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Canvas  # noqa: E402
from straps import rail_feed_ohms, read_lef, run_ohms, stack_ohms, strap_ohms  # noqa: E402

# devices
GATE = 0.15
SD = 0.29
PITCH = GATE + SD
PFET = (40, 9.25)   # fingers, finger width: 370 um
NFET = (14, 5.0)    # 70 um
RES_W = 5.73
RES_BODY = 8.465    # Magic reports l = body + 0.16 = 8.625
RES_HEAD = 2.16
RES_GAP = 0.6       # between the two heads of a column's middle

# slot, x
SLOT_W = 20.4
GATE_X = (0.35, 1.15)
PFET_X = 1.9
NFET_X = 2.4
COL_L = 2.0
COL_R = 11.27
U_X = (8.3, 10.9)
VSS_X = (17.5, 20.1)

# slot, y from the bottom
NFET_SBUS = (0.4, 2.9)
PTAP_Y = (0.9, 1.4)
NFET_Y = 3.3
NFET_DBUS = (9.3, 12.3)
RES_Y = 13.8
PFET_DBUS = (41.4, 44.4)
PFET_Y = 45.4
NTAP_Y = (55.3, 55.8)
PFET_SBUS = (55.0, 58.0)
NWELL_Y = 44.5
SLOT_H = 58.4

SEG_L = RES_BODY + 2 * RES_HEAD
HEADS = {  # each level's met1 pad, y
    "B": (RES_Y, RES_Y + RES_HEAD),
    "M": (RES_Y + SEG_L - RES_HEAD, RES_Y + SEG_L + RES_GAP + RES_HEAD),
    "T": (RES_Y + 2 * SEG_L + RES_GAP - RES_HEAD, RES_Y + 2 * SEG_L + RES_GAP),
}
MID = sum(HEADS["M"]) / 2
BAND = 4.5          # half the met4 band between the rails, about the middle heads
BUS_GAP = 1.6       # between the met5 outputs
LABEL_STRIP = 3.0   # of the vss rail kept clear of met5
BUS_W = MID - BUS_GAP / 2 - LABEL_STRIP

ORDER = ["dummy", "n5", "p3", "p1", "n2", "p4", "bal0", "p0", "n0", "bal1", "n4", "p2", "n1", "n3", "p5", "dummy"]
ROW_W = len(ORDER) * SLOT_W

# the feeds that the assembly will draw to the three ports of each rail, equal in length
# (layer, length, width); cells/ldo.spice and cells/shaper_analog.spice carry the three in parallel
PLANNED_FEEDS = {"vreg": ("met5", 60.0, 16.0), "vss": ("met4", 60.0, 16.0)}
PORTS = ["vreg", "vss"] + [f"p{i}" for i in range(6)] + [f"n{i}" for i in range(6)] + ["bal0", "bal1", "outp", "outn"]

# head nets of each kind of slot: level -> (left column, right column)
WIRING = {
    "unit": {"T": ("u", "vss"), "M": ("out", "vss"), "B": ("u", "vss")},
    "bal0": {"T": ("u", "u"), "M": ("vss", "x"), "B": ("y", "y")},
    "bal1": {"T": ("vss", "vss"), "M": ("u", "x"), "B": ("x", "vss")},
    "dummy": {"T": ("vss", "vss"), "M": ("vss", "vss"), "B": ("vss", "vss")},
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dac_array")
canvas = Canvas(layout, top)
rect, cuts, stack = canvas.rect, canvas.cuts, canvas.stack
cut_column, cut_row, gate_contact, tap_strip = canvas.cut_column, canvas.cut_row, canvas.gate_contact, canvas.tap_strip


def mosfet(kind, x0, y0, fingers, width, source_bus, drain_bus, gate_x):
    """One row of fingers. Sources (even strips) run on met1 to source_bus, drains to drain_bus;
    the gates join in a poly bar on the drain side, contacted at gate_x."""
    length = fingers * PITCH + SD
    rect("diff", x0, y0, x0 + length, y0 + width)
    rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + width + 0.125)
    drain_below = drain_bus[1] <= y0
    if drain_below:
        bar = (y0 - 0.6, y0 - 0.3)
        poly_y = (bar[0], y0 + width + 0.13)
    else:
        bar = (y0 + width + 0.3, y0 + width + 0.6)
        poly_y = (y0 - 0.13, bar[1])
    for i in range(fingers):
        x = x0 + SD + i * PITCH
        rect("poly", x, poly_y[0], x + GATE, poly_y[1])
    rect("poly", gate_x - 0.3, bar[0], x0 + SD + (fingers - 1) * PITCH + GATE, bar[1])
    gate_contact(gate_x, sum(bar) / 2)

    for k in range(fingers + 1):
        xc = x0 + k * PITCH + SD / 2
        low, high = cut_column("licon", xc, y0 + 0.06, y0 + width - 0.06, 0.17)
        rect("li1", xc - 0.085, low - 0.08, xc + 0.085, high + 0.08)
        low, high = cut_column("mcon", xc, low - 0.08, high + 0.08, 0.17)
        bus = source_bus if k % 2 == 0 else drain_bus
        if bus[1] <= y0:
            rect("met1", xc - 0.115, bus[1] - 0.01, xc + 0.115, high + 0.06)
        else:
            rect("met1", xc - 0.115, low - 0.06, xc + 0.115, bus[0] + 0.01)
    return x0 + length


def segment(x, y):
    """One p+ poly segment, 5.73 um wide, with slotted contacts and mcons on both heads."""
    rect("poly", x, y, x + RES_W, y + SEG_L)
    rect("polyres", x, y + RES_HEAD - 0.08, x + RES_W, y + RES_HEAD + RES_BODY + 0.08)
    count = 0
    for head in (y, y + RES_HEAD + RES_BODY):
        for k in range(8):
            rect("licon", x + 0.285 + 0.71 * k, head + 0.08, x + 0.475 + 0.71 * k, head + 2.08)
        rect("li1", x, head, x + RES_W, head + RES_HEAD)
        count = cuts("mcon", x, head, x + RES_W, head + RES_HEAD)
    return count


def resistor_column(x):
    """Two segments end to end, in one rpm, psdm and npc."""
    segment(x, RES_Y)
    count = segment(x, RES_Y + SEG_L + RES_GAP)
    y2 = RES_Y + 2 * SEG_L + RES_GAP
    rect("rpm", x - 0.2, RES_Y - 0.2, x + RES_W + 0.2, y2 + 0.2)
    rect("psdm", x - 0.11, RES_Y - 0.11, x + RES_W + 0.11, y2 + 0.11)
    rect("npc", x - 0.095, RES_Y - 0.095, x + RES_W + 0.095, y2 + 0.095)
    return count


def slot(x, kind, name, side):
    """Devices and straps of one slot; returns the cut counts of its vreg, vss and output stacks."""
    def at(value):
        return x + value

    # pull-up, its n-tap and its straps
    rect("nwell", at(-0.1), NWELL_Y, at(SLOT_W + 0.1), SLOT_H)
    end = mosfet("p", at(PFET_X), PFET_Y, *PFET, PFET_SBUS, PFET_DBUS, at(sum(GATE_X) / 2))
    tap_strip("n", at(PFET_X), end, *NTAP_Y)
    rect("met1", at(PFET_X), PFET_SBUS[0], end, PFET_SBUS[1])
    rect("met1", at(PFET_X), PFET_DBUS[0], end, PFET_DBUS[1])
    vreg_cuts = stack(at(PFET_X), PFET_SBUS[0], end, PFET_SBUS[1], "met1", "met4")
    stack(at(PFET_X), PFET_DBUS[0], end, PFET_DBUS[1], "met1", "met3")

    # pull-down, its p-tap and its straps
    mosfet("n", at(NFET_X), NFET_Y, *NFET, NFET_SBUS, NFET_DBUS, at(sum(GATE_X) / 2))
    tap_strip("p", at(PFET_X + 0.1), at(VSS_X[1] - 0.2), *PTAP_Y)
    rect("met1", at(PFET_X), NFET_SBUS[0], at(VSS_X[1]), NFET_SBUS[1])
    rect("met1", at(NFET_X - 0.1), NFET_DBUS[0], at(U_X[1]), NFET_DBUS[1])
    vss_cuts = stack(at(PFET_X), NFET_SBUS[0], at(VSS_X[1]), NFET_SBUS[1], "met1", "met4")
    stack(at(NFET_X - 0.1), NFET_DBUS[0], at(U_X[1]), NFET_DBUS[1], "met1", "met3")

    # resistors
    head_mcons = resistor_column(at(COL_L))
    resistor_column(at(COL_R))

    # inverter output and gate
    gate_p = PFET_Y - 0.45
    gate_n = NFET_Y + NFET[1] + 0.45
    if kind == "dummy":
        cuts("via3", at(U_X[0]), PFET_DBUS[0], at(U_X[1]), PFET_DBUS[1])
        cuts("via3", at(U_X[0]), NFET_DBUS[0], at(U_X[1]), NFET_DBUS[1])
        rect("met1", at(GATE_X[0] - 0.05), PFET_SBUS[0], at(PFET_X), PFET_SBUS[1])
        rect("met2", at(GATE_X[0]), gate_p - 0.2, at(GATE_X[1]), PFET_SBUS[1])
        cuts("via", at(GATE_X[0]), PFET_SBUS[0], at(GATE_X[1]), PFET_SBUS[1])
        rect("met1", at(GATE_X[0] - 0.05), NFET_SBUS[0], at(PFET_X), NFET_SBUS[1])
        rect("met2", at(GATE_X[0]), NFET_SBUS[0], at(GATE_X[1]), gate_n + 0.2)
        cuts("via", at(GATE_X[0]), NFET_SBUS[0], at(GATE_X[1]), NFET_SBUS[1])
    else:
        rect("met3", at(U_X[0]), NFET_DBUS[0], at(U_X[1]), PFET_DBUS[1])
        rect("met2", at(GATE_X[0]), gate_n - 0.2, at(GATE_X[1]), SLOT_H)
        rect("met2.pin", at(GATE_X[0]), SLOT_H - 0.8, at(GATE_X[1]), SLOT_H)
    for gate_y in (gate_p, gate_n):
        rect("via", at(sum(GATE_X) / 2 - 0.075), gate_y - 0.075, at(sum(GATE_X) / 2 + 0.075), gate_y + 0.075)
        rect("met2", at(GATE_X[0]), gate_y - 0.2, at(GATE_X[1]), gate_y + 0.2)

    # resistor heads
    wiring = WIRING["unit" if kind in ("p", "n") else kind]
    left = (at(COL_L), at(COL_L + RES_W))
    right = (at(COL_R), at(COL_R + RES_W))
    out_cuts = None
    u_cuts = {}
    for level, (net_l, net_r) in wiring.items():
        y1, y2 = HEADS[level]
        if net_l == net_r:
            rect("met1", left[0], y1, right[1], y2)
        else:
            rect("met1", left[0], y1, left[1], y2)
            rect("met1", right[0], y1, right[1], y2)

        # A balance unit's u and vss heads carry up to 3.7 mA, more than a 2.16 um
        # met1 pad takes at 125 C, so those pads are doubled on met2 (and met3 for u).
        if net_l == "u" and net_r == "u":
            u_cuts[level] = stack(left[0], y1, right[1], y2, "met1", "met3")
        elif net_l == "u":
            u_cuts[level] = stack(left[0], y1, at(U_X[1]), y2, "met1", "met3")
        elif net_r == "u":
            u_cuts[level] = stack(at(U_X[0]), y1, right[1], y2, "met1", "met3")
        if net_l == "vss" and net_r == "vss":
            stack(left[0], y1, at(VSS_X[1]), y2, "met1", "met2")
        elif net_r == "vss":
            rect("met1", right[0], y1, at(VSS_X[1]), y2)
            stack(at(VSS_X[0]), y1, at(VSS_X[1]), y2, "met1", "met2")
        elif net_l == "vss":
            cuts("via", left[0], y1, left[1], y2)
            rect("met2", left[0], y1, at(VSS_X[1]), y2)
            stack(at(VSS_X[0]), y1, at(VSS_X[1]), y2, "met1", "met2")
        if net_l == "out":
            out_cuts = stack(left[0], y1, left[1], y2, "met1", "met3")
            sign = 1 if side == "p" else -1
            near, far = MID - sign * 2.6, MID + sign * 3.8
            pad = (at(COL_L - 0.25), min(near, far), at(COL_L + RES_W + 0.12), max(near, far))
            rect("met4", *pad)
            out_cuts["via3"] = cuts("via3", left[0], y1, left[1], y2)
            edge = MID + sign * (BUS_GAP / 2 + 0.31)
            inner = far - sign * 0.19
            out_cuts["via4"] = cuts("via4", pad[0] + 0.19, min(edge, inner), pad[2] - 0.19, max(edge, inner), 0)
    if kind == "bal1":
        # x joins the left bottom head to the right middle head on met2
        y1, y2 = HEADS["B"]
        cuts("via", left[0], y1, left[1], y2)
        rect("met2", left[0], y1, at(COL_R + 3.2), y2)
        rect("met2", at(COL_R + 0.2), y1, at(COL_R + 3.2), HEADS["M"][1])
        cuts("via", at(COL_R + 0.2), HEADS["M"][0], at(COL_R + 3.2), HEADS["M"][1])

    # vss track on met2 and met3, from the pull-down's source bus to the top heads
    stack(at(VSS_X[0]), NFET_SBUS[1], at(VSS_X[1]), HEADS["T"][1], "met2", "met3")
    return {"vreg": vreg_cuts, "vss": vss_cuts, "out": out_cuts, "u": u_cuts, "head_mcons": head_mcons}


def main():
    out_path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dac_array.gds"
    lef_path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    tech = read_lef(lef_path)

    # row
    stacks = []
    for number, name in enumerate(ORDER):
        kind = name if name in ("dummy", "bal0", "bal1") else name[0]
        stacks.append(slot(number * SLOT_W, kind, name, name[0]))
    rect("nwell", 0, NWELL_Y, ROW_W, SLOT_H)

    # rails and outputs
    vss_rail = (0, 0, ROW_W, MID - BAND)
    vreg_rail = (0, MID + BAND, ROW_W, SLOT_H)
    outp_bus = (0, MID + BUS_GAP / 2, ROW_W, MID + BUS_GAP / 2 + BUS_W)
    outn_bus = (0, MID - BUS_GAP / 2 - BUS_W, ROW_W, MID - BUS_GAP / 2)
    rect("met4", *vss_rail)
    rect("met4", *vreg_rail)
    rect("met5", *outp_bus)
    rect("met5", *outn_bus)

    # ports, in the schematic's order
    feeds = [1.0, ROW_W / 2, ROW_W - 1.0]
    labels = {"vreg": [(x, (outp_bus[3] + SLOT_H) / 2) for x in feeds],
              "vss": [(x, LABEL_STRIP / 2) for x in feeds],
              "outp": [(ROW_W / 2, (outp_bus[1] + outp_bus[3]) / 2)],
              "outn": [(ROW_W / 2, (outn_bus[1] + outn_bus[3]) / 2)]}
    for number, name in enumerate(ORDER):
        if name != "dummy":
            labels[name] = [(number * SLOT_W + sum(GATE_X) / 2, SLOT_H - 0.4)]
    for port in PORTS:
        layer = {"vreg": "met4.pin", "vss": "met4.pin", "outp": "met5.pin", "outn": "met5.pin"}.get(port, "met2.pin")
        for x, y in labels[port]:
            half = 0.4 if layer == "met2.pin" else 1.0
            if layer != "met2.pin":
                rect(layer, x - half, y - half, x + half, y + half)
            canvas.label(layer, port, x, y)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)

    # straps: each unit's own stack, then its bus to the nearest port
    print(f"slot {SLOT_W:.2f} x {SLOT_H:.2f} um, array {ROW_W:.1f} x {SLOT_H:.1f} um")
    print(f"mcons on each resistor head {stacks[1]['head_mcons']}")
    for number in (ORDER.index("p0"), ORDER.index("bal0"), ORDER.index("bal1")):
        cuts_text = "; ".join(f"{net} {stacks[number][net]}" for net in ("vreg", "vss", "out") if stacks[number][net])
        heads_text = "; ".join(f"{level} {counts}" for level, counts in stacks[number]["u"].items())
        print(f"{ORDER[number]} cuts: {cuts_text}; u heads: {heads_text}")
    print("unit   vreg    vss    out  (ohm)")
    spread = {"vreg": [], "vss": [], "out": []}
    for number, name in enumerate(ORDER):
        if name == "dummy":
            continue
        centre = number * SLOT_W + SLOT_W / 2
        row = {}
        for net, rail in (("vreg", vreg_rail), ("vss", vss_rail)):
            run = min(abs(centre - x) for x in feeds)
            row[net] = strap_ohms(tech, stacks[number][net], "met4", run, rail[3] - rail[1])
        if stacks[number]["out"]:
            run = abs(number * SLOT_W + COL_L + RES_W / 2 - ROW_W / 2)
            row["out"] = strap_ohms(tech, stacks[number]["out"], "met5", run, BUS_W)
        for net, value in row.items():
            spread[net].append(value)
        text = " ".join(f"{row[net]:6.3f}" if net in row else "     -" for net in ("vreg", "vss", "out"))
        print(f"{name:5s} {text}")
    for net, values in spread.items():
        print(f"{net} worst {max(values):.3f} ohm, spread {max(values) - min(values):.3f} ohm")

    # the same straps behind the planned feeds, one branch to each feed point from a common node
    centres = [number * SLOT_W + SLOT_W / 2 for number, name in enumerate(ORDER) if name != "dummy"]
    units = [name for name in ORDER if name != "dummy"]
    for net, rail, (layer, length, width) in (("vreg", vreg_rail, PLANNED_FEEDS["vreg"]),
                                              ("vss", vss_rail, PLANNED_FEEDS["vss"])):
        branch = run_ohms(tech, layer, length, width)
        along = rail_feed_ohms(centres, feeds, branch, tech["sheet"]["met4"] / (rail[3] - rail[1]))
        values = [stack_ohms(tech, stacks[ORDER.index(name)][net]) + ohms for name, ohms in zip(units, along)]
        print(f"{net} planned feed: three {length:.0f} um branches of {width:.0f} um {layer}, {branch:.3f} ohm each; "
              f"worst {max(values):.3f} ohm, spread {max(values) - min(values):.3f} ohm (budget 0.3)")


if __name__ == "__main__":
    main()
