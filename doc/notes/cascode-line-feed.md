# Cascode line short of current at ss_cold

The first cut of the cascode lines fed line 1 from six pmos mirror units (300 uA). At ss, -40 C and 2.3 V the line sits only 0.15 V under vdd, so the feed devices run in triode, and the stack under vcas carried 146 uA against the 200 uA or more that the line needs to stay stiff when the steering switch draws from it.

Fix: nine feed units. The stack then carries 190 to 350 uA over the corners (schematic operating points at the five corners), and the active supply current rises to 10.5 mA at tt. Stage 2's line, which feeds only its cascode base current, keeps four units (75 to 150 uA in its stack).
