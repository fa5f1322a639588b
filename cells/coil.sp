.subckt coil a b l=0.5n
* q of 12 at 24 ghz
lcoil a m {l}
rcoil m b {2*3.14159265*24e9*l/12}
.ends coil

.subckt ret a b l=20p r=0.3
* return strap, estimated from its drawn width and length
lret a m {l}
rret m b {r}
.ends ret
