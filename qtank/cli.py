import argparse
import os
import sys
from pathlib import Path

from qtank import check, corners, handcheck, kit, netlist, search, size, spiral, tables

# steps of the sizing flow, in order; none is built yet
STEPS = {
    "layout": "Magic layout of the core and the spiral",
    "views": "xschem symbol, LEF and Verilog-A model",
}


def parser():
    top = argparse.ArgumentParser(prog="qtank", description="Sizes a Q-enhanced LC bandpass stage for one band on sky130.")
    commands = top.add_subparsers(dest="command", required=True)
    for name, text in STEPS.items():
        commands.add_parser(name, help=f"{text} (not built yet)")

    table = commands.add_parser("tables", help="gm/ID tables of nfet_01v8 and pfet_01v8 at the specification's corners")
    table.add_argument("--out", type=Path, default=Path("build/tables"), help="folder of the tables (default: build/tables)")
    table.add_argument("--limits", type=Path, default=corners.LIMITS, help=f"limits file that lists the corners (default: {corners.LIMITS})")
    table.add_argument("--pdk", default=os.environ.get("PDK", "sky130A"), help="kit under $PDK_ROOT (default: $PDK, else sky130A)")
    table.add_argument("--corner", action="append", help="build this corner only (repeatable)")
    table.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default: one a core, at most one a corner)")
    table.add_argument("--no-build", action="store_true", help="use the tables already built")
    table.add_argument("--op-slice", action="store_true",
                       help="also time one corner's VGS and VDS axes one operating point at a time and scale it to the grid")
    table.add_argument("--digest", type=Path, help="write a digest of fixed grid points to this file")

    kit_values = commands.add_parser("kit", help="kit values from the Magic tech file and the combined models under $PDK_ROOT")
    kit_values.add_argument("--kit", default="sky130A", help="kit under $PDK_ROOT (default: sky130A)")
    kit_values.add_argument("--out", type=Path, help="generated TOML file (default: design/kit/KIT.toml)")

    coil = commands.add_parser("spiral", help="the chosen spiral's geometry, its Crols model and filament solution, and both bench models")
    coil.add_argument("--band", type=Path, default=spiral.DEFAULT_BAND, help=f"band file (default: {spiral.DEFAULT_BAND})")
    coil.add_argument("--kit-values", type=Path, default=spiral.DEFAULT_KIT, help=f"kit values file (default: {spiral.DEFAULT_KIT})")
    coil.add_argument("--out", type=Path, help="spiral report (default: design/NAME/spiral.toml, NAME from the band file)")
    coil.add_argument("--design", type=Path, help="design file whose chosen inductance is drawn (default: design/NAME/design.toml)")
    coil.add_argument("--model", type=Path,
                      help="bench model of Crols's figures (default: benches/models/MODEL.spice, MODEL the band file's [spiral] model)")
    coil.add_argument("--filament-model", type=Path,
                      help="bench model of the filament solution's figures (default: benches/models/MODEL_filament.spice)")
    coil.add_argument("--plots", type=Path, help="write only the plots of Q against frequency (the paper's example and the band's spiral) here")
    coil.add_argument("--compare", action="store_true", help="print the three inductances over a range of geometries, and write nothing")
    coil.add_argument("--ngspice", action="store_true",
                      help="run the bench model in ngspice at each corner against the tool's figures, write nothing, and exit 1 on a miss")

    sizing = commands.add_parser("size", help="design.toml with every size, code width and predicted figure")
    sizing.add_argument("band", type=Path, nargs="?", default=spiral.DEFAULT_BAND, help=f"band file (default: {spiral.DEFAULT_BAND})")
    sizing.add_argument("--tables", type=Path, default=size.DEFAULT_TABLES, help=f"folder of the gm/ID tables (default: {size.DEFAULT_TABLES})")
    sizing.add_argument("--kit-values", type=Path, default=spiral.DEFAULT_KIT, help=f"kit values file (default: {spiral.DEFAULT_KIT})")
    sizing.add_argument("--out", type=Path, help="generated design file (default: design/NAME/design.toml, NAME from the band file)")

    stage = commands.add_parser("netlist", help="the stage's SPICE netlist from design.toml alone")
    stage.add_argument("--design", type=Path, default=netlist.DEFAULT_DESIGN, help=f"design file (default: {netlist.DEFAULT_DESIGN})")
    stage.add_argument("--out", type=Path, help="generated netlist (default: NAME.spice beside the design file, NAME from its [band])")

    commands.add_parser("check", add_help=False,
                        help="the tool's figures for the generated schematic held against its benches at each corner")

    hand = commands.add_parser("hand", help="hold docs/design.md's hand table against an ngspice operating point")
    hand.add_argument("--root", type=Path, default=Path.cwd(), help="the project's folder (default: the current one)")
    return top


def main(argv=None):
    argv = list(argv if argv is not None else sys.argv[1:])
    if argv[:1] == ["check"]:
        return check.main(argv[1:])
    args = parser().parse_args(argv)

    steps = {"tables": tables.main, "kit": kit.main, "spiral": spiral.main, "size": search.main, "netlist": netlist.main}
    if args.command in steps:
        # the generated files name the command that wrote them
        args.argv = argv
        return steps[args.command](args)
    if args.command in STEPS:
        print(f"qtank {args.command}: not built yet ({STEPS[args.command]}); see signoff/pending", file=sys.stderr)
        return 2
    return handcheck.main(args.root)


if __name__ == "__main__":
    sys.exit(main())
