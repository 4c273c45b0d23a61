import shutil
import json
import re

import klayout.db as db
import pytest

from cti import build, spice
from cti.devices import MimArray, Mos, ResistorChain, terminals

PORTS = ["RAMP", "RESET_B", "NBIAS", "NCASC", "VDD", "VSS"]
METALS = ("li", "met1", "met2", "met3", "met4")


def parse_subcircuit(text):
    """Header fields and one record per instance line of a single subcircuit."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0][0] == ".subckt" and lines[-1][0] == ".ends", text
    instances = []
    for fields in lines[1:-1]:
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        plain = [field for field in fields if "=" not in field]
        instances.append({"name": plain[0], "nets": plain[1:-1], "model": plain[-1],
                          "w": float(parameters["w"]), "l": float(parameters["l"])})
    return lines[0][1:], lines[-1][1:], instances


def expected_instances(kit, device):
    """Model, nets, w, l and count that the device must come out as."""
    if isinstance(device, Mos):
        nets = list(terminals(device).values())
        return kit.devices[device.kind], nets, device.width, device.length, device.fingers
    if isinstance(device, MimArray):
        return kit.devices["mim"], [device.top, device.bottom], device.unit_width, device.unit_length, device.units
    raise AssertionError(f"no expectation for {device!r}")


@pytest.fixture(scope="module")
def subcircuit(kit, ramp_devices):
    return spice.subcircuit(kit, ramp_devices)


# SPICE VIEW

def test_subcircuit_ports(subcircuit):
    header, footer, _ = parse_subcircuit(subcircuit)
    assert header == ["cti_ramp"] + PORTS
    assert footer == ["cti_ramp"]


def test_every_device_is_written(kit, ramp_devices, subcircuit):
    _, _, instances = parse_subcircuit(subcircuit)
    assert ramp_devices.devices
    matched = 0
    for device in ramp_devices.devices:
        model, nets, width, length, count = expected_instances(kit, device)
        own = [line for line in instances if line["name"].rsplit("_", 1)[0] == f"X{device.name}"]
        assert len(own) == count, device.name
        for line in own:
            assert line["model"] == model, line
            assert line["nets"] == nets, line
            assert line["w"] == pytest.approx(width, rel=1e-6), line
            assert line["l"] == pytest.approx(length, rel=1e-6), line
        matched += len(own)
    assert matched == len(instances)


def test_no_multiplier(subcircuit):
    assert not [line for line in subcircuit.splitlines() if re.search(r"(?i)\bm\s*=", line)]


def test_mos_lengths(kit, subcircuit):
    _, _, instances = parse_subcircuit(subcircuit)
    mos = [line for line in instances if line["model"] in (kit.devices["nmos"], kit.devices["pmos"])]
    assert mos
    for line in mos:
        assert line["l"] >= 0.25, line


# BUILT VIEWS

@pytest.fixture(scope="module")
def built(kit, root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    shutil.copy(root / "build" / "sky130" / "cti_converter.design.json", folder)
    written = build.build(kit, folder)
    return {path.name: path for path in written}


def test_views_are_written(built):
    assert sorted(built) == ["cti_converter.gds", "cti_converter.json", "cti_converter.spice", "cti_ramp.gds", "cti_ramp.json",
                             "cti_ramp.spice"]


def test_port_labels(kit, built):
    layout = db.Layout()
    layout.read(str(built["cti_ramp.gds"]))
    assert [cell.name for cell in layout.top_cells()] == ["cti_ramp"]
    top = layout.top_cell()
    labels = []
    for metal in METALS:
        number, datatype = kit.layer(f"{metal}_label")
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        drawn = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer(metal))))
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append(shape.text_string)
                assert drawn.interacting(db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1))).count(), \
                    (shape.text_string, metal)
    assert sorted(labels) == sorted(PORTS)


def test_device_record(built, ramp_devices):
    record = json.loads(built["cti_ramp.json"].read_text())
    assert record["cell"] == ramp_devices.cell
    assert record["ports"] == ramp_devices.ports
    kinds = {kind.__name__: kind for kind in (Mos, MimArray, ResistorChain)}
    rebuilt = []
    for entry in record["devices"]:
        fields = dict(entry)
        rebuilt.append(kinds[fields.pop("type")](**fields))
    assert rebuilt == ramp_devices.devices


def test_spice_view_matches_writer(built, subcircuit):
    assert subcircuit in built["cti_ramp.spice"].read_text()
