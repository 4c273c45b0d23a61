"""Transfer bench of cti_converter: dt at equally spaced Is, gain against equation (4), INL, rate and current."""

import json
from pathlib import Path

from . import bench
from .bench import BenchError

POINTS = 11
TIME_MARGIN = 1.3               # on the longest conversion the design record predicts at the corner
DELAY_ALLOWANCE = 0.5e-6        # s, comparator delays and the latches, both trips
HOLD_ALLOWANCE = 1.5e-6         # s from PD falling to the first ramp start
MEASURED = 2                    # the second conversion after release is measured, the first only counted
REFERENCE_DROP = 0.4            # V across the reference R2 chain, about the drop at mid-range Is


def load_record(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"design record {path} is missing; run cti size first") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"design record {path} is not JSON: {error}") from None


def currents(record, points=POINTS):
    spec = record["spec"]
    low, high = spec["sense_current_min_a"], spec["sense_current_max_a"]
    return [low + (high - low) * k / (points - 1) for k in range(points)]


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


def reference_lines(kit, record):
    """One designed MiM unit and one R2 chain with this corner's models, for G4."""
    unit = record["capacitor"]["unit_side_um"]
    resistor = record["resistors"]["R2"]
    vdd = record["spec"]["supply_v"]
    top = vdd - record["top_resistance_ohm"] * 2.0 * record["spec"]["reference_current_a"]
    lines = [f"xcref cref 0 {kit.devices['mim']} w={unit:.6g} l={unit:.6g}", "vcref cref 0 0",
             f"vrp rp 0 {top:.6g}", f"vrm rm 0 {top - REFERENCE_DROP:.6g}"]
    nets = ["rp"] + [f"rref{k}" for k in range(1, resistor["segments"])] + ["rm"]
    for k in range(resistor["segments"]):
        lines.append(f"xrref{k} {nets[k]} {nets[k + 1]} 0 {kit.devices['resistor']} "
                     f"w={resistor['width']:.6g} l={resistor['segment_length']:.6g}")
    return lines


def decks(kit, record, corner, vdd, header, netlist, folder, points=None):
    """The reference deck (MiM unit and R2 chain for G4), then one deck for each Is point.

    Each point runs in an ngspice process of its own, so that no point starts from the numerical state
    that an earlier one left behind.
    """
    values = points if points is not None else currents(record)
    ir = record["spec"]["reference_current_a"]
    folder = Path(folder)
    head = [f".include {header}", f".include {netlist}"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"option {bench.OPTIONS}"]
    reference = [f"* cti_converter transfer references at {corner}"] + head + reference_lines(kit, record)
    reference += control + ["op", f"let cunit = {kit.tables['capacitance'].format(instance='xcref')}",
                            f"let rref = {REFERENCE_DROP} / i(vrp)",
                            "echo \"measured unit_capacitance_f $&cunit\"", "echo \"measured r2_ohm $&rref\"",
                            "quit", ".endc", ".end", ""]
    paths = [folder / "reference.sp"]
    paths[0].write_text("\n".join(reference))
    for k, current in enumerate(values):
        stop = HOLD_ALLOWANCE + MEASURED * conversion_time(record, corner, current) + reset_time(record)
        lines = [f"* cti_converter transfer point {k} at {corner}"] + head
        lines += bench.source_lines(vdd, ir, current, bench.release_pulse(vdd))
        lines += control + bench.point_lines(k, current, stop, f"point{k}.dat") + ["quit", ".endc", ".end", ""]
        path = folder / f"point{k}.sp"
        path.write_text("\n".join(lines))
        paths.append(path)
    return paths


def run(paths, timeout, init):
    """Every deck in turn; the output of the reference deck, which analyse reads."""
    outputs = [bench.run(path, timeout, init) for path in paths]
    return outputs[0]


def point_width(wave, vdd, current):
    """dt of the second conversion after release, which must carry exactly one OUT pulse, as the first must.

    The bias of the copies settles over the first conversion, so that one is only checked.
    """
    bench.within_rails(wave, vdd)
    found = bench.conversions(wave, vdd, after=bench.PD_FALL)
    if len(found) < MEASURED:
        raise BenchError(f"{len(found)} EOC at Is = {current * 1e6:.4g} uA, expected {MEASURED}")
    for number, conversion in enumerate(found[:MEASURED], start=1):
        if len(conversion["pulses"]) != 1:
            raise BenchError(f"{len(conversion['pulses'])} OUT pulses in conversion {number} at "
                             f"Is = {current * 1e6:.4g} uA")
    return found[MEASURED - 1]["pulses"][0].width, found


def analyse(record, corner, vdd, folder, output, wiring, points=None):
    values = points if points is not None else currents(record)
    spec = record["spec"]
    ir = spec["reference_current_a"]
    units = record["capacitor"]["units"]
    capacitance = units * abs(bench.measured(output, "unit_capacitance_f")) + wiring
    # i(vrp) is negative, so the reference resistance is printed with its sign
    resistance = abs(bench.measured(output, "r2_ohm"))
    reference = bench.equation4(capacitance, resistance, ir)
    widths = []
    rate = current_draw = None
    for k, current in enumerate(values):
        wave = bench.read_wave(Path(folder) / f"point{k}.dat")
        width, found = point_width(wave, vdd, current)
        widths.append(width)
        if current == max(values):
            # one whole period: the reset after the first conversion and the second conversion
            start, end = found[0]["eoc"], found[1]["eoc"]
            rate = 1.0 / (end - start)
            current_draw = -bench.mean_current(wave.time, wave["idd"], start, end)
    figures = bench.transfer_figures(values, widths, reference)
    return {
        "gain_error_pct": figures["gain_error_pct"],
        "inl_pct_fs": figures["inl_pct_fs"],
        "rate_ksps": rate * 1e-3,
        "idd_active_ua": current_draw * 1e6,
        "gain_us_per_ua": figures["gain_s_per_a"],
        "g4_us_per_ua": reference,
        "zero_ua": figures["zero_a"] * 1e6,
        "dt_min_ns": widths[values.index(min(values))] * 1e9,
        "dt_max_ns": widths[values.index(max(values))] * 1e9,
        "capacitance_pf": capacitance * 1e12,
        "wiring_ff": wiring * 1e15,
        "r2_kohm": resistance * 1e-3,
        "widths": widths,
    }


# COMMON-MODE RANGE AT THE LOWEST THRESHOLD
COMMON_MODE_GUARD = 0.05        # V below the lowest threshold that comparator 2 must still resolve


def common_mode_points(record, corner):
    """Is,max less one step, Is,max, and the current that takes TH2 the guard below its lowest level."""
    spec = record["spec"]
    high = spec["sense_current_max_a"]
    step = spec["full_scale_a"] / (POINTS - 1)
    resistance = record["resistors"]["R2"]["corners_ohm"][corner]
    return [high - step, high, high + COMMON_MODE_GUARD / resistance]


def slope_change_pct(points, widths):
    """Change of the dt slope from the last step inside the range to the step past its lowest threshold."""
    if len(points) != 3 or len(widths) != 3:
        raise BenchError("the common-mode check takes three points")
    inside = (widths[1] - widths[0]) / (points[1] - points[0])
    past = (widths[2] - widths[1]) / (points[2] - points[1])
    if inside <= 0:
        raise BenchError("dt does not grow inside the range")
    return 100.0 * (past / inside - 1.0)
