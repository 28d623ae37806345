"""Draw the pass device leaf (cells/ldo_pass.spice) into build/layout/ldo_pass.gds and print its straps.

Run with $PYTHON_EXE, which has the klayout module. Sizes are in um.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from straps import read_lef, run_ohms, stack_ohms  # noqa: E402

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
GATE_LINE = (0.3, 0.9)
VDD_LANE = (0.2, 8.9)
DRAIN_LANE = (9.3, 18.0)
LOW_DRAIN = (0.0, 1.5)
LOW_BAR = (1.8, 2.2)
LOW_DIFF = 2.5
SOURCE_BUS = (10.65, 12.15)
TAP_Y = (11.15, 11.65)
HIGH_DIFF = 12.3
HIGH_BAR = (20.6, 21.0)
HIGH_DRAIN = (21.3, 22.8)

# array: every cell of the centre column is the mirror diode
COLUMNS = 11
ROWS = 5
DIODE_COLUMN = 5
ARRAY_W = COLUMNS * CELL_W
ARRAY_H = ROWS * CELL_H
PLATE_GAP = 1.6
MID = ARRAY_H / 2

# below the array
TIE_Y = (-1.9, -0.7)
GATE_BUS = (-3.4, -2.4)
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
            poly_y = (bar[0], top + 0.13)
        else:
            poly_y = (diff_y - 0.13, bar[1])
        for i in range(FINGERS):
            x = DIFF_X + SD + i * PITCH
            rect("poly", x, poly_y[0], x + GATE, poly_y[1])
        rect("poly", GATE_LINE[0], bar[0], DIFF_END, bar[1])
        canvas.gate_contact(sum(GATE_LINE) / 2, sum(bar) / 2)
        rect("via", sum(GATE_LINE) / 2 - 0.075, sum(bar) / 2 - 0.075, sum(GATE_LINE) / 2 + 0.075, sum(bar) / 2 + 0.075)

        # A bar contacted at one end only would put about 3 kOhm of poly in series with the
        # gate, so it is contacted below every source and drain and strapped on li1 and met1.
        bar_y = sum(bar) / 2
        rect("li1", DIFF_X, bar_y - 0.17, DIFF_END, bar_y + 0.17)
        rect("met1", GATE_LINE[0] + 0.1, bar_y - 0.17, DIFF_END, bar_y + 0.17)
        rect("npc", DIFF_X - 0.1, bar_y - 0.185, DIFF_END + 0.1, bar_y + 0.185)
        for k in range(FINGERS + 1):
            xc = DIFF_X + k * PITCH + SD / 2
            rect("licon", xc - 0.085, bar_y - 0.085, xc + 0.085, bar_y + 0.085)
            rect("mcon", xc - 0.085, bar_y - 0.085, xc + 0.085, bar_y + 0.085)

        # sources rise on met1 to the source bus; drains are doubled on met2 and reach their bus on it
        for k in range(FINGERS + 1):
            xc = DIFF_X + k * PITCH + SD / 2
            low, high = canvas.cut_column("licon", xc, diff_y + 0.06, top - 0.06, 0.17)
            rect("li1", xc - 0.085, low - 0.08, xc + 0.085, high + 0.08)
            low, high = canvas.cut_column("mcon", xc, low - 0.08, high + 0.08, 0.17)
            if k % 2 == 0:
                if toward_source > 0:
                    rect("met1", xc - 0.115, low - 0.06, xc + 0.115, SOURCE_BUS[0] + 0.01)
                else:
                    rect("met1", xc - 0.115, SOURCE_BUS[1] - 0.01, xc + 0.115, high + 0.06)
                continue
            rect("met1", xc - 0.145, low - 0.06, xc + 0.145, high + 0.06)
            via_low, via_high = canvas.cut_column("via", xc, low + 0.03, high - 0.03, 0.15)
            if toward_source > 0:
                rect("met2", xc - 0.145, drain[1] - 0.01, xc + 0.145, via_high + 0.085)
            else:
                rect("met2", xc - 0.145, via_low - 0.085, xc + 0.145, drain[0] + 0.01)

    # body tap under the source bus
    canvas.tap_strip("n", DIFF_X, DIFF_END, *TAP_Y)

    # buses on met1 to met3, and the lanes above them on met4
    counts = {}
    for name, (y1, y2), lane in (("source", SOURCE_BUS, VDD_LANE), ("low drain", LOW_DRAIN, DRAIN_LANE),
                                 ("high drain", HIGH_DRAIN, DRAIN_LANE)):
        for metal in ("met1", "met2", "met3"):
            rect(metal, BUS_X[0], y1, BUS_X[1], y2)
        # Drain buses abut the next cell's, so their cuts keep 0.1 um from the edge
        # and no two arrays come closer than the cut spacing.
        counts[name] = {
            "via": cuts("via", BUS_X[0], y1, BUS_X[1], y2, 0.1),
            "via2": cuts("via2", BUS_X[0], y1, BUS_X[1], y2, 0.1),
            "via3": cuts("via3", max(BUS_X[0], lane[0]), y1, min(BUS_X[1], lane[1]), y2, 0.1),
        }
    rect("met2", GATE_LINE[0], 0, GATE_LINE[1], CELL_H)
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

    # pull-up of gate, drain up to the gate bus on met2
    xs, xd, _ = small_mosfet(canvas, "p", OFF_G_X, P_TOP, 4.0, EN_ON_Y)
    strip(canvas, xs, P_TOP - 4.1, VDD_RAIL[0] + 0.01)
    strip(canvas, xd, P_TOP - 4.1, P_TOP + 0.1)
    via_pad(canvas, xd, P_TOP - 2.0)
    rect("met2", xd - 0.3, P_TOP - 2.0, xd + 0.3, GATE_BUS[1])
    off_g_drain = xd

    # pull-up of gate_drv, drain up to the diode column's lane on met4
    xs, xd, _ = small_mosfet(canvas, "p", OFF_GD_X, P_TOP, 4.0, EN_ON_Y)
    strip(canvas, xs, P_TOP - 4.1, VDD_RAIL[0] + 0.01)
    strip(canvas, xd, P_TOP - 4.1, P_TOP + 0.1)
    via_pad(canvas, xd, P_TOP - 2.0, "met4")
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
    return {"en": (en_pad, EN_ON_Y), "off_g_drain": off_g_drain}


def strap_bound(tech, plate_run, plate_width, via4, lane_run, lane_width, lanes, cell_cuts, cells):
    """Resistance of one path from its port to the fingers, each part taken over its whole length:
    the met5 plate, the via4 into the lanes, the met4 lanes, then each cell's bus stack."""
    if via4 < 1 or lanes < 1 or cells < 1:
        raise ValueError(f"path needs via4, lanes and cells: {via4}, {lanes}, {cells}")
    return (run_ohms(tech, "met5", plate_run, plate_width) + tech["cut"]["via4"] / via4
            + run_ohms(tech, "met4", lane_run, lane_width) / lanes + stack_ohms(tech, cell_cuts) / cells)


def main():
    import klayout.db as db
    from shapes import Canvas

    out_path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_pass.gds"
    lef_path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    tech = read_lef(lef_path)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldo_pass")
    cell = layout.create_cell("ldo_pass_fingers")
    cell_counts = finger_rows(Canvas(layout, cell))
    canvas = Canvas(layout, top)
    rect = canvas.rect

    # finger array
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(), db.DVector(CELL_W, 0), db.DVector(0, CELL_H),
                                 COLUMNS, ROWS))
    rect("nwell", DIFF_X - 0.6, LOW_DIFF - 1.0, ARRAY_W - CELL_W + DIFF_END + 0.6, ARRAY_H - CELL_H + HIGH_DIFF + FINGER_W + 1.0)

    # vdd plate over the upper half, vreg plate over the lower half and the row below
    vdd_plate = (0, MID + PLATE_GAP / 2, ARRAY_W, ARRAY_H)
    vreg_plate = (0, BOTTOM, ARRAY_W, MID - PLATE_GAP / 2)
    rect("met5", *vdd_plate)
    rect("met5", *vreg_plate)
    vdd_via4 = vreg_via4 = 0
    for column in range(COLUMNS):
        x = column * CELL_W
        vdd_via4 = canvas.cuts("via4", x + VDD_LANE[0], vdd_plate[1], x + VDD_LANE[1], vdd_plate[3])
        if column != DIODE_COLUMN:
            vreg_via4 = canvas.cuts("via4", x + DRAIN_LANE[0], 0, x + DRAIN_LANE[1], vreg_plate[3])

    # gate lines down to the gate bus; the diode column's line ties to its drain lane
    for column in range(COLUMNS):
        x = column * CELL_W
        if column == DIODE_COLUMN:
            rect("met2", x + GATE_LINE[0], TIE_Y[0], x + GATE_LINE[1], 0)
            rect("met2", x + GATE_LINE[0], TIE_Y[0], x + DRAIN_LANE[0] + 3.0, TIE_Y[1])
            canvas.stack(x + DRAIN_LANE[0] + 0.4, TIE_Y[0], x + DRAIN_LANE[0] + 3.0, TIE_Y[1], "met2", "met4")
        else:
            rect("met2", x + GATE_LINE[0], GATE_BUS[0], x + GATE_LINE[1], 0)
    rect("met2", GATE_LINE[0], GATE_BUS[0], ARRAY_W - CELL_W + GATE_LINE[1], GATE_BUS[1])
    diode_x = DIODE_COLUMN * CELL_W
    rect("met4", diode_x + DRAIN_LANE[0], P_TOP - 2.4, diode_x + DRAIN_LANE[1], 0)

    pins = periphery(canvas)

    # ports, in the schematic's order
    labels = {
        "vdd": ("met5.pin", ARRAY_W / 2, ARRAY_H - 1.0, 1.0),
        "vss": ("met1.pin", INV_EN_X + 1.0, sum(VSS_RAIL) / 2, 0.4),
        "en": ("met2.pin", pins["en"][0], pins["en"][1], 0.2),
        "gate_drv": ("met4.pin", diode_x + sum(DRAIN_LANE) / 2, -1.5, 1.0),
        "gate": ("met2.pin", 2.0, sum(GATE_BUS) / 2, 0.4),
        "vreg": ("met5.pin", ARRAY_W / 2, BOTTOM + 1.0, 1.0),
    }
    for port in PORTS:
        layer, x, y, half = labels[port]
        rect(layer, x - half, y - half, x + half, y + half)
        canvas.label(layer, port, x, y)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)

    # straps, bounded over the pass device's 50 cells and 10 columns
    cells = (COLUMNS - 1) * ROWS
    box = top.dbbox()
    print(f"cell {CELL_W:.2f} x {CELL_H:.2f} um, array {ARRAY_W:.1f} x {ARRAY_H:.1f} um, "
          f"leaf {box.width():.1f} x {box.height():.1f} um = {box.width() * box.height():.0f} um2")
    for name, counts in cell_counts.items():
        print(f"{name} bus cuts in a cell: " + ", ".join(f"{count} {cut}" for cut, count in counts.items()))
    print(f"via4 in a lane: vdd {vdd_via4}, vreg {vreg_via4}")
    drain_cuts = {cut: cell_counts["low drain"][cut] + cell_counts["high drain"][cut] for cut in ("via", "via2", "via3")}
    vdd_ohms = strap_bound(tech, vdd_plate[3] - vdd_plate[1], ARRAY_W, vdd_via4 * (COLUMNS - 1),
                           vdd_plate[1] - sum(SOURCE_BUS) / 2, VDD_LANE[1] - VDD_LANE[0], COLUMNS - 1,
                           cell_counts["source"], cells)
    vreg_ohms = strap_bound(tech, vreg_plate[3] - vreg_plate[1], ARRAY_W, vreg_via4 * (COLUMNS - 1),
                            ARRAY_H - CELL_H + sum(HIGH_DRAIN) / 2 - vreg_plate[3],
                            DRAIN_LANE[1] - DRAIN_LANE[0], COLUMNS - 1, drain_cuts, cells)
    print(f"vdd to pass device {vdd_ohms:.4f} ohm, {14 * vdd_ohms:.2f} mV at 14 mA")
    print(f"pass device to vreg {vreg_ohms:.4f} ohm, {14 * vreg_ohms:.2f} mV at 14 mA")


if __name__ == "__main__":
    main()
