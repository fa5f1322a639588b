bias loop stability
vdd vdd 0 {vdd}
biref vdd iref i = 20u*tanh(max(v(vdd)-v(iref),0)/0.1)
vpd pd 0 0
vpdb pdb 0 {vdd}
vqc qc 0 0

xb iref vb1 vb2 vcas vcas2 glim goff vb1r vb2r vb1s vb2s pd pdb qc vdd 0 bias
xs1 0 out1 vb1 vb2 vcas goff vdd 0 0 vdd 0 stage
rl1 vdd out1 20
xs2 0 out2 vb1 vb2 vcas2 goff vdd 0 0 vdd 0 stage
rl2 vdd out2 20

* loop breaks, series source toward the reference base feed and shunt injection on that side
vi1 vb1s vb1r dc 0 ac 0
ii1 0 vb1s dc 0 ac 0
vi2 vb2s vb2r dc 0 ac 0
ii2 0 vb2s dc 0 ac 0

.control
set num_threads=1
op
let vddv = v(vdd)
set vddset = "$&vddv"

* ac1 to ac4 normal, ac5 to ac8 quick-charge, each line with voltage then current injection
foreach state 0 1
  if $state = 1
    alter vqc dc = $vddset
  end
  alter @vi1[acmag] = 1
  ac dec 40 10 10g
  alter @vi1[acmag] = 0
  alter @ii1[acmag] = 1
  ac dec 40 10 10g
  alter @ii1[acmag] = 0
  alter @vi2[acmag] = 1
  ac dec 40 10 10g
  alter @vi2[acmag] = 0
  alter @ii2[acmag] = 1
  ac dec 40 10 10g
  alter @ii2[acmag] = 0
end

* tian return ratio, run 1 voltage and run 2 current injection
let t_normal_line1 = -1/(1-1/(2*(ac1.i(vi1)*ac2.v(vb1s)-ac1.v(vb1s)*ac2.i(vi1))+ac1.v(vb1s)+ac2.i(vi1)))
let t_normal_line2 = -1/(1-1/(2*(ac3.i(vi2)*ac4.v(vb2s)-ac3.v(vb2s)*ac4.i(vi2))+ac3.v(vb2s)+ac4.i(vi2)))
let t_qc_line1 = -1/(1-1/(2*(ac5.i(vi1)*ac6.v(vb1s)-ac5.v(vb1s)*ac6.i(vi1))+ac5.v(vb1s)+ac6.i(vi1)))
let t_qc_line2 = -1/(1-1/(2*(ac7.i(vi2)*ac8.v(vb2s)-ac7.v(vb2s)*ac8.i(vi2))+ac7.v(vb2s)+ac8.i(vi2)))

* least margin over every falling unity crossing
let pm_least = 1000
let missing = 0
foreach loop normal_line1 normal_line2 qc_line1 qc_line2
  let t = t_{$loop}
  let mag = db(t)
  let phase = cph(t)*180/pi
  let f = frequency
  let n = length(mag)
  let pm = 1000
  let fu = 0
  let k = 0
  while k < n-1
    if mag[k] >= 0
      if mag[k+1] < 0
        let w = mag[k]/(mag[k]-mag[k+1])
        let pmk = 180 + phase[k] + w*(phase[k+1]-phase[k])
        if pmk < pm
          let pm = pmk
          let fu = f[k]*(f[k+1]/f[k])^w
        end
      end
    end
    let k = k + 1
  end
  let dcgain = mag[0]
  echo "t_dc_{$loop}_db = $&dcgain"
  if pm > 999
    echo "no unity crossing in loop {$loop}"
    let pm = 0
    let missing = missing + 1
  end
  echo "pm_{$loop}_deg = $&pm"
  echo "ugf_{$loop}_hz = $&fu"
  if pm < pm_least
    let pm_least = pm
  end
end
echo "missing_crossings = $&missing"
echo "phase_margin_deg = $&pm_least"
.endc
.end
