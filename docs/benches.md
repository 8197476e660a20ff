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

Figures from `make benches` on 2026-12-25, on the committed design.toml (5.21 nH, M3 and M4 of 48 fingers), at design.toml's codes. docs/check.md holds them against the tool's predictions for the schematic, which leave out the 80 fF of layout capacitance, the wiring resistance and the detector's 60 uA. The schematic's centre therefore sits near 1960 MHz, about 3% above the band's 1900 MHz, where the first prediction set, which counts the layout, puts the calibrated stage.

| Figure | tt | ss | ff |
|---|---|---|---|
| gcode, ccode | 39, 24 | 66, 7 | 18, 44 |
| gain_db | 31.50 | 33.91 | 29.21 |
| f0_mhz | 1958.6 | 1959.8 | 1973.2 |
| bw_mhz | 77.63 | 53.69 | 119.15 |
| Q (f0 over bw) | 25.2 | 36.5 | 16.6 |
| s11_db | -0.82 | -1.11 | -0.47 |
| nf_db | 4.51 | 5.93 | 2.99 |
| idd_ma | 1.942 | 2.192 | 1.765 |
| ring_decay_db | 78.5 | 76.2 | 82.0 |
| g0_ms (gzero) | 1.926 | 2.647 | 1.214 |
| vs_ratio (gzero) | 0.442 | 0.437 | 0.436 |
| M3 and M4 currents (gzero, uA) | 202.2, 199.0 | 336.9, 331.4 | 96.6, 95.3 |
| g0_ms (gzero_unequal) | 1.719 | 2.398 | 1.047 |
| vs_ratio (gzero_unequal) | 0.329 | 0.325 | 0.323 |
| edge_code (tail) | 54 | 79 | 34 |
| net_ms_code0 (tail) | 2.442 | 2.884 | 2.083 |
| q_before_edge (tail) | 1504 | 1529 | 650 |

The ss bandwidth of the schematic (53.7 MHz) lies under the 60 MHz limit, because the schematic lacks the layout's capacitance and wiring loss that the calibration's codes were chosen for. It is not a figure of the specification, which the cal bench of step 6 measures on the extracted stage. The model's ring figure is the tank's decay alone (545 dB at tt). The bench's late value is 1.4 to 2.4 uV, far above that decay, and what sets it was not traced; the figure stays far over the 20 dB limit.

v(s)/v(tank) falls from 0.44 to 0.32 when M3 is narrowed and M4 widened, so the gzero bench tells gm3 from gm4 (R12).
