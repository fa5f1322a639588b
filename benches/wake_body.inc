* macro, reference and tone shared by the wake decks, gstep driven by the including deck's vstep
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp
.include build/extracted/top.spice
.include cells/haavi.sp

* KLU solves the extracted macro 10 to 20 percent faster than the default solver, with the same
* figures to the last printed digit at tt. The supply and step decks find no operating point with it.
.option klu

ren enp en 1k
rstep stepp gstep 1k
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xdut rfin rfout en gstep iref vdd 0 haavi

* -40 dbm available from a 50 ohm source
vtone src 0 sin(0 6.3246m 24e9)
rs src rfin 50
rl rfout 0 50

* The tone decks take a 5 ps largest step. Against 4 ps at tt and ss_hot the wake moved by
* 0.13 ns and the gain by 0.09 dB at most, in three quarters of the time.
* Each wake deck stops 230 ns after its last en edge, which covers the 200 ns limit, the 20 ns
* settled window and 10 ns more, so that a wake beyond the limit still fails.
.save v(rfout) v(src) v(en) v(xdut.xt.qc) v(xdut.xt.vb1) v(xdut.xt.vb2)
