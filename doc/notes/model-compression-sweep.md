# Stepped compression sweep read too little compression

The first model took one stage's compression from a single transient whose tone stepped every 1.5 ns from -40 to -2 dBm. It put the model's input P1dB at -19.5 dBm at tt, against -21.78 dBm measured by `make compression` on the extracted macro.

Cause: under a large tone the rectified base currents move the stage bias, and in one long transient each step inherits the drift of the steps before it. At the same input amplitude the stepped sweep read 0.14 dB of gain drop where a settled start read 0.25 dB (119 mV), and 0.25 against 0.39 dB (150 mV). Driving the stage from the source impedance that stage 1 presents (about 30 + j48 ohm) was also tried and read less compression, not more.

Fix: the model's compression deck starts each of six powers from a settled operating point and reads the 3 to 6 ns window, as the macro's compression deck does. The model then gives -20.96 dBm at tt and -23.46 dBm at ss_hot, 0.8 and 1.1 dB above the measured figures. The rest is stage 1's own compression and the source impedance, which the single-stage cubic does not see.
