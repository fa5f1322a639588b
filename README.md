# Haavi

Haavi is a 24 GHz receive low-noise amplifier hard macro on IHP SG13G2 for radar and short-range radio. Two identical npn13G2 fT-doubler cascode stages carry the gain. A beta-helper mirror biases both stages from a 20 uA reference, and an enable block on sg13_hv devices powers the macro down to below a microamp and wakes it within 71 ns of a rising enable. A gstep pin selects a low-gain state about 10 dB below the default high-gain state, for strong signals. Every block is a hand-written ngspice netlist at transistor level on the PDK's devices.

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

The gain step is taken in stage 1. A steering pair of two npn13G2 (twice Q3's emitters) sits beside Q3 on the cascode emitter node, with its collectors on vdd and its bypassed base fed from gs. With gs at vcas the pair takes two thirds of the signal current to the supply, and a second shunt feedback branch, switched on by an hv pmos on the vdd side (gf low), holds the stage's input resistance where the fixed Lg matches it. Stage 2 is the same cell with gs on vss and gf on vdd, so it stays in the high-gain state.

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

Each cell gives the schematic figure, then the extracted one. The schematic figures are those of the first circuit (transistors with estimated wire loads, before the reference cascode change and the coil retune), from the clean-clone `.ci/run` of an earlier revision. The extracted figures come from the whole `make signoff` run on commit 8aceb55 (2026-12-23), in which signoff/core.toml and signoff/haavi.toml both ended SIGNOFF PASS, with every macro deck simulating the flat extracted core and the stage and bias benches the extracted stage and bias. The model figures come from the model bench of the same run. The limits are those of the specification. The corners are tt (2.4 V, 27 C), ss_cold (2.3 V, -40 C), ss_hot (2.3 V, 85 C), ff_hot (2.5 V, 85 C) and ff_cold (2.5 V, -40 C), and the dcop rows at 2.5 V and 85 C run every process there. The datasheet (doc/datasheet.rst) gives every figure with its mark, and doc/figures.rst the whole table of that run.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| S21 at 24 GHz (dB) | >= 13 | 24.30 / 24.83 | 26.13 / 26.84 | 22.10 / 22.72 | 22.58 / 23.08 | 26.46 / 27.17 |
| S11, 23 to 25 GHz (dB) | <= -9 | -15.16 / -23.80 | -16.43 / -19.32 | -13.46 / -11.23 | -14.26 / -24.18 | -12.17 / -14.84 |
| Rollett K, 1 to 60 GHz, least | > 1 | 3.43 / 3.00 | 3.31 / 2.91 | 4.11 / 3.59 | 3.58 / 3.14 | 2.88 / 2.59 |
| abs(delta), 1 to 60 GHz, greatest | < 1 | 0.921 / 0.922 | 0.909 / 0.912 | 0.909 / 0.911 | 0.933 / 0.933 | 0.935 / 0.935 |
| K of each stage two-port, least | > 1 | 1.36 / 1.196 | 1.35 / 1.204 | 1.43 / 1.208 | 1.38 / 1.206 | 1.29 / 1.198 |
| NF at 24 GHz (dB) | <= 6.0 | 3.64 / 3.96 | 3.19 / 3.54 | 4.70 / 5.17 | 4.03 / 4.29 | 2.64 / 2.82 |
| Settled transient gain after wake (dB) | >= 13 | 24.30 / 24.98 | 26.08 / 26.87 | 22.05 / 22.65 | 22.66 / 23.26 | 26.48 / 27.31 |
| Wake-up from a settled off state (ns) | <= 200 | 43.3 / 44.9 | 41.9 / 44.3 | 63.4 / 65.6 | 45.2 / 46.9 | 29.4 / 31.9 |
| Wake-up after a 20 ns off gap (ns) | <= 200 | 35.0 / | 33.7 / | 49.1 / 49.8 | 37.2 / | 24.9 / |
| Wake-up after a 70 ns off gap (ns) | <= 200 | 41.1 / | 39.4 / | 59.0 / 60.4 | 43.5 / | 28.6 / |
| Wake-up after a 150 ns off gap (ns) | <= 200 | 43.0 / | 41.6 / | 62.9 / 64.6 | 45.0 / | 29.4 / |
| Lines within 1 mV after en rising (ns) | <= 200 | / 93.5 | / 112.1 | / 108.6 | / 81.2 | / 74.7 |
| Bias loop phase margin, both states (deg) | >= 45 | 62.3 / 56.3 | 62.4 / 56.8 | 64.7 / 59.1 | 62.7 / 56.2 | 60.5 / 54.1 |
| Greatest npn13G2 Vce, 2.5 V, 85 C (V) | <= 1.5 | 1.41 / 1.41 | 1.36 / 1.36 | 1.36 / 1.36 | 1.44 / 1.44 | 1.44 / 1.44 |
| Least reference cascode Vce (V) | >= 0.3 | / 0.70 | / 1.07 | / 0.80 | / 0.33 | / 0.68 |
| Enable rising to clamps released (ns) | <= 2 | 0.99 / 0.99 | 1.10 / 1.10 | 1.41 / 1.41 | 0.92 / 0.92 | 0.70 / 0.70 |
| Power-down supply current (uA) | <= 2 at ff_hot | | | | 0.90 / 0.94 | |
| Active supply current (mA) | <= 12 at tt | 9.75 / 10.01 | | | | |
| Core S21 alone, ideal reference (dB) | >= 13 | / 24.98 | | | | |
| Model S21 at 24 GHz, against the extracted macro (dB) | <= 0.5 | 0.001 | 0.001 | 0.000 | 0.001 | 0.001 |
| Model NF at 24 GHz (dB) | project, <= 6.0 | 3.956 | 3.544 | 5.165 | 4.290 | 2.819 |
| Model line settling (ns) | project, <= 200 | 93.83 | 112.50 | 108.75 | 81.56 | 75.04 |
| Model input P1dB at 24 GHz (dBm) | stretch, >= -20 | -20.96 | -25.10 | -23.46 | -14.55 | -19.19 |

Wake-up is the time from en rising until the -40 dBm tone's output stays within 1 dB of its settled amplitude. The off-gap wakes run at ss_hot alone, the slowest corner. The gap, line-settling, reference-cascode, enable and model NF and settling rows are rows of the project's own configuration. The enable block is not drawn, so its figures are schematic in both columns. Over ten mismatch samples at tt on the extracted core, S21 spans 23.17 to 25.88 dB, the active current 9.01 to 10.89 mA and the line settling 91.5 to 95.1 ns. The stretch noise figure of 5 dB at tt is met on the extracted core (3.96 dB). The stretch compression row is missed: the model gives -25.1 dBm at ss_cold and -20.96 dBm at tt, and `make compression` measures -21.78 dBm at tt and -24.57 dBm at ss_hot on the extracted macro. signoff/pending lists it with its figure, and the design review gives the reason for the compression decision.

signoff reports the macro rows as met on the schematic, because their decks also hold the enable block, which is listed as a schematic cell. The core in those decks is the extracted one, as run.sp in each run folder shows (the flat netlist of `make extract`, 239 devices and 1650 wiring capacitors), and cells.spice shows the extracted stage and bias for the stage and bias loop benches.

## Layout

![core layout](doc/core.png)

The core is drawn by `layout/core.py` from the kit's SG13_dev PCells (`make gds`, picture by `make png`). Both stages are one cell (63.2 by 53.2 um) placed twice in one orientation, with the input at the left, the output through Cout at the right, and the bias block (127.4 by 161.9 um) below a channel that carries vb1, vb2, vcas and vss to both stages. signoff/core.toml holds DRC, LVS, extraction and the core's own S21 row, and ended SIGNOFF PASS. The core is 41,561 um2 (core.area_um2). KLayout's density and antenna rules are not run.

The emitter return (rtn1, rtn2) and the cascode base bypass return (rtnc1, rtnc2) of each stage leave the core on their own straps and ports. Magic extracts no inductance, so each strap is modelled by `layout/returns.py` (Grover's formula for a straight bar, and the sheet resistance of the stacked metals) as 6.0 pH and 0.065 ohm (rtn, 15.7 by 7.1 um on Metal3 to Metal5) and 2.4 pH and 0.050 ohm (rtnc, 12 by 21.2 um on Metal5), in cells/returns.sp.

## Using the macro

The reference must come from a source that stops at vdd (a pmos mirror, for example), because the series switch opens iref in power-down. The testbenches model it as a 20 uA source whose current falls to zero within about 0.2 V of vdd.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. `signoff run signoff/haavi.toml` runs every bench at every corner and the mismatch samples, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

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
