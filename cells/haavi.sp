.subckt haavi rfin rfout en iref vdd vss
xen en iref irefi pd pdb qc vdd vss enable
xcore in ld1 ld2 rfout irefi vb1r vb1 vb2r vb2 pd pdb qc rtn1 rtn2 rtnc1 rtnc2 vdd vss core

* coils and returns outside the core
xlg rfin in coil l=0.47n
xld1 vdd ld1 coil l=0.6n
xld2 vdd ld2 coil l=0.6n
xret1 rtn1 vss ret
xret2 rtn2 vss ret
xretc1 rtnc1 vss ret l=5p r=0.05
xretc2 rtnc2 vss ret l=5p r=0.05
.ends haavi
