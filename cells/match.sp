* coil values and output dc block of the macro, shared with the stage testbench
.param lg=0.49n ld1=0.40n ld2=0.60n

.subckt cout a b
xcap a b cap_cmim w=18u l=18u $ 0.5 pF, series arm of the output match
.ends cout
