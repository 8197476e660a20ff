# Spiral

The tank's inductor is a square met5 spiral with a met4 underpass. The sizing (`qtank size`, see docs/sizing.md) chooses its inductance, and `qtank spiral` then draws the geometry of that inductance from the band file (bands/bpa_1g9.toml), the kit values that `qtank kit` reads and the chosen inductance in design.toml. `make` runs kit, size and spiral in that order. The spiral sets the tank's loss at every corner, and with it the range of the current DAC, part of the noise figure and the centre, so its model follows the kit's res corner and temperature, and its inductance is held against two other methods.

| Command | Reads | Writes |
|---|---|---|
| `qtank kit --kit sky130A` | the combined models and the Magic tech file under $PDK_ROOT/sky130A | design/kit/sky130A.toml, every value with its file and line |
| `qtank spiral` | the band file, design/NAME/design.toml's chosen inductance, design/kit/sky130A.toml, the corners in the band's limits file | design/NAME/spiral.toml (geometry, figures per corner by both methods) and two bench models, benches/models/MODEL.spice at Crols's figures and benches/models/MODEL_filament.spice at the filament solution's; NAME and MODEL from the band file |
| `python -m qtank.peec` | design/NAME/design.toml's spiral, the kit values | prints the filament solution's convergence run, its figures against Crols's and the excess loss by turn |
| `qtank spiral --plots docs/spiral` | as above | the two plots on this page |
| `qtank spiral --compare` | as above | prints the comparison table below |
| `qtank spiral --ngspice` | as above, and both bench models | prints each bench model's figures from ngspice beside its method's, and exits 1 when one it holds misses its bound |

The generated files are committed, with the generating command in their first line and the band file in their second. tests/test_generated.py runs those commands again in a scratch folder, from fresh kit values, and fails if a result differs.

## Kit values

`qtank kit` reads 79 values. Nothing is typed in. A missing kit file or a garbled line stops it with the file and line, and an unknown kit name with the kit and PDK_ROOT.

Two files give some quantities differently, and both are kept:

| Quantity | Combined models | Magic tech file | Which serves what |
|---|---|---|---|
| met5 sheet resistance, typ/high/low (mohm/sq) | 27.5 / 32 / 22 | 29 / 36 / 21 | The models' value sets the spiral's loss, because the benches and signoff simulate the kit's res_generic_m5 device. Magic's value serves only Magic's own RC extraction of ordinary met5 wiring. |
| met4 sheet resistance (mohm/sq) | 46 / 53 / 39 | 47 / 56 / 38 | The same split, for the underpass. |
| via4 resistance a cut, typ (ohm) | 3.41 (sw_rcvia4) | 0.38 | The tool takes Magic's value, because the spiral cell's extraction will use it. No device in the models uses sw_rcvia4. With the models' value the two landings of 49 cuts would add 0.12 ohm, 1.3% of the spiral's series resistance at tt. |

Magic's low-resistance variant gives via4 only 12 mohm a cut, against 380 typical and 891 high. We take it as written, and at 49 cuts a landing it moves the loss by under 0.2%.

The kit's resistor models state `tref = 30`, but ngspice 45 applies their tc1 and tc2 from its own nominal temperature of 27 C. A res_generic_m5 at 85 C reads 1 + tc1 (85 - 27) + tc2 (85 - 27)^2 times its nominal value, not the same with 30 C. The tool follows the simulator, so its corner figures are those the benches see, and tests/test_spiral_bench.py holds one met5 resistor at each corner against it within 0.1%. The kit's intent would put met5's sheet resistance 1.0% lower at tt, 0.6% lower at ss and 1.4% lower at ff.

## The model

The Design of a 1.9 GHz CMOS RF Bandpass Amplifier (section II.4) gives the model of Crols et al. in four equations, with K_L = 1.3e-7 H/m. Our copy is garbled, (3) and (4) most of all, so here is our reading of every symbol.

| Symbol | Our reading | Why |
|---|---|---|
| Ar | the outer area, d_out^2 | With it, (2) has the dimension of an inductance for any exponent a, and (5) then takes the winding's share through eta_Ar. |
| eta_Ar | the winding's share of that area, 1 - (d_in/d_out)^2, with d_in = d_out - 2(nW + (n-1)S) | A hollow spiral loses inductance as its inner turns go. (2) with the exponent 5/3 follows the current-sheet law to within 15% from a quarter-filled to a full spiral (table below). |
| eta_W | the width fill, W/(W+S) | |
| a | 2 | For a full spiral the turn count is d_out/(2(W+S)), and the inductance goes as n^2 d_out. So W in (2) must turn into the pitch W+S, and that needs eta_W^2. Our copy gives no value. |
| (3) | R_s = R_sh (l/W) F_skin (1 + W/delta), with l = Ar eta_Ar eta_W / W the track's length | Ar eta_Ar / W alone counts the spacing as metal. Our copy's bracket (1/W + 1/delta) becomes (1 + W/delta) once the track's squares are taken out. |
| delta | not the skin depth, but the length W (omega_crit/omega)^2 times 10, so that W/delta = (omega/omega_crit)^2 / 10 | (4) as printed makes delta fall as 1/omega0^2 and rise with the square of the sheet resistance. That is the loss that the neighbouring turns' field drives into a track (current crowding), not the skin effect, whose depth falls only as omega^-1/2. |
| K_R | set by omega_crit = 3.1 (W+S) R_sh / (mu0 W^2) | Our copy gives no value. We take omega_crit and the factor 1/10 from Kuhn and Ibrahim's analysis of current crowding in multiturn spirals (IEEE Transactions on Microwave Theory and Techniques, 2001), which has the same form as (3) and (4). |
| eps_ox / t_ox in (5) | the kit's metal-to-substrate area capacitance of met5 (6.32 aF/um^2) | The tech file gives it directly. It equals eps0 times 3.83 over the kit's met5 height of 5.37 um. |

The skin effect proper is a separate factor F_skin, the exact one-dimensional result for a strip that carries current on both faces, with the skin depth from the models' resistivity (sheet resistance times the tech file's thickness). met5 is 1.26 um thick and the skin depth at 1.9 GHz is 2.15 um at tt, so F_skin is 1.0007 there.

The rest of the series loss is the met4 underpass, which crosses the turns and lands one pitch outside the outer turn, and its two landings of via4 cuts, counted as Magic's squares-grid rule places them. The shunt side follows the inductor equivalent circuit of Design Methods and Development Trends of RF Integrated Circuits (section III.3). (5) over the winding's area, plus the tech file's fringe capacitance along the outer and inner edges, goes half to each port. The underpass adds its own capacitance to the substrate at port 2, and its overlap with the turns it crosses is the feedthrough capacitance between the ports. Q is Im(Z)/Re(Z) at port 1 with port 2 and the substrate grounded, as the tank sees the spiral with its other end on vdd. The self-resonance is where that reactance crosses zero.

### The inductance against two other methods

Greenhouse's method sums the self inductance of each straight segment and the mutual inductance of every parallel pair, with the geometric mean distance of the two tracks and the sign of their currents. Mohan's current-sheet expression takes the turns, the mean diameter and the fill ratio. tests/test_spiral.py holds the three within 25% of each other at one geometry (5 turns, 12/2 um, 250 um outer), and holds Mohan's value, Crols's reading, Greenhouse's mutual term and the track length against hand calculations. This is the spread over a range of geometries (`qtank spiral --compare`):

| Turns | W (um) | S (um) | Outer (um) | Inner (um) | Crols (nH) | Greenhouse (nH) | Mohan (nH) | Crols / Greenhouse | Crols / Mohan |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 6 | 2 | 100 | 72 | 0.601 | 0.670 | 0.707 | 0.897 | 0.850 |
| 3 | 6 | 2 | 100 | 56 | 1.085 | 1.099 | 1.151 | 0.987 | 0.943 |
| 5 | 6 | 2 | 100 | 24 | 1.840 | 1.638 | 1.702 | 1.123 | 1.081 |
| 2 | 12 | 2 | 100 | 48 | 0.429 | 0.413 | 0.438 | 1.037 | 0.980 |
| 2 | 6 | 2 | 200 | 172 | 1.726 | 1.902 | 1.976 | 0.907 | 0.873 |
| 3 | 6 | 2 | 200 | 156 | 3.406 | 3.523 | 3.634 | 0.967 | 0.937 |
| 5 | 6 | 2 | 200 | 124 | 7.239 | 7.023 | 7.197 | 1.031 | 1.006 |
| 2 | 12 | 2 | 200 | 148 | 1.415 | 1.428 | 1.476 | 0.991 | 0.958 |
| 3 | 12 | 2 | 200 | 120 | 2.522 | 2.421 | 2.490 | 1.042 | 1.013 |
| 5 | 12 | 2 | 200 | 64 | 4.432 | 3.901 | 3.998 | 1.136 | 1.109 |
| 2 | 6 | 2 | 300 | 272 | 3.088 | 3.318 | 3.427 | 0.931 | 0.901 |
| 3 | 6 | 2 | 300 | 256 | 6.256 | 6.380 | 6.547 | 0.980 | 0.956 |
| 5 | 6 | 2 | 300 | 224 | 14.092 | 13.773 | 14.045 | 1.023 | 1.003 |
| 2 | 12 | 2 | 300 | 248 | 2.634 | 2.642 | 2.712 | 0.997 | 0.971 |
| 3 | 12 | 2 | 300 | 220 | 4.948 | 4.807 | 4.911 | 1.030 | 1.008 |
| 5 | 12 | 2 | 300 | 164 | 9.910 | 9.181 | 9.343 | 1.079 | 1.061 |

Our reading runs 7 to 15% low on the sparse two-turn spirals of 6 um track and up to 14% high on densely filled ones. Greenhouse's sum sits 2 to 6% under Mohan's throughout.

## Synthesis

`qtank spiral` searches whole quarter turns from 1.5 to 10, widths from 2 to 30 um in 0.5 um steps and spacings from met5's minimum of 1.6 um to 4 um in 0.4 um steps. For each it solves the outer size that gives the band's inductance by (2), rounds it to 0.01 um, and keeps the geometry with the best Q at the centre at tt. A geometry must fit the band's outer size, keep met5's and met4's minimum width and spacing from the tech file, hold at least one via4 cut in a landing, resonate at least twice the centre, and have its Crols inductance within 5% of both Greenhouse's and Mohan's. For the earlier 5 nH spiral, the search without that last bound chose a dense 6-turn spiral on which our reading ran 19% above Greenhouse, taking the error as Q.

For bpa_1g9 (5.21 nH chosen by the sizing, at most 250 um outer) the result is 4 turns, 11.5 um wide, 2.4 um apart and 245.19 um outer, with an inner opening of 138.79 um (design/bpa_1g9/spiral.toml). Greenhouse gives it 4.96 nH and Mohan 5.08 nH. Our reading of 5.21 nH thus lies 5.0% above Greenhouse's, just inside the 5% bound, and 2.6% above Mohan's.

| Corner | Series R (ohm) | of which crowding (ohm) | Q | Tank loss (mS) | Self-resonance (GHz) |
|---|---|---|---|---|---|
| tt, 27 C | 9.66 | 2.05 | 5.52 | 2.44 | 5.07 |
| ss, 85 C, res and cap high | 12.27 | 1.47 | 4.21 | 3.05 | 4.66 |
| ff, -40 C, res and cap low | 7.95 | 3.37 | 6.84 | 2.02 | 5.31 |

These are the figures that `qtank spiral` wrote to design/bpa_1g9/spiral.toml from the kit values above. The tank loss is the real part of the port's admittance at 1.9 GHz. Two things set it apart from the plan's estimate of 3, 4.2 to 4.5 and 1.7 mS. First, the spiral is now designed rather than guessed. Its loss at tt is 18% under the 2.96 mS of the hand-valued model that the first benches used, 5 nH in series with 10.9 ohm. Second, the crowding loss falls as the sheet resistance rises, so the corners spread less than the sheet resistance does. The loss at ss is 1.25 times that at tt and the loss at ff 0.83 times, where the sheet resistance alone gives 1.40 and 0.61.

The crowding term rests on Kuhn and Ibrahim's low-frequency form, and at 1.9 GHz this spiral sits at 1.7 times omega_crit at tt, 1.2 at ss and 2.7 at ff. Past about omega_crit the form overstates the rise, so the ff loss here is likely high. The figures also leave out the substrate's own loss. Crols's model was made for lowly doped substrates, and ours is treated the same way. The plan notes that the kit's three inductor models reach Q of 8.7 to 12.9 at 1.9 GHz. Under this model the met5 spiral of 5.21 nH reaches 5.52. For the earlier 5 nH spiral, whose Q was 5.50, an area cap of 300 or 400 um raised it only to 5.52 in a run made for these notes, because wider tracks lose to crowding what they save in DC resistance.

## The bench model

`qtank spiral` writes the subcircuit spiral_1g9_model, with ports p1, p2 and sub and a parameter cap_side. The benches (benches/stage.py) attach it with p1 on `tank`, p2 on vdd, sub on ground and cap_side at the corner's cap corner, -1 for low, 0 for typical and 1 for high. It has its own name, never the spiral cell's, so that signoff's extraction of the cell never replaces it.

| Element | Value at tt | Role |
|---|---|---|
| rturns | res_generic_m5, 11.5 um wide, 3059.95 um long | the turns' DC loss, with the skin factor at the centre in its length |
| runder | res_generic_m4, 11.5 um wide, 55.6 um long | the underpass |
| rvias | 0.0155 ohm | the two landings of 49 via4 cuts |
| lmain | 1.7735 nH | Crols's inductance, less what the eddy branch carries |
| leddy, reddy | 3.445 nH in parallel with a res_generic_m5 of 822.5 ohm | the crowding loss |
| cfeed | 27.1 fF | underpass overlap, between the ports |
| cox1, cox2 | 158.9 fF, 168.4 fF | oxide capacitance to sub, with the underpass's own at p2 |

The kit's resistors carry signoff's res corner and the temperature into the loss. The crowding loss must instead fall as the sheet resistance rises, and a resistor R_e in parallel with an inductance L_e does that. While R_e is well above omega L_e, the pair adds (omega L_e)^2 / R_e of series resistance, which rises as f^2 and falls as R_e rises. R_e is a res_generic_m5 drawn 100 times the track's width, so the kit's corner narrowing does not reach it. It is a model element, not a drawn wire. At tt R_e is 20 times omega L_e, and lmain is lowered so the total inductance at the centre stays that of (2). At ff R_e falls to 12 times omega L_e, and the branch's inductance falls with it, which lowers the bench's series inductance by 0.3% from its value at tt. The capacitors are ideal, and through cap_side they take the tech file's cap corner as the tool's model does. At cap high cox1 and cox2 are 193.0 and 204.6 fF, and at cap low 140.2 and 148.4 fF. cfeed is 27.1 fF at every corner.

The second subcircuit, spiral_1g9_model_filament, has the same elements fitted to the filament solution (see The bracket). Its rturns takes the drawn length of 3057.94 um, and lmain is 3.924 nH, leddy 0.977 nH and reddy 233.2 ohm at tt.

`qtank spiral --ngspice` (make spiral-check) on 2026-12-25 gave, in ngspice 45 at 1.9 GHz:

| Model | Corner | Effective L, bench / tool (nH) | Q, bench / tool | Loss, bench / tool (mS) |
|---|---|---|---|---|
| Crols | tt | 6.0178 / 6.0178 | 5.5250 / 5.5250 | 2.4395 / 2.4395 |
| Crols | ss | 6.1774 / 6.1713 | 4.2171 / 4.2090 | 3.0443 / 3.0526 |
| Crols | ff | 5.9144 / 5.9331 | 6.8273 / 6.8374 | 2.0309 / 2.0216 |
| Filament | tt | 5.6104 / 5.6104 | 6.1942 / 6.1942 | 2.3492 / 2.3492 |
| Filament | ss | 5.7437 / 5.7571 | 4.3932 / 4.3728 | 3.1561 / 3.1620 |
| Filament | ff | 5.5332 / 5.5088 | 9.3090 / 9.7466 | 1.6077 / 1.5439 |

tests/test_spiral_bench.py holds the Crols bench model's effective inductance and Q at tt, ss and ff, and its loss at ss and ff, within 2% of the tool. `qtank spiral --ngspice` holds the three figures of both bench models at every corner to the same bound, and exits 1 when one misses. In the run above the Crols bench model lies within 0.5% of the tool throughout. The filament bench model holds at tt and ss, but at ff its loss reads 4.14% over the filament solution's and its Q 4.49% under, against the 2% bound. Its eddy branch makes the excess loss over DC grow as met5's sheet resistance falls, as Crols's crowding term does, and the filament solution's excess grows less than that at ff. `qtank spiral --ngspice` therefore exits 1 on the committed models, and the miss stands as a listed one (a strict xfail in tests/test_spiral_bench.py).

A planted copy of the Crols bench model with fixed resistors of their tt values (tests/faults/spiral_fixed_loss.patch, with rturns 7.37499 ohm, runder 0.222885 ohm and reddy 822.532 ohm) fails the loss bound at both ss and ff. The tool's loss at ss is 1.25 times that at tt (3.0526 against 2.4395 mS), and at ff 0.83 times (2.0216 mS).

## The filament solution

The figures of this section were run on the spiral of the last sizing (4 turns, 12 um wide, 2.8 um apart, 247.21 um outer, 5 nH by Crols's reading), before the sizing chose its own inductance. The bracket below gives the chosen spiral's figures.

qtank/peec.py solves the spiral's conductors as a network of partial inductances (PEEC), as a check on Crols's loss and inductance that rests on the geometry and the kit's sheet resistance alone. Every straight segment of the drawn spiral is split across its width into n filaments. These are the 16 segments of the turns on met5 and the underpass on met4. A filament is a rectangular bar W/n wide and as thick as its layer, placed at the layer's height, and it carries a uniform current. The underpass leaves the inner end of the last segment at a right angle and runs away from the centre for the underpass length (59.2 um). For bpa_1g9 the last segment is the inner turn's left side going up, so the underpass runs in -x under the three left sides outside it and lands one pitch outside the outer turn.

The partial self and mutual inductances of parallel bars come from equation (14) of Exact Inductance Equations for Rectangular Conductors With Applications to More Complicated Geometries (Hoer and Love, J. Res. NBS 69C, 1965), the 64-term sum of their f(x, y, z). Perpendicular bars have no mutual partial inductance. The terms of the sum grow as length^5, while the result goes as the length times the square of the cross-section, so the sum loses digits on thin bars far apart. In a run made for these notes, the sum in double precision held to 1e-6 against a 50-digit evaluation for pairs of this spiral's met5 filaments (12/n by 1.26 um, n up to 128) from one filament width to 235 um apart. Two 0.04 um square bars 235 um apart came out 29% off, though. Pairs whose centres lie four cross-section sides apart or more are therefore integrated over both cross-sections instead, three Gauss points a side, with the exact filament formula along their length. The two methods meet within 3e-7 at the switch, and tests/test_peec.py holds both that and the thin pair.

A filament's resistance is the sheet resistance at the corner's res corner and temperature, times its length over a share W_eff/n of the kit's effective width. These are the values that Crols's model takes. The inductance takes the drawn width. The filaments of a segment are joined at its two ends, so they share one voltage drop, and the segments are in series. With Z = R + j omega M over the filaments and B the filament-to-segment incidence, a current of 1 A gives the segments' drops v = (B^T Z^-1 B)^-1 1, and the impedance is the sum of v. The vias are not in the network. `peec.figures` adds the two landings' via resistance and the capacitances of the model at the corner's cap, through the same one-port that Crols's figures use, so the two can be compared directly.

The solution rests on these simplifications:

- The width alone is split. Current crowding across the track is held, but the skin effect through the thickness is not. met5 is 1.26 um thick against a skin depth of 2.15 um at 1.9 GHz, and Crols's own skin factor is 1.0007 there, so little is lost at the centre.
- Each filament carries a uniform current, and the ends of a segment are equipotential. Current moves between filaments only at the corners.
- Each segment is a bar along its centre line, as in Greenhouse's sum, so at a corner one quarter of the square is counted twice and the opposite quarter not at all.
- The substrate takes no loss, and the capacitance stays outside the network at the port, as in Crols's model.

The geometry is the same at every corner, and so is the matrix of partial inductances. It is computed once for each spiral and filament count and then reused for every corner and frequency. The corner moves only the filaments' resistances. The solved inductance still moves a little with the corner (4.701 to 4.735 nH at 1.9 GHz), because the current's spread across the width follows the sheet resistance.

### Checks

At DC the current splits evenly across each segment. The turns alone then give 4.7866 nH, against 4.7868 nH from Greenhouse's sum of the turns, and the underpass brings the whole to 4.7506 nH. It lies 14.8 um below the inner turn's top side and carries its current the other way. tests/test_peec.py holds the DC inductance of the turns within 0.5% of Greenhouse's sum at three geometries. It also holds the DC resistance against the sheet resistance times the squares, written out from the geometry, at tt and ss. A bar's self inductance is held against Rosa's formula and two square bars against the filament formula. A planted copy that reverses the outer turn's bottom side (tests/faults/peec_reversed_segment.patch) falls to 0.878 of Greenhouse's sum, and the test requires it to miss.

### Convergence

`python -m qtank.peec` printed this for the design's spiral (4 turns, 12 um wide, 2.8 um apart, 247.21 um outer) at 1.9 GHz, res typ, 27 C:

| n | R (ohm) | L (nH) | R / R(n/2) | L / L(n/2) |
|---|---|---|---|---|
| 1 | 7.2425 | 4.7506 |  |  |
| 2 | 7.5999 | 4.7329 | 1.04936 | 0.99626 |
| 4 | 7.7502 | 4.7261 | 1.01978 | 0.99858 |
| 8 | 7.7963 | 4.7244 | 1.00595 | 0.99963 |
| 16 | 7.8090 | 4.7240 | 1.00163 | 0.99991 |
| 32 | 7.8123 | 4.7239 | 1.00042 | 0.99998 |
| 64 | 7.8131 | 4.7239 | 1.00011 | 0.99999 |

The resistance rises as the crowding is resolved, and from n = 8 on the gap to the next row shrinks by nearly four at each doubling. At the centre at tt, 8 filaments lie within 0.5% of 16. We take FILAMENTS = 16. The sizing also calls the solution at ss and ff and away from the centre, and in a run of `peec.convergence` made for these notes, 8 filaments missed 0.5% at 3 GHz at ff (0.72%) and at 5 GHz at tt (0.72%) and ff (1.6%). 16 filaments held within 0.5% of 32 at every corner at 0.5, 1.9, 3 and 5 GHz, with the worst case at ff at 5 GHz (0.44%). One solve at n = 16 takes about 57 ms when it builds the matrix and 7 ms from the cache, on one BLAS thread on this machine.

### Against Crols's model

`python -m qtank.peec` printed this at 1.9 GHz. L is the filament solution's series inductance. The series resistance includes the vias. Q and the effective inductance are those of the one-port with the capacitance at the corner's cap.

| Corner | R_dc (ohm) | R_ac (ohm) | R_ac / R_dc | L (nH) | Series R with vias, filaments / Crols (ohm) | Q, filaments / Crols | Effective L, filaments / Crols (nH) |
|---|---|---|---|---|---|---|---|
| tt | 7.242 | 7.809 | 1.0782 | 4.724 | 7.825 / 9.305 | 6.242 / 5.501 | 5.421 / 5.781 |
| ss | 10.256 | 10.714 | 1.0446 | 4.735 | 10.751 / 11.758 | 4.410 / 4.209 | 5.565 / 5.930 |
| ff | 4.364 | 5.035 | 1.1538 | 4.701 | 5.036 / 7.726 | 9.822 / 6.743 | 5.321 / 5.700 |

The two models agree on the DC loss and on the direction of the crowding, which grows as the sheet resistance falls. They differ on its size. The filament solution adds 0.57 ohm over DC at tt, where Crols's crowding term gives 2.04 ohm. At ss the figures are 0.46 and 1.46 ohm, and at ff 0.67 and 3.35 ohm. This bears out the doubt about Kuhn and Ibrahim's low-frequency form past omega_crit (see Synthesis above), most of all at ff. Q by the filament solution is 13% above Crols's at tt, 5% above at ss and 46% above at ff. Its effective inductance is about 6% under Crols's at every corner, because its series inductance at the centre is 5.5% under our reading of equation (2). R_ac/R_dc rises with frequency, from 1.007 at 0.5 GHz to 1.078 at 1.9 GHz and 1.245 at 5 GHz at tt (a run made for these notes). tests/test_peec.py holds that rise.

The excess loss over DC at tt divides among the turns, numbered from the outside, and the underpass as follows (`python -m qtank.peec`):

| Part | Excess loss at tt (ohm) | Share |
|---|---|---|
| turn 1 | 0.2097 | 37.0% |
| turn 2 | 0.0235 | 4.2% |
| turn 3 | 0.0686 | 12.1% |
| turn 4 | 0.2573 | 45.4% |
| underpass | 0.0075 | 1.3% |

The inner and outer turns carry most of it, and the middle two take 16% between them. In a run made for these notes, the current crowded to the inner edge of the inner turn's last side and to the outer edge of the outer turn's first side.

## The bracket

`qtank spiral` gives in spiral.toml, at each corner, the loss and effective inductance at the centre by both methods and their ratio. For the chosen bpa_1g9 spiral (4 turns, 11.5 um wide, 2.4 um apart, 245.19 um outer, 5.21 nH by Crols's reading, 4.96 nH by Greenhouse's sum and 4.90 nH by the filament solution at the centre), the committed spiral.toml holds:

| Corner | Loss, Crols (mS) | Loss, filaments (mS) | Ratio | Effective L, Crols (nH) | Effective L, filaments (nH) | Q, Crols | Q, filaments | R_ac/R_dc, filaments |
|---|---|---|---|---|---|---|---|---|
| tt | 2.439 | 2.349 | 0.963 | 6.018 | 5.610 | 5.52 | 6.19 | 1.077 |
| ss | 3.053 | 3.162 | 1.036 | 6.171 | 5.757 | 4.21 | 4.37 | 1.043 |
| ff | 2.022 | 1.544 | 0.764 | 5.933 | 5.509 | 6.84 | 9.75 | 1.153 |

The parallel loss at ss reads higher by the filament solution, although its series resistance is lower, because its inductance is 7% lower and the loss goes as R/(omega L)^2. Crols's model stays the tool's model and that of benches/models/spiral_1g9_model.spice. benches/models/spiral_1g9_model_filament.spice has the same elements fitted to the filament solution at the centre at tt, with its whole rise over DC in the eddy branch, for the tail bench. The sizing holds the design at both ends of the bracket (docs/sizing.md).

## The paper's example on met5

The paper's Figure 6 shows Q against frequency for 4 turns, 10 um wide, 2 um apart and 100 um outer. The figure did not survive in our copy, so we re-ran the geometry on met5 at tt. Crols's reading gives 0.89 nH and Greenhouse's sum 0.75 nH, and both curves below use the same loss and capacitance. Q peaks at about 4.5 near 4 GHz. This curve gates nothing. The filament solution has no curve for the example, because its innermost side (8 um) is shorter than its width and the mesh refuses it (spiral.check), so the second method's Q for the paper's example is still missing.

![Q of the paper's example on met5](spiral/example_q.png)

The same plot for the bpa_1g9 spiral, with the filament solution's Q beside Crols's (`qtank spiral --plots docs/spiral`). Neither method holds the substrate's loss.

![Q of the bpa_1g9 spiral](spiral/bpa_1g9_q.png)

## Open points

- The spiral cell itself, with its turns on rm5 and its underpass on rm4, and its read-back against design/bpa_1g9/spiral.toml, are not drawn yet (plan:spiral_cell, plan:spiral_readback).
- The crowding term is an estimate at ff. The filament solution reads it 3 to 5 times smaller, and the sizing holds the design at both (see The bracket). The substrate loss is left out of both, and no field solver is on this machine to check it.
