"""Draw the bias (cells/bias.spice) into build/layout/bias.gds and print the strap of its resistor node.

Run with $PYTHON_EXE, which has the klayout module. Sizes are in um.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Canvas  # noqa: E402
from straps import read_lef, strap_ohms  # noqa: E402

SD = 0.29
PAD_X = -0.55        # gate contact, left of the diffusion
TRACK = 0.4
RAIL_W = 1.2

# rows, y
RES_Y = 0.0
RES_PITCH = 1.0
VSS_RAIL = (4.6, 4.6 + RAIL_W)
NS_TRACK = (6.0, 6.4)
N_Y = 7.0                                   # bottom of every nmos diffusion
N_W = 8.0
N_L = 4.0
LEVELS = [N_Y + N_W + 0.45 + 0.85 * k for k in range(7)]   # track centres, n gate pads first
P_W = 20.0
P_L = 4.0
# The 20 um pmos fingers reach past the latch-up distance (15 um) from the rail's tap, so a second
# n-tap runs under the row, between the gate pads and the pg track.
N_TAP = (LEVELS[6] + 0.6, LEVELS[6] + 0.9)
P_Y = N_TAP[1] + 0.85                       # bottom of every pmos diffusion
VDD_RAIL = (P_Y + P_W + 0.7, P_Y + P_W + 0.7 + RAIL_W)
HEIGHT = VDD_RAIL[1]
# ng on the pmos side keeps a free track from pg and stays off the n-well, whose vdd would couple into
# the sinks' gates; the schematic's ng sees only vss.
L_NG, L_PG, L_STUB, L_ENB, L_NG_P, L_SU, L_PG_P = LEVELS
L_EN = L_STUB

# matched rows
N_ORDER = ["dummy", "xmn_k1", "xmn_k2", "xout1", "xmn_d", "xout2", "xmn_k3", "xmn_k4", "dummy"]
P_ORDER = ["dummy", "a", "b", "b", "a", "a", "b", "b", "a", "dummy"]
N_PITCH = 5.5
P_PITCH = 5.5
N_X = 4.0
P_X = N_X + (len(N_ORDER) * N_PITCH - len(P_ORDER) * P_PITCH) / 2
MAIN_END = max(N_X + len(N_ORDER) * N_PITCH, P_X + len(P_ORDER) * P_PITCH)

# source resistor, body drawn 0.16 um short of the schematic's l
RES_W = 0.69
RES_BODY = 16.94
RES_HEAD = 2.16
RES_X = N_X + 4 * N_PITCH + SD / 2 - 1.6   # the ns head under the diode, the centre of the k sources

# decap on ng, one cell in an array of six below the resistor
DEC_W = 5.0
DEC_L = 5.0
DEC_COUNT = 6
DEC_PITCH = DEC_L + 2 * SD + 0.7
DEC_Y = -7.2                                # bottom of its diffusion
DEC_RAIL = (DEC_Y - 1.8, DEC_Y - 0.6)
DEC_BUS = DEC_Y + DEC_W + 0.35

# enable, start-up and power-down: name, kind, w, l, drain, gate, fingers; the start-up's pull-down
# (two fingers of 4 by 0.5 um on ng) outruns its pull-up (0.42 by 8 um) many times over
SMALL = [
    ("xoff_ng", "n", 1.0, 0.15, "ng", "en_b", 1),
    ("xen_inv_n", "n", 1.0, 0.15, "en_b", "en", 1),
    ("xoff_su", "n", 1.0, 0.15, "su", "en_b", 1),
    ("xsu_n", "n", 4.0, 0.5, "su", "ng", 2),
    ("xsu_kick", "n", 1.0, 1.0, "pg", "su", 1),
    ("xen_inv_p", "p", 2.0, 0.15, "en_b", "en", 1),
    ("xoff_pg", "p", 1.0, 0.15, "pg", "en", 1),
    ("xsu_p", "p", 0.42, 8.0, "su", "en_b", 1),
]
TRACKS = {"en": L_EN, "en_b": L_ENB, "su": L_SU, "ng": L_NG_P, "pg": L_PG}


def unit(layout, name, kind, width, length):
    """One finger: source strip down to -0.6, drain strip up to width + 0.9, gate pad at PAD_X."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    rect = canvas.rect
    right = 2 * SD + length
    rect("diff", 0, 0, right, width)
    rect("nsdm" if kind == "n" else "psdm", -0.125, -0.125, right + 0.125, width + 0.125)
    rect("poly", SD, -0.13, SD + length, width + 0.5)
    rect("poly", PAD_X - 0.25, width + 0.2, SD + length, width + 0.5)
    rect("poly", PAD_X - 0.25, width + 0.2, PAD_X + 0.25, width + 0.7)
    yc = width + 0.45
    rect("licon", PAD_X - 0.085, yc - 0.085, PAD_X + 0.085, yc + 0.085)
    rect("npc", PAD_X - 0.2, yc - 0.2, PAD_X + 0.2, yc + 0.2)
    rect("li1", PAD_X - 0.165, yc - 0.165, PAD_X + 0.165, yc + 0.165)
    rect("mcon", PAD_X - 0.085, yc - 0.085, PAD_X + 0.085, yc + 0.085)
    rect("met1", PAD_X - 0.13, yc - 0.16, PAD_X + 0.13, yc + 0.16)
    for xc, reach in ((SD / 2, -0.6), (right - SD / 2, width + 0.9)):
        low, high = canvas.cut_column("licon", xc, 0.06, width - 0.06, 0.17)
        rect("li1", xc - 0.085, low - 0.08, xc + 0.085, high + 0.08)
        low, high = canvas.cut_column("mcon", xc, low - 0.08, high + 0.08, 0.17)
        if reach < 0:
            rect("met1", xc - 0.115, reach, xc + 0.115, high + 0.06)
        else:
            rect("met1", xc - 0.115, low - 0.06, xc + 0.115, reach)
    return cell


def decap(layout):
    """One nmos capacitor: gate pad on the gate's top edge, source and drain strips both down to vss."""
    cell = layout.create_cell("ng_decap")
    canvas = Canvas(layout, cell)
    rect = canvas.rect
    right = 2 * SD + DEC_L
    rect("diff", 0, 0, right, DEC_W)
    rect("nsdm", -0.125, -0.125, right + 0.125, DEC_W + 0.125)
    rect("poly", SD, -0.13, SD + DEC_L, DEC_W + 0.7)
    xc, yc = SD + DEC_L / 2, DEC_W + 0.35
    rect("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    rect("npc", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
    rect("li1", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
    rect("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    rect("met1", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)
    rect("via", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
    for xs in (SD / 2, right - SD / 2):
        low, high = canvas.cut_column("licon", xs, 0.06, DEC_W - 0.06, 0.17)
        rect("li1", xs - 0.085, low - 0.08, xs + 0.085, high + 0.08)
        low, high = canvas.cut_column("mcon", xs, low - 0.08, high + 0.08, 0.17)
        rect("met1", xs - 0.115, -0.7, xs + 0.115, high + 0.06)
    return cell


def segment(layout):
    """One p+ poly segment along x, 0.69 um wide, with a slotted contact on each head; its implants are
    drawn once over the three segments, whose own would sit closer than their spacing rules."""
    cell = layout.create_cell("rs_segment")
    canvas = Canvas(layout, cell)
    rect = canvas.rect
    total = RES_BODY + 2 * RES_HEAD
    rect("poly", 0, 0, total, RES_W)
    rect("polyres", RES_HEAD - 0.08, 0, RES_HEAD + RES_BODY + 0.08, RES_W)
    for head in (0, RES_HEAD + RES_BODY):
        rect("licon", head + 0.08, 0.25, head + 2.08, 0.44)
        rect("li1", head, 0.17, head + RES_HEAD, 0.52)
        canvas.cut_row("mcon", 0.345, head + 0.1, head + RES_HEAD - 0.1, 0.17, 0.19)
        rect("met1", head, 0.1, head + RES_HEAD, 0.59)
    return cell


def main():
    out_path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds"
    lef_path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    tech = read_lef(lef_path)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bias")
    canvas = Canvas(layout, top)
    rect, cuts = canvas.rect, canvas.cuts

    def via(x, y):
        """met1 to met2 at one point, with pads on both."""
        rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def track(y, x1, x2):
        rect("met2", x1, y - TRACK / 2, x2, y + TRACK / 2)

    # matched nmos row, one cell in an array
    n_cell = unit(layout, "bias_n_unit", "n", N_W, N_L)
    top.insert(db.DCellInstArray(n_cell.cell_index(), db.DTrans(N_X, N_Y), db.DVector(N_PITCH, 0), db.DVector(0, 0), len(N_ORDER), 1))
    n_right = 2 * SD + N_L
    ns_x = []
    for k, name in enumerate(N_ORDER):
        x = N_X + k * N_PITCH
        source, drain, pad = x + SD / 2, x + n_right - SD / 2, x + PAD_X
        if name == "dummy":
            # gate and drain hooked to the source's rail
            rect("met1", pad - 0.13, VSS_RAIL[1] - 0.1, pad + 0.13, N_Y + N_W + 1.05)
            rect("met1", pad - 0.13, N_Y + N_W + 0.75, drain + 0.115, N_Y + N_W + 1.05)
            rect("met1", source - 0.115, VSS_RAIL[1] - 0.1, source + 0.115, N_Y)
            continue
        via(pad, L_NG)
        if name.startswith("xmn_k"):
            rect("met1", source - 0.115, NS_TRACK[0], source + 0.115, N_Y)
            via(source, sum(NS_TRACK) / 2)
            ns_x.append(source)
        else:
            rect("met1", source - 0.115, VSS_RAIL[1] - 0.1, source + 0.115, N_Y)
        level = {"xmn_d": L_NG, "xout1": L_STUB, "xout2": L_STUB}.get(name, L_PG)
        rect("met1", drain - 0.115, N_Y + N_W, drain + 0.115, level + 0.16)
        via(drain, level)
    track(L_NG, N_X - 1.13, N_X + (len(N_ORDER) - 2) * N_PITCH + PAD_X + 0.13)
    track(L_PG, N_X + N_ORDER.index("xmn_k1") * N_PITCH + n_right - SD / 2 - 0.13, MAIN_END + 1.0)
    rect("met2", ns_x[0] - 0.13, NS_TRACK[0], ns_x[-1] + 0.13, NS_TRACK[1])
    stubs = {}
    for name, toward in (("xout1", -1), ("xout2", 1)):
        x = N_X + N_ORDER.index(name) * N_PITCH + n_right - SD / 2
        x1, x2 = sorted((x, x + toward * 1.2))
        rect("met2", x1 - 0.13, L_STUB - TRACK / 2, x2 + 0.13, L_STUB + TRACK / 2)
        stubs["ibias1" if name == "xout1" else "ibias2"] = (x + toward * 1.0, L_STUB)

    # matched pmos row, the nmos unit's drawing mirrored, sources up to vdd
    p_cell = unit(layout, "bias_p_unit", "p", P_W, P_L)
    p_origin = P_Y + P_W
    top.insert(db.DCellInstArray(p_cell.cell_index(), db.DTrans(db.DTrans.M0, P_X, p_origin), db.DVector(P_PITCH, 0), db.DVector(0, 0), len(P_ORDER), 1))
    p_right = 2 * SD + P_L
    tap_feeds = []
    for k, name in enumerate(P_ORDER):
        x = P_X + k * P_PITCH
        source, drain, pad = x + SD / 2, x + p_right - SD / 2, x + PAD_X
        rect("met1", source - 0.115, p_origin, source + 0.115, VDD_RAIL[0] + 0.1)
        if name == "dummy":
            rect("met1", pad - 0.13, N_TAP[0] - 0.1, pad + 0.13, VDD_RAIL[0] + 0.1)
            rect("met1", pad - 0.13, N_TAP[0] - 0.1, drain + 0.115, N_TAP[1] + 0.1)
            tap_feeds.append(pad)
            continue
        rect("met1", pad - 0.13, L_PG_P - 0.16, pad + 0.13, P_Y - 0.29)
        via(pad, L_PG_P)
        level = L_PG_P if name == "a" else L_NG_P
        rect("met1", drain - 0.115, level - 0.16, drain + 0.115, P_Y)
        via(drain, level)
    track(L_PG_P, P_X + P_PITCH + PAD_X - 0.13, P_X + (len(P_ORDER) - 2) * P_PITCH + p_right - SD / 2 + 0.13)
    track(L_NG_P, N_X - 1.2, MAIN_END + 1.0)

    # ng and pg rows joined at the ends of the matched rows
    ng_x = N_X - 1.0
    rect("met1", ng_x - 0.13, L_NG - 0.16, ng_x + 0.13, L_NG_P + 0.16)
    via(ng_x, L_NG)
    via(ng_x, L_NG_P)
    pg_x = MAIN_END + 0.6
    rect("met1", pg_x - 0.13, L_PG - 0.16, pg_x + 0.13, L_PG_P + 0.16)
    track(L_PG_P, P_X + (len(P_ORDER) - 2) * P_PITCH, pg_x + 0.13)
    via(pg_x, L_PG)
    via(pg_x, L_PG_P)

    # enable, start-up and power-down beside the matched rows
    x = MAIN_END + 2.5
    spans = {}
    for name, kind, width, length, drain_net, gate_net, fingers in SMALL:
        cell = unit(layout, name, kind, width, length)
        for _ in range(fingers):
            right = 2 * SD + length
            source, drain, pad = x + SD / 2, x + right - SD / 2, x + PAD_X
            if kind == "n":
                top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, N_Y)))
                rect("met1", source - 0.115, VSS_RAIL[1] - 0.1, source + 0.115, N_Y)
                gate_y = N_Y + width + 0.45
                rect("met1", drain - 0.115, N_Y + width, drain + 0.115, TRACKS[drain_net] + 0.16)
            else:
                top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, x, P_Y + width)))
                rect("met1", source - 0.115, P_Y + width, source + 0.115, VDD_RAIL[0] + 0.1)
                gate_y = P_Y - 0.45
                rect("met1", drain - 0.115, TRACKS[drain_net] - 0.16, drain + 0.115, P_Y)
            via(drain, TRACKS[drain_net])
            low, high = sorted((gate_y, TRACKS[gate_net]))
            rect("met1", pad - 0.13, low - 0.16, pad + 0.13, high + 0.16)
            via(pad, TRACKS[gate_net])
            for net, point in ((drain_net, drain), (gate_net, pad)):
                first, last = spans.get(net, (point, point))
                spans[net] = (min(first, point), max(last, point))
            x += right + 1.6
    width_total = x
    for net in ("en", "en_b", "su"):
        track(TRACKS[net], spans[net][0] - 0.13, spans[net][1] + 0.13)
    track(L_PG, MAIN_END, spans["pg"][1] + 0.13)
    track(L_NG_P, MAIN_END, spans["ng"][1] + 0.13)

    # source resistor between two dummies; right heads and the dummies' left heads on vss
    seg = segment(layout)
    top.insert(db.DCellInstArray(seg.cell_index(), db.DTrans(RES_X, RES_Y), db.DVector(0, 0), db.DVector(0, RES_PITCH), 1, 3))
    total = RES_BODY + 2 * RES_HEAD
    block_top = RES_Y + 2 * RES_PITCH + RES_W
    rect("rpm", RES_X - 0.2, RES_Y - 0.2, RES_X + total + 0.2, block_top + 0.2)
    rect("psdm", RES_X - 0.11, RES_Y - 0.11, RES_X + total + 0.11, block_top + 0.11)
    rect("npc", RES_X - 0.095, RES_Y - 0.095, RES_X + total + 0.095, block_top + 0.095)
    right_head = RES_X + RES_HEAD + RES_BODY
    rect("met1", right_head + 0.5, RES_Y + 0.1, right_head + 1.5, VSS_RAIL[1])
    rect("met1", RES_X + 0.1, RES_Y + 2 * RES_PITCH + 0.1, RES_X + 0.9, VSS_RAIL[1])
    x_dummy = RES_X + 0.5
    rect("met2", x_dummy - 0.2, RES_Y + 0.1, x_dummy + 0.2, VSS_RAIL[0] + 0.6)
    cuts("via", x_dummy - 0.2, RES_Y + 0.1, x_dummy + 0.2, RES_Y + 0.59, 0.055)
    cuts("via", x_dummy - 0.2, VSS_RAIL[0] + 0.1, x_dummy + 0.2, VSS_RAIL[0] + 0.6, 0.055)
    x_ns = RES_X + 1.6
    rect("met2", x_ns - 0.2, RES_Y + RES_PITCH + 0.1, x_ns + 0.2, NS_TRACK[1])
    cuts("via", x_ns - 0.2, RES_Y + RES_PITCH + 0.1, x_ns + 0.2, RES_Y + RES_PITCH + 0.59, 0.055)

    # ng decap, its own vss strip joined to the rail at the left edge, its gate row up to ng on met2
    dec_cell = decap(layout)
    top.insert(db.DCellInstArray(dec_cell.cell_index(), db.DTrans(N_X, DEC_Y), db.DVector(DEC_PITCH, 0), db.DVector(0, 0), DEC_COUNT, 1))
    dec_end = N_X + (DEC_COUNT - 1) * DEC_PITCH + DEC_L + 2 * SD
    rect("met1", 0, DEC_RAIL[0], dec_end + 0.5, DEC_RAIL[1])
    canvas.tap_strip("p", 0.3, dec_end + 0.2, DEC_RAIL[0] + 0.45, DEC_RAIL[0] + 0.75)
    rect("met1", 0, DEC_RAIL[0], 0.6, VSS_RAIL[1])
    track(DEC_BUS, ng_x - 0.2, N_X + (DEC_COUNT - 1) * DEC_PITCH + SD + DEC_L / 2 + 0.13)
    rect("met2", ng_x - 0.2, DEC_BUS - TRACK / 2, ng_x + 0.2, L_NG + TRACK / 2)

    # rails, taps and well
    rect("met1", 0, VSS_RAIL[0], width_total, VSS_RAIL[1])
    canvas.tap_strip("p", 0.3, width_total - 0.3, VSS_RAIL[0] + 0.45, VSS_RAIL[0] + 0.75)
    rect("met1", 0, VDD_RAIL[0], width_total, VDD_RAIL[1])
    canvas.tap_strip("n", 0.3, width_total - 0.3, VDD_RAIL[0] + 0.45, VDD_RAIL[0] + 0.75)
    rect("nwell", 0, N_TAP[0] - 0.3, width_total, HEIGHT + 0.2)

    # n-tap under the pmos row, fed from vdd at both dummies and at the right edge. It is strapped on
    # li1 only, because every pmos drain and gate crosses it on met1.
    rect("tap", 0.3, N_TAP[0], width_total - 0.3, N_TAP[1])
    rect("nsdm", 0.175, N_TAP[0] - 0.125, width_total - 0.175, N_TAP[1] + 0.125)
    tap_y = sum(N_TAP) / 2
    low, high = canvas.cut_row("licon", tap_y, 0.42, width_total - 0.42, 0.17, 0.17)
    rect("li1", low - 0.08, tap_y - 0.165, high + 0.08, tap_y + 0.165)
    edge = width_total - 0.6
    rect("met1", edge - 0.13, N_TAP[0] - 0.1, edge + 0.13, VDD_RAIL[0] + 0.1)
    for x_feed in tap_feeds + [edge]:
        rect("mcon", x_feed - 0.085, tap_y - 0.085, x_feed + 0.085, tap_y + 0.085)

    # ports, in the schematic's order
    labels = {"vdd": ("met1.pin", 1.0, sum(VDD_RAIL) / 2), "vss": ("met1.pin", 1.0, sum(VSS_RAIL) / 2),
              "en": ("met2.pin", spans["en"][0], L_EN), "ibias1": ("met2.pin", *stubs["ibias1"]),
              "ibias2": ("met2.pin", *stubs["ibias2"])}
    for port, (layer, x, y) in labels.items():
        rect(layer, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        canvas.label(layer, port, x, y)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)

    # ns, from the farthest k source along its met2 track to the resistor's head
    print(f"bias {width_total:.2f} x {HEIGHT - DEC_RAIL[0]:.2f} um")
    for name, source in (("xmn_k1", ns_x[0]), ("xmn_k4", ns_x[-1])):
        run = abs(source - x_ns)
        ohms = strap_ohms(tech, {"via": 1}, "met2", run, NS_TRACK[1] - NS_TRACK[0]) + tech["cut"]["via"]
        print(f"ns from {name} to the resistor: {run:.2f} um of met2, a via at each end, {ohms:.3f} ohm")


if __name__ == "__main__":
    main()
