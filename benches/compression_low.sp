Haavi gain compression at 24 GHz in the low-gain state, tone power swept from a settled active start
vstep stepp 0 {vlogic}
.include benches/compression.inc

.control
set num_threads=1
foreach dbm -40 -24 -20 -17 -14 -12 -10 -8 -6 -4
  alterparam pin_dbm = $dbm
  reset
  tran 1p 6n 0 2p
  write compression{$dbm}.raw
end
.endc
.end
