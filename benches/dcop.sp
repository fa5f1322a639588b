Haavi DC operating points, active in both gain states and power-down
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp
.include build/extracted/top.spice
.include cells/haavi.sp

vsup vdd 0 {vdd}
ven enp 0 {vlogic}
ren enp en 1k
.param step=0
vstep stepp 0 {step*vlogic}
rstep stepp gstep 1k
biref vdd irefm i=20u*tanh(max(v(vdd)-v(irefm),0)/0.1)
viref irefm iref 0
xdut rfin rfout en gstep iref vdd 0 haavi
rs rfin 0 50
rl rfout 0 50

.control
set num_threads=1
set width=400
listing e > listing.txt
op
write dcop_on.raw all
show q : ic ib > q_on.txt

alter ven dc=0
op
write dcop_off.raw all
show q : ic ib > q_off.txt

* power-down once more with gmin and the node shunt far below their defaults, so that no
* reverse-biased junction is held up by the simulator's own conductance
option gmin=1e-15 rshunt=1e15
op
write dcop_off_gmin.raw all

* active in the low-gain state, gmin and the node shunt back at their usual values
option gmin=1e-12 rshunt=1e12
alterparam step=1
reset
op
write dcop_low.raw all
show q : ic ib > q_low.txt
.endc
.end
