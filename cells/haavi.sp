.subckt haavi rfin rfout en gstep iref vdd vss
xen en gstep iref irefi vcas pd pdb qc gs gf vdd vss enable
xcore in ld1 ld2 rfout irefi vb1r vb1 vb2r vb2 vcas pd pdb qc gs gf rtn1 rtn2 rtnc1 rtnc2 vdd vss core

* coils and returns outside the core
xlg rfin in coil l={lg}
xld1 vdd ld1 coil l={ld1}
xld2 vdd ld2 coil l={ld2}
xret1 rtn1 vss ret l={lret} r={rret}
xret2 rtn2 vss ret l={lret} r={rret}
xretc1 rtnc1 vss ret l={lretc} r={rretc}
xretc2 rtnc2 vss ret l={lretc} r={rretc}
.ends haavi
