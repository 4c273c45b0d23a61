import argparse
import os
import sys
from pathlib import Path

from . import build, check, crossings, kit, sizing, tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cti", description="Current-to-time interval converter generator")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="write the cell views into build/<kit>/")
    build_command.add_argument("--kit", default="sky130")
    build_command.add_argument("--out", default="build")
    tables_command = commands.add_parser("tables", help="sweep the gm/ID tables, mismatch and passives into "
                                                        "build/<kit>/gmid/")
    tables_command.add_argument("--kit", required=True)
    tables_command.add_argument("--out", default="build")
    tables_command.add_argument("--jobs", type=int, help="ngspice processes at once (default: one per core this process may use)")
    tables_command.add_argument("--corners", nargs="+", metavar="CORNER",
                                help="only these corners of the limits file, for quick looks and tests")
    size_command = commands.add_parser("size", help="size the converter of a typed specification into "
                                                    "build/<kit>/cti_converter.design.json")
    size_command.add_argument("spec", help="typed specification, e.g. specs/sky130_converter.toml")
    size_command.add_argument("--out", default="build")
    check_command = commands.add_parser("check", help="simulate the built netlist at tt against the gain and INL "
                                                      "rows and the own benches")
    check_command.add_argument("spec", help="typed specification, e.g. specs/sky130_converter.toml")
    check_command.add_argument("--out", default="build")
    check_command.add_argument("--transfer", action="store_true", help="the transfer run alone: gain, INL and "
                                                                        "the zero of the transfer line")
    check_command.add_argument("--jobs", type=int, help="ngspice processes at once (default: one per core this "
                                                        "process may use)")
    crossings_command = commands.add_parser("crossings", help="the crossing study: signoff's benches once at each "
                                                              "crossing of the ranges, outside CI")
    crossings_command.add_argument("--kit", default="sky130")
    crossings_command.add_argument("--netlist", help="netlist to simulate, e.g. signoff's extracted one "
                                                     "(default: the built schematic)")
    crossings_command.add_argument("--out", default="build/crossings")
    crossings_command.add_argument("--jobs", type=int, help="benches at once (default: one per core this process "
                                                            "may use)")
    crossings_command.add_argument("--only", nargs="+", metavar="CROSSING", help="only these crossings")
    crossings_command.add_argument("--benches", nargs="+", choices=crossings.BENCH_ORDER,
                                   default=list(crossings.BENCH_ORDER))
    crossings_command.add_argument("--report", action="store_true", help="print the tables of the results "
                                                                         "in --out, and run nothing")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "build":
            chosen = kit.load(arguments.kit)
            for path in build.build(chosen, Path(arguments.out) / chosen.name):
                print(path)
        elif arguments.command == "tables":
            chosen = kit.load(arguments.kit)
            tables.build(chosen, arguments.out, arguments.jobs, arguments.corners,
                         log=lambda line: print(line, flush=True))
        elif arguments.command == "size":
            path, record = sizing.write(arguments.spec, arguments.out)
            print(f"{path}: C = {record['ramp_capacitance_f'] * 1e12:.4g} pF, "
                  f"R = {record['threshold_resistance_ohm'] * 1e-3:.4g} kOhm, "
                  f"RT = {record['top_resistance_ohm'] * 1e-3:.4g} kOhm, "
                  f"G = {record['gain_s_per_a']:.4g} us/uA")
        elif arguments.command == "check":
            check.run_check(arguments.spec, arguments.out, arguments.jobs, transfer_only=arguments.transfer)
            print("cti check: pass")
        elif arguments.command == "crossings":
            chosen = kit.load(arguments.kit)
            results = Path(arguments.out) / "results.json"
            if not arguments.report:
                netlist = arguments.netlist or Path("build") / chosen.name / "cti_converter.spice"
                workers = arguments.jobs or len(os.sched_getaffinity(0))
                results = crossings.run(chosen, netlist, arguments.out, workers, arguments.only, arguments.benches,
                                        log=lambda line: print(line, flush=True))
            text, missed = crossings.report(chosen, results)
            print(text)
            for line in missed:
                print(f"cti crossings: {line['crossing']} {line['row']}: "
                      + (line.get("error") or f"{line['value']:.4g} {line['unit']}, margin {line['margin']:+.4g}"))
            binding = [line for line in missed if not line["informational"]]
            if any("error" in line for line in binding):
                return 1
            if binding:
                return crossings.MISSED
    except (kit.KitError, tables.TableError, check.CheckError, crossings.StudyError, ValueError, OSError) as error:
        print(f"cti: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
