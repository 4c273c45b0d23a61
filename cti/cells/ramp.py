"""The ramp generator: MiM array in a VSS guard ring, PMOS reset and cascoded NMOS sink."""

import math
from dataclasses import dataclass

from .. import models
from ..devices import DeviceList, MimArray, Mos
from ..layout import primitives as prim
from ..layout.draw import Box, Drawing, nm

CELL = "cti_ramp"
PORTS = ["RAMP", "RESET_B", "NBIAS", "NCASC", "VDD", "VSS"]


@dataclass(frozen=True)
class RampSizes:
    capacitance: float = 3.6e-12       # F, designed MiM value at the nominal corner
    rows: int = 3
    columns: int = 3
    reset_width: float = 2.0           # um per finger
    reset_length: float = 0.25
    reset_fingers: int = 2
    cascode_width: float = 2.0
    cascode_length: float = 1.0
    cascode_fingers: int = 2
    sink_width: float = 2.0
    sink_length: float = 2.0
    sink_fingers: int = 2


def unit_side(kit, sizes):
    """Square unit side, on the grid, whose array gives the capacitance at the nominal corner."""
    area_cap, edge_growth = models.mim_parameters(kit, "nom")
    per_unit = sizes.capacitance / (sizes.rows * sizes.columns)
    side = math.sqrt(per_unit / area_cap) - edge_growth
    grid = kit.grid
    return round(round(side / grid) * grid, 3)


def devices(kit, sizes=RampSizes()):
    side = unit_side(kit, sizes)
    return DeviceList(CELL, list(PORTS), [
        Mos("MRST", "pmos", drain="RAMP", gate="RESET_B", source="VDD", body="VDD",
            width=sizes.reset_width, length=sizes.reset_length, fingers=sizes.reset_fingers, role="switch"),
        Mos("MCAS", "nmos", drain="RAMP", gate="NCASC", source="SINK", body="VSS",
            width=sizes.cascode_width, length=sizes.cascode_length, fingers=sizes.cascode_fingers, role="cascode"),
        Mos("MSNK", "nmos", drain="SINK", gate="NBIAS", source="VSS", body="VSS",
            width=sizes.sink_width, length=sizes.sink_length, fingers=sizes.sink_fingers, role="mirror"),
        MimArray("CRAMP", top="RAMP", bottom="VSS", unit_width=side, unit_length=side,
                 rows=sizes.rows, columns=sizes.columns, role="ramp capacitor"),
    ])


def layout(kit, devices):
    d = Drawing(kit, devices.cell)
    cap = devices.find("CRAMP")
    reset = devices.find("MRST")
    cascode = devices.find("MCAS")
    sink = devices.find("MSNK")

    # RAMP CAPACITOR IN ITS GUARD RING
    mim = prim.mim_array(d, cap.unit_width, cap.unit_length, cap.rows, cap.columns, 0.0, 0.0,
                         plate_margin=1.6)
    array = mim.units[0]
    for unit in mim.units:
        array = array.union(unit)
    mim_ring = prim.guard_ring(d, array.grow(nm(1.0)), "p")
    for side in (mim_ring.metal[0], mim_ring.metal[1]):
        for fraction in (0.2, 0.5, 0.8):
            stack = d.centred(side.x0 + int(side.width * fraction), side.cy, 400, 400)
            prim.via_stack(d, stack, "met1", "met3")

    # RAMP LEAVES ON MET4 TO A MET3 TRUNK
    middle = mim.top[cap.rows * cap.columns + cap.rows // 2]
    trunk_x = mim.plate.x1 + nm(1.6)
    island = d.centred(trunk_x + 500, middle.cy, 1000, 1000)
    d.rect("met4", Box(middle.x1 - 1000, island.y0, island.x1, island.y1))
    prim.cut_array(d, "via3", island, prim.cut_margin(d, "via3"))
    d.rect("met3", island)

    # NMOS SINK AND CASCODE, STACKED ON THEIR SHARED RAIL
    column_x = trunk_x + nm(4.0)
    sink_y = nm(2.0)
    sink_shape = prim.mos(d, "nmos", sink.width, sink.length, sink.fingers, column_x / 1000, sink_y / 1000)
    cascode_y = sink_shape.drain.y1 - prim.source_rail_top(d)
    cascode_shape = prim.mos(d, "nmos", cascode.width, cascode.length, cascode.fingers,
                             column_x / 1000, cascode_y / 1000, source_cuts=False)
    n_extent = sink_shape.extent.union(cascode_shape.extent)
    n_ring = prim.guard_ring(d, n_extent.grow(nm(0.6)), "p")
    bottom_side = n_ring.metal[0]
    d.rect("met1", Box(sink_shape.source.x0, bottom_side.y1 - 10, sink_shape.source.x1, sink_shape.source.y0 + 10))

    # PMOS RESET SWITCH IN ITS N-WELL RING
    reset_y = n_ring.outer.y1 + nm(3.0) + prim.RAIL - prim.source_rail_top(d)
    reset_shape = prim.mos(d, "pmos", reset.width, reset.length, reset.fingers, column_x / 1000, reset_y / 1000)
    p_ring = prim.guard_ring(d, reset_shape.extent.grow(nm(0.6)), "n")
    p_bottom = p_ring.metal[0]
    d.rect("met1", Box(reset_shape.source.x0, p_bottom.y1 - 10, reset_shape.source.x1, reset_shape.source.y0 + 10))

    # VSS BETWEEN THE RINGS
    left = n_ring.metal[2]
    strap_y = bottom_side.cy - bottom_side.cy % d.grid
    d.rect("met1", Box(mim_ring.metal[3].x0, strap_y - 200, left.x1, strap_y + 200))

    # RAMP TO BOTH DRAINS ON MET3
    right_edge = max(n_ring.outer.x1, p_ring.outer.x1) + nm(1.5)
    ramp_top = reset_shape.drain.y1
    trunk = Box(trunk_x, min(island.y0, cascode_shape.drain.y0), trunk_x + 1000, max(island.y1, ramp_top))
    d.rect("met3", trunk)
    for drain in (cascode_shape.drain, reset_shape.drain):
        stack = Box(drain.x0, drain.y0, drain.x1, drain.y1)
        prim.via_stack(d, stack, "met1", "met3")
        d.rect("met3", Box(trunk.x0, drain.y0, drain.x1, drain.y1))

    # GATES OUT ON MET2 TO THE RIGHT EDGE
    ports = {}
    for net, shape in (("RESET_B", reset_shape), ("NCASC", cascode_shape), ("NBIAS", sink_shape)):
        pad = shape.gate
        prim.via_stack(d, pad, "met1", "met2")
        d.rect("met2", Box(pad.x0, pad.y0, right_edge, pad.y1))
        ports[net] = prim.pin(d, "met2", Box(right_edge - 500, pad.y0, right_edge, pad.y1), net)

    # PORT LABELS
    ports["RAMP"] = prim.pin(d, "met3", island, "RAMP")
    top_side = p_ring.metal[1]
    ports["VDD"] = prim.pin(d, "met1", Box(top_side.x0 + 500, top_side.y0, top_side.x0 + 1500, top_side.y1), "VDD")
    ports["VSS"] = prim.pin(d, "met1", Box(bottom_side.x0 + 500, bottom_side.y0, bottom_side.x0 + 1500, bottom_side.y1), "VSS")
    return d, ports
