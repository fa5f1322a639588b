Haavi wake-up after a 20 ns off gap, with a -40 dBm tone at 24 GHz
.include benches/wake_body.inc

* settled active at the start, then en low for 20 ns
vsup vdd 0 {vdd}
vstep stepp 0 0
ven enp 0 pwl(0 {vlogic} 1n {vlogic} 1.1n 0 21n 0 21.1n {vlogic})

.control
set num_threads=1
tran 1p 251n 0 5p
write wake.raw
.endc
.end
