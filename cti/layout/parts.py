"""Units for the block placer: MOS devices, resistor groups and MiM arrays in their rings."""

from . import primitives as prim
from .draw import Box, Drawing, nm
from .resistor import resistor_row
from .units import Pin, Unit, turned


def mos_unit(kit, name, kind, width, length, fingers, drain, gate, source, turn=False):
    """One MOS device; turned, a long narrow device stands with its gate along x and its rails upright."""
    d = Drawing(kit, name)
    shape = prim.mos(d, kind, width, length, fingers, 0, 0)
    pins = [Pin(gate, shape.gate), Pin(source, shape.source), Pin(drain, shape.drain)]
    unit = Unit(name, d, d.bbox(), pins)
    return turned(unit) if turn else unit


def centroid_order(counts):
    """Unit order of a common-centroid row: half of each device, the odd ones, then the first half mirrored.

    counts maps a name to its number of units, in the order the names should
    first appear.
    """
    halves = {name: count // 2 for name, count in counts.items()}
    first = []
    while any(halves.values()):
        for name in counts:
            if halves[name]:
                first.append(name)
                halves[name] -= 1
    middle = [name for name, count in counts.items() if count % 2]
    return first + middle + first[::-1]


def resistor_group(kit, name, width, segment_length, segments, dummy="VSS", reach=None, minus_right=False):
    """Resistor segments side by side, turned to run along x, with a dummy segment at each end.

    segments lists (plus, minus) nets for each segment in drawing order; the
    dummies are added here with both heads on the dummy net. The minus heads
    end up on the left, or on the right with minus_right.
    """
    d = Drawing(kit, name)
    nets = [(dummy, dummy)] + list(segments) + [(dummy, dummy)]
    w = nm(width)
    count = len(nets)
    # each head needs its own landing column beside every other head of its end
    reach = nm(0.42) * count if reach is None else nm(reach)
    pitch = max(w + d.rule("xhrpoly", "space"), w + 480)
    heads, extent = resistor_row(d, width, segment_length, count, 0, 0, pitch / 1000, reach=reach)
    pins = []
    for (plus, minus), (bottom, top) in zip(nets, heads):
        pins.append(Pin(plus, bottom))
        pins.append(Pin(minus, top))
    unit = Unit(name, d, d.bbox(), pins)
    return turned(unit, clockwise=minus_right)


def mim_unit(kit, name, net, unit_side, rows, columns, riser_length=1.5):
    """MiM unit array on a VSS plate inside a closed VSS guard ring, the top plate rising on met4."""
    d = Drawing(kit, name)
    mim = prim.mim_array(d, unit_side, unit_side, rows, columns, 0.0, 0.0, plate_margin=1.6)
    array = mim.units[0]
    for unit in mim.units:
        array = array.union(unit)
    ring = prim.guard_ring(d, array.grow(nm(1.0)), "p")

    # the ring sits under the plate margin, so stacks on it tie the plate to VSS
    for side in (ring.metal[0], ring.metal[1]):
        for fraction in (0.2, 0.5, 0.8):
            stack = d.centred(side.x0 + int(side.width * fraction), side.cy, 400, 400)
            prim.via_stack(d, stack, "met1", "met3")

    # RISER FROM THE TOP ROW'S MIDDLE COLUMN STRAP
    straps = mim.top[rows * columns + rows:]
    strap = straps[columns // 2]
    top = max(mim.plate.y1, ring.outer.y1) + nm(riser_length)
    riser = d.rect("met4", Box(strap.x0, strap.y1 - 1000, strap.x1, top))

    # the plate stacks sit on the same side, so the landing stays at its left end
    side = ring.metal[1]
    pins = [Pin("VSS", Box(side.x0, side.y0, side.x0 + 1000, side.y1))]
    return Unit(name, d, d.bbox(), pins, [(net, riser)])
