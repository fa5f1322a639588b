# Model stopped by a negative time constant under the base-feed fault

The first whole run with the fault base_feeds_swapped_model ended SIGNOFF FAIL. At ff_cold the model bench exited with "fitted time constant -0.0044 s is not positive", so the fault's row model_nf had no value there, and signoff counts a crash as no catch.

Cause: with the feeds swapped, vb1 at ff_cold is within 0.1 mV of its final value by the time the decay fit starts (10 ns after the quick-charge pulse). The fit then sees only noise, and the unbounded least-squares fit wandered to a negative time constant.

Fix: `haavi.model.fit_decay` holds the time constant between 1 percent and 10 times the fitted span. The settled line then gives an error near zero and a settling time equal to the pulse. A test case with a settled, noisy line was added. The model's line settling moved by at most 0.01 ns at the five corners, and the fault is caught by model_nf at ss_hot (7.08 dB).
