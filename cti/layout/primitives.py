"""Layout primitives drawn with klayout.db from the kit's rule values.

Every function takes a Drawing and places shapes in integer nanometres. A
primitive returns the boxes that the placer routes to.
"""

from dataclasses import dataclass, field

from .draw import Box, nm

METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    ("li", "met1"): "mcon",
    ("met1", "met2"): "via1",
    ("met2", "met3"): "via2",
    ("met3", "met4"): "via3",
}


def snap_down(value, grid):
    return (value // grid) * grid


def cut_margin(d, cut):
    """Distance from a landing box edge to its cuts that meets every enclosure rule."""
    values = {
        "mcon": [d.rule("mcon", "met1_extension")],
        "via1": [d.rule("met1", "via_extension"), d.rule("met2", "via_extension")],
        "via2": [d.rule("met2", "via2_extension"), d.rule("met3", "via2_enclosure")],
        "via3": [d.rule("met3", "via3_extension"), d.rule("met4", "via3_enclosure")],
        "licon": [d.rule("diff", "licon_enclosure")],
    }[cut]
    return max(values)


def cut_size(d, cut):
    group = "mcon" if cut == "mcon" else cut
    return d.rule(group, "size")


def cut_space(d, cut):
    group = "mcon" if cut == "mcon" else cut
    return d.rule(group, "space")


def cut_array(d, cut, box, margin, space=None):
    """Fill box with as many cuts as fit at the given margin, centred on the grid."""
    size = cut_size(d, cut)
    space = cut_space(d, cut) if space is None else space
    boxes = []
    positions = []
    for low, high in ((box.x0, box.x1), (box.y0, box.y1)):
        room = high - low - 2 * margin
        count = (room + space) // (size + space)
        if count < 1:
            raise ValueError(f"{cut} does not fit in {box} with {margin} nm margin")
        span = count * size + (count - 1) * space
        start = low + margin + snap_down((room - span) // 2, d.grid)
        positions.append([start + i * (size + space) for i in range(count)])
    for x in positions[0]:
        for y in positions[1]:
            boxes.append(d.rect(cut, Box(x, y, x + size, y + size)))
    return boxes


def via_stack(d, box, bottom, top, space=None):
    """Metal on every level from bottom to top over box, joined by cut arrays."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError(f"via stack from {bottom} to {top}")
    for level in range(low, high + 1):
        d.rect(METALS[level], box)
    for level in range(low, high):
        cut = CUTS[(METALS[level], METALS[level + 1])]
        cut_array(d, cut, box, cut_margin(d, cut), space)
    return box


def pin(d, metal, box, text):
    """Port label on metal, in the top cell."""
    d.rect(metal, box)
    d.rect(f"{metal}_pin", box)
    d.label(f"{metal}_label", text, box.cx - box.cx % d.grid, box.cy - box.cy % d.grid)
    return box


RAIL = 410                            # rail height that holds a via2 stack


def source_rail_top(d):
    """Top of a MOS source rail, relative to the bottom of its diffusion."""
    bar = d.rule("licon", "size") + 2 * d.rule("poly", "licon_enclosure")
    return -(d.rule("poly", "endcap") + bar + d.rule("li", "space"))


@dataclass
class MosShape:
    gate: Box
    source: Box
    drain: Box
    extent: Box
    fingers: list = field(default_factory=list)


def mos(d, kind, width, length, fingers, x, y, source_cuts=True):
    """MOS device with fingers along x, gates joined below the diffusion.

    Sources (even contact columns) run down to a met1 rail, drains up to
    another. The gate contact sits at the left end of the poly bar. (x, y)
    is the lower left corner of the diffusion. A device stacked on the
    drain rail of another leaves its source rail without cuts, so that the
    two arrays of mcon cannot interleave.
    """
    w, l = nm(width), nm(length)
    if l < nm(d.kit.min_length):
        raise ValueError(f"gate length {length} um is under the kit's {d.kit.min_length} um")
    licon = d.rule("licon", "size")
    licon_space = d.rule("licon", "space")
    to_gate = d.rule("licon", "gate_space")
    enclosure = d.rule("diff", "licon_enclosure")
    strip = licon + 2 * to_gate
    endcap = d.rule("poly", "endcap")
    poly_enclosure = d.rule("poly", "licon_enclosure")
    li_extension = d.rule("li", "licon_extension")
    li_space = d.rule("li", "space")
    rail = RAIL
    if fingers < 1:
        raise ValueError("a MOS device needs at least one finger")
    if w < licon + 2 * enclosure:
        raise ValueError(f"finger width {width} um holds no contact")

    diff = Box(0, 0, fingers * l + (fingers + 1) * strip, w)

    # contact columns
    count = (w - 2 * enclosure + licon_space) // (licon + licon_space)
    span = count * licon + (count - 1) * licon_space
    first = enclosure + snap_down((w - 2 * enclosure - span) // 2, d.grid)
    columns = [i * (l + strip) + to_gate for i in range(fingers + 1)]

    # gate bar and contact
    bar_top = -endcap
    bar = Box(0, bar_top - licon - 2 * poly_enclosure, 0, bar_top)
    gate_licon = Box(-400, bar.y0 + poly_enclosure, -400 + licon, bar.y0 + poly_enclosure + licon)
    gate_pad = Box(gate_licon.x0 - poly_enclosure, bar.y0, gate_licon.x1 + poly_enclosure, bar.y1)
    source_rail = Box(0, gate_pad.y0 - li_space - rail, 0, gate_pad.y0 - li_space)
    drain_rail = Box(0, w + 250, 0, w + 250 + rail)

    shapes = []
    place = lambda box: box.moved(nm(x), nm(y))
    rect = lambda layer, box: shapes.append((layer, place(box)))

    rect("diff", diff)
    rect("nsdm" if kind == "nmos" else "psdm", diff.grow(d.rule("diff", "implant_enclosure")))
    gates = []
    for i in range(fingers):
        gx = strip + i * (l + strip)
        gate = Box(gx, bar.y0, gx + l, w + endcap)
        rect("poly", gate)
        gates.append(place(gate))
    rect("poly", Box(gate_pad.x0, bar.y0, strip + (fingers - 1) * (l + strip) + l, bar.y1))
    rect("licon", gate_licon)
    rect("npc", gate_licon.grow(d.rule("poly", "npc_enclosure")))
    rect("li", gate_pad)

    for i, cx in enumerate(columns):
        for k in range(count):
            cy = first + k * (licon + licon_space)
            rect("licon", Box(cx, cy, cx + licon, cy + licon))
        top = first + span + li_extension
        bottom = first - li_extension
        if i % 2 == 0:
            rect("li", Box(cx, source_rail.y0, cx + licon, top))
        else:
            rect("li", Box(cx, bottom, cx + licon, drain_rail.y1))

    # both rails span the whole device so that a via2 stack fits on them
    source_rail = Box(columns[0] - 80, source_rail.y0, columns[-1] + licon + 80, source_rail.y1)
    rect("li", source_rail)
    drain_rail = Box(columns[0] - 80, drain_rail.y0, columns[-1] + licon + 80, drain_rail.y1)
    rect("li", drain_rail)

    for layer, box in shapes:
        d.rect(layer, box)

    gate_pad = place(gate_pad)
    source_rail = place(source_rail)
    via_stack(d, gate_pad, "li", "met1")
    if source_cuts:
        via_stack(d, source_rail, "li", "met1")
    else:
        d.rect("met1", source_rail)
    drain = place(drain_rail)
    via_stack(d, drain, "li", "met1")
    extent = gate_pad.union(source_rail).union(place(diff)).union(drain)
    return MosShape(gate=gate_pad, source=source_rail, drain=drain, extent=extent, fingers=gates)


@dataclass
class RingShape:
    inner: Box
    outer: Box
    metal: list


def guard_ring(d, inner, kind):
    """Closed tap ring around inner: p+ in the substrate, or n+ in an n-well.

    The ring carries diffusion, contacts, local interconnect and met1, all
    closed, so that a check can follow each layer round the ring.
    """
    width = 2 * d.rule("tap", "licon_enclosure") + d.rule("licon", "size")
    outer = inner.grow(width)
    sides = [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
    implant = "psdm" if kind == "p" else "nsdm"
    grow = d.rule("diff", "implant_enclosure")
    d.ring(implant, outer.grow(grow), inner.grow(-grow))
    d.ring("tap", outer, inner)
    if kind == "n":
        d.rect("nwell", outer.grow(d.rule("nwell", "tap_enclosure")))
    margin = d.rule("tap", "licon_enclosure")
    conductor = d.rule("mcon", "met1_extension")
    metal_outer = outer.grow(-(margin - conductor))
    metal_inner = inner.grow(margin - conductor)
    d.ring("li", metal_outer, metal_inner)
    d.ring("met1", metal_outer, metal_inner)
    licon = d.rule("licon", "size")
    for index, side in enumerate(sides):
        # the left and right sides stop short of the corners, which the others hold
        if index >= 2:
            side = Box(side.x0, side.y0 + licon + d.rule("licon", "space") // 2, side.x1, side.y1 - licon - d.rule("licon", "space") // 2)
        # end contacts keep li.5 on the two edges that meet at the ring corner
        _cuts_along(d, "licon", side, margin + d.rule("li", "licon_extension") - conductor)
        _cuts_along(d, "mcon", side, margin)
    metal = [Box(metal_outer.x0, metal_outer.y0, metal_outer.x1, metal_inner.y0),
             Box(metal_outer.x0, metal_inner.y1, metal_outer.x1, metal_outer.y1),
             Box(metal_outer.x0, metal_inner.y0, metal_inner.x0, metal_inner.y1),
             Box(metal_inner.x1, metal_inner.y0, metal_outer.x1, metal_inner.y1)]
    return RingShape(inner=inner, outer=outer, metal=metal)


def _cuts_along(d, cut, side, margin):
    """One row of cuts down the middle of a ring side."""
    size, space = cut_size(d, cut), cut_space(d, cut)
    horizontal = side.width >= side.height
    across = side.height if horizontal else side.width
    offset = snap_down((across - size) // 2, d.grid)
    length = side.width if horizontal else side.height
    room = length - 2 * margin
    count = (room + space) // (size + space)
    if count < 1:
        return
    span = count * size + (count - 1) * space
    start = margin + snap_down((room - span) // 2, d.grid)
    for i in range(count):
        along = start + i * (size + space)
        if horizontal:
            d.rect(cut, Box(side.x0 + along, side.y0 + offset, side.x0 + along + size, side.y0 + offset + size))
        else:
            d.rect(cut, Box(side.x0 + offset, side.y0 + along, side.x0 + offset + size, side.y0 + along + size))


@dataclass
class MimShape:
    plate: Box
    units: list
    top: list


def mim_array(d, unit_width, unit_length, rows, columns, x, y, space=1.2, strap=1.0, plate_margin=None):
    """MiM units on one met3 bottom plate, their top plates joined on met4.

    Each unit takes a small via3 patch at its centre. The met4 straps run
    along every row and column of units. (x, y) is the lower left corner of
    the first unit.
    """
    uw, ul, gap = nm(unit_width), nm(unit_length), nm(space)
    if gap < d.rule("capm", "space"):
        raise ValueError(f"MiM unit spacing {space} um is under the kit's rule")
    units = []
    for r in range(rows):
        for c in range(columns):
            x0 = nm(x) + c * (uw + gap)
            y0 = nm(y) + r * (ul + gap)
            units.append(d.rect("capm", Box(x0, y0, x0 + uw, y0 + ul)))
    array = units[0]
    for unit in units:
        array = array.union(unit)
    margin = d.rule("capm", "met3_enclosure") if plate_margin is None else nm(plate_margin)
    if margin < d.rule("capm", "met3_enclosure"):
        raise ValueError(f"bottom plate margin {plate_margin} um is under the kit's rule")
    plate = array.grow(margin)
    d.rect("met3", plate)

    patch = 1400
    strap_width = nm(strap)
    top = []
    for unit in units:
        core = d.centred(unit.cx, unit.cy, patch, patch)
        cut_array(d, "via3", core, d.rule("met4", "via3_enclosure"), space=250)
        d.rect("met4", core)
        top.append(core)
    half = strap_width // 2
    for r in range(rows):
        row = [top[r * columns + c] for c in range(columns)]
        cy = row[0].cy - row[0].cy % d.grid
        top.append(d.rect("met4", Box(row[0].cx - half, cy - half, row[-1].cx + half, cy + half)))
    for c in range(columns):
        column = [top[r * columns + c] for r in range(rows)]
        cx = column[0].cx - column[0].cx % d.grid
        top.append(d.rect("met4", Box(cx - half, column[0].cy - half, cx + half, column[-1].cy + half)))
    return MimShape(plate=plate, units=units, top=top)
