Haavi gain step, gstep rising and falling while active, bias lines and stage 1 bases, no tone
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp
.include build/extracted/top.spice
.include cells/haavi.sp

* gstep rises at 5 ns and falls at 155 ns, each window 150 ns long, which covers the
* 100 ns limit with 50 ns more in which a line must stay within 1 mv
vsup vdd 0 {vdd}
ven enp 0 {vlogic}
ren enp en 1k
vstep stepp 0 pwl(0 0 5n 0 5.1n {vlogic} 155n {vlogic} 155.1n 0)
rstep stepp gstep 1k
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xdut rfin rfout en gstep iref vdd 0 haavi
rs rfin 0 50
rl rfout 0 50

.save v(gstep) v(xdut.xt.gs) v(xdut.xt.gf) v(xdut.xt.vb1) v(xdut.xt.vb2) v(xdut.xt.vcas) v(xdut.xt.goff)
.save v(xdut.xt.xc_xs1_b1) v(xdut.xt.xc_xs1_b2)

.control
set num_threads=1
* gear with a 100 ps largest step, because the trapezoidal rule stalls on the hbt self-heating
* at larger steps than 20 ps; against the trapezoidal rule at 20 ps in the CI run of 1f8f1fe,
* the least, typical and greatest step times moved by 0.03 ns at most, in a fifth of the time
option method=gear
tran 10p 305n 0 100p
write step.raw
.endc
.end
