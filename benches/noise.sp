Haavi noise figure at 24 GHz
vstep stepp 0 0
.include benches/noise.inc
.end
