"""Offset bench of cti_converter: conversions at a quarter and three quarters of the Is range, one mismatch sample."""

import math
import re
from pathlib import Path

from . import common, transfer
from .common import BenchError

QUARTERS = (0.25, 0.75)         # of the Is range, for dta and dtb
# Gear with the tight truncation limit of every bench. At 3 the T2 latch flipped within one time step in one
# of 360 signoff samples (fs_hot, seed 19), with no trip behind it, and at 7 the comparator trips moved by up
# to 3.8 ns at ff_hot. A 6 ns or 10 ns step moved dt by 2 ns to 8 ns even at 7: the comparator nodes hold too
# little charge for the truncation check to see them. The direct Newton attempt at the operating point failed
# at most corners and cost 100 iterations before gmin stepping, so it is skipped.
OPTIONS = "method=gear trtol=1 reltol=1e-4 gmin=1e-10 noopiter"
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


# INPUT CURRENTS AND THE FIGURE
def currents(record):
    """Ir, Isa, Isb and the full scale from the design record."""
    spec = record["spec"]
    low, high = spec["sense_current_min_a"], spec["sense_current_max_a"]
    if not high > low > 0:
        raise BenchError(f"the Is range {low} A to {high} A is empty")
    isa, isb = (low + fraction * (high - low) for fraction in QUARTERS)
    return spec["reference_current_a"], isa, isb, high - low


def figures(dta, dtb, reference, isa, isb, full_scale):
    """offset_pct_fs = 100·((Isa - Ir) - dta/G)/FS with G = (dtb - dta)/(Isb - Isa), from one sample.

    A width at Is = Ir is zero, so a sample whose dta is not positive, or whose dt does not grow with Is,
    gives no figure.
    """
    for name, width in (("dta", dta), ("dtb", dtb)):
        if not math.isfinite(width) or width <= 0:
            raise BenchError(f"{name} = {width} s is not a positive width")
    if not isb > isa > reference:
        raise BenchError("the two currents must be above Ir and in rising order")
    gain = (dtb - dta) / (isb - isa)
    if gain <= 0:
        raise BenchError(f"dt falls from {dta * 1e9:.4g} ns to {dtb * 1e9:.4g} ns as Is rises")
    zero = isa - dta / gain
    return {"offset_pct_fs": 100.0 * (zero - reference) / full_scale, "gain_s_per_a": gain, "zero_a": zero,
            "dta_s": dta, "dtb_s": dtb}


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


def run_lines(label, current, stop, vdd, wave_path, columns, first):
    """One run, stopped once its conversion has raised EOC."""
    lines = [] if first else [f"alter iis dc = {current:.6g}"]
    return lines + [
        f"stop when v(eoc) > {STOP_FRACTION * vdd:.4g}",
        f"tran {common.TRAN_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
        "delete all",
        f"wrdata {wave_path} {' '.join(columns.values())}",
        f"echo \"run {label} done\"",
    ]


def runs(record, zero):
    """(label, Is) of each run in deck order."""
    _, isa, isb, _ = currents(record)
    found = [("a", isa), ("b", isb)]
    return found + [("zero", 0.0)] if zero else found


def deck(record, corner, vdd, header, netlist, folder, zero=False):
    """One deck, one ngspice process: each conversion starts from an operating point of its own.

    The operating point is the settled reset with PD low and the timer run out: RESET, T1, T2 (and FIRST where
    the netlist has it) and TM are held by .ic, which ngspice releases as the transient starts. The reset then
    ends at once, as it does after a conversion once the latches are clear, and the ramps start. Each run solves
    its operating point with its own Is, so the IS gate line starts settled.
    """
    folder = Path(folder)
    has_first = "FIRST" in nets(Path(netlist).read_text(), "cti_converter")
    columns = probes(has_first)
    _, isa, _, _ = currents(record)
    lines = start_lines(record, corner, vdd, header, netlist, f"* cti_converter offset sample at {corner}", isa,
                        has_first)
    for number, (label, current) in enumerate(runs(record, zero)):
        stop = END_ALLOWANCE + transfer.conversion_time(record, corner, current)
        lines += run_lines(label, current, stop, vdd, f"{label}.dat", columns, number == 0)
    lines += ["quit", ".endc", ".end", ""]
    path = folder / "offset.sp"
    path.write_text("\n".join(lines))
    return path


# OUTPUT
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


def conversion(wave, vdd, label, pulses_expected):
    """The single conversion of one run: the reset ends once, the ramps run and EOC rises with the given
    number of OUT pulses before it. Returns the pulse width, or None for a run without a pulse."""
    common.within_rails(wave, vdd, RAILED)
    level = common.LEVEL_FRACTION * vdd
    starts = common.crossings(wave.time, wave["reset"], level, False)
    if len(starts) != 1:
        raise BenchError(f"run {label}: the reset ended {len(starts)} times, expected once")
    found = common.conversions(wave, vdd, after=starts[0])
    if not found:
        raise BenchError(f"run {label}: no EOC after the reset ended at {starts[0] * 1e6:.3f} us")
    if len(found) > 1:
        raise BenchError(f"run {label}: {len(found)} EOC, expected one")
    pulses = common.pulses(wave.time, wave["out"], level)
    if len(pulses) != pulses_expected or len(found[0]["pulses"]) != pulses_expected:
        raise BenchError(f"run {label}: {len(pulses)} OUT pulses, expected {pulses_expected}")
    return pulses[0].width if pulses else None


def analyse(record, vdd, folder, netlist, output, zero=False):
    folder = Path(folder)
    has_first = "FIRST" in nets(Path(netlist).read_text(), "cti_converter")
    names = list(probes(has_first))
    labels = [label for label, _ in runs(record, zero)]
    if check_output(output, labels) != len(labels):
        raise BenchError("a run ended without reaching its EOC")
    widths = {}
    for label, current in runs(record, zero):
        wave = common.read_wave(folder / f"{label}.dat", names)
        held_state(wave, vdd, has_first)
        widths[label] = conversion(wave, vdd, label, 1 if current > 0 else 0)
    reference, isa, isb, full_scale = currents(record)
    return figures(widths["a"], widths["b"], reference, isa, isb, full_scale)
