# Switch capacitance of the switched feedback branch

A first switch of 60 um with its gate driven straight from a low-impedance node took the high-gain S21 down by about 3 dB at every corner and left the low-gain S11 at -4 to -6 dB. Its channel, about 70 fF to an AC ground through the gate, hung on b1 through the 0.22 pF block in the low-gain state (108 fF at b1 against 42 fF with an ideal branch). In the high-gain state its off junction, with the branch resistor in series, loaded the stage output with about 670 ohm.

Fix: the gate is fed through 20 kohm (xrgf), so that at 24 GHz it follows the channel and the channel no longer loads b1, and the switch is cut to 30 um, so that its 11 fF a side barely loads the output through xrf2 in the high-gain state. With 30 um the on resistance is 160 to 310 ohm over the corners, in series with the 190 ohm xrf2. A 20 um switch gave 1 dB more high-gain S21 but a larger difference between the two states' input resistance, and the 30 um one was kept. These runs were sparam and noise at the five corners on the hand-edited netlist of the gain-step note, outside CI.
