# ============================================================================
# cli.py   truebias command line
# ============================================================================

import argparse
import sys

from . import design, layout, render
from .layout import pattern


def main(argv=None):
    parser = argparse.ArgumentParser(prog="truebias")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("netlists", "render build/cells/CELL.spice"),
                       ("layout", "write build/mag/CELL.tcl and build/layout/CELL.json")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("--design", default="design/nanobias.toml")
        sub.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlists":
            render.main(args.design, args.build)
        else:
            layout.main(args.design, args.build)
    except (design.DesignError, pattern.PatternError) as err:
        print(f"truebias {args.command}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
