Haavi bias line settling after a rising en, from a settled off state, no tone
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp
.include build/extracted/top.spice
.include cells/haavi.sp

* No KLU here, unlike the wake decks. With the one-shot fault at ss_hot it found no power-down
* operating point, where the default solver does.

vsup vdd 0 {vdd}
ven enp 0 pwl(0 0 5n 0 5.1n {vlogic})
ren enp en 1k
vstep stepp 0 0
rstep stepp gstep 1k
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xdut rfin rfout en gstep iref vdd 0 haavi
rs rfin 0 50
rl rfout 0 50

.save v(en) v(xdut.xt.qc) v(xdut.xt.vb1) v(xdut.xt.vb2)

.control
set num_threads=1
* Gear integration with a 100 ps largest step. The trapezoidal rule stalls on the hbt
* self-heating a few ns after the en edge once the step passes 20 ps (at ff_hot with 100 ps);
* gear does not, at any corner, over mismatch or with the one-shot fault. At tt, gear reads
* 94.59 ns at 100 ps, 95.55 ns at 50 ps and 95.70 ns at 20 ps, against 95.73 ns with the
* trapezoidal rule at 20 ps; 100 ps takes a fifth of the time of the trapezoidal rule.
option method=gear
tran 10p 350n 0 100p
write settle.raw
.endc
.end
