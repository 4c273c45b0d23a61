import pytest

from cti import kit as kits
from cti.layout.draw import Drawing
from cti.layout.resistor import resistor_chain


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


def chain(kit, width=0.35, length=7.5, segments=3, **options):
    d = Drawing(kit, "chain")
    shape = resistor_chain(d, width, length, segments, 0, 0, **options)
    return d, shape


def vertices(d):
    for index in d.layout.layer_indexes():
        layer = d.layout.get_info(index)
        for shape in d.cell.shapes(index).each():
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                yield layer, point


@pytest.mark.parametrize("width", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_shapes_on_grid(kit, width):
    d, _ = chain(kit, width=width, metal="met1")
    points = list(vertices(d))
    assert points
    for layer, point in points:
        assert point.x % 5 == 0 and point.y % 5 == 0, f"{layer} vertex {point} is off the 5 nm grid"


@pytest.mark.parametrize("width", [0.3, 0.5, 1.0])
def test_unknown_width_refused(kit, width):
    with pytest.raises(ValueError):
        chain(kit, width=width)


@pytest.mark.parametrize("segments", [1, 3])
def test_one_body_per_segment(kit, segments):
    assert kit.layer("poly_resistor") == (66, 13)
    d, shape = chain(kit, segments=segments)
    bodies = d.shapes("poly_resistor")
    assert len(bodies) == segments
    assert len(shape.segments) == segments
    assert all(body.height() == 7500 and body.width() == 350 for body in bodies)


@pytest.mark.parametrize("segments", [1, 2, 3])
def test_terminals_distinct(kit, segments):
    _, shape = chain(kit, segments=segments)
    assert shape.plus != shape.minus
    overlap_x = min(shape.plus.x1, shape.minus.x1) > max(shape.plus.x0, shape.minus.x0)
    overlap_y = min(shape.plus.y1, shape.minus.y1) > max(shape.plus.y0, shape.minus.y0)
    assert not (overlap_x and overlap_y)
