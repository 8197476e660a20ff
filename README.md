# qtank and bpa_1g9

qtank sizes a Q-enhanced LC bandpass stage for one band of a wake-up receiver front end on sky130. bpa_1g9 is the first stage it sizes, centred on 1.9 GHz: a cascode input pair drives an on-chip spiral tank, and a negative-conductance cell across the tank makes up for the spiral's loss. A current DAC, a switched MIM bank, an amplitude detector and a calibration controller will set the stage's Q and centre after power-up.

This is the first form of the core, sized by hand. It holds the input pair, the negative-conductance cell with a fixed tail and the bias. Of qtank's steps, the kit values (`qtank kit`), the gm/ID tables (`qtank tables`, docs/tables.md), the spiral with its bench model (`qtank spiral`, docs/spiral.md), the sizing of the whole stage (`qtank size`, docs/sizing.md) and its schematic (`qtank netlist`, docs/design.md, "The generated stage") are built, and the benches ac, noise, kick, tail and gzero run the schematic at design.toml's codes (docs/benches.md). `qtank check` holds the tool's figures for the schematic against those benches at every corner (docs/check.md). The generated stage has no layout yet, the calibration controller, the detector and the spiral cell are not built, and signoff/pending lists every part of the specification that is still open.

## Pins of bpa_1g9_core

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| rfin | input | RF input, driven from 50 ohm through a DC block |
| tank | inout | tank node and output, spiral port p1 |
| iref | input | 10 uA reference current |

The spiral is not part of the core. It sits between `tank` and `vdd`, and benches attach a model of it under the subcircuit name spiral_1g9_model, which `qtank spiral` writes to benches/models/spiral_1g9_model.spice.

## Use

    make         # reads the kit values, builds the gm/ID tables, chooses the inductance and sizes the stage, draws the chosen spiral's files, writes the stage's schematic, builds the layout and signs off bpa_1g9
    make test    # sets up a Python environment, builds the tables and layout, runs the tests (among them `qtank check`, which runs the benches ac, noise, tail and gzero at three corners), the kick bench at three corners and the whole signoff run

Both commands do their own set-up on a fresh machine. They need the sky130A kit under $PDK_ROOT (the Makefile and .ci/run give its default, and the package and every deck read it from there), ngspice 45, Magic, Netgen, KLayout, Python 3.11 and `signoff`, the sign-off command installed on the machine. The Python environment in .venv takes numpy, scipy and matplotlib, and pytest and pygmid for the tests, from PyPI. `signoff run signoff/bpa_1g9.toml` ends with its verdict, and only a last line of SIGNOFF PASS is signed off. While signoff/pending holds rows, the run ends SIGNOFF OPEN at best.

`make test` never rewrites the committed generated files (the kit values, the spiral's files and design.toml). The tests run the command that each records in its first line again in a scratch folder and fail if a result differs, and .ci/run fails if `make test` leaves any file changed. After a change to qtank, `make kit size spiral` rewrites them.

A new band is a band file of its own, with its own name, limits file and [spiral] model name. `qtank size FILE` and then `qtank spiral --band FILE` write its files to design/NAME/ and benches/models/MODEL.spice and MODEL_filament.spice (docs/sizing.md, "A new band").

Other targets are `make kit` (design/kit/sky130A.toml), `make spiral` (design/bpa_1g9/spiral.toml and both bench models, from design.toml's inductance), `make spiral-plots` (the plots of docs/spiral.md), `make spiral-convergence` (the filament solution's convergence run), `make spiral-check` (both bench models in ngspice at each corner against the tool's figures), `make size` (design/bpa_1g9/design.toml), `make netlist` (design/bpa_1g9/bpa_1g9.spice, and the netlist of the unequal-cell case in tests/cases), `make benches` (every bench of the generated stage at tt, ss and ff), `make check` (`qtank check` on the committed schematic, docs/check.md), `make tables` (the gm/ID tables in build/tables, about a minute on two cores), `make table-plots` (the plots of docs/tables.md), `make tables-timing` (the timed build of docs/tables.md), `make layout` (the Magic layout in build/mag), `make budget` (the timed transient of docs/budget.md), `make hand-sweep` (the sweep behind the hand sizing) and `make review-studies` (the short studies of docs/review.md). `qtank hand` holds the hand-sizing table against an ngspice operating point.

## Repository

| Folder | Holds |
|---|---|
| qtank/ | the Python package; kit.py reads the kit values, tables.py builds and reads the gm/ID tables, spiral.py sizes and models the spiral, peec.py is its filament solution, bracket.py gives the sizing both methods' spiral, size.py sizes the stage, periphery.py sizes its bias, gate networks, switches and decoupling, search.py chooses the inductance and netlist.py writes the stage's schematic |
| bands/ | band files; bpa_1g9.toml is the default |
| design/ | the kit values (design/kit, generated), and for bpa_1g9 the first core's schematic, the spiral's geometry and figures (spiral.toml, generated), the sizing with its predictions (design.toml, generated) and the stage's schematic (bpa_1g9.spice, generated) |
| layout/ | the Magic Tcl script that draws the core |
| benches/ | ngspice decks (the generated stage's benches run through benches/stage.py, which sets design.toml's codes for signoff's corner), the generated spiral model in benches/models, the review studies |
| signoff/ | signoff's configuration, the locked limits copy and the pending list |
| docs/ | design notes, the gm/ID tables and their plots, the time budget and the review table |
| tests/ | pytest, with our own inputs in tests/cases (among them the tables' digest, generated by `qtank tables --digest`, and band files of our own) and planted faults in tests/faults |
