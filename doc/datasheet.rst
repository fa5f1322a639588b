Haavi 24 GHz low-noise amplifier
================================

Haavi is a receive low-noise amplifier hard macro for 24 GHz radar and short-range radio on IHP SG13G2. Two identical npn13G2 fT-doubler cascode stages give about 21 dB of gain with a noise figure near 4 dB at the typical corner. A gstep pin selects a low-gain state about 11 dB lower for strong signals. A beta-helper mirror biases both stages from a 20 uA reference. An enable pin powers the macro down to under a microamp and wakes it within 68 ns. The macro has no trim, so every figure is untrimmed.

Every figure below is marked with what produced it:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Mark
     - Meaning
   * - extracted
     - ngspice on the flat extracted netlist of the drawn core (``make extract``) with the lumped coils and return models reattached. The enable block is not drawn and stays a schematic in these decks.
   * - schematic
     - ngspice on the hand-written netlists with estimated wire loads.
   * - model
     - The Python model (``haavi.model``), built at the same corner from block simulations of the extracted stage and bias.

Unless another run is named, figures come from the whole ``make signoff`` run of both configurations on commit 6df8abc (2026-12-24, signoff/core.toml SIGNOFF PASS, signoff/haavi.toml SIGNOFF OPEN with the low-gain noise figure and compression rows and one fault entry listed in signoff/pending), whose full table is at the end of this document. The corners are tt (2.4 V, 27 C), ss_cold (2.3 V, -40 C), ss_hot (2.3 V, 85 C), ff_hot (2.5 V, 85 C) and ff_cold (2.5 V, -40 C). Min and max are over these five corners. Mismatch spreads are over ten fixed-seed samples at tt.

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
     - 1.2 V CMOS enable (1.08 to 1.32 V), high is active, 100 ps edges.
   * - gstep
     - in
     - 1.2 V CMOS gain step (1.08 to 1.32 V), high selects the low-gain state, 100 ps edges. It may change while the macro is active or in power-down, and it draws no static current in either state.
   * - iref
     - in
     - 20 uA reference current into the macro. It is opened by a series switch in power-down.
   * - vdd
     - supply
     - 2.3 to 2.5 V.
   * - vss
     - supply
     - Ground, and the return of both stages through their straps.

The reference must come from a source that stops at vdd, for example a pmos mirror from vdd, because the series switch opens iref in power-down and a source with more compliance would pull iref above the supply. The testbenches feed iref from vdd through a 20 uA source whose current falls to zero within about 0.2 V of vdd, and the supply figures count its current.

The input coil Lg (0.49 nH), the load coils Ld1 (0.40 nH) and Ld2 (0.60 nH), all with a Q of 12 at 24 GHz, and the return straps (6.0 pH and 0.065 ohm for each emitter return, 2.6 pH and 0.033 ohm for each cascode and steering bypass return) are outside the core and belong to the integration.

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
     - Low-gain state. Stage 1's steering pair takes 53 to 65 percent of its current at the cascode emitter to vdd, and its switched feedback branch holds the input match.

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
     - 18.10
     - 20.94
     - 24.08
     - 19.64 to 22.40
     - extracted
   * - S21 at 24 GHz (dB)
     - low
     -
     - 7.70
     - 9.96
     - 12.50
     -
     - extracted
   * - S21 step, high less low (dB)
     - both
     - 8 to 14
     - 9.29
     - 10.97
     - 11.92
     - 10.29 to 11.97
     - extracted
   * - S11, 23 to 25 GHz, greatest (dB)
     - high
     - at most -9 (-12 project)
     - -25.21
     - -25.21
     - -15.88
     -
     - extracted
   * - S11, 23 to 25 GHz, greatest (dB)
     - low
     - at most -9
     - -23.43
     - -21.74
     - -14.56
     -
     - extracted
   * - S22, 23 to 25 GHz, greatest (dB)
     - high
     - at most -10
     - -14.25
     - -12.59
     - -11.17
     -
     - extracted
   * - S22, 23 to 25 GHz, greatest (dB)
     - low
     - at most -10
     - -14.26
     - -12.61
     - -11.12
     -
     - extracted
   * - Noise figure at 24 GHz (dB)
     - high
     - at most 6.0
     - 2.87
     - 4.04
     - 5.28
     -
     - extracted
   * - Noise figure at 24 GHz (dB)
     - low
     - at most 8.0
     - 8.01
     - 9.49
     - 10.66
     -
     - extracted, missed
   * - Rollett K, 1 to 60 GHz, least
     - high
     - above 1
     - 5.06
     - 6.57
     - 8.55
     -
     - extracted
   * - Rollett K, 1 to 60 GHz, least
     - low
     - above 1
     - 9.46
     - 12.17
     - 14.58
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
     - 0.916
     - 0.930
     - 0.945
     -
     - extracted
   * - K of each stage two-port, least
     - both
     - above 1
     - 1.330
     - 1.427
     - 1.535
     -
     - extracted
   * - 1 dB band (GHz)
     - high
     -
     - 18.15 to 27.47 (ss_hot)
     - 17.76 to 29.29
     - 16.54 to 30.84 (ff_cold)
     -
     - model
   * - 1 dB band (GHz)
     - low
     -
     - 19.03 to 27.68 (ss_hot)
     - 18.74 to 29.49
     - 17.49 to 31.39 (ff_cold)
     -
     - model
   * - Input P1dB at 24 GHz (dBm)
     - high
     - at least -20 (stretch)
     - -22.19
     - -18.13
     - -11.87
     -
     - model
   * - Input P1dB at 24 GHz (dBm)
     - low
     - at least -15
     - -17.21
     - -13.59
     - -9.17
     -
     - model, missed
   * - Active supply current (mA)
     - high
     - at most 12 at tt
     -
     - 10.01
     -
     - 9.31 to 11.30
     - extracted
   * - Active supply current (mA)
     - low
     - at most 12 at tt
     -
     - 10.02
     -
     -
     - extracted
   * - Power-down supply current (uA)
     - either gstep
     - at most 2 at ff_hot
     -
     -
     - 0.977
     -
     - extracted
   * - Wake-up (ns)
     - high
     - at most 200
     - 36.4
     - 48.1
     - 67.2
     -
     - extracted
   * - Wake-up (ns)
     - low
     - at most 200 at ss_hot
     -
     -
     - 70.5
     -
     - extracted
   * - Bias lines within 1 mV after en (ns)
     - high
     - at most 200
     - 74.6
     - 93.2
     - 111.9
     - 91.4 to 94.0
     - extracted
   * - Step time, lines within 1 mV after gstep (ns)
     - both
     - at most 100
     - 34.7
     - 45.6
     - 60.8
     -
     - extracted
   * - Greatest npn13G2 Vce at 2.5 V and 85 C (V)
     - high
     - at most 1.5
     - 1.361
     - 1.408
     - 1.437
     -
     - extracted
   * - Greatest npn13G2 Vce at 2.5 V and 85 C (V)
     - low
     - at most 1.5
     - 1.361
     - 1.408
     - 1.437
     -
     - extracted
   * - Core area (um2)
     -
     - reported
     -
     - 53,492
     -
     -
     - layout

The band edges are those of the model, which agree with the extracted macro's within a few MHz at every corner (the model benches print both). The Vce limit and the reference cascode rows run at 2.5 V and 85 C at every process, which is why their min is taken there. In the low-gain state the largest Vce is still that of the bias's line 2 driver, so the two rows read the same.

The stretch rows are a noise figure of at most 5 dB at tt, met on the extracted core (4.04 dB), and an input P1dB of at least -20 dBm from the model, met at tt (-18.13 dBm) and missed at ss_cold (-22.19 dBm) and ss_hot (-20.02 dBm). Two low-gain rows are missed and listed in signoff/pending: the noise figure, because the steered current's partition noise and stage 2 behind a stage 1 of about 0 dB add 4 to 6 dB, and the input P1dB at ss_cold and ss_hot, where stage 2's Q1 saturates at a small swing.

Gain step
---------

gstep is translated by a latch that draws no static current: the enable's supply current changes by at most 1.5 nA with gstep while active and by at most 0.1 nA in power-down (enable bench, schematic). From a gstep edge, gf and gs cross their midpoints within 2.9 to 6.7 ns over the corners (enable bench, schematic). The step time is taken from the gstep edge until stage 1's b1 and b2, vb1, vb2 and vcas all stay within 1 mV of their new values, on a tone-free deck at a 20 ps step. It is 60.8 ns at ss_hot and 34.7 ns at ff_cold with gstep rising, and at most 15.5 ns with gstep falling (extracted). Rising is the slower edge, because gs charges the 0.6 pF steering bypass from vcas and vcas recovers through the bias's 2.1 kohm cascode feed. With a -40 dBm tone at ss_hot the output is within 1 dB of its new amplitude 35.6 ns after gstep rises and 2.7 ns after it falls (extracted), and the gain steps from 17.88 to 8.67 dB.

S-parameters and stability
--------------------------

.. image:: plots/sparams.png

.. image:: plots/sparams_low.png

.. image:: plots/stability.png

The plots are written by ``make plots`` from its own runs of the sparam and sparam_low benches on the extracted core (marked extracted), the second in the low-gain state. The stability plot is that of the high-gain state, whose K is the lower of the two. abs(delta) is greatest at 1 GHz, where both ports reflect almost fully through their DC blocks. The S-parameters of the extracted macro at each corner are available as Touchstone files from ``make touchstone`` (build/touchstone/haavi_CORNER.s2p, port 1 rfin, port 2 rfout, 1 to 60 GHz, high-gain state).

Noise
-----

.. image:: plots/nf.png

The noise figure is taken from .noise on the extracted macro with the 50 ohm source at 290 K. It rises with frequency across the band and is greatest at ss_hot. The model's Friis cascade of the stage noise two-ports gives the same figure at 24 GHz within 0.003 dB at every corner in the high-gain state and within 0.002 dB in the low-gain state. Stage 1's devices carry nearly all of the output noise in the high-gain state. In the low-gain state the largest share is the partition noise of stage 1's cascode, whose current the steering pair divides at random.

Power-down and wake-up
----------------------

In power-down (en low) the reference is opened, every mirror node is clamped and a 6.5 MOhm rhigh divider holds the cascode bias at 0.6 of vdd, so that no npn13G2 sees more than 1.5 V. The supply current counts the reference source. It is 0.977 uA at ff_hot, 2.5 V and 85 C, with gstep low or high, against a limit of 2 uA.

On a rising en the clamps are released within 1.44 ns, and a one-shot quick-charge pulse (54.7 to 91.6 ns over the corners) shorts the bias filter resistors so that the bias lines are charged before the pulse ends. The wake-up time is measured from en rising until the output of a -40 dBm tone stays within 1 dB of its settled amplitude. It is 48.1 ns at tt and 67.2 ns at the slowest corner (ss_hot). After off gaps of 20, 70 and 150 ns the one-shot has reset, and the wake at ss_hot is 51.1, 62.0 and 66.2 ns. With gstep held high through power-down and the wake, the macro comes up in the low-gain state within 70.5 ns at ss_hot. The tone decks run at a 5 ps largest step, which against 4 ps moved the wake by 0.13 ns at most.

.. image:: plots/wake.png

The plot (``make plots``, extracted core) shows the output envelope against its settled value at tt and at ss_hot. The model's first-order wake term, the pulse plus the decay of each line's error to 1 mV with its own fitted time constant, gives 93.6 ns at tt against 93.2 ns from the line-settling bench.

Compression
-----------

.. image:: records/compression.png

``make compression`` sweeps a 24 GHz tone into the extracted macro from a settled active start, at tt and ss_hot, from -40 to -10 dBm in the high-gain state and to -4 dBm in the low-gain state (doc/records/compression.csv). The measured input P1dB is -20.00 dBm at tt and -21.91 dBm at ss_hot in the high-gain state, and -13.36 dBm at tt and -16.37 dBm at ss_hot in the low-gain state (extracted). The model gives -18.13 dBm (high-gain, 1.9 dB high, because its single-stage sweep does not see stage 1 ahead of stage 2) and -13.59 dBm (low-gain, 0.2 dB low, with each stage's cubic taken in place in the chain) at tt.

Temperature
-----------

.. image:: records/temperature.png

``make temperature`` runs the extracted macro in the high-gain state at tt and 2.4 V from -40 to 85 C in 5 C steps (doc/records/temperature.csv). S21 at 24 GHz falls from 23.53 dB at -40 C to 18.81 dB at 85 C, about 0.038 dB per C. The noise figure rises from 3.16 to 4.82 dB. S11 in the band stays below -17.3 dB and K above 5.4.

Layout
------

.. image:: core.png

The core (``make gds``, picture by ``make png``) is 53,492 um2: both stages are one 72.0 by 95.6 um cell placed twice in one orientation, with the input at the left and the output through Cout at the right, and the bias block (127.4 by 161.9 um) below a channel that carries vb1, vb2, vcas, vss, vdd, gs and gf to the stages. In each stage the steering pair sits in one row with Q1 and Q3, and a ptap1 stands in every gap between the npn13G2 columns, so that every point of each emitter is within 7.2 um of a tap. The cascode and steering bypass return leaves each stage at the top edge of the core. The core is clean in DRC and LVS in signoff/core.toml. KLayout's density and antenna rules are not run. The enable block is not drawn.

Model
-----

The model (``haavi.model``) cascades Lg, the core-level wiring on in, both stages as two-ports, the load coils with the wiring on ld1 and ld2, Cout and the wiring on out. It combines the stage noise two-ports by Friis over available gains, applies a cubic compression term to each stage's own input amplitude, and adds a first-order settling term for the bias lines. Three command benches run it at every corner: model (S21 and compression, high-gain state), model_noise (noise and line settling) and model_low (S21, noise and compression in the low-gain state). Its S21 at 24 GHz agrees with the extracted macro within 0.004 dB in the high-gain state and 0.001 dB in the low-gain state (rows model_s21 and model_low_s21, at most 0.5 dB). In the low-gain state each stage's cubic is taken in place in the two-stage chain and fitted within 1 dB of its own compression, because stage 2 compresses earlier behind stage 1 than behind a linear source of the same impedance. The high-gain model takes its cubic from one stage driven alone, as before the gain step.

The model's figures before the gain step, with the extracted macro's beside them, are in the design review.

.. include:: figures.rst
