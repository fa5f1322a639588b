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

Unless another run is named, figures come from RUN_NAME. The corners are tt (2.4 V, 27 C), ss_cold (2.3 V, -40 C), ss_hot (2.3 V, 85 C), ff_hot (2.5 V, 85 C) and ff_cold (2.5 V, -40 C). Min and max are over these five corners. Mismatch spreads are over ten fixed-seed samples at tt.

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
