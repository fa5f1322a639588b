# Operating point of the extracted core stalls in gmin stepping

The flat extracted core (239 devices, 1650 wiring capacitors) starts its operating point from a singular matrix, reported at nodes between two units of the rsil and rhigh chains. ngspice then falls back to dynamic gmin stepping, which took 34 s for one operating point at tt with Ld1 at 0.50 nH, against 3 s with the coils of the first run, so a run could time out or land elsewhere on a small change of any value.

Fix: both configurations pass `rshunt=1e12` to every simulation, a 1 pS shunt on every node, the size of the default gmin. The same operating point then takes 0.7 s and gives the same line voltages to within 1 uV. The dcop deck's power-down run with gmin at 1e-15 lowers the shunt to 1e15 ohm as well, so that it still shows that no junction is held up by a simulator conductance.
