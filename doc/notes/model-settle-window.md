# Model line settling 307 ns at ss_hot

With the cascode lines that follow Vbe, the model's wake term read 307 ns at ss_hot against 112.8 ns from the line-settling bench of the macro. After the quick-charge pulse vb1 now swings from 0.26 mV under its final value to 0.15 mV over it and back, because both cascode lines take their last step at the end of the pulse. The model fitted one exponential from 10 ns after the pulse to the end of its 200 ns deck, and on that short, non-monotonic tail it returned an 890 ns time constant with a 1.3 mV error at the pulse end. Starting the fit 20 or 25 ns after the pulse gave 112.9 ns, and 30 ns gave 391 ns, so the start of the fit was no cure.

Fix: the model's settling deck runs 350 ns, as the macro's line-settling deck does. The longer tail holds the fit, and the model gives 74.4 to 112.6 ns over the corners against 73.7 to 112.8 ns from the macro (runs outside CI). The deck costs about 100 CPU seconds a corner in place of about 60.
