import argparse
import resource
import subprocess
import sys
from pathlib import Path

from .. import kit
from . import common, offset, powerdown, ramp_slope, release, settled, transfer
from .common import BenchError

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "build" / "sky130" / "cti_converter.design.json"
TIMEOUT = 1800                  # s for each ngspice run
POWERDOWN_TIMEOUT = 600


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# BENCHES
def run_transfer(arguments):
    run = common.signoff_run()
    chosen = kit.load("sky130")
    record = common.load_record(RECORD)
    netlist = run.netlist.read_text()
    wiring = common.wiring_capacitance(netlist, "cti_converter", "RAMP")
    difference = common.ramp_wiring_difference(wiring, common.wiring_capacitance(netlist, "cti_converter", "RAMPR"))
    paths = transfer.decks(chosen, record, run.corner, run.vdd, run.header, run.netlist, run.folder)
    output = transfer.run(paths, TIMEOUT, common.spice_init(chosen), run.vdd, record)
    figures = transfer.analyse(record, run.corner, run.vdd, run.folder, output, wiring)
    lines = [f"{name} = {figures[name]:.6g}" for name in ("gain_us_per_ua", "g4_us_per_ua", "zero_ua", "dt_min_ns",
                                                          "dt_max_ns", "capacitance_pf", "wiring_ff", "r2_kohm")]
    lines.append(f"wiring_difference_ff = {difference * 1e15:.6g}")
    return lines + [f"{name} = {figures[name]:.4f}"
                    for name in ("gain_error_pct", "inl_pct_fs", "rate_ksps", "idd_active_ua")]


def run_offset(arguments):
    run = common.signoff_run()
    # required, though unused here: the mismatch seed reaches ngspice through the header
    common.signoff_variable("SIGNOFF_SEED")
    record = common.load_record(RECORD)
    path = offset.deck(record, run.corner, run.vdd, run.header, run.netlist, run.folder, arguments.zero)
    waves = [f"{label}.dat" for label, _ in offset.runs(record, arguments.zero)]
    _, start, _, _ = offset.currents(record)
    output = settled.run(path, TIMEOUT, common.spice_init(kit.load("sky130")), waves, run.vdd,
                         settled.reset_top(record, start, run.vdd))
    figures = offset.analyse(record, run.vdd, run.folder, run.netlist, output, arguments.zero)
    return [f"offset_pct_fs = {figures['offset_pct_fs']:.5f}",
            f"dta_ns = {figures['dta_s'] * 1e9:.4f}",
            f"dtb_ns = {figures['dtb_s'] * 1e9:.4f}",
            f"gain_ns_per_ua = {figures['gain_s_per_a'] * 1e3:.5f}",
            f"cpu_s = {cpu_seconds():.2f}"]


def run_startup(arguments):
    run = common.signoff_run()
    chosen = kit.load("sky130")
    record = common.load_record(RECORD)
    paths = release.decks(record, run.corner, run.vdd, run.header, run.netlist, run.folder)
    init = common.spice_init(chosen)
    waves = {}
    for key, path in paths.items():
        common.run(path, TIMEOUT, init)
        waves[key] = common.within_rails(common.read_wave(path.with_suffix(".dat")), run.vdd)
    results = release.by_inputs(waves, run.vdd)
    lines = []
    for inputs, result in results.items():
        about = release.describe(inputs)
        numbers = release.SETTLED_OF[inputs]
        settled = (f"conversion {numbers[0]}" if len(numbers) == 1
                   else f"mean of conversions {numbers[0]} to {numbers[-1]}")
        lines += [f"* {about}, {name} current, {label}: {value * 1e6:.4f} us"
                  for (name, label), value in result["times"].items()]
        lines += [f"* {about}, settled width at {name} current ({settled}): "
                  + ("none" if width is None else f"{width * 1e9:.3f} ns") for name, width in result["settled"].items()]
    worst = max(result["release_us"] for result in results.values())
    return lines + [f"release_us = {worst:.4f}"]


def run_powerdown(arguments):
    run = common.signoff_run()
    record = common.load_record(RECORD)
    path = powerdown.deck(record, run.vdd, run.header, run.netlist, run.folder)
    init = common.spice_init(kit.load("sky130"))
    figures = powerdown.analyse(record, run.vdd, common.run(path, POWERDOWN_TIMEOUT, init))
    return [f"inputs_ua = {figures['inputs_ua']:.6g}", f"idd_pd_na = {figures['idd_pd_na']:.4f}"]


def run_ramp(arguments):
    header = common.signoff_variable("SIGNOFF_HEADER")
    netlist = Path(common.signoff_variable("SIGNOFF_NETLIST"))
    folder = Path(common.signoff_variable("SIGNOFF_DIR"))
    figures = ramp_slope.measure(header, netlist, folder)
    return [f"slope_v_per_us = {figures['slope_v_per_s'] * 1e-6:.6g}",
            f"sink_current_ua = {figures['sink_current_a'] * 1e6:.6g}",
            f"design_capacitance_pf = {figures['design_capacitance_f'] * 1e12:.6g}",
            f"wiring_ff = {figures['wiring_f'] * 1e15:.6g}",
            f"slope_error_pct = {figures['slope_error_pct']:.4f}"]


BENCHES = {
    "transfer": (run_transfer, "transfer", "gain error, INL, rate and active current of cti_converter"),
    "offset": (run_offset, "offset", "offset of cti_converter for one mismatch sample"),
    "startup": (run_startup, "startup", "release of cti_converter: the first conversion after each fall of PD"),
    "powerdown": (run_powerdown, "powerdown", "supply current of cti_converter in power-down"),
    "ramp": (run_ramp, "ramp_slope", "slope of RAMP on cti_ramp against I/Cx"),
}


# RUNNER
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cti.benches",
                                     description="One signoff bench at the corner and sample that signoff sets "
                                                 "in the SIGNOFF_* variables.")
    names = parser.add_subparsers(dest="bench", required=True, metavar="NAME")
    for name, (_, _, about) in BENCHES.items():
        command = names.add_parser(name, help=about, description=about)
        if name == "offset":
            command.add_argument("--zero", action="store_true", help="add a conversion at Is = 0 (review case T3)")
    arguments = parser.parse_args(argv)
    function, label, _ = BENCHES[arguments.bench]
    try:
        lines = function(arguments)
    except (BenchError, kit.KitError, OSError, ValueError, subprocess.TimeoutExpired) as problem:
        print(f"{label}: {problem}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
