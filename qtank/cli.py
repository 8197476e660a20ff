import argparse
import os
import sys
from pathlib import Path

from qtank import corners, handcheck, tables

# steps of the sizing flow, in order; none is built yet
STEPS = {
    "kit": "kit values from the Magic tech file and the combined models",
    "spiral": "spiral geometry and its Crols model",
    "size": "design.toml with every size, code width and predicted figure",
    "netlist": "the core's netlist, the spiral model and bench parameters",
    "layout": "Magic layout of the core and the spiral",
    "views": "xschem symbol, LEF and Verilog-A model",
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="qtank", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in STEPS.items():
        commands.add_parser(name, help=f"{text} (not built yet)")
    table = commands.add_parser("tables", help="gm/ID tables of nfet_01v8 and pfet_01v8 at the specification's corners")
    table.add_argument("--out", type=Path, default=Path("build/tables"))
    table.add_argument("--limits", type=Path, default=corners.LIMITS)
    table.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    table.add_argument("--pdk", default=os.environ.get("PDK", "sky130A"))
    table.add_argument("--corner", action="append", help="build this corner only (repeatable)")
    table.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default: one a core, at most one a corner)")
    table.add_argument("--no-build", action="store_true", help="use the tables already built")
    table.add_argument("--op-slice", action="store_true",
                       help="also time one corner's VGS and VDS axes one operating point at a time and scale it to the grid")
    table.add_argument("--digest", type=Path, help="write a digest of fixed grid points to this file")
    hand = commands.add_parser("hand", help="hold docs/design.md's hand table against an ngspice operating point")
    hand.add_argument("--root", type=Path, default=Path.cwd())
    args = parser.parse_args(argv)

    if args.command == "tables":
        args.argv = list(argv if argv is not None else sys.argv[1:])
        return tables.main(args)
    if args.command in STEPS:
        print(f"qtank {args.command}: not built yet ({STEPS[args.command]}); see signoff/pending", file=sys.stderr)
        return 2
    return handcheck.main(args.root)


if __name__ == "__main__":
    sys.exit(main())
