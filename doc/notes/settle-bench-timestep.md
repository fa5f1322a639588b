# Line-settling transient stalls at a 50 ps step

The tone-free line-settling deck first ran 800 ns at a 50 ps largest step. With the planted one-shot fault at ff_hot it stalled a few ns after the en edge, as the supply transient did at larger steps, because the HBT self-heating node moves fast when the lines charge without the quick-charge pulse. A stalled run is a crash and not a catch.

Fix: the deck runs 600 ns at a 20 ps largest step, about 59 CPU seconds a run on the extracted core at tt. The lines drift by under 3 uV over the last 100 ns (settle ``vb1_tail_drift_mv``), so the final values are final.
