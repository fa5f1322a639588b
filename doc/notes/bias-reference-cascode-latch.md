# Bias latched with both lines high at ss, 85 C

The reference cascodes sat at 0.07 to 0.43 V of Vce at 2.5 V and 85 C, because their base was vcas itself. The first fix hung their base (vcr) 0.3 V below vcas through an rppd fed by a 10 uA nmos unit. The bias loop bench then found a second operating point at ss_hot and at ss, 85 C, 2.5 V, with loop gain near -200 dB. In it both lines sit near 1.6 and 1.3 V, Q1 and Q2 saturate (x at 0.30 V), and the Q3 base current pulls vcas down to 1.36 V. vcr followed vcas down to 0.13 V and turned the reference cascodes off, so c1 and c2 rose to the rail and held the lines high. The first bias, with vcr equal to vcas, has no such state (bias_loop at the same corners).

Fix: vcr hangs from vdd through its own pmos switch and a 64 k rppd, carrying a 10 uA nmos mirror unit, so it no longer depends on vcas. The least reference cascode Vce is 0.33 V (ff_hot), and each reference stays within 0.32 V of the Vce of the stage device that it copies (ss_hot), both from dcop at the five corners and at 2.5 V and 85 C. bias_loop finds its crossings with 60.4 deg or more at the five corners and at the six crossings of benches/crossings.toml (runs outside CI).
