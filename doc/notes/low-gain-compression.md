# Input compression of the low-gain state

The low-gain state reaches an input P1dB of -13.6 dBm at tt but only -17.2 dBm at ss_cold and -16.1 dBm at ss_hot in the model (model_low), against its row of -15 dBm at every corner. The compression deck on the extracted macro gives -13.4 dBm at tt and -16.4 dBm at ss_hot.

Cause: at the slow corners stage 2 compresses at a small input. At ss_cold its cascode emitter x sits at 0.94 V and Q1's base at 1.01 V, so Q1's collector-base junction is already 0.07 V forward at DC, and the swing on x (about 60 mV for each 100 mV at the stage input, high-gain state before the step was added) drives Q1 into saturation. The high-gain state shows the same mechanism, which is why its own compression is worst at ss_cold. The step takes about 11 dB off the signal at ld1, but the stage behind it then saturates near 120 mV, and stage 1 in the low-gain state compresses at a similar input.

Attempts, compression deck (-40 to -4 dBm, settled starts, read from 3 to 6 ns) in the low-gain state, runs outside CI:

| Attempt | Netlist | Input P1dB, measured (dBm) |
|---|---|---|
| 20 steering emitters, 15 um switch with about 580 ohm | hand-edited netlist of the gain-step note | -15.1 (tt), -19.1 (ss_cold), -17.9 (ss_hot) |
| 20 emitters, 30 um switch with 190 ohm, the present snubber and Cout | hand-edited netlist | -13.7 (tt), -16.9 (ss_cold), -16.3 (ss_hot) |
| 30 emitters (a third steering device added to the drawn netlist) | extracted core plus one device a stage | -12.7 (tt), -16.7 (ss_cold), -16.0 (ss_hot), with the step at 13.7 dB at ff_cold |

A larger step gains a few tenths of a dB at the slow corners while it pushes the step toward its 14 dB limit and the noise figure further up. What would move the slow corners is more headroom between x and Q1's base at -40 C (a cascode base that follows Vbe), which is a change to the bias block and not to the step. The row ip1db_low stands in signoff/pending with its best figure.
