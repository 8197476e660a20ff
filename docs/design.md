# bpa_1g9_core design notes

## Overview

This is the first form of the core of bpa_1g9: the cascode input pair, the negative-conductance cell with a fixed tail, and the bias that feeds them from the 10 uA reference. The spiral is not part of the cell, so `tank` and `vdd` are its ports. The current DAC, the cap bank, the fixed tank capacitor and the detector come later, and signoff/pending lists them.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| rfin | input | gate of M1, biased at about 0.76 V through R1, so it must be driven through a DC block |
| tank | inout | drains of M2 and M4 and the gate of M3, spiral port p1 |
| iref | input | 10 uA reference current into the cell, resting at about 0.76 V |

## Operation

M1 (common source) and M2 (cascode) turn the input into a current in the tank. M3 follows the tank at its source node `s`, and M4, with its gate on vdd, returns that swing to the tank with the sign that gives -G0 = -gm3 gm4 / (gm3 + gm4) (The Design of a 1.9 GHz CMOS RF Bandpass Amplifier, section II.3, equation 1). The tank sits at vdd through the spiral, so M3 and M4 carry equal currents from the tail M5.

The reference current flows into the diode Mr. M1's gate takes Mr's voltage through R1, and M5's gate through the filter R5 and C5, so both mirror Mr. The leg Mn feeds the pfet mirror Mp and Mp2, which drives the long diode Mb2. Its 1.35 V sets M2's gate, decoupled by C2, and leaves about 0.55 V across M1.

## Hand sizing

We sized at tt from a short sweep of one 4 um finger of nfet_01v8 at L = 0.15 um (benches/hand_sweep.sp, `make hand-sweep`). The sweep prints the current density and gm/ID against VGS at three biases, and the three diodes at 10 uA.

| Point of the sweep | VGS (V) | Density (uA/um) | gm/ID (1/V) |
|---|---|---|---|
| Mr, 1.35 um at 10 uA | 0.759 | 7.4 | 14.4 |
| 4 um finger, VDS 0.6 V | 0.76 | 8.62 | 14.6 |
| 4 um finger, VDS 0.95 V | 0.76 | 11.07 | 13.9 |
| 4 um finger, VDS 0.85 V, VSB 0.95 V | 0.84 to 0.86 | 6.50 to 8.88 | 16.4 to 15.2 |

M1 sits at Mr's VGS of 0.759 V, where a 4 um finger carries 8.62 uA/um. Note that this is 16% more than Mr's own density, because the narrow reference has a higher threshold. So 34 fingers (136 um) carry 1172 uA with gm = 14.6 x 1.172 mA = 17.1 mS, near the plan's 1.2 mA and 18 mS. M2 carries the same current, and we take the same gm/ID. M5 also sits at 0.759 V but at about 0.95 V of drain, where the density is 11.07 uA/um, so 26 fingers carry 1151 uA. Each of M3 and M4 then carries 576 uA, 7.2 uA/um over 80 um. At that density, with its source 0.95 V above the body, gm/ID is 16.05, so gm3 = gm4 = 9.24 mS and -G0 = 9.24 / 2 = 4.62 mS. That is near the plan's tank loss at ss (4.2 to 4.5 mS). The bias devices are sized for 10 uA each, and their gm comes from the sweep's diodes.

| Device | Role | W (um) | L (um) | nf | Current (uA) | gm (mS) |
|---|---|---|---|---|---|---|
| M1 | common source | 4 | 0.15 | 34 | 1172 | 17.1 |
| M2 | cascode | 4 | 0.15 | 34 | 1172 | 17.1 |
| M3 | cell, common drain | 4 | 0.15 | 20 | 576 | 9.24 |
| M4 | cell, common gate | 4 | 0.15 | 20 | 576 | 9.24 |
| M5 | tail | 4 | 0.15 | 26 | 1151 | 15.95 |
| Mr | reference diode | 1.35 | 0.15 | 1 | 10 | 0.144 |
| Mn | mirror leg | 1.35 | 0.15 | 1 | 10 | 0.144 |
| Mp | pfet diode | 2 | 0.5 | 1 | 10 | 0.069 |
| Mp2 | pfet mirror | 2 | 0.5 | 1 | 10 | 0.069 |
| Mb2 | cascode bias diode | 0.42 | 3 | 1 | 10 | 0.020 |

W is the width of one finger, and nf fingers appear as m = nf in the schematic.

| Figure | Hand value |
|---|---|
| -G0 (mS) | 4.62 |
| Supply current at tt (mA) | 2.35 |

| Passive | Device | Size | Value |
|---|---|---|---|
| R1, M1's gate feed | res_xhigh_po_0p35 | L = 7 um | about 47 kohm |
| R5, tail gate filter | res_xhigh_po_0p35 | L = 7 um | about 47 kohm |
| C2, cascode gate | cap_mim_m3_1 | 20 x 20 um | about 0.83 pF |
| C5, tail gate filter | cap_mim_m3_1 | 10 x 10 um | about 0.21 pF |

`qtank hand` (and the test tests/test_handcheck.py) runs benches/op_core.sp on the schematic at tt and holds every current, gm and -G0 above within 25%. In the run made for these notes the worst deviation was the current of Mp2 and Mb2, 17% under the hand value, because Mn sits at 0.6 V of drain against Mr's 0.76 V. ngspice gave M1 1110 uA and 16.4 mS, M5 1141 uA, gm3 = gm4 = 9.16 mS and so -G0 = 4.58 mS, and a supply current of 2.28 mA.

The short-L mirrors follow drain voltage. In an operating point at ff, 1.89 V and -40 C (made while sizing, not kept as a bench) M5 carried 1.75 mA, 53% above tt, and the supply reached 2.98 mA. The DAC that replaces M5 must keep its legs' drain voltage near the reference's or use a longer L.

## Tank loss

The first benches attached a hand-valued spiral model: 5 nH in series with a fixed 10.9 ohm, and 60 fF from each port to ground. The benches now attach spiral_1g9_model, which `qtank spiral` writes for the synthesised met5 spiral (docs/spiral.md), and the hand model is gone. Its series loss runs through the kit's res_generic_m5 and _m4, so the res corner and the temperature reach the tank. In ngspice at 1.9 GHz, with port 2 grounded, the two compare as follows (the hand model in a run made for these notes, the generated one for the chosen 5.21 nH spiral from `qtank spiral --ngspice` on 2026-12-25):

| Corner | Hand model: loss (mS), Q | Generated model: loss (mS), Q |
|---|---|---|
| tt | 2.96, 5.23 | 2.44, 5.52 |
| ss | 2.96, 5.23 | 3.04, 4.22 |
| ff | 2.96, 5.23 | 2.03, 6.83 |

So at tt the tank loses 18% less than it did, the loss now spreads from 2.03 mS at ff to 3.04 mS at ss where it stood still, and the spiral's own capacitance on `tank` rises from 60 fF to 159 fF at typical cap plus 27 fF of feedthrough. The spread is narrower than the sheet resistance alone gives (in the plan, about 3 mS at tt, 4.2 to 4.5 mS at ss and 1.7 mS at ff), because the crowding part of the loss falls as the sheet resistance rises. The DAC's range comes from these figures with the sizing step. This core's fixed tail gives -G0 of 4.58 mS at tt, more than the generated model loses at any corner (2.03 to 3.04 mS), so with the spiral model attached the core oscillates at every corner and fails the ringing row of the specification until the calibrated stage replaces it.

## Layout

layout/bpa_1g9_core.tcl builds the cell in build/mag with the kit's generators (`make layout`). Each device is a generated cell with its own guard ring. The finger arrays carry two metal2 buses each, the inner strips above and the outer strips below, and the gates, which the generator contacts alternately top and bottom at L = 0.15 um, are strapped on both rows. Nets between devices run as metal3 verticals and metal4 tracks. The vss rail is on metal3 under the rows, the vdd rail on metal3 above them, and the tank track on metal4 over the second row. The substrate taps join a metal1 spine on the left. The cell is 2019 um2 (bpa_1g9_core.area_um2 in the signoff run of docs/budget.md).

## How the sized stage moved with the chosen inductance

The sizing chooses the spiral itself and holds the design at both ends of the spiral's bracket. The run of `make size` on 2026-12-24 chose 6.15 nH (4.5 turns, 10.5 um wide, 2.4 um apart), with M3 and M4 of 56 fingers, a DAC of 7 bits and a back-off of 13 codes, and it predicted about 32 dB of gain, 5.48 dB of noise figure at ss and 2.57 mA at ss. After the repairs of the tank model that `qtank check` asked for (docs/check.md), which put into the model the device capacitance that the earlier model lacked (the schematic's centre had read 1.5 to 2.0% under its prediction, about 115 to 125 fF at the tank), the run of `make size` on 2026-12-25 chose 5.21 nH (4 turns, 11.5 um wide, 2.4 um apart, 245.19 um outer). M3 and M4 went to 48 fingers and M1 to 75 fingers at 1.5 mA. The DAC keeps an LSB and a base of one finger (10 uA) and went to 8 bits with a back-off of 18 codes, because ss's flatter G0 per code needs the longer back-off. The predicted gain fell to 28.1 to 28.8 dB, the noise figure at ss rose to 6.41 dB (6.46 dB at the filament end) and the supply fell to 2.28 mA at ss (2.33 mA at the filament end), now within the 2.4 mA target. design/bpa_1g9/design.toml holds every size and figure, and docs/sizing.md gives the search.


## The generated stage

`qtank netlist` writes design/bpa_1g9/bpa_1g9.spice from design.toml alone (`make netlist`). It holds the subcircuit bpa_1g9, the whole stage without its detector, and inside it bpa_1g9_cell, the negative-conductance pair with M4's gate network and the current DAC, so that the gzero bench can run the cell alone. Every device is a kit device (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_xhigh_po_0p35). Until the layout step, the generated stage is judged on its schematic and the hand-drawn bpa_1g9_core stays the signed-off cell.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| rfin | input | gate of M1, biased through the gate feed, driven through a DC block |
| tank | inout | drains of M2 and M4, gate of M3, spiral port p1 |
| iref | input | 10 uA reference current into the DAC's reference diode |
| gcode0 to gcode6 | input | DAC code, one pin per design.toml dac.bits |
| ccode0 to ccode5 | input | bank code, one pin per design.toml bank.bits |
| det_en | input | high moves M1's current from the tank to vdd |

### Operation

The reference current flows into the DAC's reference diode (one finger of 4/2 um), whose gate line feeds every DAC leg and one more leg that hands iref to a pfet mirror (4/0.5 um fingers). The pfet mirror gives M1's bias two multiples of iref and the cascode's diode one. M1's bias is a replica of one finger of M1 (4/0.15 um) under a replica cascode of whole 4 um fingers (three, 12 um), with the replica's gate fed from the replica cascode's drain, so the replica's drain sits near M1's and the channel-length terms cancel. The replica carries two multiples of iref, and M1's current is its finger count times that (75 fingers at 20 uA, 1.5 mA). The replica must be exactly one of M1's fingers, because the kit bins nfet_01v8 by width: at ff a replica of 3.22 um, sized to match M1's finger current, set M1's current 22% above the design in ngspice (docs/check.md), and a plain diode of 2.06 um gave M1 1.84 mA at tt against 1.94 mA. M1's gate takes the replica's gate voltage through a 47 kohm feed, and a MIM on that node keeps the bias's own noise off the gate.

M2's gate sits on a single diode, 0.54/3 um, whose VGS at iref is M2's VGS plus the 0.5 V that the model gives M1's drain. Its MIM (five 30 um squares, 9.09 pF) is also M2's AC ground, sized so that the gate follows the tank by under 1% through M2's Cgd and Cgs. While det_en is low, the steering cascode M2s has its gate at vss. While det_en is high, two inverters drive M2s's gate to vdd through a 14.9 kohm ramp resistor, and M2 turns off because its source rises above its fixed gate. M2's gate never switches, so no charge is taken from its bias when det_en falls. M2 and M2s share M1's drain as a differential pair, so M1's current moves over only a few hundred millivolts of M2s's gate (1.15 to 1.37 V at tt predicted), and the gate's RC must be long enough that the current, not just the gate, takes 1 ns to move (L4). The sizing finds that window from the tables and sets the RC so the current moves from 10% to 90% in 1 ns at the fastest corner (predicted 2.0, 4.2 and 1.0 ns at tt, ss and ff). In ngspice, on the sizing of 2026-12-24 (6.15 nH), with det_en rising in 0.1 ns at its codes, M2's current fell from 90% to 10% in 1.81, 3.59 and 1.01 ns at tt, ss and ff, and the tank rose to its new level with 1.7, 0.4 and 8.2 mV of overshoot. On that sizing, a first 3.5 kohm resistor, sized for a 1 ns gate time constant, moved the current in 0.44 ns and overshot by 25 mV at tt. These come from scratch decks of 2026-12-24; tests/test_periphery.py runs the tt case. While steered, M1's drain rose to about 0.95 V and M1 drew about 3.0 mA at tt on that sizing. The falling edge of det_en, at the end of the calibration, is not studied yet.

M4's gate takes the tank's DC level through 100 kohm (F2) and is held to vss by six 30 um MIM squares (10.9 pF), sized so that the gate follows the tank by under 1% at the centre, against about 4% with the 2 pF of the first sizing (S1). The gate network settles in about 1.1 us (RC), which the calibration's step 6 must allow for after det_en moves the tank's DC level.

Each DAC unit is a 4/2 um leg under a 0.42/0.15 um switch whose drain is the cell's source node. A switch with its gate at vdd runs as its unit's cascode. An off switch keeps its leg's capacitance off the source node, which a switch at the leg's source did not do (the cell's G0 read 21% under the model with all 127 legs on the node, 7.5% with the switches on top). The base unit's switch has its gate on vdd. The bank's units hang from the tank with an nfet switch to vss each, and a 900 kohm resistor from each bit's switch drain to vdd gives an off switch's drain a defined level (S1). The fixed MIM goes from the tank to vss, and eight 30 um squares from vdd to vss decouple the supply beside the tank (F7).

### Sizes

Every size comes from design.toml. The sizes the sizing did not give before are chosen by qtank/periphery.py from the tables during `qtank size`:

| Part | Rule | bpa_1g9 |
|---|---|---|
| M1's replica | one of M1's 4 um fingers, at a whole multiple of iref that M1's fingers multiply to M1's current; its cascode of whole 4 um fingers that sets the replica's drain at M1's | 4/0.15 um at 20 uA, cascode 12 um |
| cascode diode | the length whose VGS follows M2's VGS plus 0.5 V best over the corners, the width that meets it at tt | 0.54/3 um; M1's drain 0.50, 0.56 and 0.43 V predicted at tt, ss and ff |
| gate capacitors of M2 and M4 | the gate follows the tank by at most 1% | 9.09 pF and 10.9 pF |
| ramp resistor | M1's current moves from 10% to 90% in 1 ns at the fastest corner, with M2s's gate capacitance and the lowest res corner | 14.91 kohm |
| steering drivers | on-resistance a tenth of the ramp resistor | 0.6 and 2.36 um |
| DAC switch | the narrowest that leaves each unit's drain 0.5 V | 0.42/0.15 um a unit |
| bank bias resistors | together at most 1% of the least net conductance | 900 kohm |
| decoupling | ten times the tank's capacitance | 14.5 pF |

tests/test_periphery.py holds the predicted voltages and gate following against an ngspice run of the stage at tt. One is a listed miss (strict xfail): the DAC unit's drain sits at 0.764 V in ngspice against 0.8206 V predicted, because the tables hold 4 um fingers and the 0.42 um switch's narrow-width terms raise its VGS. The unit keeps 0.26 V over the 0.5 V it needs.

Capacitors above one 30 um square, the kit generator's largest, are arrays of such squares. Poly resistor lengths follow the kit model's effective width and head resistance for res_xhigh_po_0p35, from its sheet resistance in the kit values.

Every transistor instance carries m and mult (F6), and the ad, as, pd and ps of the row it will be drawn as. A row of n fingers has n + 1 diffusion strips, drain and source in turn, with the drains inside the row: with n even every drain strip is shared and the sources hold both ends, with n odd each side holds one end. An end strip is 0.29 um long (a 0.17 um contact 0.055 um from the gate with 0.06 um of diffusion past it) and a shared strip 0.28 um. Each strip counts its full perimeter, as the kit's symbols do, and the instance carries the mean over its fingers.
