# qtank and bpa_1g9

qtank sizes a Q-enhanced LC bandpass stage for one band of a wake-up receiver front end on sky130. bpa_1g9 is the first stage it sizes, centred on 1.9 GHz: a cascode input pair drives an on-chip spiral tank, and a negative-conductance cell across the tank makes up for the spiral's loss. A current DAC, a switched MIM bank, an amplitude detector and a calibration controller will set the stage's Q and centre after power-up.

This is the first form of the core, sized by hand. It holds the input pair, the negative-conductance cell with a fixed tail and the bias. The sizing steps of qtank, the calibration parts and the spiral cell are not built yet, and signoff/pending lists every part of the specification that is still open.

## Pins of bpa_1g9_core

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| rfin | input | RF input, driven from 50 ohm through a DC block |
| tank | inout | tank node and output, spiral port p1 |
| iref | input | 10 uA reference current |

The spiral is not part of the core. It sits between `tank` and `vdd`, and benches attach a model of it under the subcircuit name spiral_1g9_model.

## Use

    make         # builds the layout and signs off bpa_1g9
    make test    # sets up a Python environment, runs the tests and the whole signoff run

Both commands do their own set-up on a fresh machine. They need the sky130A kit under $PDK_ROOT (default /opt/pdk), ngspice 45, Magic, Netgen, KLayout, Python 3.11 and `signoff`, the sign-off command installed on the machine. `signoff run signoff/bpa_1g9.toml` ends with its verdict, and only a last line of SIGNOFF PASS is signed off. While signoff/pending holds rows, the run ends SIGNOFF OPEN at best.

Other targets are `make layout` (the Magic layout in build/mag), `make budget` (the timed transient of docs/budget.md), `make hand-sweep` (the sweep behind the hand sizing) and `make review-studies` (the short studies of docs/review.md). `qtank hand` holds the hand-sizing table against an ngspice operating point.

## Repository

| Folder | Holds |
|---|---|
| qtank/ | the Python package |
| design/bpa_1g9/ | the core's schematic |
| layout/ | the Magic Tcl script that draws the core |
| benches/ | ngspice decks, the hand-valued spiral model, the review studies |
| signoff/ | signoff's configuration, the locked limits copy and the pending list |
| docs/ | design notes, the time budget and the review table |
| tests/ | pytest, with our own inputs in tests/cases |
