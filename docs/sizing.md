# Sizing

`qtank size bands/bpa_1g9.toml` (`make size`) chooses the spiral's inductance and sizes the whole stage from the band file, the gm/ID tables and the spiral model. It writes design/bpa_1g9/design.toml, which holds every device size, both code widths, the calibration's parameters, the candidate inductances and the figures it predicts at tt, ss and ff at both ends of the spiral's bracket. The file is generated and committed. Its first line records the command that wrote it and its second the band file, and tests/test_generated.py runs that command again in a scratch folder, from fresh kit values, and fails if the result differs.

The figures of "The inductance search" below come from the run that wrote the committed design.toml (`make size`, 2026-12-24). The sections after it were written for the previous sizing, on a 5 nH spiral from the band file and with Crols's model alone, and their figures have not been brought up to the chosen spiral yet; design.toml holds the current ones.

## The inductance search

The band file gives no inductance. The sizing derives a range from the centre and the area cap: its top is the lower of 100 ohm of reactance at the centre (8.38 nH at 1.9 GHz) and the largest inductance whose spiral fits the area cap with its self-resonance at the band's ratio, and its bottom is a quarter of the top. It synthesises a spiral for each of six inductances spaced evenly in log terms, sizes the whole stage on each at both ends of the bracket, and judges every row at every corner and spread case. The spread cases' bandwidth moves by a few MHz from one inductance to the next, as the codes round, so when no candidate of the grid meets every row, eight more are tried about the one that comes closest, 0.1 nH apart. Of those that meet every row, the one of the lowest worst noise figure within the supply target (2.4 mA) is kept, or, if none is within it, the one of the lowest worst supply. The candidates are sized two at a time in forked processes that share the loaded tables.

For bpa_1g9 `make size` printed this on 2026-12-24, with the bias counted at five branches of iref (worst figures over the corners and both ends, the spread cases counted in the misses):

| L (nH) | Turns | W/S (um) | Outer (um) | Q tt/ss/ff, Crols | NF (dB) | Supply (mA) | Gain (dB) | Misses |
|---|---|---|---|---|---|---|---|---|
| 2.09 | 3.5 | 14.5/4 | 191.05 | 4.68/3.78/5.31 | - | - | - | no front end meets the noise target at ss |
| 2.76 | 3.75 | 14.5/4 | 211.36 | 5.03/4.05/5.71 | 13.74 | 2.28 | 13.94 | 56 |
| 3.65 | 4 | 13.5/4 | 228.49 | 5.32/4.17/6.31 | 8.29 | 2.28 | 22.70 | 18 |
| 4.81 | 4 | 12/2.8 | 242.04 | 5.49/4.21/6.72 | 6.55 | 2.34 | 27.39 | 4 |
| 6.35 | 4.5 | 10.5/2.4 | 244.51 | 5.53/4.09/7.20 | 5.53 | 2.56 | 31.83 | 2 |
| 8.38 | 5.25 | 8.5/2.4 | 238.95 | 5.30/3.71/7.60 | - | - | - | the fixed capacitance exceeds the centre's |
| 6.45 | 4.5 | 10.5/2.4 | 246.62 | 5.53/4.08/7.20 | 5.53 | 2.56 | 32.07 | 1 |
| 6.25 | 4.5 | 10.5/2.4 | 242.40 | 5.54/4.10/7.20 | 5.54 | 2.60 | 32.28 | 4 |
| 6.55 | 4.5 | 10.5/2.4 | 248.71 | 5.52/4.07/7.20 | 5.53 | 2.52 | 32.45 | 4 |
| **6.15** | 4.5 | 10.5/2.4 | 240.27 | 5.54/4.10/7.20 | 5.52 | 2.61 | 31.31 | 0 |
| 6.65 | 4.75 | 10.5/2.8 | 246.29 | 5.52/4.04/7.28 | 5.55 | 2.53 | 32.49 | 5 |
| 6.05 | 4.5 | 10.5/2.4 | 238.14 | 5.54/4.11/7.19 | 5.53 | 2.67 | 31.61 | 1 |
| 6.75 | 4.75 | 10.5/2.8 | 248.27 | 5.51/4.02/7.28 | 5.53 | 2.49 | 32.83 | 1 |
| 5.95 | 4.5 | 11.5/2.8 | 247.89 | 5.55/4.16/6.99 | 5.52 | 2.60 | 31.91 | 1 |

Every miss from 4.81 nH up is the low end of the bandwidth window in a spread case at trip 80 mV, mostly at the filament end. 6.15 nH is the only candidate that meets every row, so it is kept although its worst supply (2.61 mA) is over the 2.4 mA target. Its margin is thin: its neighbours 0.1 nH away miss by 1 to 6 MHz of bandwidth.

Predicted figures of the chosen design at both ends of the bracket (`make size`):

| Corner | Gain (dB) | Centre (MHz) | Bandwidth (MHz) | NF (dB) | Supply (mA) | gcode | ccode |
|---|---|---|---|---|---|---|---|
| tt, Crols | 32.8 | 1901.8 | 91.9 | 4.16 | 2.36 | 29 | 27 |
| ss, Crols | 32.5 | 1895.7 | 87.1 | 5.48 | 2.57 | 50 | 12 |
| ff, Crols | 32.6 | 1902.3 | 110.0 | 2.69 | 2.20 | 13 | 47 |
| tt, filaments | 32.9 | 1902.1 | 85.9 | 4.16 | 2.36 | 29 | 37 |
| ss, filaments | 32.7 | 1896.7 | 81.0 | 5.52 | 2.61 | 54 | 19 |
| ff, filaments | 31.3 | 1908.9 | 121.2 | 2.64 | 2.14 | 7 | 61 |

### Listed misses

These tests fail and are kept as listed misses (strict xfail) with their figures:

| Test | Figure |
|---|---|
| tests/test_search.py, bpa_1g35 sized with no value given by hand | no candidate meets the band; best bandwidth 55.47 MHz at ss by the filament solution (trip 80 mV, G0 +5%) with 8.73 nH |
| tests/test_generated.py, a second band keeps to its own files | bpa_1g8 is not met; best bandwidth 59.61 MHz at tt by the filament solution (trip 80 mV, G0 -5%) with 7.00 nH, so its outputs are not written |
| tests/test_size.py, the modelled worst centre inside the allocation | 0.69% against the allocation's 0.48% |
| tests/test_size.py, the supply within the target | 2.57 mA at ss against the 2.4 mA target (the limit is 3 mA) |
| tests/test_spiral_bench.py, L and Q at ss and ff | the bench model's inductance moves with the res corner (S1): Q 4.1% high at ss, 2.1% low at ff |
| tests/test_spiral_bench.py, the committed models pass the ngspice check | the filament bench model's loss at ff is 3.26% over the filament solution's, against 2% |

### How the bracket enters the sizing

The bank's range is sized on the capacitance that the centre needs with both methods' inductance at every corner, so the bank covers both. The DAC's full scale is the most tail that any corner needs at either end, which is ss at both (120 fingers for the chosen spiral). Its base sits the back-off and two codes under the lowest edge at either end, which is ff by the filament solution's lower loss, so code 0 is stable there with the back-off's margin. The back-off is chosen on the calibrated bandwidth at both ends. That lowest edge limits the back-off, and ss's flatter G0 per code needs a longer one, so the DAC's LSB is halved, a bit added, while the window's margin stays negative. For the chosen spiral the LSB is one finger (10 uA), the base one finger, the DAC has 7 bits and the back-off is 13 codes. The count-to-code table is built with Crols's model, as the tool's model, and the filament end is calibrated with that same table. design.toml gives the filament end's predictions and spread cases under [filament].

### Speed

The whole search of bpa_1g9, fourteen candidates and the full report of the chosen one, was timed as a whole process, `qtank size bands/bpa_1g9.toml --out OUT`, OUT a scratch file, pinned to two cores (0 and 1) with two counted runs and no warm-up, on 2026-12-24 while a CI run used other cores: 78.6 s of wall time at the median (76.9 to 80.2 s) and 136 s of CPU, with a peak of 282 MiB. That is within the 90 s asked for on two cores, with little to spare.

The sized circuit is drawn as a schematic (`qtank netlist`, docs/design.md) and run in the benches of docs/benches.md, but not laid out or signed off yet. The hand-drawn first core stays signed off until the generated layout of step 7 replaces it.

## How the sizing works

The band file holds the specification's limits, the corners, the load and the source, the spiral's target, and the sizing's own margins (`[design]`). A test holds its limits and corners against signoff/bpa_1g9.limits.toml.

The stage is modelled as one small-signal network at the tank node. Everything in it comes from the nfet tables at each corner or from the spiral model:

- The spiral's admittance at the frequency in question, with its loss at the corner's res corner and temperature.
- The cell, with its source node solved out, so that G0 carries the capacitances and output conductances at the centre and not only gm3 gm4 / (gm3 + gm4).
- The cascode's output, or M2's off-state capacitance while det_en is high.
- The fixed MIM, the bank, whose units each sit in series with their switch's on-resistance or off-capacitance, the 80 fF of layout capacitance on `tank` and the 50 fF load.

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
| Noise point | highest noise figure at the starting shape (5.02, 6.63 and 3.29 dB) | ss |
| Bank, low end | least MIM needed at the centre | ss |
| Bank, high end | most MIM needed at the centre | ff |
| Bank LSB | least off-switch capacitance (1.49 fF) | ff |
| DAC full scale | most tail fingers needed (170) | ss |
| DAC base | lowest edge in fingers (30.7) | ff |
| Count-to-code table | need nearest the middle of the bank | tt |

With ss at low R and C and ff at high (tests/cases/bpa_1g9_crossed.toml), the bank's ends swap and the full scale moves to tt, and the sizing follows.

## Design

| Device | Fingers | W (um) | L (um) | Note |
|---|---|---|---|---|
| M1 | 80 | 4 | 0.15 | 1.530 mA, gate poly strapped at both ends of every finger, drain held at 0.5 V |
| M2, M2s | 80 | 4 | 0.15 | cascode and steering cascode |
| M3, M4 | 40 | 4 | 0.15 | M4's gate through 100 kohm and 2 pF from the tank's DC level |
| DAC reference | 1 | 4 | 2 | carries iref |
| DAC base | 4 | 4 | 2 | 40 uA |
| DAC bits | 7 | 4 | 2 | LSB of 2 fingers, 20 uA |
| Bank | 6 bits | | | cap_mim_m3_1 units of 2.14 um (10.5 fF), one 4/0.15 um switch finger a unit, LSB 9.14 fF against a bound of 11.40 fF |
| Fixed MIM | | | | 13.03 um square, 0.347 pF |

The calibration backs off k = 11 codes. It counts over 0.5 us and holds each code for at least 138 ns, the time an oscillation one code past the edge takes to grow from 1 mV to the 80 mV trip at the slowest corner. The detector's trip amplitude at the tank must lie within 40 to 80 mV over corners and mismatch. That range is the detector's specification for step 6.

## Parts around the sized devices

After the search, `qtank size` sizes the bias, the gate networks of M2 and M4, the steering drivers, the DAC's and the bank's switches and biases and the decoupling from the same tables (qtank/periphery.py), and writes them to design.toml for `qtank netlist`. docs/design.md, "The generated stage", gives each rule. The predicted supply counts M1's bias at the multiple of iref that keeps its replica near one of M1's fingers (two, for 19.4 uA a finger), so the bias takes five branches of iref, 50 uA, where the first sizing counted four.

## Predicted figures

| Corner | Gain (dB) | f0 (MHz) | Bandwidth (MHz) | Ring decay (dB) | Noise figure (dB) | Supply (mA) | G0 (mS) | Q | gcode | ccode |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27.4 | 1900.0 | 110.4 | 612 | 4.79 | 2.02 | 1.93 | 17.2 | 17 | 33 |
| ss | 27.6 | 1900.2 | 99.8 | 562 | 6.28 | 2.30 | 2.71 | 19.0 | 31 | 16 |
| ff | 26.4 | 1900.8 | 145.1 | 797 | 3.11 | 1.79 | 1.12 | 13.1 | 6 | 54 |

The table is at the middle of the trip range (57 mV) with no mismatch. Each corner is also sized at both ends of the trip range and both signs of the 5% G0 allowance, and each of these twelve cases is judged against every row, as the nominal case is. design.toml gives each case's figures under [spread.CORNER.CASE]. A case that fails its calibration or leaves the tank oscillating is an unmet row, and `qtank size` then refuses the band, naming the corner and the case.

| Corner | Case | Gain (dB) | f0 (MHz) | Bandwidth (MHz) | Noise figure (dB) | Supply (mA) | gcode | ccode |
|---|---|---|---|---|---|---|---|---|
| tt | trip 40 mV, G0 -5% | 27.2 | 1899.5 | 112.3 | 4.81 | 2.04 | 18 | 33 |
| tt | trip 40 mV, G0 +5% | 26.6 | 1901.8 | 121.1 | 4.76 | 1.98 | 15 | 33 |
| tt | trip 80 mV, G0 -5% | 29.7 | 1896.1 | 84.4 | 4.85 | 2.10 | 21 | 33 |
| tt | trip 80 mV, G0 +5% | 29.4 | 1897.9 | 87.2 | 4.81 | 2.04 | 18 | 33 |
| ss | trip 40 mV, G0 -5% | 27.4 | 1899.3 | 101.5 | 6.31 | 2.34 | 33 | 16 |
| ss | trip 40 mV, G0 +5% | 26.5 | 1894.8 | 111.7 | 6.23 | 2.23 | 28 | 17 |
| ss | trip 80 mV, G0 -5% | 29.6 | 1895.7 | 78.7 | 6.35 | 2.40 | 36 | 16 |
| ss | trip 80 mV, G0 +5% | 28.9 | 1890.8 | 85.5 | 6.28 | 2.30 | 31 | 17 |
| ff | trip 40 mV, G0 -5% | 26.0 | 1906.1 | 151.9 | 3.11 | 1.79 | 6 | 53 |
| ff | trip 40 mV, G0 +5% | 25.0 | 1903.1 | 170.1 | 3.08 | 1.75 | 4 | 54 |
| ff | trip 80 mV, G0 -5% | 28.8 | 1902.5 | 110.4 | 3.16 | 1.86 | 9 | 53 |
| ff | trip 80 mV, G0 +5% | 29.1 | 1897.9 | 106.7 | 3.14 | 1.84 | 8 | 54 |

Every row holds at every corner and in every case. The worst corners are ff for gain and for the widest bandwidth, and ss for the narrowest bandwidth, the noise figure and the supply. The supply counts M1, the tail, four 10 uA bias branches and 60 uA for the detector, which step 6 must keep to.

### Noise figure and supply

The noise figure binds at ss. At 5.5 dB, the target that leaves room for extraction and mismatch, the stage needs 2.95 mA at ss. At the 2.4 mA supply target it reaches 6.34 dB. The sizing keeps the noise point only while its supply stays under 93% of the 3 mA limit (2.79 mA), so here the supply binds. The design sits at 2.30 mA and 6.28 dB at ss, which leaves 0.72 dB for extraction and mismatch against the 7 dB limit. The first core's RC extraction cost 1.0 dB, mostly through its vss tap mesh. The wiring limits below are what keep this design's cost lower.

These are the noise factor's added parts at ss, where 1 is the source's own noise:

| M1 | M1's gate and source wiring | M2 | M3 | M4 | DAC | spiral | bank | M1's gate feed |
|---|---|---|---|---|---|---|---|---|
| 2.19 | 0.18 | 0.11 | 0.13 | 0.15 | 0.23 | 0.25 | 0.006 | 0.001 |

M1's drain noise uses the tables' thermal part and the flicker part at 1.9 GHz. The gate resistance is counted as drawn: the poly of each 4 um finger is contacted at both ends by our own straps, 48.2 ohm/sq over 4/0.15 um divided by 12, plus half of a 152 ohm poly contact, over 80 fingers, plus the feed's wiring. The kit's poly resistors are noiseless in ngspice, so the tool adds the 4kT/R of the 47 kohm gate feed by hand. M4's gate RC (100 kohm and 2 pF) is left out, because it filters its own noise to about 0.02 nV per root hertz at 1.9 GHz.

### The DAC and the detector

| Corner | Codes inside the bandwidth window | det falls above the stable edge by (codes, 40 mV trip) | by (codes, 80 mV trip) |
|---|---|---|---|
| tt | 13 | 1 | 4 |
| ss | 15 | 1 | 4 |
| ff | 9 | 1 | 5 |

The full scale needs 170 fingers to trip ss with 40% to spare and the 5% G0 allowance (tt needs 100 and ff 60), and 7 bits give 258. The lowest edge, ff's, sits at 30.7 fingers with the allowance, 13.3 codes above the 4-finger base, against the k + 2 = 13 that the base must leave.

### The centre's 1%

| Item | % of the centre |
|---|---|
| Bank rounding (half the largest LSB step at a calibrated code) | 0.21 |
| Count resolution (one count in 950) | 0.11 |
| Table, back-off and steering (half the spread over corners of the offset that the table corrects) | 0.06 |
| Large-signal pull (the largest move of the pull at a spread case's last count from its corner's nominal) | 0.13 |
| Total | 0.50 |

The model's own worst centre error, over the corners, trip ends and allowances above, is 0.48% (ss, trip 80 mV, G0 +5%, one ccode above the nominal case). The count is taken with det_en high, when M2 is off and the tank sits 10 to 20 mV higher. With det_en low the centre is 0.45 to 0.55% lower and G0 moves by under 7 uS. The table's offset of 0.13% carries this together with the back-off's capacitance and the pull.

### The large-signal pull

The counter sees the tank while it oscillates, at the first code whose amplitude reaches the trip, and the model's own frequency at that code is the zero of the small-signal susceptance. The network already holds the cell's capacitance at each code, so the pull is only what the steady oscillation adds. benches/review/large_signal_pull.sp measures it on the sized cell (M3 and M4 of 40 fingers, M4's gate network, an ideal tail) with the generated spiral model and a 0.91 pF tank capacitor, at tt. For each excess of the tail over the edge it finds the AC zero of the susceptance on a 10 kHz grid and the transient's frequency over 200 cycles after the amplitude has settled, at a 1 ps step.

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
| tt | 51 | 71.5 | 189.5 | 133.5 |
| ss | 29 | 59.5 | 81 | 104.5 |
| ff | 126.5 | 76.5 | 85.5 | 157.5 |

The spiral's loss follows the kit's sheet resistance. G0 at a fixed tail is taken to fall by 0.19% a kelvin, from the first cell's run in the second review's case 1 (3.82 mS at 85 C, 4.87 mS at -40 C), because the tables hold no other temperature. A reference that rises with absolute temperature raises G0 by the slope of ln G0 against ln tail that the tables give at the calibrated code (0.85 at ss to 0.94 at ff). The PTAT tail widens the narrowest direction from 29 K to 81 K, so it is the recommended reference. With it, `recal` is needed after cooling by more than 81 K or warming by more than 104.5 K. A 5% change of vdd moves the bandwidth by at most 6.2% (ss, vdd lower) and keeps it inside the window at every corner.

### Steering and settling

When the steering cascode takes M1's current, M2 turns off and the tank rings. Ramped over 1 ns, the kick falls from the plan's 55 mV to 1.0 to 6.0 mV. The ring then decays with the tank's own time constant at gcode 0 (0.8 to 1.3 ns), so it is under 2 mV within 1 ns at every corner. The controller waits that long, and more, before it reads det.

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
| M3 at half width | passes (85.9 MHz) | passes (83.2 MHz) | passes (115.1 MHz) |
| Bank MSB open | passes (1912.7 MHz, ccode 63) | bandwidth fails (53.7 MHz) | centre fails (2028.9 MHz) |
| Back-off skipped | bandwidth and ringing fail (3.1 MHz) | bandwidth fails (11.7 MHz) | oscillates |

The calibration makes up for M3 at half width with a larger tail at every corner, so the fault shows at no corner. As R11 of the design review allows, this stays as a listed miss. The DAC is not narrowed to catch it. Without the back-off, ff still oscillates once M2 turns on at the code at which det fell, tt lands at 3.1 MHz with its ring too slow, and ss at 11.7 MHz.

## A new band

A band file of its own names its limits file, its [spiral] model and its name, and no inductance. `qtank size FILE` and then `qtank spiral --band FILE` write to design/NAME/ and benches/models/MODEL.spice and MODEL_filament.spice, so a second band never touches the first band's files. tests/cases/bpa_1g8.toml, a 1.8 GHz band of our own, is sized this way in a scratch folder by tests/test_generated.py, which also holds bpa_1g9's files unchanged. Each output records its band file in its second line, and a band file whose outputs would land on another band file's is refused.

tests/cases/bpa_1g35.toml, a 1.35 GHz band of our own with the same limits but its centre, is sized by tests/test_search.py in a scratch folder with no value given by hand. No candidate meets it. The best bandwidth at the filament end's spread cases is 55.47 MHz at ss (trip 80 mV, G0 +5%) with 8.73 nH, against 60 MHz, and the test is a listed miss.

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
- **Cross-check.** docs/benches.md gives the generated schematic's ngspice figures beside these predictions. Holding the tool to them, with a prediction set for the schematic alone, is not built yet (plan:check).
