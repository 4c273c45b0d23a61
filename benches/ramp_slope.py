#!/usr/bin/env python3
"""Slope of RAMP on the extracted cti_ramp against I/Cx, for one signoff corner."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "ramp_slope.sp"
MEASURED = re.compile(r"^measured (\w+) (\S+)\s*$", re.MULTILINE)
QUANTITIES = ("sink_current_a", "design_capacitance_f", "slope_v_per_s")
CASCODE_SHIFT = 0.4
BIAS_CURRENT = 1e-6


class BenchError(Exception):
    pass


def wiring_capacitance(netlist, cell="cti_ramp", net="RAMP"):
    """Sum of the extracted capacitors in cell that have one end on net, in F."""
    inside = False
    found_cell = False
    total = 0.0
    for raw in netlist.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = line.split()[1] == cell
            found_cell = found_cell or inside
            continue
        if lowered.startswith(".ends"):
            inside = False
            continue
        if not inside or not line or line.startswith("*") or line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise BenchError(f"unreadable capacitor line: {line}")
        if net not in fields[1:3]:
            continue
        total += _spice_number(fields[3])
    if not found_cell:
        raise BenchError(f"the extracted netlist holds no subcircuit {cell}")
    return total


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _spice_number(text):
    match = re.fullmatch(r"(?i)c?=?([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?f?", text.strip())
    if not match:
        raise BenchError(f"unreadable capacitance '{text}'")
    value = float(match.group(1))
    unit = (match.group(2) or "").lower()
    return value * _SCALE.get(unit, 1.0)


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


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; this bench runs under signoff")
    return value


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = Path(environment("SIGNOFF_NETLIST"))
        folder = Path(environment("SIGNOFF_DIR"))
        record = load_record(ROOT / "build" / "sky130" / "cti_ramp.json")
        mim = find_device(record, "type", "MimArray")
        mirror = find_device(record, "role", "mirror")
        wiring = wiring_capacitance(netlist.read_text())
        path = folder / "ramp_slope.sp"
        path.write_text(deck(header, netlist, mim, mirror))
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "ramp_slope.out").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise BenchError(f"ngspice exited with {run.returncode}; see ramp_slope.out")
        measured = parse_measured(run.stdout)
        error = slope_error_pct(measured["slope_v_per_s"], measured["sink_current_a"],
                                measured["design_capacitance_f"], wiring)
    except (BenchError, OSError, subprocess.TimeoutExpired) as problem:
        print(f"ramp_slope: {problem}", file=sys.stderr)
        return 1
    print(f"slope_v_per_us = {measured['slope_v_per_s'] * 1e-6:.6g}")
    print(f"sink_current_ua = {measured['sink_current_a'] * 1e6:.6g}")
    print(f"design_capacitance_pf = {measured['design_capacitance_f'] * 1e12:.6g}")
    print(f"wiring_ff = {wiring * 1e15:.6g}")
    print(f"slope_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
