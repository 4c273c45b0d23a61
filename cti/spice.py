"""SPICE subcircuits written from a device list."""

from .devices import MimArray, Mos, ResistorChain


def _number(value):
    return f"{value:.6g}"


def instances(kit, device):
    """Yield one kit-device line per finger, unit or segment, never with m=."""
    if isinstance(device, Mos):
        model = kit.devices[device.kind]
        nets = device.series_nets()
        sizes = f"w={_number(device.width)} l={_number(device.length)}"
        for step in range(device.series):
            suffix = f"_{step}" if device.series > 1 else ""
            for finger in range(device.fingers):
                yield (f"X{device.name}{suffix}_{finger} {nets[step]} {device.gate} {nets[step + 1]} "
                       f"{device.body} {model} {sizes}")
    elif isinstance(device, MimArray):
        model = kit.devices["mim"]
        for unit in range(device.units):
            yield (f"X{device.name}_{unit} {device.top} {device.bottom} {model} "
                   f"w={_number(device.unit_width)} l={_number(device.unit_length)}")
    elif isinstance(device, ResistorChain):
        model = kit.devices["resistor"]
        nets = [device.plus] + [f"{device.name}_n{k}" for k in range(1, device.segments)] + [device.minus]
        for k in range(device.segments):
            yield (f"X{device.name}_{k} {nets[k]} {nets[k + 1]} {device.body} {model} "
                   f"w={_number(device.width)} l={_number(device.segment_length)}")
    else:
        raise TypeError(f"no SPICE form for {device!r}")


def subcircuit(kit, devices):
    lines = [f".subckt {devices.cell} {' '.join(devices.ports)}"]
    for device in devices.devices:
        lines.extend(instances(kit, device))
    lines.append(f".ends {devices.cell}")
    return "\n".join(lines) + "\n"


def write(kit, devices, path):
    text = f"* {devices.cell}, written by cti from its device list\n" + subcircuit(kit, devices)
    path.write_text(text)
    return path
