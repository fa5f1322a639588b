Haavi model, bare stage two-ports with stage 1 in the low-gain state, and the output dc block
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp

vsup vdd 0 {vdd}
ven enp 0 {vlogic}
ren enp en 1k
vstep stepp 0 {vlogic}
rstep stepp gstep 1k
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xen en gstep iref irefi vcas glim goff pd pdb qc gs gf vdd 0 enable
xb irefi vb1 vb2 vcas vcas2 glim goff vb1r vb2r vb1r vb2r pd pdb qc vdd 0 bias

* each collector is fed through its own load coil behind a choke, so the stage keeps
* the macro's dc drop while the coil stays out of the two-port
xs1 in1 o1 vb1 vb2 vcas gs gf rtn1 rtnc1 vdd 0 stage
xret1 rtn1 0 ret l={lret} r={rret}
xretc1 rtnc1 0 ret l={lretc} r={rretc}
xfeed1 vdd f1 coil l={ld1}
lchoke1 f1 o1 1m
cblock1 o1 p2 1m

xs2 in2 o2 vb1 vb2 vcas2 goff vdd rtn2 rtnc2 vdd 0 stage
xret2 rtn2 0 ret l={lret} r={rret}
xretc2 rtnc2 0 ret l={lretc} r={rretc}
xfeed2 vdd f2 coil l={ld2}
lchoke2 f2 o2 1m
cblock2 o2 p4 1m

xcout p5 p6 cout

v1 in1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
v3 in2 0 dc 0 ac 0 portnum 3 z0 50
v4 p4 0 dc 0 ac 0 portnum 4 z0 50
v5 p5 0 dc 0 ac 0 portnum 5 z0 50
v6 p6 0 dc 0 ac 0 portnum 6 z0 50

.control
set num_threads=1
op
sp lin 237 1e9 60e9
write stages.raw frequency s_1_1 s_1_2 s_2_1 s_2_2 s_3_3 s_3_4 s_4_3 s_4_4 s_5_5 s_5_6 s_6_5 s_6_6
.endc
.end
