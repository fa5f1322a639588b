Haavi S-parameters, 1 to 60 GHz
vstep stepp 0 0
.include benches/sparam.inc

.control
set num_threads=1
op
sp lin 119 1e9 60e9
write sparam.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
