.subckt stage in out vb1 vb2 vcas rtn rtnc vss

* input match and dc block
xcsh in rtn cap_cmim w=4.5u l=4.5u        $ 30 fF shunt arm of the l-match with lg
xcin in b1 cap_cmim w=20u l=20u           $ 0.6 pF, -j11 ohm at 24 ghz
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
xrcas vcas b3 vss rppd w=0.5u l=2u        $ 1.2 k, isolates the two stages on vcas
xccas b3 rtnc cap_cmim w=20u l=20u        $ 0.6 pF

* shunt feedback, sets the real part of the input
xrf out f vss rppd w=1u l=3u              $ 840 ohm
xcf f b1 cap_cmim w=12u l=12u             $ 0.22 pF dc block

* output snubber, keeps k above 1 from 40 to 60 ghz
xrsn out sn vss rppd w=1u l=1u            $ 330 ohm
xcsn sn rtn cap_cmim w=8u l=8u            $ 0.1 pF
.ends stage
