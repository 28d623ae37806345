import klayout.db as db
import pytest

from layout import ldo_pass
from layout.shapes import LAYERS, Canvas


@pytest.fixture(scope="module")
def cell():
    layout = db.Layout()
    layout.dbu = 0.001
    fingers = layout.create_cell("fingers")
    ldo_pass.finger_rows(Canvas(layout, fingers))

    def region(name):
        return db.Region(fingers.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    return region


def um(value):
    return int(round(value * 1000))


def gate_metal(region):
    # met1 over poly outside the diffusion: the bar straps and the gate contacts
    return region("met1").overlapping(region("poly") - region("diff"))


def drain_metal(region):
    # met1 that reaches the cell's top or bottom edge, where the drain buses abut
    height = um(ldo_pass.CELL_H)
    edges = db.Region(db.Box(0, -1, um(ldo_pass.CELL_W), 1)) + db.Region(db.Box(0, height - 1, um(ldo_pass.CELL_W), height + 1))
    return region("met1").interacting(edges)


def test_fingers_keep_their_size(cell):
    channels = (cell("poly") & cell("diff")).merged()
    assert channels.count() == 2 * ldo_pass.FINGERS
    for polygon in channels.each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (um(ldo_pass.GATE), um(ldo_pass.FINGER_W))


def test_gate_metal_found(cell):
    assert gate_metal(cell).count() == 2
    assert drain_metal(cell).count() == 2


def test_drain_metal_keeps_off_gate_metal(cell):
    # 0.4 um from every drain strip and bus to the bar straps and gate contacts
    near = drain_metal(cell).sized(um(0.4) - 1) & gate_metal(cell)
    assert near.is_empty()


def test_only_source_met2_crosses_the_bars(cell):
    gate = gate_metal(cell)
    crossing = cell("met2").overlapping(gate).not_overlapping(cell("via") & gate)
    assert crossing.count() >= 1
    assert crossing.not_overlapping(cell("tap")).is_empty()
