Haavi model, noise of each bare stage against six source impedances at 24 GHz, stage 1 in the low-gain state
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

* sources and loads are noiseless, the 290 k source noise enters through the definition of f
vs1 src1 0 dc 0 ac 1
rs1 src1 m1 50 noisy=0
ls1 m1 n1 1f
cs1 n1 in1 1
xs1 in1 o1 vb1 vb2 vcas gs gf rtn1 rtnc1 vdd 0 stage
xret1 rtn1 0 ret l={lret} r={rret}
xretc1 rtnc1 0 ret l={lretc} r={rretc}
xfeed1 vdd f1 coil l={ld1}
lchoke1 f1 o1 1m
cblock1 o1 p1 1m
rl1 p1 0 50 noisy=0

vs2 src2 0 dc 0 ac 1
rs2 src2 m2 50 noisy=0
ls2 m2 n2 1f
cs2 n2 in2 1
xs2 in2 o2 vb1 vb2 vcas2 goff vdd rtn2 rtnc2 vdd 0 stage
xret2 rtn2 0 ret l={lret} r={rret}
xretc2 rtnc2 0 ret l={lretc} r={rretc}
xfeed2 vdd f2 coil l={ld2}
lchoke2 f2 o2 1m
cblock2 o2 p2 1m
rl2 p2 0 50 noisy=0

.control
set num_threads=1
* source impedances at 24 ghz: 50, 25, 100, 50+j50, 50-j50, 25+j40 ohm
* the vectors are made before any analysis, so they stay in the constant plot
compose rsource values 50 25 100 50 50 25
compose lsource values 1f 1f 1f 0.33157n 1f 0.26526n
compose csource values 1 1 1 1 0.13263p 1
foreach case 0 1 2 3 4 5
  alter rs1 = rsource[$case]
  alter ls1 = lsource[$case]
  alter cs1 = csource[$case]
  alter rs2 = rsource[$case]
  alter ls2 = lsource[$case]
  alter cs2 = csource[$case]
  noise v(o1) vs1 lin 1 24e9 24e9
  write noise_stage1_{$case}.raw inoise_spectrum
  noise v(o2) vs2 lin 1 24e9 24e9
  write noise_stage2_{$case}.raw inoise_spectrum
end
.endc
.end
