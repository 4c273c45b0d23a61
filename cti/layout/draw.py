"""Drawing on a klayout.db cell in kit units, with every vertex held to the grid."""

import klayout.db as db


class GridError(ValueError):
    pass


def nm(value):
    return int(round(value * 1000))


class Box:
    """Rectangle in integer nanometres."""

    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    @classmethod
    def um(cls, x0, y0, x1, y1):
        return cls(nm(x0), nm(y0), nm(x1), nm(y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def contains(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and self.x1 >= other.x1 and self.y1 >= other.y1

    def __eq__(self, other):
        return isinstance(other, Box) and (self.x0, self.y0, self.x1, self.y1) == (other.x0, other.y0, other.x1, other.y1)

    def __repr__(self):
        return f"Box({self.x0}, {self.y0}, {self.x1}, {self.y1})"


class Drawing:
    """One flat cell of a layout."""

    def __init__(self, kit, name):
        self.kit = kit
        self.grid = nm(kit.grid)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._indices = {}

    def rule(self, group, name):
        return nm(self.kit.rule(group, name))

    def index(self, layer):
        if layer not in self._indices:
            number, datatype = self.kit.layer(layer)
            self._indices[layer] = self.layout.layer(number, datatype)
        return self._indices[layer]

    def check_grid(self, *values):
        for value in values:
            if value % self.grid:
                raise GridError(f"{value} nm is off the {self.grid} nm grid in {self.cell.name}")

    def centred(self, cx, cy, width, height):
        """Box of the given size whose lower left corner is snapped down to the grid."""
        x0 = cx - width // 2
        y0 = cy - height // 2
        x0 -= x0 % self.grid
        y0 -= y0 % self.grid
        return Box(x0, y0, x0 + width, y0 + height)

    def rect(self, layer, box):
        if box.width <= 0 or box.height <= 0:
            raise GridError(f"empty {layer} rectangle {box} in {self.cell.name}")
        self.check_grid(box.x0, box.y0, box.x1, box.y1)
        self.cell.shapes(self.index(layer)).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        return box

    def polygon(self, layer, points):
        for x, y in points:
            self.check_grid(x, y)
        self.cell.shapes(self.index(layer)).insert(db.Polygon([db.Point(x, y) for x, y in points]))

    def ring(self, layer, outer, inner):
        if not outer.contains(inner) or outer == inner:
            raise GridError(f"{layer} ring {inner} does not lie inside {outer}")
        self.check_grid(outer.x0, outer.y0, outer.x1, outer.y1, inner.x0, inner.y0, inner.x1, inner.y1)
        polygon = db.Polygon(db.Box(outer.x0, outer.y0, outer.x1, outer.y1))
        polygon.insert_hole(db.Box(inner.x0, inner.y0, inner.x1, inner.y1))
        self.cell.shapes(self.index(layer)).insert(polygon)

    def label(self, layer, text, x, y):
        self.check_grid(x, y)
        self.cell.shapes(self.index(layer)).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def shapes(self, layer):
        return [shape.box for shape in self.cell.shapes(self.index(layer)).each() if shape.is_box()]

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def bbox(self):
        box = self.cell.bbox()
        return Box(box.left, box.bottom, box.right, box.top)

    def write(self, path):
        self.layout.write(str(path))
