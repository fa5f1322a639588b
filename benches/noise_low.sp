Haavi noise figure at 24 GHz in the low-gain state
vstep stepp 0 {vlogic}
.include benches/noise.inc
.end
