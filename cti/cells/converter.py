"""The whole converter as one flat device list, sized from the design record of cti size."""

import json
from pathlib import Path

from ..devices import DeviceList, Gate, MimArray, Mos, ResistorChain

CELL = "cti_converter"
PORTS = ["IS", "IR", "PD", "OUT", "EOC", "VDD", "VSS"]
PROBES = ["RAMP", "RAMPR", "VT", "TH1", "TH2", "T1", "T2", "RESET"]
OUTPUT_SCALE = 2                # of the unit width, for the OUT and EOC inverters that drive the pins
PDC_SCALE = 4                   # the buffered PD drives the compensators, about 2 pF


class RecordError(ValueError):
    pass


def load_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RecordError(f"design record {path} is missing; run cti size first") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"design record {path} is not JSON: {error}") from None
    if record.get("cell") != CELL:
        raise RecordError(f"{path} is not a design record of {CELL}")
    return record


class Builder:
    def __init__(self, record):
        self.record = record
        self.sized = record["devices"]
        self.list = DeviceList(CELL, list(PORTS))

    def mos(self, name, drain, gate, source, body=None, size=None, scale=1):
        """One device at the size of its record entry (or of the entry named by size), scale times as wide."""
        try:
            entry = self.sized[size or name]
        except KeyError:
            raise RecordError(f"the design record has no device {size or name}") from None
        device = Mos(name, entry["kind"], drain=drain, gate=gate, source=source,
                     body=body or entry["body"], width=round(scale * entry["w_um"], 6), length=entry["l_um"],
                     fingers=entry["fingers"], series=entry["series"], role=entry["role"])
        self.list.devices.append(device)
        return device

    def resistor(self, name, plus, minus, size=None):
        try:
            entry = self.record["resistors"][size or name]
        except KeyError:
            raise RecordError(f"the design record has no resistor {size or name}") from None
        self.list.devices.append(ResistorChain(name, plus, minus, "VSS", entry["width"], entry["segment_length"],
                                               entry["segments"], role=entry["role"]))

    def mim(self, name, top, entry, role, bottom="VSS"):
        side = entry["unit_side_um"]
        rows = entry.get("rows", 1)
        columns = entry.get("columns", entry["units"] // rows)
        self.list.devices.append(MimArray(name, top, bottom, side, side, rows, columns, role=role))

    # LOGIC GATES FROM THE UNIT SIZES
    def inverter(self, name, a, y, high="VDD", scale=1):
        self.mos(f"{name}N", y, a, "VSS", size="LOGIC_NMOS", scale=scale)
        self.mos(f"{name}P", y, a, high, body="VDD", size="LOGIC_PMOS", scale=scale)
        self.list.gates.append(Gate(name, "inv", (a,), y, high, scale, (f"{name}N", f"{name}P")))

    def nor(self, name, inputs, y, high="VDD"):
        """Parallel NMOS, series PMOS from high down to y."""
        for k, a in enumerate(inputs):
            self.mos(f"{name}N{k}", y, a, "VSS", size="LOGIC_NMOS")
        nodes = [high] + [f"{name}_P{k}" for k in range(1, len(inputs))] + [y]
        for k, a in enumerate(inputs):
            self.mos(f"{name}P{k}", nodes[k + 1], a, nodes[k], body="VDD", size="LOGIC_PMOS")
        members = tuple(f"{name}{side}{k}" for side in "NP" for k in range(len(inputs)))
        self.list.gates.append(Gate(name, "nor", tuple(inputs), y, high, 1, members))

    def nand(self, name, inputs, y):
        """Parallel PMOS, series NMOS from y down to VSS."""
        for k, a in enumerate(inputs):
            self.mos(f"{name}P{k}", y, a, "VDD", size="LOGIC_PMOS")
        nodes = [y] + [f"{name}_N{k}" for k in range(1, len(inputs))] + ["VSS"]
        for k, a in enumerate(inputs):
            self.mos(f"{name}N{k}", nodes[k], a, nodes[k + 1], size="LOGIC_NMOS")
        members = tuple(f"{name}{side}{k}" for side in "NP" for k in range(len(inputs)))
        self.list.gates.append(Gate(name, "nand", tuple(inputs), y, "VDD", 1, members))


def devices(record):
    b = Builder(record)
    capacitor = record["capacitor"]

    # INPUT DIODES
    b.mos("MIR", "IR", "IR", "VSS")
    b.mos("MIS", "IS", "IS", "VSS")

    # RAMPS, EACH WITH ITS OWN ARRAY, CASCODED SINK AND RESET SWITCH
    for ramp, suffix in (("RAMP", ""), ("RAMPR", "R")):
        b.mim(f"C{ramp}", ramp, capacitor, "ramp capacitor")
        b.mos(f"MRST{suffix}", ramp, "RSTB", "VDD")
        b.mos(f"MSNK{suffix}C", ramp, "NC", f"SNK{suffix}")
        b.mos(f"MSNK{suffix}", f"SNK{suffix}", "IR", "VSS")

    # TOP NODE AND STEERING OTAS
    b.resistor("RT", "VDD", "VT")
    for k, mirror in ((1, "IR"), (2, "IS")):
        b.resistor(f"R{k}", "VT", f"TH{k}")
        b.mos(f"MO{k}A", f"TH{k}", "GA", f"TL{k}")
        b.mos(f"MO{k}B", "VT", "GB", f"TL{k}")
        b.mos(f"MT{k}", f"TL{k}", mirror, "VSS")

    # RESET BOOST, STEERED TO VDD OUTSIDE THE RESET SO THE COPY NEVER STOPS
    b.mos("MTBS", "VT", "BOOST", "TB")
    b.mos("MTBD", "VDD", "BOOSTD", "TB")
    b.mos("MTB", "TB", "IR", "VSS")

    # BIAS: VDDP, VBP AND VBPC, NC, THE OTA GATE LEVEL VGH
    b.mos("MPSW", "VDDP", "PDC", "VDD")
    b.mos("MVDDPPD", "VDDP", "PDC", "VSS")
    b.mos("MBP", "VBP", "VBP", "VDDP")
    b.resistor("RBC", "VBP", "VBPC")
    b.mos("MBNS", "VBPC", "PDB", "BN")
    b.mos("MBN", "BN", "IR", "VSS")
    b.mos("MBPNC", "NC", "VBP", "VDDP")
    b.mos("MNCD", "NC", "NC", "VSS")
    b.mos("MNCPD", "NC", "PDC", "VSS")
    b.mos("MBPGH", "VGH", "VBP", "VDDP")
    # held at VSS in power-down, so that the OTA gate drive wakes from the same level whatever the leakage
    b.mos("MVGHPD", "VGH", "PDC", "VSS")
    if "MGHA" in record["devices"]:
        b.mos("MGHA", "VGH", "VGH", "VGHM")
        b.mos("MGHB", "VGHM", "VGHM", "VSS")
    elif "RGH" in record["resistors"]:
        b.resistor("RGH", "VGH", "VSS")
    else:
        raise RecordError("the design record has no generator for the OTA gate level")

    # BIAS READY: VBP IS PULLED DOWN AFTER RELEASE UNTIL A PMOS COPY CONDUCTS
    b.mos("MRDYP", "RDY", "VBP", "VDDP")
    b.mos("MRDYN", "RDY", "IR", "VSS")
    b.inverter("XKICK", "RDY", "KICK")
    b.mos("MVBK", "VBP", "KICK", "VSS")

    # SUPPLY DETECTOR: THE LOGIC SEES POWER-DOWN (PDL) UNTIL VDD CAN CARRY A PMOS AND AN NMOS VGS
    b.mos("MSDP", "SA", "SA", "VDD")
    # the switch sits above the copy, so that the copy is cut at VDS = 0 like every other copy on IR
    b.mos("MSDS", "SA", "PDB", "SDN")
    b.mos("MSDN", "SDN", "IR", "VSS")
    b.mos("MSDPU", "SA", "PDB", "VDD")
    b.mos("MSRP", "NRDY", "SA", "VDD")
    b.mos("MSRN", "NRDY", "SA", "VSS")
    b.mos("MSRH", "NRDY", "SA", "SRH")
    b.mos("MSRHS", "SRH", "PDLB", "VSS")

    # GATE-LINE COMPENSATORS: THEIR CHANNEL FORMS ON RELEASE AND TAKES UP THE CHARGE THE COPIES RETURN
    # CRX falls as NC rises, when the largest copies on IR saturate, and rises slowly in power-down, as they
    # fall into triode. MCCR, in accumulation on its own n-well on IR, gives back through CRY a share that holds
    # over temperature and process
    b.mos("MCIR", "CRX", "IR", "CRX")
    b.mos("MCRU", "CRX", "PDB", "VDD")
    b.mos("MCRD", "CRX", "NC", "VSS")
    b.inverter("XCRY", "CRX", "CRY")
    b.mos("MCCR", "IR", "CRY", "IR")
    b.mos("MCIS", "PDC", "IS", "PDC")

    # COMPARATORS: RESISTOR-LOADED PAIR, THEN A FOLDED CASCODE; OUTPUT HIGH WHEN TRIPPED
    for k, ramp in ((1, "RAMPR"), (2, "RAMP")):
        c = f"MC{k}"
        tail = f"C{k}TAIL"
        b.mos(f"{c}IA", f"D{k}A", ramp, tail)
        b.mos(f"{c}IB", f"D{k}B", f"TH{k}", tail)
        b.resistor(f"RL{k}A", "VDD", f"D{k}A")
        b.resistor(f"RL{k}B", "VDD", f"D{k}B")
        # both tail copies are cut at their drains, so that they sit at VDS = 0 in power-down
        b.mos(f"{c}T", f"C{k}TN", "IR", "VSS")
        b.mos(f"{c}S", tail, "PDB", f"C{k}TN")
        b.mos(f"{c}TF", f"C{k}FN", "IR", "VSS")
        b.mos(f"{c}SF", f"C{k}FT", "PDB", f"C{k}FN")
        b.mos(f"{c}FA", f"X{k}A", f"D{k}A", f"C{k}FT")
        b.mos(f"{c}FB", f"X{k}B", f"D{k}B", f"C{k}FT")
        b.mos(f"{c}PA", f"X{k}A", f"VBP{k}", "VDDP")
        b.mos(f"{c}PB", f"X{k}B", f"VBP{k}", "VDDP")
        b.mos(f"{c}CA", f"Y{k}A", "VBPC", f"X{k}A")
        b.mos(f"{c}CB", f"C{k}O", "VBPC", f"X{k}B")
        b.mos(f"{c}NA", f"Y{k}A", f"Y{k}A", "VSS")
        b.mos(f"{c}NB", f"C{k}O", f"Y{k}A", "VSS")
        b.mos(f"{c}OPD", f"C{k}O", "PDH", "VSS")
        # sources biased on their own, so that one comparator's trip does not reach the other's current
        b.mos(f"{c}BP", f"VBP{k}", f"VBP{k}", "VDDP")
        b.mos(f"{c}BS", f"VBP{k}", "PDB", f"C{k}BN")
        b.mos(f"{c}BN", f"C{k}BN", "IR", "VSS")
        b.mos(f"{c}BK", f"VBP{k}", "KICK", "VSS")

    # FLOOR DETECTOR: FLB RISES ONCE RAMP FALLS BELOW THE RANGE; A DUMMY GATE LOADS RAMPR ALIKE
    b.mos("MFDP", "FLB", "VBP", "VDDP")
    b.mos("MFDN", "FLB", "RAMP", "VSS")
    b.mos("MFDD", "VSS", "RAMPR", "VSS")

    # RESET TIMER, CHARGED ONLY WHILE RESET IS HIGH AND PD LOW
    b.mos("MTMP", "TMS", "VBP", "VDDP")
    b.mos("MTMS", "TM", "TONB", "TMS")
    b.mos("MTMR", "TM", "TONB", "VSS")
    b.mim("CTM", "TM", record["timer_capacitor"], "timer capacitor")
    b.mos("MTMX", "TM", "FIRST", "TMX")
    b.mim("CTMX", "TMX", record["first_timer_capacitor"], "timer capacitor")

    # TRIP SIGNALS
    b.inverter("XPD", "PD", "PDB")
    # the bias takes PD from the pin, the logic PDL, so that the detector cannot hold off its own bias
    b.nor("XPDLB", ["PD", "NRDY"], "PDLB")
    b.inverter("XPDL", "PDLB", "PDL")
    # the supply switches and the compensators see PD only through this buffer, so that the edge, level and
    # noise of the pin's driver do not reach the gate lines
    b.inverter("XPDC", "PDB", "PDC", scale=PDC_SCALE)
    b.inverter("XK1A", "C1O", "A1")
    b.inverter("XK1", "A1", "K1")
    b.nor("XK2A", ["C2O", "FLB"], "A2")
    b.inverter("XK2", "A2", "K2")

    # TRIP LATCHES: SET BY THE TRIP, CLEARED DURING THE RESET ONCE ARMED
    # a latch is cleared only once the timer has run out, or in power-down, so EOC lasts the minimum reset
    # time even where the floor detector, not a comparator, ended the conversion
    b.nor("XTMQ", ["TM", "PDL"], "TMQ")
    for k in (1, 2):
        b.nor(f"XR{k}", ["RESETB", f"K{k}", "TMQ"], f"CL{k}")
        b.nor(f"XT{k}B", [f"K{k}", f"T{k}"], f"T{k}B")
        b.nor(f"XT{k}", [f"CL{k}", f"T{k}B"], f"T{k}")

    # RESET LATCH: SET BY PD OR BOTH TRIPS, CLEARED WITH BOTH LATCHES CLEAR AND THE TIMER RUN OUT
    b.nor("XBOTH", ["T1B", "T2B"], "BOTH")
    b.inverter("XTM", "TM", "TMB")
    b.nor("XCLR", ["T1", "T2", "TMB", "PDL"], "CLR")
    b.nor("XRSB", ["PDL", "BOTH", "RESET"], "RESETB")
    b.nor("XRS", ["CLR", "RESETB"], "RESET")
    # the timer is cleared from the delayed RESET, so CLR outlasts the flip of the reset latch
    b.nor("XTON", ["RD3", "PDL"], "BOOST")
    b.nor("XTBD", ["BOOST", "PDL"], "BOOSTD")
    b.inverter("XTONB", "BOOST", "TONB")
    b.inverter("XRSTB", "RESET", "RSTB")

    # FIRST RESET AFTER POWER-DOWN: SET BY PD, CLEARED WHEN THAT RESET ENDS
    # it doubles as the hold of the comparator outputs, which float until the folded stages wake
    b.nor("XFSTB", ["PDL", "FIRST"], "FIRSTB")
    b.nor("XFST", ["FIRSTB", "RESETB"], "FIRST")
    b.inverter("XPDH", "FIRSTB", "PDH")

    # OTA GATE DRIVE ON VGH: A STEERS THROUGH R DURING A CONVERSION, B TO VT DURING THE RESET
    b.inverter("XGA", "RESET", "GA", high="VGH")
    b.nor("XGB", ["RESETB", "PDL"], "GB", high="VGH")

    # OUT SEES THE FALL OF RESET LATE, SO A LATCH CLEARING LAST GIVES NO RUNT (REVIEW CASE Q9)
    b.inverter("XRD1", "RESET", "RD1")
    b.inverter("XRD2", "RD1", "RD2")
    b.inverter("XRD3", "RD2", "RD3")
    b.inverter("XRD4", "RD3", "RD4")
    b.nor("XRDB", ["RESET", "RD4"], "RESDB")
    b.nand("XOUTB", ["T1", "T2B", "RESDB"], "OUTB")
    b.inverter("XOUT", "OUTB", "OUT", scale=OUTPUT_SCALE)
    b.nand("XEOCB", ["T1", "T2", "PDLB"], "EOCB")
    b.inverter("XEOC", "EOCB", "EOC", scale=OUTPUT_SCALE)
    return b.list
