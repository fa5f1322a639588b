* macro between two 50 ohm ports, gstep driven by the including deck's vstep
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp
.include build/extracted/top.spice
.include cells/haavi.sp

vsup vdd 0 {vdd}
ven enp 0 {vlogic}
ren enp en 1k
rstep stepp gstep 1k
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xdut rfin rfout en gstep iref vdd 0 haavi

v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
