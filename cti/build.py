"""Views of the cells: SPICE, GDS and the device list they were drawn from."""

import dataclasses
import json
import shutil
import tempfile
from pathlib import Path

from . import spice
from .cells import converter, converter_layout, ramp


def device_record(devices):
    return {
        "cell": devices.cell,
        "ports": list(devices.ports),
        "devices": [dict(type=type(device).__name__, **dataclasses.asdict(device)) for device in devices.devices],
    }


def build(kit, folder):
    """Write every view into a scratch folder, then move them in, so no view is left half written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices = ramp.devices(kit)
    drawing, _ = ramp.layout(kit, devices)
    whole = converter.devices(converter.load_record(folder / f"{converter.CELL}.design.json"))
    whole_drawing = converter_layout.layout(kit, whole)
    written = []
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        scratch = Path(scratch)
        spice.write(kit, devices, scratch / f"{devices.cell}.spice")
        drawing.write(scratch / f"{devices.cell}.gds")
        (scratch / f"{devices.cell}.json").write_text(json.dumps(device_record(devices), indent=2) + "\n")
        spice.write(kit, whole, scratch / f"{whole.cell}.spice")
        whole_drawing.write(scratch / f"{whole.cell}.gds")
        (scratch / f"{whole.cell}.json").write_text(json.dumps(device_record(whole), indent=2) + "\n")
        for path in sorted(scratch.iterdir()):
            target = folder / path.name
            shutil.move(str(path), str(target))
            written.append(target)
    return written
