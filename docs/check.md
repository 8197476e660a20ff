# The sizing held against ngspice

## Overview

`qtank check` (`make check`, and a test in `make test`) holds the tank model of qtank/tank.py against ngspice runs of the generated schematic. The schematic holds no layout, so `qtank size` writes a second set of predictions to design.toml, one [schematic.CORNER] table for each corner of the band. These are the figures of the stage exactly as `qtank netlist` draws it, at the corner's predicted gcode and ccode, with the 80 fF of layout capacitance, the wiring resistances and the detector's 60 uA at zero. The first set, [predicted.CORNER], keeps them, and the layout step will hold it against the extracted stage.

The check runs the benches ac, noise, tail and gzero of docs/benches.md at tt, ss and ff through `signoff sim signoff/bpa_1g9.toml BENCH --schematic --corner CORNER`, and reads the one line that each run prints. It then computes the model's figures afresh from design.toml's sizes and codes, and holds each figure to its bound:

| Figure | Bench | Bound |
|---|---|---|
| gain at the centre (gain_db) | ac | 0.5 dB |
| centre (f0_mhz) | ac | 0.25% |
| bandwidth (bw_mhz) | ac | 7% |
| Q at the predicted code, f0 over bandwidth (q) | ac | 7% |
| noise figure (nf_db) | noise | 0.25 dB |
| supply current (idd_ma) | ac | 3% |
| G0 (g0_ms) | gzero | 4% |
| v(s)/v(tank) (vs_ratio) | gzero | 2% |
| oscillation edge (edge_code) | tail | 1 code |

A relative bound is a percentage of the ngspice figure. A second case, tests/cases/bpa_1g9_unequal.toml, is the same stage with M3 at 40 and M4 at 72 fingers. Its gzero bench (gzero_unequal) is held on G0 and v(s)/v(tank), because with equal devices the ratio cannot tell gm3 from gm4.

The check prints a table with the tool's figure beside ngspice's and the difference (tool minus ngspice), and exits 1 naming each figure, corner and case past its bound. A bench that exits non-zero, prints no result line or more than one, or prints a figure that is not a number stops the check with exit 2, and so does a design.toml key that is missing. Where the model's tank oscillates at the design's codes, the model has no gain peak, bandwidth or noise figure, and those rows fail with that reason. The planted G0 doubling shows this case at every corner. The bench figures are written to build/check/measured.json, and `qtank check --measured FILE` holds the model against such a file without running ngspice. The planted faults of tests/test_check.py use that option.

## Results

`qtank check` on 2026-12-25, on the committed design.toml (5.21 nH, M1 of 75 fingers at 1.5 mA, M3 and M4 of 48 fingers), all 33 figures within their bounds:

| Case | Corner | Figure | Tool | ngspice | Difference | Bound |
|---|---|---|---|---|---|---|
| stage | tt | gain_db | 31.61 | 31.50 | +0.111 dB | 0.5 dB |
| stage | tt | f0_mhz | 1958 | 1959 | -0.0316% | 0.25% |
| stage | tt | bw_mhz | 77.11 | 77.63 | -0.672% | 7% |
| stage | tt | q | 25.39 | 25.23 | +0.645% | 7% |
| stage | tt | nf_db | 4.530 | 4.513 | +0.0163 dB | 0.25 dB |
| stage | tt | idd_ma | 1.955 | 1.942 | +0.673% | 3% |
| stage | tt | g0_ms | 1.921 | 1.926 | -0.283% | 4% |
| stage | tt | vs_ratio | 0.4413 | 0.4421 | -0.18% | 2% |
| stage | tt | edge_code | 53 | 54 | -1 code | 1 code |
| stage | ss | gain_db | 33.81 | 33.91 | -0.101 dB | 0.5 dB |
| stage | ss | f0_mhz | 1960 | 1960 | +0.0139% | 0.25% |
| stage | ss | bw_mhz | 55.22 | 53.69 | +2.85% | 7% |
| stage | ss | q | 35.50 | 36.50 | -2.76% | 7% |
| stage | ss | nf_db | 5.939 | 5.935 | +0.00395 dB | 0.25 dB |
| stage | ss | idd_ma | 2.223 | 2.192 | +1.41% | 3% |
| stage | ss | g0_ms | 2.641 | 2.647 | -0.21% | 4% |
| stage | ss | vs_ratio | 0.4371 | 0.4370 | +0.0418% | 2% |
| stage | ss | edge_code | 78 | 79 | -1 code | 1 code |
| stage | ff | gain_db | 29.41 | 29.21 | +0.208 dB | 0.5 dB |
| stage | ff | f0_mhz | 1969 | 1973 | -0.212% | 0.25% |
| stage | ff | bw_mhz | 116.9 | 119.2 | -1.88% | 7% |
| stage | ff | q | 16.84 | 16.56 | +1.7% | 7% |
| stage | ff | nf_db | 2.953 | 2.986 | -0.0327 dB | 0.25 dB |
| stage | ff | idd_ma | 1.748 | 1.765 | -0.974% | 3% |
| stage | ff | g0_ms | 1.206 | 1.214 | -0.648% | 4% |
| stage | ff | vs_ratio | 0.4353 | 0.4357 | -0.0752% | 2% |
| stage | ff | edge_code | 33 | 34 | -1 code | 1 code |
| unequal | tt | g0_ms | 1.711 | 1.719 | -0.458% | 4% |
| unequal | tt | vs_ratio | 0.3286 | 0.3293 | -0.239% | 2% |
| unequal | ss | g0_ms | 2.388 | 2.398 | -0.414% | 4% |
| unequal | ss | vs_ratio | 0.3250 | 0.3247 | +0.11% | 2% |
| unequal | ff | g0_ms | 1.040 | 1.047 | -0.709% | 4% |
| unequal | ff | vs_ratio | 0.3221 | 0.3229 | -0.222% | 2% |

The thinnest margins are the edge, one code under ngspice's at every corner and so at its bound, and the centre at ff, 0.21% low against 0.25%. The schematic's centre sits near 1960 MHz, 3% above the band's, because the schematic holds none of the layout capacitance that the sizing allows for.

## Repairs

S1 and S2 of the design review found the centre 0.4 to 1.2% under the prediction, G0 about 6% low, the bandwidth up to 18% wide and the edge 2 to 3.5 codes higher. The first run of the check, on the sizing of 2026-12-24 (6.15 nH), had 28 of its 33 figures past their bounds. Each repair below is in the model or the circuit, never in a bound, and the stage was sized again after the repairs.

| Part | Repair | What it moved |
|---|---|---|
| M4's gate network | the gate capacitor is sized so that the gate follows the tank by under 1% (10.9 pF now), and the model solves the gate as a node with M4's Cgs, Cgd and the 100 kohm feed | made together with the five rows below, from 28 figures past to 5 on the sizes of 2026-12-24 (left past: the centre +0.307% at tt and +0.521% at ss, the supply -3.21% at tt, the edge -2 codes at tt and ss) |
| M4's source-to-drain transcapacitance | the tables hold csd, and the cell's network carries it between `s` and the tank | as above |
| the bank's off switches | a bias resistor from each bit's switch drain to vdd sets its DC level, and the model reads each switch's junction at that level | as above |
| M2's output | M2 is solved with M1's drain and its own gate as nodes, so its gate's following through Cgd appears as a real conductance on the tank | as above |
| junctions on the tank | the tables hold drain and source junction capacitance per um for the diffusion the netlist draws, and every device on the tank, `s` and M1's drain carries it | as above |
| the spiral bench model | its oxide and underpass capacitance follows the corner's cap corner through a cap_side parameter, which the benches set, as the tool's spiral model does; it was fixed at typical | as above |
| the poly resistors | the substrate capacitance of each res_xhigh_po_0p35 body is counted at the node it hangs from (the bank's bias resistors, M4's gate feed) | on the sizes of an interim 6.05 nH sizing, held fixed: centre at tt from +0.198% to -0.005%, at ss from +0.433% to +0.030%, at ff from -0.112% to -0.173% |
| the bank's bias current | the current of each on bit's bias resistor is counted in the supply | on the same sizes: supply at ff from -5.11% to -4.53%, at tt from +1.52% to +1.79% |
| M1's bias | the replica is one whole 4 um finger of M1 and M1's current a whole multiple of iref a finger (two, 20 uA), so the kit's width bins cannot set the mirror ratio | from an interim 6.35 nH sizing with a 3.22 um replica to the committed 5.21 nH sizing: supply at ff from -21.9% to -0.97%, and with it the gain at ff from -1.08 dB to +0.21 dB, the noise figure at ff from +0.257 dB to -0.033 dB and the edge at ff from -2 codes to -1 |

The last row needs a word. The sizing of the day before had chosen a replica 3.22 um wide to match M1's finger current to its multiple of iref. The kit bins nfet_01v8 by width, and its current per um at the same VGS reads 3.7 uA at 3 um against 5.35 uA at 4 um at ff, so the narrow replica set M1's current 22% above the design. A replica that is one of M1's own fingers takes the same bin, and M1's finger count then sets its current by a whole multiple of iref.

## Planted faults

Each patch in tests/faults is applied to a copy of qtank by tests/test_check.py, which then runs `qtank check --measured` against the bench figures of the run above. Every patch begins by saying that it is a deliberate test bug. The check must fail, naming the figure below.

| Patch | Fault | Figure named |
|---|---|---|
| g0_doubled.patch | G0 doubled in the model | g0_ms at tt (stage) |
| gm_swapped.patch | gm3 and gm4 swapped in the cell's network | vs_ratio at tt (unequal) |
| bank_off_left_out.patch | the bank's off-state capacitance left out of the tank | f0_mhz at tt (stage) |

No row of the check is a listed miss.
