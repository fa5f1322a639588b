enable testbench

* supply, ramped with en low
vsup vdd 0 pwl(0 0 1u {vdd})
vmeas vdd vddblock 0

* en through 1 kohm, wakes at 1.3, 1.62, 1.97 and 2.4 us, and at 3.4 us with gstep high
ven ens 0 pwl(0 0 1.3u 0 1.3001u {vlogic} 1.6u {vlogic} 1.6001u 0
+ 1.62u 0 1.6201u {vlogic} 1.9u {vlogic} 1.9001u 0
+ 1.97u 0 1.9701u {vlogic} 2.25u {vlogic} 2.2501u 0
+ 2.4u 0 2.4001u {vlogic} 2.65u {vlogic} 2.6501u 0
+ 3.4u 0 3.4001u {vlogic})
ren ens en 1k

* gstep through 1 kohm, rising at 3.1 us in power-down, falling at 3.7 us and rising again at 3.85 us
vstep steps 0 pwl(0 0 3.1u 0 3.1001u {vlogic} 3.7u {vlogic} 3.7001u 0 3.85u 0 3.8501u {vlogic})
rstep steps gstep 1k

* cascode line, ramped with the supply
vcas vcas 0 pwl(0 0 1u {vdd-0.4})

* reference and its diode load
vrefmeas vdd vddref 0
biref vddref iref i = 20u*tanh(max(v(vdd)-v(iref),0)/0.1)
xmdiode irefi irefi 0 0 sg13_hv_nmos w=2u l=2u ng=1

* switch gate loads
cpd pd 0 100f
cpdb pdb 0 100f
cqc qc 0 200f

* limiter gate and off level, as the bias gives them: a replica pmos from vcas on a 12 ua sink,
* and a diode on a 5 ua feed
xmrep glim glim vcas vdd sg13_hv_pmos w=40u l=0.5u ng=4
bglim glim 0 i=12u*tanh(max(v(glim),0)/0.1)
bgoff vdd goff i=5u*tanh(max(v(vdd)-v(goff),0)/0.1)
xqoff goff goff 0 0 npn13G2 Nx=1

* steering base feed and bypass, and the feedback switch gate, as stage 1 loads gs and gf
rgs gs b4 580
cgs b4 0 0.6p
rgf gf g2 20k
cgf g2 0 30f

xen en gstep iref irefi vcas glim goff pd pdb qc gs gf vddblock 0 enable

.control
set num_threads=1
save v(ens) v(en) v(vdd) v(pd) v(pdb) v(qc) v(xen.timer) i(vmeas) i(vrefmeas)
save v(gstep) v(gs) v(gf) v(vcas) v(goff)

* trapezoidal ringing on the supply current reads as microamps, so gear is used
option method=gear
tran 10p 4u 0 100p

let half = v(vdd)[length(v(vdd))-1]/2
meas tran en_high max v(ens)
let en_mid = en_high/2
let idd = i(vmeas)

* ramp with en low
meas tran pd_ramp find v(pd) at=1u
meas tran qc_ramp find v(qc) at=1u
meas tran qc_ramp_peak max v(qc) from=0 to=1.3u
echo "pd_ramp_v = $&pd_ramp"
echo "qc_ramp_v = $&qc_ramp"
echo "qc_ramp_peak_v = $&qc_ramp_peak"

* clamp release and pulse at each wake
let clamp = 0
let pulse = vector(4)
compose wake values 1.3e-6 1.62e-6 1.97e-6 2.4e-6
let index = 0
while index < 4
  let start = wake[index] - 1n
  meas tran en_rise when v(en)=$&en_mid rise=1 td=$&start
  meas tran pd_fall when v(pd)=$&half fall=1 td=$&start
  meas tran pdb_rise when v(pdb)=$&half rise=1 td=$&start
  meas tran qc_rise when v(qc)=$&half rise=1 td=$&start
  meas tran qc_fall when v(qc)=$&half fall=1 td=$&start
  if pd_fall - en_rise > clamp
    let clamp = pd_fall - en_rise
  end
  if pdb_rise - en_rise > clamp
    let clamp = pdb_rise - en_rise
  end
  let pulse[index] = qc_fall - qc_rise
  let index = index + 1
end
let clamp_ns = clamp*1e9
let pulse_ns = pulse*1e9
let first = pulse_ns[0]
let gap20 = pulse_ns[1]
let gap70 = pulse_ns[2]
let gap150 = pulse_ns[3]
let shortest = vecmin(pulse_ns)
let longest = vecmax(pulse_ns)
echo "clamp_ns = $&clamp_ns"
echo "pulse_ns = $&first"
echo "pulse_gap20_ns = $&gap20"
echo "pulse_gap70_ns = $&gap70"
echo "pulse_gap150_ns = $&gap150"
echo "pulse_min_ns = $&shortest"
echo "pulse_max_ns = $&longest"

* one-shot reset to 1 percent of vdd
let reset_level = v(vdd)[length(v(vdd))-1]/100
meas tran en_fall when v(en)=$&en_mid fall=1 td=1.59u
meas tran timer_low when v(xen.timer)=$&reset_level fall=1 td=1.59u
let reset_ns = (timer_low - en_fall)*1e9
echo "reset_ns = $&reset_ns"

* active current
meas tran on_current avg idd from=1.5u to=1.59u
meas tran reference_on avg i(vrefmeas) from=1.5u to=1.59u
let idd_on_ua = on_current*1e6
let iref_on_ua = reference_on*1e6
echo "idd_on_ua = $&idd_on_ua"
echo "iref_on_ua = $&iref_on_ua"

* Gate charge from the reference switch leaves iref above vdd after a wake, where the source
* delivers nothing. The window before the first wake is therefore taken as well.
meas tran off_before avg idd from=1.2u to=1.29u
meas tran reference_before avg i(vrefmeas) from=1.2u to=1.29u
meas tran off_after avg idd from=2.9u to=3u
meas tran reference_after avg i(vrefmeas) from=2.9u to=3u
let idd_off_ua = (off_after + reference_after)*1e6
if off_before + reference_before > off_after + reference_after
  let idd_off_ua = (off_before + reference_before)*1e6
end
echo "idd_off_ua = $&idd_off_ua"

* gain state held in power-down with gstep high
meas tran step_high max v(gstep)
let step_mid = step_high/2
let gs_above_off = v(gs) - v(goff)
meas tran gs_pd_max max gs_above_off from=3.1u to=3.4u
meas tran gf_pd_min min v(gf) from=3.1u to=3.4u
let gs_pd_max_mv = gs_pd_max*1e3
echo "gs_pd_max_mv = $&gs_pd_max_mv"
echo "gf_pd_min_v = $&gf_pd_min"

* low-gain state after a wake with gstep high
let vcas_end = v(vcas)[length(v(vcas))-1]
let off_end = v(goff)[length(v(goff))-1]
let gs_mid = (vcas_end + off_end)/2
meas tran wake_en when v(en)=$&en_mid rise=1 td=3.39u
meas tran wake_gf when v(gf)=$&half fall=1 td=3.39u
meas tran wake_gs when v(gs)=$&gs_mid rise=1 td=3.39u
meas tran gf_low find v(gf) at=3.69u
meas tran gs_low find v(gs) at=3.69u
let wake_gf_ns = (wake_gf - wake_en)*1e9
let wake_gs_ns = (wake_gs - wake_en)*1e9
echo "wake_gf_ns = $&wake_gf_ns"
echo "wake_gs_ns = $&wake_gs_ns"
echo "gf_low_v = $&gf_low"
echo "gs_low_v = $&gs_low"

* gstep edges while active, to gf and gs at their midpoints
meas tran step_fall when v(gstep)=$&step_mid fall=1 td=3.69u
meas tran gf_rise when v(gf)=$&half rise=1 td=3.69u
meas tran gs_fall when v(gs)=$&gs_mid fall=1 td=3.69u
meas tran step_rise when v(gstep)=$&step_mid rise=1 td=3.84u
meas tran gf_fall when v(gf)=$&half fall=1 td=3.84u
meas tran gs_rise when v(gs)=$&gs_mid rise=1 td=3.84u
let delays = vector(4)
let delays[0] = gf_fall - step_rise
let delays[1] = gs_rise - step_rise
let delays[2] = gf_rise - step_fall
let delays[3] = gs_fall - step_fall
let delays_ns = delays*1e9
let gf_fall_ns = delays_ns[0]
let gs_rise_ns = delays_ns[1]
let gf_rise_ns = delays_ns[2]
let gs_fall_ns = delays_ns[3]
let step_delay_ns = vecmax(delays_ns)
echo "step_gf_fall_ns = $&gf_fall_ns"
echo "step_gs_rise_ns = $&gs_rise_ns"
echo "step_gf_rise_ns = $&gf_rise_ns"
echo "step_gs_fall_ns = $&gs_fall_ns"
echo "step_delay_ns = $&step_delay_ns"

* supply current in both gain states, active and in power-down
meas tran on_high avg idd from=3.6u to=3.69u
meas tran off_high avg idd from=3.3u to=3.39u
meas tran reference_high avg i(vrefmeas) from=3.3u to=3.39u
let idd_on_low_na = on_current*1e9
let idd_on_high_na = on_high*1e9
let idd_off_low_na = idd_off_ua*1e3
let idd_off_high_na = (off_high + reference_high)*1e9
let idd_step_on_na = abs(idd_on_high_na - idd_on_low_na)
let idd_step_off_na = abs(idd_off_high_na - idd_off_low_na)
echo "idd_on_step_low_na = $&idd_on_low_na"
echo "idd_on_step_high_na = $&idd_on_high_na"
echo "idd_off_step_low_na = $&idd_off_low_na"
echo "idd_off_step_high_na = $&idd_off_high_na"
echo "idd_step_on_na = $&idd_step_on_na"
echo "idd_step_off_na = $&idd_step_off_na"
.endc

.end
