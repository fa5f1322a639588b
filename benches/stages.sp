Haavi stage two-ports, each biased through lines that carry both stages
vstep stepp 0 0
.include benches/stages.inc

.control
set num_threads=1
op
sp lin 119 1e9 60e9
write stages.raw frequency s_1_1 s_1_2 s_2_1 s_2_2 s_3_3 s_3_4 s_4_3 s_4_4
.endc
.end
