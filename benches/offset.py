#!/usr/bin/env python3
"""Offset bench of cti_converter at one signoff corner and mismatch sample."""

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cti import kit  # noqa: E402
from cti.benches import common, offset  # noqa: E402
from cti.benches.common import BenchError  # noqa: E402

TIMEOUT = 1800


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--zero", action="store_true", help="add a conversion at Is = 0 (review case T3)")
    arguments = parser.parse_args()
    try:
        run = common.signoff_run()
        header, netlist, folder, corner, vdd = run.header, run.netlist, run.folder, run.corner, run.vdd
        common.signoff_variable("SIGNOFF_SEED")     # the mismatch seed reaches ngspice through the header
        record = common.load_record(ROOT / "build" / "sky130" / "cti_converter.design.json")
        path = offset.deck(record, corner, vdd, header, netlist, folder, arguments.zero)
        output = common.run(path, TIMEOUT, common.spice_init(kit.load("sky130")))
        figures = offset.analyse(record, vdd, folder, netlist, output, arguments.zero)
    except (BenchError, kit.KitError, OSError, ValueError) as problem:
        print(f"offset: {problem}", file=sys.stderr)
        return 1
    print(f"offset_pct_fs = {figures['offset_pct_fs']:.5f}")
    print(f"dta_ns = {figures['dta_s'] * 1e9:.4f}")
    print(f"dtb_ns = {figures['dtb_s'] * 1e9:.4f}")
    print(f"gain_ns_per_ua = {figures['gain_s_per_a'] * 1e3:.5f}")
    print(f"cpu_s = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
