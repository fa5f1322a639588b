Haavi model, gain compression at 24 GHz of stage 1 in the low-gain state and stage 2 behind it
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp

* KLU, about 30 percent faster here than the default solver, with the same figures
.option klu

vsup vdd 0 {vdd}
ven enp 0 {vlogic}
ren enp en 1k
vstep stepp 0 {vlogic}
rstep stepp gstep 1k
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xen en gstep iref irefi vcas glim goff pd pdb qc gs gf vdd 0 enable
xb irefi vb1 vb2 vcas vcas2 glim goff vb1r vb2r vb1r vb2r pd pdb qc vdd 0 bias

* both stages in the chain of the core, tone of pin_dbm available from a 50 ohm source through lg
* each stage is measured in its place in the chain, because stage 2 compresses far earlier behind
* stage 1 than behind a linear source of the same 24 ghz impedance
.param pin_dbm=-40
vtone src 0 sin(0 {sqrt(8*50*1m*pow(10, pin_dbm/10))} 24e9)
rs src p1 50
xlg p1 in1 coil l={lg}
xs1 in1 ld1 vb1 vb2 vcas gs gf rtn1 rtnc1 vdd 0 stage
xld1 vdd ld1 coil l={ld1}
xret1 rtn1 0 ret l={lret} r={rret}
xretc1 rtnc1 0 ret l={lretc} r={rretc}
xs2 ld1 ld2 vb1 vb2 vcas2 goff vdd rtn2 rtnc2 vdd 0 stage
xld2 vdd ld2 coil l={ld2}
xcout ld2 out cout
rl out 0 50
xret2 rtn2 0 ret l={lret} r={rret}
xretc2 rtnc2 0 ret l={lretc} r={rretc}

.save v(src) v(in1) v(ld1) v(ld2)

.control
set num_threads=1
* each power from a settled start, read from 3 ns as in the compression deck of the macro, but
* for 1.5 ns in place of 3: the input P1dB moved by 0.04 dB at most at tt, ss_cold and ss_hot
* and 0.14 dB at most at ff_hot and ff_cold, in either state
foreach dbm -40 -24 -20 -17 -14 -11 -8
  alterparam pin_dbm = $dbm
  reset
  tran 1p 4.5n 0 2p
  write compression{$dbm}.raw
end
.endc
.end
