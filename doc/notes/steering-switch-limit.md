# Current-limited steering switch: vcas movement against the steered share

With gs ramped from vcas through a limiter of about 45 uA (a pmos of four 10 um by 1 um replicas), vcas still moved 16 to 19.5 mV on a gstep rise on the schematic, against 20 mV allowed. The cascode line is a shunt of two junctions carrying 150 to 250 uA, so its output resistance is about 2 Vt / I, 250 to 420 ohm; drawing 45 uA moves it by that much for the whole ramp. A limiter of 36 uA moved it 16 mV. A limiter of 30 uA in long 1 um devices moved it 13.5 mV, but the limiter then stays in triode once gs arrives, and the steering pair's base current through it lowered b4 - b3 at ss_hot by 3.7 mV against the old 4 um switch, about 1.2 dB less step at the corner where the step is smallest (9.29 dB against 8 dB). Wider devices that lower the triode resistance (200 um by 0.5 um) brought the offset back but moved vcas 17 mV, because more gate and drain charge lands on the limiter's drain when the switch closes. A switched feed that adds the limiter's current to the line in the low-gain state moved vcas 11 to 15 mV, mostly as a 10 mV step between the two states, and needed gf in the bias.

Fix: a limiter of 2.5 replicas of 40 um by 0.5 um (about 30 uA, near weak inversion, so that it has the least triode resistance for its current) and a 16 um switch. On the schematic vcas moved 13.1 to 14.6 mV on a rise and at most 8.9 mV on a fall, and b4 - b3 is within 1.5 mV of the old switch's at every corner (-19.0 against -17.5 mV at ss_hot). Drawn and extracted, the same circuit moved vcas 14.7 to 18.2 mV. Most of that is a spike of about 1 ns as the switch closes: the gf edge couples through the switch's gate into the limiter's drain, and the limiter, still in triode there, passes it to vcas, before the 5 to 9 mV plateau of the ramp itself.

Second fix: a 52 kohm rhigh in series with the switch's gate spreads the gf edge over a few ns. On the schematic vcas then moves 9.5 to 13.3 mV on a rise and at most 4.2 mV on a fall. 104 kohm took another 1 mV off the rise and added 3 mV on the fall, where the switch then turns off while xmsn already pulls gs down.

The price is the step time: gs takes about 40 ns to ramp, and the lines settle 48 to 61 ns after a gstep rise on the schematic, against 24 to 35 ns with the unlimited switch. Runs outside CI, on the schematic and on the extracted macro before the gate resistor was drawn.
