#!/usr/bin/env python3
"""Release bench of cti_converter at one signoff corner: the first conversion after each fall of PD."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cti import kit  # noqa: E402
from cti.benches import common, release  # noqa: E402
from cti.benches.common import BenchError  # noqa: E402

TIMEOUT = 1800


def main():
    try:
        run = common.signoff_run()
        header, netlist, folder, corner, vdd = run.header, run.netlist, run.folder, run.corner, run.vdd
        chosen = kit.load("sky130")
        record = common.load_record(ROOT / "build" / "sky130" / "cti_converter.design.json")
        paths = release.decks(record, corner, vdd, header, netlist, folder)
        init = common.spice_init(chosen)
        waves = {}
        for name, path in paths.items():
            common.run(path, TIMEOUT, init)
            waves[name] = common.within_rails(common.read_wave(folder / f"{name}.dat"), vdd)
        result = release.figures(waves, vdd)
    except (BenchError, kit.KitError, OSError, ValueError) as problem:
        print(f"startup: {problem}", file=sys.stderr)
        return 1
    for (name, label), value in result["times"].items():
        print(f"* {name} current, {label}: {value * 1e6:.4f} us")
    for name, width in result["settled"].items():
        print(f"* settled width at {name} current: " + ("none" if width is None else f"{width * 1e9:.3f} ns"))
    print(f"release_us = {result['release_us']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
