"""Transfer bench of cti_converter: dt at equally spaced Is, gain against equation (4), INL, rate and current."""

from pathlib import Path

from . import common, settled
from .common import BenchError

POINTS = 11
REFERENCE_DROP = 0.4            # V across the reference R2 chain, about the drop at mid-range Is
SUPPLY_PROBES = {"pdl": "v(xdut.pdl)", "nrdy": "v(xdut.nrdy)", "idd": "i(vdd)"}
PERIOD_STOPS = 3                # EOC rise, EOC fall, EOC rise


def currents(record, points=POINTS):
    spec = record["spec"]
    low, high = spec["sense_current_min_a"], spec["sense_current_max_a"]
    return [low + (high - low) * k / (points - 1) for k in range(points)]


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


# DECKS
def columns(has_first):
    return {**settled.probes(has_first), **SUPPLY_PROBES}


def period_lines(label, stop, vdd, wave_path, probes):
    """A run through a whole period: the first conversion, the reset after its EOC and the second conversion.

    The first stop comes on the EOC rise and the second on its fall, so that the third can wait for the next
    rise.
    """
    rise = f"{settled.STOP_FRACTION * vdd:.4g}"
    fall = f"{(1.0 - settled.STOP_FRACTION) * vdd:.4g}"
    return [
        f"stop when v(eoc) > {rise}",
        f"tran {common.TRAN_STEP:.3g} {stop:.6g} 0 {settled.MAX_STEP:.3g}",
        "delete all",
        f"stop when v(eoc) < {fall}",
        "resume",
        "delete all",
        f"stop when v(eoc) > {rise}",
        "resume",
        "delete all",
        f"wrdata {wave_path} {' '.join(probes.values())}",
        f"echo \"run {label} done\"",
    ]


def decks(kit, record, corner, vdd, header, netlist, folder, points=None):
    """The reference deck (MiM unit and R2 chain for G4), then one deck for each Is point.

    Each point starts from the settled reset with PD low, as the offset bench does, and runs through one
    whole period: a first conversion, a real reset and the second conversion, whose dt counts. A conversion
    straight from the settled reset runs up to about 0.6 ns short at tt, and by a different amount at Is,min,
    because the comparators' second stages have not settled at the end of a real reset.
    """
    values = points if points is not None else currents(record)
    folder = Path(folder)
    found = settled.nets(Path(netlist).read_text(), "cti_converter")
    missing = [net for net in ("PDL", "NRDY") if net not in found]
    if missing:
        raise BenchError(f"the netlist has no supply detector net {', '.join(missing)}")
    has_first = "FIRST" in found
    probes = columns(has_first)
    head = [f".include {header}", f".include {netlist}"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"option {common.OPTIONS}"]
    reference = [f"* cti_converter transfer references at {corner}"] + head + reference_lines(kit, record)
    reference += control + ["op", f"let cunit = {kit.tables['capacitance'].format(instance='xcref')}",
                            f"let rref = {REFERENCE_DROP} / i(vrp)",
                            "echo \"measured unit_capacitance_f $&cunit\"", "echo \"measured r2_ohm $&rref\"",
                            "quit", ".endc", ".end", ""]
    paths = [folder / "reference.sp"]
    paths[0].write_text("\n".join(reference))
    for k, current in enumerate(values):
        label = f"point{k}"
        lines = settled.start_lines(record, corner, vdd, header, netlist,
                                    f"* cti_converter transfer point {k} at {corner}", current, has_first)
        conversion = common.conversion_time(record, corner, current)
        stop = settled.END_ALLOWANCE + 2 * conversion + common.reset_time(record)
        lines += period_lines(label, stop, vdd, f"{label}.dat", probes)
        path = folder / f"{label}.sp"
        path.write_text("\n".join(lines + ["quit", ".endc", ".end", ""]))
        paths.append(path)
    return paths


def run(paths, timeout, init, vdd, record, points=None):
    """Every deck in turn; the output of the reference deck, which analyse reads."""
    values = points if points is not None else currents(record)
    outputs = [common.run(paths[0], timeout, init)]
    for path, current in zip(paths[1:], values, strict=True):
        level = settled.reset_top(record, current, vdd)
        outputs.append(settled.run(path, timeout, init, [f"{path.stem}.dat"], vdd, level))
    return outputs[0]


# POINTS
def read_point(path):
    """A point's wave, with FIRST among its vectors where the deck probed it."""
    path = Path(path)
    try:
        head = path.read_text().split("\n", 1)[0].split()
    except FileNotFoundError:
        raise BenchError(f"ngspice wrote no {path.name}") from None
    has_first = columns(True)["first"] in head
    return common.read_wave(path, list(columns(has_first))), has_first


def start_state(wave, vdd, has_first):
    """The settled reset, and the supply detector reporting ready (PDL and NRDY low) for the whole run."""
    settled.held_state(wave, vdd, has_first)
    margin = settled.OP_STATE_MARGIN * vdd
    high = [f"{name} up to {max(wave[name]):.3f} V" for name in ("pdl", "nrdy") if max(wave[name]) > margin]
    if high:
        raise BenchError(f"the supply detector reports power-down: {', '.join(high)}")


def whole_period(wave, vdd, label):
    """dt of the second conversion, after a real reset, and the rate and mean supply current from the first
    EOC to the second."""
    common.within_rails(wave, vdd, settled.RAILED)
    level = common.LEVEL_FRACTION * vdd
    starts = common.crossings(wave.time, wave["reset"], level, False)
    if len(starts) != 2:
        raise BenchError(f"run {label}: the reset ended {len(starts)} times, expected twice")
    found = common.conversions(wave, vdd, after=starts[0])
    if len(found) != 2:
        raise BenchError(f"run {label}: {len(found)} EOC, expected two")
    if not found[0]["eoc"] < starts[1] < found[1]["eoc"]:
        raise BenchError(f"run {label}: the second reset does not end between the two EOC")
    pulses = common.pulses(wave.time, wave["out"], level)
    if len(pulses) != 2 or [len(conversion["pulses"]) for conversion in found] != [1, 1]:
        raise BenchError(f"run {label}: {len(pulses)} OUT pulses, expected one in each conversion")
    start, end = found[0]["eoc"], found[1]["eoc"]
    return {"width": found[1]["pulses"][0].width, "rate": 1.0 / (end - start),
            "current": -common.mean_current(wave.time, wave["idd"], start, end)}


def measure(folder, vdd, values):
    """dt at every point, then the rate and the supply current from the point at the largest Is."""
    folder = Path(folder)
    widths = []
    period = None
    for k, current in enumerate(values):
        label = f"point{k}"
        try:
            output = (folder / f"{label}.out").read_text()
        except FileNotFoundError:
            raise BenchError(f"ngspice left no {label}.out") from None
        stops = settled.check_output(output, [label])
        if stops != PERIOD_STOPS:
            raise BenchError(f"run {label} stopped {stops} times, expected {PERIOD_STOPS}")
        wave, has_first = read_point(folder / f"{label}.dat")
        start_state(wave, vdd, has_first)
        found = whole_period(wave, vdd, label)
        widths.append(found["width"])
        if current == max(values):
            period = found
    return widths, period["rate"], period["current"]


def analyse(record, corner, vdd, folder, output, wiring, points=None):
    values = points if points is not None else currents(record)
    spec = record["spec"]
    ir = spec["reference_current_a"]
    units = record["capacitor"]["units"]
    capacitance = units * abs(common.measured(output, "unit_capacitance_f")) + wiring
    # i(vrp) is negative, so the reference resistance is printed with its sign
    resistance = abs(common.measured(output, "r2_ohm"))
    reference = common.equation4(capacitance, resistance, ir)
    widths, rate, current_draw = measure(folder, vdd, values)
    figures = common.transfer_figures(values, widths, reference)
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
