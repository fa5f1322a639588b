# Off-level tap of its own took the power-down current to 1.55 uA

The steering pairs' off level (goff) was first held in power-down by a tap of its own near 0.3 vdd, rhigh of 2.8 and 1.2 Mohm from vdd to vss. On the schematic at ff_hot (2.5 V, 85 C) the power-down current rose from 0.59 to 1.55 uA, because rhigh at bcs and 85 C sits well under its nominal value. The extracted macro reads about 0.37 uA above its schematic there, so the power-down row (2 uA) would have kept under 0.1 uA of margin.

Fix: goff is the middle of the power-down divider's lower leg (xrdb1 and xrdb2, 1.95 Mohm each, in place of one 3.9 Mohm resistor). In power-down the leg conducts and holds goff at 0.3 vdd, as the separate tap would have. While active, the leg is open at its foot and xrdb1 feeds about 0.7 uA from vcas into the goff diode, which holds the level. The power-down current is back at its old value on the schematic (0.592 uA at ff_hot), and no rhigh is added. Runs outside CI, on the schematic.
