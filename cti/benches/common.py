"""Transient benches of cti_converter: decks, ngspice runs and the pulses read back from them."""

import json
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

LEVEL_FRACTION = 0.5            # logic crossings at half the supply
PD_FALL = 5e-9                  # s, once the transient has taken its first steps
PD_EDGE = 10e-9                 # s; a 1 ns edge stalled one run at fs_cold on a time step too small
CLAMP_OPEN = 1.0e-6             # s, the input gate lines are held at their operating point until here
TRAN_STEP = 1e-9
TRAN_MAX_STEP = 4e-9
RESISTOR_NODES = ["vt", "th1", "th2", "d1a", "d1b", "d2a", "d2b"]
RAMP_MATCH = 5e-15              # F, the largest wiring difference of RAMP and RAMPR (review case T4)
# V beyond the rails that a probed node may reach before the run is void. The reset kicks TH1 up to 2.15 V
# through the gate of its comparator's input device when it recharges RAMPR from the floor at Is = 10 uA.
RAIL_GUARD = 1.0
RECOVERY_LINES = 8              # lines after a range error within which gmin stepping must report success
# Gear with tight limits: with the trapezoidal rule the currents through the large gate capacitances ring
# from point to point, at a looser truncation limit a latch can flip within one time step, and at the
# default reltol the end of a reset after a long conversion stalls on a time step too small. With the
# default gmin of 1e-12 S the release edge stalled the same way at fs_cold and ss_cold (nodes IR and VDDP);
# 1e-10 S adds at most 0.18 nA per junction, far below every current these benches measure. KLU factors the
# extracted netlist's matrix, with its thousands of coupling capacitors, in half the time of the default solver.
OPTIONS = "klu method=gear trtol=1 reltol=1e-4 gmin=1e-10"
WAVES = ["v(out)", "v(eoc)", "i(vdd)", "v(xdut.ramp)", "v(xdut.rampr)", "v(xdut.th1)", "v(xdut.th2)",
         "v(xdut.vt)", "v(pd)"]
COLUMNS = ["out", "eoc", "idd", "ramp", "rampr", "th1", "th2", "vt", "pd"]


class BenchError(Exception):
    pass


# WAVEFORMS
@dataclass
class Wave:
    time: list
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]


def read_wave(path, names=COLUMNS):
    """A wrdata file written with wr_singlescale and wr_vecnames: one header, then one time column."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"ngspice wrote no {path.name}") from None
    if not lines:
        raise BenchError(f"{path.name} is empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise BenchError(f"{path.name} has no vector-name header")
    if len(header) != len(names) + 1:
        raise BenchError(f"{path.name} has {len(header) - 1} vectors, expected {len(names)}")
    time, values = [], [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path.name} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numeric: {line.strip()}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise BenchError(f"{path.name} line {number} holds a value that is not finite")
        if time and numbers[0] < time[-1]:
            raise BenchError(f"{path.name} line {number}: time runs backwards")
        time.append(numbers[0])
        for column, value in zip(values, numbers[1:]):
            column.append(value)
    if len(time) < 2:
        raise BenchError(f"{path.name} holds fewer than two time points")
    return Wave(time, dict(zip(names, values)))


def within_rails(wave, vdd, names=("ramp", "rampr", "th1", "th2", "vt", "out", "eoc")):
    """Refuse a run whose probed nodes leave the supply range, as after an operating point far off it."""
    for name in names:
        low, high = min(wave[name]), max(wave[name])
        if low < -RAIL_GUARD or high > vdd + RAIL_GUARD:
            raise BenchError(f"{name} runs from {low:.3g} V to {high:.3g} V, outside the supply")
    return wave


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation."""
    found = []
    for k in range(len(time) - 1):
        a, b = values[k], values[k + 1]
        if (rising and a < level <= b) or (not rising and a >= level > b):
            found.append(time[k] + (level - a) * (time[k + 1] - time[k]) / (b - a))
    return found


@dataclass(frozen=True)
class Pulse:
    start: float
    end: float

    @property
    def width(self):
        return self.end - self.start


def pulses(time, values, level):
    """High pulses of a logic signal; one still high at the end of the run is left out."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    found = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            found.append(Pulse(rise, later[0]))
    return found


def conversions(wave, vdd, after=0.0):
    """Each conversion after a time: the OUT pulses between one EOC rise and the next, that EOC rise and the
    width of its EOC pulse (None while EOC is still high at the end of the run).

    The first conversion runs from after to the first EOC rise.
    """
    level = LEVEL_FRACTION * vdd
    ends = [edge for edge in crossings(wave.time, wave["eoc"], level, True) if edge > after]
    falls = crossings(wave.time, wave["eoc"], level, False)
    outs = [pulse for pulse in pulses(wave.time, wave["out"], level) if pulse.start > after]
    result = []
    start = after
    for end in ends:
        later = [fall for fall in falls if fall > end]
        result.append({"start": start, "eoc": end, "pulses": [p for p in outs if start < p.start <= end],
                       "eoc_width": later[0] - end if later else None})
        start = end
    return result


def mean_current(time, current, start, end):
    """Mean of a current between two times, by the trapezoidal rule on the simulator's points."""
    if end <= start:
        raise BenchError("the averaging window is empty")
    total = 0.0
    for k in range(len(time) - 1):
        t0, t1 = max(time[k], start), min(time[k + 1], end)
        if t1 <= t0:
            continue
        slope = (current[k + 1] - current[k]) / (time[k + 1] - time[k])
        c0 = current[k] + slope * (t0 - time[k])
        c1 = current[k] + slope * (t1 - time[k])
        total += 0.5 * (c0 + c1) * (t1 - t0)
    return total / (end - start)


# FIGURES
def least_squares(xs, ys):
    """Slope and intercept of the least-squares line."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise BenchError("a line needs two points or more")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if max(xs) == min(xs) or spread == 0:
        raise BenchError("the points share one input value")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def transfer_figures(currents, widths, reference):
    """Gain error against G4 and INL over the range, from dt at each Is.

    G is the least-squares slope of dt against Is. The INL is the largest deviation from that line in
    percent of dt(Is,max) - dt(Is,min).
    """
    if not reference > 0 or not math.isfinite(reference):
        raise BenchError(f"G4 = {reference} is not a positive number")
    for current, width in zip(currents, widths):
        if not math.isfinite(width) or width <= 0:
            raise BenchError(f"dt = {width} at Is = {current} is not a positive number")
    slope, intercept = least_squares(currents, widths)
    if slope <= 0:
        raise BenchError(f"G = {slope} is not positive")
    low = currents.index(min(currents))
    high = currents.index(max(currents))
    span = widths[high] - widths[low]
    if span <= 0:
        raise BenchError("dt does not grow over the range")
    worst = max(abs(width - (intercept + slope * current)) for current, width in zip(currents, widths))
    return {"gain_s_per_a": slope, "gain_error_pct": 100.0 * (slope / reference - 1.0),
            "inl_pct_fs": 100.0 * worst / span, "zero_a": -intercept / slope}


def equation4(capacitance, resistance, reference_current):
    """G4 = Cx·Rx/Ir."""
    for name, value in (("capacitance", capacitance), ("resistance", resistance),
                        ("reference current", reference_current)):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} {value} is not a positive number")
    return capacitance * resistance / reference_current


# EXTRACTED WIRING
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"(?i)([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip())
    if not match:
        raise BenchError(f"unreadable number '{text}'")
    try:
        number = float(match.group(1))
    except ValueError:
        raise BenchError(f"unreadable number '{text}'") from None
    return number * _SCALE.get((match.group(2) or "").lower(), 1.0)


def measured(output, name):
    """The one value that a deck echoed as 'measured NAME VALUE', finite, with its sign."""
    found = [line.split()[2:] for line in output.splitlines() if line.startswith(f"measured {name} ")]
    if len(found) != 1 or len(found[0]) != 1:
        raise BenchError(f"ngspice printed {len(found)} values of {name}, expected one")
    value = spice_number(found[0][0])
    if not math.isfinite(value):
        raise BenchError(f"{name} = {found[0][0]} is not a number")
    return value


def signoff_variable(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; this bench runs under signoff")
    return value


@dataclass(frozen=True)
class SignoffRun:
    header: str
    netlist: Path
    folder: Path
    corner: str
    vdd: float


def signoff_run():
    """The model header, netlist, run folder, corner and supply that signoff gives a command bench."""
    return SignoffRun(signoff_variable("SIGNOFF_HEADER"), Path(signoff_variable("SIGNOFF_NETLIST")),
                      Path(signoff_variable("SIGNOFF_DIR")), signoff_variable("SIGNOFF_CORNER"),
                      float(signoff_variable("SIGNOFF_VDD")))


def wiring_capacitance(netlist, cell, net):
    """Sum of the plain capacitors in cell with one end on net, in F: the extracted wiring, none on a schematic."""
    inside = found = False
    total = 0.0
    for raw in netlist.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            fields = line.split()
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            continue
        if lowered.startswith(".ends"):
            inside = False
            continue
        if not inside or not line or line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise BenchError(f"unreadable capacitor line: {line}")
        if net.lower() not in (fields[1].lower(), fields[2].lower()):
            continue
        value = fields[3].split("=", 1)[-1]
        total += spice_number(value)
    if not found:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    return total


def ramp_wiring_difference(ramp, rampr):
    """Wiring on RAMP less that on RAMPR, in F. A difference past RAMP_MATCH is a fixed offset of about
    0.37 nA per fF, so it fails the run."""
    for name, value in (("RAMP", ramp), ("RAMPR", rampr)):
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"wiring capacitance {value} on {name} is negative or not a number")
    difference = ramp - rampr
    if abs(difference) > RAMP_MATCH:
        raise BenchError(f"the wiring on RAMP and RAMPR differs by {difference * 1e15:.2f} fF, "
                         f"more than {RAMP_MATCH * 1e15:.0f} fF")
    return difference


# DECKS
def source_lines(vdd, reference_current, sense_current, pd_level, clamps=True):
    """Supplies, the two input currents from a supply of their own and, unless left out, the input clamps."""
    lines = [
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vsrc src 0 {vdd}",
        f"iir src ir dc {reference_current:.6g}",
        f"iis src is dc {sense_current:.6g}",
        f"vpd pd 0 {pd_level}",
        "xdut is ir pd out eoc vdd vss cti_converter",
        "* the res_xhigh_po body turns negative tens of volts across it, which gives an operating point with",
        "* VT far above VDD; every bench starts in power-down, where these nodes sit at VDD",
        ".nodeset " + " ".join(f"v(xdut.{net})={vdd}" for net in RESISTOR_NODES),
        "cout out 0 20f",
        "ceoc eoc 0 20f",
    ]
    if not clamps:
        return lines
    return lines + [
        "* input clamps, open for the first op, then closed at its solution until CLAMP_OPEN",
        "vclampbase clampbase 0 dc 0",
        f"vclamp clamp clampbase pwl(0 0 {CLAMP_OPEN:.6g} 0 {CLAMP_OPEN + 1e-9:.6g} -{vdd})",
        ".model clampswitch sw(vt={:.3g} vh=0.1 ron=1000 roff=1e15)".format(vdd / 2),
        "vhr hr 0 dc 0",
        "vhs hs 0 dc 0",
        "shr ir hr clamp 0 clampswitch",
        "shs is hs clamp 0 clampswitch",
    ]


def release_pulse(vdd, fall=PD_FALL):
    return f"pwl(0 {vdd} {fall:.6g} {vdd} {fall + PD_EDGE:.6g} 0)"


def point_lines(label, sense_current, stop, wave_path):
    """One point of a control script: op with the clamps open, then the transient with the clamps closed at
    that solution from its start, so that no switch closes during the transient."""
    return [
        f"alter iis dc = {sense_current:.6g}",
        "alter vclampbase dc = 0",
        "op",
        "let hold_r = v(ir)",
        "let hold_s = v(is)",
        "alter vhr dc = $&hold_r",
        "alter vhs dc = $&hold_s",
        "let closed = v(vdd)",
        "alter vclampbase dc = $&closed",
        f"tran {TRAN_STEP:.3g} {stop:.6g} 0 {TRAN_MAX_STEP:.3g}",
        f"wrdata {wave_path} {' '.join(WAVES)}",
        f"echo \"point {label} done\"",
    ]


def spice_init(kit):
    try:
        return list(kit.models["spiceinit"])
    except KeyError:
        raise BenchError(f"kit {kit.name} gives no ngspice start-up lines (models.spiceinit)") from None


def run(deck_path, timeout, init):
    """ngspice on one deck in its own folder, one thread; any error line fails the run.

    The start-up lines go into a .spiceinit beside the deck, which ngspice reads in place of any other,
    so that a run behaves the same under signoff and under cti check.
    """
    deck_path = Path(deck_path)
    if not init:
        raise BenchError("no ngspice start-up lines for this kit")
    (deck_path.parent / ".spiceinit").write_text("\n".join(init) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=timeout, env=environment)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {deck_path.name} in {timeout} s") from None
    output = result.stdout
    (deck_path.parent / (deck_path.stem + ".out")).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck_path.name}")
    lines = output.splitlines()
    for number, line in enumerate(lines):
        lowered = line.lower()
        if "fatal" in lowered or "timestep too small" in lowered:
            raise BenchError(f"ngspice: {line.strip()}")
        if lowered.startswith("error") and not recovered(lines, number):
            raise BenchError(f"ngspice: {line.strip()}")
    return output


def recovered(lines, number):
    """True for an expression range error in an operating-point iteration that gmin stepping then solved.

    The res_xhigh_po body is a behavioural source with a power in its expression. When Newton's first
    attempt at an operating point throws a node far out, ngspice prints that error for the wild iterate,
    then steps gmin and converges; the solution is not affected.
    """
    if "out of range for" not in lines[number]:
        return False
    following = lines[number + 1:number + 1 + RECOVERY_LINES]
    if not following or not following[0].strip().startswith("in line b."):
        return False
    for line in following[1:]:
        if line.lower().startswith("error"):
            return False
        if "gmin stepping completed" in line.lower():
            return True
    return False


# DESIGN RECORD
TIME_MARGIN = 1.3               # on the longest conversion the design record predicts at the corner
DELAY_ALLOWANCE = 0.5e-6        # s, comparator delays and the latches, both trips
HOLD_ALLOWANCE = 1.5e-6         # s from PD falling to the first ramp start


def load_record(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"design record {path} is missing; run cti size first") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"design record {path} is not JSON: {error}") from None


def conversion_time(record, corner, current):
    """Ramp start to the later trip, with a margin, from the record's C and R at the corner."""
    spec = record["spec"]
    capacitance = record["capacitor"]["corners_f"].get(corner, record["ramp_capacitance_f"])
    resistance = record["resistors"]["R2"]["corners_ohm"].get(corner, record["threshold_resistance_ohm"])
    ir = spec["reference_current_a"]
    top = record["top_resistance_ohm"] * (ir + current)
    later = max(current, ir)
    return TIME_MARGIN * capacitance * (top + resistance * later) / ir + DELAY_ALLOWANCE


def reset_time(record):
    return record["budgets"]["timer"]["longest_s"] * TIME_MARGIN
