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
     - ngspice on the flat extracted netlist of the drawn macro (``make extract``, the top cell with both stages, the bias and the enable) with the lumped coils and return models reattached, or on one extracted block in its own testbench.
   * - schematic
     - ngspice on the hand-written netlists with estimated wire loads.
   * - model
     - The Python model (``haavi.model``), built at the same corner from block simulations of the extracted stage, bias and enable.

Unless another run is named, figures come from the whole ``make signoff`` run of both configurations on commit 3bc2830 (2026-12-24, signoff/core.toml SIGNOFF PASS, signoff/haavi.toml SIGNOFF OPEN with the low-gain noise figure and compression rows listed in signoff/pending), whose full table is at the end of this document. The corners are tt (2.4 V, 27 C), ss_cold (2.3 V, -40 C), ss_hot (2.3 V, 85 C), ff_hot (2.5 V, 85 C) and ff_cold (2.5 V, -40 C). Min and max are over these five corners. Mismatch spreads are over ten fixed-seed samples at tt.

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
     - 18.02
     - 20.89
     - 24.04
     - 19.98 to 22.51
     - extracted
   * - S21 at 24 GHz (dB)
     - low
     -
     - 7.67
     - 9.94
     - 12.46
     -
     - extracted
   * - S21 step, high less low (dB)
     - both
     - 8 to 14
     - 9.27
     - 10.96
     - 11.90
     - 10.52 to 11.96
     - extracted
   * - S11, 23 to 25 GHz, greatest (dB)
     - high
     - at most -9 (-12 project)
     - -24.70
     - -24.70
     - -14.96
     -
     - extracted
   * - S11, 23 to 25 GHz, greatest (dB)
     - low
     - at most -9
     - -22.46
     - -20.82
     - -13.81
     -
     - extracted
   * - S22, 23 to 25 GHz, greatest (dB)
     - high
     - at most -10
     - -13.62
     - -12.18
     - -10.84
     -
     - extracted
   * - S22, 23 to 25 GHz, greatest (dB)
     - low
     - at most -10
     - -13.62
     - -12.19
     - -10.79
     -
     - extracted
   * - Noise figure at 24 GHz (dB)
     - high
     - at most 6.0
     - 2.88
     - 4.05
     - 5.30
     -
     - extracted
   * - Noise figure at 24 GHz (dB)
     - low
     - at most 8.0
     - 8.02
     - 9.51
     - 10.67
     -
     - extracted, missed
   * - Rollett K, 1 to 60 GHz, least
     - high
     - above 1
     - 5.08
     - 6.60
     - 8.58
     -
     - extracted
   * - Rollett K, 1 to 60 GHz, least
     - low
     - above 1
     - 9.49
     - 12.19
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
     - 17.74 to 27.06 (ss_hot)
     - 17.45 to 28.76
     - 16.29 to 30.34 (ff_cold)
     -
     - model
   * - 1 dB band (GHz)
     - low
     -
     - 18.62 to 27.23 (ss_hot)
     - 18.42 to 28.90
     - 17.23 to 30.75 (ff_cold)
     -
     - model
   * - Input P1dB at 24 GHz (dBm)
     - high
     - at least -20 (stretch)
     - -22.18
     - -18.13
     - -11.87
     -
     - model
   * - Input P1dB at 24 GHz (dBm)
     - low
     - at least -15
     - -17.23
     - -13.61
     - -9.18
     -
     - model, missed
   * - Active supply current (mA)
     - high
     - at most 12 at tt
     -
     - 10.01
     -
     - 9.55 to 11.16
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
     - 0.973
     -
     - extracted
   * - Wake-up (ns)
     - high
     - at most 200
     - 36.4
     - 48.2
     - 67.5
     -
     - extracted
   * - Wake-up (ns)
     - low
     - at most 200 at ss_hot
     -
     -
     - 70.9
     -
     - extracted
   * - Bias lines within 1 mV after en (ns)
     - high
     - at most 200
     - 74.2
     - 94.4
     - 110.9
     - 92.5 to 95.4
     - extracted
   * - Step time, lines within 1 mV after gstep (ns)
     - both
     - at most 100
     - 36.8
     - 48.5
     - 64.9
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
   * - Top cell area (um2)
     -
     - reported
     -
     - 63,483
     -
     -
     - layout

The band edges are those of the model, which agree with the extracted macro's within a few MHz at every corner (the model benches print both). The Vce limit and the reference cascode rows run at 2.5 V and 85 C at every process, which is why their min is taken there. In the low-gain state the largest Vce is still that of the bias's line 2 driver, so the two rows read the same.

The stretch rows are a noise figure of at most 5 dB at tt, met on the extracted macro (4.05 dB), and an input P1dB of at least -20 dBm from the model, met at every corner but ss_cold (-22.18 dBm, and -19.98 dBm at ss_hot). Two low-gain rows are missed and listed in signoff/pending: the noise figure, because the steered current's partition noise and stage 2 behind a stage 1 of about 0 dB add 4 to 6 dB, and the input P1dB at ss_cold and ss_hot, where stage 2's Q1 saturates at a small swing.

Gain step
---------

gstep is translated by a latch that draws no static current: the enable's supply current changes by at most 1.6 nA with gstep while active and by at most 0.14 nA in power-down (enable bench, extracted). From a gstep edge, gf and gs cross their midpoints within 3.3 to 7.8 ns over the corners (enable bench, extracted). The step time is taken from the gstep edge until stage 1's b1 and b2, vb1, vb2 and vcas all stay within 1 mV of their new values, on a tone-free deck at a 20 ps step. It is 64.9 ns at ss_hot and 36.8 ns at ff_cold with gstep rising, and at most 18.2 ns with gstep falling (extracted). Rising is the slower edge, because gs charges the 0.6 pF steering bypass from vcas and vcas recovers through the bias's 2.1 kohm cascode feed. With a -40 dBm tone at ss_hot the output is within 1 dB of its new amplitude 39.3 ns after gstep rises and 3.9 ns after it falls (extracted), and the gain steps from 17.72 to 8.53 dB.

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

In power-down (en low) the reference is opened, every mirror node is clamped and a 6.5 MOhm rhigh divider holds the cascode bias at 0.6 of vdd, so that no npn13G2 sees more than 1.5 V. The supply current counts the reference source. It is 0.973 uA at ff_hot, 2.5 V and 85 C, with gstep low or high, against a limit of 2 uA.

On a rising en the clamps are released within 1.58 ns (enable bench, extracted), and a one-shot quick-charge pulse (57.2 to 95.5 ns over the corners) shorts the bias filter resistors so that the bias lines are charged before the pulse ends. The wake-up time is measured from en rising until the output of a -40 dBm tone stays within 1 dB of its settled amplitude. It is 48.2 ns at tt and 67.5 ns at the slowest corner (ss_hot). After off gaps of 20, 70 and 150 ns the one-shot has reset, and the wake at ss_hot is 51.1, 62.2 and 66.5 ns. With gstep held high through power-down and the wake, the macro comes up in the low-gain state within 70.9 ns at ss_hot. The tone decks run at a 5 ps largest step, which against 4 ps moved the wake by 0.13 ns at most.

.. image:: plots/wake.png

The plot (``make plots``, extracted macro) shows the output envelope against its settled value at tt and at ss_hot. The model's first-order wake term, the pulse plus the decay of each line's error to 1 mV with its own fitted time constant, gives 94.9 ns at tt against 94.4 ns from the line-settling bench.

Compression
-----------

.. image:: records/compression.png

``make compression`` swept a 24 GHz tone into the extracted core, before the whole macro was drawn, from a settled active start, at tt and ss_hot, from -40 to -10 dBm in the high-gain state and to -4 dBm in the low-gain state (doc/records/compression.csv). The measured input P1dB is -20.00 dBm at tt and -21.91 dBm at ss_hot in the high-gain state, and -13.36 dBm at tt and -16.37 dBm at ss_hot in the low-gain state (extracted core). The record was not run again on the drawn macro. On the drawn macro the model gives -18.13 dBm (high-gain, 1.9 dB above the record, because its single-stage sweep does not see stage 1 ahead of stage 2) and -13.61 dBm (low-gain, 0.25 dB under the record, with each stage's cubic taken in place in the chain) at tt.

Temperature
-----------

.. image:: records/temperature.png

``make temperature`` ran the extracted core, before the whole macro was drawn, in the high-gain state at tt and 2.4 V from -40 to 85 C in 5 C steps (doc/records/temperature.csv). S21 at 24 GHz falls from 23.53 dB at -40 C to 18.81 dB at 85 C, about 0.038 dB per C. The noise figure rises from 3.16 to 4.82 dB. S11 in the band stays below -17.3 dB and K above 5.4.

Layout
------

.. image:: top.png

The macro (``make gds``, picture by ``make png``) is 192.5 by 329.8 um, 63,483 um2. Both stages are one 72.0 by 95.6 um cell placed twice in one orientation at the top, with the input at the left and the output through Cout at the right. The bias block (127.4 by 161.9 um) sits below a channel that carries vb1, vb2, vcas, vss, vdd, gs and gf to the stages, and the enable block (86.2 by 28.0 um) below the bias, far from the RF path, with its one-shot at its right end. In each stage a ptap1 stands in every gap between the npn13G2 columns, so that every point of each emitter is within 7.2 um of a tap. Every drawn cell is clean in the kit's DRC deck and matched in LVS in signoff/core.toml, whose LEF check passes on the top cell. The kit's antenna deck finds no violation on the top cell (``make antenna``).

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
     - 2.48
     - 0.72
     - 1.85
     - 2.57
     - 4.79
     - 4.85
     - 18.92
     - 14.60
     - 1.54

The LEF abstract (``make lef``, build/lef/top.lef, macro top, class BLOCK) gives each pin on its own metal and the rest of every metal layer as obstruction. Places are from the macro's lower-left corner.

.. list-table::
   :header-rows: 1
   :widths: 14 40 14 32

   * - Pin
     - Place
     - Metal
     - Connects to
   * - in
     - left edge, y 264.2 to 268.2 um
     - TopMetal1
     - the input coil from rfin
   * - out
     - right edge, y 257.2 to 275.2 um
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
     - pads of 7.1 by 8 um from x 34.7 and 116.7 um, y 234.2 um
     - TopMetal2
     - ground, from the chip's TopMetal2 ground plane above them
   * - en, gstep, iref
     - bottom edge, x 44.2, 48.2 and 72.2 um, 1 um wide
     - Metal3
     - the logic inputs and the 20 uA reference
   * - vss, vdd
     - bottom edge, x 5.8 to 9.8 um and 165.8 to 169.8 um
     - Metal5
     - the supply

The emitter returns rtn1 and rtn2 do not reach the edge. Each stage's emitter strap ends above the routing channel, and a strap to the nearest edge would add 20 pH or more in Q2's emitter, which takes the stage K below 1. The ld1 and ld2 pins sit at the end of 63.6 um TopMetal2 leads (40 pH each) and the in pin at the end of an 11.7 um TopMetal1 lead (5 pH), estimated as the straps are (cells/returns.sp). The coil values of the figures count from the core's nodes, so the coils attached at the pins are Lg 0.485 nH, Ld1 0.36 nH and Ld2 0.56 nH, each with a Q of about 12 at 24 GHz. The stage currents enter through the load coils and leave through the return pins, so vdd and vss carry the bias, enable and steering currents alone.

Model
-----

The model (``haavi.model``) cascades Lg, the wiring of the top cell on in, both stages as two-ports, the load coils with the wiring on ld1 and ld2, Cout and the wiring on out. It combines the stage noise two-ports by Friis over available gains, applies a cubic compression term to each stage's own input amplitude, and adds a first-order settling term for the bias lines. Four command benches run it at every corner: model (S21 and compression, high-gain state), model_noise (noise), model_settle (line settling) and model_low (S21, noise and compression in the low-gain state). Its S21 at 24 GHz agrees with the extracted macro within 0.010 dB in the high-gain state and 0.008 dB in the low-gain state (rows model_s21 and model_low_s21, at most 0.5 dB). In the low-gain state each stage's cubic is taken in place in the two-stage chain and fitted within 1 dB of its own compression, because stage 2 compresses earlier behind stage 1 than behind a linear source of the same impedance. The high-gain model takes its cubic from one stage driven alone, as before the gain step.

The model's figures before the gain step, with the extracted macro's beside them, are in the design review.

.. include:: figures.rst
