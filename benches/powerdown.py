#!/usr/bin/env python3
"""Power-down supply current of cti_converter at one signoff corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cti import kit  # noqa: E402
from cti.benches import common, powerdown  # noqa: E402
from cti.benches.common import BenchError  # noqa: E402

TIMEOUT = 600


def main():
    try:
        run = common.signoff_run()
        header, netlist, folder, vdd = run.header, run.netlist, run.folder, run.vdd
        record = common.load_record(ROOT / "build" / "sky130" / "cti_converter.design.json")
        path = powerdown.deck(record, vdd, header, netlist, folder)
        init = common.spice_init(kit.load("sky130"))
        figures = powerdown.analyse(record, vdd, common.run(path, TIMEOUT, init))
    except (BenchError, kit.KitError, OSError, ValueError) as problem:
        print(f"powerdown: {problem}", file=sys.stderr)
        return 1
    print(f"inputs_ua = {figures['inputs_ua']:.6g}")
    print(f"idd_pd_na = {figures['idd_pd_na']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
