Haavi 24 GHz low-noise amplifier
================================

Haavi is a receive low-noise amplifier hard macro for 24 GHz radar and short-range radio on IHP SG13G2. Two identical npn13G2 fT-doubler cascode stages give about 25 dB of gain with a noise figure near 4 dB at the typical corner. A beta-helper mirror biases both stages from a 20 uA reference. An enable pin powers the macro down to under a microamp and wakes it within 66 ns. The macro has no trim, so every figure is untrimmed.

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

Unless another run is named, figures come from the whole ``make signoff`` run of both configurations on commit 8aceb55 (2026-12-23, signoff/core.toml and signoff/haavi.toml both SIGNOFF PASS), whose full table is at the end of this document. The corners are tt (2.4 V, 27 C), ss_cold (2.3 V, -40 C), ss_hot (2.3 V, 85 C), ff_hot (2.5 V, 85 C) and ff_cold (2.5 V, -40 C). Min and max are over these five corners. Mismatch spreads are over ten fixed-seed samples at tt.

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
     - 50 ohm RF output through the on-core 1 pF Cout.
   * - en
     - in
     - 1.2 V CMOS enable (1.08 to 1.32 V), high is active, 100 ps edges.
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

The input coil Lg (0.49 nH), the load coils Ld1 (0.40 nH) and Ld2 (0.60 nH), all with a Q of 12 at 24 GHz, and the return straps (6.0 pH and 0.065 ohm for each emitter return, 2.4 pH and 0.050 ohm for each cascode bypass return) are outside the core and belong to the integration.

Performance
-----------

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 12 10

   * - Figure
     - Limit
     - Min
     - tt
     - Max
     - Mismatch at tt
     - Mark
   * - S21 at 24 GHz (dB)
     - at least 13
     - 22.72
     - 24.83
     - 27.17
     - 23.17 to 25.88
     - extracted
   * - S11, 23 to 25 GHz, greatest (dB)
     - at most -9
     - -24.18
     - -23.80
     - -11.23
     -
     - extracted
   * - S22, 23 to 25 GHz, greatest (dB)
     - none
     - -10.05
     - -9.12
     - -7.54
     -
     - extracted
   * - Noise figure at 24 GHz (dB)
     - at most 6.0
     - 2.82
     - 3.96
     - 5.17
     -
     - extracted
   * - Rollett K, 1 to 60 GHz, least
     - above 1
     - 2.59
     - 3.00
     - 3.59
     -
     - extracted
   * - abs(delta), 1 to 60 GHz, greatest
     - below 1
     - 0.911
     - 0.922
     - 0.935
     -
     - extracted
   * - K of each stage two-port, least
     - above 1
     - 1.196
     - 1.196
     - 1.208
     -
     - extracted
   * - 1 dB band (GHz)
     - none
     - 21.01 to 26.82 (ss_hot)
     - 20.97 to 30.11
     - 19.68 to 34.23 (ff_cold)
     -
     - model
   * - 3 dB band (GHz)
     - none
     - 18.19 to 28.76 (ss_hot)
     - 17.49 to 32.25
     - 15.88 to 36.78 (ff_cold)
     -
     - model
   * - Input P1dB at 24 GHz (dBm)
     - at least -20 (stretch)
     - -25.10
     - -20.96
     - -14.55
     -
     - model
   * - Active supply current (mA)
     - at most 12 at tt
     -
     - 10.01
     -
     - 9.01 to 10.89
     - extracted
   * - Power-down supply current (uA)
     - at most 2 at ff_hot
     -
     -
     - 0.94
     -
     - extracted
   * - Wake-up (ns)
     - at most 200
     - 31.9
     - 44.9
     - 65.6
     -
     - extracted
   * - Bias lines within 1 mV after en (ns)
     - at most 200
     - 74.7
     - 93.5
     - 112.1
     - 91.5 to 95.1
     - extracted
   * - Greatest npn13G2 Vce at 2.5 V and 85 C (V)
     - at most 1.5
     - 1.361
     - 1.408
     - 1.437
     -
     - extracted
   * - Core area (um2)
     - reported
     -
     - 41,561
     -
     -
     - layout

The band edges are those of the model, which agree with the extracted macro's within 8 MHz at every corner (the model bench prints both). S22 has no limit. It is shallowest at ss_hot because the output stage's collector load is then highest.

The stretch rows are a noise figure of at most 5 dB at tt, met on the extracted core (3.96 dB), and an input P1dB of at least -20 dBm from the model, missed (-25.10 dBm at ss_cold, -20.96 dBm at tt). The compression record below measures the extracted macro itself.

S-parameters and stability
--------------------------

.. image:: plots/sparams.png

.. image:: plots/stability.png

Both plots are written by ``make plots`` from its own runs of the sparam bench on the extracted core (marked extracted). abs(delta) is greatest at 1 GHz, where both ports reflect almost fully through their DC blocks. The 24 GHz S-parameters of the extracted macro at each corner are available as Touchstone files from ``make touchstone`` (build/touchstone/haavi_CORNER.s2p, port 1 rfin, port 2 rfout, 1 to 60 GHz).

Noise
-----

.. image:: plots/nf.png

The noise figure is taken from .noise on the extracted macro with the 50 ohm source at 290 K. It rises with frequency across the band and is greatest at ss_hot. The model's Friis cascade of the stage noise two-ports gives the same figure at 24 GHz within 0.001 dB at every corner. Stage 1's devices carry nearly all of the output noise.

Power-down and wake-up
----------------------

In power-down (en low) the reference is opened, every mirror node is clamped and a 6.5 MOhm rhigh divider holds the cascode bias at 0.6 of vdd, so that no npn13G2 sees more than 1.5 V. The supply current counts the reference source. It is 0.94 uA at ff_hot, 2.5 V and 85 C, against a limit of 2 uA.

On a rising en the clamps are released within 1.41 ns, and a one-shot quick-charge pulse (54.7 to 91.6 ns over the corners) shorts the bias filter resistors so that the bias lines are charged before the pulse ends. The wake-up time is measured from en rising until the output of a -40 dBm tone stays within 1 dB of its settled amplitude. It is 44.9 ns at tt and 65.6 ns at the slowest corner (ss_hot). After off gaps of 20, 70 and 150 ns the one-shot has reset, and the wake at ss_hot is 49.8, 60.4 and 64.6 ns.

.. image:: plots/wake.png

The plot (``make plots``, extracted core) shows the output envelope against its settled value at tt and at ss_hot. The model's first-order wake term, the pulse plus the decay of each line's error to 1 mV with its own fitted time constant, gives 93.8 ns at tt against 93.5 ns from the line-settling bench.

Compression
-----------

.. image:: records/compression.png

``make compression`` sweeps a 24 GHz tone from -40 to -10 dBm into the extracted macro from a settled active start, at tt and ss_hot (doc/records/compression.csv). The measured input P1dB is -21.78 dBm at tt and -24.57 dBm at ss_hot (extracted). The model's cubic cascade gives -20.96 dBm at tt (model), 0.8 dB high, because its single-stage sweep does not see the source impedance that stage 1 presents to stage 2 nor stage 1's own compression. Neither figure meets the stretch row of -20 dBm.

Temperature
-----------

.. image:: records/temperature.png

``make temperature`` runs the extracted macro at tt and 2.4 V from -40 to 85 C in 5 C steps (doc/records/temperature.csv). S21 at 24 GHz falls from 27.05 dB at -40 C to 23.03 dB at 85 C, about 0.032 dB per C. The noise figure rises from 3.13 to 4.67 dB. S11 in the band stays below -16.1 dB and K above 2.75.

Layout
------

.. image:: core.png

The core (``make gds``, picture by ``make png``) is 41,561 um2: both stages are one 63.2 by 53.2 um cell placed twice in one orientation, with the input at the left and the output through Cout at the right, and the bias block (127.4 by 161.9 um) below a channel that carries vb1, vb2, vcas and vss to both stages. It is clean in DRC and LVS in signoff/core.toml. KLayout's density and antenna rules are not run. The enable block is not drawn.

Model
-----

The model (``haavi.model``, run by the model bench at every corner) cascades Lg, the core-level wiring on in, both stages as two-ports, the load coils with the wiring on ld1 and ld2, Cout and the wiring on out. It combines the stage noise two-ports by Friis over available gains, applies a cubic compression term to each stage's own input amplitude, and adds a first-order settling term for the bias lines. Its S21 at 24 GHz agrees with the extracted macro within 0.001 dB at every corner (row model_s21, at most 0.5 dB).

The model's figures at each corner, with the extracted macro's beside them, are in the design review.

.. include:: figures.rst
