Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. Each finding below was worked as a concrete failing case by hand calculation. The table keeps the case, its severity, the fix and the bench and figure that cover it. Figures quoted here are schematic figures from the ``signoff run signoff/haavi.toml`` that the README's results come from, unless another run is named.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 32 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ff, 2.5 V, 85 C, en low. With its mirrored current gone, vcas rises to vdd (Q1 and Q2 near 2.4 V) or falls to vss (Q3 at 2.5 V).
     - blocks sign-off
     - In power-down a switched rhigh divider of about 6.5 MOhm holds vcas at 0.6 of vdd, the helper collector feeds open and are clamped, and the active cascode bias is cut off. The limit is held in both states.
     - dcop ``vce_max_v``, the worse of the active and the power-down state (at most 1.44 V, the line 2 driver at ff), and ``vce_max_powerdown_gmin_1e-15_v``
   * - 2
     - ff_hot, active. Beta near 1700 and the avalanche term reverse the base currents, so a line that only sources loses control.
     - blocks sign-off
     - Each helper and line driver emitter bleeds to vss (30 uA on line 1, 95 uA on line 2), so every line sinks as well as sources. The helper collector drops are sized at bcs.
     - dcop base currents (``ib`` lines) at ff, and bias_loop ``phase_margin_deg`` at ff_hot and ff_cold
   * - 3
     - tt and ss_cold. A 2 percent settling criterion on vb2 halves or doubles Q2's current.
     - risks wake, hides a fault
     - The criterion is 1 dB on the tone, and each line should be within about 1 mV at the end of the quick-charge pulse. The filter constant is 34 and 35 ns, so that without the pulse the lines would need well over 200 ns.
     - wake ``wake_ns``, and settle ``settle_ns``, ``vb1_error_mv`` and ``vb2_error_mv`` (row line_settle at five corners, line_settle_mismatch over ten samples at tt). The planted one-shot fault (one_shot_rc_tenth) must fail line_settle.
   * - 4
     - ss_cold on wake. Shorting the filter resistor puts the bypass capacitor inside the helper loop, which is then unchecked and starved.
     - risks wake
     - The filter sits at the base of a separate line driver, outside the loop. During the pulse a pmos switch of about 2 k across the filter resistor puts the bypass capacitor on the reference collector, where it is charged by the 200 or 250 uA mirror output and damped by the switch. A Miller capacitor from the reference base to the reference collector compensates the loop, and the bench checks both states.
     - bias_loop ``phase_margin_deg``, least of both loops and both states (60.5 to 64.7 deg)
   * - 5
     - ff_hot after the vdd ramp. Only iref was clamped, so a relaxing pmos gate or a leaking reference collector is multiplied into the lines.
     - risks idd_off
     - In power-down the pmos mirror gates go to vdd and iref, the reference collectors, the helper collectors and the reference cascode base to vss.
     - supply ``idd_off_ua``, the worse of the operating point and the end of the transient that follows the vdd ramp, from a run that a failed operating point voids (0.90 uA at ff_hot)
   * - 6
     - The extracted rows would see only the stage and bias layouts, and capacitance-only extraction misses the return inductance.
     - blocks sign-off
     - Closed. Every macro deck includes the flat extracted core of ``make extract``, and the stage and bias benches take the extracted stage and bias. Each emitter return and each cascode bypass return leaves the core on its own strap and port, modelled from its drawn size (6.0 pH and 0.065 ohm, 2.4 pH and 0.050 ohm).
     - every locked row on the extracted core at five corners and over mismatch (README results), and one run with every return inductance doubled (below)
   * - 7
     - A matched feedback stage adds 0.26 to 0.30 to F, so the macro could reach 6.0 to 6.7 dB at ss_hot.
     - risks nf
     - Q1 at 2 mA and Q2 at 2.5 mA, each an npn13G2 of Nx = 10. The stage noise runs below chose the feedback match.
     - noise ``nf_24g_db`` with each device's share printed (3.64 dB at tt, 4.70 dB at ss_hot)
   * - 8
     - Base currents across the filter and feed resistors move Q2's current from 0.45 to 1.63 times nominal over beta.
     - risks s21, function, model_s21
     - The filter resistor carries only the line driver's base current, and the loop helper has the same resistor in its base. The reference base is fed through a twin of the stage feeds (10 units), and the stage benches bias through lines that carry both stages.
     - dcop ``stage1_q2_ratio`` and the like, Ic over N Iref at 2.5 V and 85 C (0.92 at ss to 1.01 at ff), stages ``k_min``. A bias deck at the five corners outside CI gave Ic(Q2) from 8.0 percent low (ss_hot) to 5.9 percent high (ff_cold). The model's stage decks bias both stages through one set of lines, and model_s21 holds within 0.001 dB.
   * - 9
     - 85 C. A low-density reference cannot mirror into Q2 without a fourteenth of the density in Q2 too.
     - blocks sign-off
     - Reference units of Nx = 1 at stage density (the ratio is set by the emitter count, 20 against 1), each with its own cascode on vcas so that it sees the stage's Vce, and helpers and line drivers of Nx = 10 at low density.
     - dcop ``ib`` lines (reference Vce at most 1.34 V, helper and driver Vce at most 1.44 V, both at ff) and the Ic ratios
   * - 10
     - ff_hot, en low. Clamping iref to vss keeps 20 uA flowing, which the bench did not count.
     - risks idd_off
     - A series switch (nmos and pmos in parallel) opens iref, and every bench feeds iref from vdd through a compliant 20 uA source, whose current the supply figures include.
     - supply ``idd_off_ua`` at ff_hot
   * - 11
     - A matched feedback stage has K of at most about 1.15, against a budget of 1.5.
     - budget
     - The budget is K above 1 for each stage. The cascode base bypass returns to vss and an RC snubber loads each stage output, which hold the stage K at 1.29 or more.
     - stages ``k_min`` (1.29 to 1.43)

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - #
     - Case
     - Fix
     - Covered by
   * - 1
     - After a short off gap the one-shot capacitor has not recovered through its own resistor, so the next quick-charge pulse is short or missing while the lines have discharged.
     - An 8 um nmos empties the one-shot capacitor within 2.5 to 5.2 ns of en falling.
     - enable ``pulse_gap20_ns``, ``pulse_gap70_ns``, ``pulse_gap150_ns``, and the rows wake_gap20, wake_gap70 and wake_gap150 of the project's configuration
   * - 2
     - Slow devices at -40 C with en at 1.08 V and vdd at 2.5 V, where a translator fed from vdd can stay off.
     - The input nmos is sized for that crossing against a weak pmos pull-up. A DC sweep there switches at en = 0.80 V.
     - row enable_clamp_crossing (enable ``clamp_ns`` at ss_cold and 2.5 V, 1.03 ns)
   * - 3
     - In power-down at 2.5 V and 85 C a 1.6 V vcas can put more than 1.5 V across Q1 and Q2, hidden by the default gmin.
     - The divider taps 0.6 of vdd (1.5 V at 2.5 V). A tap near 1.3 V was tried and leaves x too low at ff_cold, where Q3 then sees 1.58 V.
     - dcop ``vce_max_powerdown_v`` and ``vce_max_powerdown_gmin_1e-15_v`` (1.33 V and 1.34 V at ff)

Port changes
------------

.. list-table::
   :header-rows: 1

   * - Block
     - Change
     - Reason
   * - stage, core
     - The emitter return ``gnd`` is named ``rtn`` (``rtn1``, ``rtn2`` in the core).
     - ngspice treats a node called gnd as ground in every subcircuit, which shorted the return model.
   * - bias
     - ``vb1s`` and ``vb2s`` added, the tops of the reference base twin chains, joined to ``vb1r`` and ``vb2r`` in the core. ``vb1r`` and ``vb2r`` are now the loop helpers' emitters, and ``vb1`` and ``vb2`` the line drivers' emitters.
     - Each helper loop can then be broken at a port by Tian's method, on a drawn and extracted block too.
   * - bias, enable, core
     - ``pdb`` and ``qc`` added.
     - The bias needs the complement of pd for its pmos clamps, and the quick-charge pulse for its own switches across the filter resistors.
   * - enable
     - ``vb1r``, ``vb1``, ``vb2r`` and ``vb2`` removed.
     - The quick-charge switches moved into the bias, next to the filter resistors that they short (see the note on the wake-up attempts).

Stage noise and the match mechanism
-----------------------------------

The stage was first tried with the resistive Q1 emitter load alone (74 ohm). Its input then shows a real part of about 8 ohm at 24 GHz, which an L-match of series Lg and a shunt cap_cmim on the stage side cannot raise to 50 ohm, and its K falls below 1 above 30 GHz. The shunt feedback (840 ohm rppd and a 0.22 pF cap_cmim from the cascode collector to Q1's base) gives a real part near 80 ohm, which the L-match (Lg of 0.47 nH and a 30 fF shunt cap_cmim) brings to 50 ohm, so the feedback match was chosen.

The noise bench runs .noise on the whole macro and prints each device's share of the output noise at 24 GHz. Stage 1's devices carry nearly all of it:

.. list-table::
   :header-rows: 1

   * - Device
     - tt (NF 3.64 dB)
     - ss_hot (NF 4.70 dB)
   * - stage 1 Q1
     - 30.5 %
     - 33.7 %
   * - stage 1 Q2
     - 25.8 %
     - 25.9 %
   * - stage 1 feedback rppd
     - 19.0 %
     - 14.2 %
   * - input coil Lg
     - 9.3 %
     - 7.5 %
   * - stage 1 Q3
     - 5.1 %
     - 7.7 %
   * - stage 1 Q1 base feed
     - 2.3 %
     - 1.7 %
   * - stage 2 Q1
     - 1.7 %
     - 2.2 %

The shares are of the output noise without the source's own noise. The poly resistors do make thermal noise in these runs (the feedback rppd is the third largest source).

Review of the first circuit
---------------------------

Figures are extracted figures from ``signoff run signoff/haavi.toml`` on the drawn core, as in the README, unless a run outside CI is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - Fix or decision
     - Covered by
   * - R1
     - Reference cascodes at 0.07 to 0.43 V of Vce at 2.5 V and 85 C.
     - The reference cascode base (vcr) hangs from vdd through a 64 k rppd carrying a 10 uA mirror unit, about 0.3 V below vcas. A first form hung from vcas latched the bias with both lines high at ss_hot (see the note on the latch).
     - rows ref_cascode_vce and ref_cascode_vce_hot (least 0.33 V, ff_hot), dcop ``ref_offset_max_v`` (at most 0.32 V, ss_hot), bias_loop at the corners and crossings
   * - R2
     - Input P1dB near -21 dBm at tt against the stretch row of -20 dBm.
     - No change made. Runs on the schematic outside CI (``make compression``, one change each in a scratch copy) gave at tt and ss_hot: unchanged -21.3 and -23.8 dBm; Q1 current up 25 percent -19.9 and -23.4 dBm at 10.9 mA; shunt feedback near 600 ohm -19.2 and -21.9 dBm (S21 22.1 dB); near 400 ohm -16.9 and -19.7 dBm, but S11 of -9.06 dB at ff_cold and NF of 5.72 dB at ss_hot; follower capacitor 0.2 pF -21.0 and -23.0 dBm; snubber near 200 ohm -21.2 and -23.3 dBm. Stage 2's follower runs out of emitter swing first. No single change reaches -20 dBm at both corners with the match and noise held. On the extracted core at tt the same deck gives -21.8 dBm (one run outside CI).
     - stretch row ip1db (model, -25.1 dBm at ss_cold to -14.6 dBm at ff_hot, missed), and the compression record on the extracted macro (measured -21.78 dBm at tt and -24.57 dBm at ss_hot, the model 0.8 and 1.1 dB above)
   * - R3
     - The wake had no mismatch run.
     - A tone-free line-settling bench prints the time for vb1 and vb2 to stay within 1 mV and the error at the end of the pulse.
     - rows line_settle (74.7 to 112.1 ns) and line_settle_mismatch (91.5 to 95.1 ns over ten samples at tt); the one-shot fault is caught by line_settle
   * - R4
     - CI took 132 CPU-minutes, 85 percent in the wake decks.
     - Wake decks at a 4 ps largest step (2 against 4 ps on the schematic: tt 42.40 against 42.57 ns and 24.47 against 24.51 dB, ff_cold 29.34 against 29.40 ns and 26.67 against 26.71 dB, half the CPU time), each stopping 230 ns after its last en edge. The supply deck ramps vdd at a 1 ns step and wakes in a second 300 ns transient (105 to 18 CPU seconds at tt on the schematic). The one-shot fault reruns the settling row. The gap wakes run at ss_hot, their slowest corner.
     - the clean-clone ``.ci/run`` with the extracted core: 519 s wall and 50.4 CPU-minutes on 8 cores, and 854 s and 76.7 CPU-minutes once the model bench and its fault were added (commit 84a6e08), against 90 allowed
   * - R5
     - abs(delta) peaks at 1 GHz, the thinnest stability margin.
     - None needed. sparam prints ``delta_at_f_ghz``, still 1 GHz on the extracted core, with 0.935 at ff_cold.
     - row delta
   * - R6
     - A listed core hides the stage and bias layouts.
     - The listed cells stay stage, bias and enable, stage and bias with the core's GDS as their layout. The macro decks include the flat extracted core. cells.spice in the stages and bias_loop run folders shows the extracted stage and bias, and run.sp in every macro run folder the extracted core (239 devices, 1650 wiring capacitors).
     - signoff run folders
   * - R7
     - The cascode bypass return loses its inductance in extraction.
     - xccas returns on its own Metal5 strap to its own port (rtnc), modelled like rtn from its drawn size.
     - stage_k (at least 1.196 at the corners), and the doubled-inductance run below
   * - R8
     - The stage bench carried its own copies of the coils and Cout.
     - The coil values and Cout are defined once in cells/match.sp, and the return models in cells/returns.sp, both included by the macro, the stage benches and the model's decks. The model reads the capacitance on in, ld1, ld2 and out from the extracted core and subtracts what the extracted stage already holds on its ports: 0 fF on in, 0.74 fF on ld1, 3.40 fF on ld2, 9.54 fF on out, and 2.56 fF from ld2 to out across Cout.
     - model ``wiring_*_ff``, and row model_s21 (at most 0.001 dB at the five corners)
   * - R9
     - Merging the off-gap wakes saves nothing.
     - Each wake deck stops 230 ns after its edge.
     - wake decks

The coils were retuned once on the extracted core at tt, from Lg 0.47 nH, Ld1 0.60 nH and Ld2 0.60 nH to 0.49, 0.40 and 0.60 nH, because the wiring capacitance on the stage output and on b1 took S11 to -6.1 dB at ss_hot (see the note on the extracted input match).

Doubled return inductance
-------------------------

One run outside CI on the extracted core (sparam, stages and noise at the five corners) with every return inductance doubled (12.1 pH for rtn, 4.8 pH for rtnc) gave S21 of 22.56 dB or more (0.2 to 0.3 dB less), S11 of -11.8 dB or better, K of 2.82 or more, abs(delta) of 0.935 or less, stage K of 1.247 or more (higher than with the drawn values) and NF of 5.14 dB or less. Every row holds.

Crossings
---------

Each block's shortest bench ran once outside CI at the crossings of benches/crossings.toml (``make crossings``): slow at -40 C and at 85 C with 2.5 V, fast at 85 C and at -40 C with 2.3 V, and slow devices with fast passives and the HBT at wcs (2.3 V, -40 C) and the reverse (2.5 V, 85 C). On the schematic the first form of the vcr shift found no loop gain in bias_loop at ss, 85 C and 2.5 V (and at ss_hot), which led to the fix of R1. On the extracted core with the present bias every row holds at every crossing. The least margins were S21 22.74 dB, S11 -11.9 dB, K 2.64, abs(delta) 0.935, stage K 1.149 (slow passives with a fast HBT), NF 5.11 dB, bias loop phase margin 54.3 deg, line settling 123.4 ns, reference cascode Vce 0.45 V, the enable clamps released within 1.32 ns, and a greatest Vce of 1.488 V at ss, -40 C and 2.5 V, the crossing's own conditions. No case was made a row.

The model against the extracted macro
-------------------------------------

The model bench (``benches/model.py``, a command bench over the stage, bias and enable blocks) simulates at each corner the two bare stages as two-ports with their bias lines carrying both stages, their noise against six source impedances at 24 GHz, one stage's gain compression from a settled start at six powers, and the bias lines settling after en rises. ``haavi.model`` cascades Lg, the core-level wiring on in, both stages, the load coils with the wiring on ld1 and ld2, Cout and the wiring on out (scikit-rf), combines the noise by Friis with each block taken at the source impedance that the blocks before it present, and applies a cubic per stage to its own input amplitude. The extracted macro's S-parameters are then simulated in the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - S21 at 24 GHz, model (dB)
     - 24.835
     - 26.836
     - 22.724
     - 23.082
     - 27.169
   * - model_s21, abs(model - extracted) (dB)
     - 0.001
     - 0.001
     - 0.000
     - 0.001
     - 0.001
   * - NF at 24 GHz, model (dB)
     - 3.956
     - 3.544
     - 5.165
     - 4.290
     - 2.819
   * - 1 dB band, model (GHz)
     - 20.97 to 30.11
     - 20.80 to 28.55
     - 21.01 to 26.82
     - 20.82 to 32.00
     - 19.68 to 34.23
   * - 3 dB band, model (GHz)
     - 17.49 to 32.25
     - 17.38 to 30.72
     - 18.19 to 28.76
     - 17.28 to 34.21
     - 15.88 to 36.78
   * - input P1dB, model (dBm)
     - -20.96
     - -25.10
     - -23.46
     - -14.55
     - -19.19
   * - line settling, model (ns)
     - 93.83
     - 112.50
     - 108.75
     - 81.56
     - 75.04

The band edges of the extracted macro agree with the model's within 8 MHz, and the macro's noise bench gives the model's NF within 0.001 dB. The linear agreement is that of exact two-port theory, so what it shows is that the blocks, their bias and the wiring added by the model are the macro's own.

The compression term is the weak part. One stage is driven from 50 ohm with the second stage's load, so its cubic misses the source impedance that the first stage presents (about 30 + j48 ohm at 24 GHz) and the first stage's own 0.15 dB. Against ``make compression`` on the extracted macro the model reads 0.8 dB high at tt (-20.96 against -21.78 dBm) and 1.1 dB high at ss_hot (-23.46 against -24.57 dBm). At ff_hot the stage expands before it compresses and reaches only 0.34 dB at the highest power, so the model's -14.6 dBm there is an extrapolation. A stepped sweep in one transient read up to 0.15 dB less compression than settled starts, because the bias drifts with the drive, so the model takes settled starts as the macro's record does. The wake term takes the error of each line at the end of the quick-charge pulse from an exponential fitted from 10 ns after the pulse, with its own time constant (35 ns on vb2, 53 ns on vb1 at tt), and agrees with the settle bench within 1 ns at every corner (93.8 against 93.5 ns at tt). The fit holds its time constant between 1 percent and 10 times the fitted span, because a line that has already settled leaves only noise to fit, and under the planted base-feed swap an unbounded fit at ff_cold returned a negative time constant and stopped the model.

Planted faults
--------------

.. list-table::
   :header-rows: 1
   :widths: 22 12 34 32

   * - Fault
     - Where
     - What it does
     - Caught by
   * - base_feeds_swapped
     - circuit and layout
     - Q1's base is fed from vb2 and Q2's from vb1 in the stage schematic and the drawn stage alike, so LVS still matches.
     - idd_on (29.8 mA at tt). The model moves with it: at tt the model's S21 rises from 24.84 to 29.16 dB and its NF from 3.96 to 5.55 dB, and at ss_hot its NF reaches 7.08 dB, which fails the project's row model_nf (fault base_feeds_swapped_model). The model still agrees with the faulty macro within 0.003 dB, as it should.
   * - one_shot_rc_tenth
     - circuit
     - The one-shot resistor is cut to a tenth, so the quick-charge pulse ends before the lines are charged.
     - line_settle (225 to 342 ns over the corners)
   * - reference_emitter
     - layout
     - A reference unit is drawn with another emitter length than its schematic.
     - lvs of the core's configuration
   * - logic
     - none
     - Haavi has no clocked or synthesisable logic. The enable block is a level translator with a one-shot of devices, simulated in every macro deck, so no logic bench, flow or logic fault applies.
     - nothing to catch
