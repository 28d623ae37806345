"""Draw the pass device leaf (cells/ldo_pass.spice) into build/layout/ldo_pass.gds and print its straps.

Run with $PYTHON_EXE, which has the klayout module. Sizes are in um.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from straps import bus_ohms, comb, derated, read_kit_corner, read_lef, stack_ohms  # noqa: E402

# finger cell: two mirrored rows of 20 fingers about a shared source bus
GATE = 0.5
SD = 0.29
PITCH = GATE + SD
FINGER_W = 8.0
FINGERS = 20
CELL_W = 18.2
CELL_H = 22.8
DIFF_X = 1.5
DIFF_END = DIFF_X + FINGERS * PITCH + SD
BUS_X = (1.3, 17.9)
DRAIN_BUS_X = (1.55, 17.9)
DRAIN_MET3 = (2.0, 17.2)
GATE_LINE = (0.3, 0.9)
GATE_MET2 = (0.3, 0.9)
GATE_MET3 = (0.3, 0.9)
VDD_LANE = (0.0, 8.3)
DRAIN_LANE = (9.9, 17.0)
LOW_DRAIN = (0.0, 1.35)
LOW_DIFF = 1.8
LOW_BAR = (10.1, 10.5)
SOURCE_BUS = (10.65, 12.15)
TAP_Y = (11.15, 11.65)
HIGH_BAR = (12.3, 12.7)
HIGH_DIFF = 13.0
HIGH_DRAIN = (21.45, 22.8)
SOURCE_PLATE = (LOW_DIFF + FINGER_W, HIGH_DIFF)
SOURCE_VIAS = 1.0

# array: every cell of the centre column is the mirror diode
COLUMNS = 11
ROWS = 5
DIODE_COLUMN = 5
ARRAY_W = COLUMNS * CELL_W
ARRAY_H = ROWS * CELL_H

# met5 strips over the lanes, each net's own, 1.6 um apart
VDD_STRIP = (0.0, 8.0)
DRAIN_STRIP = (9.9, 16.6)
MET5_SPACE = 1.6

# above the array: the gate bus and the diode's tie under the vdd header
HEADER_MET4 = ARRAY_H + 0.4
TIE_Y = (ARRAY_H + 0.4, ARRAY_H + 1.4)
GATE_BUS = (ARRAY_H + 2.0, ARRAY_H + 7.0)
GATE_STUB = (DIODE_COLUMN * CELL_W + 5.4, DIODE_COLUMN * CELL_W + DRAIN_LANE[0] - 0.4)
TOP = ARRAY_H + 10.0

# gate of the pass device, the top of the 55 to 66 pF that its operating points give
GATE_PF = 66.0

# below the array
ROUTE_Y = (-1.3, -0.7)
VREG_HEADER_TOP = -0.8
VDD_RAIL = (-6.6, -5.4)
NTAP_Y = (-6.25, -5.75)
P_TOP = -7.0
EN_ON_Y = -12.4
EN_B_Y = -13.7
N_TOP = -15.5
DIS_Y = -20.0
VSS_RAIL = (-27.2, -26.0)
PTAP_Y = (-26.85, -26.35)
BOTTOM = -27.6

# small devices, L 0.15 um, one finger each, with wider source and drain for their vias
SMALL_L = 0.15
SMALL_SD = 0.5
PAD_SHIFT = 0.3
INV_EN_X = 12.0
INV_ENB_X = 16.0
OFF_G_X = 20.0
DIS_X = 24.0
OFF_GD_X = DIODE_COLUMN * CELL_W + 13.0
RES_X = 115.0
RES_Y = -25.0
RES_W = 5.73
RES_BODY = 17.24    # Magic reports l = body + 0.16 = 17.4
RES_HEAD = 2.16

PORTS = ["vdd", "vss", "en", "gate_drv", "gate", "vreg"]


def finger_rows(canvas):
    """The finger cell: diffusion, gates, contacts and its own bus stacks; returns the cut counts."""
    rect, cuts = canvas.rect, canvas.cuts

    for diff_y, bar, drain, toward_source in ((LOW_DIFF, LOW_BAR, LOW_DRAIN, 1), (HIGH_DIFF, HIGH_BAR, HIGH_DRAIN, -1)):
        top = diff_y + FINGER_W
        rect("diff", DIFF_X, diff_y, DIFF_END, top)
        rect("psdm", DIFF_X - 0.125, diff_y - 0.125, DIFF_END + 0.125, top + 0.125)
        if toward_source > 0:
            poly_y = (diff_y - 0.13, bar[1])
        else:
            poly_y = (bar[0], top + 0.13)
        for i in range(FINGERS):
            x = DIFF_X + SD + i * PITCH
            rect("poly", x, poly_y[0], x + GATE, poly_y[1])
        rect("poly", GATE_LINE[0], bar[0], DIFF_END, bar[1])
        canvas.gate_contact(sum(GATE_LINE) / 2, sum(bar) / 2)
        rect("via", sum(GATE_LINE) / 2 - 0.075, sum(bar) / 2 - 0.075, sum(GATE_LINE) / 2 + 0.075, sum(bar) / 2 + 0.075)

        # A bar contacted at one end only would put about 3 kOhm of poly in series with the
        # gate, so it is contacted beside every source and drain and strapped on li1 and met1.
        bar_y = sum(bar) / 2
        rect("li1", DIFF_X, bar_y - 0.17, DIFF_END, bar_y + 0.17)
        rect("met1", GATE_LINE[0] + 0.1, bar_y - 0.17, DIFF_END, bar_y + 0.17)
        rect("npc", DIFF_X - 0.1, bar_y - 0.185, DIFF_END + 0.1, bar_y + 0.185)
        for k in range(FINGERS + 1):
            xc = DIFF_X + k * PITCH + SD / 2
            rect("licon", xc - 0.085, bar_y - 0.085, xc + 0.085, bar_y + 0.085)
            rect("mcon", xc - 0.085, bar_y - 0.085, xc + 0.085, bar_y + 0.085)

        # The bar lies on the source side, under the source plate's met2. Sources cross it on met2,
        # and drains run on met1 straight to their bus, so no drain metal passes any gate metal.
        for k in range(FINGERS + 1):
            xc = DIFF_X + k * PITCH + SD / 2
            low, high = canvas.cut_column("licon", xc, diff_y + 0.06, top - 0.06, 0.17)
            rect("li1", xc - 0.085, low - 0.08, xc + 0.085, high + 0.08)
            low, high = canvas.cut_column("mcon", xc, low - 0.08, high + 0.08, 0.17)
            if k % 2 == 1:
                if toward_source > 0:
                    rect("met1", xc - 0.115, drain[1] - 0.01, xc + 0.115, high + 0.06)
                else:
                    rect("met1", xc - 0.115, low - 0.06, xc + 0.115, drain[0] + 0.01)
                continue
            rect("met1", xc - 0.145, low - 0.06, xc + 0.145, high + 0.06)
            if toward_source > 0:
                via_low, _ = canvas.cut_column("via", xc, high - SOURCE_VIAS, high - 0.03, 0.15)
                rect("met2", xc - 0.145, via_low - 0.085, xc + 0.145, SOURCE_PLATE[0] + 0.01)
            else:
                _, via_high = canvas.cut_column("via", xc, low + 0.03, low + SOURCE_VIAS, 0.15)
                rect("met2", xc - 0.145, SOURCE_PLATE[1] - 0.01, xc + 0.145, via_high + 0.085)

    # body tap under the source bus, and the source plate over both bars
    canvas.tap_strip("n", DIFF_X, DIFF_END, *TAP_Y)
    rect("met2", BUS_X[0], SOURCE_PLATE[0], BUS_X[1], SOURCE_PLATE[1])

    # buses on met1 to met3, and the lanes above them on met4
    # The drain buses stop short of the gate line at the cell's left edge, and their met3 further,
    # because it would face the line's met3.
    counts = {}
    for name, (y1, y2), lane, lower, upper in (("source", SOURCE_BUS, VDD_LANE, BUS_X, BUS_X),
                                               ("low drain", LOW_DRAIN, DRAIN_LANE, DRAIN_BUS_X, DRAIN_MET3),
                                               ("high drain", HIGH_DRAIN, DRAIN_LANE, DRAIN_BUS_X, DRAIN_MET3)):
        rect("met1", lower[0], y1, lower[1], y2)
        rect("met2", lower[0], y1, lower[1], y2)
        rect("met3", upper[0], y1, upper[1], y2)
        # Drain buses abut the next cell's, so their cuts keep 0.1 um from the edge
        # and no two arrays come closer than the cut spacing.
        counts[name] = {
            "via": cuts("via", lower[0], y1, lower[1], y2, 0.1),
            "via2": cuts("via2", upper[0], y1, upper[1], y2, 0.1),
            "via3": cuts("via3", max(upper[0], lane[0]), y1, min(upper[1], lane[1]), y2, 0.1),
        }

    # gate line, met2 and met3 joined along the cell; the cuts keep clear of the next cell's
    rect("met2", GATE_MET2[0], 0, GATE_MET2[1], CELL_H)
    rect("met3", GATE_MET3[0], 0, GATE_MET3[1], CELL_H)
    cuts("via2", GATE_MET3[0], 0, GATE_MET3[1], CELL_H, 0.1)
    rect("met4", VDD_LANE[0], 0, VDD_LANE[1], CELL_H)
    rect("met4", DRAIN_LANE[0], 0, DRAIN_LANE[1], CELL_H)
    return counts


def small_mosfet(canvas, kind, x0, top, width, gate_y, pad_side=-1):
    """One finger, source strip left and drain strip right; the gate leaves the diffusion on
    the side of gate_y and jogs left to a contact beyond the source strip. Returns strip x."""
    rect = canvas.rect
    x_source = x0 + SMALL_SD / 2
    x_gate = x0 + SMALL_SD
    x_drain = x0 + SMALL_SD + SMALL_L + SMALL_SD / 2
    bottom = top - width
    end = x0 + 2 * SMALL_SD + SMALL_L
    rect("diff", x0, bottom, end, top)
    rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, bottom - 0.125, end + 0.125, top + 0.125)
    for xc in (x_source, x_drain):
        low, high = canvas.cut_column("licon", xc, bottom + 0.06, top - 0.06, 0.17)
        rect("li1", xc - 0.085, low - 0.08, xc + 0.085, high + 0.08)
        canvas.cut_column("mcon", xc, low - 0.08, high + 0.08, 0.17)
    if gate_y is not None:
        pad_x = x_source - PAD_SHIFT
        if gate_y < bottom:
            rect("poly", x_gate, gate_y - 0.15, x_gate + SMALL_L, top + 0.13)
        else:
            rect("poly", x_gate, bottom - 0.13, x_gate + SMALL_L, gate_y + 0.15)
        rect("poly", pad_x, gate_y - 0.15, x_gate + SMALL_L, gate_y + 0.15)
        canvas.gate_contact(pad_x, gate_y)
        rect("via", pad_x - 0.075, gate_y - 0.075, pad_x + 0.075, gate_y + 0.075)
        rect("met2", pad_x - 0.25, gate_y - 0.25, pad_x + 0.25, gate_y + 0.25)
    return x_source, x_drain, x_gate


def strip(canvas, xc, y1, y2):
    canvas.rect("met1", xc - 0.115, min(y1, y2), xc + 0.115, max(y1, y2))


def via_pad(canvas, xc, yc, high="met2"):
    """A 0.6 um pad from met1 up to high at one point."""
    canvas.stack(xc - 0.3, yc - 0.3, xc + 0.3, yc + 0.3, "met1", high)


def resistor(canvas):
    """Discharge resistor on its side: dis head at the left, vreg head at the right."""
    rect = canvas.rect
    length = 2 * RES_HEAD + RES_BODY
    y1, y2 = RES_Y, RES_Y + RES_W
    rect("poly", RES_X, y1, RES_X + length, y2)
    rect("polyres", RES_X + RES_HEAD - 0.08, y1, RES_X + RES_HEAD + RES_BODY + 0.08, y2)
    for head in (RES_X, RES_X + RES_HEAD + RES_BODY):
        for k in range(8):
            rect("licon", head + 0.08, y1 + 0.285 + 0.71 * k, head + 2.08, y1 + 0.475 + 0.71 * k)
        rect("li1", head, y1, head + RES_HEAD, y2)
        canvas.cuts("mcon", head, y1, head + RES_HEAD, y2)
        rect("met1", head, y1, head + RES_HEAD, y2)
    rect("rpm", RES_X - 0.2, y1 - 0.2, RES_X + length + 0.2, y2 + 0.2)
    rect("psdm", RES_X - 0.11, y1 - 0.11, RES_X + length + 0.11, y2 + 0.11)
    rect("npc", RES_X - 0.095, y1 - 0.095, RES_X + length + 0.095, y2 + 0.095)
    right = RES_X + RES_HEAD + RES_BODY
    canvas.stack(right, y1, right + RES_HEAD, y2, "met1", "met5")
    canvas.cuts("via", RES_X, y1, RES_X + RES_HEAD, y2)
    rect("met2", RES_X, y1, RES_X + RES_HEAD, y2)


def periphery(canvas):
    """Enable buffers, power-down pull-ups and the rail discharge, in one row below the array."""
    rect = canvas.rect

    # rails and wells
    periphery_right = OFF_GD_X + 1.8
    rect("nwell", INV_EN_X - 1.0, P_TOP - 4.0 - 0.4, periphery_right, NTAP_Y[1] + 0.7)
    rect("met1", VDD_LANE[0], VDD_RAIL[0], periphery_right, VDD_RAIL[1])
    canvas.tap_strip("n", INV_EN_X - 0.4, periphery_right - 0.6, *NTAP_Y)
    canvas.stack(VDD_LANE[0], VDD_RAIL[0], VDD_LANE[1], VDD_RAIL[1], "met1", "met4")
    rect("met4", VDD_LANE[0], VDD_RAIL[0], VDD_LANE[1], 0)
    vss_right = DIS_X + 2.0
    rect("met1", INV_EN_X - 0.6, VSS_RAIL[0], vss_right, VSS_RAIL[1])
    canvas.tap_strip("p", INV_EN_X - 0.4, vss_right - 0.2, *PTAP_Y)

    # enable inverters: p 2 um over n 1 um on one gate
    tracks = {}
    for x0, gate_y, p_w, n_w in ((INV_EN_X, EN_ON_Y, 2.0, 1.0), (INV_ENB_X, EN_B_Y, 2.0, 1.0)):
        xs, xd, xg = small_mosfet(canvas, "p", x0, P_TOP, p_w, None)
        small_mosfet(canvas, "n", x0, N_TOP, n_w, None)
        pad_x = xs - PAD_SHIFT
        rect("poly", xg, N_TOP - n_w - 0.13, xg + SMALL_L, P_TOP + 0.13)
        rect("poly", pad_x, gate_y - 0.15, xg + SMALL_L, gate_y + 0.15)
        canvas.gate_contact(pad_x, gate_y)
        rect("via", pad_x - 0.075, gate_y - 0.075, pad_x + 0.075, gate_y + 0.075)
        rect("met2", pad_x - 0.25, gate_y - 0.25, pad_x + 0.25, gate_y + 0.25)
        strip(canvas, xs, P_TOP - p_w - 0.1, VDD_RAIL[0] + 0.01)
        strip(canvas, xs, N_TOP + 0.1, VSS_RAIL[1] - 0.01)
        strip(canvas, xd, P_TOP + 0.1, N_TOP - n_w - 0.1)
        tracks[x0] = (pad_x, xd)
    en_pad = tracks[INV_EN_X][0]
    inv_en_drain = tracks[INV_EN_X][1]
    inv_enb_drain = tracks[INV_ENB_X][1]
    via_pad(canvas, inv_en_drain, EN_B_Y)
    via_pad(canvas, inv_enb_drain, EN_ON_Y)

    # pull-ups of gate and gate_drv, each on met2 to the foot of a gate line
    # (column 1 for gate, the diode column for gate_drv)
    for x0, column in ((OFF_G_X, 1), (OFF_GD_X, DIODE_COLUMN)):
        xs, xd, _ = small_mosfet(canvas, "p", x0, P_TOP, 4.0, EN_ON_Y)
        strip(canvas, xs, P_TOP - 4.1, VDD_RAIL[0] + 0.01)
        strip(canvas, xd, P_TOP - 4.1, P_TOP + 0.1)
        via_pad(canvas, xd, P_TOP - 2.0)
        line = column * CELL_W
        rect("met2", xd - 0.3, P_TOP - 2.0, xd + 0.3, ROUTE_Y[1])
        rect("met2", line + GATE_MET2[0], ROUTE_Y[0], xd + 0.3, ROUTE_Y[1])
        rect("met2", line + GATE_MET2[0], ROUTE_Y[0], line + GATE_MET2[1], 0)
    off_gd_pad = xs - PAD_SHIFT

    # discharge switch, drain to the resistor on met2
    xs, xd, _ = small_mosfet(canvas, "n", DIS_X, N_TOP, 10.0, EN_B_Y)
    strip(canvas, xs, N_TOP + 0.1, VSS_RAIL[1] - 0.01)
    strip(canvas, xd, N_TOP - 10.1, N_TOP + 0.1)
    via_pad(canvas, xd, DIS_Y)
    rect("met2", xd - 0.3, DIS_Y - 0.3, RES_X + RES_HEAD, DIS_Y + 0.3)
    dis_gate = xs - PAD_SHIFT
    resistor(canvas)

    # en_b and en_on tracks
    rect("met2", inv_en_drain - 0.3, EN_B_Y - 0.25, dis_gate + 0.25, EN_B_Y + 0.25)
    rect("met2", inv_enb_drain - 0.3, EN_ON_Y - 0.25, off_gd_pad + 0.25, EN_ON_Y + 0.25)
    return {"en": (en_pad, EN_ON_Y)}


def bus_steps(feed, taps, ohms_between):
    """Bus resistance from the feed to the nearest tap, then tap to tap, one list a side, outward."""
    sides = (sorted((x for x in taps if x < feed), reverse=True), sorted(x for x in taps if x >= feed))
    steps = []
    for side in sides:
        last, run = feed, []
        for x in side:
            run.append(ohms_between(last, x))
            last = x
        steps.append(run)
    return steps


def wiring(tech, cell_counts, drawn):
    """Gate and strap resistances of the drawn leaf, each as (effective, far finger)."""
    sheet, cut = tech["sheet"], tech["cut"]
    diode_x = DIODE_COLUMN * CELL_W
    pass_columns = [column * CELL_W for column in range(COLUMNS) if column != DIODE_COLUMN]

    def width(span):
        return span[1] - span[0]

    def parallel(length, *pieces):
        return length / sum(width(span) / sheet[layer] for layer, span in pieces)

    # gate: pin on the met4 stub, met3 bus, lines fed from their top ends, one contact a row
    pin_y = TOP - 1.0
    stub = (sheet["met4"] * (pin_y - GATE_BUS[1]) / width(GATE_STUB) + cut["via3"] / drawn["stub via3"])
    bus = bus_steps(sum(GATE_STUB) / 2, [x + sum(GATE_MET3) / 2 for x in pass_columns],
                    lambda a, b: bus_ohms(tech, [("met3", 0, ARRAY_W, width(GATE_BUS))], a, b))
    line = parallel(ARRAY_H, ("met2", GATE_MET2), ("met3", GATE_MET3))
    rise = sheet["met3"] * (GATE_BUS[0] - ARRAY_H) / width(GATE_MET3)
    row_strap = sheet["met1"] * (DIFF_END - GATE_LINE[0] - 0.1) / 0.34
    contact = cut["via"] + row_strap / 2 + cut["mcon"] / (FINGERS + 1)
    effective, far = comb(bus, line, "end", rise, 2 * ROWS, contact)
    figures = {"gate": (stub + effective, stub + far)}

    # vdd: met5 and met4 header from the middle of its top edge, strip and lane fed from the top
    header = [("met5", 0, ARRAY_W, TOP - ARRAY_H), ("met4", 0, GATE_STUB[0] - 0.4, TOP - HEADER_MET4),
              ("met4", diode_x + DRAIN_LANE[1] + 0.4, ARRAY_W, TOP - HEADER_MET4)]
    bus = bus_steps(ARRAY_W / 2, [column * CELL_W + sum(VDD_STRIP) / 2 for column in range(COLUMNS)],
                    lambda a, b: bus_ohms(tech, header, a, b))
    line = parallel(ARRAY_H, ("met5", VDD_STRIP), ("met4", VDD_LANE))
    figures["vdd"] = comb(bus, line, "end", cut["via4"] / drawn["vdd via4"], ROWS,
                          stack_ohms(tech, cell_counts["source"]))

    # vreg: met5 header from the middle of its bottom edge, strip and lane fed from the bottom
    header = [("met5", DRAIN_STRIP[0], ARRAY_W, VREG_HEADER_TOP - BOTTOM)]
    bus = bus_steps(ARRAY_W / 2, [x + sum(DRAIN_STRIP) / 2 for x in pass_columns],
                    lambda a, b: bus_ohms(tech, header, a, b))
    line = parallel(ARRAY_H, ("met5", DRAIN_STRIP), ("met4", DRAIN_LANE))
    drain_cuts = {name: cell_counts["low drain"][name] + cell_counts["high drain"][name] for name in ("via", "via2", "via3")}
    figures["vreg"] = comb(bus, line, "end", cut["via4"] / drawn["vreg via4"], ROWS, stack_ohms(tech, drain_cuts))
    return figures


def main():
    import klayout.db as db
    from shapes import Canvas

    out_path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_pass.gds"
    kit = os.environ["PDK_ROOT"]
    tech = read_lef(os.path.join(kit, "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"))
    models = os.path.join(kit, "sky130A/libs.tech/combined/continuous")
    hot = derated(tech, read_kit_corner(os.path.join(models, "parameters_res_high.spice"),
                                        os.path.join(models, "models_resistors.spice"), 125.0))

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldo_pass")
    cell = layout.create_cell("ldo_pass_fingers")
    cell_counts = finger_rows(Canvas(layout, cell))
    canvas = Canvas(layout, top)
    rect = canvas.rect
    diode_x = DIODE_COLUMN * CELL_W

    # finger array
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(), db.DVector(CELL_W, 0), db.DVector(0, CELL_H),
                                 COLUMNS, ROWS))
    rect("nwell", DIFF_X - 0.6, LOW_DIFF - 1.0, ARRAY_W - CELL_W + DIFF_END + 0.6, ARRAY_H - CELL_H + HIGH_DIFF + FINGER_W + 1.0)

    # Each net's met5 runs only over its own lanes, from a header beyond the array: vdd from the top,
    # vreg from the row of small devices below. Plates over the other net's lanes cost supply rejection.
    vdd_bottom = VREG_HEADER_TOP + MET5_SPACE
    vreg_top = ARRAY_H - MET5_SPACE
    rect("met5", 0, ARRAY_H, ARRAY_W, TOP)
    rect("met5", DRAIN_STRIP[0], BOTTOM, ARRAY_W, VREG_HEADER_TOP)
    drawn = {}
    for column in range(COLUMNS):
        x = column * CELL_W
        rect("met5", x + VDD_STRIP[0], vdd_bottom, x + VDD_STRIP[1], ARRAY_H)
        drawn["vdd via4"] = canvas.cuts("via4", x + VDD_STRIP[0], vdd_bottom, x + VDD_STRIP[1], ARRAY_H)
        if column != DIODE_COLUMN:
            rect("met5", x + DRAIN_STRIP[0], VREG_HEADER_TOP, x + DRAIN_STRIP[1], vreg_top)
            drawn["vreg via4"] = canvas.cuts("via4", x + DRAIN_STRIP[0], 0, x + DRAIN_STRIP[1], vreg_top)

    # met4 of the vdd header, joined to every vdd lane, open where the gate and gate_drv stubs leave
    for x1, x2 in ((0, GATE_STUB[0] - 0.4), (diode_x + DRAIN_LANE[1] + 0.4, ARRAY_W)):
        rect("met4", x1, HEADER_MET4, x2, TOP)
        canvas.cuts("via4", x1, HEADER_MET4, x2, TOP)
    for column in range(COLUMNS):
        rect("met4", column * CELL_W + VDD_LANE[0], ARRAY_H, column * CELL_W + VDD_LANE[1], HEADER_MET4)

    # gate lines up to the met3 gate bus under the vdd header, and the gate stub at the diode column
    for x in [column * CELL_W for column in range(COLUMNS) if column != DIODE_COLUMN]:
        rect("met3", x + GATE_MET3[0], ARRAY_H, x + GATE_MET3[1], GATE_BUS[0])
    rect("met3", GATE_MET3[0], GATE_BUS[0], ARRAY_W - CELL_W + GATE_MET3[1], GATE_BUS[1])
    rect("met4", GATE_STUB[0], GATE_BUS[0], GATE_STUB[1], TOP)
    drawn["stub via3"] = canvas.cuts("via3", GATE_STUB[0], GATE_BUS[0], GATE_STUB[1], GATE_BUS[1])

    # the diode column's gate line ties to its drain lane, which rises to the top edge as gate_drv
    rect("met3", diode_x + GATE_MET3[0], ARRAY_H, diode_x + GATE_MET3[1], TIE_Y[1])
    rect("met3", diode_x + GATE_MET3[0], TIE_Y[0], diode_x + DRAIN_LANE[0] + 3.0, TIE_Y[1])
    canvas.stack(diode_x + DRAIN_LANE[0] + 0.4, TIE_Y[0], diode_x + DRAIN_LANE[0] + 3.0, TIE_Y[1], "met3", "met4")
    rect("met4", diode_x + DRAIN_LANE[0], ARRAY_H, diode_x + DRAIN_LANE[1], TOP)

    pins = periphery(canvas)

    # ports, in the schematic's order
    labels = {
        "vdd": ("met5.pin", ARRAY_W / 2, TOP - 1.0, 1.0),
        "vss": ("met1.pin", INV_EN_X + 1.0, sum(VSS_RAIL) / 2, 0.4),
        "en": ("met2.pin", pins["en"][0], pins["en"][1], 0.2),
        "gate_drv": ("met4.pin", diode_x + sum(DRAIN_LANE) / 2, TOP - 1.0, 1.0),
        "gate": ("met4.pin", sum(GATE_STUB) / 2, TOP - 1.0, 1.0),
        "vreg": ("met5.pin", ARRAY_W / 2, BOTTOM + 1.0, 1.0),
    }
    for port in PORTS:
        layer, x, y, half = labels[port]
        rect(layer, x - half, y - half, x + half, y + half)
        canvas.label(layer, port, x, y)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)

    box = top.dbbox()
    print(f"cell {CELL_W:.2f} x {CELL_H:.2f} um, array {ARRAY_W:.1f} x {ARRAY_H:.1f} um, "
          f"leaf {box.width():.1f} x {box.height():.1f} um = {box.width() * box.height():.0f} um2")
    for name, counts in cell_counts.items():
        print(f"{name} bus cuts in a cell: " + ", ".join(f"{count} {cut}" for cut, count in counts.items()))
    print(f"via4 in a strip: vdd {drawn['vdd via4']}, vreg {drawn['vreg via4']}; via3 in the gate stub {drawn['stub via3']}")

    # The vdd path also feeds the diode, 1.4 mA in its own column, so 15.4 mA flows in the vdd pin.
    for corner, values in (("typical", tech), ("125 C, res high", hot)):
        figures = wiring(values, cell_counts, drawn)
        effective, far = figures["gate"]
        print(f"gate wiring ({corner}): {effective:.3f} ohm effective, {far:.3f} ohm to the far fingers, "
              f"Elmore delay {far * GATE_PF * 1e-3:.3f} ns into {GATE_PF:.0f} pF")
        for name, path, milliamps in (("vdd", "vdd to pass device", 15.4), ("vreg", "pass device to vreg", 14.0)):
            mean, far = figures[name]
            print(f"{path} ({corner}): {far:.4f} ohm to the far finger, {mean:.4f} ohm mean, "
                  f"{far * milliamps:.2f} mV at {milliamps} mA")


if __name__ == "__main__":
    main()
