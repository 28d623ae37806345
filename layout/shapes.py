"""Kit layers and the boxes, cut arrays and via stacks that the drawn cells are built from.

Sizes are in um, snapped to the 5 nm grid. Run under $PYTHON_EXE, which has the klayout module.
"""

import math

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "hvtp": (78, 44), "lvtn": (125, 44), "capm": (89, 44), "cap2m": (97, 44),
    # pin purposes
    "li1.pin": (67, 16), "met1.pin": (68, 16), "met2.pin": (69, 16), "met3.pin": (70, 16),
    "met4.pin": (71, 16), "met5.pin": (72, 16),
}

# cut, its size and space, the margin its metals need, and the metals below and above
CUT_RULES = {
    "mcon": (0.17, 0.19, 0.06, "li1", "met1"),
    "via": (0.15, 0.17, 0.085, "met1", "met2"),
    "via2": (0.2, 0.2, 0.085, "met2", "met3"),
    "via3": (0.2, 0.2, 0.09, "met3", "met4"),
    "via4": (0.8, 0.8, 0.31, "met4", "met5"),
}
METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]


def snap(value):
    return round(value / GRID) * GRID


def floor_grid(value):
    return math.floor(value / GRID + 1e-6) * GRID


class Canvas:
    """Drawing into one cell of a layout."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def rect(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.index[name]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def label(self, name, text, x, y):
        self.cell.shapes(self.index[name]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def cuts(self, name, x1, y1, x2, y2, margin=None):
        """Fill a box with a centred array of cuts; returns the count."""
        size, space, default, _, _ = CUT_RULES[name]
        margin = default if margin is None else margin
        x1, y1, x2, y2 = snap(x1 + margin), snap(y1 + margin), snap(x2 - margin), snap(y2 - margin)
        pitch = size + space
        nx = int((x2 - x1 + space) / pitch + 1e-6)
        ny = int((y2 - y1 + space) / pitch + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {name} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        ox = x1 + floor_grid((x2 - x1 - nx * pitch + space) / 2)
        oy = y1 + floor_grid((y2 - y1 - ny * pitch + space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(name, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)
        return nx * ny

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal pads from low to high over one box, joined by cut arrays."""
        counts = {}
        for level in range(METALS.index(low), METALS.index(high) + 1):
            self.rect(METALS[level], x1, y1, x2, y2)
        for name, (_, _, _, below, above) in CUT_RULES.items():
            if METALS.index(low) <= METALS.index(below) and METALS.index(above) <= METALS.index(high):
                counts[name] = self.cuts(name, x1, y1, x2, y2)
        return counts

    def cut_column(self, name, xc, y1, y2, size):
        """Cuts of one size along a vertical line, centred in y1..y2; returns their extent."""
        space = CUT_RULES[name][1] if name != "licon" else 0.17
        y1, y2 = snap(y1), snap(y2)
        n = int((y2 - y1 + space) / (size + space) + 1e-6)
        oy = y1 + floor_grid((y2 - y1 - n * (size + space) + space) / 2)
        for j in range(n):
            y = oy + j * (size + space)
            self.rect(name, xc - size / 2, y, xc + size / 2, y + size)
        return snap(oy), snap(oy + n * (size + space) - space)

    def cut_row(self, name, yc, x1, x2, size, space):
        x1, x2 = snap(x1), snap(x2)
        n = int((x2 - x1 + space) / (size + space) + 1e-6)
        ox = x1 + floor_grid((x2 - x1 - n * (size + space) + space) / 2)
        for i in range(n):
            x = ox + i * (size + space)
            self.rect(name, x, yc - size / 2, x + size, yc + size / 2)
        return snap(ox), snap(ox + n * (size + space) - space)

    def gate_contact(self, xc, yc):
        """Poly pad on a gate bar, up to a met1 pad."""
        self.rect("poly", xc - 0.3, yc - 0.3, xc + 0.3, yc + 0.3)
        self.rect("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.rect("npc", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
        self.rect("li1", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
        self.rect("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.rect("met1", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)

    def tap_strip(self, kind, x1, x2, y1, y2):
        """Contacted tap; the met1 bus above it takes the mcons."""
        self.rect("tap", x1, y1, x2, y2)
        self.rect("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        yc = (y1 + y2) / 2
        low, high = self.cut_row("licon", yc, x1 + 0.12, x2 - 0.12, 0.17, 0.17)
        self.rect("li1", low - 0.08, yc - 0.165, high + 0.08, yc + 0.165)
        self.cut_row("mcon", yc, low, high, 0.17, 0.19)
