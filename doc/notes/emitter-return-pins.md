# Emitter return pins on the macro edge take the stage K below 1

The top cell was first planned with all thirteen ports on its edge. The emitter return of each stage (rtn1, rtn2) ends at the bottom edge of its stage, above the routing channel and the bias. From there the nearest macro edge is about 35 um away for stage 1 (the left edge) and about 70 um for stage 2 (the right edge), so a strap to the edge would be 40 to 110 um long and add 20 pH or more to the 6.0 pH of the drawn strap.

A run with the return model raised to 25 pH and 0.12 ohm (sparam, stages and noise at tt, ss_hot and ff_cold, on the extracted core with the enable from its schematic, before the top cell existed) gave a least stage K of 0.271 at ff_cold and at most 0.628 at any of the three corners, against 1.33 or more with 6.0 pH. The macro's K stayed at 2.86 or more and S21 moved by less than 0.1 dB, so only the stage rows showed it. The inductance sits in Q2's emitter, in series with the shared return of the fT doubler.

Fix: rtn1 and rtn2 end on TopMetal2 pads of 7.1 by 8 um placed over the port end of each strap, where the chip's ground plane lands on them from above. The strap model of 6.0 pH and 0.065 ohm stays as drawn. The other eleven ports, including the cascode bypass returns rtnc1 and rtnc2, are on the edge.
