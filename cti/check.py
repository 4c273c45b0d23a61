"""cti check: the sized netlist at the typical corner, against the gain and INL rows and the own benches."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .benches import common, powerup, settled, transfer
from .benches.common import BenchError
from .kit import KitError

CORNER = "tt"
CONVERSIONS = 5                 # at Is,min and at Is,max, one OUT pulse for each EOC
OPEN_CONVERSIONS = 4            # at Is = 0
OVER_RANGE = 10e-6              # A, twice Is,max (review case Q7)
OVER_RANGE_CONVERSIONS = 3
PERIOD_TOLERANCE = 1.3          # on the period the design record predicts
MIN_EOC = 50e-9                 # s, shortest EOC pulse that a reader of the pin can be asked to catch
TIMEOUT = 1800


class CheckError(Exception):
    pass


def limits(kit):
    """The gain and INL rows of the kit's locked limits file."""
    try:
        rows = kit.spec_rows()
    except KitError as error:
        raise CheckError(str(error)) from None
    try:
        return {"gain": (rows["gain"]["min"], rows["gain"]["max"]), "inl": rows["inl"]["max"]}
    except KeyError as missing:
        raise CheckError(f"limits file {kit.limits} has no gain or inl row with its bound ({missing})") from None


def header(kit, folder):
    corner = kit.corner(CORNER)
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(kit.model_lines(corner) + [f".temp {corner.temp:g}", ""]))
    return path, corner


def period(record, current):
    """Longest conversion plus the reset that the design record predicts, at the typical corner."""
    return common.conversion_time(record, CORNER, current) + common.reset_time(record)


def conversion_deck(record, vdd, head, netlist, folder, name, current, count):
    """count conversions at one input current, from an operating point in power-down."""
    ir = record["spec"]["reference_current_a"]
    stop = common.HOLD_ALLOWANCE + count * period(record, current)
    lines = [f"* cti_converter {name}", f".include {head}", f".include {netlist}"]
    lines += common.source_lines(vdd, ir, current, common.release_pulse(vdd))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"option {common.OPTIONS}"]
    lines += common.point_lines(name, current, stop, f"{name}.dat")
    lines += ["quit", ".endc", ".end", ""]
    path = Path(folder) / name / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# OWN BENCHES
def one_pulse_each(found, count, label):
    """count conversions, each with exactly one OUT pulse (review case R5)."""
    if len(found) < count:
        raise CheckError(f"{label}: {len(found)} EOC, expected {count}")
    for number, conversion in enumerate(found[:count], start=1):
        if len(conversion["pulses"]) != 1:
            raise CheckError(f"{label}: conversion {number} has {len(conversion['pulses'])} OUT pulses")
    return [conversion["pulses"][0].width for conversion in found[:count]]


def regular(found, count, longest, label):
    """At least count EOC, none later than longest after the one before, each but the last at least MIN_EOC long."""
    if len(found) < count:
        raise CheckError(f"{label}: {len(found)} EOC, expected {count}")
    ends = [conversion["eoc"] for conversion in found[:count]]
    gaps = [later - earlier for earlier, later in zip(ends, ends[1:])]
    if gaps and max(gaps) > longest:
        raise CheckError(f"{label}: {max(gaps) * 1e6:.3f} us between two EOC, at most {longest * 1e6:.3f} us")
    widths = [conversion["eoc_width"] for conversion in found[:count - 1]]
    if None in widths or min(widths) < MIN_EOC:
        shortest = "no end" if None in widths else f"{min(widths) * 1e9:.1f} ns"
        raise CheckError(f"{label}: EOC pulse of {shortest}, at least {MIN_EOC * 1e9:.0f} ns")
    return gaps


def judge_open(found, record):
    """Is = 0 (an open channel): no OUT pulse, and EOC still comes at the expected rate (R5, Q5)."""
    pulses = sum(len(conversion["pulses"]) for conversion in found)
    if pulses:
        raise CheckError(f"Is = 0: {pulses} OUT pulses, expected none")
    gaps = regular(found, OPEN_CONVERSIONS, PERIOD_TOLERANCE * period(record, 0.0), "Is = 0")
    return f"Is = 0: no OUT pulse, {len(found)} EOC, longest period {max(gaps) * 1e6:.3f} us"


def judge_range(found, current, record):
    widths = one_pulse_each(found, CONVERSIONS, f"Is = {current * 1e6:.4g} uA")
    regular(found, CONVERSIONS, PERIOD_TOLERANCE * period(record, current), f"Is = {current * 1e6:.4g} uA")
    return f"Is = {current * 1e6:.4g} uA: one OUT pulse in each of {CONVERSIONS} conversions, " \
           f"dt {min(widths) * 1e9:.2f} ns to {max(widths) * 1e9:.2f} ns"


def judge_over_range(found, record, full_scale_width):
    """Above the range the floor detector ends the conversion: a pulse longer than at Is,max, then a reset (Q7)."""
    label = f"Is = {OVER_RANGE * 1e6:g} uA"
    widths = one_pulse_each(found, OVER_RANGE_CONVERSIONS, label)
    if min(widths) <= full_scale_width:
        raise CheckError(f"{label}: OUT pulse of {min(widths) * 1e9:.1f} ns, not longer than "
                         f"{full_scale_width * 1e9:.1f} ns at Is,max")
    regular(found, OVER_RANGE_CONVERSIONS, PERIOD_TOLERANCE * period(record, OVER_RANGE), label)
    return f"{label}: {OVER_RANGE_CONVERSIONS} conversions, OUT pulses of {min(widths) * 1e9:.1f} ns " \
           f"to {max(widths) * 1e9:.1f} ns"


def zero_allowance(record):
    """The mean offset allowance of the design record, in A."""
    try:
        allowance = float(record["budgets"]["offset"]["mean_allowance_na"]) * 1e-9
    except (KeyError, TypeError, ValueError):
        raise CheckError("the design record gives no mean offset allowance (budgets.offset.mean_allowance_na)") from None
    if not (math.isfinite(allowance) and allowance > 0):
        raise CheckError(f"the mean offset allowance {allowance * 1e9:g} nA is not a positive number")
    return allowance


def judge_transfer(figures, bounds, record):
    """Gain and INL rows, then the zero of the transfer line against Ir, which the mean offset allowance bounds."""
    low, high = bounds["gain"]
    if not low <= figures["gain_error_pct"] <= high:
        raise CheckError(f"gain: {figures['gain_error_pct']:.3f} % is outside {low:g} % to {high:g} %")
    if not figures["inl_pct_fs"] <= bounds["inl"]:
        raise CheckError(f"inl: {figures['inl_pct_fs']:.3f} % FS is above {bounds['inl']:g} % FS")
    allowance = zero_allowance(record)
    shift = figures["zero_ua"] * 1e-6 - record["spec"]["reference_current_a"]
    if not abs(shift) <= allowance:
        raise CheckError(f"zero: dt extrapolates to nothing at Is = {figures['zero_ua']:.4f} uA, "
                         f"{shift * 1e9:+.1f} nA from Ir, past the mean offset allowance of {allowance * 1e9:.1f} nA")
    return f"gain error {figures['gain_error_pct']:.3f} %, INL {figures['inl_pct_fs']:.3f} % FS, " \
           f"zero at {figures['zero_ua']:.4f} uA ({shift * 1e9:+.1f} nA from Ir)"


# RUN
def check(kit, record, netlist, folder, jobs=None, log=print, transfer_only=False):
    """Every run of the check side by side, each in its own folder; returns the report lines or raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bounds = limits(kit)
    head, corner = header(kit, folder)
    vdd = corner.vdd
    spec = record["spec"]
    netlist = Path(netlist).resolve()
    transfer_folder = folder / "transfer"
    transfer_folder.mkdir(exist_ok=True)
    transfer_runs = {f"transfer/{path.stem}": path
                     for path in transfer.decks(kit, record, CORNER, vdd, head.resolve(), netlist, transfer_folder)}
    cases = {"open": (0.0, OPEN_CONVERSIONS), "low": (spec["sense_current_min_a"], CONVERSIONS),
             "high": (spec["sense_current_max_a"], CONVERSIONS), "over": (OVER_RANGE, OVER_RANGE_CONVERSIONS)}
    # the VDD-ramp and outage runs are the longest, so they start first
    ramps = powerup.check_set(record)
    runs = {f"powerup/{case.name}": powerup.ramp_deck(record, CORNER, vdd, head.resolve(), netlist,
                                                       folder / "powerup", case) for case in ramps}
    runs["powerup/outage"], outage_times = powerup.outage_deck(record, CORNER, vdd, head.resolve(), netlist,
                                                               folder / "powerup", spec["sense_current_min_a"])
    for name, (current, count) in cases.items():
        runs[name] = conversion_deck(record, vdd, head.resolve(), netlist, folder, name, current, count)
    workers = jobs or len(os.sched_getaffinity(0))
    init = common.spice_init(kit)

    points = transfer.currents(record)

    def one(path):
        if path.parent == transfer_folder and path.stem.startswith("point"):
            level = settled.reset_top(record, points[int(path.stem[len("point"):])], vdd)
            return settled.run(path, TIMEOUT, init, [f"{path.stem}.dat"], vdd, level)
        return common.run(path, TIMEOUT, init)

    def simulate(batch):
        with ThreadPoolExecutor(max_workers=max(1, min(workers, len(batch)))) as pool:
            return dict(zip(batch, pool.map(one, batch.values())))

    # the transfer runs go first and alone, so that a failing gain or INL row ends the check early
    outputs = simulate(transfer_runs)
    figures = transfer.analyse(record, CORNER, vdd, transfer_folder, outputs["transfer/reference"], 0.0)
    report = [judge_transfer(figures, bounds, record)]
    log(report[0])
    if transfer_only:
        return report
    outputs.update(simulate(runs))

    found = {}
    for name in cases:
        wave = common.within_rails(common.read_wave(runs[name].parent / f"{name}.dat"), vdd)
        found[name] = common.conversions(wave, vdd, after=common.PD_FALL)
    report.append(judge_open(found["open"], record))
    report.append(judge_range(found["low"], spec["sense_current_min_a"], record))
    report.append(judge_range(found["high"], spec["sense_current_max_a"], record))
    full_scale = figures["dt_max_ns"] * 1e-9
    report.append(judge_over_range(found["over"], record, full_scale))
    window = powerup.WINDOW * (figures["dt_max_ns"] - figures["dt_min_ns"]) * 1e-9
    for case in ramps:
        report.append(powerup.analyse_ramp(record, CORNER, vdd, folder / "powerup", case, window))
    report += powerup.analyse_outage(outputs["powerup/outage"], folder / "powerup", vdd, outage_times, window,
                                     spec["sense_current_min_a"])
    for line in report[1:]:
        log(line)
    return report


def run_check(spec_path, out="build", jobs=None, log=print, transfer_only=False):
    from . import kit as kits
    from . import spec as specs

    spec = specs.load(spec_path)
    chosen = kits.load(spec.kit)
    folder = Path(out) / chosen.name
    record = common.load_record(folder / "cti_converter.design.json")
    netlist = folder / "cti_converter.spice"
    if not netlist.is_file():
        raise CheckError(f"{netlist} is missing; run cti build first")
    try:
        return check(chosen, record, netlist, folder / "check", jobs, log, transfer_only)
    except BenchError as error:
        raise CheckError(str(error)) from None
