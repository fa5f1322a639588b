Haavi supply current, off and on, and power-up with en low
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp
.include build/extracted/core.spice
.include cells/haavi.sp

.param en_on=0
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven enp 0 dc {en_on*vlogic} pwl(0 0 2u 0 2.0001u {vlogic})
ren enp en 1k
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xdut rfin rfout en iref vdd 0 haavi
rs rfin 0 50
rl rfout 0 50


.control
set num_threads=1
op
let idd_off_op = -i(vsup)
echo "idd_off_op = $&idd_off_op" > supply.txt
alterparam en_on=1
reset
op
let idd_on_op = -i(vsup)
echo "idd_on_op = $&idd_on_op" >> supply.txt

* vdd ramp with en low, then wake
* The step stays at 20 ps, because the hbt self-heating stalls larger steps a few ns after the wake edge.
tran 20p 2.5u 0 20p
let idd = -i(vsup)
meas tran idd_off_tran avg idd from=1.8u to=1.99u
meas tran idd_on_tran avg idd from=2.3u to=2.5u
meas tran pd_ramp_end find v(xdut.pd) at=1.2u
meas tran pd_before_wake find v(xdut.pd) at=1.99u
meas tran qc_peak_off max v(xdut.qc) from=0 to=1.99u
echo "idd_off_tran = $&idd_off_tran" >> supply.txt
echo "idd_on_tran = $&idd_on_tran" >> supply.txt
echo "pd_ramp_end = $&pd_ramp_end" >> supply.txt
echo "pd_before_wake = $&pd_before_wake" >> supply.txt
echo "qc_peak_off = $&qc_peak_off" >> supply.txt
.endc
.end
