import klayout.db as db
import pytest

from cti.layout import primitives as prim
from cti.layout.draw import Box, Drawing, GridError

GRID_NM = 5                 # sky130 manufacturing grid
RING_LAYERS = ("tap", "li", "met1")


def shape_points(shape):
    if shape.is_text():
        return [shape.text_pos]
    polygon = shape.polygon
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points.extend(polygon.each_point_hole(hole))
    return points


def hole_polygon(polygon, index):
    return db.Polygon(list(polygon.each_point_hole(index)))


def ring_problem(region, inner):
    """None when region holds one closed ring around inner, else what is wrong."""
    around = [polygon for polygon in region.merged().each() if inner.inside(polygon.bbox())]
    if len(around) != 1:
        return f"{len(around)} merged polygons surround {inner}"
    ring = around[0]
    if ring.holes() != 1:
        return f"the ring around {inner} has {ring.holes()} holes"
    if not (db.Region(inner) - db.Region(hole_polygon(ring, 0))).is_empty():
        return f"the hole of the ring does not contain {inner}"
    return None


def to_db(box):
    return db.Box(box.x0, box.y0, box.x1, box.y1)


# GRID

def test_every_ramp_shape_is_on_grid(ramp_drawing):
    layout = ramp_drawing.layout
    assert layout.dbu == pytest.approx(0.001)
    checked = 0
    for index in layout.layer_indexes():
        for shape in ramp_drawing.cell.shapes(index).each():
            for point in shape_points(shape):
                assert point.x % GRID_NM == 0 and point.y % GRID_NM == 0, (layout.get_info(index), point)
            checked += 1
    assert checked > 100


def test_rect_refuses_off_grid_box(kit):
    d = Drawing(kit, "grid")
    with pytest.raises(GridError):
        d.rect("met1", Box(0, 0, 1003, 1000))


@pytest.mark.parametrize("box", [Box(0, 0, 0, 1000), Box(0, 500, 1000, 500)])
def test_rect_refuses_empty_box(kit, box):
    d = Drawing(kit, "empty")
    with pytest.raises(GridError):
        d.rect("met1", box)


@pytest.mark.parametrize("length", [0.245, 0.15])
def test_mos_refuses_short_gate(kit, length):
    d = Drawing(kit, "short")
    with pytest.raises(ValueError, match="gate length"):
        prim.mos(d, "nmos", 1.0, length, 1, 0, 0)


def test_mos_draws_at_minimum_length(kit):
    d = Drawing(kit, "minimum")
    shape = prim.mos(d, "nmos", 1.0, kit.min_length, 1, 0, 0)
    assert shape.fingers[0].width == round(kit.min_length * 1000)


# GUARD RINGS

@pytest.mark.parametrize("layer", RING_LAYERS)
def test_mim_guard_ring_is_closed(ramp_drawing, layer):
    capm = ramp_drawing.region("capm")
    assert capm.count() > 0
    array = capm.bbox()
    tap = [polygon for polygon in ramp_drawing.region("tap").merged().each() if array.inside(polygon.bbox())]
    assert len(tap) == 1

    # The VSS strap joins this ring's met1 to the sink ring, whose hole would then count
    # as a second hole, so every layer is clipped to the footprint of the MiM tap ring.
    footprint = tap[0].bbox()
    region = ramp_drawing.region(layer) & db.Region(footprint)
    assert ring_problem(region, array) is None

    ring = [polygon for polygon in region.merged().each() if array.inside(polygon.bbox())][0]
    assert (capm - db.Region(hole_polygon(ring, 0))).is_empty()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_guard_ring_closes_around_any_box(kit, kind):
    d = Drawing(kit, "ring")
    inner = Box.um(1.0, 2.0, 8.3, 6.15)
    prim.guard_ring(d, inner, kind)
    for layer in RING_LAYERS:
        assert ring_problem(d.region(layer), to_db(inner)) is None, layer


def hand_ring(kit, inner, missing):
    # Return the drawing, not its region. The region reads the shapes of the layout lazily
    # and comes back empty once the drawing is collected.
    d = Drawing(kit, "sides")
    outer = inner.grow(500)
    sides = [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
    for index, side in enumerate(sides):
        if index != missing:
            d.rect("tap", side)
    return d


def test_ring_helper_accepts_four_sides(kit):
    inner = Box.um(0, 0, 5.0, 3.0)
    d = hand_ring(kit, inner, missing=None)
    assert ring_problem(d.region("tap"), to_db(inner)) is None


@pytest.mark.parametrize("missing", range(4))
def test_ring_helper_finds_open_ring(kit, missing):
    inner = Box.um(0, 0, 5.0, 3.0)
    d = hand_ring(kit, inner, missing)
    assert ring_problem(d.region("tap"), to_db(inner)) is not None
