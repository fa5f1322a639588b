* macro with the supply ramp and the en wake of the supply decks, gstep driven by the including deck's vstep
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp
.include build/extracted/top.spice
.include cells/haavi.sp

.param en_on=0 ramp=1 wake=10u
vsup vdd 0 dc {vdd} pwl(0 {(1-ramp)*vdd} 1u {vdd})
ven enp 0 dc {en_on*vlogic} pwl(0 0 {wake} 0 {wake+0.1n} {vlogic})
ren enp en 1k
rstep stepp gstep 1k
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xdut rfin rfout en gstep iref vdd 0 haavi
rs rfin 0 50
rl rfout 0 50

.save v(vdd) v(en) v(xdut.xt.pd) v(xdut.xt.qc) i(vsup)
