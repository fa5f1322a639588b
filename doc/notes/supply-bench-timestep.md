# Supply bench stalled a few ns after the wake edge

With a 1 ns maximum step, the supply transient stopped with "timestep too small" 1.5 to 2 ns after en rose, at ff_hot and in most mismatch samples there, and at tt with the base feeds swapped. The stalled devices were stage 1's Q1 and the line 1 reference, both with self-heating on. Gear integration and a 0.1 ns step moved the failures without removing them, and a stall voids the run, so a planted fault was not caught.

Fix: the supply transient runs with a 20 ps maximum step, and is shortened to 2.5 us (vdd ramp of 1 us, en rising at 2 us) to keep the run time near 2 minutes. All ten mismatch samples at ff_hot then complete, and the swapped feeds read 29 mA at tt.

## Run time

At 20 ps over the whole 2.5 us, a run took about 103 CPU-seconds, and CI runs the bench twelve times. The vdd ramp with en low now runs as its own 2 us transient at a 1 ns step, because no stage device carries current there. The wake runs as a second transient of 300 ns at 20 ps, from the off operating point at full vdd. A run then takes about 18 CPU-seconds, and both transients completed at tt and ff_hot and in ten mismatch samples at each.

| Corner | Figure | 2.5 us at 20 ps | Split transients |
|---|---|---|---|
| tt | idd_off_ua | 0.6546 | 0.6543 |
| tt | idd_on_ma | 9.8635 | 9.8657 |
| ff_hot | idd_off_ua | 0.9034 | 0.9021 |
| ff_hot | idd_on_ma | 10.1910 | 10.1927 |
