from dataclasses import replace

import klayout.db as db
import pytest

from cti.devices import Mos
from cti.layout.isolated import DNWELL, NWELL_INSIDE, NWELL_OUTSIDE, isolated_pair_unit

GRID_NM = 5
VIA1 = 150
ENCLOSURE = 55              # met1 around via1 on every side
EXTENSION = 85              # and on one pair of sides
COLUMN_MARGIN = 130
COLUMN_PITCH = 420
UPPER_LAYERS = ("via1", "met2", "via2", "met3", "via3", "met4")


def pair(fingers, width=20.22, length=2):
    a = Mos("MC1IA", "nmos", "D1A", "RAMPR", "C1TAIL", "C1TAIL", width, length, fingers)
    b = Mos("MC1IB", "nmos", "D1B", "TH1", "C1TAIL", "C1TAIL", width, length, fingers)
    return a, b


@pytest.fixture(scope="module", params=[1, 2, 4])
def unit(request, kit):
    a, b = pair(request.param)
    return request.param, isolated_pair_unit(kit, "pair", a, b, "C1TAIL")


def shape_points(shape):
    if shape.is_text():
        return [shape.text_pos]
    polygon = shape.polygon
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points.extend(polygon.each_point_hole(hole))
    return points


def layer_region(unit, number, datatype):
    layout = unit.drawing.layout
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(unit.drawing.cell.begin_shapes_rec(index))


# FINGER ORDER

def test_fingers_are_common_centroid_between_dummies(unit):
    fingers, unit = unit
    diffs = sorted(unit.drawing.shapes("diff"), key=lambda box: box.left)
    gates = [pin for pin in unit.pins if pin.net in ("RAMPR", "TH1")]
    slots = ["dummy"] * len(diffs)
    for pin in gates:
        slot = min(k for k, box in enumerate(diffs) if box.left > pin.box.x1)
        slots[slot] = pin.net
    expected = ["RAMPR", "TH1", "TH1", "RAMPR"] * (fingers // 2) + ["RAMPR", "TH1"] * (fingers % 2)
    assert slots == ["dummy"] + expected + ["dummy"]
    assert len(gates) == 2 * fingers
    if fingers % 2 == 0:
        centre = {net: sum(k for k, name in enumerate(slots) if name == net) / fingers for net in ("RAMPR", "TH1")}
        assert centre["RAMPR"] == centre["TH1"]


def test_every_finger_has_its_pins(unit):
    fingers, unit = unit
    nets = [pin.net for pin in unit.pins]
    for net in ("RAMPR", "TH1", "D1A", "D1B"):
        assert nets.count(net) == fingers
    assert nets.count("C1TAIL") == 2 * fingers + 1
    assert nets.count("VDD") == 1


# PADS

def pad_problem(unit):
    """None when every pad holds a via1 and the column windows keep the pitch, else what is wrong."""
    met1 = unit.drawing.region("met1")
    windows = []
    for pin in unit.pins:
        box = pin.box
        if not (db.Region(db.Box(box.x0, box.y0, box.x1, box.y1)) - met1).is_empty():
            return f"{pin} is not all met1"
        tall = box.width >= VIA1 + 2 * ENCLOSURE and box.height >= VIA1 + 2 * EXTENSION
        wide = box.height >= VIA1 + 2 * ENCLOSURE and box.width >= VIA1 + 2 * EXTENSION
        if not (tall or wide):
            return f"{pin} holds no via1"
        margin = max(COLUMN_MARGIN, VIA1 // 2 + (ENCLOSURE if tall else EXTENSION))
        if box.x0 + margin > box.x1 - margin:
            return f"{pin} has no room for a column"
        windows.append((box.x0 + margin, box.x1 - margin, pin.net))
    windows.sort()
    for (_, high, net), (low, _, other) in zip(windows, windows[1:]):
        if low - high < COLUMN_PITCH:
            return f"columns of {net} and {other} are {low - high} nm apart"
    return None


def test_pads_hold_a_via1_and_keep_the_column_pitch(unit):
    _, unit = unit
    assert pad_problem(unit) is None


@pytest.mark.parametrize("width, length", [(0.42, 0.25), (1.0, 0.5), (5.0, 8.0)])
def test_pads_keep_the_column_pitch_at_any_size(kit, width, length):
    a, b = pair(1, width, length)
    assert pad_problem(isolated_pair_unit(kit, "pair", a, b, "C1TAIL")) is None


# LAYERS AND GRID

def test_every_shape_is_on_grid(unit):
    _, unit = unit
    layout = unit.drawing.layout
    for index in layout.layer_indexes():
        for shape in unit.drawing.cell.shapes(index).each():
            for point in shape_points(shape):
                assert point.x % GRID_NM == 0 and point.y % GRID_NM == 0, (layout.get_info(index), point)


def test_nothing_above_met1(kit, unit):
    _, unit = unit
    for name in UPPER_LAYERS:
        assert layer_region(unit, *kit.layer(name)).is_empty(), name
        for purpose in ("pin", "label"):
            if f"{name}_{purpose}" in kit.layers:
                assert layer_region(unit, *kit.layer(f"{name}_{purpose}")).is_empty()


# WELLS

def test_deep_nwell_lies_under_the_nwell_ring(kit, unit):
    _, unit = unit
    deep = layer_region(unit, *DNWELL)
    nwell = unit.drawing.region("nwell").merged()
    assert deep.count() == 1 and nwell.count() == 1
    ring = list(nwell.each())[0]
    assert ring.holes() == 1
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    assert (deep.sized(NWELL_OUTSIDE) - hull).is_empty()
    assert (hole.sized(NWELL_INSIDE) - deep).is_empty()
    assert (unit.drawing.region("diff") - hole).is_empty()
    extent = unit.extent
    assert hull.bbox() == db.Box(extent.x0, extent.y0, extent.x1, extent.y1)


# REFUSALS

@pytest.mark.parametrize("change", [{"source": "VSS"}, {"length": 1.0}, {"fingers": 3}, {"body": "VSS"}])
def test_mismatched_devices_are_refused(kit, change):
    a, b = pair(2)
    with pytest.raises(ValueError):
        isolated_pair_unit(kit, "pair", a, replace(b, **change), "C1TAIL")


def test_a_narrow_side_is_drawn_at_its_own_width(kit):
    a, b = pair(2)
    unit = isolated_pair_unit(kit, "pair", a, replace(b, width=10.11), "C1TAIL")
    d = unit.drawing
    widths = sorted(box.height() for box in d.shapes("diff"))
    assert widths.count(10110) == 2 and widths.count(20220) == 4
