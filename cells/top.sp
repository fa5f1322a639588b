.subckt top in ld1 ld2 out en gstep iref rtn1 rtn2 rtnc1 rtnc2 vdd vss
* Short instance names, because ngspice's show cuts a device name to 21 characters and the
* dcop testbench must tell the core's devices apart in the flat extracted top.
xen en gstep iref irefi vcas glim goff pd pdb qc gs gf vdd vss enable
xc in ld1 ld2 out irefi vb1r vb1 vb2r vb2 vcas glim goff pd pdb qc gs gf rtn1 rtn2 rtnc1 rtnc2 vdd vss core
.ends top
