* macro noise between 50 ohm terminations, gstep driven by the including deck's vstep
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp
.include build/extracted/top.spice
.include cells/haavi.sp

vsup vdd 0 {vdd}
ven enp 0 {vlogic}
ren enp en 1k
rstep stepp gstep 1k
biref vdd iref i=20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xdut rfin rfout en gstep iref vdd 0 haavi

* source and load noiseless, the source's 290 k noise is added after the run
* because ngspice 45 adds a resistor's temp= to tnom
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
rl rfout 0 50 noisy=0

.control
set num_threads=1
op
noise v(rfout) vs lin 5 22e9 26e9 1
setplot noise1
write noise.raw all
.endc
