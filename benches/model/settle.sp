Haavi model, bias line settling after a rising en with both stages on the lines
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp

* No KLU here, unlike the compression decks: with the steering pairs' off level in the bias it
* found no power-down operating point at ss_hot.

vsup vdd 0 {vdd}
ven enp 0 pwl(0 0 5n 0 5.1n {vlogic})
ren enp en 1k
vstep gstep 0 0
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xen en gstep iref irefi vcas glim goff pd pdb qc gs gf vdd 0 enable
xb irefi vb1 vb2 vcas vcas2 glim goff vb1r vb2r vb1r vb2r pd pdb qc vdd 0 bias

xs1 in1 ld1 vb1 vb2 vcas goff vdd rtn1 rtnc1 vdd 0 stage
rt1 in1 0 50
xld1 vdd ld1 coil l={ld1}
xret1 rtn1 0 ret l={lret} r={rret}
xretc1 rtnc1 0 ret l={lretc} r={rretc}
xs2 in2 ld2 vb1 vb2 vcas2 goff vdd rtn2 rtnc2 vdd 0 stage
rt2 in2 0 50
xld2 vdd ld2 coil l={ld2}
xcout ld2 out cout
rl out 0 50
xret2 rtn2 0 ret l={lret} r={rret}
xretc2 rtnc2 0 ret l={lretc} r={rretc}

.save v(en) v(qc) v(vb1) v(vb2)

.control
set num_threads=1
* gear and a 100 ps largest step, as in the line-settling bench of the macro
option method=gear
tran 10p 350n 0 100p
write settle.raw
.endc
.end
