# S11 of -6.1 dB at ss_hot on the extracted core

With the schematic's coils (Lg 0.47 nH, Ld1 and Ld2 0.60 nH) the extracted macro gave S11 of -12.1 dB at tt and -6.1 dB at ss_hot, against -13.7 and -12.7 dB on the schematic without wire loads. Extraction adds about 20 fF on b1 (mostly the Metal5 bottom plates of xcin and xcf), 15 fF on the stage output and 6 fF on the stage input. A schematic run with 20 fF added one node at a time took ss_hot to -9.5 dB (b1), -9.0 dB (out) and -9.4 dB (in), against -11.8 dB (e1) and -12.2 dB (x). At ss_hot the stage input became 21 - j14 ohm at 24 GHz, whose parallel resistance of 30 ohm a shunt-C, series-L match cannot bring up to 50 ohm.

Fix: the one coil retune, made on the extracted core at tt. Ld1 falls from 0.60 to 0.40 nH, which moves stage 1's load resonance back up against the added output capacitance and restores the real part that the feedback gives the input. Lg rises from 0.47 to 0.49 nH, which centres the match at 24 GHz at tt (S11 -23.8 dB). Ld2 stays at 0.60 nH, because it moved S11 by under 0.2 dB over 0.55 to 0.65 nH. The values were chosen from grids of Lg and Ld1 at tt and ss_hot (sparam through `signoff sim`, runs outside CI), and are then fixed for every corner. The worst extracted S11 is then -11.2 dB (ss_hot).
