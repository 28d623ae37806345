"""Draw the error amplifier (cells/ldo_amp.spice) into build/layout/ldo_amp.gds and print its straps.

Run with $PYTHON_EXE, which has the klayout module. Sizes are in um.
usage: ldo_amp.py [OUT.gds] [--lef TECH.tlef]
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Canvas, snap  # noqa: E402
from straps import read_lef, run_ohms, stack_ohms  # noqa: E402

SD = 0.29
ISLAND_GAP = 1.0
TAP_W = 0.5
RING_BELOW = (-1.5, -1.0)   # tap strips along each row, from the diffusion's bottom and top
RING_ABOVE = (0.4, 0.9)
RES_W = 0.69
RES_HEAD = 2.16
RES_BODY = 5.34     # Magic reports l = body + 0.16

TRACK_W, HEAVY_TRACK_W, TRACK_GAP = 0.5, 2.8, 0.3
TRUNK_W, HEAVY_TRUNK_W, TRUNK_GAP = 0.6, 2.0, 0.5
HEAVY = ("vss", "gate_drv")
ROW_GAP = 1.5

PORTS = ["vdd", "vss", "en", "vref", "ibias1", "ibias2", "fb_amp", "gate_drv", "vreg"]

# Order of the tracks in every channel (nearest the row first) and of the trunks (left to right).
# The drive's two nets come first, so their straps are short. Nets that follow vdd come next and
# the quiet inputs and first-stage nodes last, behind the nets that nfets hold low, so fb_amp and
# o1 never run beside a net that carries supply ripple. The capacitors' top plates and vreg are the
# rightmost trunks, so their met4 straps cross only quiet ones.
ORDER = ["gate_drv", "vss", "vdd", "ibias1", "ibias2", "en_on", "rail_ok", "rail_ok_p", "armed_b", "vcas", "kick",
         "kick_md", "en", "en_b", "low_rail", "ok_mid", "armed", "drive_off", "tail", "nd", "no", "o1", "vref", "fb_amp",
         "c1z", "md", "vreg"]

# vss shields between the first-stage nodes and the nets that follow vdd: a track in every channel
# that holds both, a track on the far side of the pfet row's gate channel, which faces the pair's
# drains, and a trunk between the two groups. The nets that nfets hold low lie between the groups
# too, but only through small devices.
FIRST_STAGE = ("tail", "nd", "no", "o1", "vref", "fb_amp", "c1z", "md")
FOLLOW_VDD = ("vdd", "ibias1", "ibias2", "gate_drv", "en_on", "rail_ok", "rail_ok_p", "armed_b", "vcas", "kick",
              "kick_md", "en")
SHIELD = "shield"


def channel_order(nets, outer=False):
    """Track order of one channel, nearest the row first, with its vss shield if it needs one."""
    order = sorted(nets, key=ORDER.index)
    if any(net in FOLLOW_VDD for net in order):
        first = [k for k, net in enumerate(order) if net in FIRST_STAGE]
        if first:
            order.insert(first[0], SHIELD)
        elif outer:
            order.append(SHIELD)
    return order


def mos(w, l, gate, strips):
    return {"type": "mos", "w": w, "l": l, "gate": gate, "strips": strips}


def tap(net):
    return {"type": "tap", "net": net}


def interleave(order, nets, source):
    """Finger pairs that share a drain, in the given order of devices, e.g. ABBA."""
    strips = [source]
    for name in order:
        strips += [nets[name], source]
    return strips


# input pair: A xin_ref (drain nd, gate vref), B xin_fb (drain no, gate fb_amp), AA BB BB AA AA BB BB AA
PAIR = interleave("ABBAABBA", {"A": "nd", "B": "no"}, "tail")
PAIR_GATES = ["tail"] + [{"A": "vref", "B": "fb_amp"}[name] for name in "ABBAABBA" for _ in (0, 1)] + ["tail"]

ROWS = [
    {"name": "nfet", "kind": "n", "islands": [
        tap("vss"),
        # loads A xload_d, B xload_o, AA BB BB AA, with a dummy at each end
        mos(10, 4, ["vss"] + ["md"] * 8 + ["vss"], ["vss"] + interleave("ABBA", {"A": "nd", "B": "no"}, "vss") + ["vss"]),
        mos(10, 0.5, "vcas", ["nd", "md", "nd"]),
        mos(10, 0.5, "vcas", ["no", "o1", "no", "o1", "no"]),
        mos(10, 0.5, "vcas", ["nd", "md", "nd"]),
        mos(3, 4, "vcas", ["vcas", "vss"]),
        tap("vss"),
        mos(0.5, 0.5, "o1", ["drive_off", "vss"]),
        mos(1, 0.15, "vreg", ["low_rail", "vss"]),
        mos(1, 0.15, "low_rail", ["rail_ok", "ok_mid"]),
        mos(1, 0.15, "armed", ["rail_ok", "ok_mid"]),
        mos(1, 0.15, "drive_off", ["ok_mid", "vss"]),
        mos(1, 0.15, "en_b", ["armed_b", "vss"]),
        mos(1, 0.15, "armed_b", ["armed", "vss"]),
        mos(0.5, 2, "armed", ["armed_b", "vss"]),
        mos(1, 0.15, "en", ["en_b", "vss"]),
        mos(1, 0.15, "en_b", ["en_on", "vss"]),
        mos(1, 0.15, "en_b", ["md", "vss"]),
        mos(1, 0.15, "en_b", ["o1", "vss"]),
        tap("vss"),
        {"type": "res", "strips": ["o1", "c1z"]},
        tap("vss"),
        mos(10, 0.5, "o1", ["vss", "gate_drv"] * 4 + ["vss"]),
        tap("vss"),
    ]},
    {"name": "pair", "kind": "p", "lvt": True, "islands": [
        tap("tail"),
        mos(15, 2, PAIR_GATES, ["tail"] + PAIR + ["tail"]),
        tap("tail"),
    ]},
    {"name": "pfet", "kind": "p", "islands": [
        tap("vdd"),
        mos(20, 1, "ibias1", ["ibias1", "vdd"]),
        mos(20, 1, "ibias1", ["vdd", "tail", "vdd", "tail"]),
        mos(20, 1, "ibias1", ["vcas", "vdd"]),
        mos(20, 1, "ibias1", ["vdd", "kick"] * 4 + ["vdd"]),
        mos(20, 1, "ibias1", ["vdd", "kick_md"] * 2 + ["vdd"]),
        mos(8, 1, "rail_ok", ["c1z", "kick"]),
        mos(8, 1, "rail_ok", ["md", "kick_md"]),
        mos(1, 1, "ibias1", ["drive_off", "vdd"]),
        mos(1, 1, "en_on", ["drive_off", "vdd"]),
        mos(0.5, 1, "vreg", ["low_rail", "vdd"]),
        tap("vdd"),
        # tops A xboost_d, B xboost_o and their diode R xbias2_d, AA BB RR BB AA, with a dummy at each end
        mos(20, 4, ["vdd"] + ["ibias2"] * 10 + ["vdd"],
            ["vdd"] + interleave("ABRBA", {"A": "md", "B": "o1", "R": "ibias2"}, "vdd") + ["vdd"]),
        mos(2, 0.15, "en", ["en_b", "vdd"]),
        mos(2, 0.15, "en_b", ["en_on", "vdd"]),
        mos(2, 0.15, "low_rail", ["rail_ok_p", "vdd"]),
        mos(2, 0.15, "armed", ["rail_ok", "rail_ok_p"]),
        mos(2, 0.15, "drive_off", ["rail_ok", "vdd"]),
        mos(1, 0.15, "drive_off", ["armed_b", "vdd"]),
        mos(2, 0.15, "armed_b", ["armed", "vdd"]),
        mos(0.5, 2, "armed", ["armed_b", "vdd"]),
        mos(1, 0.15, "en_on", ["ibias1", "vdd"]),
        mos(1, 0.15, "en_on", ["ibias2", "vdd"]),
        tap("vdd"),
    ]},
]

# top plate, bottom plate, side of the capm square
# Cc's bottom plate goes to vreg, which the decap holds, so its capacitance to the substrate stays off md.
CAPS = [
    {"name": "c1", "top": "c1z", "bottom": "vss", "side": 91.3},
    {"name": "cc", "top": "md", "bottom": "vreg", "side": 72.0},
]
CAP_MARGIN = 1.0
CAP_TAB = 3.0
CAP_GAP = 3.0


class Amplifier:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ldo_amp")
        self.canvas = Canvas(self.layout, self.top)
        self.cells = {}
        self.tracks = []        # [net, x1, y1, x2, y2, vias] of every channel track
        self.straps = []        # [net, x1, y1, x2, y2] of the capacitors' met4 straps
        self.drive = None
        self.shields = []       # {"track", "guards"}: a vss shield track and the tracks that it must cover
        self.drop_vias = []     # (net, x, vias) of every drop onto a track

    # finger cells

    def finger_cell(self, kind, w, l, pad):
        """One finger with its left source or drain strip contacted, and its gate."""
        key = ("finger", kind, w, l, pad)
        if key not in self.cells:
            cell = self.layout.create_cell(f"{kind}finger_w{w:g}_l{l:g}{'_pad' if pad else ''}".replace(".", "p"))
            canvas = Canvas(self.layout, cell)
            canvas.rect("diff", 0, 0, SD + l, w)
            top = strip_contacts(canvas, SD / 2, w)
            canvas.rect("poly", SD, -0.75 if pad else -0.6, SD + l, w + 0.13)
            if pad:
                canvas.gate_contact(SD + l / 2, -0.45)
            self.cells[key] = (cell, top)
        return self.cells[key]

    def end_cell(self, kind, w):
        key = ("end", kind, w)
        if key not in self.cells:
            cell = self.layout.create_cell(f"{kind}end_w{w:g}".replace(".", "p"))
            canvas = Canvas(self.layout, cell)
            canvas.rect("diff", 0, 0, SD, w)
            top = strip_contacts(canvas, SD / 2, w)
            self.cells[key] = (cell, top)
        return self.cells[key]

    def place(self, cell, x, y, count=1, pitch=0.0):
        dbu = self.layout.dbu
        origin = db.Trans(db.Point(round(snap(x) / dbu), round(snap(y) / dbu)))
        if count == 1:
            self.top.insert(db.CellInstArray(cell.cell_index(), origin))
        else:
            step = db.Vector(round(pitch / dbu), 0)
            self.top.insert(db.CellInstArray(cell.cell_index(), origin, step, db.Vector(0, 0), count, 1))

    # rows

    def row(self, spec, y0, height):
        """One row with its diffusion bottom at y0; returns its strips and gates as (net, x, y).

        Taps close each row in a ring: tap columns between the islands and tap strips along the
        row below and above the diffusion, so no diffusion lies 15 um or more from a tap."""
        rect = self.canvas.rect
        kind = spec["kind"]
        implant, tap_implant = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
        ring = (y0 + RING_BELOW[0], y0 + height + RING_ABOVE[1])
        strips, gates, columns = [], [], []
        x = 0.0
        for island in spec["islands"]:
            if island["type"] == "tap":
                xc = x + TAP_W / 2
                rect("tap", x, ring[0], x + TAP_W, ring[1])
                low, high = self.canvas.cut_column("licon", xc, y0 + RING_BELOW[1] + 0.3, y0 + height + RING_ABOVE[0] - 0.3, 0.17)
                rect("li1", xc - 0.085, ring[0], xc + 0.085, ring[1])
                low, high = self.canvas.cut_column("mcon", xc, low - 0.08, high + 0.08, 0.17)
                rect("met1", xc - 0.13, low - 0.06, xc + 0.13, high + 0.06)
                strips.append((island["net"], xc, high + 0.06))
                columns.append(x)
                x += TAP_W + ISLAND_GAP
                continue
            if island["type"] == "res":
                strips += self.resistor(x + 0.5, y0, island["strips"])
                x += 0.5 + 2 * RES_HEAD + RES_BODY + ISLAND_GAP
                continue
            w, l, nets = island["w"], island["l"], island["strips"]
            fingers = len(nets) - 1
            pitch = SD + l
            pad = isinstance(island["gate"], list)
            finger, top = self.finger_cell(kind, w, l, pad)
            self.place(finger, x, y0, fingers, pitch)
            self.place(self.end_cell(kind, w)[0], x + fingers * pitch, y0)
            length = fingers * pitch + SD
            rect(implant, x - 0.125, y0 - 0.125, x + length + 0.125, y0 + w + 0.125)
            for k, net in enumerate(nets):
                strips.append((net, x + k * pitch + SD / 2, y0 + top))
            if pad:
                for k, net in enumerate(island["gate"]):
                    gates.append((net, x + SD + k * pitch + l / 2, y0 - 0.45))
            else:
                rect("poly", x + SD, y0 - 0.6, x + SD + (fingers - 1) * pitch + l, y0 - 0.3)
                xc = snap(x + length / 2)
                self.canvas.gate_contact(xc, y0 - 0.45)
                gates.append((island["gate"], xc, y0 - 0.45))
            if island["gate"] == "o1" and "gate_drv" in nets:
                self.drive = {"x": (x, x + length), "drains": nets.count("gate_drv"), "sources": nets.count("vss"),
                              "mcons": contact_count(w)}
            x += length + ISLAND_GAP

        # tap strips joining the columns, on li1
        for y1, y2 in (RING_BELOW, (height + RING_ABOVE[0], height + RING_ABOVE[1])):
            rect("tap", columns[0], y0 + y1, columns[-1] + TAP_W, y0 + y2)
            self.canvas.cut_row("licon", y0 + (y1 + y2) / 2, columns[0] + 0.12, columns[-1] + TAP_W - 0.12, 0.17, 0.17)
            rect("li1", columns[0], y0 + (y1 + y2) / 2 - 0.085, columns[-1] + TAP_W, y0 + (y1 + y2) / 2 + 0.085)
        rect(tap_implant, columns[0] - 0.125, y0 + RING_BELOW[0] - 0.125, columns[-1] + TAP_W + 0.125, y0 + RING_BELOW[1] + 0.125)
        rect(tap_implant, columns[0] - 0.125, y0 + height + RING_ABOVE[0] - 0.125, columns[-1] + TAP_W + 0.125, y0 + height + RING_ABOVE[1] + 0.125)
        for column in columns:
            rect(tap_implant, column - 0.125, ring[0] - 0.125, column + TAP_W + 0.125, ring[1] + 0.125)
        return strips, gates, x - ISLAND_GAP

    def resistor(self, x, y0, nets):
        """A p+ poly resistor lying along the row, heads at both ends."""
        rect = self.canvas.rect
        length = 2 * RES_HEAD + RES_BODY
        rect("poly", x, y0, x + length, y0 + RES_W)
        rect("polyres", x + RES_HEAD - 0.08, y0, x + RES_HEAD + RES_BODY + 0.08, y0 + RES_W)
        rect("rpm", x - 0.2, y0 + RES_W / 2 - 0.635, x + length + 0.2, y0 + RES_W / 2 + 0.635)
        rect("psdm", x - 0.11, y0 - 0.11, x + length + 0.11, y0 + RES_W + 0.11)
        rect("npc", x - 0.095, y0 - 0.095, x + length + 0.095, y0 + RES_W + 0.095)
        strips = []
        for head, net in zip((x, x + RES_HEAD + RES_BODY), nets):
            rect("licon", head + 0.08, y0 + 0.25, head + 2.08, y0 + 0.44)
            rect("li1", head, y0, head + RES_HEAD, y0 + RES_W)
            self.canvas.cuts("mcon", head, y0, head + RES_HEAD, y0 + RES_W)
            rect("met1", head, y0, head + RES_HEAD, y0 + RES_W)
            strips.append((net, head + RES_HEAD / 2, y0 + RES_W))
        return strips

    # channels

    def channel(self, drops, edge, up, outer=False):
        """Met2 tracks for the nets of drops, stacked away from the row from edge; each drop
        rises or falls on met1 to its net's track and ends in vias."""
        order = channel_order({net for net, _, _ in drops}, outer)
        heavy = HEAVY if up else ()
        y = edge
        centres = {}
        tracks = {}
        for net in order:
            width = HEAVY_TRACK_W if net in heavy else TRACK_W
            y1, y2 = (y, y + width) if up else (y - width, y)
            centres[net] = (y1 + y2) / 2
            xs = [x for name, x, _ in drops if name == net] or [0.0]
            tracks[net] = ["vss" if net == SHIELD else net, min(xs) - 0.3, y1, max(xs) + 0.3, y2, 0]
            self.tracks.append(tracks[net])
            y = y2 + TRACK_GAP if up else y1 - TRACK_GAP

        # The shield's length is set once the tracks reach their trunks.
        if SHIELD in order:
            after = order[order.index(SHIELD) + 1:]
            guards = [tracks[net] for net in (after or order[:-1])]
            self.shields.append({"track": tracks[SHIELD], "guards": guards})
        for net, x, y_from in drops:
            yc = centres[net]
            half = (HEAVY_TRACK_W if net in heavy else TRACK_W) / 2
            reach = half - 0.1 if net in heavy else 0.16
            y1, y2 = (y_from, yc + reach) if up else (yc - reach, y_from)
            self.canvas.rect("met1", x - 0.13, y1, x + 0.13, y2)
            if net in heavy:
                low, high = self.canvas.cut_column("via", x, yc - reach + 0.085, yc + reach - 0.085, 0.15)
                count = round((high - low + 0.17) / 0.32)
            else:
                self.canvas.rect("via", x - 0.075, yc - 0.075, x + 0.075, yc + 0.075)
                count = 1
            for track in self.tracks:
                if track[0] == net and track[2] <= yc <= track[4]:
                    track[5] += count
            self.drop_vias.append((net, x, count))
        return y - TRACK_GAP if up else y + TRACK_GAP

    def rows(self):
        """Rows from the bottom up, each between its gate channel and its strip channel."""
        rect = self.canvas.rect
        y = 0.0
        right = 0.0
        for spec in ROWS:
            gate_nets = []
            for island in spec["islands"]:
                if island["type"] == "mos":
                    for net in island["gate"] if isinstance(island["gate"], list) else [island["gate"]]:
                        if net not in gate_nets:
                            gate_nets.append(net)
            outer = spec is not ROWS[0]
            gate_order = channel_order(gate_nets, outer)
            depth = sum(HEAVY_TRACK_W if net in HEAVY else TRACK_W for net in gate_order) + TRACK_GAP * (len(gate_order) - 1)
            y0 = y + depth + 1.7
            height = max(island.get("w", RES_W) for island in spec["islands"] if island["type"] != "tap")
            strips, gates, length = self.row(spec, y0, height)
            self.channel(gates, y0 - 1.7, up=False, outer=outer)
            if spec["kind"] == "p":
                rect("nwell", -0.6, y0 + RING_BELOW[0] - 0.3, length + 0.6, y0 + height + RING_ABOVE[1] + 0.3)
            if spec.get("lvt"):
                pair = spec["islands"][1]
                x1 = TAP_W + ISLAND_GAP
                x2 = x1 + (len(pair["strips"]) - 1) * (SD + pair["l"]) + SD
                rect("lvtn", x1 - 0.3, y0 - 0.85, x2 + 0.3, y0 + height + 0.25)
            y = self.channel(strips, y0 + height + RING_ABOVE[1] + 0.4, up=True) + ROW_GAP
            right = max(right, length)
        return right, y - ROW_GAP

    # trunks and capacitors

    def trunks(self, x0, height):
        rect = self.canvas.rect
        seen = {}
        for net, *_ in self.tracks:
            seen[net] = seen.get(net, 0) + 1
        needed = set(PORTS) | {cap[side] for cap in CAPS for side in ("top", "bottom")}
        needed |= {net for net, count in seen.items() if count > 1}
        order = [net for net in ORDER if net in needed]
        order.insert(min(order.index(net) for net in FIRST_STAGE if net in order), SHIELD)
        trunks = {}
        self.trunk_span = {}
        x = x0
        for net in order:
            width = HEAVY_TRUNK_W if net in HEAVY else TRUNK_W
            trunks[net] = (x, x + width)
            x += width + TRUNK_GAP
        caps_x = x - TRUNK_GAP + 2.0
        shield_trunk = trunks.pop(SHIELD)

        # capacitors, stacked from the bottom
        y = 0.0
        for cap in CAPS:
            side = cap["side"]
            plate = (caps_x, y, caps_x + side + 2 * CAP_MARGIN, y + CAP_TAB + 0.5 + side + CAP_MARGIN)
            capm = (caps_x + CAP_MARGIN, y + CAP_TAB + 0.5, caps_x + CAP_MARGIN + side, y + CAP_TAB + 0.5 + side)
            rect("met3", *plate)
            rect("capm", *capm)
            # Met4 covers only the via3 strip along the top plate's left edge. Magic counts met4
            # over the bottom plate as coupling, as if the top plate between them were absent,
            # and a whole met4 cover added 4% to Cc in the extraction.
            rect("met4", capm[0], capm[1], capm[0] + 5.0, capm[3])
            self.canvas.cuts("via3", capm[0] + 0.5, capm[1] + 0.5, capm[0] + 4.5, capm[3] - 0.5)
            tab = (plate[0] + 0.5, y + 0.5, plate[0] + 12.0, y + CAP_TAB - 0.5)
            self.canvas.cuts("via3", *tab)
            self.straps.append([cap["bottom"], None, tab[1], tab[2], tab[3]])
            self.straps.append([cap["top"], None, capm[1] + 1.0, capm[0] + 1.0, capm[1] + 11.0])
            cap["capm"] = capm
            y = plate[3] + CAP_GAP
        top = max(height, y - CAP_GAP)

        # Every track reaches its trunk, and each shield covers the tracks it guards and reaches
        # the vss trunk.
        for track in self.tracks:
            if track[0] in trunks:
                track[3] = max(track[3], trunks[track[0]][1])
        for shield in self.shields:
            shield["track"][1] = min(track[1] for track in shield["guards"])
            shield["track"][3] = max([track[3] for track in shield["guards"]] + [trunks["vss"][1]])

        # trunks join their tracks and straps
        for net, (x1, x2) in trunks.items():
            ys = []
            for track in self.tracks:
                if track[0] == net:
                    track[3] = max(track[3], x2)
                    rect("met2", *track[1:5])
                    self.canvas.cuts("via2", x1, track[2], x2, track[4])
                    ys += [track[2], track[4]]
            for strap in self.straps:
                if strap[0] == net:
                    strap[1] = x1
                    rect("met4", *strap[1:5])
                    self.canvas.cuts("via3", x1, strap[2], x2, strap[4])
                    ys += [strap[2], strap[4]]
            if net in PORTS and net not in HEAVY:
                ys.append(max(ys) + 1.0)
            rect("met3", x1, min(ys), x2, max(ys))
            self.trunk_span[net] = (min(ys), max(ys))

        # shield trunk beside the first-stage trunks, tied to the shield tracks that cross it
        x1, x2 = shield_trunk
        spans = [self.trunk_span[net] for net in FIRST_STAGE if net in self.trunk_span]
        low, high = min(span[0] for span in spans), max(span[1] for span in spans)
        rect("met3", x1, low, x2, high)
        for shield in self.shields:
            track = shield["track"]
            if track[1] <= x1 and track[3] >= x2 and low <= track[2] and track[4] <= high:
                self.canvas.cuts("via2", x1, track[2], x2, track[4])
        for track in self.tracks:
            if track[0] not in trunks:
                rect("met2", *track[1:5])
        return trunks, top

    def labels(self, trunks, top):
        rect = self.canvas.rect
        for port in PORTS:
            x1, x2 = trunks[port]
            if port in HEAVY:
                # the drive's current leaves where its track meets the trunk
                track = self.drive_track(port)
                y1, y2 = track[2], track[4]
            else:
                y1, y2 = self.trunk_span[port][1] - 1.0, self.trunk_span[port][1]
            rect("met3.pin", x1, y1, x2, y2)
            self.canvas.label("met3.pin", port, (x1 + x2) / 2, (y1 + y2) / 2)

    def draw(self):
        right, height = self.rows()
        trunks, top = self.trunks(right + 1.5, height)
        self.labels(trunks, top)
        return trunks, top

    def drive_track(self, net):
        centre = sum(self.drive["x"]) / 2
        return max((t for t in self.tracks if t[0] == net and t[1] <= centre <= t[3]), key=lambda t: t[5])

    def straps_report(self, tech, trunks):
        """Strap of the second stage's drain and source: mcons and vias up from its strips, then
        the track from the drive's centre to the trunk, where the port is, and the via2 there."""
        report = {}
        for net in HEAVY:
            track = self.drive_track(net)
            x1, x2 = trunks[net]
            via2 = count_cuts(x2 - x1, track[4] - track[2], 0.2, 0.2, 0.085)
            strips = self.drive["drains" if net == "gate_drv" else "sources"]
            run = (x1 + x2) / 2 - sum(self.drive["x"]) / 2
            left, right = self.drive["x"]
            vias = sum(count for name, x, count in self.drop_vias if name == net and left <= x <= right)
            cuts = {"mcon": strips * self.drive["mcons"], "via": vias, "via2": via2}
            report[net] = {"strips": strips, "cuts": cuts, "track_um": (run, track[4] - track[2]),
                           "ohm": stack_ohms(tech, cuts) + run_ohms(tech, "met2", run, track[4] - track[2])}
        return report


def count_cuts(width, height, size, space, margin):
    nx = int((snap(width - 2 * margin) + space) / (size + space) + 1e-6)
    ny = int((snap(height - 2 * margin) + space) / (size + space) + 1e-6)
    return nx * ny


def contact_count(w):
    """Mcons on one source or drain strip of width w, as strip_contacts draws them."""
    licons = int((w - 0.12 + 0.17) / 0.34 + 1e-6)
    span = licons * 0.34 - 0.17 + 0.16
    return int((span + 0.19) / 0.36 + 1e-6)


def strip_contacts(canvas, xc, w):
    """Licons, li1, mcons and the met1 over them on one source or drain strip; returns the met1 top."""
    low, high = canvas.cut_column("licon", xc, 0.06, w - 0.06, 0.17)
    pad = max(0.0, (0.4 - (high - low + 0.16)) / 2)
    canvas.rect("li1", xc - 0.085, low - 0.08 - pad, xc + 0.085, high + 0.08 + pad)
    low, high = canvas.cut_column("mcon", xc, low - 0.08, high + 0.08, 0.17)
    canvas.rect("met1", xc - 0.13, low - 0.06, xc + 0.13, high + 0.06)
    return snap(high + 0.06)


def main():
    args = sys.argv[1:]
    lef_path = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    if "--lef" in args:
        where = args.index("--lef")
        lef_path = args[where + 1]
        del args[where:where + 2]
    out_path = args[0] if args else "build/layout/ldo_amp.gds"
    tech = read_lef(lef_path)

    amplifier = Amplifier()
    trunks, top = amplifier.draw()
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    amplifier.layout.write(out_path)

    box = amplifier.top.dbbox()
    print(f"ldo_amp {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    print("net       strips  mcon   via  via2  met2 track (um)  ohm")
    for net, item in amplifier.straps_report(tech, trunks).items():
        cuts = item["cuts"]
        track = "{:.1f} x {:.1f}".format(*item["track_um"])
        print(f"{net:9s} {item['strips']:6d} {cuts['mcon']:5d} {cuts['via']:5d} {cuts['via2']:5d}  {track:15s}  {item['ohm']:.3f}")


if __name__ == "__main__":
    main()
