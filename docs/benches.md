# Benches of the generated stage

The generated stage (design/bpa_1g9/bpa_1g9.spice, docs/design.md) runs in five benches on its schematic, at the gcode and ccode that design.toml predicts for the corner being run. Each bench is an ngspice deck in benches/ with a [[bench]] in signoff/bpa_1g9.toml, run through benches/stage.py as a signoff command bench. The script reads SIGNOFF_CORNER, writes stage.spice (the supply, iref, the stage with the spiral bench model between `tank` and `vdd`, the code pins as DC sources and the 50 fF load) and cell.spice (the cell alone, with its own supply), and then runs the deck. `make benches` runs every bench at tt, ss and ff with `signoff sim signoff/bpa_1g9.toml BENCH --schematic --corner CORNER`, and `make test` runs it too, because `signoff run` runs only the benches that a specification row reads.

| Bench | What it runs | Prints |
|---|---|---|
| ac | operating point, a coarse AC sweep from 1.5 to 2.3 GHz, then 1201 points 6% either side of its peak, from a 50 ohm source through a 10 pF block | idd_ma (vdd and iref), gain_db from `rfin` to `tank` at the peak, f0_mhz, bw_mhz at -3 dB, s11_db at the pin |
| noise | the same sweeps, then .noise at f0 with the source noiseless and its 4kT0R at 290 K added by hand; each of the kit's poly resistors then gets its 4kT/R at the circuit's temperature from a current injected across it alone, its resistance read from a copy at 0.1 V | nf_db, poly_share (the poly resistors' part of the added noise) |
| kick | a 10 mV, 1 ns pulse behind 50 ohm, from its own source, over 210 ns at 5 ps steps | ring_decay_db, the fall of the tank's ring from its peak to its largest value 195 to 200 ns after the kick ends |
| tail | every gcode from 0 to full scale at the predicted ccode: an AC sweep for the gain peak, then a test current into the tank for the net conductance and Q, and the cell alone for G0 | a row per code, then edge_code (the first code with net conductance at or under zero), net_ms_code0 and q_before_edge |
| gzero | the whole stage's operating point for the tank's DC level, then the cell alone with its tank pin held at that level and driven at the centre | g0_ms (minus the real part of the admittance), c_ff, vs_ratio and its phase, the cell's currents |
| gzero_unequal | gzero on tests/cases/bpa_1g9_unequal.toml, the same stage with M3 at 40 and M4 at 72 fingers (R12) | as gzero |

The noise bench needs its injections because the kit's poly resistors are noiseless in .noise. Before ngspice starts, benches/stage.py adds a current source across each res_xhigh_po_0p35 in a copy of the netlist, and writes their runs into the deck at its marker line. The tail bench's deck holds one code's runs, which the script repeats for every code.

## Results

Figures from `make benches` and `signoff sim` on 2026-12-24, on this commit's files, beside design.toml's predictions at the same codes. The predictions count 80 fF of layout capacitance, the wiring resistance, M1's drawn gate resistance and the detector's 60 uA, none of which the schematic holds, so the two sets are not expected to agree yet. Holding the tool to the schematic is the comparison that comes next (qtank check, not built).

| Figure | tt bench | tt predicted | ss bench | ss predicted | ff bench | ff predicted |
|---|---|---|---|---|---|---|
| gcode, ccode | 29, 27 | | 50, 12 | | 13, 47 | |
| gain_db | 31.82 | 32.77 | 31.33 | 32.49 | 31.65 | 32.61 |
| f0_mhz | 1864.4 | 1901.8 | 1866.0 | 1895.7 | 1873.8 | 1902.3 |
| bw_mhz | 108.1 | 91.9 | 103.9 | 87.1 | 125.2 | 110.0 |
| Q (f0 over bw) | 17.3 | 20.7 | 18.0 | 21.8 | 15.0 | 17.3 |
| s11_db | -0.99 | | -1.06 | | -0.68 | |
| nf_db | 3.65 | 4.16 | 4.87 | 5.48 | 2.44 | 2.69 |
| idd_ma | 2.370 | 2.358 | 2.532 | 2.567 | 2.176 | 2.197 |
| ring_decay_db | 76.7 | 509.8 | 73.9 | 490.9 | 79.4 | 603.8 |
| g0_ms (gzero) | 1.488 | 1.609 | 2.085 | 2.236 | 0.910 | 1.016 |
| vs_ratio (gzero) | 0.432 | | 0.431 | | 0.420 | |
| vs_ratio (gzero_unequal) | 0.324 | | 0.321 | | 0.314 | |
| edge_code (tail) | 47 | | 71 | | 28 | |
| net_ms_code0 (tail) | 2.216 | | 2.686 | | 1.795 | |
| q_before_edge (tail) | 345 | | 414 | | 234 | |

The schematic's centre sits 1.5 to 2.0% under the prediction although it holds none of the 80 fF of layout, so it carries about 115 to 125 fF more device capacitance at the tank than the model. G0 reads 7 to 10% under the model, and the bandwidth reads 14 to 19% wider. These are S1's and S2's findings, now with the drawn diffusion on every device, and they are for the comparison to repair. The noise figure reads 0.25 to 0.6 dB under the prediction, which counts M1's gate resistance and the wiring that the schematic lacks. The model's ring figure is the tank's decay alone. The bench's late value is 2.7 to 4.4 uV, far above that decay, and what sets it was not traced; the figure stays far over the 20 dB limit.

v(s)/v(tank) falls from 0.43 to 0.32 when M3 is narrowed and M4 widened, so the gzero bench tells gm3 from gm4 (R12).

An ngspice operating point of the same netlist at the same codes and corners, from a scratch deck like the one in tests/test_periphery.py, puts M1 at 2.013, 1.972 and 1.974 mA at tt, ss and ff against design.toml's 1.943 mA, and M1's drain at 0.528, 0.605 and 0.451 V against the 0.500, 0.564 and 0.433 V that the sizing predicts for the cascode's bias.

## Run time

One run of each bench at tt, timed as a whole `signoff sim` command on this machine on 2026-12-24:

| Bench | ac | noise | kick | tail | gzero | gzero_unequal |
|---|---|---|---|---|---|---|
| Seconds | 1.3 | 1.9 | 22.8 | 30.5 | 1.9 | 1.7 |

The kick runs at 5 ps because at 25 ps the step moved the near-cancelling rings of the pulse's two edges, and a stand-in circuit read 36.8 dB against 39.2 dB by hand (tests/test_benches.py).
