"""Draw the feedback divider (cells/ldo_divider.spice) into build/layout/ldo_divider.gds and print its straps.

Run with $PYTHON_EXE, which has the klayout module. Sizes are in um.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Canvas, snap  # noqa: E402
from straps import read_lef, stack_ohms, strap_ohms  # noqa: E402

# resistor pieces, current along x
HEAD = 2.16
PIECE_GAP = 0.6
ROW_GAP = 2.0
END_W = 3.0
TAP_W = 10.0
END_L = {"top": 197.97, "bottom": 206.11}
DUMMY_L = 4.0
TAP_L = [6.09, 5.97, 5.85, 5.73, 5.61, 5.50, 5.39, 5.29, 5.18, 5.08, 4.98, 4.88, 4.79, 4.70, 4.61, 4.52,
         4.43, 4.35, 4.26, 4.18, 4.10, 4.03, 3.95, 3.88, 3.80, 3.73, 3.66, 3.59, 3.53, 3.46, 3.40]
EXTRACTED_EXTRA = 0.16   # Magic reports l as the body between the heads plus 0.16

# switch cells
CELL_W = 2.8
DIFF_X = (0.2, 1.95)
GATE_X = (1.0, 1.15)
LEFT_X = 0.6
RIGHT_X = 1.55
NFET_Y = 1.6
PFET_Y = 3.3
NPAD_Y = 1.1
VIA_Y = 2.95
LANE_X = 1.075           # between a cell's input and output stubs
VSS_RAIL = (0.0, 0.6)
VDD_RAIL = (6.6, 7.2)
NWELL_Y = (3.0, 7.4)

# channel
TRACK_Y0 = 8.3
TRACK_PITCH = 0.8
TRACK_H = 0.4
STUB_W = 0.3

PORTS = ["vdd", "vss", "trim0", "trim1", "trim2", "trim3", "trim4", "vreg", "fb_tap"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ldo_divider")
canvas = Canvas(layout, top)
rect = canvas.rect


def pfet_width(kind):
    return 2.0 if kind == "inv" else 1.0


def ppad_y(kind):
    return PFET_Y + pfet_width(kind) + 0.65


def contact_column(draw, xc, y0, width):
    """Licons, li1 and mcons on one source or drain strip; returns the met1 extent."""
    low, high = draw.cut_column("licon", xc, y0 + 0.06, y0 + width - 0.06, 0.17)
    draw.rect("li1", xc - 0.085, low - 0.08, xc + 0.085, high + 0.08)
    low, high = draw.cut_column("mcon", xc, low - 0.08, high + 0.08, 0.17)
    return low - 0.06, high + 0.06


def via1(draw, x, y):
    draw.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    draw.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    draw.rect("met2", x - STUB_W / 2, y - 0.16, x + STUB_W / 2, y + 0.16)


def device_cell(kind):
    """A transmission gate (tg) or an inverter (inv): one nfet and one pfet, 1 um and 1 or 2 um wide.

    tg terminals: nfet gate at x 0, input at 0.6, output at 1.55, pfet gate at 2.1.
    inv terminals: both gates at 2.1, output at 1.55; the sources go to the rails.
    """
    cell = layout.create_cell(kind)
    draw = Canvas(layout, cell)
    wp = pfet_width(kind)
    pad_p = ppad_y(kind)
    # The gates' source and drain strips are the minimum 0.29 um, as in the schematic, because
    # the pfet's junction to the n-well couples vdd ripple into the taps; the inverters' are wider.
    if kind == "tg":
        diff_x, left_x, right_x = (GATE_X[0] - 0.29, GATE_X[1] + 0.29), GATE_X[0] - 0.145, GATE_X[1] + 0.145
    else:
        diff_x, left_x, right_x = DIFF_X, LEFT_X, RIGHT_X
    columns = {}
    for device, y0, width, implant in (("n", NFET_Y, 1.0, "nsdm"), ("p", PFET_Y, wp, "psdm")):
        draw.rect("diff", diff_x[0], y0, diff_x[1], y0 + width)
        draw.rect(implant, diff_x[0] - 0.125, y0 - 0.125, diff_x[1] + 0.125, y0 + width + 0.125)
        for side, xc in (("left", left_x), ("right", right_x)):
            low, high = contact_column(draw, xc, y0, width)
            columns[device, side] = (low, high)
            draw.rect("met1", xc - 0.115, low, xc + 0.115, high)
    draw.rect("poly", GATE_X[0], NPAD_Y, GATE_X[1], NFET_Y + 1.0 + 0.13)
    draw.rect("poly", GATE_X[0], PFET_Y - 0.13, GATE_X[1], pad_p)
    xc = sum(GATE_X) / 2
    draw.gate_contact(xc, NPAD_Y)
    draw.gate_contact(xc, pad_p)

    # output joins both drains
    draw.rect("met1", right_x - 0.115, columns["n", "right"][0], right_x + 0.115, columns["p", "right"][1])
    draw.rect("met1", right_x - 0.115, VIA_Y - 0.16, RIGHT_X, VIA_Y + 0.16)
    via1(draw, RIGHT_X, VIA_Y)
    if kind == "tg":
        draw.rect("met1", left_x - 0.115, columns["n", "left"][0], left_x + 0.115, columns["p", "left"][1])
        draw.rect("met1", LEFT_X, VIA_Y - 0.16, left_x + 0.115, VIA_Y + 0.16)
        via1(draw, LEFT_X, VIA_Y)
        draw.rect("met1", -0.16, NPAD_Y - 0.2, xc + 0.2, NPAD_Y + 0.2)
        via1(draw, 0.0, NPAD_Y)
        draw.rect("met1", xc - 0.2, pad_p - 0.2, 2.26, pad_p + 0.2)
        via1(draw, 2.1, pad_p)
        return cell, {"gn": (0.0, NPAD_Y), "in": (LEFT_X, VIA_Y), "out": (RIGHT_X, VIA_Y), "gp": (2.1, pad_p)}
    draw.rect("met1", LEFT_X - 0.115, VSS_RAIL[1] - 0.3, LEFT_X + 0.115, columns["n", "left"][1])
    draw.rect("met1", LEFT_X - 0.115, columns["p", "left"][0], LEFT_X + 0.115, VDD_RAIL[0] + 0.3)
    for y in (NPAD_Y, pad_p):
        draw.rect("met1", xc - 0.2, y - 0.2, 2.26, y + 0.2)
        via1(draw, 2.1, y)
    draw.rect("met2", 2.1 - STUB_W / 2, NPAD_Y, 2.1 + STUB_W / 2, pad_p)
    return cell, {"in": (2.1, pad_p), "out": (RIGHT_X, VIA_Y)}


def tree_order(level, index):
    """Multiplexers in the tree's order, so that each parent sits between its children."""
    if level == 0:
        return [(0, index)]
    return tree_order(level - 1, 2 * index) + [(level, index)] + tree_order(level - 1, 2 * index + 1)


def mux_nets(level, index):
    def source(k):
        return f"tap{k}" if level == 0 else f"sel{level - 1}_{k}"
    out = "fb_tap" if level == 4 else f"sel{level}_{index}"
    low, high = f"trim{level}_b", f"trim{level}_t"
    return [{"in": source(2 * index), "out": out, "gn": low, "gp": high},
            {"in": source(2 * index + 1), "out": out, "gn": high, "gp": low}]


def piece(x0, y0, body, width):
    """One p+ poly piece with a slotted head at each end; returns the mcon count of a head."""
    rect("poly", x0, y0, x0 + 2 * HEAD + body, y0 + width)
    rect("polyres", x0 + HEAD - 0.08, y0, x0 + HEAD + body + 0.08, y0 + width)
    slots = int((width - 0.57 + 0.52) / 0.71 + 1e-6)
    margin = snap((width - slots * 0.19 - (slots - 1) * 0.52) / 2)
    count = 0
    for hx in (x0, x0 + HEAD + body):
        for k in range(slots):
            y = y0 + margin + 0.71 * k
            rect("licon", hx + 0.08, y, hx + 2.08, y + 0.19)
        rect("li1", hx, y0, hx + HEAD, y0 + width)
        count = canvas.cuts("mcon", hx, y0, hx + HEAD, y0 + width)
    return count


def place_row(x0, items):
    """Pieces end to end from x0; items are (body, left net, right net). Returns (x, body, nets) and the end."""
    placed = []
    x = x0
    for body, left, right in items:
        placed.append((x, body, left, right))
        x += 2 * HEAD + body + PIECE_GAP
    return placed, x - PIECE_GAP


def pads_of(placed):
    """Met1 pads over the heads: joined where two heads in a row share a net."""
    heads = []
    for x, body, left, right in placed:
        heads.append([left, x, x + HEAD])
        heads.append([right, x + HEAD + body, x + 2 * HEAD + body])
    pads = []
    for net, x1, x2 in heads:
        if pads and pads[-1][0] == net and net != "dummy":
            pads[-1][2] = x2
        else:
            pads.append([net, x1, x2])
    return pads


def head_ohms(tech, width):
    """A head's mcons in parallel, for a head as piece() draws it."""
    scratch = layout.create_cell("scratch")
    count = Canvas(layout, scratch).cuts("mcon", 0, 0, HEAD, width)
    layout.delete_cell(scratch.cell_index())
    return stack_ohms(tech, {"mcon": count}), count


def junction_ohms(tech, width):
    """Two heads joined on met1, centre to centre."""
    head, _ = head_ohms(tech, width)
    return 2 * head + strap_ohms(tech, {}, "met1", HEAD + PIECE_GAP, width)


def main():
    out_path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_divider.gds"
    lef_path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    tech = read_lef(lef_path)

    # switch row: trim inverters and buffers, then the multiplexers in tree order
    inverters = []
    for bit in range(5):
        inverters.append({"in": f"trim{bit}", "out": f"trim{bit}_b"})
        inverters.append({"in": f"trim{bit}_b", "out": f"trim{bit}_t"})
    gates = [nets for level, index in tree_order(4, 0) for nets in mux_nets(level, index)]
    inv_cell, inv_pins = device_cell("inv")
    tg_cell, tg_pins = device_cell("tg")
    step = db.DVector(CELL_W, 0)
    top.insert(db.DCellInstArray(inv_cell.cell_index(), db.DTrans(0, 0), step, db.DVector(0, 0), len(inverters), 1))
    tg_x0 = len(inverters) * CELL_W
    top.insert(db.DCellInstArray(tg_cell.cell_index(), db.DTrans(tg_x0, 0), step, db.DVector(0, 0), len(gates), 1))
    row_end = tg_x0 + len(gates) * CELL_W
    stubs = []
    for number, nets in enumerate(inverters):
        for pin, (px, py) in inv_pins.items():
            stubs.append((nets[pin], number * CELL_W + px, py))
    for number, nets in enumerate(gates):
        for pin, (px, py) in tg_pins.items():
            stubs.append((nets[pin], tg_x0 + number * CELL_W + px, py))
    canvas.tap_strip("p", 0.2, row_end - 0.2, 0.1, 0.5)
    canvas.tap_strip("n", 0.2, row_end - 0.2, 6.7, 7.1)
    rect("nwell", -0.4, NWELL_Y[0], row_end + 0.4, NWELL_Y[1])
    rect("met1", 0, VDD_RAIL[0], row_end, VDD_RAIL[1])

    # string rows in x; the ends start together and the tap rows end under them
    ends_x = -4.0
    dummy_body = DUMMY_L - EXTRACTED_EXTRA
    bodies = [length - EXTRACTED_EXTRA for length in TAP_L]
    rows = {
        "dummy_top": (END_W, [(END_L["top"] - EXTRACTED_EXTRA, "dummy", "dummy")]),
        "top": (END_W, [(END_L["top"] - EXTRACTED_EXTRA, "vreg", "tap0")]),
        "bottom": (END_W, [(END_L["bottom"] - EXTRACTED_EXTRA, "vss", "tap31")]),
        "dummy_bottom": (END_W, [(END_L["bottom"] - EXTRACTED_EXTRA, "dummy", "dummy")]),
        "taps_a": (TAP_W, [(dummy_body, "dummy", "dummy")]
                   + [(bodies[k], f"tap{k + 1}", f"tap{k}") for k in range(15, -1, -1)]
                   + [(dummy_body, "dummy", "dummy")]),
        "taps_b": (TAP_W, [(dummy_body, "dummy", "dummy")]
                   + [(bodies[k], f"tap{k}", f"tap{k + 1}") for k in range(16, 31)]
                   + [(dummy_body, "dummy", "dummy")]),
    }
    placed = {}
    for name in ("dummy_top", "top", "bottom", "dummy_bottom"):
        placed[name] = place_row(ends_x, rows[name][1])
    for name, end_row in (("taps_a", "top"), ("taps_b", "bottom")):
        _, length = place_row(0, rows[name][1])
        right = placed[end_row][1]
        placed[name] = place_row(right - length, rows[name][1])

    # a lane for each tap pad, at a slot between the stubs of a cell; a head too short
    # for a slot reaches one through a met1 tab in the gap below its row
    used = set()
    lanes = []  # (net, slot, row, pad, tab)
    for name in ("top", "bottom", "taps_a", "taps_b"):
        for net, x1, x2 in pads_of(placed[name][0]):
            if not net.startswith("tap"):
                continue
            centre = (x1 + x2) / 2
            base = int((centre - LANE_X) // CELL_W)
            candidates = sorted(range(base - 3, base + 5), key=lambda j: abs(LANE_X + j * CELL_W - centre))
            inside = [j for j in candidates if x1 + 0.2 <= LANE_X + j * CELL_W <= x2 - 0.2 and j not in used]
            free = inside or [j for j in candidates if j not in used]
            slot = free[0]
            used.add(slot)
            lanes.append((net, LANE_X + slot * CELL_W, name, (x1, x2), not inside))

    # channel tracks, packed from the left
    spans = {}
    for net, x, _ in stubs:
        spans.setdefault(net, []).append(x)
    for net, x, *_ in lanes:
        spans.setdefault(net, []).append(x)
    track_of = {}
    track_end = []
    for net in sorted(spans, key=lambda n: min(spans[n])):
        x1, x2 = min(spans[net]) - 0.3, max(spans[net]) + 0.3
        if x2 - x1 < 1.0:
            x2 = x1 + 1.0
        for number, end in enumerate(track_end):
            if x1 > end + 0.4:
                track_of[net] = (number, x1, x2)
                track_end[number] = x2
                break
        else:
            track_of[net] = (len(track_end), x1, x2)
            track_end.append(x2)
    channel_top = TRACK_Y0 + (len(track_end) - 1) * TRACK_PITCH + TRACK_H / 2

    def track_y(net):
        return TRACK_Y0 + track_of[net][0] * TRACK_PITCH

    for net, (number, x1, x2) in track_of.items():
        y = track_y(net)
        rect("met3", x1, y - TRACK_H / 2, x2, y + TRACK_H / 2)
    for net, x, y in stubs:
        rect("met2", x - STUB_W / 2, y - 0.16, x + STUB_W / 2, track_y(net) + 0.2)
        rect("via2", x - 0.1, track_y(net) - 0.1, x + 0.1, track_y(net) + 0.1)

    # string rows in y, from the bottom
    row_y = {}
    y = channel_top + ROW_GAP
    for name in ("taps_b", "taps_a", "dummy_bottom", "bottom", "top", "dummy_top"):
        row_y[name] = y
        y += rows[name][0] + ROW_GAP
    block_top = y - ROW_GAP
    head_mcons = {}
    for name, (width, _) in rows.items():
        for x, body, left, right in placed[name][0]:
            head_mcons[width] = piece(x, row_y[name], body, width)
            if left == "dummy":
                rect("met1", x, row_y[name], x + 2 * HEAD + body, row_y[name] + width)
        for net, x1, x2 in pads_of(placed[name][0]):
            if net != "dummy":
                rect("met1", x1, row_y[name], x2, row_y[name] + width)
    block_x1 = min(placed[name][0][0][0] for name in rows)
    block_x2 = max(placed[name][1] for name in rows)
    rect("rpm", block_x1 - 0.2, row_y["taps_b"] - 0.2, block_x2 + 0.2, block_top + 0.2)
    rect("psdm", block_x1 - 0.11, row_y["taps_b"] - 0.11, block_x2 + 0.11, block_top + 0.11)
    rect("npc", block_x1 - 0.095, row_y["taps_b"] - 0.095, block_x2 + 0.095, block_top + 0.095)

    # lanes down to the channel
    lane_xs = []
    for net, x, name, (x1, x2), tab in lanes:
        y0 = row_y[name]
        if tab:
            via_y = y0 - 0.8
            rect("met1", x1, via_y - 0.2, x2, y0)
            rect("met1", min(x1, x - 0.2), via_y - 0.2, max(x2, x + 0.2), via_y + 0.2)
        else:
            via_y = y0 + rows[name][0] / 2
        via1(canvas, x, via_y)
        rect("met2", x - STUB_W / 2, track_y(net) - 0.2, x + STUB_W / 2, via_y + 0.16)
        rect("via2", x - 0.1, track_y(net) - 0.1, x + 0.1, track_y(net) + 0.1)
        lane_xs.append(x)

    # vss spines at both sides: the rail, the dummies and the bottom end's head
    left = min(block_x1, -0.4, min(lane_xs)) - 3.0
    right = max(block_x2, row_end + 0.4, max(lane_xs)) + 3.0
    left_met1, right_met1 = left - 0.6, right + 0.6
    rect("met1", left_met1, VSS_RAIL[0], right_met1, VSS_RAIL[1])
    joins = {(VSS_RAIL[0], VSS_RAIL[1])}
    for name, (width, items) in rows.items():
        for x, body, first, last in placed[name][0]:
            if first == "dummy" or first == "vss":
                joins.add((row_y[name], row_y[name] + width))
        if name in ("dummy_top", "dummy_bottom"):
            rect("met1", left_met1, row_y[name], right_met1, row_y[name] + width)
        elif name == "bottom":
            rect("met1", left_met1, row_y[name], ends_x + HEAD, row_y[name] + width)
        elif name.startswith("taps"):
            first_x = placed[name][0][0][0]
            rect("met1", left_met1, row_y[name], first_x + HEAD, row_y[name] + width)
            rect("met1", placed[name][1] - HEAD, row_y[name], right_met1, row_y[name] + width)
    for spine in (left, right):
        rect("met2", spine - 0.5, VSS_RAIL[0], spine + 0.5, block_top)
        for y1, y2 in joins:
            if spine == right and y1 == row_y["bottom"]:
                continue
            canvas.cuts("via", spine - 0.5, y1, spine + 0.5, y2)

    # ports, in the schematic's order
    pins = {"vdd": ("met1.pin", 1.0, sum(VDD_RAIL) / 2),
            "vss": ("met1.pin", ends_x + HEAD / 2, row_y["bottom"] + END_W / 2),
            "vreg": ("met1.pin", ends_x + HEAD / 2, row_y["top"] + END_W / 2)}
    for net in [f"trim{bit}" for bit in range(5)] + ["fb_tap"]:
        pins[net] = ("met3.pin", track_of[net][1] + 0.5, track_y(net))
    for port in PORTS:
        layer, x, y = pins[port]
        rect(layer, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        canvas.label(layer, port, x, y)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)

    box = top.dbbox()
    print(f"divider {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    print(f"{len(track_end)} channel tracks, {len(lanes)} tap lanes, {len(inverters)} inverters, {len(gates)} gates")
    for width in (END_W, TAP_W):
        ohms, count = head_ohms(tech, width)
        print(f"{width:4.1f} um head: {count} mcons, {ohms:.3f} ohm")
    end_head, _ = head_ohms(tech, END_W)
    print(f"vreg head {end_head:.3f} ohm, vss head {end_head:.3f} ohm (same pad)")
    print(f"tap junction {junction_ohms(tech, TAP_W):.3f} ohm, against 108 to 193 ohm a segment")


if __name__ == "__main__":
    main()
