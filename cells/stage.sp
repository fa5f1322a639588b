.subckt stage in out vb1 vb2 vcas gs gf rtn rtnc vdd vss

* input match and dc block
* No shunt arm at the input. With the drawn wiring on b1 the stage's own input capacitance
* centres the match with lg in both gain states.
xcin in b1 cap_cmim w=22u l=22u           $ 0.73 pF, series arm of the match with lg
xrb1 vb1 b1 vss rppd w=0.5u l=10u         $ 5.2 k, adds under 0.05 in f against 50 ohm

* ft doubler pair
xq1 x b1 e1 vss npn13G2 Nx=10             $ 2 mA, rb and re set the noise floor
xre1 e1 rtn vss rsil w=2u l=20u           $ 74 ohm, sets vb1 0.15 v above a vbe
xcc e1 b2 cap_cmim w=14u l=14u            $ 0.3 pF follower coupling, 6x cpi of q2
xrb2 vb2 b2 vss rppd w=0.5u l=4u          $ 2.2 k, far above q2 base impedance
xq2 x b2 rtn vss npn13G2 Nx=10            $ 2.5 mA, voltage-biased from the reference

* cascode
* its base bypass returns on its own strap (rtnc), because through the emitter
* strap the return inductance turns q3 negative near 60 ghz and takes k below 1
xq3 out b3 x vss npn13G2 Nx=10
xrcas vcas b3 vss rppd w=0.5u l=2u        $ 1.2 k, keeps the rf on b3 off the cascode line
xccas b3 rtnc cap_cmim w=20u l=20u        $ 0.6 pF

* gain step, steering pair beside q3
* With gs at vcas the pair takes 53 to 65 percent of the current at x to vdd over the corners
* (two thirds by emitter count, less the drop of its base current). With gs at vss it is off,
* and its emitters only add junction capacitance to x.
xq4a vdd b4 x vss npn13G2 Nx=10           $ twice q3's emitters, about 9.5 db less gm
xq4b vdd b4 x vss npn13G2 Nx=10
xrgs gs b4 vss rppd w=1u l=2u             $ 580 ohm, half of xrcas for twice the base current
xcgs b4 rtnc cap_cmim w=20u l=20u         $ 0.6 pF, as xccas; more slows the step through vcas
xcdd vdd rtn cap_cmim w=18u l=18u         $ 0.5 pF, closes the steered current's loop in the stage

* shunt feedback, sets the real part of the input
xrf out f vss rppd w=1u l=3u              $ 840 ohm
xcf f b1 cap_cmim w=12u l=12u             $ 0.22 pF dc block

* switched feedback, on with gf low
* Steering alone raises the input resistance out of the window of the fixed lg, so
* this branch lowers it again in the low-gain state. The switch sits at vdd, where
* a pmos with its well on vdd turns fully on at every corner.
xrf2 out f2 vss rppd w=2u l=1.2u          $ 190 ohm, with the switch 350 to 500 ohm
xmf f2 g2 s2 vdd sg13_hv_pmos w=30u l=0.45u ng=6 $ 160 to 310 ohm on, 11 ff a side off
xrgf gf g2 vss rppd w=0.5u l=40u          $ 20 k, lets the gate follow the channel at rf
xcf2 s2 b1 cap_cmim w=12u l=12u           $ 0.22 pF dc block
xrbl s2 vdd vss rppd w=0.5u l=40u         $ 20 k, holds the switch's b1 side at vdd

* output snubber, keeps k above 1 from 40 to 60 ghz and loads the output toward 50 ohm
xrsn out sn vss rppd w=2u l=1u            $ 160 ohm
xcsn sn rtn cap_cmim w=12u l=12u          $ 0.22 pF
.ends stage
