"""Sizing of cti_converter from the gm/ID tables into a design record."""

import json
import math
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from . import budgets, gmid
from .budgets import BudgetError

NOMINAL = "tt"

# DESIGN MARGINS
REARM_MARGIN = 0.020            # V, RAMP - VT during the reset at the lowest RT
COMMON_MODE_GUARD = 0.050       # V below the lowest threshold
SATURATION_MARGIN = 0.050       # V above vdsat wherever saturation is asked for
DRIVE_WINDOW = 0.100            # V left for the OTA gate level between its two bounds
SWITCH_DROP = 1e-3              # V, Ir through the reset switch (review case Q5)
SUPPLY_SWITCH_DROP = 0.010      # V across the PMOS supply switch
RAMP_LOAD_LIMIT = 0.03          # of C (review finding R7)
TAIL_INL_LIMIT = 0.1            # % FS from the Is tail copy's ratio change over the range (review case T1)
SETTLE_FRACTION = 0.05          # bias nodes that power-down moves set no copy ratio
SIZING_SLACK = 0.98             # each share is sized to this part of its target
SHARE_SETS = (                  # of the offset variance, tried in turn
    {"comparator": 0.6, "copy": 0.15, "ramp": 0.15, "resistor": 0.1},
    {"comparator": 0.8, "copy": 0.075, "ramp": 0.075, "resistor": 0.05},
)
COMPARATOR_SHARES = {"input": 0.6, "load": 0.1, "second": 0.3}
LOGIC_GATES = 40                # estimate for the leakage line until the netlist counts them
MAX_SERIES = 16
MAX_INPUT_AREA = 2000.0         # um2 per input device
# Each res_xhigh_po segment is a behavioural body that ngspice evaluates at every iteration, and each stack
# member and finger a model evaluation, so resistors are drawn in as few segments and stacks in as few devices
# as the fitted lengths and the model bins allow.
MAX_SEGMENT = 200.0             # um of resistor body per segment, the longest that the passive fit has seen
MIN_SEGMENT = 10.0              # um, the shortest length that the passive fit has seen
MATCHED_SEGMENTS = 2            # R1/R2 and each pair of loads in pairs of segments, drawn common-centroid
MAX_MIM_SIDE = 30.0             # um
MAX_FINGER = 25.0               # um

# ROLE TARGETS
MIRROR_GM_ID = 6.0
MIRROR_GM_IDS = (6.0, 9.0, 12.0)    # tried in turn, the last ones for a low supply
CASCODE_GM_ID = 15.0
INPUT_GM_ID = 24.0
MIN_INPUT_GM_ID = 8.0
MIN_FIRST_GAIN = 4.0            # first stage gain wanted with the inputs at VDD
LOWEST_FIRST_GAIN = 1.5         # accepted where only the trip range can keep the pair saturated
STEERING_GM_ID = 12.0
FOLDED_GM_ID = 15.0
CASCODE_LENGTH = 1.0
STEERING_LENGTH = 1.0

# CURRENTS IN UNITS OF IR
FIRST_TAIL = 1.0
SECOND_TAIL = 0.5
SECOND_SOURCE = 0.75
# The second-stage sources are drawn at four times the area that their offset share asks. Their mismatch also
# moves the comparator's trip delay, which the offset line does not count. Over 120 samples at ff_cold on the
# extracted netlist the offset sigma fell from 0.54 % FS to 0.48 % FS at four times the area.
SOURCE_AREA = 4.0
TIMER_CURRENT = 0.25
FLOOR_CURRENT = 0.25

# RESET TIMER AND FLOOR DETECTOR
TIMER_MARGIN = 1.25             # shortest timer time over the longest hold or reset
FLOOR_GM_ID = 20.0
FLOOR_GUARD = 0.15              # V from the floor up to the lowest threshold in silicon
READY_FRACTION = 0.5            # of Ir, the NMOS side of the bias-ready detector against a full PMOS copy
FIRST_HOLD = 1.4                # timer capacitance of the first reset after power-down, over every other one
COMPENSATOR_LENGTH = 5.0        # um
DETECTOR_CURRENT = 0.25         # of Ir, in the supply detector's diode and in its sense branch
DETECTOR_GM_ID = {"pmos": 17.3, "nmos": 20.5}
DETECTOR_HEADROOM = 0.03        # V from the detector's release level up to the supply
# Gate area of the compensating capacitor on a gate line over the gate area of the copies that power-down
# cuts on it, set by release runs at all nine corners with ideal inputs and with 2 pF and 5 pF pads.
COMPENSATION = {"IR": 0.332, "IS": 0.232}
# The IR compensator alone takes up more charge at -40 C than the copies give back and less at 85 C. It is
# made larger, and a PMOS capacitor gives back a share that moves far less with process than a MiM capacitor's:
# its gate rises on release and its n-well sits on IR, so it swings mostly in accumulation. Its gate area is
# given per um2 of the copies' gate area. A MiM capacitor in its place carried the MiM corner spread (about
# 16 %) into the first conversion, 8 ns at ff_cold with 5 pF pads.
ACCUMULATION_COMPENSATION = 0.0236
DRIVE_PULL_DOWN_WIDTH = 2.0     # um, so that the IR compensator's drive falls as NC passes its threshold
DRIVE_PULL_UP_LENGTH = 6.0      # um, so that the drive rises over about 0.2 us, as the copies are cut
GATE_LINES = {
    "IR": ("MSNK", "MSNKR", "MT1", "MTB", "MBN", "MC1T", "MC1TF", "MC2T", "MC2TF", "MRDYN", "MSDN", "MC1BN", "MC2BN"),
    "IS": ("MT2",),
}


class SizingError(ValueError):
    pass


class TailError(SizingError):
    """A budget that the OTA tail form and the mirror gm/ID decide, whatever the pairs and shares."""


@dataclass
class Device:
    name: str
    kind: str                  # nmos or pmos
    role: str
    block: str
    width: float               # um per finger
    length: float              # um per series device
    fingers: int = 1
    series: int = 1
    current: float = 0.0       # A in normal operation
    target_gm_id: float | None = None
    body: str = "VSS"

    @property
    def total_width(self):
        return self.width * self.fingers

    @property
    def effective_width(self):
        """Width of the single device at length that a series stack behaves like."""
        return self.total_width / self.series

    @property
    def area(self):
        return self.total_width * self.length * self.series


@dataclass
class Resistor:
    name: str
    role: str
    width: float
    segment_length: float
    segments: int
    value: float = 0.0         # ohm at the nominal corner

    @property
    def area(self):
        return self.width * self.segment_length * self.segments


def _json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizingError(f"{path} is missing; run cti tables first") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} is not JSON: {error}") from None


@dataclass
class Tables:
    """The gm/ID tables, mismatch and passive figures of one kit."""
    kit: object
    folder: Path
    corners: list
    mos: dict = field(default_factory=dict)
    mismatch: dict = field(default_factory=dict)
    passives: dict = field(default_factory=dict)

    @classmethod
    def load(cls, kit, folder):
        folder = Path(folder)
        tables = cls(kit, folder, kit.corners())
        if NOMINAL not in tables.names():
            raise SizingError(f"{kit.limits} has no corner {NOMINAL}")
        for corner in tables.names():
            for kind in ("nmos", "pmos"):
                tables.mos[kind, corner] = gmid.load(kit, kind, corner, folder.parent.parent)
            tables.mismatch[corner] = _json(folder / f"mismatch_{corner}.json")
            tables.passives[corner] = _json(folder / f"passives_{corner}.json")
        return tables

    def names(self):
        return [corner.name for corner in self.corners]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SizingError(f"no corner {name}")

    # PASSIVES
    def resistor_entries(self, corner):
        try:
            return self.passives[corner]["resistor"]["widths"]
        except KeyError:
            raise SizingError(f"passives of {corner} hold no resistor widths; run cti tables again") from None

    def resistor_widths(self):
        return sorted(entry["w_um"] for entry in self.resistor_entries(NOMINAL))

    def resistor_figures(self, corner, width):
        for entry in self.resistor_entries(corner):
            if abs(entry["w_um"] - width) < 1e-9:
                return entry
        raise SizingError(f"passives of {corner} hold no resistor of width {width} um")

    def resistance(self, resistor, corner):
        figures = self.resistor_figures(corner, resistor.width)
        return resistor.segments * (figures["end_ohm"] + figures["per_um_ohm"] * resistor.segment_length)

    def resistor_factor(self, corner):
        width = self.resistor_widths()[0]
        return self.resistor_figures(corner, width)["per_um_ohm"] / self.resistor_figures(NOMINAL, width)["per_um_ohm"]

    def coefficient_factor(self, corner):
        """Silicon's factor from the card's temperature coefficients, where ngspice does not apply them."""
        card = self.passives[corner]["resistor"].get("temperature") or {}
        if card.get("applied") is not False:
            return 1.0
        return budgets.with_coefficient(1.0, self.corner(corner).temp, card["tc1"], card["tc2"], card["tnom"])

    def unit_capacitance(self, side, corner):
        figures = self.passives[corner]["capacitor"]
        return figures["area_f_per_um2"] * side * side + figures["perimeter_f_per_um"] * 4.0 * side

    def mismatch_coefficient(self, kind, corner=NOMINAL):
        """Pelgrom coefficient of a pair's dVGS in V·um, from the larger geometry."""
        entries = self.mismatch[corner][kind]["geometries"]
        largest = max(entries, key=lambda entry: entry["w_um"] * entry["l_um"])
        return largest["avt_mv_um"] * 1e-3

    def resistor_mismatch(self, corner=NOMINAL):
        """Pelgrom coefficient of one resistor's dR/R (the pair's over the square root of 2), as a fraction times um."""
        return self.mismatch[corner]["resistor"]["ar_pct_um"] * 1e-2 / math.sqrt(2.0)


# DEVICE SIZING
def snap(value, grid):
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def bias_vgs(table, device, current, vds, vsb=0.0):
    return table.vgs_for_density(current / device.effective_width, device.length, vds, vsb)


def at_bias(table, name, device, current, vds, vsb=0.0):
    """A table field (per um for currents, conductances and charges) at the bias of device."""
    vgs = bias_vgs(table, device, current, vds, vsb)
    return table.value(name, device.length, vgs, vds, vsb)


def scaled(table, name, device, current, vds, vsb=0.0):
    """A per-um field times the effective width: the value of the whole device."""
    return at_bias(table, name, device, current, vds, vsb) * device.effective_width


def gm_id_at(table, device, current, vds, vsb=0.0):
    return at_bias(table, "GM", device, current, vds, vsb) / at_bias(table, "ID", device, current, vds, vsb)


def fingered(device, grid, pairs=False):
    """Fingers of at most MAX_FINGER; in pairs for a device that is drawn common-centroid with its twin."""
    fingers = math.ceil(device.width / MAX_FINGER - 1e-9)
    if pairs:
        fingers += fingers % 2
    if fingers > 1:
        device = replace(device, fingers=fingers, width=snap(device.width / fingers, grid))
    return device


def drawn_stack(length, series, longest, grid):
    """A series stack redrawn as the fewest devices of at most longest that give the same total length."""
    count = max(1, math.ceil(length * series / longest - 1e-9))
    return round(round(length * series / count / grid) * grid, 6), count


def plain(name, kind, role, block, table, current, gm_id, length, grid, min_width, vds, vsb=0.0):
    width = max(current / table.id_w(gm_id, length, vds, vsb), min_width)
    return fingered(Device(name, kind, role, block, snap(width, grid), length, current=current,
                           target_gm_id=gm_id), grid)


def stacked(name, kind, role, block, table, current, min_area, min_width, grid, length, vds, series=1,
            gm_id=MIRROR_GM_ID):
    """A device at a mirror gm/ID, stacked in series until it is wide enough and its area meets min_area."""
    width = current / table.id_w(gm_id, length, vds)
    series = max(series, math.ceil(min_width / width - 1e-9), math.ceil(math.sqrt(min_area / (width * length)) - 1e-9))
    if series > MAX_SERIES:
        raise SizingError(f"offset budget: {name} needs {series} series devices of {length} um "
                          f"(at most {MAX_SERIES})")
    device = Device(name, kind, role, block, snap(width * series, grid), length, series=series,
                    current=current, target_gm_id=gm_id)
    return fingered(device, grid)


def resistor_for(tables, name, role, value, grid, width, step=1):
    """Equal segments of the kit's resistor at width, giving value at tt, in a multiple of step segments."""
    figures = tables.resistor_figures(NOMINAL, width)
    end = figures["end_ohm"]
    per_um = figures["per_um_ohm"]
    segments = max(1, math.ceil((value - end) / per_um / MAX_SEGMENT))
    segments = step * math.ceil(segments / step)
    length = (value / segments - end) / per_um
    if length < MIN_SEGMENT:
        raise SizingError(f"{name}: {value:.0f} ohm needs a segment under {MIN_SEGMENT:g} um at width {width} um")
    resistor = Resistor(name, role, width, round(round(length / grid) * grid, 6), segments)
    resistor.value = tables.resistance(resistor, NOMINAL)
    return resistor


def unit_side(tables, capacitance, corner=NOMINAL):
    """Side of a square MiM unit of the given capacitance: area·s² + perimeter·4s = C."""
    figures = tables.passives[corner]["capacitor"]
    a = figures["area_f_per_um2"]
    b = 4.0 * figures["perimeter_f_per_um"]
    return (-b + math.sqrt(b * b + 4.0 * a * capacitance)) / (2.0 * a)


class Sizing:
    def __init__(self, spec, kit, tables):
        self.spec = spec
        self.kit = kit
        self.tables = tables
        self.grid = kit.grid
        self.min_width = float(kit.tables["min_width"])
        self.lengths = sorted(float(value) for value in kit.tables["lengths"])
        self.longest = self.lengths[-1]
        # the PMOS bias family sets only comparator currents, so it is kept short to keep VBP quick
        self.pmos_length = self.lengths[-2]
        self.shortest = max(self.lengths[0], kit.min_length)
        self.vdd = spec.supply
        self.devices = {}
        self.resistors = {}
        self.levels = {}
        self.lines = {}
        self.silicon = {}

    def add(self, device):
        if device.length < self.kit.min_length - 1e-9:
            raise SizingError(f"{device.name}: L = {device.length} um is below {self.kit.min_length} um")
        self.devices[device.name] = device
        return device

    def table(self, kind, corner=NOMINAL):
        return self.tables.mos[kind, corner]

    def corners(self):
        return self.tables.names()

    def silicon_factor(self, corner):
        if corner not in self.silicon:
            self.silicon[corner] = self.tables.resistor_factor(corner) * self.tables.coefficient_factor(corner)
        return self.silicon[corner]

    def resistor(self, name, role, value, relative_sigma=None, step=1):
        """The narrowest of the kit's widths that gives segments of a fitted length and meets relative_sigma."""
        chosen = None
        for width in self.tables.resistor_widths():
            try:
                candidate = resistor_for(self.tables, name, role, value, self.grid, width, step)
            except SizingError:
                continue
            chosen = candidate
            if relative_sigma is None or self.tables.resistor_mismatch() / math.sqrt(chosen.area) <= relative_sigma:
                break
        if chosen is None:
            raise SizingError(f"{name}: no width of the kit's resistor gives {value:.0f} ohm in segments of "
                              f"{MIN_SEGMENT:g} um to {MAX_SEGMENT:g} um")
        self.resistors[name] = chosen
        return chosen

    def resistance(self, name, corner, silicon=False):
        value = self.tables.resistance(self.resistors[name], corner)
        return value * (self.tables.coefficient_factor(corner) if silicon else 1.0)

    def offset_targets(self, lowest_resistance, ramp_factor=1.0):
        allowance = budgets.offset_allowances(self.spec.offset_max)
        sigma = SIZING_SLACK * allowance["three_sigma_target_a"] / 3.0
        ir = self.spec.reference_current
        return {
            "sigma_a": sigma,
            "ramp": math.sqrt(self.shares["ramp"]) * sigma / ir / ramp_factor,
            "comparator_v": math.sqrt(self.shares["comparator"] / 2.0) * sigma * lowest_resistance,
            "copy": math.sqrt(self.shares["copy"] / 2.0) * sigma / ir,
            "resistor": math.sqrt(self.shares["resistor"] / 2.0) * sigma / ir,
            **allowance,
        }

    # THE FLOW
    def run(self, attempts=None):
        # the input pairs go into their own p-well on the common source only where the load needs it, and
        # the comparators take a larger share of the offset where their load on RAMP needs smaller pairs
        failures = []
        skipped = set()
        if attempts is None:
            attempts = [(cascode, gm_id, shares, body) for cascode in (True, False) for gm_id in MIRROR_GM_IDS
                        for shares in SHARE_SETS for body in ("VSS", "source")]
        for cascode, gm_id, shares, body in attempts:
            if (cascode, gm_id) in skipped:
                continue
            self.devices, self.resistors, self.levels, self.lines = {}, {}, {}, {}
            self.tail_cascode, self.mirror_gm_id, self.shares, self.body = cascode, gm_id, shares, body
            label = f"{'cascoded' if cascode else 'plain'} OTA tails, mirrors at gm/ID {gm_id:g}, " \
                    f"{'bulk' if body == 'VSS' else 'p-well'} pairs and " \
                    f"{shares['comparator']:g} of the variance in the comparators"
            try:
                self.size_top_resistor()
                self.size_copies()
                self.size_ramp_switch()
                self.size_front()
                self.size_steering()
                self.check_tail_ratio()
            except (SizingError, BudgetError, gmid.TableError) as error:
                failures.append(f"{label}: {error}")
                if isinstance(error, TailError):
                    skipped.add((cascode, gm_id))
                continue
            load = self.ramp_load()
            if load["worst_fraction"] <= RAMP_LOAD_LIMIT:
                break
            failures.append(f"{label}: ramp load budget, {load['worst_fraction'] * 100:.2f} % of C at "
                            f"{load['worst_corner']} (limit {RAMP_LOAD_LIMIT * 100:.0f} %)")
        else:
            raise SizingError(failures[-1] if len(set(f.split(": ", 1)[1] for f in failures)) == 1
                              else "no sizing meets every budget; last: " + failures[-1])
        self.lines["ramp_load"] = load
        self.instantiate_comparators()
        self.size_bias()
        self.size_logic()
        self.size_floor()
        self.check_headroom()
        self.check_offset()
        self.check_rearm()
        self.check_times()
        self.size_timer()
        self.size_supply_detector()
        self.size_release()
        self.check_leakage()
        self.check_release_and_rate()
        self.check_active_current()
        return self.record()

    def size_front(self):
        """Steering pairs, comparators, R1 and R2 until R settles, then C."""
        self.size_steering_pairs()
        resistance = None
        for _ in range(4):
            self.size_comparators(resistance)
            previous = resistance
            resistance = self.size_threshold_resistors()
            if previous is not None and abs(resistance - previous) < 1e-3 * resistance:
                break
        self.size_capacitor()

    # TOP RESISTOR
    def size_top_resistor(self):
        spec = self.spec
        current = spec.reference_current + spec.sense_current_min
        lowest = min(self.silicon_factor(corner) for corner in self.corners())
        value = REARM_MARGIN / current / lowest
        for _ in range(10):
            self.resistor("RT", "top", value)
            margin = min(self.resistance("RT", corner, silicon=True) for corner in self.corners()) * current
            if margin >= REARM_MARGIN:
                return
            value *= REARM_MARGIN / margin * (1.0 + 1e-4)
        raise SizingError("re-arm budget: RT does not reach its margin on the kit's resistor widths")

    # INPUT DIODES, COPIES AND CASCODES
    def size_copies(self):
        spec = self.spec
        ir = spec.reference_current
        nmos = self.table("nmos")
        a_vt = self.tables.mismatch_coefficient("nmos")
        ramp_factor = budgets.ramp_factor(self.resistors["RT"].value, self.first_resistance())
        targets = self.offset_targets(1.0, ramp_factor)
        target = targets["copy"]
        vds = self.vdd / 3.0

        # the two ramp sinks differ by the square root of 2 times one copy's mismatch
        unit_target = min(target, targets["ramp"] / math.sqrt(2.0))
        min_area = (self.mirror_gm_id * a_vt / unit_target) ** 2
        unit = stacked("MIR", "nmos", "input diode", "input", nmos, ir, min_area, self.min_width, self.grid,
                       self.longest, vds, gm_id=self.mirror_gm_id)
        self.add(unit)
        self.add(replace(unit, name="MSNK", role="mirror", block="ramp"))
        self.add(replace(unit, name="MSNKR", role="mirror", block="ramp reference"))
        self.add(replace(unit, name="MT1", role="mirror", block="ota1"))
        min_area = (self.mirror_gm_id * a_vt / target) ** 2

        # the Is side must meet its share at Is,min, where gm/ID is highest
        series = 1
        while True:
            diode = stacked("MIS", "nmos", "input diode", "input", nmos, spec.sense_current_max, min_area,
                            self.min_width, self.grid, self.longest, vds, series, gm_id=self.mirror_gm_id)
            sigma = gm_id_at(nmos, diode, spec.sense_current_min, vds) * a_vt / math.sqrt(diode.area)
            if sigma <= target:
                break
            series = diode.series + 1
            if series > MAX_SERIES:
                raise SizingError(f"offset budget: the Is copy mismatch is {sigma * 100:.2f} % at Is,min with "
                                  f"{diode.series} series devices (target {target * 100:.2f} %)")
        self.add(diode)
        self.add(replace(diode, name="MT2", role="mirror", block="ota2"))

        cascodes = [("MSNKC", "ramp", ir), ("MSNKRC", "ramp reference", ir)]
        if self.tail_cascode:
            cascodes += [("MT1C", "ota1", ir), ("MT2C", "ota2", spec.sense_current_max)]
        for name, block, current in cascodes:
            self.add(plain(name, "nmos", "cascode", block, nmos, current, CASCODE_GM_ID, CASCODE_LENGTH,
                           self.grid, self.min_width, vds))

        self.size_cascode_gate()

    def size_cascode_gate(self):
        """NC from a long diode fed by Ir, whose VGS tops the cascodes' by the copies' drain room.

        A diode instead of a resistor drop keeps NC free of the resistor's corner and temperature swing,
        which ngspice does not show on res_xhigh_po (review case T2).
        """
        ir = self.spec.reference_current
        vds = self.vdd / 3.0
        copies = ("MSNK", "MT1", "MT2") if self.tail_cascode else ("MSNK",)
        cascodes = [(name, self.devices[name].current) for name in ("MSNKC", "MT1C", "MT2C") if name in self.devices]
        if "MT2C" in self.devices:
            cascodes.append(("MT2C", self.spec.sense_current_min))
        needed = {}
        for corner in self.corners():
            table = self.table("nmos", corner)
            needed[corner] = max(at_bias(table, "VDSAT", self.devices[name], self.devices[name].current, vds)
                                 for name in copies) + SATURATION_MARGIN

        def drains(corner, gate):
            table = self.table("nmos", corner)
            top = max(table.vsb_axis)
            levels = {}
            for name, current in cascodes:
                drain = needed[corner]
                for _ in range(4):
                    drain = gate - bias_vgs(table, self.devices[name], current, vds, min(max(drain, 0.0), top))
                levels[name, current] = drain
            return levels

        best = None
        for gm_id in [value / 2.0 for value in range(4, 25)]:
            try:
                diode = stacked("MNCD", "nmos", "diode", "bias", self.table("nmos"), ir, 0.0, self.min_width,
                                self.grid, self.longest, vds, gm_id=gm_id)
                gates = {corner: bias_vgs(self.table("nmos", corner), diode, ir, vds) for corner in self.corners()}
                levels = {corner: drains(corner, gates[corner]) for corner in self.corners()}
            except gmid.TableError:
                continue
            low = min(min(values.values()) - needed[corner] for corner, values in levels.items())
            high = max(max(values.values()) - needed[corner] for corner, values in levels.items())
            if low >= 0 and (best is None or high < best[0]):
                best = (high, diode, gates, levels)
        if best is None:
            raise TailError("cascode gate budget: no diode fed by Ir keeps every copy out of triode at every corner")
        _, diode, gates, levels = best
        self.add(diode)
        self.levels["cascode_gate_v"] = gates
        self.levels["copy_vds_v"] = {corner: min(values.values()) for corner, values in levels.items()}
        self.levels["tail_compliance_v"] = {}
        for corner in self.corners():
            table = self.table("nmos", corner)
            if self.tail_cascode:
                compliance = 0.0
                for (name, current), drain in levels[corner].items():
                    if name in ("MT1C", "MT2C"):
                        vdsat = at_bias(table, "VDSAT", self.devices[name], current, vds, min(drain, max(table.vsb_axis)))
                        compliance = max(compliance, drain + vdsat + SATURATION_MARGIN)
            else:
                compliance = needed[corner]
            self.levels["tail_compliance_v"][corner] = compliance

    # RESET SWITCH
    def on_conductance(self, kind, length, corner):
        """Channel conductance per um of a switch with its gate at the rail and no drain voltage."""
        return self.table(kind, corner).value("GDS", length, self.vdd, 0.0, 0.0)

    def size_ramp_switch(self):
        worst = min(self.on_conductance("pmos", self.shortest, corner) for corner in self.corners())
        width = self.spec.reference_current / SWITCH_DROP / worst
        switch = fingered(Device("MRST", "pmos", "switch", "ramp", snap(width, self.grid), self.shortest,
                                 body="VDD"), self.grid)
        self.add(switch)
        self.add(replace(switch, name="MRSTR", block="ramp reference"))

    # COMPARATORS
    def comparator_floor(self, corner):
        """Lowest input common mode at which the first stage pair and its tail stay saturated."""
        table = self.table("nmos", corner)
        pair = self.comparator["input"]
        tail = self.comparator["tail"]
        vds = self.vdd / 2.0
        compliance = at_bias(table, "VDSAT", tail, tail.current, vds) + SATURATION_MARGIN
        vsb = 0.0 if self.body == "source" else compliance
        return bias_vgs(table, pair, pair.current, vds, vsb) + compliance

    def size_comparators(self, resistance):
        """One comparator as templates: the first stage pair with resistor loads, then a folded cascode."""
        ir = self.spec.reference_current
        nmos = self.table("nmos")
        pmos = self.table("pmos")
        a_n = self.tables.mismatch_coefficient("nmos")
        a_p = self.tables.mismatch_coefficient("pmos")
        if resistance is None:
            resistance = self.first_resistance()
        lowest = resistance * min(self.tables.resistor_factor(corner) for corner in self.corners())
        target = self.offset_targets(lowest)["comparator_v"]
        vds = self.vdd / 2.0
        tail_current = FIRST_TAIL * ir
        parts = {}

        # FIRST STAGE PAIR, at the highest gm/ID that still leaves its load a useful drop with the input at VDD
        area = (a_n / (math.sqrt(COMPARATOR_SHARES["input"]) * target)) ** 2
        if area > MAX_INPUT_AREA:
            raise SizingError(f"offset budget: the comparator input devices would need {area:.0f} um2 each "
                              f"(at most {MAX_INPUT_AREA:.0f} um2)")
        parts["tail"] = stacked("MCT", "nmos", "mirror", "comparator", nmos, tail_current, 0.0, self.min_width,
                                self.grid, self.longest, vds, gm_id=self.mirror_gm_id)
        self.comparator = parts
        # the load drop keeps the pair saturated with its input at VDD where the kit allows a useful gain,
        # otherwise with its input at the highest trip level plus the guard, and VDS above zero at VDD
        top_trip = max(self.thresholds_estimate(corner)[0] for corner in self.corners()) + COMMON_MODE_GUARD
        candidates = []
        for target_gm_id in [INPUT_GM_ID - step for step in range(0, int(INPUT_GM_ID - MIN_INPUT_GM_ID) + 1)]:
            try:
                pair = self.input_pair(nmos, target_gm_id, area, tail_current, vds)
                parts["input"] = pair
                gm_id = gm_id_at(nmos, pair, pair.current, vds)
                at_top = min(self.first_stage_room(corner, pair, self.vdd) for corner in self.corners())
                at_trip = min(self.first_stage_room(corner, pair, top_trip) for corner in self.corners())
                conducting = min(self.first_stage_room(corner, pair, self.vdd, saturated=False)
                                 for corner in self.corners())
            except gmid.TableError:
                continue
            candidates.append((pair, gm_id, at_top, min(at_trip, conducting)))
        chosen = None
        for pair, gm_id, at_top, _ in candidates:
            if at_top * gm_id >= MIN_FIRST_GAIN:
                chosen, drop, self.saturated_to = pair, at_top, "VDD"
                break
        if chosen is None:
            usable = [(gm_id * room, pair, room) for pair, gm_id, _, room in candidates]
            usable = [entry for entry in usable if entry[0] >= LOWEST_FIRST_GAIN]
            if not usable:
                raise SizingError(f"comparator headroom: no input gm/ID leaves the first stage a gain of "
                                  f"{LOWEST_FIRST_GAIN:g} below the highest trip level")
            _, chosen, drop = max(usable, key=lambda entry: entry[0])
            self.saturated_to = "the highest trip level plus the guard; at VDD the pair only conducts"
        parts["input"] = chosen
        pair = chosen
        gm_id = gm_id_at(nmos, pair, pair.current, vds)
        load_sigma = math.sqrt(COMPARATOR_SHARES["load"]) * target * gm_id / math.sqrt(2.0)
        self.load = self.resistor("RL", "comparator load", drop / pair.current, load_sigma, MATCHED_SEGMENTS)
        del self.resistors["RL"]
        gain = gm_id * pair.current * self.load.value

        # SECOND STAGE, a folded cascode whose offset is divided by the first stage gain
        second_tail = SECOND_TAIL * ir
        source = SECOND_SOURCE * ir
        fold = source - second_tail / 2.0
        share = math.sqrt(COMPARATOR_SHARES["second"] / 3.0) * target * gain
        fold_pair = plain("MCF", "nmos", "pair", "comparator", nmos, second_tail / 2.0, FOLDED_GM_ID,
                          CASCODE_LENGTH, self.grid, self.min_width, vds)
        fold_pair = self.raise_area(fold_pair, (a_n / share) ** 2)
        gm_fold = gm_id_at(nmos, fold_pair, fold_pair.current, vds) * fold_pair.current
        sources = stacked("MCP", "pmos", "mirror", "comparator", pmos, source, 0.0, self.min_width, self.grid,
                          self.pmos_length, vds, gm_id=self.mirror_gm_id)
        ratio = gm_id_at(pmos, sources, source, vds) * source / gm_fold
        sources = stacked("MCP", "pmos", "mirror", "comparator", pmos, source,
                          SOURCE_AREA * (a_p * ratio / share) ** 2, self.min_width, self.grid, self.pmos_length, vds,
                          gm_id=self.mirror_gm_id)
        mirror = stacked("MCN", "nmos", "mirror", "comparator", nmos, fold, 0.0, self.min_width, self.grid,
                         self.longest, vds, gm_id=self.mirror_gm_id)
        ratio = gm_id_at(nmos, mirror, fold, vds) * fold / gm_fold
        mirror = stacked("MCN", "nmos", "mirror", "comparator", nmos, fold, (a_n * ratio / share) ** 2,
                         self.min_width, self.grid, self.longest, vds, gm_id=self.mirror_gm_id)
        parts["fold"] = fold_pair
        parts["source"] = replace(sources, body="VDDP")
        parts["mirror"] = mirror
        parts["fold_tail"] = stacked("MCTF", "nmos", "mirror", "comparator", nmos, second_tail, 0.0,
                                     self.min_width, self.grid, self.longest, vds, gm_id=self.mirror_gm_id)
        parts["cascode"] = replace(plain("MCC", "pmos", "cascode", "comparator", pmos, fold, CASCODE_GM_ID,
                                         CASCODE_LENGTH, self.grid, self.min_width, vds), body="VDDP")
        # each tail copy is cut at its drain, so that in power-down it sits at VDS = 0 like every other copy
        # on IR; cut at a shared source, that node floated to where leakage left it, and the copies' charge
        # with it
        parts["switch"] = self.switch("MCS", "nmos", "comparator", tail_current)
        parts["fold_switch"] = self.switch("MCSF", "nmos", "comparator", second_tail)
        parts["pull_down"] = replace(self.switch("MCOPD", "nmos", "comparator", 1e-9), role="pull-down")

    def first_stage_room(self, corner, pair, level, saturated=True):
        """Load drop, at nominal R, that keeps the pair saturated (or only conducting forward) at level."""
        table = self.table("nmos", corner)
        vds = self.vdd / 2.0
        vsb = self.source_bias(corner, level, pair.current)
        vgs = bias_vgs(table, pair, pair.current, vds, vsb)
        vdsat = at_bias(table, "VDSAT", pair, pair.current, vds, vsb) if saturated else 0.0
        room = self.vdd - level + vgs - vdsat - SATURATION_MARGIN
        return room / self.silicon_factor(corner)

    def thresholds_estimate(self, corner):
        """TH1 and the lowest TH2 before R1 is drawn, from the resistance the headroom allows."""
        if "R1" in self.resistors:
            return self.thresholds(corner)
        spec = self.spec
        resistance = self.first_resistance() * self.silicon_factor(corner)
        top = budgets.top_node(self.vdd, self.resistance("RT", corner, True), spec.reference_current,
                               spec.sense_current_max)
        return top - resistance * spec.reference_current, top - resistance * spec.sense_current_max

    def input_pair(self, table, gm_id, area, tail_current, vds):
        """The shortest table length at which the pair at gm_id reaches area, widened to it."""
        for length in self.lengths:
            width = tail_current / 2.0 / table.id_w(gm_id, length, vds)
            if width * length >= area:
                break
        width = max(width, area / length)
        return fingered(Device("MCI", "nmos", "input pair", "comparator", snap(width, self.grid), length,
                               current=tail_current / 2.0, target_gm_id=gm_id,
                               body="VSS" if self.body == "VSS" else "TAIL"), self.grid, pairs=True)

    def instantiate_comparators(self):
        names = {"input": "I", "tail": "T", "switch": "S", "fold": "F", "fold_tail": "TF", "fold_switch": "SF",
                 "source": "P", "cascode": "C", "mirror": "N", "pull_down": "OPD"}
        paired = ("input", "fold", "source", "cascode", "mirror")
        for k in (1, 2):
            for part, letter in names.items():
                device = self.comparator[part]
                if device.body == "TAIL":
                    device = replace(device, body=f"C{k}TAIL")
                sides = ("A", "B") if part in paired else ("",)
                for side in sides:
                    self.add(replace(device, name=f"MC{k}{letter}{side}", block=f"comparator{k}"))
            for side in ("A", "B"):
                self.resistors[f"RL{k}{side}"] = replace(self.load, name=f"RL{k}{side}")

    def raise_area(self, device, area):
        """Scale a device up to area at about its W/L, on the table's lengths and in series past the longest."""
        if device.area >= area:
            return device
        ratio = device.effective_width / device.length
        length = math.sqrt(area / ratio)
        series = max(1, math.ceil(length / self.longest - 1e-9))
        chosen = next((value for value in self.lengths if value >= length / series - 1e-9), self.longest)
        width = area / (chosen * series)
        return fingered(replace(device, fingers=1, series=series, length=chosen, width=snap(width, self.grid)),
                        self.grid)

    def switch(self, name, kind, block, current):
        """A cut switch whose drop at current stays under SUPPLY_SWITCH_DROP at every corner."""
        worst = min(self.on_conductance(kind, self.shortest, corner) for corner in self.corners())
        width = max(current / SUPPLY_SWITCH_DROP / worst, self.min_width)
        return fingered(Device(name, kind, "switch", block, snap(width, self.grid), self.shortest,
                               body="VSS" if kind == "nmos" else "VDD"), self.grid)

    def comparator_offset(self, corner):
        """Input-referred sigma of one comparator in V, with its terms."""
        table_n = self.table("nmos", corner)
        table_p = self.table("pmos", corner)
        a_n = self.tables.mismatch_coefficient("nmos", corner)
        a_p = self.tables.mismatch_coefficient("pmos", corner)
        parts = self.comparator
        vds = self.vdd / 2.0
        pair = parts["input"]
        gm_id = gm_id_at(table_n, pair, pair.current, vds)
        gain = gm_id * pair.current * self.tables.resistance(self.load, corner)
        fold, sources, mirror = parts["fold"], parts["source"], parts["mirror"]
        gm_fold = gm_id_at(table_n, fold, fold.current, vds) * fold.current
        gm_sources = gm_id_at(table_p, sources, sources.current, vds) * sources.current
        gm_mirror = gm_id_at(table_n, mirror, mirror.current, vds) * mirror.current
        terms = {
            "input_v": a_n / math.sqrt(pair.area),
            "load_v": math.sqrt(2.0) * self.tables.resistor_mismatch(corner) / math.sqrt(self.load.area) / gm_id,
            "second_pair_v": a_n / math.sqrt(fold.area) / gain,
            "second_sources_v": a_p / math.sqrt(sources.area) * gm_sources / gm_fold / gain,
            "second_mirror_v": a_n / math.sqrt(mirror.area) * gm_mirror / gm_fold / gain,
        }
        return {"sigma_v": math.sqrt(sum(value * value for value in terms.values())), "first_stage_gain": gain,
                "input_gm_id": gm_id, **terms}

    # THRESHOLD RESISTORS
    def first_resistance(self):
        """R before the comparators are sized, from a floor at the input gm/ID and the middle table length."""
        spec = self.spec
        values = []
        for corner in self.corners():
            table = self.table("nmos", corner)
            length = self.lengths[len(self.lengths) // 2]
            gm_id = min(INPUT_GM_ID, 0.95 * table.max_gm_id(length, self.vdd / 2.0))
            floor = table.vgs(gm_id, length, self.vdd / 2.0, 0.0) + 0.15
            values.append(budgets.largest_resistance(
                self.vdd, self.resistance("RT", corner, silicon=True), spec.reference_current,
                spec.sense_current_max, floor, self.silicon_factor(corner), COMMON_MODE_GUARD))
        return min(values)

    def steering_floor(self, corner):
        """Lowest threshold at which the OTA pair at Is,max stays saturated above its tail's compliance."""
        table = self.table("nmos", corner)
        compliance = self.levels["tail_compliance_v"][corner]
        device = self.devices["MO2A"]
        top = max(table.vsb_axis)
        vdsat = at_bias(table, "VDSAT", device, device.current, self.vdd / 2.0, min(compliance, top))
        for _ in range(3):
            vdsat = at_bias(table, "VDSAT", device, device.current, self.vdd / 2.0,
                            min(compliance + vdsat + SATURATION_MARGIN, top))
        return compliance + vdsat + SATURATION_MARGIN + DRIVE_WINDOW

    def size_threshold_resistors(self):
        spec = self.spec
        limits = {}
        for corner in self.corners():
            try:
                floor = max(self.comparator_floor(corner), self.steering_floor(corner) - COMMON_MODE_GUARD)
                limits[corner] = budgets.largest_resistance(
                    self.vdd, self.resistance("RT", corner, silicon=True), spec.reference_current,
                    spec.sense_current_max, floor, self.silicon_factor(corner), COMMON_MODE_GUARD)
            except BudgetError as error:
                raise SizingError(f"headroom budget at {corner}: {error}") from None
        corner, largest = budgets.worst(limits, min)
        lowest_factor = min(self.tables.resistor_factor(name) for name in self.corners())
        target = self.offset_targets(largest * lowest_factor)["resistor"]
        value = largest
        for _ in range(20):
            resistor = self.resistor("R1", "threshold", value, target, MATCHED_SEGMENTS)
            if resistor.value <= largest:
                break
            value *= 1.0 - 1e-3
        self.resistors["R2"] = replace(resistor, name="R2")
        self.levels["resistance_limit_ohm"] = limits
        self.threshold_resistance = resistor.value
        return resistor.value

    # RAMP CAPACITOR
    def size_capacitor(self):
        spec = self.spec
        capacitance = spec.gain * spec.reference_current / self.threshold_resistance
        side_limit = self.tables.unit_capacitance(MAX_MIM_SIDE, NOMINAL)
        columns = max(1, math.ceil(math.sqrt(capacitance / side_limit) - 1e-9))
        side = unit_side(self.tables, capacitance / columns ** 2)
        side = round(round(side / (2 * self.grid)) * 2 * self.grid, 6)
        self.capacitor = {"rows": columns, "columns": columns, "unit_side_um": side, "units": columns ** 2}
        self.capacitance = columns ** 2 * self.tables.unit_capacitance(side, NOMINAL)

    def capacitance_at(self, corner):
        return self.capacitor["units"] * self.tables.unit_capacitance(self.capacitor["unit_side_um"], corner)

    # RAMP LOAD (review finding R7)
    def source_bias(self, corner, level, current):
        """VSB of the first stage pair at an input level, zero with the body on the common source."""
        if self.body == "source":
            return 0.0
        table = self.table("nmos", corner)
        vsb = 0.0
        for _ in range(4):
            vsb = min(max(level - bias_vgs(table, self.comparator["input"], current, self.vdd / 2.0, vsb), 0.0),
                      max(table.vsb_axis))
        return vsb

    def approach(self, corner, level):
        """Load of an armed comparator on its ramp as the tail moves over to the ramp side, in (V, F) points.

        The source follows the ramp by the ramp side's share of the pair's gm, so the bootstrapped part
        of the gate capacitance counts by one minus that share.
        """
        table = self.table("nmos", corner)
        pair = self.comparator["input"]
        on_source = self.body == "source"
        vds = self.vdd / 2.0
        tail = FIRST_TAIL * self.spec.reference_current
        vsb = self.source_bias(corner, level, tail / 2.0)
        points = []
        for step in range(51):
            share = 0.5 + 0.49 * step / 50.0
            ramp_side, other = tail * share, tail * (1.0 - share)
            gm_ramp = scaled(table, "GM", pair, ramp_side, vds, vsb)
            gm_other = scaled(table, "GM", pair, other, vds, vsb)
            body = 0.0 if on_source else scaled(table, "GMB", pair, ramp_side, vds, vsb)
            follow = gm_ramp / (gm_ramp + gm_other + body)
            load = budgets.gate_load(scaled(table, "CGS", pair, ramp_side, vds, vsb),
                                     scaled(table, "CGD", pair, ramp_side, vds, vsb),
                                     scaled(table, "CGB", pair, ramp_side, vds, vsb), follow, on_source)
            difference = bias_vgs(table, pair, ramp_side, vds, vsb) - bias_vgs(table, pair, other, vds, vsb)
            points.append((difference, load))
        far = points[-1][1]
        extra = sum((v1 - v0) * ((c0 + c1) / 2.0 - far) for (v0, c0), (v1, c1) in zip(points, points[1:]))
        return far, extra

    def ramp_load(self):
        """Device capacitance on RAMP between the two trips, where it adds to C in dt (review case S1).

        Each comparator has its own ramp, so only the far load of the second comparator over the
        thresholds' span stays in dt. The charge drawn as a ramp closes in on its threshold delays both
        trips alike and cancels, but for its change with the input level, which counts in the mean offset.
        """
        fractions, details = {}, {}
        for corner in self.corners():
            first, lowest = self.thresholds(corner, silicon=False)
            far_first, charge_first = self.approach(corner, first)
            far_low, charge_low = self.approach(corner, lowest)
            far = max(far_first, far_low)
            details[corner] = {"far_f": far, "charge_difference_c": charge_low - charge_first,
                               "approach_charge_c": charge_first}
            fractions[corner] = far / self.capacitance_at(corner)
        corner, worst = budgets.worst(fractions, max)
        difference = {name: abs(entry["charge_difference_c"]) for name, entry in details.items()}
        charge_corner, charge = budgets.worst(difference, max)
        approach_corner, approach = budgets.worst({name: entry["approach_charge_c"] for name, entry in details.items()},
                                                  max)
        return {"worst_corner": corner, "worst_fraction": worst, "worst_percent": 100.0 * worst,
                "armed_far_f": details[corner]["far_f"],
                "approach_charge_fc": approach * 1e15, "approach_charge_corner": approach_corner,
                "approach_charge_difference_fc": charge * 1e15, "approach_charge_difference_c": charge,
                "approach_charge_difference_corner": charge_corner,
                "input_body": self.body, "limit_percent": 100.0 * RAMP_LOAD_LIMIT,
                "note": "gate load of the RAMP-side input device of the second comparator, far from its trip; drain "
                        "junctions of the reset switch and the sink cascode are not included"}

    # OTA STEERING PAIRS AND THEIR GATE DRIVE
    def thresholds(self, corner, silicon=True):
        """TH1 and the lowest TH2 at a corner, with the card's coefficient for silicon."""
        spec = self.spec
        top = budgets.top_node(self.vdd, self.resistance("RT", corner, silicon), spec.reference_current,
                               spec.sense_current_max)
        resistance = self.resistance("R1", corner, silicon)
        return top - resistance * spec.reference_current, top - resistance * spec.sense_current_max

    def size_steering_pairs(self):
        spec = self.spec
        nmos = self.table("nmos")
        for k, current in ((1, spec.reference_current), (2, spec.sense_current_max)):
            device = plain(f"MO{k}A", "nmos", "pair", f"ota{k}", nmos, current, STEERING_GM_ID, STEERING_LENGTH,
                           self.grid, self.min_width, self.vdd / 2.0)
            self.add(device)
            self.add(replace(device, name=f"MO{k}B"))

    def size_steering(self):
        spec = self.spec
        nmos = self.table("nmos")
        vds = self.vdd / 2.0

        # window of the high gate level: the tail below stays in compliance, the pair stays saturated
        windows = {}
        for corner in self.corners():
            table = self.table("nmos", corner)
            top = max(table.vsb_axis)
            low, high = -math.inf, math.inf
            for k, threshold in zip((1, 2), self.thresholds(corner)):
                device = self.devices[f"MO{k}A"]
                current = device.current
                source = self.levels["tail_compliance_v"][corner]
                vgs = bias_vgs(table, device, current, vds, min(source, top))
                low = max(low, source + vgs)
                # past the table's last VSB the body effect is read low, which lowers the bound
                top_source = threshold - SATURATION_MARGIN
                for _ in range(4):
                    vdsat = at_bias(table, "VDSAT", device, current, vds, min(max(top_source, 0.0), top))
                    top_source = threshold - vdsat - SATURATION_MARGIN
                high = min(high, top_source + bias_vgs(table, device, current, vds, min(max(top_source, 0.0), top)))
            windows[corner] = (low, high)
            if high <= low:
                raise TailError(f"OTA drive budget at {corner}: no gate level keeps the tails in compliance "
                                  f"and the pairs saturated ({low:.3f} V to {high:.3f} V)")

        # the level generator fed by Ir that stays farthest inside every window: two stacked diodes, one
        # diode on a resistor, or a resistor alone, each at the size that centres it best
        ir = spec.reference_current
        candidates = []
        for gm_id in [value / 2.0 for value in range(6, 49)]:
            try:
                diode = plain("MGHA", "nmos", "diode", "bias", nmos, ir, gm_id, CASCODE_LENGTH, self.grid,
                              self.min_width, vds)
                single, double = {}, {}
                for corner in windows:
                    table = self.table("nmos", corner)
                    first = bias_vgs(table, diode, ir, vds)
                    single[corner] = first
                    double[corner] = first + bias_vgs(table, diode, ir, vds, min(first, max(table.vsb_axis)))
            except gmid.TableError:
                continue
            candidates.append(("stack", [diode, replace(diode, name="MGHB")], 0.0, double))
            candidates.append(("diode", [diode], None, single))
        candidates.append(("resistor", [], None, {corner: 0.0 for corner in windows}))

        best = None
        for form, devices, drop, base in candidates:
            drops = [0.0] if drop is not None else [step * 0.005 for step in range(int(self.vdd / 0.005))]
            for value in drops:
                levels = {}
                for corner, (low, high) in windows.items():
                    level = base[corner] + value * self.silicon_factor(corner)
                    levels[corner] = (level, min(level - low, high - level))
                margin = min(entry[1] for entry in levels.values())
                if best is None or margin > best[0]:
                    best = (margin, form, devices, value, levels)
        margin, form, devices, drop, levels = best
        self.levels["drive_window_v"] = {corner: list(window) for corner, window in windows.items()}
        if margin <= 0:
            raise TailError("OTA drive budget: no level generator fed by Ir stays inside the window at every corner")
        for device in devices:
            self.add(device)
        if drop > 0:
            self.resistor("RGH", "bias", drop / ir)
        self.levels["drive_level_v"] = {corner: value[0] for corner, value in levels.items()}
        self.lines["ota_drive"] = {"generator": form, "worst_margin_v": margin,
                                   "worst_corner": budgets.worst({name: value[1] for name, value in levels.items()},
                                                                 min)[0]}

    # TAIL RATIO OVER THE RANGE (review case T1)
    def tail_drain(self, corner, current):
        """Drain level of the Is tail copy at current: below its cascode, or below its steering pair."""
        table = self.table("nmos", corner)
        top = max(table.vsb_axis)
        vds = self.vdd / 3.0
        if self.tail_cascode:
            gate, device = self.levels["cascode_gate_v"][corner], self.devices["MT2C"]
        else:
            gate, device = self.levels["drive_level_v"][corner], self.devices["MO2A"]
        drain = self.levels["copy_vds_v"].get(corner, 0.3)
        for _ in range(4):
            drain = gate - bias_vgs(table, device, current, vds, min(max(drain, 0.0), top))
        return drain

    def check_tail_ratio(self):
        """INL that the Is tail copy adds where its drain and its diode's drain move apart with Is.

        The ratio is read from the table of one device at the table length, with the drain difference
        split over the series stack, which behaves like one device of the stack's whole length.
        """
        spec = self.spec
        copy = self.devices["MT2"]
        points = [spec.sense_current_min + k * spec.full_scale / 10.0 for k in range(11)]
        lines = {}
        for corner in self.corners():
            table = self.table("nmos", corner)
            errors = []
            for current in points:
                gate = bias_vgs(table, copy, current, self.vdd / 3.0)
                drain = self.tail_drain(corner, current)
                if drain <= 0:
                    raise TailError(f"tail ratio budget at {corner}: the Is tail copy has no drain room")
                shift = (drain - gate) / copy.series
                errors.append(table.value("ID", copy.length, gate, gate + shift) / table.value("ID", copy.length, gate, gate) - 1.0)
            outputs = [(1.0 + error) * current for error, current in zip(errors, points)]
            count = len(points)
            mean_x = sum(points) / count
            mean_y = sum(outputs) / count
            slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(points, outputs)) / \
                sum((x - mean_x) ** 2 for x in points)
            residual = max(abs(y - (mean_y + slope * (x - mean_x))) for x, y in zip(points, outputs))
            lines[corner] = {"inl_pct_fs": 100.0 * residual / spec.full_scale,
                             "ratio_change_pct": 100.0 * (max(errors) - min(errors)),
                             "gain_change_pct": 100.0 * (slope - 1.0)}
        corner, worst = budgets.worst({name: entry["inl_pct_fs"] for name, entry in lines.items()}, max)
        self.lines["tail_ratio"] = {"worst_corner": corner, "inl_pct_fs": worst, "limit_pct_fs": TAIL_INL_LIMIT,
                                    "tails": "cascoded" if self.tail_cascode else "plain", "corners": lines}
        if worst > TAIL_INL_LIMIT:
            raise TailError(f"tail ratio budget at {corner}: the Is tail copy adds {worst:.3f} % FS of INL "
                              f"(at most {TAIL_INL_LIMIT:g} %)")

    # BIAS
    def size_bias(self):
        spec = self.spec
        ir = spec.reference_current
        nmos = self.table("nmos")
        pmos = self.table("pmos")
        vds = self.vdd / 2.0

        # bias copies of Ir need no matching, and small gates keep the Ir gate line quick
        bias_copy = stacked("MBN", "nmos", "mirror", "bias", nmos, ir, 0.0, self.min_width, self.grid, self.longest,
                            vds, gm_id=self.mirror_gm_id)
        self.add(bias_copy)
        diode = stacked("MBP", "pmos", "diode", "bias", pmos, ir, 0.0, self.min_width, self.grid, self.pmos_length,
                        vds, gm_id=self.mirror_gm_id)
        self.add(replace(diode, body="VDDP"))
        for name in ("MBPNC", "MBPGH"):
            self.add(replace(diode, name=name, role="mirror", body="VDDP"))

        # each comparator's sources hang on a diode of their own, fed by a copy with its whole drain room:
        # on the shared VBP one comparator's trip slowed the other's, and MBN below RBC runs short of Ir.
        # Their mismatch moves both sources of one comparator and so its delay, which at the plain bias
        # size widened the offset spread to 0.66 % FS at fs_cold, so each takes half the gate area that a source's
        # offset share asks
        area = self.devices["MC1PA"].area / (2.0 * SOURCE_AREA)
        own_diode = stacked("MCBP", "pmos", "diode", "comparator bias", pmos, ir, area, self.min_width, self.grid,
                            self.pmos_length, vds, gm_id=self.mirror_gm_id)
        own_copy = stacked("MCBN", "nmos", "mirror", "comparator bias", nmos, ir, area, self.min_width, self.grid,
                           self.longest, vds, gm_id=self.mirror_gm_id)
        for k in (1, 2):
            self.add(replace(own_diode, name=f"MC{k}BP", body="VDDP"))
            self.add(replace(own_copy, name=f"MC{k}BN"))
            self.add(self.switch(f"MC{k}BS", "nmos", "comparator bias", ir))
        lowest = min(self.silicon_factor(corner) for corner in self.corners())

        # RBC sets the PMOS cascode gate below VBP by the drain room of the sources
        sources = self.devices["MC1PA"]
        room = max(at_bias(self.table("pmos", corner), "VDSAT", sources, sources.current, vds)
                   for corner in self.corners()) + SATURATION_MARGIN
        self.resistor("RBC", "bias", room / (ir * lowest))

        pmos_current = ir * (5.0 + 2.0 * 2.0 * SECOND_SOURCE)
        self.add(self.switch("MPSW", "pmos", "bias", pmos_current))
        self.add(self.switch("MBNS", "nmos", "bias", ir))
        self.add(replace(self.switch("MNCPD", "nmos", "bias", ir), role="pull-down"))
        self.add(replace(self.switch("MVDDPPD", "nmos", "bias", ir), role="pull-down"))
        self.add(replace(self.switch("MVGHPD", "nmos", "bias", 1e-9), role="pull-down"))

        # during the reset an extra copy of Ir pulls VT down by RT·Ir, which doubles the re-arm margin at Is = 0.
        # The copy runs all the time and is steered to VDD outside the reset, because a copy that is cut and
        # restarted every conversion moves the shared Ir gate line by its channel charge
        self.add(replace(bias_copy, name="MTB", block="reset boost"))
        self.add(self.switch("MTBS", "nmos", "reset boost", ir))
        self.add(self.switch("MTBD", "nmos", "reset boost", ir))

    # LOGIC
    def size_logic(self):
        for kind, factor in (("nmos", 1.0), ("pmos", 2.0)):
            self.add(Device(f"LOGIC_{kind.upper()}", kind, "logic", "logic", snap(self.min_width * factor, self.grid),
                            self.shortest, body="VSS" if kind == "nmos" else "VDD"))

    # HEADROOM (review finding R3)
    def check_headroom(self):
        spec = self.spec
        lines = {}
        for corner in self.corners():
            floor = self.comparator_floor(corner)
            entry = {"floor_v": floor}
            for label, silicon in (("simulated", False), ("silicon", True)):
                _, lowest = self.thresholds(corner, silicon)
                entry[f"lowest_threshold_{label}_v"] = lowest
                entry[f"margin_{label}_v"] = lowest - COMMON_MODE_GUARD - floor
            lines[corner] = entry
        margins = {corner: entry["margin_silicon_v"] for corner, entry in lines.items()}
        corner, worst = budgets.worst(margins, min)
        cold = budgets.coldest({name: self.tables.corner(name).temp for name in self.corners()},
                               {name: self.silicon_factor(name) for name in self.corners()})
        self.lines["headroom"] = {
            "worst_corner": corner, "worst_margin_v": worst, "guard_v": COMMON_MODE_GUARD,
            "cold_corner": cold, "cold": lines[cold],
            "coefficient_factor_cold": self.tables.coefficient_factor(cold), "corners": lines,
        }
        if worst < -1e-6:
            raise SizingError(f"headroom budget at {corner}: the lowest threshold is {-worst * 1e3:.1f} mV "
                              "below the comparator floor plus its guard")

    # OFFSET (review finding R2)
    def check_offset(self):
        spec = self.spec
        ir = spec.reference_current
        corner, _ = budgets.worst({name: self.resistance("R1", name) for name in self.corners()}, min)
        lowest = self.resistance("R1", corner)
        a_vt = self.tables.mismatch_coefficient("nmos", corner)
        a_r = self.tables.resistor_mismatch(corner)
        table = self.table("nmos", corner)
        vds = self.vdd / 3.0
        unit, diode = self.devices["MIR"], self.devices["MIS"]
        copy_sigmas = (gm_id_at(table, unit, ir, vds) * a_vt / math.sqrt(unit.area),
                       gm_id_at(table, diode, spec.sense_current_min, vds) * a_vt / math.sqrt(diode.area))
        ramp_sigma = math.sqrt(2.0) * copy_sigmas[0]
        factor = budgets.ramp_factor(self.resistance("RT", corner), lowest)
        resistor_sigma = a_r / math.sqrt(self.resistors["R1"].area)
        comparator = self.comparator_offset(corner)
        allowance = budgets.offset_allowances(spec.offset_max)

        # half the mean goes to the trip delay difference, the rest must hold the approach charge difference
        delay_allowance = allowance["mean_a"] / 2.0 * spec.gain
        charge = self.lines["ramp_load"]["approach_charge_difference_c"]
        line = budgets.offset(ir, lowest, (comparator["sigma_v"],) * 2, copy_sigmas, (resistor_sigma,) * 2,
                              ramp_sigma, factor, delay_allowance, spec.gain, charge)
        self.lines["offset"] = {
            "corner": corner, "lowest_resistance_ohm": lowest,
            "comparator_sigma_mv": comparator["sigma_v"] * 1e3,
            "comparator_terms_mv": {key[:-2]: value * 1e3 for key, value in comparator.items() if key.endswith("_v")},
            "copy_sigma_pct": [value * 100 for value in copy_sigmas],
            "ramp_sigma_pct": ramp_sigma * 100, "ramp_factor": factor,
            "resistor_sigma_pct": resistor_sigma * 100,
            "trip_delay_allowance_ns": delay_allowance * 1e9,
            "approach_charge_difference_fc": charge * 1e15,
            "mirror_sigma_na": line["mirror_sigma_a"] * 1e9, "ramp_sigma_na": line["ramp_sigma_a"] * 1e9,
            "comparator_sigma_na": line["comparator_sigma_a"] * 1e9,
            "mean_na": line["mean_a"] * 1e9, "sigma_na": line["sigma_a"] * 1e9,
            "three_sigma_na": line["three_sigma_a"] * 1e9, "worst_na": line["worst_a"] * 1e9,
            "limit_na": spec.offset_max * 1e9, "mean_allowance_na": allowance["mean_a"] * 1e9,
            "three_sigma_share_na": allowance["three_sigma_share_a"] * 1e9,
            "three_sigma_target_na": allowance["three_sigma_target_a"] * 1e9,
            "note": "the MiM mismatch of the two ramps is not included; the tables hold no MiM pairs",
        }
        if line["three_sigma_a"] > allowance["three_sigma_target_a"] * (1 + 1e-9):
            raise SizingError(f"offset budget: 3 sigma is {line['three_sigma_a'] * 1e9:.1f} nA at {corner}, "
                              f"over the {allowance['three_sigma_target_a'] * 1e9:.1f} nA target")
        if line["mean_a"] > allowance["mean_a"] * (1 + 1e-9):
            raise SizingError(f"offset budget: the mean is {line['mean_a'] * 1e9:.1f} nA, over its "
                              f"{allowance['mean_a'] * 1e9:.1f} nA allowance")

    # RE-ARM (review case Q5)
    def check_rearm(self):
        spec = self.spec
        ir = spec.reference_current
        lines = {}
        for corner in self.corners():
            top = self.resistance("RT", corner, silicon=True)
            switch = self.devices["MRST"]
            drop = ir / (self.on_conductance("pmos", switch.length, corner) * switch.total_width)
            three_sigma = 3.0 * self.comparator_offset(corner)["sigma_v"]
            pair = self.comparator["input"]
            table = self.table("nmos", corner)
            vsb = self.source_bias(corner, self.vdd, pair.current)
            vds_at_top = bias_vgs(table, pair, pair.current, self.vdd / 2.0, vsb) \
                - self.tables.resistance(self.load, corner) * self.tables.coefficient_factor(corner) * pair.current
            lines[corner] = {
                "margin_at_is_min_v": budgets.rearm_margin(top, ir, spec.sense_current_min),
                "margin_at_zero_v": budgets.rearm_margin(top, 2.0 * ir, 0.0) - drop - three_sigma,
                "switch_drop_v": drop, "comparator_three_sigma_v": three_sigma,
                "first_stage_vds_at_vdd_v": vds_at_top,
            }
        corner, worst = budgets.worst({name: entry["margin_at_zero_v"] for name, entry in lines.items()}, min)
        low, at_min = budgets.worst({name: entry["margin_at_is_min_v"] for name, entry in lines.items()}, min)
        self.lines["rearm"] = {"worst_corner_at_zero": corner, "worst_margin_at_zero_v": worst,
                               "worst_corner_at_is_min": low, "worst_margin_at_is_min_v": at_min,
                               "required_at_is_min_v": REARM_MARGIN,
                               "note": "the margins count the reset boost, which adds RT·Ir while RESET is high "
                                       "and PD is low; the margin at Is,min is the one without it",
                               "corners": lines}
        if at_min < REARM_MARGIN * (1 - 1e-6):
            raise SizingError(f"re-arm budget at {low}: {at_min * 1e3:.1f} mV at Is,min")
        if worst <= 0:
            raise SizingError(f"re-arm budget at {corner}: no margin left at Is = 0 ({worst * 1e3:.2f} mV)")

    # POWER-DOWN LEAKAGE
    def check_leakage(self):
        spec = self.spec
        hottest = max(self.tables.corner(name).temp for name in self.corners())
        values = {}
        for corner in self.corners():
            if self.tables.corner(corner).temp < hottest:
                continue
            pairs = []
            for device in self.cut_devices():
                count = LOGIC_GATES / 2 if device.role == "logic" else 1
                density = self.table(device.kind, corner).value("ID", device.length, 0.0, self.vdd, 0.0)
                pairs.append((device.total_width * count, abs(density)))
            values[corner] = budgets.leakage(pairs)
        corner, worst = budgets.worst(values, max)
        self.lines["powerdown_leakage"] = {
            "temperature_c": hottest, "worst_corner": corner, "leakage_na": worst * 1e9,
            "limit_na": spec.powerdown_current_max * 1e9,
            "corners_na": {name: value * 1e9 for name, value in values.items()},
            "counted": [device.name for device in self.cut_devices()],
            "note": f"the device that blocks each supply path in power-down, with VDD across it and its gate off; "
                    f"logic as {LOGIC_GATES} gates, half with an NMOS and half with a PMOS off; junction leakage is not included",
        }
        if worst > spec.powerdown_current_max:
            raise SizingError(f"power-down budget at {corner}: {worst * 1e9:.1f} nA of leakage")

    def cut_devices(self):
        """The device that blocks each path from VDD to VSS while PD is high.

        The NMOS switches and cascodes cut the copies, the supply switch cuts every PMOS branch, and with
        plain OTA tails the steering pairs, whose gate level then sits at VSS, cut the threshold paths.
        """
        cuts = [device for device in self.devices.values()
                if device.kind == "nmos" and device.role in ("switch", "cascode")]
        cuts += [self.devices["MPSW"], self.devices["LOGIC_NMOS"], self.devices["LOGIC_PMOS"]]
        # the detector's mirror has its gate at VDD in power-down and VDD across it
        cuts += [self.devices[name] for name in ("MSRP",) if name in self.devices]
        if not self.tail_cascode:
            cuts += [self.devices["MO1A"], self.devices["MO2A"]]
        return cuts

    # TIMES (review findings R4 and Q10)
    def comparator_delay(self, corner):
        """First stage time constant three times over, plus the folded output slewing half the supply."""
        table_n = self.table("nmos", corner)
        table_p = self.table("pmos", corner)
        vds = self.vdd / 2.0
        parts = self.comparator
        node = scaled(table_n, "CGG", parts["fold"], parts["fold"].current, vds)
        first = self.tables.resistance(self.load, corner) * node
        output = (scaled(table_p, "CGD", parts["cascode"], parts["cascode"].current, vds)
                  + scaled(table_n, "CGD", parts["mirror"], parts["mirror"].current, vds)
                  + self.devices["LOGIC_NMOS"].total_width * table_n.value("CGG", self.shortest, self.vdd / 2, vds)
                  + self.devices["LOGIC_PMOS"].total_width * table_p.value("CGG", self.shortest, self.vdd / 2, vds))
        fold = parts["mirror"].current
        return 3.0 * first + output * self.vdd / 2.0 / fold

    def node_settling(self, corner, gates, diode, swing_gate=True):
        """Slew and settle a bias node from its power-down level, fed by Ir and loaded by gates."""
        ir = self.spec.reference_current
        vds = self.vdd / 2.0
        capacitance = 0.0
        for device in gates:
            table = self.table(device.kind, corner)
            capacitance += scaled(table, "CGG", device, device.current or ir, vds)
        table = self.table(diode.kind, corner)
        conductance = scaled(table, "GM", diode, ir, vds)
        swing = bias_vgs(table, diode, ir, vds)
        return budgets.settling(capacitance, swing, ir, conductance, SETTLE_FRACTION)

    def drive_settling(self, corner, gates):
        """The OTA gate level rises from VSS on Ir, into its diode or onto its resistor."""
        if "MGHA" in self.devices:
            return self.node_settling(corner, gates, self.devices["MGHA"])
        ir = self.spec.reference_current
        capacitance = sum(scaled(self.table(device.kind, corner), "CGG", device, device.current or ir, self.vdd / 2.0)
                          for device in gates)
        resistance = self.resistance("RGH", corner)
        return budgets.settling(capacitance, ir * resistance, ir, 1.0 / resistance, SETTLE_FRACTION)

    def check_times(self):
        spec = self.spec
        ir = spec.reference_current
        devices = self.devices
        holds, resets, conversions, delays, wakes = {}, {}, {}, {}, {}
        # every PMOS gate on one diode, which bounds the comparators' own diodes from above
        pmos_gates = [device for device in devices.values()
                      if device.kind == "pmos" and device.role in ("mirror", "diode") and device.block != "comparator bias"]
        cascode_gates = [devices[name] for name in ("MSNKC", "MSNKRC", "MT1C", "MT2C", "MNCD") if name in devices]
        drive_gates = [devices[name] for name in ("MO1A", "MO1B", "MO2A", "MO2B", "MGHA", "MGHB") if name in devices]
        for corner in self.corners():
            bias = self.node_settling(corner, pmos_gates, devices["MBP"])
            cascode = self.node_settling(corner, cascode_gates, devices["MNCD"])
            drive = self.drive_settling(corner, drive_gates)
            delay = self.comparator_delay(corner)
            delays[corner] = delay
            wakes[corner] = bias
            holds[corner] = bias + max(cascode, drive) + delay
            switch = devices["MRST"]
            on = 1.0 / (self.on_conductance("pmos", switch.length, corner) * switch.total_width)
            _, lowest = self.thresholds(corner, silicon=False)
            top = budgets.top_node(self.vdd, self.resistance("RT", corner), ir, spec.sense_current_max)
            recharge = on * self.capacitance_at(corner) * math.log((self.vdd - lowest) / (0.5 * (self.vdd - top)))
            resets[corner] = recharge + 2.0 * delay
            for label, silicon in (("simulated", False), ("silicon", True)):
                for current in (spec.sense_current_min, spec.sense_current_max):
                    conversions[corner, label, current] = budgets.first_conversion(
                        self.capacitance_at(corner), self.resistance("R1", corner, silicon), ir, current, self.vdd,
                        self.resistance("RT", corner, silicon), delay)
        hold_corner, hold = budgets.worst(holds, max)
        reset_corner, reset = budgets.worst(resets, max)
        self.conversions, self.resets, self.wakes = conversions, resets, wakes
        self.lines["reset"] = {
            "minimum_hold_s": hold, "hold_corner": hold_corner, "reset_s": reset, "reset_corner": reset_corner,
            "settle_fraction": SETTLE_FRACTION,
            "hold_corners_us": {name: value * 1e6 for name, value in holds.items()},
            "comparator_delay_ns": {name: value * 1e9 for name, value in delays.items()},
            "bias_wake_us": {name: value * 1e6 for name, value in wakes.items()},
            "note": "the hold after power-down is the bias settling (VBP, then NC and the OTA drive) plus one "
                    "comparator delay; the reset of every conversion is the RAMP recharge plus two delays",
        }

    # RESET TIMER (review cases Q4 and Q11)
    def switching_level(self, corner):
        """Input level at which a logic inverter's NMOS and PMOS carry the same current."""
        nmos, pmos = self.devices["LOGIC_NMOS"], self.devices["LOGIC_PMOS"]
        table_n, table_p = self.table("nmos", corner), self.table("pmos", corner)
        vds = self.vdd / 2.0

        def excess(level):
            return (nmos.total_width * table_n.value("ID", nmos.length, level, vds)
                    - pmos.total_width * table_p.value("ID", pmos.length, self.vdd - level, vds))

        low, high = 0.1 * self.vdd, 0.9 * self.vdd
        if excess(low) >= 0 or excess(high) <= 0:
            raise SizingError(f"timer: the logic inverter has no switching level at {corner}")
        for _ in range(40):
            middle = 0.5 * (low + high)
            if excess(middle) > 0:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)

    def size_timer(self):
        """A copy of Ir charges a MiM unit while RESET is high and PD low, so the timer follows RESET's level.

        The time is C times the inverter's switching level over the current, at least TIMER_MARGIN times
        the longest hold after power-down and the longest reset at every corner.
        """
        ir = self.spec.reference_current
        current = TIMER_CURRENT * ir
        source = stacked("MTMP", "pmos", "mirror", "timer", self.table("pmos"), current, 0.0, self.min_width,
                         self.grid, self.pmos_length, self.vdd / 2.0, gm_id=self.mirror_gm_id)
        self.add(replace(source, body="VDDP"))
        self.add(self.switch("MTMS", "pmos", "timer", current))
        self.add(self.switch("MTMR", "nmos", "timer", current))
        line = self.lines["reset"]
        needed = TIMER_MARGIN * max(line["minimum_hold_s"], line["reset_s"])
        levels = {corner: self.switching_level(corner) for corner in self.corners()}
        trial = unit_side(self.tables, needed * current / min(levels.values()))
        factors = {corner: self.tables.unit_capacitance(trial, corner) / self.tables.unit_capacitance(trial, NOMINAL)
                   for corner in self.corners()}
        capacitance = needed * current / min(levels[corner] * factors[corner] for corner in self.corners())
        side = unit_side(self.tables, capacitance)
        side = round(math.ceil(side / (2 * self.grid) - 1e-9) * 2 * self.grid, 6)
        times = {corner: self.tables.unit_capacitance(side, corner) * levels[corner] / current
                 for corner in self.corners()}
        shortest_corner, shortest = budgets.worst(times, min)
        longest_corner, longest = budgets.worst(times, max)
        self.timer = {"units": 1, "unit_side_um": side}
        self.lines["timer"] = {
            "current_a": current, "unit_side_um": side, "needed_s": needed,
            "shortest_s": shortest, "shortest_corner": shortest_corner,
            "longest_s": longest, "longest_corner": longest_corner,
            "corners_us": {name: value * 1e6 for name, value in times.items()},
            "switching_level_v": levels,
            "note": "MiM unit charged by a copy of Ir to the switching level of a logic inverter",
        }
        self.timer_times = times

    # FLOOR DETECTOR (review case Q7)
    def size_floor(self):
        """A copy of Ir against an NMOS on RAMP: its drain rises once RAMP falls below the device's VGS.

        The floor ends a conversion that comparator 2 cannot, at an input above the range, and must stay
        FLOOR_GUARD below the lowest threshold in silicon at every corner.
        """
        ir = self.spec.reference_current
        current = FLOOR_CURRENT * ir
        nmos = self.table("nmos")
        vds = self.vdd / 2.0
        source = stacked("MFDP", "pmos", "mirror", "floor detector", self.table("pmos"), current, 0.0,
                         self.min_width, self.grid, self.pmos_length, vds, gm_id=self.mirror_gm_id)
        self.add(replace(source, body="VDDP"))
        sense = self.add(plain("MFDN", "nmos", "floor sense", "floor detector", nmos, current, FLOOR_GM_ID,
                               CASCODE_LENGTH, self.grid, self.min_width, vds))
        # the same gate on RAMPR, so that the two ramps carry the same load
        self.add(replace(sense, name="MFDD", role="dummy", current=0.0, target_gm_id=None))
        floors, margins, loads = {}, {}, {}
        for corner in self.corners():
            table = self.table("nmos", corner)
            floors[corner] = bias_vgs(table, sense, current, vds)
            lowest = min(self.thresholds(corner, silicon)[1] for silicon in (False, True))
            margins[corner] = lowest - floors[corner]
            # below its threshold level RAMP holds the device in triode, where its gate sees all of Cox
            gate = sense.total_width * table.value("CGG", sense.length, lowest, table.vds_axis[0])
            loads[corner] = gate / self.capacitance_at(corner)
        corner, margin = budgets.worst(margins, min)
        load_corner, load = budgets.worst(loads, max)
        self.lines["floor"] = {
            "floor_v": floors, "worst_corner": corner, "worst_margin_v": margin, "guard_v": FLOOR_GUARD,
            "ramp_load_percent": 100.0 * load, "ramp_load_corner": load_corner,
            "note": "RAMP level below which the floor detector sets T2; the margin is to the lowest threshold, "
                    "simulated or in silicon",
        }
        if margin < FLOOR_GUARD:
            raise SizingError(f"floor budget at {corner}: the floor detector trips {margin * 1e3:.0f} mV below "
                              f"the lowest threshold (at least {FLOOR_GUARD * 1e3:.0f} mV)")

    # RELEASE FROM POWER-DOWN (review cases V1, V2 and N3)
    def size_release(self):
        """Bias-ready kick of VBP, gate-line compensators and the longer first hold.

        On release VBP follows VDDP up, so no PMOS copy conducts until it falls back. A full PMOS copy
        against a copy of READY_FRACTION·Ir tells when it does, and until then VBP is pulled down. The cut
        copies give part of their channel charge back to IR and IS as they saturate, and a MOS capacitor
        whose channel forms when PD falls takes it up again. The first reset after power-down also charges
        a second timer capacitor, so the hold lasts FIRST_HOLD timer periods.
        """
        ir = self.spec.reference_current
        diode = self.devices["MIR"]
        self.add(replace(self.devices["MBP"], name="MRDYP", role="mirror", block="bias ready"))
        ratio = READY_FRACTION * diode.effective_width / diode.length
        series = math.ceil(self.min_width / (ratio * self.longest) - 1e-9)
        self.add(Device("MRDYN", "nmos", "mirror", "bias ready", snap(ratio * self.longest * series, self.grid),
                        self.longest, series=series, current=READY_FRACTION * ir))
        self.add(Device("MVBK", "nmos", "kick", "bias ready", self.min_width, self.pmos_length))
        # each comparator's kick pulls its VBPk below its level within the kick, so that its diode brings it back
        # at once; at the minimum width it left the sources' larger gate load above that level, and the first
        # conversion after release came 13 ns short at ff_hot
        for k in (1, 2):
            width = snap(SOURCE_AREA * self.min_width, self.grid)
            self.add(Device(f"MC{k}BK", "nmos", "kick", "comparator bias", width, self.pmos_length))

        areas = {}
        for line, names in GATE_LINES.items():
            copies = sum(self.devices[name].area for name in names)
            area = COMPENSATION[line] * copies
            device = fingered(Device(f"MC{line}", "nmos", "compensator", "release",
                                     snap(area / COMPENSATOR_LENGTH, self.grid), COMPENSATOR_LENGTH), self.grid)
            self.add(device)
            areas[line] = {"copies_um2": copies, "compensator_um2": device.area}

        # DRIVE OF THE IR COMPENSATOR, TIMED BY NC, AND ITS ACCUMULATION SHARE
        switch = self.devices["MTMR"]
        self.add(replace(switch, name="MCRD", role="pull-down", block="release", width=DRIVE_PULL_DOWN_WIDTH))
        self.add(Device("MCRU", "pmos", "pull-up", "release", self.min_width, DRIVE_PULL_UP_LENGTH, body="VDD"))
        side = snap(math.sqrt(ACCUMULATION_COMPENSATION * areas["IR"]["copies_um2"]), self.grid)
        self.add(Device("MCCR", "pmos", "compensator", "release", side, side, body="IR"))
        areas["IR"]["accumulation_um2"] = self.devices["MCCR"].area

        side = self.timer["unit_side_um"]
        extra = unit_side(self.tables, (FIRST_HOLD - 1.0) * self.tables.unit_capacitance(side, NOMINAL))
        extra = round(math.ceil(extra / (2 * self.grid) - 1e-9) * 2 * self.grid, 6)
        self.timer_first = {"units": 1, "unit_side_um": extra}
        self.add(replace(self.devices["MTMR"], name="MTMX"))
        holds = {corner: self.timer_times[corner] * (1.0 + self.tables.unit_capacitance(extra, corner)
                                                     / self.tables.unit_capacitance(side, corner))
                 for corner in self.corners()}
        self.first_holds = holds
        corner, longest = budgets.worst(holds, max)
        self.lines["first_hold"] = {
            "unit_side_um": extra, "corners_us": {name: value * 1e6 for name, value in holds.items()},
            "longest_s": longest, "longest_corner": corner, "gate_lines": areas,
            "note": "timer of the first reset after power-down, with the second capacitor; the compensator areas "
                    "are fixed fractions of the copies' gate area on each line",
        }

    # SUPPLY DETECTOR (review cases Q2, Q3 and W7)
    def size_supply_detector(self):
        """A PMOS diode fed by a copy of Ir, whose level an NMOS reads against a PMOS mirror of the same current.

        The sense branch wins only once VDD exceeds the diode's VSG plus the sense device's VGS, and until then
        the logic sees power-down. A second sense device, switched in once the logic runs, gives hysteresis.
        """
        ir = self.spec.reference_current
        current = DETECTOR_CURRENT * ir
        vds = self.vdd / 2.0
        diode = self.add(replace(plain("MSDP", "pmos", "diode", "supply detector", self.table("pmos"), current,
                                       DETECTOR_GM_ID["pmos"], CASCODE_LENGTH, self.grid, self.min_width, vds),
                                 body="VDD"))
        self.add(replace(diode, name="MSRP", role="mirror"))
        sense = self.add(plain("MSRN", "nmos", "supply sense", "supply detector", self.table("nmos"), current,
                               DETECTOR_GM_ID["nmos"], CASCODE_LENGTH, self.grid, self.min_width, vds))
        self.add(replace(sense, name="MSRH", role="hysteresis", current=0.0, target_gm_id=None))
        mirror = self.devices["MIR"]
        ratio = DETECTOR_CURRENT * mirror.effective_width / mirror.length
        series = math.ceil(self.min_width / (ratio * self.longest) - 1e-9)
        self.add(Device("MSDN", "nmos", "mirror", "supply detector", snap(ratio * self.longest * series, self.grid),
                        self.longest, series=series, current=current))
        self.add(self.switch("MSDS", "nmos", "supply detector", current))
        self.add(self.switch("MSRHS", "nmos", "supply detector", current))
        self.add(replace(self.switch("MSDPU", "pmos", "supply detector", current), role="pull-up"))
        levels = {corner: bias_vgs(self.table("pmos", corner), diode, current, vds)
                  + bias_vgs(self.table("nmos", corner), sense, current, vds) for corner in self.corners()}
        corner, highest = budgets.worst(levels, max)
        self.lines["supply_detector"] = {
            "release_v": levels, "highest_corner": corner, "highest_v": highest, "headroom_v": self.vdd - highest,
            "limit_v": DETECTOR_HEADROOM, "current_a": current,
            "note": "supply at which the detector lets the logic out of power-down, VSG of MSDP plus VGS of MSRN at "
                    "the detector current; the hysteresis device is left out",
        }
        if self.vdd - highest < DETECTOR_HEADROOM:
            raise SizingError(f"supply detector at {corner}: releases at {highest:.3f} V, less than "
                              f"{DETECTOR_HEADROOM * 1e3:.0f} mV below the supply")

    # RELEASE AND RATE
    def check_release_and_rate(self):
        """The first conversion after power-down waits for the bias and the first hold; every later reset lasts
        the longer of the timer and the latches' clearing."""
        spec = self.spec
        releases, rates = {}, {}
        for (corner, label, current), conversion in self.conversions.items():
            # the timer starts only once VBP is up
            releases[corner, label, current] = self.wakes[corner] + self.first_holds[corner] + conversion
            if current == spec.sense_current_max:
                reset = max(self.timer_times[corner], self.resets[corner])
                rates[corner, label] = budgets.rate(conversion, reset)
        release = {}
        for label in ("simulated", "silicon"):
            for current in (spec.sense_current_min, spec.sense_current_max):
                values = {name: releases[name, label, current] for name in self.corners()}
                corner, value = budgets.worst(values, max)
                release[f"{label}_at_{current * 1e6:g}ua"] = {"corner": corner, "time_us": value * 1e6}
        worst_release = max(entry["time_us"] for entry in release.values()) * 1e-6
        self.lines["release"] = {**release, "worst_us": worst_release * 1e6,
                                 "limit_us": spec.release_time_max * 1e6}
        rate_values = {f"{name}/{label}": value for (name, label), value in rates.items()}
        rate_corner, slowest = budgets.worst(rate_values, min)
        self.lines["rate"] = {"worst": rate_corner, "rate_ksps": slowest * 1e-3,
                              "limit_ksps": spec.conversion_rate_min * 1e-3}
        if worst_release > spec.release_time_max:
            raise SizingError(f"release budget: the first conversion after power-down ends after "
                              f"{worst_release * 1e6:.2f} us (limit {spec.release_time_max * 1e6:g} us)")
        if slowest < spec.conversion_rate_min:
            raise SizingError(f"conversion rate budget at {rate_corner}: {slowest * 1e-3:.0f} kS/s "
                              f"(at least {spec.conversion_rate_min * 1e-3:g} kS/s)")

    # ACTIVE CURRENT
    def check_active_current(self):
        spec = self.spec
        ir = spec.reference_current
        branches = {
            "ramp sinks": 2.0 * ir,
            "ota tails": ir + spec.sense_current_max,
            "bias": 5.0 * ir,
            "comparators": 2.0 * (FIRST_TAIL * ir + 2.0 * SECOND_SOURCE * ir),
            "floor detector": FLOOR_CURRENT * ir,
            "reset boost": ir,
            "supply detector": 2.0 * DETECTOR_CURRENT * ir,
        }
        total = sum(branches.values())
        self.lines["active_current"] = {"total_ua": total * 1e6, "limit_ua": spec.active_current_max * 1e6,
                                        "branches_ua": {key: value * 1e6 for key, value in branches.items()},
                                        "note": "from VDD at Is,max, without the input currents and the logic"}
        if total > spec.active_current_max:
            raise SizingError(f"active current budget: {total * 1e6:.1f} uA from VDD "
                              f"(at most {spec.active_current_max * 1e6:g} uA)")

    # RECORD
    def record(self):
        spec = self.spec
        gain = budgets.equation4_gain(self.capacitance, self.threshold_resistance, spec.reference_current)
        devices = {}
        longest = float(self.kit.tables["max_length"])
        # The input diodes and the copies on their gate lines stay stacks of the table length. The compensators
        # are a fraction of these copies' gate area that the release runs set on stacks, and copies drawn as
        # single long devices moved the first conversion after a long power-down by -5 ns at ff_hot at Is,max,
        # against a window of 5.7 ns.
        stacks = {"MIR", "MIS"}.union(*GATE_LINES.values())
        for device in sorted(self.devices.values(), key=lambda item: (item.block, item.name)):
            entry = asdict(device)
            entry.pop("name")
            entry["w_um"] = entry.pop("width")
            entry["l_um"] = entry.pop("length")
            # any other stack is sized as members of a table length and drawn as fewer, longer devices
            if device.series > 1 and device.name not in stacks:
                entry["l_um"], entry["series"] = drawn_stack(device.length, device.series, longest, self.grid)
                entry["sized_l_um"], entry["sized_series"] = device.length, device.series
            entry["current_a"] = entry.pop("current")
            if device.current > 0 and device.role not in ("switch", "logic", "pull-down"):
                entry["gm_id_tt"] = gm_id_at(self.table(device.kind), device, device.current, self.vdd / 3.0)
            devices[device.name] = entry
        resistors = {}
        for name, resistor in sorted(self.resistors.items()):
            entry = asdict(resistor)
            entry.pop("name")
            entry["value_ohm"] = entry.pop("value")
            entry["corners_ohm"] = {corner: self.tables.resistance(resistor, corner) for corner in self.corners()}
            resistors[name] = entry
        return {
            "cell": "cti_converter",
            "kit": self.kit.name,
            "generator": "cti size",
            "spec": spec.as_record(),
            "ramp_capacitance_f": self.capacitance,
            "threshold_resistance_ohm": self.threshold_resistance,
            "top_resistance_ohm": self.resistors["RT"].value,
            "reference_current_a": spec.reference_current,
            "gain_s_per_a": gain,
            "gain_error_to_target_pct": 100.0 * (gain / spec.gain - 1.0),
            "choices": {
                "ota_tails": "cascoded" if self.tail_cascode else "plain",
                "mirror_gm_id": self.mirror_gm_id,
                "input_pair_body": "common source, own p-well" if self.body == "source" else "VSS",
                "offset_shares": self.shares,
                "first_stage_saturated_to": self.saturated_to,
                "first_stage_gain_tt": self.comparator_offset(NOMINAL)["first_stage_gain"],
                "first_stage_load_drop_v": self.load.value * self.comparator["input"].current,
                "drive_generator": self.lines["ota_drive"]["generator"],
            },
            "timer_capacitor": self.timer,
            "first_timer_capacitor": self.timer_first,
            "capacitor": {**self.capacitor, "ramps": ["RAMP", "RAMPR"],
                          "corners_f": {corner: self.capacitance_at(corner) for corner in self.corners()}},
            "resistors": resistors,
            "devices": devices,
            "levels": self.levels,
            "budgets": self.lines,
        }


def size(spec, kit, folder):
    """Size the converter of spec from the tables under folder (build/<kit>/gmid)."""
    tables = Tables.load(kit, folder)
    try:
        return Sizing(spec, kit, tables).run()
    except (BudgetError, gmid.TableError) as error:
        raise SizingError(str(error)) from None


def write(spec_path, out="build"):
    """Size the specification in spec_path and write build/<kit>/cti_converter.design.json, whole or not at all."""
    from . import kit as kits
    from . import spec as specs

    spec = specs.load(spec_path)
    chosen = kits.load(spec.kit)
    folder = Path(out) / chosen.name
    tables_folder = folder / "gmid"
    index = _json(tables_folder / "index.json")
    record = size(spec, chosen, tables_folder)
    record["tables"] = {key: index[key] for key in ("seed", "ngspice") if key in index}
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "cti_converter.design.json"
    scratch = folder / f".{target.name}.partial"
    try:
        scratch.write_text(json.dumps(record, indent=2) + "\n")
        scratch.replace(target)
    finally:
        scratch.unlink(missing_ok=True)
    return target, record
