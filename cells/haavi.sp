.subckt haavi rfin rfout en gstep iref vdd vss
xt in ld1 ld2 rfout en gstep iref rtn1 rtn2 rtnc1 rtnc2 vdd vss top

* coils and returns outside the drawn macro
xlg rfin in coil l={lg}
xld1 vdd ld1 coil l={ld1}
xld2 vdd ld2 coil l={ld2}
xret1 rtn1 vss ret l={lret} r={rret}
xret2 rtn2 vss ret l={lret} r={rret}
xretc1 rtnc1 vss ret l={lretc} r={rretc}
xretc2 rtnc2 vss ret l={lretc} r={rretc}
.ends haavi
