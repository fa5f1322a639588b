# Steering alone moves the input out of the fixed Lg's match

The first gain step was the steering pair alone on stage 1's node x, with gs at vcas. Lower gain in stage 1 lowers the loop gain of its shunt feedback, so the parallel resistance at b1 rises from 100 to 230 ohm (high-gain state, over the corners) to 240 to 460 ohm, while its capacitance rises from about 38 to 50 fF. The fixed Lg (74 ohm at 24 GHz) matches a parallel resistance near 160 ohm, so the low-gain S11 fell to -5 to -7 dB.

Runs outside CI, sparam at the five corners on the last extracted core with the new devices written into its netlist by hand, 1 dB of S21 step being about 1 dB less gain at ld1:

| Attempt | S21 step (dB) | Worst low-gain S11 (dB) | Worst high-gain S11 (dB) | Cost |
|---|---|---|---|---|
| 30 steering emitters, match as drawn | 8.7 to 10.3 | -5.04 (ss_hot) | -10.85 (ss_hot) | none |
| 30 emitters, best xcsh and xcin for both states | as above | -6.7 | -10.8 | none |
| 30 emitters, feedback rppd cut to about 420 ohm, best xcsh and xcin | 8.3 to 9.7 | -8.7 | -12.0 | high-gain NF 6.19 dB at ss_hot (match as drawn) |

The second and third rows take xcsh and xcin from a grid computed on the simulated S11 with the two capacitors de-embedded, which reproduced the simulated S11 of the drawn values to 0.01 dB.

Cause: the input resistance of a shunt-feedback stage is Rf / (1 + Av), and a step of 10 dB in Av moves it by more than the fixed L-match can follow.

Fix: a second feedback branch, switched on with the steering pair, lowers Rf in the low-gain state by as much as the steering raises the input resistance, so the two states present nearly the same load to Lg (146 against 150 ohm and 55 fF both at tt in the run that chose the switch). The switch is an hv pmos on the vdd side of the branch, with its well on vdd and its b1 side DC-blocked and bled to vdd, because a switch at b1's level cannot turn on at ss_cold. With it the low-gain S11 is -15 dB or better and the high-gain S11 -14.5 dB or better at every corner (sparam_low and sparam on the same hand-edited netlist).
