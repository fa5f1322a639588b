# Input compression of the low-gain state

The low-gain state reaches an input P1dB of -13.6 dBm at tt but only -17.2 dBm at ss_cold and -16.1 dBm at ss_hot in the model (model_low), against its row of -15 dBm at every corner. The compression deck on the extracted macro gives -13.4 dBm at tt and -16.4 dBm at ss_hot.

Cause: at the slow corners stage 2 compresses at a small input. It was first read as saturation of Q1, because at ss_cold its cascode emitter x sat at 0.94 V and Q1's base at 1.01 V, so Q1's collector-base junction was 0.07 V forward at DC. The cascode lines that follow Vbe later showed that the input swing on Q1's and Q2's junctions sets it, in both gain states (see the last paragraph). The step takes about 11 dB off the signal at ld1, but the stage behind it then saturates near 120 mV, and stage 1 in the low-gain state compresses at a similar input.

Attempts, compression deck (-40 to -4 dBm, settled starts, read from 3 to 6 ns) in the low-gain state, runs outside CI:

| Attempt | Netlist | Input P1dB, measured (dBm) |
|---|---|---|
| 20 steering emitters, 15 um switch with about 580 ohm | hand-edited netlist of the gain-step note | -15.1 (tt), -19.1 (ss_cold), -17.9 (ss_hot) |
| 20 emitters, 30 um switch with 190 ohm, the present snubber and Cout | hand-edited netlist | -13.7 (tt), -16.9 (ss_cold), -16.3 (ss_hot) |
| 30 emitters (a third steering device added to the drawn netlist) | extracted core plus one device a stage | -12.7 (tt), -16.7 (ss_cold), -16.0 (ss_hot), with the step at 13.7 dB at ff_cold |

A larger step gains a few tenths of a dB at the slow corners while it pushes the step toward its 14 dB limit and the noise figure further up. More headroom between x and Q1's base at -40 C was expected to move the slow corners. The cascode lines that follow Vbe gave it (0.21 V or more at every corner), and the low-gain P1dB at ss_cold moved by only 0.27 dB, so saturation of Q1 was not the cause (see the note on cascode headroom and compression). The row ip1db_low stands in signoff/pending with its best figure.
