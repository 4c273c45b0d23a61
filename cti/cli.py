import argparse
import sys
from pathlib import Path

from . import build, kit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cti", description="Current-to-time interval converter generator")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="write the cell views into build/<kit>/")
    build_command.add_argument("--kit", default="sky130")
    build_command.add_argument("--out", default="build")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "build":
            chosen = kit.load(arguments.kit)
            for path in build.build(chosen, Path(arguments.out) / chosen.name):
                print(path)
    except (kit.KitError, ValueError) as error:
        print(f"cti: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
