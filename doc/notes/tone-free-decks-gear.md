# CI over its CPU budget: tone-free decks held to a 20 ps step

The clean-clone CI run of 1f8f1fe took 139.6 CPU-minutes against 110. Each bench was then timed alone at tt, one thread a run, six runs at a time (outside CI). The decks with no tone were among the costliest: a line-settling run took 76 CPU-seconds, a supply run 70, a step run 67, and a run of the model's settling deck 65 at tt and up to about 100 at the other corners. CI runs the line-settling deck 20 times (five corners, ten mismatch samples, the one-shot fault at five corners) and the supply deck 13 times. Every one of these decks sat at its 20 ps largest step (17,500 time points in 350 ns), although nothing in them moves at RF, because the trapezoidal rule stalls on the hbt self-heating a few ns after an en or gstep edge at larger steps. With no largest step a line-settling run at tt was still going after 107 CPU-seconds and was stopped, with or without gear, and with 100 ps the trapezoidal rule stopped at ff_hot ("Timestep too small" on stage 2's Q3).

Fix: these decks integrate with gear, which does not stall. The line-settling and model settling decks take a 50 ps largest step, and the step deck and the wake transients of the supply decks take 100 ps. Runs outside CI, at every corner:

| Deck | Before (trapezoidal, 20 ps) | Gear |
|---|---|---|
| line settling, tt | 95.73 ns | 95.55 ns at 50 ps (94.59 ns at 100 ps, 95.70 ns at 20 ps) |
| line settling, five corners | 73.65 to 112.76 ns | 72.97 to 112.59 ns |
| line settling, ten samples at tt | 94.85 to 97.38 ns | 94.60 to 97.18 ns |
| model settling, five corners | 74.4 to 112.6 ns | 74.1 to 112.42 ns |
| step time, five corners | 24.09 to 35.08 ns | 24.07 to 35.07 ns |
| supply, active current at tt | 10.49 mA | 10.494 mA |
| supply, power-down current at ff_hot | 0.962 uA | 0.9617 uA |

The "before" figures are those of the clean-clone CI run of 1f8f1fe. The one-shot fault still misses both settling rows at every corner (230 to 315 ns on the macro, 238 to 377 ns in the model), and every run of the line-settling deck converged, ten mismatch samples at each corner included. A line-settling run now takes about 27 CPU-seconds at tt, a step run about 13 and a supply run about 22.
