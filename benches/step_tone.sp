Haavi gain step with a -40 dBm tone at 24 GHz, gstep rising and falling while active
.include benches/wake_body.inc

* Each window after a gstep edge is 130 ns long, which covers the 100 ns limit, the 20 ns
* settled window and 10 ns more, so that a step beyond the limit still fails.
vsup vdd 0 {vdd}
ven enp 0 {vlogic}
vstep stepp 0 pwl(0 0 5n 0 5.1n {vlogic} 135n {vlogic} 135.1n 0)
.save v(gstep)

.control
set num_threads=1
tran 1p 265n 0 5p
write step_tone.raw
.endc
.end
