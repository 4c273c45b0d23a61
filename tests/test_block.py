import dataclasses

import klayout.db as db
import pytest

from cti.cells import converter, converter_layout
from cti.layout import parts
from cti.layout.block import COLUMN_PITCH, TRUNK_PITCH, Block, Island, Row, RoutingError
from cti.layout.draw import Box, Drawing
from cti.layout.units import Pin, Unit


def nmos(kit, name, drain, gate, source, width=1.0, length=0.5):
    return parts.mos_unit(kit, name, "nmos", width, length, 1, drain, gate, source)


def two_rows(kit):
    rows = [Row([Island([nmos(kit, "M1", "A", "B", "VSS"), nmos(kit, "M2", "B", "A", "VSS")], "p", "VSS")]),
            Row([Island([nmos(kit, "M3", "A", "C", "VSS")], "p", "VSS")])]
    block = Block(kit, "pair")
    block.build(rows, labels=["A", "VSS"])
    return block, rows


def region(block, layer):
    return db.Region(block.d.cell.begin_shapes_rec(block.d.index(layer))).merged()


# COLUMNS AND TRUNKS

def test_columns_of_a_row_keep_their_pitch(kit):
    _, rows = two_rows(kit)
    for row in rows:
        xs = sorted(row.columns.values())
        assert len(xs) == len(row.pins)
        assert all(b - a >= COLUMN_PITCH for a, b in zip(xs, xs[1:]))


def test_nets_on_two_rows_get_trunks_apart(kit):
    block, _ = two_rows(kit)
    assert set(block.trunks) == {"A", "VSS"}
    a, b = sorted(block.trunks.values())
    assert b - a >= TRUNK_PITCH


def test_every_via1_sits_on_met1(kit):
    block, _ = two_rows(kit)
    vias = region(block, "via1")
    assert vias.count() == sum(len(row.pins) for row in block.rows)
    assert (vias - region(block, "met1")).is_empty()
    assert (vias - region(block, "met2")).is_empty()


def test_tracks_of_different_nets_do_not_touch(kit):
    block, rows = two_rows(kit)
    tracks = region(block, "met3")
    # one merged piece for each track of each channel
    assert tracks.count() == sum(len(row.tracks) for row in rows)


def test_ports_are_labelled_on_met3(kit):
    block, _ = two_rows(kit)
    labels = {shape.text_string for shape in block.d.cell.shapes(block.d.index("met3_label")).each()}
    assert labels == {"A", "VSS"}


def test_a_missing_label_net_is_refused(kit):
    rows = [Row([Island([nmos(kit, "M1", "A", "B", "VSS")], "p", "VSS")])]
    with pytest.raises(RoutingError, match="OUT"):
        Block(kit, "one").build(rows, labels=["OUT"])


def pad_unit(kit, boxes):
    d = Drawing(kit, "pads")
    pins = [Pin(f"N{k}", d.rect("met1", box)) for k, box in enumerate(boxes)]
    return Unit("pads", d, d.bbox(), pins)


def test_pads_too_close_for_two_columns_are_refused(kit):
    # the second window ends 5 nm short of a column pitch from the first
    unit = pad_unit(kit, [Box(0, 0, 320, 400), Box(355, 1000, 675, 1400)])
    block = Block(kit, "close")
    row = Row([Island([unit])])
    block.place_row(row, 0)
    with pytest.raises(RoutingError, match="no column"):
        block.assign_columns(row)


def test_pads_at_the_column_pitch_are_routed(kit):
    unit = pad_unit(kit, [Box(0, 0, 320, 400), Box(360, 1000, 680, 1400)])
    block = Block(kit, "apart")
    row = Row([Island([unit])])
    block.place_row(row, 0)
    block.assign_columns(row)
    assert sorted(row.columns.values()) == [130, 550]


def test_a_pad_that_holds_no_via_is_refused(kit):
    unit = pad_unit(kit, [Box(0, 0, 250, 400)])
    block = Block(kit, "narrow")
    row = Row([Island([unit])])
    block.place_row(row, 0)
    with pytest.raises(RoutingError, match="holds no via1"):
        block.assign_columns(row)


# COMMON-CENTROID ORDER

@pytest.mark.parametrize("counts", [{"A": 2, "B": 2}, {"A": 4, "B": 4}, {"A": 2, "B": 2, "C": 2, "D": 2}])
def test_even_counts_give_a_mirror_row(counts):
    order = parts.centroid_order(counts)
    assert order == order[::-1]
    assert sorted(order) == sorted(name for name, count in counts.items() for _ in range(count))


def test_odd_counts_keep_every_unit():
    order = parts.centroid_order({"A": 5, "B": 5, "C": 5, "D": 5})
    assert [order.count(name) for name in "ABCD"] == [5, 5, 5, 5]
    middle = len(order) / 2 - 0.5
    for name in "ABCD":
        centre = sum(i for i, item in enumerate(order) if item == name) / 5
        assert abs(centre - middle) < 0.5


# FLOORPLAN

@pytest.fixture(scope="module")
def record(root):
    return converter.load_record(root / "build" / "sky130" / "cti_converter.design.json")


def test_every_converter_device_is_placed_once(kit, record):
    devices = converter.devices(record)
    plan = converter_layout.Floorplan(kit, devices)
    plan.rows()
    assert plan.placed == {device.name for device in devices.devices}


def test_a_device_left_out_is_refused(kit, record):
    devices = converter.devices(record)
    devices.devices.append(dataclasses.replace(devices.find("MFDD"), name="MEXTRA"))
    with pytest.raises(converter_layout.FloorplanError, match="MEXTRA"):
        converter_layout.Floorplan(kit, devices).rows()


# UNITS

def test_a_turned_device_keeps_its_pins_on_its_pads(kit):
    flat = parts.mos_unit(kit, "flat", "nmos", 0.67, 16.0, 1, "D", "G", "S")
    upright = parts.mos_unit(kit, "upright", "nmos", 0.67, 16.0, 1, "D", "G", "S", turn=True)
    assert (upright.width, upright.height) == (flat.height, flat.width)
    metal = db.Region(upright.drawing.cell.begin_shapes_rec(upright.drawing.index("met1")))
    for pin in upright.pins:
        box = db.Box(pin.box.x0, pin.box.y0, pin.box.x1, pin.box.y1)
        assert (db.Region(box) - metal).is_empty(), pin.net


def test_resistor_group_has_a_dummy_at_each_end(kit):
    unit = parts.resistor_group(kit, "pair", 0.69, 20.0, [("A", "A1"), ("B", "B1"), ("B1", "BM"), ("A1", "AM")])
    nets = [pin.net for pin in sorted(unit.pins, key=lambda pin: (pin.box.cy, pin.box.cx))]
    assert nets[:2] == ["VSS", "VSS"] and nets[-2:] == ["VSS", "VSS"]
    assert len(unit.drawing.shapes("poly_resistor")) == 6


def test_mim_unit_rises_on_its_top_plate_net(kit):
    unit = parts.mim_unit(kit, "cap", "RAMP", 10.0, 1, 2)
    assert [net for net, _ in unit.risers] == ["RAMP"]
    (_, riser), = unit.risers
    assert riser.y1 == unit.extent.y1
    assert [pin.net for pin in unit.pins] == ["VSS"]


def test_ir_compensator_hangs_on_its_drive_and_accumulation_share(record):
    devices = converter.devices(record)
    compensator = devices.find("MCIR")
    assert (compensator.drain, compensator.gate, compensator.source) == ("CRX", "IR", "CRX")
    assert devices.find("MCRD").gate == "NC" and devices.find("MCRU").gate == "PDB"
    share = devices.find("MCCR")
    assert share.kind == "pmos"
    assert (share.drain, share.gate, share.source, share.body) == ("IR", "CRY", "IR", "IR")
    assert devices.find("MCIS").drain == "PDC"
