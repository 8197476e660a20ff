import argparse
import sys
from pathlib import Path

from qtank import handcheck

# steps of the sizing flow, in order; none is built yet
STEPS = {
    "kit": "kit values from the Magic tech file and the combined models",
    "tables": "gm/ID tables of nfet_01v8 and pfet_01v8 at tt, ss and ff",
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
    hand = commands.add_parser("hand", help="hold docs/design.md's hand table against an ngspice operating point")
    hand.add_argument("--root", type=Path, default=Path.cwd())
    args = parser.parse_args(argv)

    if args.command in STEPS:
        print(f"qtank {args.command}: not built yet ({STEPS[args.command]}); see signoff/pending", file=sys.stderr)
        return 2
    return handcheck.main(args.root)


if __name__ == "__main__":
    sys.exit(main())
