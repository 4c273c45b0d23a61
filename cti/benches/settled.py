import re
from pathlib import Path

from . import common
from .common import BenchError

# Gear with the tight truncation limit of every bench. At 3 the T2 latch flipped within one time step in one
# of 360 signoff samples (fs_hot, seed 19), with no trip behind it, and at 7 the comparator trips moved by up
# to 3.8 ns at ff_hot. A 6 ns or 10 ns step moved dt by 2 ns to 8 ns even at 7: the comparator nodes hold too
# little charge for the truncation check to see them. The direct Newton attempt at the operating point failed
# at most corners and cost 100 iterations before gmin stepping, so it is skipped. In three of 360 samples gmin
# stepping landed on an operating point with VT near 900 V or D1A at -10 V, where the res_xhigh_po body turns
# negative. Node damping cuts any Newton step of more than 10 V during the operating point, which kept all three
# on the physical solution and moved the other samples' figures by 0.0024 % FS at most.
OPTIONS = "klu method=gear trtol=1 reltol=1e-4 gmin=1e-10 noopiter nodedamping"
MAX_STEP = 4e-9
TIMER_OVERDRIVE = 0.05          # V above the switching level of the timer's inverter at which TM is held
END_ALLOWANCE = 0.1e-6          # s from the start of a run to the end of its reset
STOP_FRACTION = 0.7             # of VDD on EOC, where each run stops
OP_STATE_MARGIN = 0.1           # of VDD, from the rail at which a held node must start
PROBES = {"out": "v(out)", "eoc": "v(eoc)", "reset": "v(xdut.reset)", "t1": "v(xdut.t1)", "t2": "v(xdut.t2)",
          "tm": "v(xdut.tm)", "ramp": "v(xdut.ramp)", "rampr": "v(xdut.rampr)", "th1": "v(xdut.th1)",
          "th2": "v(xdut.th2)", "vt": "v(xdut.vt)", "ir": "v(ir)", "is": "v(is)", "k1": "v(xdut.k1)",
          "k2": "v(xdut.k2)"}
FIRST_PROBE = {"first": "v(xdut.first)"}
RAILED = ("ramp", "rampr", "th1", "th2", "vt", "out", "eoc")
# what ngspice prints when a 'stop when' halts a run: the condition, then one of two reasons, then the halt
STOP_CONDITION = "condition met: stop"
STOP_REASONS = ("doAnalyses: pause requested", "doAnalyses: Too many iterations without convergence")
STOP_HALT = "simulation interrupted"


# DECK
def nets(netlist, cell):
    """Nets of one subcircuit, upper case, read from its ports and its device lines."""
    found, inside, seen = set(), False, False
    for raw in netlist.splitlines():
        fields = [field for field in raw.split() if "=" not in field]
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            seen = seen or inside
            if inside:
                found.update(field.upper() for field in fields[2:])
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword[0] in "xm":
            found.update(field.upper() for field in fields[1:-1])
        elif inside and keyword[0] in "crd":
            found.update(field.upper() for field in fields[1:3])
    if not seen:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    return found


def timer_level(record, corner):
    """TM just past the switching level of the inverter that reads it, where it stands as a reset ends.

    Held at VDD instead, TM takes the drain of the timer's PMOS copy (TMS) along, which moves VBP as the
    ramps start and moved the offset by 0.003 % FS at tt.
    """
    try:
        level = record["budgets"]["timer"]["switching_level_v"][corner]
    except KeyError:
        raise BenchError(f"the design record gives no timer switching level at {corner}") from None
    return level + TIMER_OVERDRIVE


def probes(has_first):
    return {**PROBES, **FIRST_PROBE} if has_first else dict(PROBES)


def start_lines(record, corner, vdd, header, netlist, title, current, has_first):
    """A deck up to its control options: Ir, Is and PD low, with the settled reset held by .ic."""
    reference = record["spec"]["reference_current_a"]
    held = {"reset": vdd, "t1": 0.0, "t2": 0.0, "tm": timer_level(record, corner)}
    if has_first:
        held["first"] = 0.0
    return [title, f".include {header}", f".include {netlist}",
            f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vsrc src 0 {vdd}",
            f"iir src ir dc {reference:.6g}", f"iis src is dc {current:.6g}", "vpd pd 0 0",
            "xdut is ir pd out eoc vdd vss cti_converter", "cout out 0 20f", "ceoc eoc 0 20f",
            ".ic " + " ".join(f"v(xdut.{net})={value:.6g}" for net, value in held.items()),
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"option {OPTIONS}"]


# OUTPUT AND START STATE
def check_output(output, labels):
    """Each run must end on its own EOC stop, in order, and report done. A 'doAnalyses' line is accepted only
    as the reason of such a stop, and ngspice gives either of two there."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    done = [line.split()[1] for line in lines if re.fullmatch(r"run \S+ done", line)]
    if done != list(labels):
        raise BenchError(f"ngspice finished runs {done or 'none'}, expected {list(labels)}")
    stops = [number for number, line in enumerate(lines) if STOP_CONDITION in line]
    for number, line in enumerate(lines):
        if line.startswith("doAnalyses") and number - 1 not in stops:
            raise BenchError(f"ngspice: {line}")
    for stop in stops:
        following = lines[stop + 1:stop + 3]
        if len(following) != 2 or following[0] not in STOP_REASONS or not following[1].endswith(STOP_HALT):
            raise BenchError(f"ngspice halted a run without the expected messages after '{lines[stop]}'")
    return len(stops)


def held_state(wave, vdd, has_first):
    """The operating point must be the reset with both latches clear (and FIRST clear) and both comparators
    reporting armed (K1 and K2 low). In the run at Is = 0 this is the re-arm of review case T3."""
    margin = OP_STATE_MARGIN * vdd
    expected = {"reset": vdd, "t1": 0.0, "t2": 0.0, "k1": 0.0, "k2": 0.0, "out": 0.0, "eoc": 0.0}
    if has_first:
        expected["first"] = 0.0
    wrong = [f"{name} at {wave[name][0]:.3f} V" for name, level in expected.items()
             if abs(wave[name][0] - level) > margin]
    if wrong:
        raise BenchError(f"the operating point is not the reset state: {', '.join(wrong)}")


# NON-PHYSICAL OPERATING POINTS
GUIDED_NODES = ("vt", "th1", "th2")             # probed resistor nodes that show a start off the physical solution


def spurious(path, vdd):
    """True where the first point of a wave has VT, TH1 or TH2 outside the supply by more than the rail guard."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"ngspice wrote no {path.name}") from None
    if len(lines) < 2:
        raise BenchError(f"{path.name} holds no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        values = [float(value) for value in lines[1].split()]
    except ValueError:
        raise BenchError(f"unreadable first line in {path.name}") from None
    if len(values) != len(names):
        raise BenchError(f"{path.name} has {len(names)} names and {len(values)} values on its first line")
    found = False
    for net in GUIDED_NODES:
        name = f"v(xdut.{net})"
        if name not in names:
            raise BenchError(f"{path.name} does not probe {net}")
        value = values[names.index(name)]
        found = found or not -common.RAIL_GUARD <= value <= vdd + common.RAIL_GUARD
    return found


def reset_top(record, current, vdd):
    """VT during the reset: RT carries Ir, Is and the boost copy of Ir. TH1 and TH2 sit at VT then."""
    try:
        top = record["top_resistance_ohm"]
        reference = record["spec"]["reference_current_a"]
    except KeyError as missing:
        raise BenchError(f"the design record gives no {missing.args[0]}") from None
    return vdd - top * (2 * reference + current)


def guided(deck, level):
    """The deck with VT, TH1 and TH2 also held by its .ic line, at their level in the reset."""
    lines = deck.splitlines()
    held = [number for number, line in enumerate(lines) if line.startswith(".ic ")]
    if len(held) != 1:
        raise BenchError(f"a settled-start deck holds {len(held)} .ic lines, expected one")
    lines[held[0]] += "".join(f" v(xdut.{net})={level:.6g}" for net in GUIDED_NODES)
    return "\n".join(lines) + ("\n" if deck.endswith("\n") else "")


def run(path, timeout, init, waves, vdd, level):
    """One settled-start deck. Where a run's operating point landed on the non-physical solution that the
    res_xhigh_po body allows (VT some tens of volts off the supply), the deck runs once more with VT, TH1 and
    TH2 held at their reset level through the operating point; a node set alone left one sample there. Every
    other deck runs once and unchanged, so its figures do not move."""
    path = Path(path)
    output = common.run(path, timeout, init)
    if not any(spurious(path.parent / wave, vdd) for wave in waves):
        return output
    path.write_text(guided(path.read_text(), level))
    return common.run(path, timeout, init)
