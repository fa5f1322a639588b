# Noise figure of the low-gain state

The low-gain state misses its own row of 8 dB at every corner. On the extracted macro it reads 8.5 to 11.1 dB (noise_low), against 2.9 to 5.3 dB in the high-gain state. At ss_hot the largest share of the output noise is stage 1's cascode Q3 (about 30 percent), then stage 1's Q1 and Q2 (12 and 9 percent), the steering pair (10 percent) and stage 2's Q1 and Q2 (12 percent together).

Cause: the steering pair divides the current at x at random, so the partition noise of the steered current reaches the output while the signal is divided by three, and stage 2's noise then sits behind a stage 1 of about 0 dB gain. The feedback branch that holds the match adds its own thermal noise. A smaller step lowers the noise figure, but it also leaves more signal at ld1, and the signal at ld1 sets the input compression that the low-gain state is for.

Attempts, sparam and noise at the five corners on the hand-edited netlist of the gain-step note, outside CI. The gain at ld1 is the voltage at ld1 against the source's available voltage at 24 GHz at ss_cold, the corner whose compression asks the most of it (about 20 dB in the high-gain state before the change).

| Steering emitters, switch, xrf2 | S21 step (dB) | Low-gain NF (dB) | Gain at ld1, ss_cold (dB) |
|---|---|---|---|
| 10, 20 um, about 360 ohm | 8.0 to 8.8 | 6.0 to 8.7 | 11.2 |
| 10, 30 um, 190 ohm | 9.1 to 10.7 | 6.9 to 9.6 | 9.2 |
| 20, 15 um, about 580 ohm | 9.4 to 9.9 | 6.5 to 9.4 | 10.0 |
| 20, 30 um, 190 ohm (kept) | 11.4 to 13.0 | 8.2 to 11.0 | 6.8 |
| 30, 20 um, about 360 ohm | 12.0 to 12.9 | 8.0 to 11.0 | 7.2 |
| 30, 30 um, 190 ohm | 12.0 to 13.2 | 8.5 to 11.5 | 6.2 |

The first row meets 8 dB at three corners but leaves its step at the 8 dB limit and 11 dB of gain at ld1, which moves the input P1dB by only about 9 dB at ss_cold. The third row's measured low-gain input P1dB was -15.1 dBm at tt, -19.1 dBm at ss_cold and -17.9 dBm at ss_hot (compression deck, same netlist). No row meets both the noise figure and the compression of the low-gain state, so the design keeps 20 steering emitters and the 30 um switch, and the row nf_low stands in signoff/pending with its best figure.
