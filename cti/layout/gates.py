from dataclasses import dataclass

from .draw import Box, Drawing, nm
from .units import Pin, Unit

INPUTS = {"inv": (1, 1), "nor": (2, 4), "nand": (2, 3)}
SCALES = (1, 2, 4)
SLOT = 460                  # nm, pitch of the router's met2 columns
RAIL = 480                  # nm, supply rail height
NMOS_TALLEST = 1.68         # um, scale 4 of the unit NMOS
PMOS_TALLEST = 3.36         # um, scale 4 of the unit PMOS


@dataclass
class Frame:
    """Heights shared by every gate cell, so that cells abut in a row."""
    ptap: Box               # y extent only
    ntap: Box
    nmos_bottom: int
    pmos_top: int
    gate_contact: int       # bottom of the poly contacts
    ndiff_implant: int      # nsdm from here up to pdiff_implant
    pdiff_implant: int      # psdm from here up to ntap_implant
    ntap_implant: int
    nwell: int
    height: int


def contact_rows(d, width):
    """Offsets of the licon rows in a diffusion strip of the given width, from its bottom edge."""
    size, space = d.rule("licon", "size"), d.rule("licon", "space")
    enclosure = d.rule("diff", "licon_enclosure")
    room = width - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        raise ValueError(f"a {width} nm diffusion holds no contact")
    span = count * size + (count - 1) * space
    first = enclosure + (room - span) // 2 // d.grid * d.grid
    return [first + k * (size + space) for k in range(count)]


def frame(d):
    licon = d.rule("licon", "size")
    li_extension = d.rule("li", "licon_extension")
    implant = d.rule("diff", "implant_enclosure")
    tap_height = d.rule("tap", "width")
    diff_space = d.rule("diff", "space")
    mcon_enclosure = d.rule("mcon", "met1_enclosure")
    pad = pad_size(d)

    # BOTTOM RAIL AND NMOS
    ptap = Box(0, implant, 0, implant + tap_height)
    nmos_bottom = ptap.y1 + max(diff_space, 2 * implant)
    tallest = nm(NMOS_TALLEST)
    top_row = nmos_bottom + contact_rows(d, tallest)[-1]
    nmos_li = top_row + licon + li_extension
    nmos_bus = top_row + licon + mcon_enclosure

    # POLY CONTACT ROW
    gate_contact = max(nmos_bottom + tallest + d.rule("poly", "licon_diff_space"),
                       nmos_li + d.rule("li", "space") + li_extension,
                       nmos_bus + d.rule("met1", "space") + (pad[1] - licon) // 2)
    gate_li = gate_contact + licon + li_extension
    gate_pad = gate_contact + (licon + pad[1]) // 2

    # PMOS
    tallest = nm(PMOS_TALLEST)
    first_row = contact_rows(d, tallest)[0]
    well = d.rule("diff", "nwell_enclosure")
    pmos_bottom = max(gate_contact + licon + d.rule("poly", "licon_diff_space"),
                      nmos_bottom + nm(NMOS_TALLEST) + d.rule("diff", "nwell_space") + well,
                      gate_li + d.rule("li", "space") + li_extension - first_row,
                      gate_pad + d.rule("met1", "space") + mcon_enclosure - first_row)
    pmos_top = pmos_bottom + tallest

    # TOP RAIL
    ntap = Box(0, pmos_top + diff_space, 0, pmos_top + diff_space + tap_height)
    height = ntap.y1 + d.rule("nwell", "tap_enclosure")
    return Frame(ptap=ptap, ntap=ntap, nmos_bottom=nmos_bottom, pmos_top=pmos_top, gate_contact=gate_contact,
                 ndiff_implant=ptap.y1 + implant, pdiff_implant=pmos_bottom - implant,
                 ntap_implant=ntap.y0 - implant, nwell=pmos_bottom - well,
                 height=height)


def row_height(kit):
    """Height in nm of every gate cell."""
    return frame(Drawing(kit, "frame")).height


def pad_size(d):
    """Smallest met1 pad that holds a via1, wide by tall."""
    via = d.rule("via1", "size")
    return via + 2 * d.rule("met1", "via_enclosure"), via + 2 * d.rule("met1", "via_extension")


def slot_centre(slot):
    return SLOT * slot + SLOT // 2


def slot_nets(inputs, output, high):
    """Net of each pin slot, left to right."""
    first = [high] if high != "VDD" else ["VSS"]
    last = ["VSS", "VDD"] if high != "VDD" else ["VDD"]
    return first + list(inputs) + [output] + last


def column_nets(kind, count, output, high):
    """Net of each contact column between and beside the gates, NMOS then PMOS; None for a bare series node."""
    columns = range(count + 1)
    if kind == "nand":
        nmos = [output if c == 0 else "VSS" if c == count else None for c in columns]
        pmos = ["VDD" if c % 2 == 0 else output for c in columns]
    else:
        nmos = ["VSS" if c % 2 == 0 else output for c in columns]
        pmos = [high if c == 0 else output if c == count else None for c in columns]
    return nmos, pmos


def grown_to_area(d, box, area):
    """Box lengthened along its long side, about its centre, until it passes the area rule."""
    while box.width * box.height <= area:
        if box.height >= box.width:
            box = Box(box.x0, box.y0 - d.grid, box.x1, box.y1 + d.grid)
        else:
            box = Box(box.x0 - d.grid, box.y0, box.x1 + d.grid, box.y1)
    return box


def tap_strip(d, y, width, margin):
    """Tap strip along the cell with licon, li and mcon on it, under a supply rail."""
    licon = d.rule("licon", "size")
    tap = d.rect("tap", Box(margin, y.y0, width - margin, y.y1))
    row = y.y0 + (y.height - licon) // 2

    # licon.7 holds the row back from the strip ends
    end = d.rule("tap", "licon_enclosure")
    pitch = licon + d.rule("licon", "space")
    count = (tap.width - 2 * end - licon) // pitch + 1
    start = tap.x0 + end + (tap.width - 2 * end - licon - (count - 1) * pitch) // 2 // d.grid * d.grid
    for k in range(count):
        d.rect("licon", Box(start + k * pitch, row, start + k * pitch + licon, row + licon))
    extension = d.rule("li", "licon_extension")
    li = d.rect("li", Box(start - extension, row, start + (count - 1) * pitch + licon + extension, row + licon))

    size = d.rule("mcon", "size")
    pitch = size + d.rule("mcon", "space")
    count = (li.width - size) // pitch + 1
    start = li.x0 + (li.width - size - (count - 1) * pitch) // 2 // d.grid * d.grid
    for k in range(count):
        d.rect("mcon", Box(start + k * pitch, row, start + k * pitch + size, row + licon))
    return li


def gate_unit(kit, name, kind, inputs, output, high="VDD", scale=1, wn=0.42, wp=0.84, length=0.25):
    if kind not in INPUTS:
        raise ValueError(f"unknown gate kind '{kind}' (known: {', '.join(INPUTS)})")
    least, most = INPUTS[kind]
    inputs = list(inputs)
    if not least <= len(inputs) <= most:
        raise ValueError(f"a {kind} takes {least} to {most} inputs, not {len(inputs)}")
    if scale not in SCALES:
        raise ValueError(f"gate scale {scale} is not one of {SCALES}")
    if kind == "nand" and high != "VDD":
        raise ValueError("a nand pulls up to VDD only")
    if length < kit.min_length:
        raise ValueError(f"gate length {length} um is under the kit's {kit.min_length} um")
    nets = slot_nets(inputs, output, high)
    if len(set(nets)) != len(nets):
        raise ValueError(f"gate {name} repeats a net among {nets}")

    d = Drawing(kit, name)
    f = frame(d)
    n_width, p_width, gate = nm(scale * wn), nm(scale * wp), nm(length)
    if n_width > nm(NMOS_TALLEST) or p_width > nm(PMOS_TALLEST):
        raise ValueError(f"{scale * wn} um / {scale * wp} um is wider than the cell row holds")
    count = len(inputs)
    width = SLOT * len(nets)
    height = f.height

    licon = d.rule("licon", "size")
    strip = licon + 2 * d.rule("licon", "gate_space")
    pitch = gate + strip
    li_extension = d.rule("li", "licon_extension")
    li_area = round(kit.rule("li", "area") * 1e6)
    mcon_enclosure = d.rule("mcon", "met1_enclosure")
    mcon_extension = d.rule("mcon", "met1_extension")
    pad_width, pad_height = pad_size(d)

    # Centre the gates under their input slots, which sit one slot in from the left.
    centre = (slot_centre(1) + slot_centre(count)) // 2 - (strip + gate // 2 + (count - 1) * pitch // 2)
    x0 = max(centre // d.grid * d.grid, d.rule("diff", "nwell_enclosure"), d.rule("diff", "space") // 2)
    columns = [x0 + d.rule("licon", "gate_space") + c * pitch for c in range(count + 1)]
    gates = [x0 + strip + c * pitch for c in range(count)]
    diff_length = count * gate + (count + 1) * strip

    # WELL, IMPLANTS AND TAPS
    d.rect("psdm", Box(0, 0, width, f.ndiff_implant))
    d.rect("nsdm", Box(0, f.ndiff_implant, width, f.pdiff_implant))
    d.rect("psdm", Box(0, f.pdiff_implant, width, f.ntap_implant))
    d.rect("nsdm", Box(0, f.ntap_implant, width, height))
    d.rect("nwell", Box(0, f.nwell, width, height))
    ptap_li = tap_strip(d, f.ptap, width, d.rule("diff", "space") // 2)
    ntap_li = tap_strip(d, f.ntap, width, d.rule("nwell", "tap_enclosure"))
    d.rect("met1", Box(0, 0, width, RAIL))
    d.rect("met1", Box(0, height - RAIL, width, height))

    # DIFFUSION
    nmos = d.rect("diff", Box(x0, f.nmos_bottom, x0 + diff_length, f.nmos_bottom + n_width))
    pmos = d.rect("diff", Box(x0, f.pmos_top - p_width, x0 + diff_length, f.pmos_top))
    n_rows = [nmos.y0 + offset for offset in contact_rows(d, n_width)]
    p_rows = [pmos.y0 + offset for offset in contact_rows(d, p_width)]

    # GATES AND THEIR CONTACT ROW
    endcap = d.rule("poly", "endcap")
    row = f.gate_contact
    poly_enclosure = d.rule("poly", "licon_enclosure")
    pad_y = row + licon // 2 - pad_height // 2
    pins = []
    for k, (net, x) in enumerate(zip(inputs, gates)):
        d.rect("poly", Box(x, nmos.y0 - endcap, x + gate, pmos.y1 + endcap))
        centre = x + gate // 2
        contact = Box(centre - licon // 2, row, centre - licon // 2 + licon, row + licon)
        d.rect("poly", contact.grow(poly_enclosure))
        d.rect("licon", contact)
        slot = slot_centre(1 + k)
        cut = Box(slot - licon // 2, row, slot - licon // 2 + licon, row + licon)
        d.rect("li", grown_to_area(d, contact.union(cut).grow(0, li_extension), li_area))
        d.rect("mcon", cut)
        pad = d.rect("met1", Box(slot - pad_width // 2, pad_y, slot + pad_width // 2, pad_y + pad_height))
        pins.append(Pin(net, pad))
    npc = d.rule("poly", "npc_enclosure")
    first = gates[0] + gate // 2 - licon // 2
    last = gates[-1] + gate // 2 - licon // 2 + licon
    d.rect("npc", Box(first - npc, row - npc, last + npc, row + licon + npc))

    # CONTACT COLUMNS
    n_nets, p_nets = column_nets(kind, count, output, high)
    n_bus, p_bus, high_cut = [], [], None
    for c, x in enumerate(columns):
        net = n_nets[c]
        if net is not None:
            for y in n_rows:
                d.rect("licon", Box(x, y, x + licon, y + licon))
            column = Box(x, n_rows[0] - li_extension, x + licon, n_rows[-1] + licon + li_extension)
            if net == "VSS":
                column = column.union(Box(x, ptap_li.y0, x + licon, ptap_li.y1))
            else:
                n_bus.append(d.rect("mcon", Box(x, n_rows[-1], x + licon, n_rows[-1] + licon)))
            d.rect("li", grown_to_area(d, column, li_area))
        net = p_nets[c]
        if net is not None:
            for y in p_rows:
                d.rect("licon", Box(x, y, x + licon, y + licon))
            column = Box(x, p_rows[0] - li_extension, x + licon, p_rows[-1] + licon + li_extension)
            if net == "VDD":
                column = column.union(Box(x, ntap_li.y0, x + licon, ntap_li.y1))
            else:
                cut = d.rect("mcon", Box(x, p_rows[0], x + licon, p_rows[0] + licon))
                if net == output:
                    p_bus.append(cut)
                else:
                    high_cut = cut
            d.rect("li", grown_to_area(d, column, li_area))

    # OUTPUT
    slot = slot_centre(count + 1)
    n_line = Box(n_bus[0].x0 - mcon_extension, n_bus[0].y0 - mcon_enclosure,
                 max(n_bus[-1].x1 + mcon_extension, slot + pad_width // 2), n_bus[0].y1 + mcon_enclosure)
    p_line = Box(p_bus[0].x0 - mcon_extension, p_bus[0].y0 - mcon_enclosure,
                 max(p_bus[-1].x1 + mcon_extension, slot + pad_width // 2), p_bus[0].y1 + mcon_enclosure)
    d.rect("met1", n_line)
    d.rect("met1", p_line)
    d.rect("met1", Box(slot - pad_width // 2, n_line.y0, slot + pad_width // 2, p_line.y1))
    pins.append(Pin(output, Box(slot - pad_width // 2, pad_y, slot + pad_width // 2, pad_y + pad_height)))

    # SUPPLIES
    if high != "VDD":
        slot = slot_centre(0)
        y = high_cut.cy - pad_height // 2
        y -= y % d.grid
        pad = Box(slot - pad_width // 2, y, slot + pad_width // 2, y + pad_height)
        d.rect("met1", pad.union(high_cut.grow(mcon_enclosure)))
        pins.append(Pin(high, pad))
    low_slot = nets.index("VSS")
    high_slot = nets.index("VDD")
    pins.append(Pin("VSS", Box(SLOT * low_slot, 0, SLOT * (low_slot + 1), RAIL)))
    pins.append(Pin("VDD", Box(SLOT * high_slot, height - RAIL, SLOT * (high_slot + 1), height)))
    return Unit(name, d, Box(0, 0, width, height), pins)
