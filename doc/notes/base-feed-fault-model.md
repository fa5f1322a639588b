# The base-feed fault in the model's stage decks

With the base feeds of Q1 and Q2 swapped (the planted fault base_feeds_swapped), Q2's base sits at vb1 and the stage draws about 30 mA at tt. The macro still simulates at tt, so the fault is caught by idd_on. In the model's stage decks at ss_hot and ff_hot the operating point fails (gmin and source stepping fail, then "Transient op failed, timestep too small" on the bias reference), because Q2 runs away thermally. At tt, ss_cold and ff_cold the model's NF reads 5.29, 4.61 and 3.85 dB, under the 6 dB of model_nf. Before the gain step the same fault gave 7.08 dB at ss_hot and was caught there.

A crash is no catch, so the fault entry base_feeds_swapped_model stays in the configuration as a listed miss in signoff/pending. The one-shot fault, whose patch is already planted for line_settle, moves the model's line-settling term from 94 to 289 ns at tt and is caught by model_line_settle at every corner (fault one_shot_rc_tenth_model). Runs: model_noise at the five corners in a patched copy, outside CI.

With the enable drawn, the model's decks take the extracted enable from the macro's layout, and the whole `make signoff` run of the drawn macro (the run that the README names) found the operating points of the patched stage decks at all five corners. The model's NF under the fault read 5.32, 4.64, 6.73, 5.84 and 3.87 dB at tt, ss_cold, ss_hot, ff_hot and ff_cold, so model_nf catches the fault at ss_hot and the entry left signoff/pending. Why the drawn enable lets the operating point converge at ss_hot and ff_hot was not looked into, so a later change of the enable may bring the crash back.
