# Sizing

`qtank size bands/bpa_1g9.toml` (`make size`) chooses the spiral's inductance and sizes the whole stage from the band file, the gm/ID tables and the spiral model. It writes design/bpa_1g9/design.toml, which holds every device size, both code widths, the calibration's parameters, the candidate inductances and the figures it predicts at tt, ss and ff at both ends of the spiral's bracket. The file is generated and committed. Its first line records the command that wrote it and its second the band file, and tests/test_generated.py runs that command again in a scratch folder, from fresh kit values, and fails if the result differs.

The figures of this page come from the run that wrote the committed design.toml (`make size`, 2026-12-25), unless a section names another run. That run's model holds the repairs that `qtank check` asked for (docs/check.md).

## The inductance search

The band file gives no inductance. The sizing derives a range from the centre and the area cap: its top is the lower of 100 ohm of reactance at the centre (8.38 nH at 1.9 GHz) and the largest inductance whose spiral fits the area cap with its self-resonance at the band's ratio, and its bottom is a quarter of the top. It synthesises a spiral for each of six inductances spaced evenly in log terms, sizes the whole stage on each at both ends of the bracket, and judges every row at every corner and spread case. The spread cases' bandwidth moves by a few MHz from one inductance to the next, as the codes round, so when no candidate of the grid meets every row, eight more are tried about the one that comes closest, 0.1 nH apart. Of those that meet every row, the one of the lowest worst noise figure within the supply target (2.4 mA) is kept, or, if none is within it, the one of the lowest worst supply. The candidates are sized three at a time in forked processes that share the loaded tables.

For bpa_1g9 `make size` printed this on 2026-12-25 (worst figures over the corners and both ends, the spread cases counted in the misses):

| L (nH) | Turns | W/S (um) | Outer (um) | Q tt/ss/ff, Crols | NF (dB) | Supply (mA) | Gain (dB) | Misses |
|---|---|---|---|---|---|---|---|---|
| 2.09 | 3.5 | 14.5/4 | 191.05 | 4.68/3.78/5.31 | - | - | - | no front end meets the noise target at ss within 3 mA in M1 |
| 2.76 | 3.75 | 14.5/4 | 211.36 | 5.03/4.05/5.71 | 8.55 | 3.04 | 18.38 | 27 |
| 3.65 | 4 | 13.5/4 | 228.49 | 5.32/4.17/6.31 | 7.97 | 2.49 | 21.31 | 12 |
| 4.81 | 4 | 12/2.8 | 242.04 | 5.49/4.21/6.72 | 6.72 | 2.32 | 26.00 | 1 |
| 6.35 | 4.5 | 10.5/2.4 | 244.51 | 5.53/4.09/7.20 | 5.54 | 2.70 | 31.76 | 2 |
| 8.38 | 5.25 | 8.5/2.4 | 238.95 | 5.30/3.71/7.60 | - | - | - | the devices and the spiral already hold more capacitance than the centre allows |
| 4.91 | 4 | 12/2.8 | 244.77 | 5.50/4.21/6.73 | 6.65 | 2.32 | 26.51 | 1 |
| 4.71 | 4 | 13/3.2 | 249.86 | 5.49/4.26/6.52 | 6.71 | 2.31 | 26.07 | 0 |
| 5.01 | 4 | 12/2.8 | 247.48 | 5.50/4.21/6.74 | 6.56 | 2.29 | 26.49 | 0 |
| 4.61 | 4 | 13/3.2 | 247.03 | 5.48/4.26/6.51 | 6.78 | 2.31 | 25.54 | 0 |
| 5.11 | 4.5 | 11.5/3.2 | 232.68 | 5.49/4.14/6.97 | 6.56 | 2.30 | 27.17 | 1 |
| 4.51 | 4 | 13/3.2 | 244.18 | 5.47/4.26/6.50 | 6.92 | 2.30 | 24.89 | 0 |
| **5.21** | 4 | 11.5/2.4 | 245.19 | 5.52/4.21/6.84 | 6.46 | 2.33 | 27.08 | 0 |
| 4.41 | 4 | 13.5/3.6 | 248.11 | 5.45/4.26/6.41 | 6.98 | 2.29 | 25.02 | 3 |

Every miss from 4.81 nH up is the centre at ff at the filament end in a spread case at trip 40 mV, which reads up to 1921 MHz against at most 1919 MHz. Five candidates meet every row, all within the 2.4 mA supply target, and 5.21 nH has the lowest worst noise figure among them (6.46 dB, ss at the filament end), so it is kept. Its neighbour 0.1 nH below, 5.11 nH, misses the same centre by 2 MHz, so the choice rests on a thin margin at ff.

Predicted figures of the chosen design at both ends of the bracket (`make size`):

| Corner | Gain (dB) | Centre (MHz) | Bandwidth (MHz) | NF (dB) | Supply (mA) | gcode | ccode |
|---|---|---|---|---|---|---|---|
| tt, Crols | 28.7 | 1896.8 | 98.5 | 4.89 | 2.02 | 39 | 24 |
| ss, Crols | 28.8 | 1896.5 | 89.9 | 6.41 | 2.28 | 66 | 7 |
| ff, Crols | 28.1 | 1908.2 | 124.8 | 3.19 | 1.81 | 18 | 44 |
| tt, filaments | 28.9 | 1904.0 | 91.7 | 4.88 | 2.01 | 38 | 34 |
| ss, filaments | 29.1 | 1898.1 | 82.4 | 6.46 | 2.33 | 71 | 15 |
| ff, filaments | 27.1 | 1916.1 | 133.1 | 3.09 | 1.72 | 9 | 60 |

### Listed misses

These tests fail and are kept as listed misses (strict xfail) with their figures:

| Test | Figure |
|---|---|
| tests/test_search.py, bpa_1g35 sized with no value given by hand | no candidate meets the band; best bandwidth 57.82 MHz at tt by the filament solution (trip 80 mV, G0 -5%) with 9.13 nH |
| tests/test_generated.py, the crossed band sized at other corners | the DAC's full scale stays at ss with ss at low R and C (80 fingers against 70 at tt); the bank's ends do swap |
| tests/test_size.py, the modelled worst centre inside the allocation | 0.59% against the allocation's 0.56% |
| tests/test_spiral_bench.py, the committed models pass the ngspice check | the filament bench model's loss at ff is 4.14% over the filament solution's and its Q 4.49% under, against 2% |

### How the bracket enters the sizing

The bank's range is sized on the capacitance that the centre needs with both methods' inductance at every corner, so the bank covers both. The DAC's full scale is the most tail that any corner needs at either end, which is ss at both (170 fingers for the chosen spiral). Its base sits the back-off and two codes under the lowest edge at either end, which is ff by the filament solution's lower loss, so code 0 is stable there with the back-off's margin. The back-off is chosen on the calibrated bandwidth at both ends. That lowest edge limits the back-off, and ss's flatter G0 per code needs a longer one, so the DAC's LSB is halved, a bit added, while the window's margin stays negative. For the chosen spiral the LSB is one finger (10 uA), the base one finger, the DAC has 8 bits and the back-off is 18 codes. The count-to-code table is built with Crols's model, as the tool's model, and the filament end is calibrated with that same table. design.toml gives the filament end's predictions and spread cases under [filament].

### Speed

The whole search of bpa_1g9, fourteen candidates and the full report of the chosen one, was timed as a whole process, `qtank size bands/bpa_1g9.toml --out OUT`, pinned to two cores with `taskset` and timed by `/usr/bin/time -v`, at 03:05 UTC on 2026-12-25 while a pytest run shared the machine. It took 8 min 28 s of wall time and 575 s of CPU in one run, and wrote the committed design.toml's content to the byte. That is far over the 90 s asked for on two cores, which the search of 2026-12-24 met (78.6 s of wall time, 136 s of CPU). The model now solves each operating point with the DAC's switch node, the junctions, M4's gate node and M2's cascode network, and the DAC has 8 bits where it had 7, so each sweep of the codes holds twice the operating points. Most of the time goes to the one-point table lookups inside the switch node's Newton steps. The miss stands in signoff/pending as plan:size_speed.

Four changes brought the CPU time down from 1373 s (a run of 02:12 UTC on the same two cores, beside a test run), each leaving design.toml unchanged to the byte. An operating point with a mismatch allowance is now the nominal point with M3's and M4's gm scaled, and a junction capacitance and a table's bounds check of one point are read without numpy, which gave 977 s at 02:40 UTC with no other sizing running. The operating points and the cell's solutions, which depend on the spiral only through the tank's DC level, are then shared between the two ends of the bracket and the schematic's set, which gave the 575 s above. The first timed run counted a fix as well: the operating points had been cached by the corner's name, so the running bandwidth with vdd moved 5% read the nominal point, and design.toml's [drift_supply] gave the same bandwidth both ways. They are now cached by the whole corner.

The sized circuit is drawn as a schematic (`qtank netlist`, docs/design.md) and run in the benches of docs/benches.md, but not laid out or signed off yet. The hand-drawn first core stays signed off until the generated layout of step 7 replaces it.

## How the sizing works

The band file holds the specification's limits, the corners, the load and the source, the spiral's target, and the sizing's own margins (`[design]`). A test holds its limits and corners against signoff/bpa_1g9.limits.toml.

The stage is modelled as one small-signal network at the tank node (qtank/tank.py). Everything in it comes from the nfet tables at each corner, the junction tables, the kit values or the spiral model:

- The spiral's admittance at the frequency in question, with its loss at the corner's res corner and temperature and its oxide capacitance at the cap corner.
- The cell, with its source node and M4's gate solved as nodes, so that G0 carries the capacitances, M4's source-to-drain transcapacitance, the output conductances and the gate's following through its 100 kohm feed and its MIM, and not only gm3 gm4 / (gm3 + gm4). The DAC's units sit under the node through their switches, each solved for its own drain voltage.
- The cascode's output, with M1's drain and M2's gate solved as nodes, so M2's gate following the tank through its Cgd shows as a real conductance, or M2's off-state capacitance while det_en is high.
- The fixed MIM and the bank, whose units each sit in series with their switch's on-resistance or off-capacitance, the off switches' drains held at vdd by their bias resistors.
- The junction capacitance of every device on `tank`, `s` and M1's drain, for the diffusion that the netlist draws, at the node's DC level.
- The substrate capacitance of the poly resistors that hang from those nodes (the bank's bias resistors and M4's gate feed), half of each body's at each end.
- The 80 fF of layout capacitance on `tank`, the wiring resistances and the 50 fF load. The schematic's prediction set leaves out the 80 fF, the wiring and the detector's 60 uA, as docs/check.md says.

The DAC's legs sit at the reference diode's VGS, and their current follows their drain voltage at `s` as the tables give it. The cell's operating point is solved so that M3 and M4 carry what the DAC supplies.

The calibration is modelled as the controller will run it:

1. gcode is raised until the tank's steady amplitude reaches the detector's trip.
2. gcode is lowered to the code at which det falls, and backed off by k.
3. The count is taken at the first code whose amplitude reaches the trip, and ccode is stepped through the count-to-code table. The counted frequency is the zero of the tank's susceptance at that code, pulled up by the large-signal pull (below).
4. The second pass repeats this at the new ccode.
5. det_en drops, and the figures are taken with M2 carrying M1's current.

The amplitude above the edge comes from the cell's third-order describing function. Its one constant is set from the second review's run of the first cell (case 4), as qtank/size.py says.

The sizing runs in this order:

1. **The DAC's length.** It comes from the tables: the one of 0.5, 1 and 2 um whose legs stay closest to the reference over the corners. That is 2 um, which spreads 1.3%.
2. **M1's fingers and current and the cell's fingers.** They are chosen at the corner with the highest noise figure at a starting shape, against the noise target and the supply target (below).
3. **The bank and the fixed MIM.** The LSB is the largest unit step within 0.35% of the centre with the MIM's high corner and the least off-switch capacitance, which gives the largest step. The range covers each corner's need, counting the MIM's own corners, with a fifth to spare.
4. **The DAC's LSB, base and width, and the back-off k.** The full scale trips the corner that needs the most tail, with the mismatch allowance, with 40% to spare. The base leaves the lowest edge k + 2 codes above code 0 with the mismatch the other way. k is the back-off that puts the calibrated bandwidth nearest the middle of the window, in log terms, over every corner, both ends of the trip range and both signs of the mismatch allowance.
5. **The count-to-code table.** It follows the 1/sqrt(C) law with the mean offset between the count and the final gain peak, at the corner whose centre needs the middle of the bank.

Each of these corners comes from the figures that the model gives at every corner, never from a corner's name, temperature or place in the band file. design.toml's [worst] table names them beside the worst corner of each predicted row, and records the figures they were picked from (the noise figures at the starting shape, the bank's needs and off capacitances, and the DAC's full scale and edge at each corner).

| Quantity | Picked as | Corner |
|---|---|---|
| Noise point | highest noise figure at the starting shape (5.06, 6.70 and 3.31 dB) | ss |
| Bank, low end | least MIM needed at the centre | ss |
| Bank, high end | most MIM needed at the centre | ff |
| Bank LSB | least off-switch capacitance (1.49 fF) | ff |
| DAC full scale | most tail fingers needed (170) | ss |
| DAC base | lowest edge in fingers (21.6, at the filament end) | ff |
| Count-to-code table | need nearest the middle of the bank | tt |

With ss at low R and C and ff at high (tests/cases/bpa_1g9_crossed.toml), the bank's ends swap, and the sizing follows. The DAC's full scale stays at ss, which still needs the most tail (80 fingers against 70 at tt and 60 at ff, in a run of `qtank size tests/cases/bpa_1g9_crossed.toml` on 2026-12-25), so the test that expected it to move is a listed miss.

## Design

| Device | Fingers | W (um) | L (um) | Note |
|---|---|---|---|---|
| M1 | 75 | 4 | 0.15 | 1.5 mA, 20 uA a finger, gate poly strapped at both ends of every finger, drain held at 0.5 V |
| M2, M2s | 75 | 4 | 0.15 | cascode and steering cascode |
| M3, M4 | 48 | 4 | 0.15 | M4's gate through 100 kohm and 10.9 pF from the tank's DC level |
| DAC reference | 1 | 4 | 2 | carries iref |
| DAC base | 1 | 4 | 2 | 10 uA |
| DAC bits | 8 | 4 | 2 | LSB of 1 finger, 10 uA |
| Bank | 6 bits | | | cap_mim_m3_1 units of 2.04 um (9.59 fF), one 4/0.15 um switch finger a unit, LSB 8.26 fF against a bound of 10.38 fF |
| Fixed MIM | | | | 11.4 um square, 0.267 pF |

The calibration backs off k = 18 codes. It counts over 0.5 us and holds each code for at least 119 ns, the time an oscillation one code past the edge takes to grow from 1 mV to the 80 mV trip at the slowest corner. The detector's trip amplitude at the tank must lie within 40 to 80 mV over corners and mismatch. That range is the detector's specification for step 6.

## Parts around the sized devices

After the search, `qtank size` sizes the bias, the gate networks of M2 and M4, the steering drivers, the DAC's and the bank's switches and biases and the decoupling from the same tables (qtank/periphery.py), and writes them to design.toml for `qtank netlist`. docs/design.md, "The generated stage", gives each rule. M1's current is chosen as its finger count times a whole multiple of iref, the current of its replica, which is one of M1's own fingers. For each cell of 32 to 56 fingers and each multiple of one to three, the sizing finds the fingers of M1 that reach the noise target and those that reach the supply target ("Noise figure and supply" below). For bpa_1g9 the supply binds, at 75 fingers of two multiples (20 uA a finger), so the bias takes five branches of iref, 50 uA. The predicted supply also counts the current of each bank bit that is on through its bias resistor.

## Predicted figures

| Corner | Gain (dB) | f0 (MHz) | Bandwidth (MHz) | Ring decay (dB) | Noise figure (dB) | Supply (mA) | G0 (mS) | Q | gcode | ccode |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28.7 | 1896.8 | 98.5 | 545 | 4.89 | 2.02 | 1.94 | 19.3 | 39 | 24 |
| ss | 28.8 | 1896.5 | 89.9 | 506 | 6.41 | 2.28 | 2.67 | 21.1 | 66 | 7 |
| ff | 28.1 | 1908.2 | 124.8 | 685 | 3.19 | 1.81 | 1.22 | 15.3 | 18 | 44 |

The table is at the middle of the trip range (57 mV) with no mismatch. Each corner is also sized at both ends of the trip range and both signs of the 5% G0 allowance, and each of these twelve cases is judged against every row, as the nominal case is. design.toml gives each case's figures under [spread.CORNER.CASE]. A case that fails its calibration or leaves the tank oscillating is an unmet row, and `qtank size` then refuses the band, naming the corner and the case.

| Corner | Case | Gain (dB) | f0 (MHz) | Bandwidth (MHz) | Noise figure (dB) | Supply (mA) | gcode | ccode |
|---|---|---|---|---|---|---|---|---|
| tt | trip 40 mV, G0 -5% | 28.5 | 1896.6 | 101.0 | 4.90 | 2.04 | 41 | 24 |
| tt | trip 40 mV, G0 +5% | 27.4 | 1898.9 | 115.1 | 4.85 | 1.97 | 34 | 24 |
| tt | trip 80 mV, G0 -5% | 31.2 | 1893.6 | 74.2 | 4.94 | 2.09 | 46 | 24 |
| tt | trip 80 mV, G0 +5% | 30.6 | 1895.1 | 79.1 | 4.90 | 2.03 | 40 | 24 |
| ss | trip 40 mV, G0 -5% | 28.7 | 1895.9 | 90.8 | 6.44 | 2.32 | 70 | 7 |
| ss | trip 40 mV, G0 +5% | 27.8 | 1898.6 | 100.8 | 6.37 | 2.22 | 60 | 7 |
| ss | trip 80 mV, G0 -5% | 31.0 | 1892.8 | 69.6 | 6.48 | 2.37 | 75 | 7 |
| ss | trip 80 mV, G0 +5% | 30.8 | 1894.6 | 71.5 | 6.41 | 2.28 | 66 | 7 |
| ff | trip 40 mV, G0 -5% | 27.6 | 1908.7 | 133.4 | 3.19 | 1.81 | 18 | 44 |
| ff | trip 40 mV, G0 +5% | 26.6 | 1911.2 | 150.0 | 3.16 | 1.77 | 14 | 44 |
| ff | trip 80 mV, G0 -5% | 31.1 | 1900.4 | 88.6 | 3.23 | 1.87 | 24 | 45 |
| ff | trip 80 mV, G0 +5% | 30.8 | 1901.4 | 91.2 | 3.21 | 1.84 | 21 | 45 |

Every row holds at every corner and in every case. The worst corners are ff for gain and for the widest bandwidth, and ss for the narrowest bandwidth, the noise figure and the supply. The supply counts M1, the tail, five 10 uA bias branches, the bank's bias current and 60 uA for the detector, which step 6 must keep to.

### Noise figure and supply

The noise figure binds at ss. At 5.5 dB, the target that leaves room for extraction and mismatch, the stage needs 3.04 mA at ss. At the 2.4 mA supply target it reaches 6.47 dB. The sizing keeps the noise point only while its supply stays under 93% of the 3 mA limit (2.79 mA), so here the supply binds. The design sits at 2.28 mA and 6.41 dB at ss, which leaves 0.59 dB for extraction and mismatch against the 7 dB limit. The first core's RC extraction cost 1.0 dB, mostly through its vss tap mesh. The wiring limits below are what keep this design's cost lower.

These are the noise factor's added parts at ss, where 1 is the source's own noise:

| M1 | M1's gate and source wiring | M2 | M3 | M4 | DAC | spiral | bank | M1's gate feed |
|---|---|---|---|---|---|---|---|---|
| 2.23 | 0.18 | 0.21 | 0.12 | 0.17 | 0.22 | 0.24 | 0.002 | 0.001 |

M1's drain noise uses the tables' thermal part and the flicker part at 1.9 GHz. The gate resistance is counted as drawn: the poly of each 4 um finger is contacted at both ends by our own straps, 48.2 ohm/sq over 4/0.15 um divided by 12, plus half of a 152 ohm poly contact, over 75 fingers, plus the feed's wiring. The kit's poly resistors are noiseless in ngspice, so the tool adds the 4kT/R of the 47 kohm gate feed by hand. The noise of M4's gate feed (100 kohm on 10.9 pF) is left out, because the MIM filters it to under 0.01 nV per root hertz at 1.9 GHz.

### The DAC and the detector

| Corner | Codes inside the bandwidth window | det falls above the stable edge by (codes, 40 mV trip) | by (codes, 80 mV trip) |
|---|---|---|---|
| tt | 22 | 1 | 7 |
| ss | 27 | 2 | 7 |
| ff | 17 | 2 | 9 |

The full scale needs 170 fingers to trip ss with 40% to spare and the 5% G0 allowance (tt needs 90 and ff 50), and 8 bits give 256. The lowest edge, ff's at the filament end, sits at 21.6 fingers with the allowance, 20.6 codes above the 1-finger base, against the k + 2 = 20 that the base must leave.

### The centre's 1%

| Item | % of the centre |
|---|---|
| Bank rounding (half the largest LSB step at a calibrated code) | 0.27 |
| Count resolution (one count in 950) | 0.11 |
| Table, back-off and steering (half the spread over corners of the offset that the table corrects) | 0.09 |
| Large-signal pull (the largest move of the pull at a spread case's last count from its corner's nominal) | 0.10 |
| Total | 0.56 |

The model's own worst centre error, over the corners, trip ends and allowances above, is 0.59%, over the allocation, and tests/test_size.py lists it as a miss. The count is taken with det_en high, when M2 is off and the tank sits 10 to 20 mV higher. With det_en low the centre is 0.59 to 0.78% lower and G0 moves by under 16 uS. The table's offset of 0.22% carries this together with the back-off's capacitance and the pull.

### The large-signal pull

The counter sees the tank while it oscillates, at the first code whose amplitude reaches the trip, and the model's own frequency at that code is the zero of the small-signal susceptance. The network already holds the cell's capacitance at each code, so the pull is only what the steady oscillation adds. benches/review/large_signal_pull.sp measures it on the cell of an earlier sizing (M3 and M4 of 40 fingers, M4's gate network, an ideal tail) with the generated spiral model and a 0.91 pF tank capacitor, at tt. For each excess of the tail over the edge it finds the AC zero of the susceptance on a 10 kHz grid and the transient's frequency over 200 cycles after the amplitude has settled, at a 1 ps step.

| Excess G0 | Amplitude (mV) | AC centre (MHz) | Oscillation (MHz) | Oscillation above the AC centre |
|---|---|---|---|---|
| 1% | 25.0 | 1899.96 | 1900.30 | 0.018% |
| 2% | 35.4 | 1899.90 | 1900.60 | 0.037% |
| 3% | 43.4 | 1899.84 | 1900.90 | 0.056% |
| 5% | 56.3 | 1899.72 | 1901.48 | 0.092% |
| 10% | 80.3 | 1899.45 | 1902.88 | 0.181% |
| 20% | 115.7 | 1898.93 | 1905.44 | 0.343% |
| 30% | 144.4 | 1898.47 | 1907.72 | 0.487% |

The 5% case at 2 ps gives 0.089%, as the trapezoidal law predicts, and the amplitude and frequency settle within 0.006 mV and 1 ppm over the measured window. The oscillation sits above the AC centre, and the pull grows as the square of the amplitude, 2.9e-7 per mV^2 from 25 to 80 mV. The sizing takes it as that law at the amplitude of the counted code. It was measured at tt alone, and the cal bench of step 6 shows it at ss and ff.

Until this run, the sizing took the pull as 0.6% below the AC centre, from the first core's gain peak at one tail against its oscillation at another. That comparison mixed in the cell's capacitance at the two tails, which the network holds, and it had the wrong sign. With the measured law, the table's offset fell from 0.84% to 0.13% and ff's predicted centre from 1905.8 to 1900.8 MHz.

### Drift after calibration

This is the temperature change after calibration that keeps the running bandwidth inside 60 to 190 MHz, at the calibrated codes:

| Corner | Fixed tail: cooler (K) | Fixed tail: warmer (K) | PTAT tail: cooler (K) | PTAT tail: warmer (K) |
|---|---|---|---|---|
| tt | 37 | 80.5 | 191.5 | 155 |
| ss | 21.5 | 65.5 | 70 | 123.5 |
| ff | 136.5 | 100 | 95 | 200 |

The spiral's loss follows the kit's sheet resistance. G0 at a fixed tail is taken to fall by 0.19% a kelvin, from the first cell's run in the second review's case 1 (3.82 mS at 85 C, 4.87 mS at -40 C), because the tables hold no other temperature. A reference that rises with absolute temperature raises G0 by the slope of ln G0 against ln tail that the tables give at the calibrated code (0.95 at ss to 1.03 at ff). The PTAT tail widens the narrowest direction from 21.5 K to 70 K, so it is the recommended reference. With it, `recal` is needed after cooling by more than 70 K or warming by more than 123.5 K. A 5% change of vdd moves the bandwidth by at most 7.9% (ss, vdd lower, 89.9 to 97.0 MHz) and keeps it inside the window at every corner.

### Steering and settling

When the steering cascode takes M1's current, M2 turns off and the tank rings. Ramped over 1 ns, the kick falls from the plan's 55 mV to 0.1 to 7.0 mV. The ring then decays with the tank's own time constant at gcode 0 (0.76 to 1.20 ns), so it is under 2 mV within 1 ns at every corner. The controller waits that long, and more, before it reads det.

### Wiring

The predictions count these resistances, and design.toml gives them to the layout as limits at tt. The tool scales them with met4's sheet resistance at each corner (L2).

| Path | Limit (ohm) |
|---|---|
| M1's source to vss, with its body taps | 1.0 |
| M1's gate feed wiring | 2.0 |
| Tank track, in series with the spiral | 0.3 |
| vdd return from the spiral's port 2 to the pin | 0.3 |
| Cell's source node to the DAC | 0.5 |

The first core's taps sat 22 to 27 ohm from the vss pin, so these limits ask for a much denser tap and strap layout.

## Planted faults

| Fault | tt | ss | ff |
|---|---|---|---|
| M3 at half width | passes (79.9 MHz) | passes (75.0 MHz) | passes (103.2 MHz) |
| Bank MSB open | passes (1896.1 MHz, ccode 56) | passes (1901.1 MHz, ccode 38) | centre fails (1974.1 MHz) |
| Back-off skipped | bandwidth and ringing fail (1.6 MHz) | bandwidth fails (11.2 MHz) | oscillates |

The calibration makes up for M3 at half width with a larger tail at every corner, so the fault shows at no corner. As R11 of the design review allows, this stays as a listed miss. The DAC is not narrowed to catch it. Without the back-off, ff still oscillates once M2 turns on at the code at which det fell, tt lands at 1.6 MHz with its ring too slow, and ss at 11.2 MHz.

## A new band

A band file of its own names its limits file, its [spiral] model and its name, and no inductance. `qtank size FILE` and then `qtank spiral --band FILE` write to design/NAME/ and benches/models/MODEL.spice and MODEL_filament.spice, so a second band never touches the first band's files. tests/cases/bpa_1g8.toml, a 1.8 GHz band of our own, is sized this way in a scratch folder by tests/test_generated.py, which also holds bpa_1g9's files unchanged. A run of `qtank size tests/cases/bpa_1g8.toml` on 2026-12-25 chose 5.08 nH for it, and every row is met. Each output records its band file in its second line, and a band file whose outputs would land on another band file's is refused.

tests/cases/bpa_1g35.toml, a 1.35 GHz band of our own with the same limits but its centre, is sized by tests/test_search.py in a scratch folder with no value given by hand. No candidate meets it. The best bandwidth at the filament end's spread cases is 57.82 MHz at tt (trip 80 mV, G0 -5%) with 9.13 nH, against 60 MHz, and the test is a listed miss (a run of `qtank size tests/cases/bpa_1g35.toml` on 2026-12-25).

Every band file is held against the limits file it names, by whatever path it is given, before anything is sized. A band that no candidate meets ends with exit status 2. For each candidate it prints each unmet row once, at the corner or spread case where it misses most, with the figure and the limit, or why the candidate can't be sized. It then prints the best figure that any candidate reached for each row, or the candidate that meets it:

    qtank size: no inductance meets the band:
      2.09 nH:
          can't be sized: no front end meets the noise target at ss within 3 mA in M1
      2.76 nH:
          bandwidth at ss filament (trip 80 mV, G0 -5%): 50.78 MHz, limit 60 to 190 MHz
      ...
      best for bandwidth: bandwidth at tt filament (trip 80 mV, G0 -5%): 58.88 MHz, limit 60 to 190 MHz, with 6.35 nH

This is from a run of the search before its refinement step. tests/test_size.py holds the same form for a band of our own that asks for 60 dB, and for a planted copy of the sizing that takes three times the G0 allowance in its spread cases (tests/faults/wide_allowance.patch).

## Limits of the model

- **Mismatch.** G0's spread over mismatch is an allowance of 5% until the 40-sample runs exist. The bank's MIM mismatch is left out, because at these sizes it is far below an LSB.
- **Temperature.** The tables hold one temperature a corner, so G0's temperature coefficient is the plan's measured figure.
- **Large-signal pull.** The pull rests on one run of the sized cell at tt, and the amplitude law on one run of the first cell.
- **Extraction.** Nothing here is extracted. The layout capacitance on `tank` is the first core's 80 fF, and the wiring is at its limits.
- **Cross-check.** `qtank check` holds the model's prediction set for the schematic against ngspice at tt, ss and ff (docs/check.md). The first set, which counts the layout, waits for the extracted stage.
