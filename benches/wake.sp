Haavi wake-up from a settled off state with a -40 dBm tone at 24 GHz
.include benches/wake_body.inc

vsup vdd 0 {vdd}
vstep stepp 0 0
ven enp 0 pwl(0 0 5n 0 5.1n {vlogic})

.control
set num_threads=1
tran 1p 235n 0 5p
write wake.raw
.endc
.end
