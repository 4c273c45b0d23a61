"""res_xhigh_po segment chains."""

from dataclasses import dataclass

from .draw import Box, nm


@dataclass
class ResistorShape:
    plus: Box
    minus: Box
    segments: list


def resistor_chain(d, width, segment_length, segments, x, y, pitch=None):
    """res_xhigh_po segments side by side, joined head to head on li.

    Every head carries a row of poly contacts under an li pad. Segment k runs
    upwards when k is even, and neighbours are joined alternately at the top
    and the bottom, so the chain is one serpentine between plus and minus.
    """
    w = nm(width)
    if width not in d.kit.rule("xhrpoly", "widths"):
        raise ValueError(f"xhrpoly width {width} um is not one of the kit's widths")
    body = nm(segment_length)
    head = d.rule("xhrpoly", "contact_length")
    space = d.rule("xhrpoly", "space")
    pitch = w + max(space, 480) if pitch is None else nm(pitch)
    licon = d.rule("licon", "size")
    boxes = []
    pads = []
    for k in range(segments):
        x0 = nm(x) + k * pitch
        y0 = nm(y)
        poly = Box(x0, y0, x0 + w, y0 + body + 2 * head)
        d.rect("poly", poly)
        d.rect("rpm", poly.grow(200))
        d.rect("psdm", poly.grow(110))
        d.rect("poly_resistor", Box(x0, y0 + head, x0 + w, y0 + head + body))
        boxes.append(poly)
        for lower in (True, False):
            hy0 = y0 if lower else y0 + head + body
            contact = Box(x0 + 80, hy0 + 80, x0 + w - 80, hy0 + head - 80)
            d.rect("licon", Box(x0 + (w - licon) // 2 - ((w - licon) // 2) % d.grid, contact.y0,
                                x0 + (w - licon) // 2 - ((w - licon) // 2) % d.grid + licon, contact.y1))
            pad = Box(x0, hy0 + 80 - 80, x0 + w, hy0 + head)
            d.rect("li", pad)
            pads.append(pad)
    for k in range(segments - 1):
        top = k % 2 == 0
        a = pads[2 * k + (1 if top else 0)]
        b = pads[2 * (k + 1) + (1 if top else 0)]
        d.rect("li", Box(a.x0, a.y0, b.x1, a.y1))
    plus = pads[0]
    last = 2 * (segments - 1) + (1 if segments % 2 == 1 else 0)
    minus = pads[last]
    return ResistorShape(plus=plus, minus=minus, segments=boxes)
