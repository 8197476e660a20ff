# gm/ID tables

## Overview

`qtank tables` (or `make tables`) sweeps sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 in batch ngspice 45 and writes one table for each device, finger width and corner into build/tables. Every transistor that the sizing step sizes is looked up in these tables. They are built from source on every machine and never committed.

The corners and their temperatures come from signoff/bpa_1g9.limits.toml (tt at 27 C, ss at 85 C, ff at -40 C). The transistor models follow the process alone, so each corner loads the section of that name from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, and the res and cap corners of the limits do not enter the tables.

Each corner is one ngspice process with one thread, in its own folder under build/tables/run, and the corners run side by side on the cores there are (`--jobs` sets the count). One deck holds both devices at every length, each length its own instance, because the binned models choose their bin when the netlist is read. The operating-point parameters come from nested DC sweeps of VGS and VDS, one sweep for each VSB, with the instances' parameters saved. The noise comes from .noise runs on a coarser sub-grid (below).

## Grid

| Axis | Values |
|---|---|
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2 and 3 um |
| VGS | 0 to 1.8 V in 25 mV steps |
| VDS | 0 to 0.2 V in 25 mV steps, then to 1.8 V in 50 mV steps |
| VSB | 0 to 1.6 V in 100 mV steps |
| Finger width | 4 um, nf = 1, for both devices |

The pfet's VGS, VDS and VSB are magnitudes. Only 4 um fingers are held, the width that the layout draws for M1 to M5. Narrow fingers have a higher threshold (the first core's 1.35 um reference diode runs 16% below the density of a 4 um finger at the same VGS), so the sizing must never carry a density across widths. The first core's bias devices (nfet of 1.35 and 0.42 um, pfet of 2 um) are not in the tables. A sizing that draws another width adds it to `WIDTHS` in qtank/tables.py, which adds one instance per length to each corner's deck.

## Quantities

The tables use the names and signs of the gm/ID starter kit. Every current, conductance, capacitance and noise density is per um of width, and the pfet's are positive like the nfet's.

| Name | Meaning | From ngspice (BSIM4 operating point) |
|---|---|---|
| ID | drain current | id |
| GM, GDS, GMB | transconductances | gm, gds, gmbs |
| VT | threshold, in V and not per um | vth |
| CGG | gate capacitance | cgg + cgso + cgdo + cgbo |
| CGS, CGD, CGB | gate to source, drain and body | -cgs + cgso, -cgd + cgdo, -cgb + cgbo |
| CDD, CSS | drain and source capacitance, junctions included | cdd + cgdo + capbd, css + cgso + capbs |
| STH | drain thermal noise current density (A^2/Hz) | .noise, every white generator of the device |
| SFL | drain flicker noise current density at 1 Hz (A^2/Hz) | .noise, the 1overf generator |
| EF | slope of the flicker noise, so that it is SFL / f^EF | .noise at 1 and 10 Hz |

ngspice's operating-point cgg is the intrinsic part alone and leaves out the overlap and fringe capacitance that the model adds as cgso, cgdo and cgbo, so the tables add them. At M1's bias (L = 0.15 um) the operating-point cgg alone is 40.6% below the gate capacitance that an AC run measures.

Each point of a coarser sub-grid gets one `.noise` run at 1 Hz and 10 Hz. The sub-grid has VGS in 50 mV steps, VDS at 0, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5 and 1.8 V, and VSB at 0, 0.3, 0.6, 0.9, 1.2 and 1.6 V. All instances share one output, a current-controlled source that senses both drain supplies, and ngspice gives each generator's part of it separately. STH is then carried onto the whole grid as its ratio to 4kT (gm + gds), and SFL as its ratio to ID squared, both interpolated in their logarithm with scipy. EF is one number for each instance, as BSIM4 defines it, and the build refuses a sweep in which it varies by more than 0.02.

## Format and lookup

Each table is a MATLAB file, build/tables/CORNER/DEVICE_w4.mat, holding one structure (`nch` or `pch`) with the fields above, the axes L, VGS, VDS and VSB, and arrays of length by VGS by VDS by VSB. W is 1, because the values are per um, and WFINGER holds the drawn finger width. Each file also records its CORNER, TEMP, PROCESS, the kit file relative to PDK_ROOT (KIT), the ngspice version (NGSPICE), the command that built it (COMMAND) and the noise sub-grid (NOISE). pygmid's `Lookup` opens the files as they are, and a test holds its values to ours.

`qtank.tables.open_table(root, corner, device)` reads a table, and its `lookup` gives any quantity or ratio (GM_ID, GM_CGG, GM_GDS, ...) at a VGS, or at the VGS that gives a gm/ID or a current density:

    nfet = tables.open_table("build/tables", "tt", "nfet_01v8")
    nfet.lookup("GM", L=0.15, VGS=0.76, VDS=0.55, VSB=0)        # S per um
    nfet.lookup("ID_W", GM_ID=15, L=0.15, VDS=0.55, VSB=0)      # A per um

The interpolation is scipy's RegularGridInterpolator with pchip, narrowed to the four grid nodes around each scalar coordinate, which gives the same values as the whole grid. A ratio is the ratio of two lookups. gm/ID is read on the branch where it falls to the top of VGS, so a gm/ID above the start of that branch is refused (this matters for the pfet, below). A point off the grid in any axis, or a gm/ID or density outside what the grid holds, is refused with an error that names the axis.

## Held against ngspice

tests/test_tables.py holds the tables against second simulations of a lone 4 um device, each in its own ngspice run. The figures below were printed by `pytest -rP tests/test_tables.py` on 2026-12-24, on the tables of the timing run below.

| Check | Bound | Result |
|---|---|---|
| ID, GM and GDS at ten points over both devices, three corners, eight lengths and biases mostly off the grid, against operating points | 1% | worst +0.30% (GDS, nfet at ss, L 0.35 um, VDS 0.113 V); every other figure within 0.21% |
| CGG and CGD at M1's bias (tt, L 0.15 um, VGS 0.7612 V, VDS 0.55 V), against the gate current of AC runs at 1 MHz | 3% | CGG +0.33%, CGD -0.10%; the operating-point cgg alone -40.6% |
| Drain noise at 1.9 GHz against `.noise` of the device | 2% | nfet at M1's bias -0.34%, nfet cell device at ff (VSB 0.95 V) -0.96%, pfet at tt (L 0.5 um) -0.03% |
| ID rises with VGS at VDS 0.9 V and VSB 0, every length and corner | strict | holds for both devices |
| gm/ID falls with VGS, the same points | strict | holds for the nfet; the pfet is a listed miss (below) and holds above its threshold |
| gm of the first core's M1 and M3 at the currents, VDS and VSB that benches/op_core.sp reads | 3% | M1 16.403 mS against 16.405 mS, M3 9.164 mS against 9.160 mS |

A digest of fixed grid points of every table (tests/cases/tables_digest.toml, written by `qtank tables --no-build --digest tests/cases/tables_digest.toml`) lets a test show when a rebuild moves. The bad-input tests cover a missing kit file, the kit name nokit, garbled tables and raw files, a corner that the tables lack, and a point just past and just inside each edge of the grid.

## Junction capacitance

The devices of the tables are drawn with no ad, as, pd or ps, so their capbd and capbs hold the gate-edge sidewall alone. The sizing adds the junction capacitance of the diffusion that the netlist draws from a second, small run at each corner. `qtank tables` runs it after each corner's sweep, in build/tables/run/CORNER/junction, and writes build/tables/CORNER/junction_nfet_01v8.json. Only nfet_01v8 is covered, because the devices on the tank are nfets.

The deck (qtank/junction.py) holds three sky130_fd_pr__nfet_01v8 fingers of w 4 um, l 0.15 um and nf 1, with gate, source and body at ground. One DC source sweeps their common drain from 0 to 2 V in 50 mV steps, in one ngspice thread, and we save capbd of each. Each finger's source diffusion is the same as its drain.

| Instance | ad and as (um^2) | pd and ps (um) |
|---|---|---|
| xj1 | 1 | 8 |
| xj2 | 2 | 8 |
| xj3 | 1 | 10 |

The kit's models set permod = 1, so pd includes the gate edge and the sidewall is pd less the width W. The first reading is then C1 = cj + (8 - W) cjsw + W cjswg. The second gives cj = C2 - C1 and the third cjsw = (C3 - C1) / 2, after which cjswg follows from C1 with W = 4 um. The file holds cj in F/um^2 and cjsw and cjswg in F/um at each reverse voltage, with the corner's name, process and temperature.

`qtank.junction.load(root, corner)` reads a file, and its `capacitance(area_um2, perimeter_um, width_um, reverse_v)` gives the junction capacitance in F of one drain or source of one finger. That is area cj + (perimeter - width) cjsw + width cjswg, interpolated linearly in voltage. A reverse voltage outside 0 to 2 V, a missing, garbled or incomplete file, or a file of another corner is refused with an error that names the file. A bare finger as the tables draw it has area 0 and perimeter W, and its capbd in ngspice at tt and 1 V equals 4 cjswg to four digits (0.5374 fF).

| Corner, reverse voltage | cj (fF/um^2) | cjsw (fF/um) | cjswg (fF/um) |
|---|---|---|---|
| tt, 0 V | 1.347 | 0.0367 | 0.2382 |
| tt, 1.8 V | 0.780 | 0.0367 | 0.1021 |

These figures come from `PDK_ROOT=/opt/pdk .venv/bin/qtank tables`, run at 22:16 UTC on 2026-12-24. tests/test_junction.py holds one shared drain strip's share of a finger (0.56 um^2, 4.28 um, W 4 um) at 1 V to a hand calculation from the tt model card, sky130_fd_pr__nfet_01v8__tt.pm3.spice, within 3%. It read +0.32% in `pytest -rP tests/test_junction.py` on the same day. The combined library sets cjs to 0.00135 F/m^2 at tt, 0.8% above the card's 0.0013397, and the run is at 27 C while the card's tnom is 30 C.

## Plots

The plots are made from the grid points at VDS 0.9 V and VSB 0 by `make table-plots` (`python -m qtank.tableplots`), for L of 0.15, 0.5 and 2 um, with tt solid, ss dashed and ff dotted.

![gm/ID against ID/W](tables/gmid_density.png)

![fT against gm/ID](tables/ft_gmid.png)

![gm/gds against gm/ID](tables/gain_gmid.png)

| Device, L | Corner | Highest gm/ID (1/V) | At gm/ID 12: ID/W (uA/um), fT (GHz), gm/gds |
|---|---|---|---|
| nfet, 0.15 um | tt | 24.6 | 17.5, 27.2, 20.4 |
| nfet, 0.15 um | ss | 21.0 | 12.6, 20.0, 27.7 |
| nfet, 0.15 um | ff | 31.1 | 29.1, 43.9, 14.3 |
| pfet, 0.5 um | tt | 30.7 | 1.32, 1.0, 120 |

These figures were read from the tables of the timing run at VDS 0.9 V and VSB 0.

## Model oddities

- The pfet's gm/ID has a hump below threshold at every corner. At tt and L = 0.15 um it falls to 14.1 near VGS 0.45 V, rises to 15.2 at 0.6 V and then falls again. The short nfet shows nothing like it. So the pfet's weak-inversion values should not be trusted, and the lookup refuses a gm/ID above the falling branch (15.2 in that case).
- nfet_01v8's flicker noise falls as 1/f^0.84 (ef = 0.84 in the kit's model cards), not 1/f, and its level is high. At 1.9 GHz the flicker part is still 8% of the drain noise of M1's finger at tt, and 34% for a cell device at ff with its source 0.95 V above the body. The noise figure must therefore use STH + SFL / f^EF at the centre frequency, not STH alone. The pfet's slope is 1.0.
- At ff (-40 C) the pfet's gm/ID reaches 40 at L = 2 um, and the nfet's 34.7, as the lower temperature allows.

## Build time

The timing run was `taskset -c 0,1 make tables-timing` (`qtank tables --jobs 2 --op-slice`), started at 06:43 UTC on 2026-12-24 from an empty build/tables and held to two cores of this 8-core machine with nothing else running. It built the three corners in 73.8 s (ngspice 26.8 s at tt, 31.9 s at ss and 30.5 s at ff, two at a time), against a budget of 3 minutes on 2 cores. The grid then reached a VSB of 1.6 V. Two earlier runs with VSB up to 1.2 V took 53.9 s and 65.0 s, which shows both the cost of the wider grid and the spread between runs.

In the same run, the VGS and VDS axes of one 4 um nfet at tt and VSB 0 were stepped one operating point at a time with alter and op, as the gm/ID starter kit's ngspice decks do, printing the same 16 parameters at each point. ngspice's own timing gave 0.43 ms a point after the netlist had loaded (0.33 and 0.46 ms in the earlier runs). Scaled to the 1017620 points of one corner's grid, that is 7.2 minutes a corner, or 22 minutes for the three corners on one core, before any noise run, against under 35 s a corner for the nested sweeps with the noise included.

The VSB axis reaches 1.6 V because the cell's source sits above 1.2 V at ff with a small tail. The sizing reads the cell there (docs/sizing.md).

## Misses

These cases stay in the tests as expected failures and do not fail CI.

| Case | What was seen |
|---|---|
| tests/test_tables.py::test_weak_inversion_gds_at_low_vds | GDS of the pfet at ff, L 1.5 um, VGS 0.78 V (weak inversion) and VDS 0.04 V reads 4.5% high. There gds falls by about 3.5 times in one 25 mV step of VDS, which pchip does not follow. |
| tests/test_tables.py::test_pfet_gm_id_falls_with_vgs (tt, ss, ff) | the pfet's gm/ID rises with VGS over part of its weak inversion, the hump above. test_pfet_gm_id_falls_above_threshold stands in above threshold. |
