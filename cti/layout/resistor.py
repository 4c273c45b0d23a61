"""res_xhigh_po segment chains."""

from dataclasses import dataclass

from .draw import Box, nm
from .primitives import snap_down, via_stack


@dataclass
class ResistorShape:
    plus: Box
    minus: Box
    segments: list
    extent: Box


def resistor_chain(d, width, segment_length, segments, x, y, pitch=None, metal="li"):
    """res_xhigh_po segments side by side, joined head to head on li.

    Segment k runs upwards from (x + k * pitch, y), and neighbours are joined
    alternately at the top and the bottom, so the chain is one serpentine
    between plus (the bottom head of segment 0) and minus. segment_length is
    the poly.res body of one segment, the l of its SPICE instance.

    psdm covers the whole of extent. A guard ring drawn exactly on extent
    merges its implant with the chain's, and one drawn farther out must
    leave the psdm spacing between the two.
    """
    polys, pads, extent = _segments(d, width, segment_length, segments, x, y, pitch)

    # LINKS
    for k in range(segments - 1):
        end = 1 if k % 2 == 0 else 0
        a = pads[2 * k + end]
        b = pads[2 * (k + 1) + end]
        d.rect("li", Box(a.x1, a.y0, b.x0, a.y1))

    # TERMINALS
    plus = pads[0]
    minus = pads[2 * (segments - 1) + (1 if segments % 2 == 1 else 0)]
    if metal != "li":
        via_stack(d, plus, "li", metal)
        via_stack(d, minus, "li", metal)
    return ResistorShape(plus=plus, minus=minus, segments=polys, extent=extent)


def resistor_row(d, width, segment_length, segments, x, y, pitch, reach=0):
    """Separate res_xhigh_po segments under one set of implants, each head on met1.

    Returns the (bottom, top) met1 pads of every segment. Each pad runs reach
    nm further along the body on met1, so that a router finds room on it for
    several landing columns.
    """
    polys, pads, extent = _segments(d, width, segment_length, segments, x, y, pitch)
    heads = []
    for k in range(segments):
        bottom, top = pads[2 * k], pads[2 * k + 1]
        via_stack(d, bottom, "li", "met1")
        via_stack(d, top, "li", "met1")
        if reach:
            bottom = d.rect("met1", Box(bottom.x0, bottom.y0, bottom.x1, bottom.y1 + reach))
            top = d.rect("met1", Box(top.x0, top.y0 - reach, top.x1, top.y1))
        heads.append((bottom, top))
    return heads, extent


def _segments(d, width, segment_length, segments, x, y, pitch):
    """Bodies, head contacts, li pads and the implants of a row of segments."""
    w = nm(width)
    if w not in [nm(value) for value in d.kit.rule("xhrpoly", "widths")]:
        raise ValueError(f"xhrpoly width {width} um is not one of the kit's widths")
    if segments < 1:
        raise ValueError(f"a resistor chain needs at least one segment, not {segments}")
    body = nm(segment_length)
    space = d.rule("xhrpoly", "space")
    pitch = w + space if pitch is None else nm(pitch)
    if pitch < w + space:
        raise ValueError(f"segment pitch {pitch} nm is under {w + space} nm for width {width} um")
    d.check_grid(body, pitch, nm(x), nm(y))

    slot_width = d.rule("xhrpoly", "licon_width")
    slot_length = d.rule("xhrpoly", "licon_length")
    slot_space = d.rule("xhrpoly", "licon_space")
    enclosure = d.rule("xhrpoly", "licon_enclosure")
    head = d.rule("xhrpoly", "contact_length") - enclosure
    room = w - 2 * enclosure
    slots = (room + slot_space) // (slot_width + slot_space)
    span = slots * slot_width + (slots - 1) * slot_space
    first = enclosure + snap_down((room - span) // 2, d.grid)

    # SEGMENTS
    polys = []
    pads = []
    for k in range(segments):
        x0 = nm(x) + k * pitch
        y0 = nm(y)
        poly = d.rect("poly", Box(x0, y0, x0 + w, y0 + 2 * head + body))
        d.rect("poly_resistor", Box(x0, y0 + head, x0 + w, y0 + head + body))
        polys.append(poly)

        # The slots stop at the poly.res edge and the li pad runs past them
        # into the body, because Magic reads the head contact as reaching
        # that far.
        for bottom in (y0 + enclosure, y0 + head + body):
            for i in range(slots):
                sx = x0 + first + i * (slot_width + slot_space)
                d.rect("licon", Box(sx, bottom, sx + slot_width, bottom + slot_length))
            pads.append(d.rect("li", Box(x0, bottom - enclosure, x0 + w, bottom + slot_length + enclosure)))

    # IMPLANTS AND MARKERS
    # URPM (79/20) is drawn and RPM (86/20) never, because Magic extracts
    # poly.res under RPM as res_high_po, the 320 ohm/sq device.
    chain = polys[0].union(polys[-1])
    d.rect("npc", chain.grow(d.rule("xhrpoly", "npc_enclosure")))
    urpm = chain.grow(d.rule("xhrpoly", "urpm_enclosure"))
    short = d.rule("xhrpoly", "urpm_width") - urpm.width
    if short > 0:
        half = snap_down(short // 2, d.grid)
        urpm = Box(urpm.x0 - half, urpm.y0, urpm.x1 + short - half, urpm.y1)
    d.rect("urpm", urpm)
    extent = chain.grow(space)
    d.rect("psdm", extent)
    return polys, pads, extent
