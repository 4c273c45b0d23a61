"""Floorplan of the whole converter: which unit goes in which row."""

import dataclasses

from ..devices import terminals
from ..layout import parts
from ..layout.block import Block, Island, Row
from .converter import PORTS, PROBES

# the benches probe and hold these nets, so they keep their names after extraction and under a layout fault
INNER = ["D1A", "D1B", "D2A", "D2B", "TM", "K1", "K2", "FIRST", "PDL", "NRDY", "PDB", "C1O", "C2O", "FLB", "A1",
         "A2", "T1B", "T2B", "RESETB", "TMB", "BOOST", "RD3", "RESDB", "PDC", "RDY", "KICK", "FIRSTB", "PDH", "SA",
         "PDLB"]
LABELS = list(PORTS) + list(PROBES) + INNER

# ROWS, BOTTOM TO TOP
MIRRORS_IR = ["MIR", "MT1", "MSNK", "MSNKR"]
MIRRORS_IS = ["MIS", "MT2"]
COPIES_IR = ["MTB", "MBN", "MRDYN", "MSDN"]
BIAS_N = ["MNCD", "MVBK", "MCIR", "MCIS"]
SWITCHES_N = ["MSNKC", "MSNKRC", "MO1A", "MO1B", "MO2A", "MO2B", "MTBS", "MTBD", "MVDDPPD", "MBNS", "MNCPD",
              "MCRD", "MGHA", "MGHB", "MVGHPD", "MSDS", "MSRN", "MSRH", "MSRHS", "MFDN", "MFDD"]
# the timer node sits beside its own devices and the logic that reads it, because every fF on TM lengthens the
# reset and the first conversion after power-down
TIMER_N = ["MTMR", "MTMX"]
TIMERS = ["CTM", "CTMX"]
BIAS_P = ["MBP", "MBPNC", "MBPGH", "MRDYP", "MFDP", "MTMP"]
# each reset switch sits between devices whose nets hold still during a conversion
SUPPLY_P = ["MTMS", "MSDPU", "MRST", "MPSW", "MRSTR", "MSDP", "MSRP", "MCRU"]
CAPACITORS = ["CRAMP", "CRAMPR"]
RESISTORS = ["RT", "RBC"]

# each comparator is one row, the two drawn alike so that their wiring loads them alike
COMPARATOR_TAIL = ["MC{k}T", "MC{k}S", "MC{k}TF", "MC{k}SF"]
COMPARATOR_PAIRS_N = [("MC{k}FA", "MC{k}FB"), ("MC{k}NA", "MC{k}NB")]
COMPARATOR_N = ["MC{k}OPD", "MC{k}BN", "MC{k}BS", "MC{k}BK"]
COMPARATOR_P = [("MC{k}PA", "MC{k}PB"), ("MC{k}CA", "MC{k}CB")]
COMPARATOR_GATE = {1: "XK1A", 2: "XK2A"}

# the input pairs' deep n-wells keep 6.3 um from each other and 4.5 um from any other n-well
DEEP_SPACE = 6500


def upright(device):
    """Long narrow devices stand upright, so that a row of mirror copies stays short and its nets with it.

    The gate-line compensators lie flat with their gate along x as well, so that their gate column does not
    run beside the PDC columns over the whole finger; that coupling adds to the compensation and moved the
    first conversion after power-down by about 2 ns at ff_cold.
    """
    return device.length > device.total_width + 2.0 or device.role == "compensator"


class FloorplanError(ValueError):
    pass


class Floorplan:
    def __init__(self, kit, devices):
        self.kit = kit
        self.devices = {device.name: device for device in devices.devices}
        self.gates = devices.gates
        self.placed = set()

    def take(self, name):
        if name in self.placed:
            raise FloorplanError(f"{name} is placed twice")
        try:
            device = self.devices[name]
        except KeyError:
            raise FloorplanError(f"the device list has no {name}") from None
        self.placed.add(name)
        return device

    # MOS UNITS, ONE PER SERIES STEP
    def steps(self, device):
        nets = device.series_nets()
        for step in range(device.series):
            yield parts.mos_unit(self.kit, f"{device.name}_{step}", device.kind, device.width, device.length,
                                 device.fingers, nets[step], device.gate, nets[step + 1], turn=upright(device))

    def plain(self, names):
        units = []
        for name in names:
            units.extend(self.steps(self.take(name)))
        return units

    def dummy(self, device, net, tag):
        return parts.mos_unit(self.kit, f"{device.name}_{tag}", device.kind, device.width, device.length,
                              device.fingers, net, net, net, turn=upright(device))

    def centroid(self, names, net):
        """Series steps of the named devices in common-centroid order, a dummy at each end."""
        devices = [self.take(name) for name in names]
        units = {device.name: list(self.steps(device)) for device in devices}
        order = parts.centroid_order({name: len(steps) for name, steps in units.items()})
        row = [self.dummy(devices[0], net, "DL")]
        for name in order:
            row.append(units[name].pop(0))
        row.append(self.dummy(devices[0], net, "DR"))
        return row

    def resistor_pair(self, first, second, minus_right=False):
        a, b = self.take(first), self.take(second)
        if (a.width, a.segment_length, a.segments) != (b.width, b.segment_length, b.segments):
            raise FloorplanError(f"{first} and {second} differ in size")
        chains = {}
        for r in (a, b):
            nets = [r.plus] + [f"{r.name}_n{k}" for k in range(1, r.segments)] + [r.minus]
            chains[r.name] = [(nets[k], nets[k + 1]) for k in range(r.segments)]
        order = parts.centroid_order({a.name: a.segments, b.name: b.segments})
        segments = [chains[name].pop(0) for name in order]
        return parts.resistor_group(self.kit, f"{first}{second}", a.width, a.segment_length, segments,
                                    minus_right=minus_right)

    def resistor(self, name):
        r = self.take(name)
        nets = [r.plus] + [f"{r.name}_n{k}" for k in range(1, r.segments)] + [r.minus]
        segments = [(nets[k], nets[k + 1]) for k in range(r.segments)]
        return parts.resistor_group(self.kit, name, r.width, r.segment_length, segments)

    def capacitor(self, name):
        c = self.take(name)
        return parts.mim_unit(self.kit, name, c.top, c.unit_width, c.rows, c.columns)

    def gate_cells(self, names=None):
        from ..layout import gates
        cells = []
        for gate in self.gates:
            if (names is None and gate.members[0] in self.placed) or (names is not None and gate.name not in names):
                continue
            for member in gate.members:
                self.take(member)
            nmos = self.devices[gate.members[0]]
            pmos = self.devices[gate.members[-1]]
            cells.append(gates.gate_unit(self.kit, gate.name, gate.kind, list(gate.inputs), gate.output,
                                         high=gate.high, scale=gate.scale, wn=nmos.width / gate.scale,
                                         wp=pmos.width / gate.scale, length=nmos.length))
        return cells

    def input_pair(self, k):
        from ..layout import isolated
        a, b = self.take(f"MC{k}IA"), self.take(f"MC{k}IB")
        # each finger is drawn as two of half the width, which LVS merges, so that the pair's row is about as
        # tall as the devices beside it and the columns over it stay short
        a, b = (dataclasses.replace(device, width=device.width / 2, fingers=2 * device.fingers) for device in (a, b))
        return isolated.isolated_pair_unit(self.kit, f"MC{k}I", a, b, a.body)

    def comparator(self, k, twin=-1):
        def named(names):
            return [name.format(k=k) for name in names]

        n_units = self.plain(named(COMPARATOR_TAIL))
        for pair in COMPARATOR_PAIRS_N:
            n_units += self.centroid(named(pair), "VSS")
        n_units += self.plain(named(COMPARATOR_N))
        p_units = []
        for pair in COMPARATOR_P:
            p_units += self.centroid(named(pair), "VDDP")
        p_units += self.plain(named(["MC{k}BP"]))
        # the loads face the pair with their drain ends, and the output runs into the first gate
        return Row([Island([self.resistor_pair(f"RL{k}A", f"RL{k}B", minus_right=True)], "p", "VSS"),
                    # no trunk crosses the pair, so that no other net couples into its tail or inputs
                    Island([self.input_pair(k)], space=DEEP_SPACE, open=False),
                    Island(n_units, "p", "VSS"),
                    Island(p_units, "n", "VDDP"),
                    Island(self.gate_cells([COMPARATOR_GATE[k]]), gap=0)],
                   clearance=DEEP_SPACE, twin=twin, rename=self.counterparts() if twin >= 0 else {},
                   apart=["FLB"] if twin >= 0 else [])

    def counterparts(self):
        """Nets of comparator 2 and their namesakes in comparator 1, whose channel it copies."""
        nets = {net for device in self.devices.values() for net in terminals(device).values()}
        nets |= {f"{name}_n1" for name in self.devices}
        names = {net: net.replace("2", "1") for net in nets if "2" in net}
        names["RAMP"] = "RAMPR"
        return names

    def rows(self):
        # the comparators take their own gates first, the logic row takes the rest
        comparators = [self.comparator(1), self.comparator(2, twin=0)]
        rows = [
            Row([Island([self.capacitor(name) for name in CAPACITORS], space=3000)]),
            Row([Island(self.centroid(MIRRORS_IR, "VSS"), "p", "VSS"),
                 Island(self.centroid(MIRRORS_IS, "VSS"), "p", "VSS")]),
            Row([Island([self.capacitor(name) for name in TIMERS]),
                 # the accumulation compensator's n-well is its plate on IR
                 Island(self.plain(["MCCR"]), "n", "IR"),
                 Island(self.plain(TIMER_N), "p", "VSS"),
                 Island(self.centroid(COPIES_IR, "VSS"), "p", "VSS"),
                 Island(self.plain(BIAS_N), "p", "VSS"),
                 Island(self.plain(SWITCHES_N), "p", "VSS")]),
            Row([Island(self.gate_cells(), gap=0)]),
            Row([Island(self.plain(BIAS_P), "n", "VDDP"),
                 Island(self.plain(SUPPLY_P), "n", "VDD"),
                 Island([self.resistor_pair("R1", "R2")] + [self.resistor(name) for name in RESISTORS], "p", "VSS")]),
        ]
        comparators[1].twin = len(rows)
        rows += comparators
        missing = sorted(set(self.devices) - self.placed)
        if missing:
            raise FloorplanError(f"the floorplan leaves out {', '.join(missing)}")
        return rows


def layout(kit, devices):
    plan = Floorplan(kit, devices)
    block = Block(kit, devices.cell)
    # the two ramps carry the same trunk length, so that their wiring differs by little (review case T4)
    # and no other trunk or track runs beside them: RSTB beside RAMP alone kicked it at every reset end and
    # moved the zero by -15 nA
    return block.build(plan.rows(), labels=LABELS, matched=[("RAMP", "RAMPR")], quiet=["RAMP", "RAMPR"])
