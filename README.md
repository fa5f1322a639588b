# Haavi

Haavi is a 24 GHz receive low-noise amplifier hard macro on IHP SG13G2 for radar and short-range radio. Two identical npn13G2 fT-doubler cascode stages carry the gain. A beta-helper mirror biases both stages from a 20 uA reference, and an enable block on sg13_hv devices powers the macro down to below a microamp and wakes it within 68 ns of a rising enable. A gstep pin selects a low-gain state about 10 dB below the default high-gain state, for strong signals. Every block is a hand-written ngspice netlist at transistor level on the PDK's devices.

```
                     vdd                  vdd
                      |                    |
                     Ld1                  Ld2
                      |                    |
 rfin --Lg-- [stage 1] ---- ld1 ---- [stage 2] ---- ld2 -- Cout -- rfout
              |  |  |  \  \ gs, gf     |  |  |  \
            vb1 vb2 vcas rtn1 |      vb1 vb2 vcas rtn2 --ret-- vss
               \   |   /       |
                [ bias ] <------ irefi <--[ enable ]<---- iref (20 uA from vdd)
                   ^  pd, pdb, qc  vcas -->  ^   ^
                   +-------------------------+---+---- en, gstep (1.2 V CMOS)
```

Each stage is an fT doubler: Q1 takes the input on its base and, as an emitter follower, drives Q2's base through a cap_cmim, and both collectors join under the cascode Q3. An rppd and cap_cmim shunt feedback from the cascode collector to Q1's base sets the real part of the input, and the external Lg with the series input cap_cmim brings it to 50 ohm. The coils (Q of 12 at 24 GHz, Lg 0.49 nH, Ld1 0.40 nH, Ld2 0.60 nH, set once in cells/match.sp) and the return straps are lumped models outside the core. An RC snubber on each stage output keeps K above 1 up to 60 GHz and, with a 0.5 pF Cout, brings the output toward 50 ohm.

The gain step is taken in stage 1. A steering pair of two npn13G2 (twice Q3's emitters) sits beside Q3 on the cascode emitter node, with its collectors on vdd and its bypassed base fed from gs. With gs at vcas the pair takes 53 to 65 percent of the signal current to the supply, and a second shunt feedback branch, switched on by an hv pmos on the vdd side (gf low), holds the stage's input resistance where the fixed Lg matches it. Stage 2 is the same cell with gs on vss and gf on vdd, so it stays in the high-gain state.

The bias mirrors the 20 uA reference, through hv nmos and pmos mirrors, into one reference unit per line: an npn13G2 of one emitter against the twenty emitters that the two stages hang on the line, with its own cascode on vcas. A loop helper closes the beta-helper loop through a twin of the stage base feeds. An identical line driver, whose base is filtered by a 34 ns RC, drives the line, so the filter carries no stage base current. In power-down every mirror node is clamped and a 6.5 MOhm rhigh divider holds vcas at 0.6 of vdd.

The enable block translates en to the vdd domain with a current-limited hv nmos input stage, opens iref with a series switch, and drives pd and pdb. On a rising en its one-shot (an rppd and a 1 pF cap_cmim, reset within 5.2 ns of en falling) gives a quick-charge pulse of 54 to 91 ns over the corners. During the pulse pmos switches in the bias short each filter resistor and the equal resistor in the loop helper's base, so that every line is within 1 mV of its final value when the pulse ends. gstep is translated by a latch with no static current, whose second pull-down takes gstep on its source and en on its gate, and is held in the high-gain state in power-down. It drives gf and, from vcas, gs.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | in | 50 ohm RF input, DC-blocked inside stage 1 |
| rfout | out | 50 ohm RF output through Cout |
| en | in | 1.2 V CMOS enable, high is active |
| gstep | in | 1.2 V CMOS gain step, high selects the low-gain state, may change while active or in power-down |
| iref | in | 20 uA reference current, fed from vdd, opened in power-down |
| vdd | supply | 2.3 to 2.5 V |
| vss | supply | ground |

## Results

Every figure is from the whole `make signoff` run on commit 6df8abc (2026-12-24), in which signoff/core.toml ended SIGNOFF PASS and signoff/haavi.toml SIGNOFF OPEN with the two low-gain rows and the fault entry of signoff/pending open. Every macro deck simulates the flat extracted core, and the stage and bias benches the extracted stage and bias. The enable block is not drawn and is simulated from its schematic. The corner columns are the high-gain state (gstep low), and the last column gives the low-gain state's figure at its worst corner with the project's limit for that state. The corners are tt (2.4 V, 27 C), ss_cold (2.3 V, -40 C), ss_hot (2.3 V, 85 C), ff_hot (2.5 V, 85 C) and ff_cold (2.5 V, -40 C), and the rows at 2.5 V and 85 C run every process there. The datasheet (doc/datasheet.rst) gives every figure with its mark, and doc/figures.rst the whole table of that run.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Low-gain state, worst (limit) |
|---|---|---|---|---|---|---|---|
| S21 at 24 GHz (dB) | >= 13 | 20.94 | 22.86 | 18.10 | 19.35 | 24.08 | step 9.29 to 11.92 below the high-gain S21 (8 to 14) |
| S11, 23 to 25 GHz (dB) | <= -9, project -12 | -25.21 | -24.09 | -15.88 | -23.58 | -19.43 | -14.56 at ss_hot (<= -9) |
| S22, 23 to 25 GHz (dB) | project, <= -10 | -12.59 | -12.29 | -11.17 | -13.09 | -14.25 | -11.12 at ss_hot (<= -10) |
| Rollett K, 1 to 60 GHz, least | > 1 | 6.57 | 5.94 | 8.55 | 7.20 | 5.06 | 9.46 at ff_cold (> 1) |
| abs(delta), 1 to 60 GHz, greatest | < 1 | 0.937 | 0.930 | 0.930 | 0.945 | 0.946 | 0.945 at ff_cold (< 1) |
| K of each stage two-port, least | > 1 | 1.427 | 1.393 | 1.535 | 1.463 | 1.330 | 1.330 at ff_cold (> 1) |
| NF at 24 GHz (dB) | <= 6.0 | 4.04 | 3.53 | 5.28 | 4.46 | 2.87 | 10.66 at ff_hot (<= 8, missed) |
| Settled transient gain after wake (dB) | >= 13 | 20.83 | 22.67 | 17.87 | 19.29 | 24.00 | 8.66 at ss_hot (none) |
| Wake-up from a settled off state (ns) | <= 200 | 48.1 | 50.1 | 67.2 | 48.6 | 36.4 | 70.5 at ss_hot (<= 200) |
| Wake-up after a 20, 70, 150 ns off gap (ns) | <= 200 | | | 51.1, 62.0, 66.2 | | | |
| Lines within 1 mV after en rising (ns) | <= 200 | 93.2 | 111.9 | 108.3 | 80.7 | 74.6 | |
| Step time, gstep edge to lines within 1 mV (ns) | project | | | | | | 60.8 at ss_hot (<= 100) |
| Step with a -40 dBm tone, output within 1 dB (ns) | project | | | | | | 35.6 at ss_hot (<= 100) |
| Bias loop phase margin, normal and quick-charge (deg) | >= 45 | 56.4 | 56.8 | 59.2 | 56.3 | 54.1 | |
| Greatest npn13G2 Vce, 2.5 V, 85 C (V) | <= 1.5 | 1.408 | 1.361 | 1.361 | 1.437 | 1.437 | 1.437 (<= 1.5) |
| Least reference cascode Vce (V) | >= 0.3 | 0.70 | 1.07 | 0.80 | 0.33 | 0.68 | |
| Enable rising to clamps released (ns) | <= 2 | 1.01 | 1.12 | 1.44 | 0.93 | 0.71 | gstep edge to gf and gs: 6.67 at ss_hot (<= 20) |
| Power-down supply current (uA) | <= 2 at ff_hot | | | | 0.977 | | 0.977 with gstep high (<= 2) |
| Active supply current (mA) | <= 12 at tt | 10.01 | | | | | 10.02 (<= 12) |
| Core S21 alone, ideal reference (dB) | >= 13 | 20.94 | 22.86 | 18.10 | 19.35 | 24.08 | |
| Model S21 at 24 GHz, against the extracted macro (dB) | <= 0.5 | 0.002 | 0.002 | 0.001 | 0.002 | 0.004 | 0.001 at ss_hot (<= 0.5) |
| Model NF at 24 GHz (dB) | project, <= 6.0 | 4.036 | 3.523 | 5.273 | 4.460 | 2.871 | |
| Model line settling (ns) | project, <= 200 | 93.6 | 112.4 | 108.4 | 81.1 | 74.8 | |
| Model input P1dB at 24 GHz (dBm) | stretch, >= -20 | -18.13 | -22.19 | -20.02 | -11.87 | -17.34 | -17.21 at ss_cold (>= -15, missed) |

Wake-up is the time from en rising until the -40 dBm tone's output stays within 1 dB of its settled amplitude. The off-gap wakes, the tone step and the wake with gstep high run at ss_hot alone, the slowest corner. The rows marked project, the gap, line-settling, reference-cascode and enable rows and every low-gain row are rows of the project's own configuration. Over ten mismatch samples at tt, S21 spans 19.64 to 22.40 dB, the active current 9.31 to 11.30 mA, the line settling 91.4 to 94.0 ns and the S21 step 10.29 to 11.97 dB. The stretch noise figure of 5 dB at tt is met (4.04 dB). The stretch compression row is missed at ss_cold and ss_hot by the model, and `make compression` measures the extracted macro (doc/records/compression.csv).

Two low-gain rows are missed and stand in signoff/pending with their best figures: the noise figure, 8.0 to 10.7 dB against 8 dB, and the input P1dB of the model, -17.21 dBm at ss_cold and -16.13 dBm at ss_hot against -15 dBm. The notes on the low-gain noise and the low-gain compression record the attempts. The planted fault base_feeds_swapped_model is a listed miss there too, because the model's decks have no operating point under it at the hot corners.

## Layout

![core layout](doc/core.png)

The core is drawn by `layout/core.py` from the kit's SG13_dev PCells (`make gds`, picture by `make png`). Both stages are one cell (72.0 by 95.6 um) placed twice in one orientation, with the input at the left, the output through Cout at the right, and the bias block (127.4 by 161.9 um) below a channel that carries vb1, vb2, vcas, vss, vdd, gs and gf to the stages. In each stage the steering pair sits in one row with Q1 and Q3, a ptap1 stands in each gap between the npn13G2 columns (every emitter within 7.2 um of a tap), and the e1 wire extracts to 11.0 fF. signoff/core.toml holds DRC, LVS, extraction and the core's own S21 row, and ended SIGNOFF PASS. The core is 53,492 um2 (core.area_um2). KLayout's density and antenna rules are not run.

The emitter return (rtn1, rtn2) of each stage leaves the core on its own strap at the bottom edge of the stage, and the cascode and steering bypass return (rtnc1, rtnc2) on its own strap at the top edge of the core. Magic extracts no inductance, so each strap is modelled by `layout/returns.py` (Grover's formula for a straight bar, and the sheet resistance of the stacked metals) as 6.0 pH and 0.065 ohm (rtn, 15.7 by 7.1 um on Metal3 to Metal5) and 2.6 pH and 0.033 ohm (rtnc, 15.9 by 42.4 um on Metal5), in cells/returns.sp.

## Using the macro

The reference must come from a source that stops at vdd (a pmos mirror, for example), because the series switch opens iref in power-down. The testbenches model it as a 20 uA source whose current falls to zero within about 0.2 V of vdd.

gstep may change while the macro is active or in power-down. In power-down the macro stays in the high-gain state whatever gstep is, and on wake it comes up in the state that gstep selects. The step settles within 61 ns of a gstep edge (60.8 ns at ss_hot, gstep rising).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. `signoff run signoff/haavi.toml` runs every bench at every corner and the mismatch samples, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

A clean-clone `.ci/run` of commit 94c6496 with an empty HOME on 8 cores ended with exit 0 (signoff/core.toml SIGNOFF PASS, signoff/haavi.toml SIGNOFF OPEN), in 1093 s wall and 92.4 CPU-minutes (user plus sys), against the 110 CPU-minutes that keep a 2-core machine inside CI's 120-minute limit. Its values.csv equals that of the `make signoff` run on 6df8abc that the results cite.

## Set-up and tests

On a fresh machine with the PDK, ngspice and signoff installed:

| Purpose | Command |
|---|---|
| main job: the seven main benches at tt | `make setup && make main` |
| tests: the measurement package's cases | `make setup && make test` |
| plots: S-parameters, noise figure, stability and wake-up in doc/plots/, from their own runs outside CI | `make plots` |
| figure table: doc/figures.rst from the last whole run of both configurations | `make figures` |

`make ci` runs the tests, draws and extracts the core, and runs both configurations whole, as CI does through `.ci/run`. `make gds`, `make extract`, `make png` and `make returns` make the layout, the extracted netlist, the picture and cells/returns.sp. The measurement code is the `haavi` Python package (numpy, scipy, scikit-rf), which the benches' post scripts call.

The sweep targets below run outside CI. The temperature, compression and touchstone targets run one signoff command at a time on `JOBS` cores (two unless set). The record targets and `make plots` install matplotlib through the package's `records` extra, and every file they write names its target.

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of benches/crossings.toml | build/crossings/ |
| `make temperature` | S-parameters and noise from 22 to 26 GHz at tt and 2.4 V, -40 to 85 C in 5 C steps | doc/records/temperature.csv and .png |
| `make compression` | a 24 GHz tone at tt and ss_hot, from -40 to -10 dBm in the high-gain state and to -4 dBm in the low-gain state, then both model benches at tt | doc/records/compression.csv and .png |
| `make touchstone` | the sparam bench, 1 to 60 GHz, at the five corners | build/touchstone/haavi_CORNER.s2p (port 1 rfin, port 2 rfout) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: stage, bias, enable, core, haavi, coil and return models, the coil values (match.sp) and the generated return values (returns.sp) |
| layout/ | the klayout.db scripts that draw the stage, the bias and the core, the return estimate and the layout picture |
| benches/ | ngspice testbenches and their post scripts |
| haavi/ | the model of the macro (model.py, with the core wiring reader wiring.py) and the measurement package: raw files, two-port stability, noise figure, envelope settling, compression point, signoff's value tables |
| signoff/ | the locked limits, the macro's configuration (haavi.toml), the drawn core's (core.toml) and the pending list |
| tests/ | pytest cases, with the decks they simulate in tests/cases/ |
| doc/ | the design review, the notes on design failures, the records of the sweep targets (records/), the datasheet plots (plots/) and figure table with their scripts |
