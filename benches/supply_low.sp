Haavi supply current in the low-gain state, off and on, and power-up with en low and gstep high
.param step=1
vstep stepp 0 {step*vlogic}
.include benches/supply.inc
.save v(xdut.xt.gf)

.control
set num_threads=1
op
let idd_off_op = -i(vsup)
echo "idd_off_op = $&idd_off_op" > supply.txt

* power-down with gstep low, for the change with gstep
alterparam step=0
reset
op
let idd_off_step_low_op = -i(vsup)
echo "idd_off_step_low_op = $&idd_off_step_low_op" >> supply.txt
alterparam step=1

alterparam en_on=1
reset
op
let idd_on_op = -i(vsup)
let gf_on_op = v(xdut.xt.gf)
echo "idd_on_op = $&idd_on_op" >> supply.txt
echo "gf_on_op = $&gf_on_op" >> supply.txt

* vdd ramp with en low, gear at a 5 ns largest step, well inside the 57 ns or longer quick-charge
* pulse that the ramp must not fire
option method=gear
tran 1n 2u 0 5n
let idd = -i(vsup)
meas tran idd_off_tran avg idd from=1.8u to=2u
meas tran pd_ramp_end find v(xdut.xt.pd) at=1.2u
meas tran pd_before_wake find v(xdut.xt.pd) at=2u
meas tran qc_peak_off max v(xdut.xt.qc) from=0 to=2u
echo "idd_off_tran = $&idd_off_tran" >> supply.txt
echo "pd_ramp_end = $&pd_ramp_end" >> supply.txt
echo "pd_before_wake = $&pd_before_wake" >> supply.txt
echo "qc_peak_off = $&qc_peak_off" >> supply.txt

* wake from the off state at full vdd
* Gear with a 100 ps largest step, because the trapezoidal rule stalls on the hbt self-heating
* a few ns after the wake edge at larger steps than 20 ps. The active current read at its end
* agrees with the operating point to 0.011 mA at every corner.
alterparam en_on=0
alterparam ramp=0
alterparam wake=5n
reset
option method=gear
tran 20p 230n 0 100p
let idd = -i(vsup)
meas tran idd_on_tran avg idd from=180n to=230n
meas tran gf_on_tran find v(xdut.xt.gf) at=230n
echo "idd_on_tran = $&idd_on_tran" >> supply.txt
echo "gf_on_tran = $&gf_on_tran" >> supply.txt
.endc
.end
