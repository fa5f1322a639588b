.subckt core in ld1 ld2 out irefi vb1r vb1 vb2r vb2 pd pdb qc rtn1 rtn2 rtnc1 rtnc2 vdd vss

* gain stages
xs1 in ld1 vb1 vb2 vcas rtn1 rtnc1 vss stage
xs2 ld1 ld2 vb1 vb2 vcas rtn2 rtnc2 vss stage

* bias, helper loops closed here
xb irefi vb1 vb2 vcas vb1r vb2r vb1r vb2r pd pdb qc vdd vss bias

* output dc block
xcout ld2 out cout

* estimated wire loads until the core is drawn
xw1 in vss cparasitic c=8f
xw2 ld1 vss cparasitic c=12f
xw3 ld2 vss cparasitic c=8f
xw4 out vss cparasitic c=8f
xw5 vb1 vss cparasitic c=20f
xw6 vb2 vss cparasitic c=20f
xw7 vcas vss cparasitic c=20f
.ends core
