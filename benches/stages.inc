* both stage two-ports, stage 1 in the state that the including deck's vstep sets
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp

vsup vdd 0 {vdd}
ven enp 0 {vlogic}
rstep stepp gstep 1k

* copy a: stage 1 measured, stage 2 loads the lines
rena enp ena 1k
bira vdd irefa i=20u*tanh(max(v(vdd)-v(irefa),0)/0.1)
xena ena gstep irefa irefia vcasa glima goffa pda pdba qca gsa gfa vdd 0 enable
xba irefia vb1a vb2a vcasa vcas2a glima goffa vb1ra vb2ra vb1ra vb2ra pda pdba qca vdd 0 bias
xlga p1 ina coil l={lg}
xs1a ina ld1a vb1a vb2a vcasa gsa gfa rtn1a rtnc1a vdd 0 stage
xretc1a rtnc1a 0 ret l={lretc} r={rretc}
xld1a vdd ld1a coil l={ld1}
cdca ld1a p2 100p
xret1a rtn1a 0 ret l={lret} r={rret}
xs2a in2a ld2a vb1a vb2a vcas2a goffa vdd rtn2a rtnc2a vdd 0 stage
xretc2a rtnc2a 0 ret l={lretc} r={rretc}
rt2a in2a 0 50
xld2a vdd ld2a coil l={ld2}
xcouta ld2a out2a cout
rto2a out2a 0 50
xret2a rtn2a 0 ret l={lret} r={rret}

* copy b: stage 2 measured, stage 1 loads the lines
renb enp enb 1k
birb vdd irefb i=20u*tanh(max(v(vdd)-v(irefb),0)/0.1)
xenb enb gstep irefb irefib vcasb glimb goffb pdb_ pdbb qcb gsb gfb vdd 0 enable
xbb irefib vb1b vb2b vcasb vcas2b glimb goffb vb1rb vb2rb vb1rb vb2rb pdb_ pdbb qcb vdd 0 bias
xlgb in1 in1b coil l={lg}
rt1b in1 0 50
xs1b in1b ld1b vb1b vb2b vcasb gsb gfb rtn1b rtnc1b vdd 0 stage
xretc1b rtnc1b 0 ret l={lretc} r={rretc}
xld1b vdd ld1b coil l={ld1}
cdcb ld1b ld1t 100p
rto1b ld1t 0 50
xret1b rtn1b 0 ret l={lret} r={rret}
xs2b p3 ld2b vb1b vb2b vcas2b goffb vdd rtn2b rtnc2b vdd 0 stage
xretc2b rtnc2b 0 ret l={lretc} r={rretc}
xld2b vdd ld2b coil l={ld2}
xcoutb ld2b p4 cout
xret2b rtn2b 0 ret l={lret} r={rret}

v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
v3 p3 0 dc 0 ac 0 portnum 3 z0 50
v4 p4 0 dc 0 ac 0 portnum 4 z0 50
