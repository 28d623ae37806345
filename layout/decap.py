"""Draw the decap leaf (cells/decap.spice) into build/layout/decap.gds.

Run with $PYTHON_EXE, which has the klayout module. Sizes are in um.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Canvas  # noqa: E402

SD = 0.29
CELL_W = 22.2
VSS_BUS = (0.0, 1.5)
PTAP_Y = (0.5, 1.0)
DIFF_Y = 1.9

# vreg cell: MOS under two stacked MIMs
VREG_L = 4.0
VREG_W = 10.0
VREG_FINGERS = 5
VREG_H = 13.0
MIM_W = 14.04
MIM_L = 11.8
CAPM_X = 0.3
MIM_Y = 0.3
CAP2M_SHIFT = 0.5
COLUMNS = 20
VREG_ROWS = 22

# vpd cell: MOS only
VPD_L = 5.0
VPD_W = 12.5
VPD_FINGERS = 4
VPD_H = 15.5
VPD_ROWS = 5

# edges
STRAP_W = 4.9
STRAP_GAP = 1.1     # met3 of the strap keeps 1.34 um from the nearest MIM
TOP_STACK = (0.5, 6.0)
RES_W = 20.0
RES_L = 2.0
RES_HEAD = 3.0
POLY_SHEET = 48.2     # ohm/sq, res_generic_po
POLY_CONTACT = 152.0  # ohm, one licon on poly, from Magic's extraction values

PORTS = ["vss", "vreg", "vpd"]


def mos_cell(canvas, length, width, fingers, height, gate_to_met3):
    """Fingers of one nfet on a vss bus, gates joined in a contacted poly bar under a met1 and met2 strap."""
    rect, cuts = canvas.rect, canvas.cuts
    diff_len = fingers * (length + SD) + SD
    x0 = (CELL_W - diff_len) / 2
    top = DIFF_Y + width
    bar = (top + 0.3, top + 0.9)

    # diffusion, tap and implants, the implants across the whole cell so that rows merge them
    rect("diff", x0, DIFF_Y, x0 + diff_len, top)
    rect("nsdm", 0, DIFF_Y - 0.125, CELL_W, top + 0.125)
    rect("tap", 0.4, PTAP_Y[0], CELL_W - 0.4, PTAP_Y[1])
    rect("psdm", 0, PTAP_Y[0] - 0.125, CELL_W, PTAP_Y[1] + 0.125)
    yc = sum(PTAP_Y) / 2
    low, high = canvas.cut_row("licon", yc, 0.52, CELL_W - 0.52, 0.17, 0.17)
    rect("li1", low - 0.08, yc - 0.165, high + 0.08, yc + 0.165)
    canvas.cut_row("mcon", yc, low, high, 0.17, 0.19)
    rect("met1", 0, VSS_BUS[0], CELL_W, VSS_BUS[1])
    rect("met2", 0, VSS_BUS[0], CELL_W, VSS_BUS[1])
    cuts("via", 0, VSS_BUS[0], CELL_W, VSS_BUS[1], 0.1)

    # gates and their bar
    first = x0 + SD
    last = x0 + SD + (fingers - 1) * (length + SD) + length
    for i in range(fingers):
        x = x0 + SD + i * (length + SD)
        rect("poly", x, DIFF_Y - 0.13, x + length, bar[1])
    rect("poly", first, bar[0], last, bar[1])
    bar_y = sum(bar) / 2
    low, high = canvas.cut_row("licon", bar_y, first + 0.1, last - 0.1, 0.17, 0.17)
    rect("npc", low - 0.1, bar_y - 0.185, high + 0.1, bar_y + 0.185)
    rect("li1", low - 0.08, bar_y - 0.17, high + 0.08, bar_y + 0.17)
    canvas.cut_row("mcon", bar_y, low, high, 0.17, 0.19)

    # gate strap: within the cell under the vreg plane, across the whole cell where rows join it
    strap = (0.3, CELL_W - 0.3) if gate_to_met3 else (0, CELL_W)
    rect("met1", strap[0], bar[0], strap[1], bar[1])
    rect("met2", strap[0], bar[0], strap[1], bar[1])
    cuts("via", strap[0], bar[0], strap[1], bar[1])
    if gate_to_met3:
        cuts("via2", strap[0], bar[0], strap[1], bar[1])

    # sources and drains down to the vss bus
    for k in range(fingers + 1):
        xc = x0 + k * (length + SD) + SD / 2
        low, high = canvas.cut_column("licon", xc, DIFF_Y + 0.06, top - 0.06, 0.17)
        rect("li1", xc - 0.085, low - 0.08, xc + 0.085, high + 0.08)
        low, high = canvas.cut_column("mcon", xc, low - 0.08, high + 0.08, 0.17)
        rect("met1", xc - 0.115, VSS_BUS[1] - 0.01, xc + 0.115, high + 0.06)
    return height


def mim_stack(canvas):
    """First MIM on the met3 plane with its via3 along its left edge, the second shifted off those
    via3 and contacted to the met5 plane; returns the cut counts."""
    rect, cuts = canvas.rect, canvas.cuts
    for metal in ("met3", "met4", "met5"):
        rect(metal, 0, 0, CELL_W, VREG_H)
    capm = (CAPM_X, MIM_Y, CAPM_X + MIM_W, MIM_Y + MIM_L)
    cap2m = (CAPM_X + CAP2M_SHIFT, MIM_Y, CAPM_X + CAP2M_SHIFT + MIM_W, MIM_Y + MIM_L)
    rect("capm", *capm)
    rect("cap2m", *cap2m)
    via3 = 0
    y = capm[1] + 0.14
    while y + 0.2 <= capm[3] - 0.14 + 1e-6:
        rect("via3", capm[0] + 0.14, y, capm[0] + 0.34, y + 0.2)
        via3 += 1
        y += 0.4
    via4 = cuts("via4", *cap2m)
    return {"via3": via3, "via4": via4}


def resistor(canvas, x0, y0):
    """res_generic_po across its width, eight contact columns on each head; returns the head boxes
    and the contacts on one head."""
    rect = canvas.rect
    length = 2 * RES_HEAD + RES_L
    rect("poly", x0, y0, x0 + length, y0 + RES_W)
    rect("polyres", x0 + RES_HEAD, y0, x0 + RES_HEAD + RES_L, y0 + RES_W)
    heads = []
    contacts = 0
    for head in (x0, x0 + RES_HEAD + RES_L):
        box = (head, y0, head + RES_HEAD, y0 + RES_W)
        contacts = 0
        for column in range(8):
            xc = head + RES_HEAD / 2 + (column - 3.5) * 0.34
            low, high = canvas.cut_column("licon", xc, y0 + 0.2, y0 + RES_W - 0.2, 0.17)
            contacts += round((high - low + 0.17) / 0.34)
        rect("npc", head + 0.1, y0 + 0.1, head + RES_HEAD - 0.1, y0 + RES_W - 0.1)
        rect("li1", head + 0.15, y0 + 0.1, head + RES_HEAD - 0.15, y0 + RES_W - 0.1)
        canvas.cuts("mcon", head + 0.15, y0 + 0.1, head + RES_HEAD - 0.15, y0 + RES_W - 0.1, 0.03)
        rect("met1", head + 0.1, y0 + 0.05, head + RES_HEAD - 0.1, y0 + RES_W - 0.05)
        heads.append(box)
    return heads, contacts


def feed_ohms(sheet, length, width, contact, contacts):
    """Body of the feed resistor and the poly contacts of both its heads."""
    if width <= 0 or contacts < 1:
        raise ValueError(f"bad resistor: {width} um wide, {contacts} contacts a head")
    return sheet * length / width + 2 * contact / contacts


def main():
    out_path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/decap.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("decap")
    vreg_cell = layout.create_cell("decap_vreg")
    vpd_cell = layout.create_cell("decap_vpd")
    vreg_canvas = Canvas(layout, vreg_cell)
    mos_cell(vreg_canvas, VREG_L, VREG_W, VREG_FINGERS, VREG_H, True)
    mim_cuts = mim_stack(vreg_canvas)
    mos_cell(Canvas(layout, vpd_cell), VPD_L, VPD_W, VPD_FINGERS, VPD_H, False)
    canvas = Canvas(layout, top)
    rect, cuts, stack = canvas.rect, canvas.cuts, canvas.stack

    # arrays: vreg cells above y = 0, vpd cells below
    array_w = COLUMNS * CELL_W
    vreg_h = VREG_ROWS * VREG_H
    vpd_h = VPD_ROWS * VPD_H
    top.insert(db.DCellInstArray(vreg_cell.cell_index(), db.DTrans(), db.DVector(CELL_W, 0), db.DVector(0, VREG_H),
                                 COLUMNS, VREG_ROWS))
    top.insert(db.DCellInstArray(vpd_cell.cell_index(), db.DTrans(db.DVector(0, -vpd_h)), db.DVector(CELL_W, 0),
                                 db.DVector(0, VPD_H), COLUMNS, VPD_ROWS))

    # vss straps: every row's bus reaches them on met1 and met2, and they rise to the met4 plane
    left = (-STRAP_GAP - STRAP_W, -STRAP_GAP)
    right = (array_w + STRAP_GAP, array_w + STRAP_GAP + STRAP_W)
    # The bottom row's bus stops short of the right strap, clear of the vpd strap below it.
    for row in range(VREG_ROWS):
        y = row * VREG_H
        ends = [(left[1] - 0.1, 0)] + ([(array_w, right[0] + 0.1)] if row else [])
        for x1, x2 in ends:
            rect("met1", x1, y + VSS_BUS[0], x2, y + VSS_BUS[1])
            rect("met2", x1, y + VSS_BUS[0], x2, y + VSS_BUS[1])
    for row in range(VPD_ROWS):
        y = -vpd_h + row * VPD_H
        rect("met1", left[1] - 0.1, y + VSS_BUS[0], 0, y + VSS_BUS[1])
        rect("met2", left[1] - 0.1, y + VSS_BUS[0], 0, y + VSS_BUS[1])
    stack(left[0], -vpd_h, left[1], vreg_h, "met2", "met4")
    stack(right[0], VREG_H, right[1], vreg_h, "met2", "met4")
    rect("met4", left[0], 0, right[1], vreg_h)

    # met3 and met5 joined above the array, in a gap of the met4 plane
    joint = (vreg_h + TOP_STACK[0], vreg_h + TOP_STACK[1])
    rect("met3", 0, vreg_h, array_w, joint[1])
    rect("met5", 0, vreg_h, array_w, joint[1])
    stack(0, joint[0], array_w, joint[1], "met3", "met5")

    # vpd strap on the right, joining the rows' gate straps
    vpd_strap = (array_w + 0.6, array_w + 0.6 + STRAP_W)
    for row in range(VPD_ROWS):
        bar_y = -vpd_h + row * VPD_H + DIFF_Y + VPD_W + 0.3
        rect("met2", array_w, bar_y, vpd_strap[0], bar_y + 0.6)
    rect("met2", vpd_strap[0], -vpd_h, vpd_strap[1], -0.2)

    # feed resistor from the met5 plane to the vpd strap
    res_x = vpd_strap[1] + 2.0
    res_y = -1.5 - RES_W
    heads, contacts = resistor(canvas, res_x, res_y)
    vpd_head, vreg_head = heads
    rect("met2", vpd_strap[0], res_y, vpd_head[2] - 0.1, res_y + RES_W)
    cuts("via", vpd_head[0] + 0.1, res_y + 0.05, vpd_head[2] - 0.1, res_y + RES_W - 0.05)
    stack(vreg_head[0] + 0.1, res_y + 0.05, vreg_head[2] - 0.1, res_y + RES_W - 0.05, "met1", "met5")
    rect("met5", array_w - 10.0, res_y, vreg_head[2] - 0.1, vreg_h)

    # ports
    labels = {
        "vss": ("met4.pin", (left[0] + left[1]) / 2, vreg_h / 2),
        "vreg": ("met5.pin", array_w / 2, (joint[0] + joint[1]) / 2),
        "vpd": ("met2.pin", (vpd_strap[0] + vpd_strap[1]) / 2, -vpd_h / 2),
    }
    for port in PORTS:
        layer, x, y = labels[port]
        rect(layer, x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        canvas.label(layer, port, x, y)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)

    cells = COLUMNS * VREG_ROWS
    box = top.dbbox()
    print(f"vreg cell {CELL_W:.2f} x {VREG_H:.2f} um, vpd cell {CELL_W:.2f} x {VPD_H:.2f} um")
    print(f"vreg array {array_w:.1f} x {vreg_h:.1f} um, vpd array {array_w:.1f} x {vpd_h:.1f} um, "
          f"leaf {box.width():.1f} x {box.height():.1f} um = {box.width() * box.height():.0f} um2")
    print(f"MIM of each kind {cells} x {MIM_W:.2f} x {MIM_L:.2f} um = {cells * MIM_W * MIM_L:.0f} um2; "
          f"via3 {mim_cuts['via3']}, via4 {mim_cuts['via4']} a cell")
    print(f"MOS gate on vreg {cells * VREG_FINGERS * VREG_W * VREG_L:.0f} um2, "
          f"on vpd {COLUMNS * VPD_ROWS * VPD_FINGERS * VPD_W * VPD_L:.0f} um2")
    body = POLY_SHEET * RES_L / RES_W
    print(f"vpd feed {feed_ohms(POLY_SHEET, RES_L, RES_W, POLY_CONTACT, contacts):.2f} ohm: body {body:.2f} ohm, "
          f"{contacts} contacts a head")


if __name__ == "__main__":
    main()
