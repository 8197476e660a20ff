# Time budget

## Cal-like transient on the extracted core

We timed a 1 us transient of the extracted core at tt with a 25 ps step and one thread (`make budget`, which runs `signoff run signoff/bpa_1g9.toml --only pex` and then `ngspice -b benches/budget_tran.sp`). The deck attaches the generated spiral model spiral_1g9_model (docs/spiral.md), a 1.1 pF stand-in for the fixed MIM and the bank, and the 50 fF load. The fixed tail gives more G0 than the spiral loses, so the tank oscillates, as it does for most of a calibration. The deck's source was written to drive rfin with a 5 mV tone and a 1 ns kick, but ngspice applies only the pulse of a source that carries both (finding F8 of the design review), so the timed runs had the kick alone.

| Figure | With the hand-valued spiral model | With the generated spiral model |
|---|---|---|
| Transient analysis time (ngspice rusage) | 35.1 s | 39.8 s |
| Wall time of the ngspice process | 40.7 s | 46.1 s |
| Time points | 40020 | 40020 |
| Newton iterations | 108551 | 109020 |
| Tank swing from 0.5 to 1 us | 0.25 V peak to peak | 0.34 V peak to peak |

Both runs were made on this 8-core machine while up to two other single-thread ngspice runs shared it. The first run used the hand-valued model (5 nH and 10.9 ohm) that the generated one replaced. The second run, made while the spiral model was built, has 2.55 mS of tank loss at tt against 2.96 mS, so the tank swings further.

signoff's extracted netlist (build/signoff/bpa_1g9/netlists/bpa_1g9_core.spice) holds 143 devices and 34 parasitic capacitors. Fingers do not merge. Each of the 134 fingers of M1 to M5 is a device of its own, beside the 5 bias transistors, 2 resistors and 2 MIM capacitors. A copy of that netlist with identical parallel fingers merged into m = N, made once by hand for this comparison and not kept, had 10 transistors and ran the same transient in 4.9 s, 7.2 times faster, with the same 40020 time points.

## Correction of the plan's estimate

The plan allowed 45 s for one cal run of up to 6 us at 25 ps. At the measured 35 to 40 s per microsecond a 6 us calibration alone takes 210 to 240 s on signoff's netlist, before the DAC, bank and detector add devices. The 43 cal runs of a signoff run would then take about 2.5 hours on one core, or 75 minutes on CI's two, which is past the 60-minute limit. With merged fingers the same calibration takes about 30 s, and the 43 runs about 11 minutes on two cores.

So the cal bench needs a netlist with merged fingers. signoff simulates its own extraction unless a cell names its own with `extracted`, which must match the schematic and hold at least half of Magic's capacitance, so that is the way open to us. The cal run's budget stays open in signoff/pending (plan:budget_cal_run) until the cal bench is timed on such a netlist.

## Whole signoff run

A whole `signoff run signoff/bpa_1g9.toml` took 4.8 s of wall time on this machine, in a fresh clone after `bash .ci/run` had built the layout, and ended SIGNOFF OPEN. drc, lvs, pex and lock passed, with bpa_1g9_core.area_um2 = 2019.3, and every spec row failed for want of the cal bench and stands in signoff/pending. These runs simulate nothing yet, so they say little about the 60-minute limit, which the cal runs above will decide.

## .ci/run

The latest timed run of `bash .ci/run` was on a clean clone of commit 358e271 beside shared/, with an empty HOME, on this 8-core machine with one other .ci/run sharing it for its last minutes. It took 334 s and ended with exit status 0. The gm/ID tables took 36 s, pytest 269 s (247 passed, 5 listed misses), and signoff a few seconds, ending SIGNOFF OPEN. Of pytest's time, about 150 s goes to the runs of `qtank size` and `qtank spiral` in scratch folders that hold the generated files, the second band, the corner picks and the planted faults of the sizing. The first core's run took 17.8 s, before the tables, the sizing and their tests existed.
