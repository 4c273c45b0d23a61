"""Slope of RAMP on the extracted cti_ramp against I/Cx, for one signoff corner."""

import json
import math
import re
import subprocess
from pathlib import Path

from . import common
from .common import BenchError

ROOT = Path(__file__).resolve().parents[2]
BODY = ROOT / "benches" / "ramp_slope.sp"
DEVICES = ROOT / "build" / "sky130" / "cti_ramp.json"
MEASURED = re.compile(r"^measured (\w+) (\S+)\s*$", re.MULTILINE)
QUANTITIES = ("sink_current_a", "design_capacitance_f", "slope_v_per_s")
CASCODE_SHIFT = 0.4
BIAS_CURRENT = 1e-6
TIMEOUT = 600


def parse_measured(output):
    """The measured quantities that the deck echoes, each present once, finite and positive."""
    values = {}
    for name, text in MEASURED.findall(output):
        if name in values:
            raise BenchError(f"{name} was printed twice")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name} is not a number: '{text}'") from None
        values[name] = value
    for name in QUANTITIES:
        if name not in values:
            raise BenchError(f"ngspice printed no {name}")
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise BenchError(f"{name} = {values[name]} is not a positive number")
    return values


def slope_error_pct(slope, current, design_capacitance, wiring):
    """100 (S / (I / Cx) - 1) with Cx the designed MiM value plus the wiring on RAMP."""
    for name, value in (("slope", slope), ("current", current), ("design capacitance", design_capacitance)):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} {value} is not a positive number")
    if not math.isfinite(wiring) or wiring < 0:
        raise BenchError(f"wiring capacitance {wiring} is negative or not a number")
    expected = current / (design_capacitance + wiring)
    return 100.0 * (slope / expected - 1.0)


def load_record(path):
    """The device list that cti build wrote beside the views."""
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"device list {path} is missing; run cti build first") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"device list {path} is not JSON: {error}") from None


def find_device(record, key, value):
    for device in record.get("devices", []):
        if device.get(key) == value:
            return device
    raise BenchError(f"device list has no device with {key} {value}")


def deck(header, netlist, mim, mirror):
    return "\n".join([
        "* cti_ramp slope on the extracted netlist",
        f".include {header}",
        f".include {netlist}",
        f".param unit_w={mim['unit_width']} unit_l={mim['unit_length']} units={mim['rows'] * mim['columns']}",
        f".param bias_w={mirror['width'] * mirror['fingers']:.6g} bias_l={mirror['length']}",
        f".param ibias={BIAS_CURRENT:g} casc_shift={CASCODE_SHIFT}",
        f".include {BODY}",
        ".end",
        "",
    ])


def measure(header, netlist, folder):
    """The measured quantities, the wiring on RAMP and the slope error of one run in folder."""
    record = load_record(DEVICES)
    mim = find_device(record, "type", "MimArray")
    mirror = find_device(record, "role", "mirror")
    wiring = common.wiring_capacitance(netlist.read_text(), "cti_ramp", "RAMP")
    path = folder / "ramp_slope.sp"
    path.write_text(deck(header, netlist, mim, mirror))
    # ngspice without common.run, which would add the kit's .spiceinit and change the run
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    (folder / "ramp_slope.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode}; see ramp_slope.out")
    measured = parse_measured(run.stdout)
    error = slope_error_pct(measured["slope_v_per_s"], measured["sink_current_a"],
                            measured["design_capacitance_f"], wiring)
    return {**measured, "wiring_f": wiring, "slope_error_pct": error}
