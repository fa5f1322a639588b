Haavi 24 GHz low-noise amplifier
================================

Haavi is a receive low-noise amplifier hard macro for 24 GHz radar and short-range radio on IHP SG13G2. Two identical npn13G2 fT-doubler cascode stages give about 21 dB of gain with a noise figure near 4 dB at the typical corner. A gstep pin selects a low-gain state about 11 dB lower for strong signals. A beta-helper mirror biases both stages from a 20 uA reference. An enable pin powers the macro down to under a microamp and wakes it within 73 ns. The macro has no trim, so every figure is untrimmed.

Every figure below is marked with what produced it:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Mark
     - Meaning
   * - extracted
     - ngspice on the flat extracted netlist of the drawn macro (``make extract``, the top cell with both stages, the bias and the enable) with the lumped coils and return models reattached, or on one extracted block in its own testbench.
   * - schematic
     - ngspice on the hand-written netlists with estimated wire loads.
   * - model
     - The Python model (``haavi.model``), built at the same corner from block simulations of the extracted stage, bias and enable.

Unless another run is named, figures come from the clean-clone CI run of commit f35dd0b (2026-12-24, signoff/core.toml SIGNOFF PASS, signoff/haavi.toml SIGNOFF OPEN). The full table of the clean-clone CI run is at the end of this document. The corners are tt (2.4 V, 27 C), ss_cold (2.3 V, -40 C), ss_hot (2.3 V, 85 C), ff_hot (2.5 V, 85 C) and ff_cold (2.5 V, -40 C). Min and max are over these five corners. Mismatch spreads are over ten fixed-seed samples at tt.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - rfin
     - in
     - 50 ohm RF input. It is DC-blocked inside stage 1, through the external 0.49 nH input coil.
   * - rfout
     - out
     - 50 ohm RF output through the on-core 0.5 pF Cout.
   * - en
     - in
     - 1.2 V CMOS enable (1.08 to 1.32 V), high is active, 100 ps edges. It must be driven rail to rail from the logic supply, because its input switches near the threshold of an hv nmos, above 0.65 of the supply at the slow corners.
   * - gstep
     - in
     - 1.2 V CMOS gain step (1.08 to 1.32 V), high selects the low-gain state, 100 ps edges. It must be driven rail to rail from the logic supply, because its input switches near the threshold of an hv nmos, above 0.65 of the supply at the slow corners. It may change while the macro is active or in power-down, and it draws no static current in either state.
   * - iref
     - in
     - 20 uA reference current into the macro. It is opened by a series switch in power-down.
   * - vdd
     - supply
     - 2.3 to 2.5 V.
   * - vss
     - supply
     - Ground, and the return of both stages through their straps.

The reference must come from a source that stops at vdd, for example a pmos mirror from vdd, because the series switch opens iref in power-down and a source with more compliance would pull iref above the supply. The testbenches feed iref from vdd through a 20 uA source whose current falls to zero within about 0.2 V of vdd, and the supply figures count its current. That source has no capacitance of its own, and the wake-up figures are for it. A line on iref is charged to vdd in power-down and dumps its charge into the bias mirror on wake, so capacitance on iref lengthens the wake-up, and a line of a few picofarads fails the 200 ns limit at ss_hot. The source must therefore sit close to the iref pin.

The input coil Lg (0.49 nH), the load coils Ld1 (0.40 nH) and Ld2 (0.60 nH), all with a Q of 12 at 24 GHz and counted from the core's nodes, and the return straps (6.0 pH and 0.065 ohm for each emitter return, 2.6 pH and 0.033 ohm for each cascode and steering bypass return) are outside the drawn macro and belong to the integration. The pins, and the coil values at them, are given under Layout.

Gain states
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - en
     - gstep
     - State
   * - low
     - either
     - Power-down. The stages are held in the high-gain state, so the power-down current does not move with gstep.
   * - high
     - low
     - High-gain state, the state of the specification's rows.
   * - high
     - high
     - Low-gain state. Stage 1's steering pair takes 55 to 65 percent of its current at the cascode emitter to vdd, and its switched feedback branch holds the input match.

DC operating point
------------------

Each stage's cascode base has a line of its own: vcas for stage 1 (and the gain step's gs switch) and vcas2 for stage 2. Each line is a shunt of two npn13G2 junctions at about the stages' current density under a level shift of 50 uA, fed from the bias's pmos mirror. The rsil part of the level shift follows Q1's emitter drop, and its rppd part sets Q1's collector-base headroom (x - b1). The line thus follows vbe(Q1) + vbe(Q3) + ve1, and the headroom holds over the corners where a fixed drop under vdd left Q1's collector-base junction 0.07 V forward at ss_cold. Stage 2's split between Q1's headroom and Q3's collector-base voltage is set by the ceilings at ff, 85 C and 2.5 V, because a sweep of it at ss_cold moved the compression by under 0.05 dB (see the note on cascode headroom and compression). Figures are from the dcop bench, high-gain state (extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Node or voltage (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - vdd
     - 2.4
     - 2.3
     - 2.3
     - 2.5
     - 2.5
   * - vcas (stage 1)
     - 2.068
     - 2.160
     - 2.048
     - 1.940
     - 2.095
   * - vcas2 (stage 2)
     - 2.046
     - 2.161
     - 2.015
     - 1.900
     - 2.089
   * - x - b1, stage 1
     - 0.264
     - 0.242
     - 0.275
     - 0.256
     - 0.238
   * - x - b1, stage 2
     - 0.242
     - 0.243
     - 0.242
     - 0.217
     - 0.233
   * - ld - b3, stage 1
     - 0.316
     - 0.124
     - 0.249
     - 0.542
     - 0.383
   * - ld - b3, stage 2
     - 0.327
     - 0.112
     - 0.272
     - 0.570
     - 0.377
   * - goff, active
     - 0.717
     - 0.802
     - 0.652
     - 0.638
     - 0.792
   * - goff, power-down
     - 0.720
     - 0.690
     - 0.690
     - 0.751
     - 0.750

In the low-gain state stage 1's x - b1 is 0.03 to 0.05 V larger, because Q3 then carries only the unsteered share. The greatest collector-base voltage of Q3 and of the steering pair is 0.570 V at ff, 85 C and 2.5 V, against a project ceiling of 0.58 V, where (M - 1) beta of the npn13G2 nears 1. In power-down the feed and the foot of both shunts are cut, an nmos joins vcas2 to vcas, and the rhigh divider holds both lines at 0.6 of vdd. The feeds of both lines are thirteen 50 uA mirror units, against a 180 uA feed for the fixed drop before, and the active current at tt rose from 10.01 to 10.49 mA. goff, the off level of the steering pairs, is an npn13G2 diode on 5 uA while active and the middle of the divider's lower leg (0.3 vdd) in power-down. With the limiter's replica in the bias the active current at tt is 10.50 mA.

Performance
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 14 9 9 9 12 9

   * - Figure
     - State
     - Limit
     - Min
     - tt
     - Max
     - Mismatch at tt
     - Mark
   * - S21 at 24 GHz (dB)
     - high
     - at least 13
     - 18.21
     - 20.96
     - 23.98
     - 19.70 to 22.67
     - extracted
   * - S21 at 24 GHz (dB)
     - low
     -
     - 7.36
     - 10.09
     - 12.56
     -
     - extracted
   * - S21 step, high less low (dB)
     - both
     - 8 to 14
     - 9.48
     - 10.87
     - 11.83
     - 10.73 to 11.92
     - extracted
   * - S11, 23 to 25 GHz, greatest (dB)
     - high
     - at most -9 (-12 project)
     - -26.09
     - -24.96
     - -15.39
     -
     - extracted
   * - S11, 23 to 25 GHz, greatest (dB)
     - low
     - at most -9
     - -21.89
     - -21.34
     - -14.01
     -
     - extracted
   * - S22, 23 to 25 GHz, greatest (dB)
     - high
     - at most -10
     - -13.63
     - -12.18
     - -10.82
     -
     - extracted
   * - S22, 23 to 25 GHz, greatest (dB)
     - low
     - at most -10
     - -13.59
     - -12.17
     - -10.78
     -
     - extracted
   * - Noise figure at 24 GHz (dB)
     - high
     - at most 6.0
     - 2.88
     - 4.04
     - 5.25
     -
     - extracted
   * - Noise figure at 24 GHz (dB)
     - low
     - at most 8.0
     - 8.00
     - 9.43
     - 10.74
     -
     - extracted, missed
   * - Rollett K, 1 to 60 GHz, least
     - high
     - above 1
     - 5.11
     - 6.58
     - 8.40
     -
     - extracted
   * - Rollett K, 1 to 60 GHz, least
     - low
     - above 1
     - 9.50
     - 12.04
     - 14.97
     -
     - extracted
   * - abs(delta), 1 to 60 GHz, greatest
     - high
     - below 1
     - 0.930
     - 0.937
     - 0.946
     -
     - extracted
   * - abs(delta), 1 to 60 GHz, greatest
     - low
     - below 1
     - 0.915
     - 0.930
     - 0.945
     -
     - extracted
   * - K of each stage two-port, least
     - both
     - above 1
     - 1.332
     - 1.425
     - 1.522
     -
     - extracted
   * - 1 dB band (GHz)
     - high
     -
     - 17.79 to 27.18 (ss_hot)
     - 17.44 to 28.80
     - 16.30 to 30.33 (ff_cold)
     -
     - model
   * - 1 dB band (GHz)
     - low
     -
     - 18.65 to 27.29 (ss_hot)
     - 18.42 to 28.97
     - 17.23 to 30.77 (ff_cold)
     -
     - model
   * - Input P1dB at 24 GHz (dBm)
     - high
     - at least -20 (stretch)
     - -23.90
     - -20.03
     - -14.29
     -
     - model
   * - Input P1dB at 24 GHz (dBm)
     - high
     - at least -20 at ss_cold (project)
     - -23.89 (ss_cold)
     -
     -
     -
     - extracted, missed
   * - Input P1dB at 24 GHz (dBm)
     - low
     - at least -15
     - -16.84
     - -13.41
     - -8.21
     -
     - model, missed
   * - Input P1dB at 24 GHz (dBm)
     - low
     - at least -15 at ss_cold (project)
     - -16.79 (ss_cold)
     -
     -
     -
     - extracted, missed
   * - Q1 headroom x - b1, least of both stages (V)
     - both
     - at least 0.2 (project)
     - 0.217
     - 0.242
     - 0.242
     -
     - extracted
   * - Collector-base voltage of Q3 and the steering pair at 2.5 V and 85 C, greatest (V)
     - both
     - at most 0.58 (project)
     - 0.455
     - 0.512
     - 0.570
     -
     - extracted
   * - Active supply current (mA)
     - high
     - at most 12 at tt
     -
     - 10.50
     -
     - 9.75 to 11.80
     - extracted
   * - Active supply current (mA)
     - low
     - at most 12 at tt
     -
     - 10.51
     -
     -
     - extracted
   * - Power-down supply current (uA)
     - either gstep
     - at most 2 at ff_hot
     -
     -
     - 0.925
     -
     - extracted
   * - Wake-up (ns)
     - high
     - at most 200
     - 44.0
     - 55.0
     - 73.5
     -
     - extracted
   * - Wake-up (ns)
     - low
     - at most 200 at ss_hot
     -
     -
     - 74.8
     -
     - extracted
   * - Bias lines within 1 mV after en (ns)
     - high
     - at most 200
     - 73.3
     - 95.6
     - 113.0
     - 93.6 to 96.8
     - extracted
   * - Step with a -40 dBm tone, output within 1 dB after gstep (ns)
     - both
     - at most 100 at ss_hot and ss_cold (project)
     - 53.8 (ss_cold)
     -
     - 55.6 (ss_hot)
     -
     - extracted
   * - vcas movement on a gstep edge, each way (mV)
     - both
     - at most 20 (project)
     - 9.4
     - 12.8
     - 14.5
     -
     - extracted
   * - Reverse Vbe of a steering pair that is off, greatest (V)
     - every state
     - at most 0.8 (project)
     - 0.416
     - 0.507
     - 0.605 (2.5 V, 85 C)
     -
     - extracted
   * - Reverse Vbe of a steering pair that is off, least (V)
     - every state
     - at least 0 (project)
     - 0.201
     - 0.404
     - 0.550 (2.5 V, 85 C)
     -
     - extracted
   * - Step time, lines within 1 mV after gstep (ns)
     - both
     - at most 100
     - 52.5
     - 59.9
     - 65.9
     -
     - extracted
   * - Greatest npn13G2 Vce at 2.5 V and 85 C (V)
     - high
     - at most 1.5
     - 1.361
     - 1.407
     - 1.436
     -
     - extracted
   * - Greatest npn13G2 Vce at 2.5 V and 85 C (V)
     - low
     - at most 1.5
     - 1.361
     - 1.407
     - 1.436
     -
     - extracted
   * - Top cell area (um2)
     -
     - reported
     -
     - 65,949
     -
     -
     - layout

The band edges are those of the model, which agree with the extracted macro's within a few MHz at every corner (the model benches print both). The Vce limit and the reference cascode rows run at 2.5 V and 85 C at every process, which is why their min is taken there. In the low-gain state the largest Vce is still that of the bias's line 2 driver, so the two rows read the same.

The stretch rows are a noise figure of at most 5 dB at tt, met on the extracted macro (4.04 dB), and an input P1dB of at least -20 dBm from the model, met at tt (-20.03 dBm) and the fast corners and missed at ss_cold (-23.89 dBm) and ss_hot (-21.92 dBm). Four rows are missed and listed in signoff/pending: the low-gain noise figure, because the steered current's partition noise and stage 2 behind a stage 1 of about 0 dB add 4 to 6 dB, the low-gain input P1dB of the model, and the measured input P1dB at ss_cold in both states. Stage 2's input swing on its Q1 and Q2 base-emitter junctions sets the compression at the slow corners, so more headroom on Q1 did not move it.

Gain step
---------

gstep is translated by a latch that draws no static current (enable bench, extracted). In the low-gain state gs is switched from vcas through a limiter, a pmos mirrored from a replica on one mirror unit in the bias, so the 0.6 pF steering bypass ramps at about 30 uA and vcas moves by no more than its line's output resistance allows. In the high-gain state and in power-down gs falls into goff, a node one junction above vss while active, which also holds stage 2's steering pair off. Every steering pair that is off is reverse biased by 0.20 to 0.58 V at the corners and 0.48 to 0.60 V at 2.5 V and 85 C, and never forward.

From a gstep rise, gs crosses its midpoint within 14.0 to 16.0 ns over the corners (enable bench, extracted). The step time is taken from the gstep edge until stage 1's b1 and b2, vb1, vb2 and vcas all stay within 1 mV of their new values, on a tone-free deck (gear integration at a 100 ps largest step). It is 52.5 ns at ff_cold to 65.9 ns at ss_hot with gstep rising, and 14.2 to 21.5 ns with gstep falling. Rising is the slower edge, because the limiter takes about 40 ns to ramp the bypass. vcas moves by at most 14.45 mV on a rise (ff_hot) and 10.72 mV on a fall (ff_cold). With a -40 dBm tone the output is within 1 dB of its new amplitude 53.8 ns (ss_cold) and 55.6 ns (ss_hot) after gstep rises and within 5.3 ns after it falls, and the gain steps from 17.94 to 8.52 dB at ss_hot.

.. image:: plots/step.png

The plot (``make plots``, extracted macro) shows the 24 GHz gain through both edges at ss_cold and ss_hot. The switched feedback takes about 3.5 dB within a few ns of gstep rising, and the steering pair takes the rest once gs nears vcas, about 45 ns later. On a fall the gain returns within about 5 ns.

S-parameters and stability
--------------------------

.. image:: plots/sparams.png

.. image:: plots/sparams_low.png

.. image:: plots/stability.png

The plots are written by ``make plots`` from its own runs of the sparam and sparam_low benches on the extracted macro (marked extracted), the second in the low-gain state. The stability plot is that of the high-gain state, whose K is the lower of the two. abs(delta) is greatest at 1 GHz, where both ports reflect almost fully through their DC blocks. The S-parameters of the extracted macro at each corner are available as Touchstone files from ``make touchstone`` (build/touchstone/haavi_CORNER.s2p, port 1 rfin, port 2 rfout, 1 to 60 GHz, high-gain state).

Noise
-----

.. image:: plots/nf.png

The noise figure is taken from .noise on the extracted macro with the 50 ohm source at 290 K. It rises with frequency across the band and is greatest at ss_hot. The model's Friis cascade of the stage noise two-ports gives the same figure at 24 GHz within 0.002 dB at every corner in the high-gain state and within 0.001 dB in the low-gain state. Stage 1's devices carry nearly all of the output noise in the high-gain state. In the low-gain state the largest share is the partition noise of stage 1's cascode, whose current the steering pair divides at random.

Power-down and wake-up
----------------------

In power-down (en low) the reference is opened, every mirror node is clamped, the feed and the foot of both cascode shunts are cut, and a 6.5 MOhm rhigh divider holds both cascode lines at 0.6 of vdd, so that no npn13G2 sees more than 1.5 V. The middle of the divider's lower leg holds the steering pairs' off level at 0.3 vdd. The supply current counts the reference source. It is 0.925 uA at ff_hot, 2.5 V and 85 C (0.926 uA with gstep high), against a limit of 2 uA. The off level adds nothing, because it shares the divider's current.

On a rising en the clamps are released within 1.59 ns (enable bench, extracted), and a one-shot quick-charge pulse (57.4 to 95.8 ns over the corners) shorts the bias filter resistors so that the bias lines are charged before the pulse ends. The wake-up time is measured from en rising until the output of a -40 dBm tone stays within 1 dB of its settled amplitude. With the testbenches' reference it is 55.0 ns at tt and 73.5 ns at the slowest corner (ss_hot). After off gaps of 20, 70 and 150 ns the one-shot has reset, and the wake at ss_hot is 56.1, 67.9 and 72.3 ns. With gstep held high through power-down and the wake, the macro comes up in the low-gain state within 74.8 ns at ss_hot. The tone decks run at a 5 ps largest step, which against 4 ps moved the wake by 0.13 ns at most.

.. image:: plots/wake.png

The plot (``make plots``, extracted macro) shows the output envelope against its settled value at tt and at ss_hot. The model's first-order wake term, the pulse plus the decay of each line's error to 1 mV with its own fitted time constant, gives 95.9 ns at tt against 95.6 ns from the line-settling bench, and 113.5 against 113.0 ns at ss_hot (clean-clone CI run of commit f35dd0b).

Compression
-----------

.. image:: records/compression.png

``make compression`` swept a 24 GHz tone into the extracted macro on commit 913aded, from a settled active start and read from 3 to 6 ns (the model's own decks read from 3 to 4.5 ns), at tt, ss_cold and ss_hot, from -40 to -10 dBm in the high-gain state and to -4 dBm in the low-gain state (doc/records/compression.csv), and ran both model benches at the same corners.

.. list-table::
   :header-rows: 1
   :widths: 16 36 16 16 16

   * - State
     - Figure
     - tt
     - ss_cold
     - ss_hot
   * - high
     - input P1dB, measured (dBm)
     - -19.95
     - -23.98
     - -21.87
   * - high
     - input P1dB, model (dBm)
     - -20.03
     - -23.89
     - -21.92
   * - high
     - ld2 peak at the measured P1dB (V)
     - 0.330
     - 0.263
     - 0.191
   * - low
     - input P1dB, measured (dBm)
     - -12.93
     - -16.77
     - -15.91
   * - low
     - input P1dB, model (dBm)
     - -13.40
     - -16.81
     - -15.49

The model takes each stage's cubic in place in the chain in both states and reads within 0.09 dB of the record in the high-gain state and within 0.47 dB in the low-gain state. Signoff also measures both states at ss_cold from four tone powers about the 1 dB point (benches compression_cold and compression_cold_low): -23.88 and -16.75 dBm, against the project's -20 and -15 dBm. Stage 2 sets the compression in both states. At the slow corners its input swing at the 1 dB point (134 mV peak at ss_cold) drives its Q1 and Q2 base-emitter junctions into their exponential, and at -40 C stage 1 has 2 dB more gain, so the headroom of Q1 does not set it.

Temperature
-----------

.. image:: records/temperature.png

``make temperature`` ran the extracted core, before the whole macro was drawn, in the high-gain state at tt and 2.4 V from -40 to 85 C in 5 C steps (doc/records/temperature.csv). S21 at 24 GHz falls from 23.53 dB at -40 C to 18.81 dB at 85 C, about 0.038 dB per C. The noise figure rises from 3.16 to 4.82 dB. S11 in the band stays below -17.3 dB and K above 5.4.

Layout
------

.. image:: top.png

The macro (``make gds``, picture by ``make png``) is 192.5 by 342.6 um, 65,949 um2. Both stages are one 72.0 by 95.6 um cell placed twice in one orientation at the top, with the input at the left and the output through Cout at the right. The bias block (141.2 by 166.5 um) sits below a channel that carries vb1, vb2, vcas, vcas2, vss, vdd, gs, gf and goff to the stages, and the enable block (95.2 by 28.0 um) below the bias, far from the RF path, with its one-shot at its right end. In each stage a ptap1 stands in every gap between the npn13G2 columns, so that every point of each emitter is within 7.2 um of a tap. Every drawn cell is clean in the kit's DRC deck and matched in LVS in signoff/core.toml, whose LEF check passes on the top cell. The kit's antenna deck finds no violation on the top cell (``make antenna``).

The density of each layer over the cell's box is given below (``make density``, the kit's density deck with the area of each layer computed over the box). It is left to the chip's fill, because every global minimum of the deck is missed on a cell this small, and the deck's 800 um window rules cannot be judged on it. The maxima and the slit rules are met.

.. list-table::
   :header-rows: 1

   * - Layer
     - Activ
     - GatPoly
     - Metal1
     - Metal2
     - Metal3
     - Metal4
     - Metal5
     - TopMetal1
     - TopMetal2
   * - Density (%)
     - 2.89
     - 0.97
     - 1.95
     - 2.67
     - 5.08
     - 5.01
     - 18.57
     - 14.33
     - 1.52

The LEF abstract (``make lef``, build/lef/top.lef, macro top, class BLOCK) gives each pin on its own metal and the rest of every metal layer as obstruction. Places are from the macro's lower-left corner.

.. list-table::
   :header-rows: 1
   :widths: 14 40 14 32

   * - Pin
     - Place
     - Metal
     - Connects to
   * - in
     - left edge, y 277.0 to 281.0 um
     - TopMetal1
     - the input coil from rfin
   * - out
     - right edge, y 270.0 to 288.0 um
     - TopMetal2
     - the 50 ohm output
   * - ld1, ld2
     - top edge, x 84.5 to 90.5 um and 162.6 to 168.6 um
     - TopMetal2
     - the load coils from vdd
   * - rtnc1, rtnc2
     - top edge, 42.4 um wide each
     - Metal5
     - ground
   * - rtn1, rtn2
     - pads of 7.1 by 8 um from x 34.7 and 116.7 um, y 247.0 um
     - TopMetal2
     - ground, from the chip's TopMetal2 ground plane above them
   * - en, gstep, iref
     - bottom edge, x 37.8, 41.8 and 65.8 um, 1 um wide
     - Metal3
     - the logic inputs and the 20 uA reference
   * - vss, vdd
     - bottom edge, x 5.8 to 9.8 um and 165.8 to 169.8 um
     - Metal5
     - the supply

The emitter returns rtn1 and rtn2 do not reach the edge. Each stage's emitter strap ends above the routing channel, and a strap to the nearest edge would add 20 pH or more in Q2's emitter, which takes the stage K below 1. The ld1 and ld2 pins sit at the end of 63.6 um TopMetal2 leads (40 pH each) and the in pin at the end of an 11.7 um TopMetal1 lead (5 pH), estimated as the straps are (cells/returns.sp). The coil values of the figures count from the core's nodes, so the coils attached at the pins are Lg 0.485 nH, Ld1 0.36 nH and Ld2 0.56 nH, each with a Q of about 12 at 24 GHz. The stage currents enter through the load coils and leave through the return pins, so vdd and vss carry the bias, enable and steering currents alone.

Model
-----

The model (``haavi.model``) cascades Lg, the wiring of the top cell on in, both stages as two-ports, the load coils with the wiring on ld1 and ld2, Cout and the wiring on out. It combines the stage noise two-ports by Friis over available gains, applies a cubic compression term to each stage's own input amplitude, and adds a first-order settling term for the bias lines. Four command benches run it at every corner: model (S21 and compression, high-gain state), model_noise (noise), model_settle (line settling) and model_low (S21, noise and compression in the low-gain state). Its S21 at 24 GHz agrees with the extracted macro within 0.010 dB in the high-gain state and 0.009 dB in the low-gain state (rows model_s21 and model_low_s21, at most 0.5 dB). In both states each stage's cubic is taken in place in the two-stage chain, because stage 2 compresses earlier behind stage 1 than behind a linear source of the same impedance. The high-gain cubics are fitted on the points within 1.5 dB of each stage's small-signal gain, and the low-gain cubics within 1 dB.

The model's figures before the gain step, with the extracted macro's beside them, are in the design review.

.. include:: figures.rst
