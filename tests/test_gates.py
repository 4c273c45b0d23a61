import klayout.db as db
import pytest

from cti.layout.gates import SLOT, gate_unit

GRID_NM = 5
DRAWN = {"diff", "tap", "poly", "licon", "li", "mcon", "met1", "nwell", "nsdm", "psdm", "npc"}
EDGE_LAYERS = {"nwell", "nsdm", "psdm"}        # run to both side edges, like the rails
CASES = [
    ("inv", 1, 1, "VDD"), ("inv", 1, 2, "VDD"), ("inv", 1, 4, "VDD"), ("inv", 1, 1, "VGH"),
    ("nor", 2, 1, "VDD"), ("nor", 3, 1, "VDD"), ("nor", 4, 1, "VDD"), ("nor", 2, 1, "VGH"),
    ("nor", 3, 4, "VGH"), ("nand", 2, 1, "VDD"), ("nand", 3, 1, "VDD"), ("nand", 3, 2, "VDD"),
]


def build(kit, kind, count, scale, high):
    inputs = [f"A{k}" for k in range(count)]
    return gate_unit(kit, f"{kind}{count}", kind, inputs, "Y", high=high, scale=scale)


@pytest.fixture(scope="module", params=CASES, ids=lambda case: "{}{}_x{}_{}".format(*case))
def case(request, kit):
    kind, count, scale, high = request.param
    return request.param, build(kit, kind, count, scale, high)


def layer_names(unit):
    layout = unit.drawing.layout
    names = {tuple(value): key for key, value in unit.drawing.kit.layers.items()}
    return {names.get((layout.get_info(index).layer, layout.get_info(index).datatype)): index
            for index in layout.layer_indexes() if not unit.drawing.cell.shapes(index).is_empty()}


def expected_devices(kind, count, scale, high):
    """Devices of converter.Builder's topology as (type, gate, {drain, source}, width)."""
    inputs = [f"A{k}" for k in range(count)]
    wn, wp = round(0.42 * scale, 6), round(0.84 * scale, 6)
    devices = []
    if kind == "inv":
        devices += [("NMOS", "A0", {"Y", "VSS"}, wn), ("PMOS", "A0", {"Y", high}, wp)]
    elif kind == "nor":
        nodes = [high] + [f"P{k}" for k in range(1, count)] + ["Y"]
        for k, a in enumerate(inputs):
            devices += [("NMOS", a, {"Y", "VSS"}, wn), ("PMOS", a, {nodes[k], nodes[k + 1]}, wp)]
    else:
        nodes = ["Y"] + [f"N{k}" for k in range(1, count)] + ["VSS"]
        for k, a in enumerate(inputs):
            devices += [("PMOS", a, {"Y", "VDD"}, wp), ("NMOS", a, {nodes[k], nodes[k + 1]}, wn)]
    return devices


def canonical(devices, pins):
    """Devices sorted by type and gate, with every net that no pin names renamed by first use."""
    names = {}
    result = []
    for kind, gate, ends, width in sorted(devices, key=lambda device: (device[0], device[1])):
        renamed = []
        for net in sorted(ends, key=lambda net: (net not in pins, net)):
            if net not in pins:
                net = names.setdefault(net, f"internal{len(names)}")
            renamed.append(net)
        result.append((kind, gate, frozenset(renamed), width))
    return sorted(result, key=repr)


def extract(unit):
    """Transistors of the unit as KLayout extracts them, with nets named by the pin pads."""
    d = unit.drawing
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(d.layout, d.cell, []))
    layers = {name: l2n.make_layer(d.index(name), name) for name in sorted(DRAWN)}
    derived = {
        "nsd": (layers["diff"] & layers["nsdm"]) - layers["poly"],
        "psd": (layers["diff"] & layers["psdm"]) - layers["poly"],
        "ngate": layers["diff"] & layers["nsdm"] & layers["poly"],
        "pgate": layers["diff"] & layers["psdm"] & layers["poly"],
        "ntap": layers["tap"] & layers["nsdm"],
        "ptap": layers["tap"] & layers["psdm"],
    }
    for name, region in derived.items():
        l2n.register(region, name)
    layers.update(derived)
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": layers["psd"], "G": layers["pgate"], "P": layers["poly"], "W": layers["nwell"]})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": layers["nsd"], "G": layers["ngate"], "P": layers["poly"]})
    chain = [("poly", "licon"), ("nsd", "licon"), ("psd", "licon"), ("ntap", "licon"), ("ptap", "licon"),
             ("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("ntap", "nwell")]
    for name in ("poly", "nsd", "psd", "ntap", "ptap", "licon", "li", "mcon", "met1", "nwell"):
        l2n.connect(layers[name])
    for a, b in chain:
        l2n.connect(layers[a], layers[b])
    l2n.extract_netlist()

    named = {}
    for pin in unit.pins:
        net = l2n.probe_net(layers["met1"], db.Point(pin.box.cx, pin.box.cy))
        assert net is not None, pin
        named[net.cluster_id] = pin.net
    circuit = l2n.netlist().circuit_by_name(d.cell.name)
    name = lambda net: named.get(net.cluster_id, f"n{net.cluster_id}")
    devices, wells = [], set()
    for device in circuit.each_device():
        kind = device.device_class().name
        ends = {name(device.net_for_terminal(0)), name(device.net_for_terminal(2))}
        width = round(device.parameter("W"), 6)
        assert device.parameter("L") == pytest.approx(0.25)
        devices.append((kind, name(device.net_for_terminal(1)), ends, width))
        if kind == "PMOS":
            wells.add(name(device.net_for_terminal(3)))
    return devices, wells, set(named.values())


# PINS

def test_pads_hold_a_via_on_distinct_slots(case, kit):
    _, unit = case
    via = round(kit.rule("via1", "size") * 1000)
    narrow = via + 2 * round(kit.rule("met1", "via_enclosure") * 1000)
    wide = via + 2 * round(kit.rule("met1", "via_extension") * 1000)
    metal = unit.drawing.region("met1")
    slots = []
    for pin in unit.pins:
        box = pin.box
        sides = sorted((box.width, box.height))
        assert sides[0] >= narrow and sides[1] >= wide, pin
        assert (db.Region(db.Box(box.x0, box.y0, box.x1, box.y1)) - metal).is_empty(), pin
        assert box.cx % SLOT == SLOT // 2, pin
        slots.append(box.cx // SLOT)
    assert len(set(slots)) == len(slots)
    assert unit.width == SLOT * len(slots)


def test_pins_name_every_net_once(case):
    (kind, count, _, high), unit = case
    nets = sorted(pin.net for pin in unit.pins)
    wanted = [f"A{k}" for k in range(count)] + ["Y", "VDD", "VSS"] + ([high] if high != "VDD" else [])
    assert nets == sorted(wanted)


# OUTLINE

def test_cells_share_one_height(kit):
    heights = {build(kit, *parameters).height for parameters in CASES}
    assert len(heights) == 1


def test_every_shape_is_on_grid_and_inside(case):
    _, unit = case
    cell = unit.drawing.cell
    extent = db.Box(unit.extent.x0, unit.extent.y0, unit.extent.x1, unit.extent.y1)
    for index in unit.drawing.layout.layer_indexes():
        for shape in cell.shapes(index).each():
            for point in shape.polygon.each_point_hull():
                assert point.x % GRID_NM == 0 and point.y % GRID_NM == 0, point
            assert shape.bbox().inside(extent), shape


def test_nothing_above_met1(case):
    _, unit = case
    assert set(layer_names(unit)) <= DRAWN


def test_side_margins(case, kit):
    _, unit = case
    half = {"diff": kit.rule("diff", "space"), "tap": kit.rule("diff", "space"), "poly": kit.rule("poly", "space"),
            "licon": kit.rule("licon", "space"), "li": kit.rule("li", "space"), "mcon": kit.rule("mcon", "space")}
    for name, space in half.items():
        box = unit.drawing.region(name).bbox()
        margin = round(space * 1000) // 2
        assert box.left >= margin and unit.width - box.right >= margin, name
    for name in EDGE_LAYERS:
        box = unit.drawing.region(name).bbox()
        assert box.left == 0 and box.right == unit.width, name


# TOPOLOGY

def test_transistors_follow_the_topology(case):
    (kind, count, scale, high), unit = case
    devices, wells, pins = extract(unit)
    assert len(devices) == 2 * count
    assert canonical(devices, pins) == canonical(expected_devices(kind, count, scale, high), pins)
    assert wells == {"VDD"}


def test_gates_read_from_poly_over_diff(case):
    (_, count, _, _), unit = case
    d = unit.drawing
    gates = (d.region("poly") & d.region("diff")).merged()
    nmos = gates & d.region("nsdm")
    pmos = gates & d.region("psdm")
    assert nmos.count() == pmos.count() == count
    assert {polygon.bbox().width() for polygon in gates.each()} == {250}


# REFUSALS

@pytest.mark.parametrize("kind, count", [("xor", 2), ("inv", 2), ("nor", 1), ("nor", 5), ("nand", 4), ("nand", 1)])
def test_refuses_wrong_kind_or_input_count(kit, kind, count):
    with pytest.raises(ValueError):
        gate_unit(kit, "bad", kind, [f"A{k}" for k in range(count)], "Y")


def test_refuses_short_gate(kit):
    with pytest.raises(ValueError, match="gate length"):
        gate_unit(kit, "short", "inv", ["A"], "Y", length=0.2)


def test_nand_pulls_up_to_vdd_only(kit):
    with pytest.raises(ValueError):
        gate_unit(kit, "nand", "nand", ["A", "B"], "Y", high="VGH")
