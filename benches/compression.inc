* macro with a 24 GHz tone of pin_dbm, gstep driven by the including deck's vstep
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp
.include build/extracted/top.spice
.include cells/haavi.sp

.param pin_dbm=-40
vsup vdd 0 {vdd}
ven enp 0 {vlogic}
ren enp en 1k
rstep stepp gstep 1k
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xdut rfin rfout en gstep iref vdd 0 haavi

* tone of pin_dbm available from a 50 ohm source
vtone src 0 sin(0 {sqrt(8*50*1m*pow(10, pin_dbm/10))} 24e9)
rs src rfin 50
rl rfout 0 50

.save v(rfout) v(src) v(xdut.ld2)
