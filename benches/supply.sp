Haavi supply current, off and on, and power-up with en low
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp
.include build/extracted/core.spice
.include cells/haavi.sp

.param en_on=0 ramp=1 wake=10u
vsup vdd 0 dc {vdd} pwl(0 {(1-ramp)*vdd} 1u {vdd})
ven enp 0 dc {en_on*vlogic} pwl(0 0 {wake} 0 {wake+0.1n} {vlogic})
ren enp en 1k
vstep stepp 0 0
rstep stepp gstep 1k
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xdut rfin rfout en gstep iref vdd 0 haavi
rs rfin 0 50
rl rfout 0 50

.save v(vdd) v(en) v(xdut.pd) v(xdut.qc) i(vsup)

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

* vdd ramp with en low
tran 1n 2u 0 1n
let idd = -i(vsup)
meas tran idd_off_tran avg idd from=1.8u to=2u
meas tran pd_ramp_end find v(xdut.pd) at=1.2u
meas tran pd_before_wake find v(xdut.pd) at=2u
meas tran qc_peak_off max v(xdut.qc) from=0 to=2u
echo "idd_off_tran = $&idd_off_tran" >> supply.txt
echo "pd_ramp_end = $&pd_ramp_end" >> supply.txt
echo "pd_before_wake = $&pd_before_wake" >> supply.txt
echo "qc_peak_off = $&qc_peak_off" >> supply.txt

* wake from the off state at full vdd
* The step stays at 20 ps, because the hbt self-heating stalls larger steps a few ns after the wake edge.
alterparam en_on=0
alterparam ramp=0
alterparam wake=5n
reset
tran 20p 300n 0 20p
let idd = -i(vsup)
meas tran idd_on_tran avg idd from=250n to=300n
echo "idd_on_tran = $&idd_on_tran" >> supply.txt
.endc
.end
