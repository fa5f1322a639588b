.subckt core in ld1 ld2 out irefi vb1r vb1 vb2r vb2 vcas glim goff pd pdb qc gs gf rtn1 rtn2 rtnc1 rtnc2 vdd vss

* gain stages, the step taken in stage 1 alone
xs1 in ld1 vb1 vb2 vcas gs gf rtn1 rtnc1 vdd vss stage
xs2 ld1 ld2 vb1 vb2 vcas2 goff vdd rtn2 rtnc2 vdd vss stage

* bias, helper loops closed here
xb irefi vb1 vb2 vcas vcas2 glim goff vb1r vb2r vb1r vb2r pd pdb qc vdd vss bias

* output dc block
xcout ld2 out cout

.ends core
