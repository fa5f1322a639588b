Haavi core S21 at 24 GHz, with its coils and returns and an ideal reference
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp

vsup vdd 0 {vdd}
iref vdd irefi dc 20u
vpd pd 0 0
vpdb pdb 0 {vdd}
vqc qc 0 0
xdut in ld1 ld2 out irefi vb1r vb1 vb2r vb2 vcas glim goff pd pdb qc goff vdd rtn1 rtn2 rtnc1 rtnc2 vdd 0 core

xlg p1 in coil l={lg}
xld1 vdd ld1 coil l={ld1}
xld2 vdd ld2 coil l={ld2}
xret1 rtn1 0 ret l={lret} r={rret}
xret2 rtn2 0 ret l={lret} r={rret}
xretc1 rtnc1 0 ret l={lretc} r={rretc}
xretc2 rtnc2 0 ret l={lretc} r={rretc}

v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
sp lin 3 23e9 25e9
let s21 = db(s_2_1)
let s21_24g_db = s21[1]
echo "s21_24g_db = $&s21_24g_db"
.endc
.end
