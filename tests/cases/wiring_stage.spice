* stage with its port wiring
.subckt stage in out vb1 vb2 vcas rtn rtnc vss
Cw0 in vss 2f
Cw1 in b1 1f
Cw2 out vss 3f
Cw3 out x 1f
Cw4 b1 x 5f
.ends stage
