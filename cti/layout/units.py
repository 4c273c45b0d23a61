"""Placeable units: a piece of layout drawn at the origin, with the met1 pads the router lands on.

A unit is drawn into a Drawing of its own at the origin and pasted into the
block. The router lands a via1 on each pin pad and runs a met2 column
straight up from it to the channel above the row, so a unit draws nothing on
met2 or above, and every pad holds a via1 with 0.055 um of met1 on every side
and 0.085 um on one pair of sides (0.26 um by 0.32 um at least).
"""

from dataclasses import dataclass, field

import klayout.db as db

from .draw import Box


@dataclass
class Pin:
    net: str
    box: Box               # met1 landing pad

    def moved(self, dx, dy):
        return Pin(self.net, self.box.moved(dx, dy))


@dataclass
class Unit:
    name: str
    drawing: object        # Drawing with the unit at the origin
    extent: Box            # every shape, implants and wells included
    pins: list = field(default_factory=list)
    risers: list = field(default_factory=list)   # (net, Box on met4) that leave the unit upwards

    @property
    def width(self):
        return self.extent.width

    @property
    def height(self):
        return self.extent.height


def paste(target, unit, dx, dy):
    """Copy every shape and label of the unit into target, moved by (dx, dy) nm."""
    target.check_grid(dx, dy)
    source = unit.drawing.layout
    move = db.Trans(db.Vector(dx, dy))
    for index in source.layer_indexes():
        info = source.get_info(index)
        layer = target.layout.layer(info.layer, info.datatype)
        shapes = unit.drawing.cell.shapes(index)
        destination = target.cell.shapes(layer)
        for shape in shapes.each():
            destination.insert(shape, move)
    return ([pin.moved(dx, dy) for pin in unit.pins],
            [(net, box.moved(dx, dy)) for net, box in unit.risers])


def drawn_extent(drawing):
    """Bounding box of everything in a unit's drawing."""
    return drawing.bbox()


def turned(unit, name=None, clockwise=False):
    """The unit turned a quarter anticlockwise (or clockwise) and moved back to its place at the origin."""
    from .draw import Drawing
    source = unit.drawing
    target = Drawing(source.kit, name or unit.drawing.cell.name)
    extent = unit.extent
    # (x, y) -> (-y, x), or (y, -x), then shifted so that the turned extent starts at the origin
    if clockwise:
        transform = db.Trans(db.Trans.R270, db.Vector(-extent.y0, extent.x1))
    else:
        transform = db.Trans(db.Trans.R90, db.Vector(extent.y1, -extent.x0))
    for index in source.layout.layer_indexes():
        info = source.layout.get_info(index)
        layer = target.layout.layer(info.layer, info.datatype)
        for shape in source.cell.shapes(index).each():
            target.cell.shapes(layer).insert(shape, transform)

    def turn(box):
        a = transform * db.Point(box.x0, box.y0)
        b = transform * db.Point(box.x1, box.y1)
        return Box(a.x, a.y, b.x, b.y)

    return Unit(target.cell.name, target, turn(extent), [Pin(pin.net, turn(pin.box)) for pin in unit.pins],
                [(net, turn(box)) for net, box in unit.risers])
