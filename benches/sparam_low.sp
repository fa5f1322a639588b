Haavi S-parameters in both gain states, 1 to 60 GHz
.param step=0
vstep stepp 0 {step*vlogic}
.include benches/sparam.inc

.control
set num_threads=1
op
sp lin 119 1e9 60e9
write sparam_high.raw frequency s_1_1 s_1_2 s_2_1 s_2_2

* gstep high, the low-gain state
alterparam step=1
reset
sp lin 119 1e9 60e9
write sparam.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
