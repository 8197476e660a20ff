# Review table

Each finding of the design review of the first plan is listed with the test or run that covers it, or the build step that will. A finding is covered only where its row names a test or run that exists now.

| ID | Finding | Covered by |
|---|---|---|
| R1 | Q set before the centre step | Covered in the sizing. qtank/size.py models the controller's two passes, with the centre step between them and Q set again on the stepped tank, at every corner (docs/sizing.md, run by tests/test_size.py). The controller itself comes with step 6 (plan:controller). |
| R2 | The spiral model did not follow the corner | Covered. spiral_1g9_model, which `qtank spiral` writes, takes its series loss through the kit's res_generic_m5 and _m4. tests/test_spiral_bench.py holds the bench's tank loss at ss and ff within 2% of the tool's corner figures, and a planted copy with fixed resistors (tests/faults/spiral_fixed_loss.patch) fails that bound (docs/spiral.md). |
| R3 | Calibrated codes did not reach the later analyses | Not yet. The cal command bench of two decks comes with step 6 (plan:bench_cal). |
| R4 | The spiral's lvs and pex could never close | Not yet. The spiral cell on rm5 and rm4 comes with step 7 (plan:spiral_cell). |
| R5 | The back-off fault cannot fail at ff alone | Predicted. design.toml's [faults.backoff_skipped] has the tank oscillating at ff, tt at 1.6 MHz (bandwidth and ringing fail) and ss at 11.2 MHz, so the fault fails at every corner, as this finding expected. The fault and the per-corner check come with step 8 (plan:fault_backoff_skipped, plan:fault_corner_check). |
| R6 | The DAC's range was sized to the wrong ends | Covered in the sizing. The full scale trips ss with 40% to spare over its highest loss and the G0 allowance, and the base leaves the ff edge k + 2 codes above 0 (tests/test_size.py::test_dac_meets_its_ends). The generated stage draws the DAC at those sizes (docs/design.md), and its clamp and flags come with step 6 (plan:dac). |
| R7 | The detector trips several codes late | Covered in the sizing. The model walks down to the code at which det falls, and design.toml gives the shift above the stable edge at both ends of the 40 to 80 mV trip range (1 to 9 codes), which k and the base include. The detector comes with step 6 (plan:detector). |
| R8 | The MSB fault may void its own run | Not yet. The fault is run as soon as the bank is drawn, in step 7 (plan:fault_msb_open). |
| R9 | The CI time rested on an unmeasured run | Covered. `make budget` timed a 1 us transient of the extracted core, and docs/budget.md corrects the cal-run estimate from it. The cal run's own count bound comes with the cal bench. |
| R10 | The centre's 1% had no allocation | Covered in the sizing. design.toml's [allocation_percent] splits the 1% into bank rounding, count resolution, the table's residual and the pull, 0.56% in all, beside the model's worst error of 0.59% over the spread cases (tests/test_size.py::test_bank_lsb_and_allocation). The worst error lies over the allocation, a listed miss in tests/test_size.py. The cal bench that measures the centre comes with step 6. |
| R11 | The M3 fault sits on the bandwidth edge | Predicted, and listed as a miss. design.toml's [faults.m3_half_width] has the calibration making up for the half-width M3 at every corner (75 to 103 MHz), so the fault shows nowhere. The DAC keeps its margin. The fault run comes with step 8 (plan:fault_m3_half_width). |
| R12 | A swap of gm3 and gm4 was invisible | Covered. The gzero bench prints v(s)/v(tank), and its second case, tests/cases/bpa_1g9_unequal.toml with M3 at 40 and M4 at 72 fingers, reads 0.32 against 0.44 for the equal cell at every corner (docs/benches.md). `qtank check` holds the tool's ratio for that case within 2% at tt, ss and ff, and a planted swap of gm3 and gm4 in the tool (tests/faults/gm_swapped.patch) fails it at tt (tests/test_check.py, docs/check.md). |
| R13 | The noise figure read low at hot corners | In part. The noise bench of the generated stage makes the 50 ohm source noiseless and adds its 4kT0R at 290 K by hand (benches/noise.sp), and tests/test_benches.py holds it against a hand calculation on a stand-in circuit. The cal bench of step 6 does the same. |
| R14 | M4's gate bias was not given | Covered for the bias. M4's gate is tied to vdd in the first core's schematic, where the tank sits at DC through the spiral, and signoff's lvs holds the layout to it. The generated stage takes M4's gate from the tank's DC level instead (F2), and its gzero bench holds the cell's tank pin at the stage's own operating point (docs/benches.md). |
| R15 | Sizing aimed at the wrong worst corner | Covered in the sizing. The calibration is modelled at each corner, and design.toml's [worst] names the corner of each row from those results (ff for gain and the widest bandwidth, ss for the noise figure, the supply and the narrowest bandwidth). The corners at which the noise point, the DAC's ends, the bank's ends and the table are sized come from the modelled figures at every corner too, and design.toml's [worst] names them. tests/test_generated.py holds them against the figures they were picked from, with the corners listed in both orders and for a band of our own with crossed R and C corners, where the bank's ends swap. The DAC's full scale stays at ss there (80 fingers against 70 at tt), so the test that expected it to move is a listed miss. |

## Findings from measuring the first core

The design review also lists eight findings measured on the first core (F1 to F8). Each is listed here with the test or run that covers it, or the build step that will.

| ID | Finding | Covered by |
|---|---|---|
| F1 | The noise figure binds at ss | Covered in the sizing. M1 and the cell are chosen at ss for the noise figure, with the gate resistance as drawn (both ends strapped), the tail's, the cell's and the spiral's noise and a 50 ohm source at 290 K. 5.5 dB needs 3.04 mA and 2.4 mA gives 6.47 dB, so the supply binds. The design predicts 6.41 dB at 2.28 mA (docs/sizing.md). The noise figure itself comes with the cal bench of step 6. |
| F2 | M4's gate on vdd unbalances the cell | Covered in the sizing. M4's gate takes the tank's DC level through 100 kohm and 10.9 pF in the model, and design.toml's [steering] gives the centre and G0 shifts between det_en high and low (-0.59 to -0.78%, under 16 uS). The generated stage draws that network (docs/design.md), and the gzero bench prints M3's and M4's currents with the spiral's DC drop in place: 202.2 and 199.0 uA at tt, 336.9 and 331.4 uA at ss, 96.6 and 95.3 uA at ff (docs/benches.md). The hand-drawn first core still ties M4's gate to vdd. |
| F3 | The G0 formula reads high | Covered in the sizing. G0 comes from the cell's admittance with its capacitances and output conductances at the centre. tests/test_size.py::test_g0_by_hand holds it between 0.7 and 1.05 of gm3 gm4 / (gm3 + gm4). `qtank check` holds the tool's G0 for the schematic within 4% of the gzero bench at tt, ss and ff (0.2 to 0.7% apart in the run of docs/check.md), and a planted copy with G0 doubled (tests/faults/g0_doubled.patch) fails it (tests/test_check.py). |
| F4 | The AC centre sits above the oscillation frequency | Covered in the sizing. The network holds the cell's capacitance at each code, and the large-signal pull is a law from benches/review/large_signal_pull.sp, which put the oscillation 0.05 to 0.18% above the AC centre at 43 to 80 mV at tt. The count-to-code table carries the mean offset between the count and the calibrated peak (0.22%), and the pull's spread over the cases is allocated (docs/sizing.md). The cal bench that shows what is left comes with step 6 (plan:bench_cal). |
| F5 | Short-L tail mirrors follow the corner | Covered in the sizing. The DAC's legs are 2 um long, chosen from the tables as the length that follows the reference most closely (1.3% over the corners), and the model takes their current at the drain voltage of `s`. The generated stage draws the DAC with a switch over each unit, so an off unit's capacitance stays off `s` (docs/design.md); the units' drains then sit under `s`, at 0.71 to 0.86 V predicted, not at `s` as the model takes them. Its layout comes with step 7 (plan:dac). |
| F6 | The extracted netlist decides CI's time, and merging needs `mult` | Not yet. The project's reduced RC extraction, with merged fingers that carry both `m` and `mult`, comes with step 7 (plan:budget_cal_run). |
| F7 | The layout cannot be regenerated and hides loss and noise | Covered in the sizing. design.toml gives the layout limits for the wiring and tap resistances, and the predictions count them at those limits, scaled for each corner's metal. The generated schematic holds the vdd to vss decoupling MIM beside the tank (14.5 pF, docs/design.md). `qtank layout`, which draws the core from design.toml, comes with step 7. |
| F8 | The budget deck had no tone | In part. The kick bench of the generated stage drives its kick from a source of its own (benches/kick.sp). benches/budget_tran.sp still drives both waveforms from one source, so its timed run in docs/budget.md had the kick alone, as that page says. The cal bench of step 6 gives each waveform a source of its own, in series. |

## Review of the revised plan

A later review of the revised plan raised four faults (L1 to L4).

| ID | Finding | Covered by |
|---|---|---|
| L1 | A 5 ps count window makes the whole calibration run at 5 ps | Not yet. The count at 25 ps with the bench's own clock correction, checked once by a 5 ps run, comes with the cal bench of step 6 (plan:bench_cal, review:count_step). |
| L2 | Wiring resistance stays nominal at ss and ff | Covered in the sizing. The tool scales every wiring limit with met4's sheet resistance at the corner's res corner and temperature. The project's own extraction with the metal's tc1 comes with step 7. |
| L3 | The MSB fault can run on a stale netlist | Not yet. The fault's build that remakes the netlist from the patched layout, and its check that refuses a netlist still holding the MSB capacitor, come with the fault in step 7 (plan:fault_msb_open). |
| L4 | Enabling the detector kicks the tank | Covered in the sizing. design.toml's [settling] gives the kick with the steering ramped over 1 ns (0.1 to 7.0 mV) and its decay below 2 mV (under 1 ns). The generated stage ramps the steering cascode's gate through a resistor sized so that M1's current, not only the gate, moves over at least 1 ns (docs/design.md). On the sizing of 2026-12-24 (6.15 nH), with det_en rising in 0.1 ns, M2's current fell from 90% to 10% in 1.81, 3.59 and 1.01 ns at tt, ss and ff, and the tank overshot its new level by 1.7, 0.4 and 8.2 mV (tests/test_periphery.py runs tt). The controller's sequence and settling time come with step 6 (plan:controller). |

## Second review

A second reading of the plan raised four cases. We ran the shortest simulation that could show each, at tt with ideal tank parts, and all four held for the plan. The decks are in benches/review (`make review-studies`), and the figures below are from one run of each. None of the parts these cases concern is built yet, so each stands as a review row in signoff/pending with the rule it sets.

| Case | What we found | Rule for the part |
|---|---|---|
| 1. Cooling after calibration | With the tail current held, G0 of the cell rose from 3.82 to 4.87 mS between 85 C and -40 C (temperature_margin.sp), while the spiral's parallel loss from the kit's met5 coefficients fell from 3.66 to 2.31 mS. The net conductance moves by 2.4 mS, and by 1.3 mS from 27 C, against a 0.9 mS back-off. | The controller needs a recalibration request, with the temperature and supply drift that calls for it derived from the back-off, and a bench that calibrates at one end of the drift and measures at the other. The sizing now gives the window (design.toml's [drift_k]): with a fixed tail 29 K cooler at ss, with a PTAT tail 80.5 K. |
| 2. A tone at rfin during calibration | Not simulated, because the detector and controller do not exist. The algebra holds: -40 dBm from 50 ohm gives about 0.11 mA in the tank, which reaches a 100 mV trip with 1.1 mS of net loss left, and the counter counts the tone. | The signal path from rfin must be blocked while det_en is high, with M1 and M2 still biased, and the cal bench needs a case with an in-band tone. |
| 3. The 25 ps step lowers the count | A tank kept oscillating by the core counted 1889.8 MHz at a 25 ps trapezoidal step and 1903.7 MHz at 1 ps, 0.73% low against the predicted (wh)^2/12 of 0.75% (integration_step.sp). Gear at 25 ps was 2.8% low. The large-signal pull was +3.3 MHz. | The count must come from a 5 ps step or a correction inside the bench, checked against a 5 ps run, and never from the controller's table. |
| 4. det falls above the true edge | With an ideal tail stepped above the oscillation edge (detector_edge.sp), the amplitude grew as 29 mV times the square root of the excess in percent. A 100 mV trip needs 12% excess G0, about 3 codes of 0.11 mS, and a 50 mV trip under 1 code. | The detector's trip amplitude must be specified with its range over mismatch, k and the DAC base must include the resulting code shift, and cal must run at ss and ff with the threshold at both ends of that range. The sizing now takes the trip range as 40 to 80 mV and gives the shift at each corner (design.toml's [trip_shift_codes]). |

## Findings from measuring the sizing

A review of the sizing raised eight findings (S1 to S8).

| ID | Finding | Covered by |
|---|---|---|
| S1 | The tank model misses capacitance and conductance that ngspice sees | Covered for the schematic. `qtank check` (in `make test`, tests/test_check.py) runs the benches ac, noise, tail and gzero on the generated netlist at tt, ss and ff at design.toml's codes and holds gain, centre, bandwidth, Q, noise figure, supply, G0, v(s)/v(tank) and the edge to design.toml's predictions for the schematic. All 33 figures are within their bounds in the run of docs/check.md, which lists each repair with the figures it moved (M4's gate network, M4's transcapacitance, the off switches' level and junctions, M2's output, the spiral bench model, the poly resistors' substrate capacitance, the bank's bias current and M1's replica). The extracted stage is held against the first set of predictions with the layout of step 7. |
| S2 | Most of the junction capacitance is missing before layout | Covered. Every generated transistor carries the ad, as, pd and ps of its drawn row by the rule in docs/design.md (tests/test_netlist.py holds the rule against strip counts by hand). The tables hold the drain and source junction capacitance per um for the diffusion the netlist draws (docs/tables.md, tests/test_junction.py), and the tank model counts it on every device at the tank, at `s` and at M1's drain. `qtank check` holds the centre within 0.25% of ngspice at each corner, and a planted copy that leaves the bank's off-state capacitance out (tests/faults/bank_off_left_out.patch) fails it. |
| S3 | The spiral's crowding term overstates the loss, and narrows its corner spread | Covered. qtank/peec.py solves the drawn segments as filaments (tests/test_peec.py: DC inductance against Greenhouse's sum, DC resistance against the squares, bar mutuals against hand formulas, R_ac/R_dc rising, a planted reversed segment that the inductance check catches, and bad inputs). spiral.toml gives both methods' loss and inductance at each corner, a second bench model follows the filament solution, and the sizing holds the bank, the DAC's full scale, its base and the back-off at both ends (tests/test_size.py test_dac_meets_its_ends, tests/test_generated.py picks by method). The paper's example has no filament curve, because the mesh refuses its short innermost side. |
| S4 | CI rewrites the generated files before the tests that compare them | Covered. `make test` no longer runs kit, spiral or size. tests/test_generated.py runs the command that each committed generated file records (the kit values, spiral.toml, the bench model and design.toml) in a scratch folder, from fresh kit values, and compares the results byte for byte. A planted change of the amplitude constant (tests/faults/design_constant.patch) moves design.toml there. .ci/run fails, naming the files, when `make test` leaves the tree changed. The tables' digest is compared with tables that `make test` builds from source into build/, which is not committed. |
| S5 | The hand checks of the tank model reuse the model's own numbers | Covered. tests/test_size.py adds the tank's capacitance and conductance up from the parts at each corner (the MIM formula from the kit values, the bank's units and switches, the 80 fF and 50 fF, the spiral's own loss, inductance and oxide capacitance, the devices' table figures and the wiring) and holds the centre within 0.1%, the gain within 0.1 dB and Q within 5%. A planted double count of the layout and load capacitance (tests/faults/double_count.patch) fails the centre at all three corners. |
| S6 | The spread over trip range and mismatch is never held against the limits | Covered. Every spread case is judged against every row, design.toml gives each case's figures, and a failed calibration or an oscillating tank is an unmet row with its case named. A planted copy with three times the G0 allowance in the spread cases (tests/faults/wide_allowance.patch) is refused, naming the bandwidth at ff (tests/test_size.py). |
| S7 | The band is checked against the limits on one spelling of one path | Covered. `qtank size` holds every band file against the limits file it names before sizing. An edited window given by its absolute path and by a relative one is refused (tests/test_size.py::test_edited_band_given_by_any_path_is_refused). |
| S8 | A second band overwrites the first band's files, and its inductance is chosen by hand | Covered. Each band writes to design/NAME/ and its own model names, and tests/test_generated.py sizes tests/cases/bpa_1g8.toml (5.08 nH chosen in a run of 2026-12-25) and writes its four files under its own names, with bpa_1g9's files unchanged. The band file gives no inductance and is refused if it does (tests/test_spiral.py). `qtank size` searches the inductance and prints the candidates (tests/test_search.py for the choice in both orders, the range and the refinement), and a band that no candidate meets prints each candidate's misses and the best figure per row (tests/test_size.py). tests/cases/bpa_1g35.toml, at 1.35 GHz, is a listed miss: no candidate meets its bandwidth at the filament end (57.82 MHz best). |

## The sizing's proof against ngspice

The plan asks that the tool's predicted gain, G0, Q and centre be held against ngspice tightly enough to catch a factor of 2 or a swapped gm3 and gm4. `qtank check` does this for the generated schematic at tt, ss and ff, with the bounds and the run of docs/check.md. tests/test_check.py runs it in `make test` and applies three planted faults of the tool to a copy of qtank: G0 doubled fails G0 at tt, gm3 and gm4 swapped fails v(s)/v(tank) of the unequal case at tt, and the bank's off-state capacitance left out fails the centre at tt. The same proof for the extracted stage comes with the layout of step 7.
