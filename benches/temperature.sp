Haavi S-parameters and noise figure, 22 to 26 GHz, at one temperature
.include cells/coil.sp
.include cells/match.sp
.include cells/returns.sp
.include build/extracted/top.spice
.include cells/haavi.sp

vsup vdd 0 {vdd}
ven enp 0 {vlogic}
vstep gstep 0 0

* copy s: between the two ports
rens enp ens 1k
birefs vdd irefs i=20u*tanh(max(v(vdd)-v(irefs),0)/0.1)
xs rfins rfouts ens gstep irefs vdd 0 haavi
v1 rfins 0 dc 0 ac 1 portnum 1 z0 50
v2 rfouts 0 dc 0 ac 0 portnum 2 z0 50

* copy n: source and load noiseless as in noise.sp, the source's 290 k noise is added after the run
* because ngspice 45 adds a resistor's temp= to tnom
renn enp enn 1k
birefn vdd irefn i=20u*tanh(max(v(vdd)-v(irefn),0)/0.1)
xn rfinn rfoutn enn gstep irefn vdd 0 haavi
vs src 0 dc 0 ac 1
rs src rfinn 50 noisy=0
rl rfoutn 0 50 noisy=0

.control
set num_threads=1
op
sp lin 17 22e9 26e9
write temperature_sp.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
noise v(rfoutn) vs lin 17 22e9 26e9 1
setplot noise1
write temperature_noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
