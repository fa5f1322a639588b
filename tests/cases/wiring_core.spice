* two stages and the core-level wiring between them
.subckt core in ld1 ld2 out vdd vss
Cw0 in vss 2f
Cw1 in xs1_b1 1f
Cw2 in vss 1f
Cw3 ld1 vss 3f
Cw4 ld1 xs1_x 1f
Cw5 ld1 vss 2f
Cw6 ld1 xs2_b1 1f
Cw7 ld1 vdd 4f
Cw8 ld2 vss 3f
Cw9 ld2 xs2_x 1f
Cw10 ld2 vss 6f
Cw11 ld2 out 2f
Cw12 out vss 7f
Cw13 xs1_b1 xs1_x 5f
.ends core
