Haavi gain compression at 24 GHz, tone power swept from a settled active start
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp
.include build/extracted/core.spice
.include cells/haavi.sp

.param pin_dbm=-40
vsup vdd 0 {vdd}
ven enp 0 {vlogic}
ren enp en 1k
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xdut rfin rfout en iref vdd 0 haavi

* tone of pin_dbm available from a 50 ohm source
vtone src 0 sin(0 {sqrt(8*50*1m*pow(10, pin_dbm/10))} 24e9)
rs src rfin 50
rl rfout 0 50

.save v(rfout) v(src)

.control
set num_threads=1
foreach dbm -40 -30 -25 -22 -20 -18 -16 -14 -12 -10
  alterparam pin_dbm = $dbm
  reset
  tran 1p 6n 0 2p
  write compression{$dbm}.raw
end
.endc
.end
