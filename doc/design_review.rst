Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. Each finding below was worked as a concrete failing case by hand calculation. The table keeps the case, its severity, the fix and the bench and figure that cover it. Figures in the first three sections are schematic figures of the first circuit, from its clean-clone ``.ci/run``, unless another run is named. The later sections name their runs.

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
     - Closed. Every macro deck includes the flat extracted core of ``make extract``, and the stage and bias benches take the extracted stage and bias. Each emitter return and each cascode bypass return leaves the core on its own strap and port, modelled from its drawn size (6.0 pH and 0.065 ohm, 2.4 pH and 0.050 ohm on the core before the gain step, 2.6 pH and 0.033 ohm for the redrawn cascode and steering bypass return).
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
   * - 4
     - A few picofarads on iref, charged to vdd in power-down, flood the bias mirror on wake and fail the 200 ns wake-up at ss_hot.
     - The datasheet asks for the source close to the iref pin.
     - No bench.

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
   * - stage
     - ``gs``, ``gf`` and ``vdd`` added.
     - The steering pair's base feed, the switched feedback's gate, and the steering collectors with the switch's well. Stage 2 ties gs to vss and gf to vdd in the core.
   * - enable
     - ``gstep``, ``vcas``, ``gs`` and ``gf`` added.
     - The gain-step translator drives gf in the vdd domain and gs between vss and vcas, the level of Q3's base.
   * - core, haavi
     - ``vcas``, ``gs`` and ``gf`` added to the core, ``gstep`` to the macro.
     - The enable needs vcas for the steering level, and stage 1 takes gs and gf from the enable.
   * - top, haavi
     - The top cell ``top`` (in ld1 ld2 out en gstep iref rtn1 rtn2 rtnc1 rtnc2 vdd vss) holds the enable and the core, and the macro holds the top cell with the coils and returns. The top names its core xc and the macro its top xt.
     - The drawn macro ends at the top cell. The short instance names keep every device of the flat extracted top apart in ngspice's show table (see the note on the dcop device names).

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

Figures are extracted figures from the whole ``make signoff`` run on commit 8aceb55, on the drawn core before the gain step, unless a run outside CI is named.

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

This run and the crossings below were made on the drawn core before the gain step.

One run outside CI on the extracted core (sparam, stages and noise at the five corners) with every return inductance doubled (12.1 pH for rtn, 4.8 pH for rtnc) gave S21 of 22.56 dB or more (0.2 to 0.3 dB less), S11 of -11.8 dB or better, K of 2.82 or more, abs(delta) of 0.935 or less, stage K of 1.247 or more (higher than with the drawn values) and NF of 5.14 dB or less. Every row holds.

Crossings
---------

Each block's shortest bench ran once outside CI at the crossings of benches/crossings.toml (``make crossings``): slow at -40 C and at 85 C with 2.5 V, fast at 85 C and at -40 C with 2.3 V, and slow devices with fast passives and the HBT at wcs (2.3 V, -40 C) and the reverse (2.5 V, 85 C). On the schematic the first form of the vcr shift found no loop gain in bias_loop at ss, 85 C and 2.5 V (and at ss_hot), which led to the fix of R1. On the extracted core with the present bias every row holds at every crossing. The least margins were S21 22.74 dB, S11 -11.9 dB, K 2.64, abs(delta) 0.935, stage K 1.149 (slow passives with a fast HBT), NF 5.11 dB, bias loop phase margin 54.3 deg, line settling 123.4 ns, reference cascode Vce 0.45 V, the enable clamps released within 1.32 ns, and a greatest Vce of 1.488 V at ss, -40 C and 2.5 V, the crossing's own conditions. No case was made a row.

The crossings were run again on the drawn core with the gain step (``make crossings`` on commit 6df8abc, which now adds stages_low, step and sparam_low). Every row holds at every crossing. The least margins were S21 18.40 dB and S11 -16.47 dB (slow at 85 C and 2.5 V), stage K 1.338 (fast at -40 C and 2.3 V), NF 5.22 dB (slow at 85 C and 2.5 V), bias loop phase margin 54.4 deg, line settling 123.2 ns, step time 57.7 ns, S21 step 9.60 dB, low-gain S11 -15.13 dB, low-gain and high-gain S22 -11.18 and -11.22 dB, and a greatest Vce of 1.446 V in either state (slow passives with a fast HBT at 2.5 V and 85 C). The stretch noise row of 5 dB, which the specification sets at tt, reads 5.22 dB at the slow, hot crossing.

The model against the extracted macro
-------------------------------------

This section gives the figures of the run on commit 8aceb55, before the gain step. The gain step's section below gives those of the present design.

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

Review of the drawn core and the model
--------------------------------------

The cases were found on the drawn core before the gain step (commit 92b997c). The runs that cover them are those of the whole ``make signoff`` run on commit 6df8abc unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - Fix or decision
     - Covered by
   * - D1
     - S11 of -11.23 dB at ss_hot, set at the 25 GHz edge by a match dip near 21.5 GHz.
     - The coils stay as retuned. The shunt arm xcsh is removed, because the drawn wiring on b1 already gives the stage the input capacitance that centres the match, and xcin grows from 0.6 to 0.73 pF. Grids of xcsh and xcin in both gain states chose the values (see the note on the steering and the match).
     - row s11_centred (at most -12 dB, high-gain state, every corner): -15.88 dB at ss_hot, -19.43 dB or better elsewhere. NF stays within its row: 5.28 dB at ss_hot against 5.17 dB before, 4.04 dB at tt.
   * - D2
     - S22 of -7.54 dB at the worst corner.
     - The output snubber is made 160 ohm and 0.22 pF (from 330 ohm and 0.1 pF), which loads the output toward 50 ohm, and Cout falls from 1 to 0.5 pF. Ld2 is unchanged.
     - rows s22 and s22_low (at most -10 dB in band at every corner in each state): -11.17 and -11.12 dB at ss_hot. Met, so no attempt record is needed.
   * - D3
     - Substrate taps 25 to 45 um from Q1, and a 24.5 fF e1 wire.
     - Eight ptap1 cells sit in the gaps between the npn13G2 columns of the stage, 0.3 um from each device's edge, so every point of each emitter is within 7.2 um of a tap. The e1 wire is a short TopMetal1 link from Q1's emitter to the xcc plate.
     - layout/stage.py (TAPS); e1 extracts to 11.0 fF on the drawn core; drc and lvs of signoff/core.toml
   * - D4
     - layout/bias.py assigns tracks and searches lanes.
     - The tracks of each channel and the x of each riser and top port are tables in the script, with the values that the search had chosen. The track packing, the lane search and the draft loop are gone.
     - The bias drawn by the new script and by the old one differ by zero area on every layer after a flattened XOR, and their port boxes agree. DRC and LVS of signoff/core.toml.
   * - D5
     - Antenna and density rules not run, enable not drawn.
     - The enable is drawn (``layout/enable.py``) and every macro deck runs the flat extracted top cell. ``make antenna`` and ``make density`` run the kit's decks on the top cell, as .ci/run does after sign-off.
     - the section on the whole macro below
   * - D6
     - One mode with 10 to 14 dB more gain than asked.
     - The low-gain state below.
     - the low-gain rows below

The gain step
-------------

Each stage carries a steering pair (two npn13G2 of Nx = 10, twice Q3's emitters) on node x beside Q3, with its collectors on vdd and its base b4 fed from gs through 580 ohm and bypassed by 0.6 pF to the cascode bypass return. Stage 1 alone switches, because the signal at ld1 sets the compression. With gs at vcas the pair takes 53 to 65 percent of the current at x over the corners (dcop, ``stage1_steered_low``). Steering alone raised stage 1's input resistance beyond what the fixed Lg matches (low-gain S11 -5.0 to -8.7 dB in three attempts), so a second shunt feedback branch (190 ohm and a 30 um hv pmos switch in series, 0.22 pF to b1) is switched on with it. Its switch sits on the vdd side with its well on vdd, its b1 side DC-blocked and bled to vdd through 20 kohm, and its gate fed through 20 kohm so that it follows the channel at 24 GHz. The two mechanisms leave stage 1's input nearly where it was (see the notes on the steering and the match and on the switch's capacitance).

The enable translates gstep with a latch that has no static current: one pull-down takes gstep on its gate, the other gstep on its source and en on its gate, so it conducts only while the macro is enabled and gstep is low. A NAND with pdb gives gf, and an inverter supplied from vcas gives gs, so power-down holds the high-gain state.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure, low-gain state
     - Limit
     - Least
     - tt
     - Greatest
   * - S21 step at 24 GHz, high-gain less low-gain (dB)
     - 8 to 14
     - 9.29 (ss_hot)
     - 10.97
     - 11.92 (ff_cold)
   * - S21 step over ten mismatch samples at tt (dB)
     - 8 to 14
     - 10.29
     -
     - 11.97
   * - S11, 23 to 25 GHz (dB)
     - at most -9
     - -23.43
     - -21.74
     - -14.56 (ss_hot)
   * - S22, 23 to 25 GHz (dB)
     - at most -10
     - -14.26
     - -12.61
     - -11.12 (ss_hot)
   * - Rollett K, 1 to 60 GHz, least
     - above 1
     - 9.46 (ff_cold)
     - 12.17
     -
   * - abs(delta), 1 to 60 GHz, greatest
     - below 1
     -
     - 0.930
     - 0.945 (ff_cold)
   * - K of each stage two-port, least
     - above 1
     - 1.33 (ff_cold, stage 2)
     - 1.43
     -
   * - NF at 24 GHz (dB)
     - at most 8
     - 8.01 (ff_cold)
     - 9.49
     - 10.66 (ff_hot), missed
   * - Input P1dB, model (dBm)
     - at least -15
     - -17.21 (ss_cold), missed
     - -13.59
     - -9.17 (ff_hot)
   * - Model S21 against the extracted macro (dB)
     - at most 0.5
     -
     - 0.000
     - 0.001
   * - Supply current (mA)
     - at most 12 at tt
     -
     - 10.02
     -
   * - Power-down current with gstep high (uA)
     - at most 2 at ff_hot
     -
     -
     - 0.977
   * - Greatest npn13G2 Vce at 2.5 V and 85 C (V)
     - at most 1.5
     -
     - 1.408
     - 1.437
   * - Step time, lines and stage 1's bases within 1 mV (ns)
     - at most 100
     - 34.7 (ff_cold)
     - 45.6
     - 60.8 (ss_hot)
   * - Step with a -40 dBm tone, output within 1 dB (ns)
     - at most 100 at ss_hot
     -
     -
     - 35.6 (rising), 2.7 (falling)
   * - Wake-up with gstep high (ns)
     - at most 200 at ss_hot
     -
     -
     - 70.5
   * - gstep edge to gf and gs at their midpoints (ns)
     - at most 20
     - 2.89 (ff_cold)
     - 4.49
     - 6.67 (ss_hot)

In the high-gain state every row of the specification holds with the steering pair and the switch off and in place (README results). The steering pair's base sits at vss in the high-gain state, so its base-emitter junction is reverse biased by 0.94 to 1.34 V (dcop ``stage1_steer_vbe_reverse_v`` at 2.5 V and 85 C, the largest in power-down), under the model card's vbe_max of 1.6 V.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - Fix or decision
     - Covered by
   * - G1
     - No sg13_hv switch is both on and off at 24 GHz in series with the feedback.
     - The step steers current with the npn pair. Steering alone failed the low-gain match, so a switched feedback branch was added as the plan allows it, with its switch's resistance and capacitance in both states in the runs that sized it: 30 um, 160 to 310 ohm on and 11 fF a side off, its gate through 20 kohm. A 60 um switch with a stiff gate cost 3 dB of high-gain S21 and left the low-gain S11 near -5 dB.
     - high-gain NF 5.28 dB and S11 -15.88 dB at ss_hot (rows nf and s11_centred); low-gain rows s11_low and s21_step
   * - G2
     - A low-gain window held in absolute terms would need a step the match cannot give.
     - The step is held against the same corner's high-gain S21. Low-gain S11 at ss_hot and ff_cold was run first for every candidate (notes on the steering and the match and on the low-gain noise).
     - row s21_step (9.29 to 11.92 dB) and s11_low (-14.56 dB at ss_hot, -19.93 dB at ff_cold)
   * - G3
     - A switch at b1's level does not turn on at ss_cold.
     - The feedback switch is a pmos on the vdd side, with its well on vdd, a DC block toward b1 and its b1 side bled to vdd, so it sees the full supply as gate drive at every corner.
     - s21_step at ss_cold (10.36 dB) and the enable crossing row enable_step_crossing (4.36 ns at ss_cold and 2.5 V)
   * - G4
     - Input P1dB of -10 dBm is beyond stage 1's follower.
     - The low-gain row is -15 dBm from the model, with the measured record beside it. It is missed at ss_cold and ss_hot, where stage 2 compresses at a small input swing. Three attempts on the steering pair are recorded in the note on the low-gain compression, and the cascode lines that follow Vbe (next section) moved it by 0.3 to 0.7 dB.
     - row ip1db_low (-16.80 dBm at ss_cold on commit 36af5b8, listed in signoff/pending); ``make compression`` (doc/records/compression.csv)
   * - G5
     - CI over its CPU budget with the model in both states rerun by the base-feed fault.
     - The low-gain model is a bench of its own (model_low), and the model's noise and wake terms are another (model_noise, split into model_noise and model_settle once the macro was drawn), so the faults rerun neither compression term. The step time comes from a tone-free deck at every corner (at a 20 ps step, and since commit 37cdff7 with gear at 100 ps, which moved it by 0.03 ns at most), and one tone deck at ss_hot. The line-settling deck stops at 350 ns (600 ns before; 93.23 against 93.15 ns at tt, 111.92 against 111.95 ns at ss_cold), the supply deck's wake at 230 ns, and the tone decks take a 5 ps largest step (against 4 ps at tt and ss_hot: wake 48.09 against 48.03 ns and 67.23 against 67.10 ns, gain 20.831 against 20.873 dB and 17.867 against 17.961 dB, in 74 percent of the time).
     - the clean-clone ``.ci/run``, whose CPU time the README gives

The whole macro drawn
---------------------

The top cell holds the core and the enable, with every port on its edge except the emitter returns, which end on TopMetal2 pads over their straps (see the note on the emitter return pins). The enable sits under the bias. Its irefi, pd, pdb and qc rise straight into the bias ports on Metal3, each with one Metal2 jog, and its gs, gf and vcas climb the left side of the core on Metal3 and run along the stages' channel on Metal5 to the core's tracks. The supply pins are 4 um Metal5 straps at the bottom edge, joined to the core's vss and vdd risers and to the enable. The ld1 and ld2 pins end 63.6 um TopMetal2 leads at the top edge, and in a TopMetal1 lead at the left edge. ``layout/returns.py`` estimates the leads as it does the straps (40 pH for ld1 and ld2, 5 pH for in), and the coil values of the testbenches count from the core's nodes, so an integrator's coil is the lead less (the datasheet gives the values at the pins).

Every cell is clean in the kit's DRC deck and matched in LVS (stage, bias, enable, core and top), the LEF check passes on the top cell, and the kit's antenna deck finds no violation on it. The antenna violation that the deck finds on the core alone (the gate of the bias's pdb pmos under Metal5 and TopMetal1 with no diffusion on the net) is gone in the top cell, where pdb reaches the enable's drivers. The flat extracted top holds 310 devices, 152 resistors that Magic adds for floating resistor bodies, and 1,998 wiring capacitors (1.86 pF in all).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Bench
     - Configuration
     - Simulates
   * - sparam, sparam_low, noise, noise_low, dcop, supply, supply_low, wake, wake_gap20, wake_gap70, wake_gap150, wake_low, settle, step, step_tone
     - signoff/haavi.toml
     - the flat extracted top cell (build/extracted/top.spice) with the coils and return models of cells/haavi.sp, as run.sp in each run folder shows
   * - stages, stages_low, bias_loop
     - signoff/haavi.toml
     - the extracted stage and bias from the top cell's GDS, as cells.spice in each run folder shows
   * - model, model_noise, model_settle, model_low
     - signoff/haavi.toml
     - command benches over the extracted stage, bias and enable, and the flat extracted top for the macro's own S-parameters and for the wiring on the chain nets
   * - enable
     - signoff/core.toml
     - the extracted enable alone with the bench's loads
   * - core_s21
     - signoff/core.toml
     - the extracted core with its coils and an ideal reference

What moved from the extraction of the core alone (the whole run on commit 6df8abc, enable from its schematic) to the drawn macro (the whole run on commit 3bc2830), at the worst corner of each row unless said:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Core alone
     - Drawn macro
     - Cause
   * - S21 at 24 GHz, least (dB)
     - 18.10
     - 18.02
     - wiring of the leads
   * - S11, 23 to 25 GHz, high / low state (dB)
     - -15.88 / -14.56
     - -14.96 / -13.81
     - wiring of the leads
   * - S22, 23 to 25 GHz, high / low state (dB)
     - -11.17 / -11.12
     - -10.84 / -10.79
     - wiring of the ld2 lead and the out pad
   * - NF at 24 GHz, greatest (dB)
     - 5.28
     - 5.30
     -
   * - Wiring on in, ld1, ld2, out beyond the stage cells (fF)
     - 0, 0.74, 3.40, 9.54
     - 1.03, 6.56, 8.40, 7.81
     - the leads and pads of the top cell
   * - 1 dB band at tt, model (GHz)
     - 17.76 to 29.29
     - 17.45 to 28.76
     - the same wiring on ld1 and ld2
   * - Enable rising to clamps released, greatest (ns)
     - 1.44
     - 1.58
     - extracted enable
   * - gstep edge to gf and gs, greatest (ns)
     - 6.67
     - 7.78
     - extracted enable
   * - Quick-charge pulse in the wake decks (ns)
     - 54.7 to 91.6
     - 57.2 to 95.5
     - wiring on the one-shot's running, qcb and timer nets
   * - Lines within 1 mV after en at ss_hot (ns)
     - 108.3
     - 83.0
     - vb2's dip after the pulse now peaks at 0.96 mV, just under the 1 mV bound
   * - Wake-up, greatest (ns)
     - 67.2
     - 67.5
     -
   * - Step time, greatest (ns)
     - 60.8
     - 64.9
     - extracted enable and the gs route
   * - Step with a tone at ss_hot (ns)
     - 35.6
     - 39.3
     - the same
   * - Power-down current at ff_hot (uA)
     - 0.977
     - 0.973
     -
   * - Model S21 against the macro, greatest (dB)
     - 0.004
     - 0.010
     - the top cell's wiring that the chain models as shunt capacitance

Every other row moved by less than its printed precision or by a few hundredths, and every row met before is met on the drawn macro. The line settling at ss_hot is a threshold case. The traces of the macro and of the model's deck differ by about 0.1 mV, and vb2 dips to 0.96 mV under its final value at 110 ns, 15 ns after the pulse ends, so the settle bench counts both lines within 1 mV from 83.0 ns, while the model's decay, fitted from 10 ns after the pulse, starts at 1.36 mV and reaches 1 mV at 108.9 ns. The worst corner of both rows is ss_cold (110.9 and 112.0 ns), where the two agree. The stretch compression row is now met at ss_hot by the model (-19.98 against -20.02 dBm), the mismatch spreads moved because the extracted enable changes the order of the mismatch draws, and the model's base-feed fault is now caught.

The CPU time of a whole run moves more between runs than the drawn macro added. Within one hour on the same machine, ``make signoff`` took 123.3 CPU-minutes on the tree before the drawn macro (commit eb7a0da, 92.4 in the clean-clone run of its own session) and 117.4 and 114.7 on the drawn macro, and the clean-clone ``.ci/run`` took 97.5 CPU-minutes in 1090 s on commit ec3bb3d and 86.2 CPU-minutes in 995 s on commit c09871c, whose layout and extraction are the same. The enable rows moved to signoff/core.toml, where the enable is drawn, so its bench runs once. The model's wake term became a bench of its own (model_settle), so the base-feed fault reruns only the noise term and the one-shot fault only the wake term. The tone and settle decks solve with KLU, which gave the same figures to the last printed digit at all five corners and 10 to 20 percent less time for one deck alone, but no measurable saving in a whole run. Four runs at a time in place of eight saved 2 percent and took half as long again, so sign-off keeps signoff's own job count. The model's compression decks at a 4 ps largest step in place of 2 ps saved 12 percent of their time but moved the model's P1dB by up to 0.31 dB and across the stretch limit at ss_hot, so they stay at 2 ps.

Not checked: the current density of the core's 1 um Metal4 vdd track against the kit's electromigration rules. In the high-gain state the vdd pin carries about 1 mA (10.0 mA in all less the 9.0 mA that the stage devices draw through the load coils, by the dcop bench's stage currents), but in the low-gain state stage 1's steering pair draws another 2.4 to 2.9 mA (53 to 65 percent of the stage's 4.5 mA) from that track. The top cell's own supply straps are 4 um of Metal5.

Headroom that follows Vbe
-------------------------

The cascode base of each stage now has a line of its own, vcas for stage 1 and the gain step and vcas2 for stage 2, in place of one line hung a fixed 2.1 kohm drop under vdd. Each line is a shunt of two npn13G2 of one emitter (about the stages' current density) under a level shift, with the foot of the shunt on an hv nmos that pdb opens in power-down. The level shift is an rsil of 2.8 kohm and an rppd (4.1 kohm on vcas, 5.4 kohm on vcas2) that carry 50 uA from five units of the iref nmos mirror, so its rsil part follows Q1's emitter drop as the line-1 reference's emitter string does. The feeds are pmos mirror units of 50 uA, nine on vcas and four on vcas2. In power-down the feeds and the sinks are off with the mirrors, the feet are open, an nmos on pd joins vcas2 to vcas, and the rhigh divider alone holds both lines. The bias was redrawn with both lines (141.2 by 165.5 um), the core's channel carries vcas2 to stage 2, and every cell stays clean in DRC and matched in LVS. Unless another run is named, the figures are those of the whole ``make signoff`` run on commit 36af5b8.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - Fix or decision
     - Covered by
   * - H1
     - Q1 saturates at the slow corners (x - b1 -0.07 V at ss_cold).
     - Both lines follow vbe(Q1) + vbe(Q3) + ve1. x - b1 is 0.217 to 0.279 V in the high-gain state and up to 0.324 V in the low-gain state. The headroom did not move the compression, which stage 2's input swing sets (see the note on cascode headroom and compression).
     - rows headroom and headroom_hot (0.217 V at ff_hot, at least 0.2), fault level_shift_unfed
   * - H2
     - The high-gain model's compression read 1.9 dB high.
     - Both stages' cubics are taken in place in the chain, from a two-stage deck, fitted on the points within 1.5 dB of each stage's small-signal gain. A fit within 1 dB read 0.3 to 0.6 dB early, because stage 2 compresses more slowly than a cubic near its 1 dB point.
     - ``make compression`` on commit 36af5b8: model against measured -0.08, +0.08 and -0.07 dB at tt, ss_cold and ss_hot
   * - H5
     - A Vbe stack on vcas would clamp the power-down divider.
     - The foot of each shunt is an hv nmos on pdb and its feed is off with the pmos mirror. The greatest power-down Vce is 1.314 V at ff, 85 C and 2.5 V.
     - rows vce_max and idd_off (0.962 uA at ff_hot)
   * - H6
     - The headroom sum left out Ve1, the Vbe difference of Q3 and Q1 and the xrcas drop.
     - The rsil part of the level shift carries a reference-ratioed current and follows Ve1, the junctions are at about the stages' density, and the rppd part takes the rest. The collector-base voltage of Q3 and of the steering pair is at most 0.570 V at 2.5 V and 85 C.
     - row collector_base_hot (at most 0.58 V), ref_cascode_vce_hot (0.326 V)
   * - H8
     - At ss_cold the supply leaves 0.35 V for Q1 and Q3 of stage 2 together.
     - Stage 2 has its own line. A sweep of its split at ss_cold (x - b1 of stage 2 from 0.12 to 0.28 V, Q3's collector-base voltage from 0.23 to 0.07 V, schematic) moved the high-gain P1dB by 0.04 dB, so the split is set by the ceilings at ff, 85 C and 2.5 V. ld2 swings 0.263 V peak at the 1 dB point at ss_cold.
     - dcop figures stage2_headroom_high_v and stage2_cascode_vcb_high_v, ``make compression`` (ld2_peak_at_p1db), the note on cascode headroom and compression

The first cut fed vcas from six mirror units and left 146 uA in its shunt at ss_cold, where the feed has 0.15 V (see the note on the cascode line feed). With nine units the shunt carries 190 to 350 uA. The model's line-settling term then read 307 ns at ss_hot, because vb1's tail after the pulse now swings through its final value, and the one-shot fault crashed the line-settling deck at ss_hot with KLU. The model's deck now runs 350 ns and the line-settling deck uses the default solver (see the notes on the model's settling window and on the settling deck's solver).

The measured compression rows at ss_cold (four tone powers about the 1 dB point, about 3.2 CPU-minutes for both states) read -23.88 dBm in the high-gain state and -16.75 dBm in the low-gain state, against -20 and -15 dBm. The attempts on the bias (the headroom itself, stage 2's split, a 25 percent larger Q1 current) moved them by 0.0 to 0.6 dB, and both stay in signoff/pending with their best figures.

What moved from the drawn macro with the fixed cascode drop (commit 3bc2830) to the cascode lines that follow Vbe (commit 36af5b8), at the worst corner of each row unless said:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Before
     - After
     - Row
   * - x - b1, least (V)
     - -0.07 (ss_cold)
     - 0.217 (ff_hot)
     - at least 0.2 (project)
   * - S21 at 24 GHz, least and greatest (dB)
     - 18.02, 24.04
     - 18.22, 23.98
     - at least 13
   * - S11, 23 to 25 GHz, high / low state (dB)
     - -14.96 / -13.81
     - -15.39 / -13.83
     - at most -9
   * - NF at 24 GHz, greatest (dB)
     - 5.30
     - 5.24
     - at most 6.0
   * - Wake-up, greatest (ns)
     - 67.5
     - 72.1
     - at most 200
   * - Step time, greatest (ns)
     - 64.9
     - 35.1
     - at most 100 (project)
   * - Step with a tone at ss_hot (ns)
     - 39.3
     - 23.3
     - at most 100 (project)
   * - Active supply current at tt (mA)
     - 10.01
     - 10.49
     - at most 12
   * - Power-down supply current at ff_hot (uA)
     - 0.973
     - 0.962
     - at most 2
   * - Model input P1dB, high gain, ss_cold / tt (dBm)
     - -22.18 / -18.13
     - -23.90 / -20.03
     - at least -20 (stretch)
   * - Model input P1dB, low gain, ss_cold / ss_hot (dBm)
     - -17.23 / -16.14
     - -16.80 / -15.47
     - at least -15 (project)

The clean-clone ``.ci/run`` of commit 1f8f1fe ended with exit 0 in 1565 s wall and 139.6 CPU-minutes, against 86.2 to 97.5 CPU-minutes for the clean-clone runs of the drawn macro before this change and 110 allowed. The change adds the two measured compression benches at ss_cold (about 3.2 CPU-minutes in a run outside CI), a two-stage compression deck for the model in place of a one-stage deck, a 350 ns model settling deck in place of 200 ns (about 8.2 CPU-minutes at five corners against about 5), the line-settling deck without KLU and the dcop rerun of the level-shift fault. Timed bench by bench afterwards (see the note on CI's CPU budget), the costliest items were the tone-free decks, held to a 20 ps step with the trapezoidal rule, and the model's compression decks. The tone-free decks now integrate with gear at 50 or 100 ps (commit 37cdff7: 114.3 CPU-minutes, 1195 s wall), and the model's compression and settling decks solve with KLU and read each tone level over 1.5 ns in place of 3 (commit 913aded). The clean-clone ``.ci/run`` of 913aded ended with exit 0 in 1101 s wall and 93.6 CPU-minutes (92 min 45 s user, 53 s sys). Against the CI run of 1f8f1fe the line settling moved from 73.65 to 112.76 ns to 72.75 to 111.98 ns over the corners, the step time by 0.03 ns at most, the model's line settling from 74.4 to 112.6 ns to 74.1 to 112.42 ns, and the model's input P1dB by 0.04 dB at most at tt, ss_cold and ss_hot and by 0.14 dB at most at the fast corners. No other figure moved.

The step time fell because vcas now comes from a shunt of a few hundred ohms in place of the 2.1 kohm feed, so gs no longer pulls it down while it charges the steering bypass. The high-gain model's P1dB fell by 1.7 to 1.9 dB because it now sees stage 1 ahead of stage 2, not because the macro compresses earlier: the measured P1dB at tt is -19.95 dBm against -20.00 dBm on the extracted core before the whole macro was drawn.

A clean gain step
-----------------

gs is still switched from vcas, but through a limiter. A pmos of ten 10 um by 0.5 um fingers in the enable takes its gate glim from a replica in the bias, a 40 um by 0.5 um pmos diode from vcas on one 10 uA mirror unit, so gs ramps the steering bypass at about 30 uA. The 16 um switch behind it takes its gate from gf through 52 kohm of rhigh. gs falls through xmsn into one off-level node, goff, which is also stage 2's gs. goff is an npn13G2 diode of one emitter on 5 uA from a tenth of a pmos mirror unit. In power-down the diode's foot opens and the middle of the power-down divider's lower leg holds goff at 0.3 vdd.

.. list-table::
   :header-rows: 1
   :widths: 8 26 40 26

   * - Case
     - Failing case
     - Fix
     - Row or run
   * - H3
     - The step pulled vcas down 150 mV for about 30 ns and lagged by 20 to 40 ns.
     - The limiter carries about 30 uA, not the plan's 45 uA, because vcas comes from a shunt of two junctions whose output resistance is 250 to 420 ohm. At 45 uA it moved 16 to 19.5 mV on the schematic. The gate resistor spreads the gf edge, whose coupling through the switch was most of the remaining movement (see the note on the steering switch limit). vcas moves 9.35 to 14.45 mV on a rise and 5.26 to 10.72 mV on a fall. The step is still taken in two moves: the switched feedback takes about 3.5 dB within a few ns of gstep rising, and the steering pair the rest once gs nears vcas, about 45 ns later (the step plot in the datasheet). It is slower than before: the lines settle 52.5 to 65.9 ns after a gstep rise (24.1 to 35.1 ns before), and a tone is within 1 dB 53.8 ns (ss_cold) and 55.6 ns (ss_hot) after it. The goal of 20 ns is not reached.
     - rows vcas_step (14.45 mV at ff_hot, at most 20), step_time (65.93 ns at ss_hot, at most 100) and step_tone at ss_hot and ss_cold
   * - H4
     - Steering pairs reverse biased by up to 1.34 V.
     - Both pairs that are off sit on goff. Their reverse bias is 0.20 to 0.58 V at the corners and 0.48 to 0.60 V at 2.5 V and 85 C, in every state, and never forward. The least, 0.201 V, is stage 1's pair in power-down at ss_cold.
     - rows steering_reverse, steering_reverse_hot, steering_reverse_least and steering_reverse_least_hot, fault off_level_to_vss
   * - H7
     - A separate source for gs would move the step out of its window.
     - gs is switched from vcas through the limiter and the switch, so the steered share carries only their drop of the pair's base current. Both sit near weak inversion and together drop about as much as the old 4 um switch, so b4 - b3 in the low-gain state is within 1.5 mV of the old circuit's at every corner (schematic).
     - rows s21_step (9.48 to 11.83 dB over the corners, 8 to 14) and s21_step_mismatch
   * - H9
     - No node held an off level in power-down.
     - goff is the middle of the power-down divider's lower leg (two rhigh halves of 1.95 Mohm). The plan's tap of its own (4 Mohm) took the power-down current to 1.55 uA at ff_hot on the schematic, because rhigh at bcs and 85 C is well under its nominal value. Sharing the divider adds no current (see the note on the off-level tap).
     - rows idd_off and idd_off_low (0.925 and 0.926 uA at ff_hot, at most 2)

Drawn, the enable is 95.2 by 28.0 um (86.2 by 28.0 before), the bias 141.2 by 166.5 um and the top cell 192.5 by 342.6 um (65,949 um2). The enable's glim and goff rise straight into the bias, and goff runs on a channel track of the core to stage 2's gs. Every cell is clean in DRC and matched in LVS. The figures above are from the clean-clone CI run of commit f35dd0b, except the vcas movement of the plan's 45 uA limiter and the offsets against the old switch, which are schematic runs outside CI. That run took 100.4 CPU-minutes and 1041 s wall. The run of 8c0a0be, with the model's settling deck at 50 ps, took 121.2 CPU-minutes. The same decks read 15 to 36 percent slower in it than in the run of 913aded, so runs on these machines differ widely (see the note on CI's CPU budget).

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
     - idd_on (29.8 mA at tt)
   * - base_feeds_swapped_model
     - circuit and layout
     - The same patch, aimed at the model's row model_nf.
     - model_nf (6.734 dB at ss_hot). With the gain step and the enable from its schematic the model's decks found no operating point at ss_hot and ff_hot, and the entry was a listed miss. With the drawn enable they do (see the note on the base-feed fault in the model).
   * - one_shot_rc_tenth
     - circuit and layout
     - The one-shot resistor is cut to a tenth in the enable's schematic and drawn units alike, so the quick-charge pulse ends before the lines are charged.
     - line_settle (224.8 to 311.0 ns over the corners)
   * - one_shot_rc_tenth_model
     - circuit and layout
     - The same patch, aimed at the model's line-settling term.
     - model_line_settle (228.9 to 345.1 ns over the corners)
   * - level_shift_unfed
     - circuit and layout
     - The sink of line 1's level shift takes pd on its gate in place of iref in the bias schematic and layout alike, so LVS still matches. The level shift carries no current while active, and vcas sits two junctions above the foot of its stack, with neither the Ve1 term nor Q1's headroom.
     - headroom (-0.075 V at tt, run outside CI on 36af5b8's patched copy)
   * - steering_off
     - circuit and layout
     - Stage 1's gs is tied to vss in the top cell's schematic and layout in place of the enable's gs, so stage 1's steering pair stays off and only the switched feedback steps the gain.
     - s21_step (2.95 to 5.63 dB over the corners against at least 8 dB)
   * - off_level_to_vss
     - circuit and layout
     - The enable's gs pull-down returns to vss in place of goff in the enable's schematic and layout alike, so LVS still matches. Stage 1's steering pair then sits with its bases at vss in the high-gain state.
     - steering_reverse (1.223 and 1.250 V at tt and ss_cold, run outside CI on the patched copy of 22b2bda)
   * - reference_emitter
     - layout
     - The line 2 reference unit is drawn with two emitters against one in the schematic. The wider unit moves the rest of its row, whose vb2s drop then meets the f2 riser, so LVS fails on that short before it compares the emitters.
     - lvs of signoff/core.toml
   * - one_shot_cap
     - layout
     - The one-shot capacitor is drawn 20 by 20 um against 26 by 26 um in the schematic.
     - lvs of signoff/core.toml (the enable's cap_cmim area 676 against 400 um2)
   * - logic
     - none
     - Haavi has no clocked or synthesisable logic. The enable block is a level translator with a one-shot and a gain-step latch of devices, drawn and simulated from its extracted layout in every macro deck, so no logic bench, flow or logic fault applies.
     - nothing to catch

The figures are those of the whole ``make signoff`` run on commit 3bc2830, the drawn macro, except level_shift_unfed, whose row figures are in the CI run that the README names.
