"""Offset bench of cti_converter: conversions at a quarter and three quarters of the Is range, one mismatch sample."""

import math
from pathlib import Path

from . import common, settled
from .common import BenchError

QUARTERS = (0.25, 0.75)         # of the Is range, for dta and dtb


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
def run_lines(label, current, stop, vdd, wave_path, columns, first):
    """One run, stopped once its conversion has raised EOC."""
    lines = [] if first else [f"alter iis dc = {current:.6g}"]
    return lines + [
        f"stop when v(eoc) > {settled.STOP_FRACTION * vdd:.4g}",
        f"tran {common.TRAN_STEP:.3g} {stop:.6g} 0 {settled.MAX_STEP:.3g}",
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
    has_first = "FIRST" in settled.nets(Path(netlist).read_text(), "cti_converter")
    columns = settled.probes(has_first)
    _, isa, _, _ = currents(record)
    title = f"* cti_converter offset sample at {corner}"
    lines = settled.start_lines(record, corner, vdd, header, netlist, title, isa, has_first)
    for number, (label, current) in enumerate(runs(record, zero)):
        stop = settled.END_ALLOWANCE + common.conversion_time(record, corner, current)
        lines += run_lines(label, current, stop, vdd, f"{label}.dat", columns, number == 0)
    lines += ["quit", ".endc", ".end", ""]
    path = folder / "offset.sp"
    path.write_text("\n".join(lines))
    return path


# OUTPUT
def conversion(wave, vdd, label, pulses_expected):
    """The single conversion of one run: the reset ends once, the ramps run and EOC rises with the given
    number of OUT pulses before it. Returns the pulse width, or None for a run without a pulse."""
    common.within_rails(wave, vdd, settled.RAILED)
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
    has_first = "FIRST" in settled.nets(Path(netlist).read_text(), "cti_converter")
    names = list(settled.probes(has_first))
    labels = [label for label, _ in runs(record, zero)]
    if settled.check_output(output, labels) != len(labels):
        raise BenchError("a run ended without reaching its EOC")
    widths = {}
    for label, current in runs(record, zero):
        wave = common.read_wave(folder / f"{label}.dat", names)
        settled.held_state(wave, vdd, has_first)
        widths[label] = conversion(wave, vdd, label, 1 if current > 0 else 0)
    reference, isa, isb, full_scale = currents(record)
    return figures(widths["a"], widths["b"], reference, isa, isb, full_scale)
