.subckt enable en gstep iref irefi vcas glim goff pd pdb qc gs gf vdd vss

* input stage
xmin level en vss vss sg13_hv_nmos w=3u l=0.45u ng=1 $ several times the load at en 1.08 v, ss, -40 c
xmload level vss vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 $ about 8 ua, sets active current and level rise

* pd driver
xmn1 wake level vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ small, keeps level light
xmp1 wake level vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ drives both drivers in about 0.3 ns
xmn2 pd wake vss vss sg13_hv_nmos w=3u l=0.45u ng=1 $ 100 ff in under 0.5 ns
xmp2 pd wake vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1 $ twice the nmos for equal edges

* pdb driver
xmn3 sleep wake vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ fanout of three into the driver
xmp3 sleep wake vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 $ twice the nmos
xmn4 pdb sleep vss vss sg13_hv_nmos w=3u l=0.45u ng=1 $ same load as pd
xmp4 pdb sleep vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1 $ same load as pd

* reference switch and clamp
xmref iref pdb irefi vss sg13_hv_nmos w=4u l=0.45u ng=1 $ under 100 mv drop at 20 ua with the pmos
xmrefp irefi pd iref iref sg13_hv_pmos w=4u l=0.45u ng=1 $ carries it when irefi sits above 1.1 v
xmclamp irefi pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ holds a node that carries no current

* wake one-shot
xrshot pdb timer vss rppd w=0.5u l=205u $ with 1 pf, 70 ns to the inverter threshold at tt
xcshot timer vss cap_cmim w=26u l=26u $ 1 pf, swamps gate and junction loads
xmreset timer pd vss vss sg13_hv_nmos w=8u l=0.45u ng=1 $ empties 1 pf within 5 ns of en falling

* pulse gate
xmn5 running timer vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ 1 to 2 puts the threshold near mid-rail
xmp5 running timer vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ 1 to 2 puts the threshold near mid-rail
xmn6 qcb pdb stack vss sg13_hv_nmos w=1u l=0.45u ng=1 $ light load
xmn7 stack running vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ light load
xmp6 qcb pdb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ light load
xmp7 qcb running vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ light load
xmn8 qc qcb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ about 0.2 pf of switch gates in the bias
xmp8 qc qcb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 $ twice the nmos

* gain step translator
* A latch with no static current. The second pull-down takes gstep on its source and en
* on its gate, so it conducts only while the macro is enabled and gstep is low.
xmg1 stepa gstep vss vss sg13_hv_nmos w=3u l=0.45u ng=1 $ same as xmin, wins over the latch pmos at ss, -40 c
xmg2 stepb en gstep vss sg13_hv_nmos w=3u l=0.45u ng=1
xmgp1 stepa stepb vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 $ weak, so either pull-down flips the latch
xmgp2 stepb stepa vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1

* gain state, held high-gain in power-down
xmgn1 gf stepb gnand vss sg13_hv_nmos w=1u l=0.45u ng=1 $ light load, gf drives one gate through 20 k
xmgn2 gnand pdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmgq1 gf stepb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmgq2 gf pdb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1

* steering level, vcas in the low-gain state and the off level in the high-gain state
* gs rises through a limiter that mirrors the bias's replica from vcas, so the steering bypass
* ramps at about 30 ua and vcas moves by under 15 mv; it falls into goff, whose diode sinks the
* charge. gs stays switched from vcas, so the steered share carries no offset between two sources.
xmsn gs gf goff vss sg13_hv_nmos w=2u l=0.45u ng=1 $ empties the steering bypass into goff in a few ns
xmlim lim glim vcas vdd sg13_hv_pmos w=100u l=0.5u ng=10 $ two and a half replicas, about 30 ua
xrgsp gf gsp vss rhigh w=0.5u l=16u $ 52 k, spreads the gf edge on the switch's gate over a few ns
xmsp gs gsp lim vdd sg13_hv_pmos w=16u l=0.45u ng=4 $ with the limiter as much base-current drop as the old 4 um switch

.ends enable
