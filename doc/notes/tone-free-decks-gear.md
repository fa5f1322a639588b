# CI over its CPU budget: tone-free decks held to a 20 ps step, model decks on the default solver

The clean-clone CI run of 1f8f1fe took 139.6 CPU-minutes against 110. Each bench was then timed alone at tt, one thread a run, six runs at a time (outside CI). The decks with no tone were among the costliest: a line-settling run took 76 CPU-seconds, a supply run 70, a step run 67, and a run of the model's settling deck 65 at tt and up to about 100 at the other corners. CI runs the line-settling deck 20 times (five corners, ten mismatch samples, the one-shot fault at five corners) and the supply deck 13 times. Every one of these decks sat at its 20 ps largest step (17,500 time points in 350 ns), although nothing in them moves at RF, because the trapezoidal rule stalls on the hbt self-heating a few ns after an en or gstep edge at larger steps. With no largest step a line-settling run at tt was still going after 107 CPU-seconds and was stopped, with or without gear, and with 100 ps the trapezoidal rule stopped at ff_hot ("Timestep too small" on stage 2's Q3).

First fix (37cdff7): these decks integrate with gear, which does not stall. The step deck, the wake transients of the supply decks and, in the second fix, the line-settling deck take a 100 ps largest step; the model's settling deck takes 50 ps, because its decay fit reads the tail. Runs outside CI, at every corner:

| Deck | Before (trapezoidal, 20 ps) | Gear |
|---|---|---|
| line settling, tt | 95.73 ns | 94.59 ns at 100 ps (95.55 ns at 50 ps, 95.70 ns at 20 ps) |
| line settling, five corners | 73.65 to 112.76 ns | 72.75 to 111.98 ns at 100 ps |
| line settling, ten samples at tt | 94.85 to 97.38 ns | 93.79 to 96.49 ns at 100 ps |
| model settling, five corners | 74.4 to 112.6 ns | 74.1 to 112.42 ns at 50 ps |
| step time, five corners | 24.09 to 35.08 ns | 24.07 to 35.07 ns at 100 ps |
| supply, active current at tt | 10.49 mA | 10.494 mA |
| supply, power-down current at ff_hot | 0.962 uA | 0.9617 uA |

The "before" figures are those of the clean-clone CI run of 1f8f1fe. The one-shot fault still misses both settling rows at every corner (230 to 315 ns on the macro, 238 to 377 ns in the model), and every run of the line-settling deck converged, at 50 ps with ten mismatch samples at each corner and at 100 ps with ten at tt.

The clean-clone CI run of 37cdff7 then took 114.3 CPU-minutes (1195 s wall), still over. Summed from the start and end of each run folder, the model's two compression benches took 28 minutes of it (ten runs), the tone decks 37 (wake, its gaps, wake_low and step_tone) and the faults 28. The tone decks were left as they are: at 6 ps in place of 5 ps the wake deck saved only 11 percent of its time points and moved the gain by 0.10 dB at ss_hot.

Second fix: the model's compression and settling decks solve with KLU, which gives the same figures to the last printed digit at every corner and saves about 30 percent; its noise decks keep the default solver, because KLU stopped on their noise analysis. Each compression level is read over 1.5 ns after the 3 ns start in place of 3 ns, which moved the input P1dB by 0.04 dB at most at tt, ss_cold and ss_hot and by 0.14 dB at most at ff_hot and ff_cold in either state (the same raw files read both ways); a start shorter than 3 ns moved it by up to 0.7 dB, so the start stays. The line-settling deck went from 50 to 100 ps (table above). KLU in the DC operating-point deck found no operating point at ss at 2.5 V and 85 C, so that deck keeps the default solver.

The timing between runs on this machine varies: the same deck took 22.3 CPU-seconds alone and 15.2 to 19.9 when eight copies ran at once, so a whole CI run can read some 20 percent above or below another of the same tree.

Later, with the steering pairs' off level in the bias (commit 22b2bda), KLU found no power-down operating point for the model's settling deck at ss_hot in that commit's clean-clone CI run ("Timestep too small; initial timepoint" on a reference cascode). The settling deck went back to the default solver, as the macro's line-settling deck had done for the same reason. The compression decks, which start active, keep KLU.

The same CI run took 119.6 CPU-minutes, with runs of the project's own beside it for part of the time. Against the run of 913aded it added the step with a tone at ss_cold (about 4 CPU-minutes) and the off-level fault's five dcop runs. The vdd ramp of the supply decks (2 us with en low) then went from the trapezoidal rule at 1 ns to gear at 5 ns, which saves about 6 of 36 CPU-seconds a run over 14 runs and moved the power-down current at ff_hot from 0.9258 to 0.9254 uA.

The clean-clone CI run of 8c0a0be took 121.2 CPU-minutes (1341 s wall) with nothing else of the project running beside it, against 93.6 for 913aded. Summed from the run folders, the benches whose circuit barely changed (wake, sparam, stages, bias loop) each took 15 to 36 percent longer than in 913aded's run, and the additions (the step with a tone at ss_cold, the off-level fault, the model's settling deck on the default solver under the one-shot fault) account for about 12 minutes. The model's settling deck then went from 50 to 100 ps: at the five corners it reads 73.63 to 113.45 ns against 73.75 to 113.67 ns at 50 ps, and the one-shot fault still misses the row (305 to 384 ns at tt, ss_cold and ss_hot).

The clean-clone CI run of f35dd0b, with the model's settling deck at 100 ps, took 100.4 CPU-minutes (1041 s wall). Its figures equal those of 8c0a0be's run except the model's line settling.
