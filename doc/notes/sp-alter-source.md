# alter of a source before sp

The two-state S-parameter deck first switched gstep with `alter vstep dc = ...` between two `sp` analyses. The operating point after the alter showed the low-gain state (gs at 1.97 V at tt), but the second `sp` returned the high-gain S-parameters to the last digit, so the step read 0 dB.

Fix: the level is a parameter of the source (`{step*vlogic}`), set by `alterparam step=1` followed by `reset`, after which the second `sp` gives the low-gain state. The decks that change state between analyses use that form.
