"""Matched NMOS pairs in an isolated p-well over deep n-well."""

import klayout.db as db

from . import primitives as prim
from .draw import Box, Drawing
from .units import Pin, Unit

# DEEP N-WELL
# The kit file has no dnwell layer or rules yet, so they are held here (sky130 dnwell.2, nwell.5, nwell.6, nwell.7).
DNWELL = (64, 18)
DNWELL_WIDTH = 3000
DNWELL_SPACE = 6300           # to another deep n-well
DNWELL_NWELL_SPACE = 4500     # to an n-well that does not overlap it
NWELL_OUTSIDE = 400           # n-well ring past the deep n-well edge
NWELL_INSIDE = 1030           # n-well ring inside the deep n-well edge

# PADS
PAD_WIDTH = 320               # via1 with 0.085 um of met1 at its sides
COLUMN_MARGIN = 130           # column centre to the pad edge
COLUMN_PITCH = 420


def finger_order(fingers):
    """Slots of the row, left to right: a dummy, the common-centroid pattern, a dummy."""
    if fingers < 1:
        raise ValueError("a pair needs at least one finger on each side")
    pattern = ["a", "b", "b", "a"] * (fingers // 2)
    if fingers % 2:
        pattern += ["a", "b"]
    return ["dummy"] + pattern + ["dummy"]


def check_pair(a, b, well):
    # the widths may differ, so that a pair with one narrow side can still be drawn
    for field in ("kind", "length", "fingers", "source", "series"):
        if getattr(a, field) != getattr(b, field):
            raise ValueError(f"{a.name} and {b.name} differ in {field}: {getattr(a, field)} and {getattr(b, field)}")
    if a.kind != "nmos":
        raise ValueError(f"{a.name} is {a.kind}, and an isolated p-well holds NMOS only")
    if a.series != 1:
        raise ValueError(f"{a.name} is a series stack, which the pair does not draw")
    for device in (a, b):
        if device.body != well:
            raise ValueError(f"{device.name} has its body on {device.body}, not on the well net {well}")


def draw_dnwell(d, box):
    d.check_grid(box.x0, box.y0, box.x1, box.y1)
    if min(box.width, box.height) < DNWELL_WIDTH:
        raise ValueError(f"deep n-well {box} is under {DNWELL_WIDTH} nm wide")
    d.cell.shapes(d.layout.layer(*DNWELL)).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return box


def ring_pad(d, side, cx):
    """Landing pad on the top side of a ring's met1, centred near cx."""
    x0 = cx - PAD_WIDTH // 2
    x0 -= x0 % d.grid
    return Box(x0, side.y0, x0 + PAD_WIDTH, side.y1)


def isolated_pair_unit(kit, name, a, b, well, ring="VDD"):
    """Pair a and b finger by finger in a common-centroid row, in a p-well isolated by deep n-well.

    The p-tap ring ties the p-well to well, and the n-well ring over the edge of
    the deep n-well is tied to ring. The placer must keep other n-wells
    DNWELL_NWELL_SPACE and other deep n-wells DNWELL_SPACE away from the deep
    n-well, which lies 0.4 um inside the extent.
    """
    check_pair(a, b, well)
    d = Drawing(kit, name)
    order = finger_order(a.fingers)
    devices = {"a": a, "b": b}

    # FINGER PITCH
    # The source pad sits at the left end of its rail and the drain pad at the
    # right end, so that the gate, source and drain columns of one finger and
    # the gate column of the next keep the router's column pitch.
    probe = prim.mos(Drawing(kit, "probe"), "nmos", a.width, a.length, 1, 0, 0)
    rail = probe.source
    source_x = probe.gate.x1 - COLUMN_MARGIN + COLUMN_PITCH - COLUMN_MARGIN
    drain_x = max(rail.x1 - PAD_WIDTH, source_x + PAD_WIDTH - 2 * COLUMN_MARGIN + COLUMN_PITCH)
    clearance = max(d.rule("met1", "space"), d.rule("poly", "licon_diff_space"))
    pitch = max(probe.extent.width + clearance,
                drain_x + PAD_WIDTH - COLUMN_MARGIN + COLUMN_PITCH - (probe.gate.x0 + COLUMN_MARGIN))
    pitch += -pitch % d.grid

    # FINGERS
    shapes = []
    pins = []
    for slot, role in enumerate(order):
        x = slot * pitch
        device = devices.get(role, a)
        shape = prim.mos(d, "nmos", device.width, a.length, 1, x / 1000, 0)
        shapes.append(shape)
        if role == "dummy":
            continue
        source = d.rect("met1", Box(x + source_x, shape.source.y0, x + source_x + PAD_WIDTH, shape.source.y1))
        drain = d.rect("met1", Box(x + drain_x, shape.drain.y0, x + drain_x + PAD_WIDTH, shape.drain.y1))
        pins += [Pin(device.gate, shape.gate), Pin(device.source, source), Pin(device.drain, drain)]

    # P-TAP RING ON THE WELL NET
    # The margin keeps the ring's tap and p+ implant clear of the outer
    # diffusions, whose edges lie just inside the rails.
    row = shapes[0].extent
    for shape in shapes[1:]:
        row = row.union(shape.extent)
    strip = d.rule("licon", "size") + 2 * d.rule("licon", "gate_space")
    overhang = rail.x1 - (probe.fingers[0].x1 + strip)
    margin = max(d.rule("diff", "space"), 2 * d.rule("diff", "implant_enclosure")) + overhang
    margin += -margin % d.grid
    p_ring = prim.guard_ring(d, row.grow(margin), "p")
    left_side, right_side = p_ring.metal[2], p_ring.metal[3]

    # DUMMIES TIED TO THE RING
    # The right dummy's gate pad lies between it and the last active finger,
    # so it drops onto the dummy's own source rail on its way to the ring.
    left, right = shapes[0], shapes[-1]
    for box in (left.gate, left.source, left.drain):
        d.rect("met1", Box(left_side.x0, box.y0, box.x1, box.y1))
    d.rect("met1", Box(right.gate.x0, right.source.y0, right.gate.x1, right.gate.y1))
    d.rect("met1", Box(right.gate.x0, right.source.y0, right_side.x1, right.source.y1))
    d.rect("met1", Box(right.drain.x0, right.drain.y0, right_side.x1, right.drain.y1))

    # N-WELL RING OVER THE DEEP N-WELL EDGE
    tap_width = 2 * d.rule("tap", "licon_enclosure") + d.rule("licon", "size")
    hole = p_ring.outer.grow(d.rule("diff", "nwell_space"))
    deep = draw_dnwell(d, hole.grow(NWELL_INSIDE))
    offset = (NWELL_INSIDE + NWELL_OUTSIDE - tap_width) // 2
    n_ring = prim.guard_ring(d, hole.grow(offset - offset % d.grid), "n")
    # guard_ring fills the n-well under the whole ring, which would close the
    # isolated p-well, so the fill is taken out and a ring drawn instead
    d.cell.shapes(d.index("nwell")).clear()
    d.ring("nwell", deep.grow(NWELL_OUTSIDE), hole)

    # WELL AND RING PADS
    # Both sit above a dummy, where no finger has a column.
    pins.append(Pin(well, ring_pad(d, p_ring.metal[1], left.source.cx)))
    pins.append(Pin(ring, ring_pad(d, n_ring.metal[1], right.source.cx)))
    return Unit(name, d, d.bbox(), pins)
