"""Device lists shared by the SPICE writer and the layout placer."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str              # nmos or pmos
    drain: str
    gate: str
    source: str
    body: str
    width: float           # per finger, um
    length: float          # um
    fingers: int = 1
    role: str = ""
    series: int = 1        # devices of length in series, each with every finger

    @property
    def total_width(self):
        return self.width * self.fingers

    def series_nets(self):
        """Drain, the nets between the series devices, then source."""
        return [self.drain] + [f"{self.name}_{k}" for k in range(1, self.series)] + [self.source]


@dataclass(frozen=True)
class MimArray:
    name: str
    top: str
    bottom: str
    unit_width: float      # um
    unit_length: float     # um
    rows: int
    columns: int
    role: str = ""

    @property
    def units(self):
        return self.rows * self.columns


@dataclass(frozen=True)
class ResistorChain:
    name: str
    plus: str
    minus: str
    body: str
    width: float           # um, one of the kit's xhrpoly widths
    segment_length: float  # um
    segments: int
    role: str = ""


@dataclass(frozen=True)
class Gate:
    name: str
    kind: str              # inv, nor or nand
    inputs: tuple
    output: str
    high: str
    scale: int
    members: tuple         # names of its MOS devices


@dataclass
class DeviceList:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    gates: list = field(default_factory=list)      # Gate records of the logic, drawn as cells

    def nets(self):
        names = []
        for device in self.devices:
            for net in terminals(device).values():
                if net not in names:
                    names.append(net)
        return names

    def find(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


def terminals(device):
    if isinstance(device, Mos):
        return {"d": device.drain, "g": device.gate, "s": device.source, "b": device.body}
    if isinstance(device, MimArray):
        return {"top": device.top, "bottom": device.bottom}
    if isinstance(device, ResistorChain):
        return {"plus": device.plus, "minus": device.minus, "body": device.body}
    raise TypeError(f"unknown device {device!r}")
