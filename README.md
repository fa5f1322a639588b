# Haavi

Haavi is a 24 GHz receive low-noise amplifier hard macro on IHP SG13G2 for radar and short-range radio. Two identical npn13G2 fT-doubler cascode stages carry the gain. A beta-helper mirror biases both stages from a 20 uA reference, and an enable block on sg13_hv devices powers the macro down to below a microamp and wakes it within 74 ns of a rising enable. A gstep pin selects a low-gain state about 10 dB below the default high-gain state, for strong signals. Every block is a hand-written ngspice netlist at transistor level on the PDK's devices, and the whole macro is drawn, extracted and signed off on its extracted netlist.

```
                     vdd                  vdd
                      |                    |
                     Ld1                  Ld2
                      |                    |
 rfin --Lg-- [stage 1] ---- ld1 ---- [stage 2] ---- ld2 -- Cout -- rfout
              |  |  |  \  \ gs, gf     |  |  |  \
            vb1 vb2 vcas rtn1 |      vb1 vb2 vcas2 rtn2 --ret-- vss
               \   |   /       |
                [ bias ] <------ irefi <--[ enable ]<---- iref (20 uA from vdd)
                   ^  pd, pdb, qc  vcas -->  ^   ^
                   +-------------------------+---+---- en, gstep (1.2 V CMOS)
```

Each stage is an fT doubler: Q1 takes the input on its base and, as an emitter follower, drives Q2's base through a cap_cmim, and both collectors join under the cascode Q3. An rppd and cap_cmim shunt feedback from the cascode collector to Q1's base sets the real part of the input, and the external Lg with the series input cap_cmim brings it to 50 ohm. The coils (Q of 12 at 24 GHz, Lg 0.49 nH, Ld1 0.40 nH, Ld2 0.60 nH, set once in cells/match.sp) and the return straps are lumped models outside the drawn macro. An RC snubber on each stage output keeps K above 1 up to 60 GHz and, with a 0.5 pF Cout, brings the output toward 50 ohm.

The gain step is taken in stage 1. A steering pair of two npn13G2 (twice Q3's emitters) sits beside Q3 on the cascode emitter node, with its collectors on vdd and its bypassed base fed from gs. With gs at vcas the pair takes 55 to 65 percent of the signal current to the supply, and a second shunt feedback branch, switched on by an hv pmos on the vdd side (gf low), holds the stage's input resistance where the fixed Lg matches it. gs rises from vcas through a limiter of about 30 uA, mirrored from a replica in the bias, so the bypass ramps in about 40 ns and vcas moves by at most 14.5 mV. In the high-gain state gs falls into goff, an off level one junction above vss held by an npn13G2 diode, which keeps the pair 0.2 to 0.6 V reverse biased, and in power-down the middle of the cascode divider's lower leg holds goff at 0.3 vdd. Stage 2 is the same cell with gs on goff and gf on vdd, so it stays in the high-gain state.

The bias mirrors the 20 uA reference, through hv nmos and pmos mirrors, into one reference unit per line: an npn13G2 of one emitter against the twenty emitters that the two stages hang on the line, with its own cascode. A loop helper closes the beta-helper loop through a twin of the stage base feeds. An identical line driver, whose base is filtered by a 34 ns RC, drives the line, so the filter carries no stage base current.

Each stage's cascode base has a line of its own (vcas for stage 1 and the gain step, vcas2 for stage 2), so that Q1 keeps its collector-base headroom (x - b1) at every corner. Each line is a shunt of two npn13G2 junctions at about the stages' current density under a level shift, fed from the pmos mirror (nine 50 uA units for vcas, four for vcas2). The level shift carries 50 uA from the nmos mirror through an rsil part, which follows Q1's emitter drop as the line-1 reference's emitter string does, and an rppd part that sets the headroom. The line then follows vbe(Q1) + vbe(Q3) + ve1, and x - b1 stays between 0.21 and 0.33 V over the corners in both gain states (dcop bench, extracted). In power-down every mirror node is clamped, the feed and the foot of each shunt are cut, an nmos joins vcas2 to vcas and a 6.5 MOhm rhigh divider holds both at 0.6 of vdd.

The enable block translates en to the vdd domain with a current-limited hv nmos input stage, opens iref with a series switch, and drives pd and pdb. On a rising en its one-shot (an rppd and a 1 pF cap_cmim, reset within 6.2 ns of en falling) gives a quick-charge pulse of 57 to 96 ns over the corners. During the pulse pmos switches in the bias short each filter resistor and the equal resistor in the loop helper's base, so that every line is within 1 mV of its final value when the pulse ends. gstep is translated by a latch with no static current, whose second pull-down takes gstep on its source and en on its gate, and is held in the high-gain state in power-down. It drives gf and, from vcas, gs.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | in | 50 ohm RF input, DC-blocked inside stage 1 |
| rfout | out | 50 ohm RF output through Cout |
| en | in | 1.2 V CMOS enable, high is active, driven rail to rail from the logic supply |
| gstep | in | 1.2 V CMOS gain step, high selects the low-gain state, driven rail to rail from the logic supply, may change while active or in power-down |
| iref | in | 20 uA reference current, fed from vdd, opened in power-down |
| vdd | supply | 2.3 to 2.5 V |
| vss | supply | ground |

## Results

Every figure is from the clean-clone CI run of commit f35dd0b (2026-12-24), in which signoff/core.toml ended SIGNOFF PASS and signoff/haavi.toml SIGNOFF OPEN. Every macro deck simulates the flat extracted top cell (both stages, the bias and the enable as drawn), and the stage, bias and enable benches the extracted block alone. The corner columns are the high-gain state (gstep low), and the last column gives the low-gain state's figure at its worst corner with the project's limit for that state. The corners are tt (2.4 V, 27 C), ss_cold (2.3 V, -40 C), ss_hot (2.3 V, 85 C), ff_hot (2.5 V, 85 C) and ff_cold (2.5 V, -40 C), and the rows at 2.5 V and 85 C run every process there. The datasheet (doc/datasheet.rst) gives every figure with its mark and the design review what moved with the cascode lines.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Low-gain state, worst (limit) |
|---|---|---|---|---|---|---|---|
| S21 at 24 GHz (dB) | >= 13 | 20.96 | 23.04 | 18.21 | 18.98 | 23.98 | step 9.48 to 11.83 below the high-gain S21 (8 to 14) |
| S11, 23 to 25 GHz (dB) | <= -9, project -12 | -24.96 | -26.09 | -15.39 | -22.55 | -20.16 | -14.01 at ss_hot (<= -9) |
| S22, 23 to 25 GHz (dB) | project, <= -10 | -12.18 | -11.96 | -10.83 | -12.52 | -13.63 | -10.78 at ss_hot (<= -10) |
| Rollett K, 1 to 60 GHz, least | > 1 | 6.58 | 5.84 | 8.40 | 7.45 | 5.11 | 9.50 at ff_cold (> 1) |
| abs(delta), 1 to 60 GHz, greatest | < 1 | 0.937 | 0.930 | 0.930 | 0.945 | 0.946 | 0.945 at ff_cold (< 1) |
| K of each stage two-port, least | > 1 | 1.425 | 1.384 | 1.522 | 1.478 | 1.332 | 1.332 at ff_cold (> 1) |
| NF at 24 GHz (dB) | <= 6.0 | 4.04 | 3.51 | 5.25 | 4.51 | 2.88 | 10.74 at ff_hot (<= 8, missed) |
| Settled transient gain after wake (dB) | >= 13 | 20.82 | 22.83 | 17.93 | 18.88 | 23.89 | |
| Wake-up from a settled off state (ns) | <= 200 | 55.0 | 59.1 | 73.5 | 53.8 | 44.0 | 74.8 at ss_hot (<= 200) |
| Wake-up after a 20, 70, 150 ns off gap (ns) | <= 200 | | | 56.1, 67.9, 72.3 | | | |
| Lines within 1 mV after en rising (ns) | <= 200 | 95.6 | 110.2 | 113.0 | 86.3 | 73.3 | |
| Step time, gstep edge to lines within 1 mV (ns) | project, <= 100 | 59.9 | 65.6 | 65.9 | 53.9 | 52.5 | 65.9 at ss_hot |
| Step with a -40 dBm tone, output within 1 dB (ns) | project, <= 100 | | 53.8 | 55.6 | | | |
| vcas movement on a gstep edge (mV) | project, <= 20 | 12.8 | 9.4 | 12.8 | 14.5 | 11.7 | |
| Bias loop phase margin, normal and quick-charge (deg) | >= 45 | 56.7 | 57.1 | 59.5 | 56.6 | 54.4 | |
| Greatest npn13G2 Vce, 2.5 V, 85 C (V) | <= 1.5 | 1.407 | 1.361 | 1.361 | 1.436 | 1.436 | 1.436 (<= 1.5) |
| Least reference cascode Vce (V) | >= 0.3 | 0.70 | 1.07 | 0.80 | 0.33 | 0.68 | |
| Q1 headroom x - b1, both stages, both states, least (V) | project, >= 0.2 | 0.242 | 0.242 | 0.242 | 0.217 | 0.233 | |
| Greatest collector-base voltage of Q3 and the steering pair, 2.5 V, 85 C (V) | project, <= 0.58 | 0.512 | 0.455 | 0.455 | 0.570 | 0.570 | |
| Reverse Vbe of the steering pairs that are off, greatest and least (V) | project, <= 0.8 and >= 0 | 0.507, 0.404 | 0.449, 0.201 | 0.579, 0.492 | 0.567, 0.482 | 0.416, 0.269 | 0.605, 0.482 at 2.5 V and 85 C |
| Enable rising to clamps released (ns) | <= 2 | 1.10 | 1.26 | 1.59 | 1.00 | 0.77 | gstep edge to gf and gs: 16.0 at ss_hot (<= 20) |
| Power-down supply current (uA) | <= 2 at ff_hot | | | | 0.925 | | 0.926 with gstep high (<= 2) |
| Active supply current (mA) | <= 12 at tt | 10.50 | | | | | 10.51 (<= 12) |
| Core S21 alone, ideal reference (dB) | >= 13 | 21.01 | 23.09 | 18.30 | 19.03 | 24.02 | |
| Model S21 at 24 GHz, against the extracted macro (dB) | <= 0.5 | 0.009 | 0.010 | 0.009 | 0.008 | 0.008 | 0.009 at ss_cold (<= 0.5) |
| Model NF at 24 GHz (dB) | project, <= 6.0 | 4.042 | 3.509 | 5.248 | 4.506 | 2.882 | |
| Model line settling (ns) | project, <= 200 | 95.9 | 109.5 | 113.5 | 86.6 | 73.6 | |
| Model input P1dB at 24 GHz (dBm) | stretch, >= -20 | -20.03 | -23.90 | -21.93 | -14.29 | -18.81 | -16.84 at ss_cold (>= -15, missed) |
| Measured input P1dB at 24 GHz (dBm) | project, >= -20 at ss_cold | | -23.89 | | | | -16.79 at ss_cold (>= -15, missed) |

Wake-up is the time from en rising until the -40 dBm tone's output stays within 1 dB of its settled amplitude. The off-gap wakes and the wake with gstep high run at ss_hot alone, the slowest corner, the tone step at ss_hot and ss_cold, and the measured compression rows at ss_cold alone, the corner that sets both states' compression. The rows marked project, the gap, line-settling, reference-cascode and enable rows and every low-gain row are rows of the project's own configurations, and the enable rows are taken on the extracted enable in signoff/core.toml. Over ten mismatch samples at tt, S21 spans 19.71 to 22.67 dB, the active current 9.75 to 11.80 mA, the line settling 93.6 to 96.8 ns and the S21 step 10.73 to 11.92 dB. The stretch noise figure of 5 dB at tt is met (4.04 dB).

The compression of both states at the three corners that set it, measured on the extracted macro (`make compression`, commit 913aded, before the gain step below was changed, doc/records/compression.csv) with the model beside it. On f35dd0b the CI's measured rows at ss_cold read -23.89 and -16.79 dBm and the model -23.90 and -16.84 dBm:

| State | Figure | tt | ss_cold | ss_hot |
|---|---|---|---|---|
| high gain | input P1dB, measured (dBm) | -19.95 | -23.98 | -21.87 |
| high gain | input P1dB, model (dBm) | -20.03 | -23.89 | -21.92 |
| low gain | input P1dB, measured (dBm) | -12.93 | -16.77 | -15.91 |
| low gain | input P1dB, model (dBm) | -13.40 | -16.81 | -15.49 |

The model takes each stage's cubic in place in the two-stage chain in both states and agrees with the measured record within 0.09 dB in the high-gain state and 0.47 dB in the low-gain state. The stretch compression row is met at tt and at the fast corners and missed at ss_cold and ss_hot.

Four rows are missed and stand in signoff/pending with their best figures: the low-gain noise figure (8.0 to 10.7 dB against 8 dB), the low-gain input P1dB of the model (-16.84 dBm at ss_cold and -15.53 dBm at ss_hot against -15 dBm), and the measured input P1dB at ss_cold in both states (-23.89 dBm against -20 dBm and -16.79 dBm against -15 dBm). The cascode lines that follow Vbe lifted Q1's headroom from -0.07 V to 0.24 V at ss_cold, but the compression there is set by stage 2's input swing on its Q1 and Q2 junctions and did not move (see the note on cascode headroom and compression, and the note on the low-gain compression for the earlier attempts). Every planted fault is caught.

## Layout

![macro layout](doc/top.png)

The macro is drawn by klayout.db scripts from the kit's SG13_dev PCells, one script a block, every wire written out (`make gds`, picture by `make png`). The top cell (`layout/top.py`, cells/top.sp) is 192.5 by 342.6 um (top.area_um2 65,949 um2). It holds the core, with both stages side by side at the top and the bias below them, and the enable block (95.2 by 28.0 um, `layout/enable.py`) under the bias, far from the RF path. The enable's irefi, pd, pdb, qc, glim and goff rise straight into the bias, and its gs, gf and vcas climb the left side of the core on Metal3 and reach the stages' channel tracks on Metal5. Both stages are one cell (72.0 by 95.6 um) placed twice in one orientation. In each stage a ptap1 stands in each gap between the npn13G2 columns (every emitter within 7.2 um of a tap). The bias block (141.2 by 166.5 um) holds both cascode lines, and its channel tracks and risers are written out in tables in `layout/bias.py`. The core's channel carries vcas to stage 1 and vcas2 to stage 2.

signoff/core.toml lists the stage, bias, enable, core and top cells with the top's GDS. Each is clean in DRC and matched in LVS, and its LEF check passes on the top cell (build/lef/top.lef, written by `make lef`). The configuration also holds the core's S21 row and the enable's own rows on its extracted netlist, and ended SIGNOFF PASS in the run that the results cite. The kit's antenna deck (`make antenna`) finds no violation on the top cell. The kit's density deck (`make density`) is run for a report only, because a hard macro's density is set by the chip's fill:

| Layer | Activ | GatPoly | Metal1 | Metal2 | Metal3 | Metal4 | Metal5 | TopMetal1 | TopMetal2 |
|---|---|---|---|---|---|---|---|---|---|
| Density over the cell's box (%) | 2.89 | 0.97 | 1.95 | 2.67 | 5.08 | 5.01 | 18.57 | 14.33 | 1.52 |

Every global minimum of the deck is missed (AFil.g, GFil.g, M1.j to M5.j, TM1.c, TM2.c), and its maxima and slit rules are met. The deck's 800 um window rules cannot be judged on a cell this small.

Magic extracts no inductance, so each return strap and coil lead is estimated by `layout/returns.py` (Grover's formula for a straight bar, and the sheet resistance of the stacked metals) in cells/returns.sp. The emitter return straps (rtn, 15.7 by 7.1 um on Metal3 to Metal5) are 6.0 pH and 0.065 ohm, and the cascode and steering bypass returns (rtnc, 15.9 by 42.4 um on Metal5) 2.6 pH and 0.033 ohm. The ld1 and ld2 pins sit at the end of TopMetal2 leads of 63.6 by 6 um (40 pH) and the in pin at the end of a TopMetal1 lead of 11.7 by 4 um (5 pH). The leads are part of the coil values of the testbenches.

## Using the macro

The LEF abstract (build/lef/top.lef, macro top, class BLOCK) gives each pin on its metal and the rest of the metal as obstruction. Positions are from the macro's lower-left corner.

| Pin | Place | Metal | Connects to |
|---|---|---|---|
| in | left edge, y 277.0 to 281.0 um | TopMetal1 | the input coil Lg from rfin |
| out | right edge, y 270.0 to 288.0 um | TopMetal2 | the 50 ohm output |
| ld1, ld2 | top edge, x 84.5 to 90.5 um and 162.6 to 168.6 um | TopMetal2 | the load coils Ld1 and Ld2 from vdd |
| rtnc1, rtnc2 | top edge, 42.4 um wide | Metal5 | ground, through the shortest strap the chip allows |
| rtn1, rtn2 | pads of 7.1 by 8 um at x 34.7 and 116.7 um, y 247.0 um | TopMetal2 | ground, from the chip's TopMetal2 ground plane above them |
| en, gstep, iref | bottom edge, x 37.8, 41.8 and 65.8 um | Metal3 | 1.2 V CMOS logic, and the 20 uA reference |
| vss, vdd | bottom edge, x 5.8 to 9.8 um and 165.8 to 169.8 um | Metal5 | the supply, 4 um straps |

The emitter returns rtn1 and rtn2 are the only pins that do not reach the edge. Each stage's emitter strap ends above the routing channel, and a strap to the nearest edge would add 20 pH or more in Q2's emitter, which takes the stage K below 1 (see the note on the emitter return pins). The chip's ground plane must therefore meet them from above.

The coil values of the specification's runs count from the core's nodes, so the coils attached at the pins are the lead less: Lg 0.485 nH at in, Ld1 0.36 nH at ld1 and Ld2 0.56 nH at ld2, each with a Q of about 12 at 24 GHz. The active current through vdd and vss is the bias, enable and steering current alone, because the stage currents enter through the load coils and leave through the return pins.

The reference must come from a source that stops at vdd (a pmos mirror, for example), because the series switch opens iref in power-down. The testbenches model it as a 20 uA source whose current falls to zero within about 0.2 V of vdd. That source has no capacitance of its own, and the wake-up figures are for it. A line on iref is charged to vdd in power-down and dumps its charge into the bias mirror on wake, so capacitance on iref lengthens the wake-up, and a line of a few picofarads fails the 200 ns limit at ss_hot. The source must therefore sit close to the iref pin.

gstep may change while the macro is active or in power-down. In power-down the macro stays in the high-gain state whatever gstep is, and on wake it comes up in the state that gstep selects. The steering bypass is ramped from vcas at about 30 uA, so vcas moves by at most 14.5 mV on a gstep edge. The switched feedback takes about 3.5 dB of the step within a few ns and the steering pair the rest about 45 ns later, so the output is within 1 dB of its new level 55.6 ns after gstep rises (ss_hot) and 5.3 ns after it falls, and the bias lines settle to 1 mV within 66 ns (65.9 ns at ss_hot). The steering pairs that are off sit on an off level one junction above vss, 0.20 to 0.61 V reverse biased in every state.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. `signoff run signoff/haavi.toml` runs every bench at every corner and the mismatch samples, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

A clean-clone `.ci/run` of commit f35dd0b with an empty HOME on 8 cores ended with exit 0 (151 tests passed, signoff/core.toml SIGNOFF PASS, signoff/haavi.toml SIGNOFF OPEN with the four rows of signoff/pending, 7 of 7 faults caught, no antenna violation) in 1041 s wall and 100.4 CPU-minutes (user plus sys), inside the 110 CPU-minutes that keep a 2-core machine inside CI's 120-minute limit. The run of 8c0a0be, whose decks differ only in the model's settling step, took 121.2 CPU-minutes. The CPU time of a whole run moves by 20 percent or more between runs on these machines (see the design review).

## Set-up and tests

On a fresh machine with the PDK, ngspice and signoff installed:

| Purpose | Command |
|---|---|
| main job: the seven main benches at tt | `make setup && make main` |
| tests: the measurement package's cases | `make setup && make test` |
| plots: S-parameters, noise figure, stability and wake-up in doc/plots/, from their own runs outside CI | `make plots` |
| figure table: doc/figures.rst from the last whole run of both configurations | `make figures` |

`make ci` runs the tests, draws and extracts the macro, writes its LEF, runs both configurations whole and then the kit's antenna and density decks, as CI does through `.ci/run`. `make gds`, `make extract`, `make lef`, `make png` and `make returns` make the layout, the extracted netlist, the abstract, the picture and cells/returns.sp. `make antenna` fails on any antenna violation, and `make density` reports the density of each layer (build/antenna/top and build/density/top). The measurement code is the `haavi` Python package (numpy, scipy, scikit-rf), which the benches' post scripts call.

The sweep targets below run outside CI. The temperature, compression and touchstone targets run one signoff command at a time on `JOBS` cores (two unless set). The record targets and `make plots` install matplotlib through the package's `records` extra, and every file they write names its target.

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of benches/crossings.toml | build/crossings/ |
| `make temperature` | S-parameters and noise from 22 to 26 GHz at tt and 2.4 V, -40 to 85 C in 5 C steps | doc/records/temperature.csv and .png |
| `make compression` | a 24 GHz tone at tt, ss_cold and ss_hot, from -40 to -10 dBm in the high-gain state and to -4 dBm in the low-gain state, then both model benches at the same corners | doc/records/compression.csv and .png |
| `make touchstone` | the sparam bench, 1 to 60 GHz, at the five corners | build/touchstone/haavi_CORNER.s2p (port 1 rfin, port 2 rfout) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: stage, bias, enable, core, top, haavi, coil and return models, the coil values (match.sp) and the generated return and lead values (returns.sp) |
| layout/ | the klayout.db scripts that draw the stage, the bias, the enable, the core and the top cell, the LEF writer, the antenna and density runs, the return and lead estimate and the layout picture |
| benches/ | ngspice testbenches and their post scripts |
| haavi/ | the model of the macro (model.py, with the wiring reader wiring.py) and the measurement package: raw files, two-port stability, noise figure, envelope settling, compression point, signoff's value tables |
| signoff/ | the locked limits, the macro's configuration (haavi.toml), the drawn cells' (core.toml) and the pending list |
| tests/ | pytest cases, with the decks they simulate in tests/cases/ |
| doc/ | the design review, the notes on design failures, the records of the sweep targets (records/), the datasheet plots (plots/) and figure table with their scripts |
