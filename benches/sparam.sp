Haavi S-parameters, 1 to 60 GHz
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp
.include build/extracted/core.spice
.include cells/haavi.sp

vsup vdd 0 {vdd}
ven enp 0 {vlogic}
ren enp en 1k
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xdut rfin rfout en iref vdd 0 haavi

v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
sp lin 119 1e9 60e9
write sparam.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
