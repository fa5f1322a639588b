# Cascode headroom does not set the compression at ss_cold

The cascode lines were rebuilt so that vcas follows vbe(Q1) + vbe(Q3) + ve1, with the aim of lifting the input P1dB at the slow corners, where Q1's collector-base junction used to sit 0.07 V forward (x - b1 at ss_cold). The headroom now holds at 0.21 V or more at every corner in both gain states, but the measured compression at ss_cold did not move.

Cause: stage 2 compresses on the size of its input swing, not on its DC headroom. Stage 2's own 1 dB point, from its cubic in the chain, is 134 mV peak at its input (ld1) at ss_cold against 193 mV at tt, and Q1's and Q2's base-emitter junctions share that swing. At -40 C the thermal voltage is 20 mV, so the same swing drives the junctions further into their exponential, and stage 1 has 2 dB more gain there. A forward bias of 0.07 V on Q1's collector-base junction does not saturate it at -40 C, and at the 1 dB point the ld2 swing (about 0.25 V peak) leaves Q3's collector-base junction far from conduction.

Attempts, compression deck of the macro (tone from a settled active start, read from 3 to 6 ns) at ss_cold on the schematic, runs outside CI:

| Attempt | High-gain P1dB (dBm) | Low-gain P1dB (dBm) |
|---|---|---|
| fixed vcas drop (the bias before this change), x - b1 -0.07 V | -24.98 | -17.03 |
| vcas from the Vbe stack, x - b1 0.24 V for both stages | -24.99 | -16.76 |
| stage 2 line swept, x - b1 of stage 2 from 0.12 to 0.28 V and Q3's collector-base voltage from 0.23 to 0.07 V | -24.97 to -25.01 | not run |
| Q1 current raised 25 percent (five line-1 reference units in place of four) | -24.38 | -16.46 |

The three attempts aimed at the rows leave the high-gain row (at least -20 dBm) about 5 dB short and the low-gain row (at least -15 dBm) about 1.5 dB short. The low-gain row's earlier attempts on the steering pair are in the note on the low-gain compression. A larger Q1 current moves both rows by a few tenths of a dB and costs noise, current and match, so it was not adopted. Reaching -20 dBm at ss_cold would take less gain ahead of stage 2 at the cold corners or a stage 2 that takes a larger swing, and the two stages must stay identical. Both measured rows stay in signoff/pending with their best figures.

The stage 2 line split was set by the ceilings instead, because the sweep shows no compression preference: Q1's headroom at least 0.2 V at ff, 85 C and 2.5 V, where it is least, and Q3's collector-base voltage at most about 0.58 V there.
