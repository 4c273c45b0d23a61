#!/usr/bin/env python3
"""Transfer bench of cti_converter at one signoff corner: gain error, INL, rate and active current."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cti import kit  # noqa: E402
from cti.benches import common, transfer  # noqa: E402
from cti.benches.common import BenchError  # noqa: E402

TIMEOUT = 1800


def main():
    try:
        run = common.signoff_run()
        header, netlist, folder, corner, vdd = run.header, run.netlist, run.folder, run.corner, run.vdd
        chosen = kit.load("sky130")
        record = common.load_record(ROOT / "build" / "sky130" / "cti_converter.design.json")
        wiring = common.wiring_capacitance(netlist.read_text(), "cti_converter", "RAMP")
        paths = transfer.decks(chosen, record, corner, vdd, header, netlist, folder)
        output = transfer.run(paths, TIMEOUT, common.spice_init(chosen))
        figures = transfer.analyse(record, corner, vdd, folder, output, wiring)
    except (BenchError, kit.KitError, OSError, ValueError) as problem:
        print(f"transfer: {problem}", file=sys.stderr)
        return 1
    for name in ("gain_us_per_ua", "g4_us_per_ua"):
        print(f"{name} = {figures[name]:.6g}")
    for name in ("zero_ua", "dt_min_ns", "dt_max_ns", "capacitance_pf", "wiring_ff", "r2_kohm"):
        print(f"{name} = {figures[name]:.6g}")
    for name in ("gain_error_pct", "inl_pct_fs", "rate_ksps", "idd_active_ua"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
