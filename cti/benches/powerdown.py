"""Power-down bench of cti_converter: VDD current with PD high and both inputs still applied."""

from pathlib import Path

from . import common
from .common import BenchError

RAIL_MARGIN = 0.05              # V from a rail that a gate input in power-down may sit (review case T6)
GATE_INPUTS = ["pd", "xdut.pdb", "xdut.c1o", "xdut.c2o", "xdut.flb", "xdut.a1", "xdut.a2", "xdut.k1", "xdut.k2",
               "xdut.t1", "xdut.t1b", "xdut.t2", "xdut.t2b", "xdut.reset", "xdut.resetb", "xdut.tmb",
               "xdut.boost", "xdut.rd3", "xdut.resdb", "xdut.pdc", "xdut.rdy", "xdut.kick", "xdut.first",
               "xdut.firstb", "xdut.pdh", "xdut.sa", "xdut.nrdy", "xdut.pdl", "xdut.pdlb", "out", "eoc"]


def deck(record, vdd, header, netlist, folder):
    """One operating point in power-down at Is,max, the inputs fed from a supply of their own."""
    spec = record["spec"]
    lines = [f"* cti_converter power-down current", f".include {header}", f".include {netlist}"]
    lines += common.source_lines(vdd, spec["reference_current_a"], spec["sense_current_max_a"], f"dc {vdd}")
    lines += [".control", "set num_threads=1", "option reltol=1e-4", "op",
              "let supply = -i(vdd)", "let inputs = -i(vsrc)",
              "echo \"measured supply_a $&supply\"", "echo \"measured inputs_a $&inputs\""]
    for net in GATE_INPUTS:
        lines.append(f"echo \"level {net} $&v({net})\"")
    lines += ["quit", ".endc", ".end", ""]
    path = Path(folder) / "powerdown.sp"
    path.write_text("\n".join(lines))
    return path


def levels(output):
    values = {}
    for line in output.splitlines():
        if line.startswith("level "):
            fields = line.split()
            if len(fields) != 3:
                raise BenchError(f"unreadable level line: {line}")
            values[fields[1]] = common.spice_number(fields[2])
    missing = [net for net in GATE_INPUTS if net not in values]
    if missing:
        raise BenchError(f"ngspice printed no level of {', '.join(missing)}")
    return values


def analyse(record, vdd, output):
    """idd_pd_na, after checking that the inputs flow from their own supply and every gate input sits at a rail."""
    spec = record["spec"]
    supply = common.measured(output, "supply_a")
    inputs = common.measured(output, "inputs_a")
    expected = spec["reference_current_a"] + spec["sense_current_max_a"]
    if abs(inputs - expected) > 1e-3 * expected:
        raise BenchError(f"the input supply delivers {inputs * 1e6:.4g} uA, not Ir + Is,max = {expected * 1e6:.4g} uA")
    floating = {net: value for net, value in levels(output).items()
                if RAIL_MARGIN < value < vdd - RAIL_MARGIN}
    if floating:
        listed = ", ".join(f"{net} at {value:.3f} V" for net, value in sorted(floating.items()))
        raise BenchError(f"gate inputs off the rails in power-down: {listed}")
    return {"idd_pd_na": supply * 1e9, "inputs_ua": inputs * 1e6}
