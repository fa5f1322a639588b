Haavi gain compression at 24 GHz in the low-gain state, a few tone powers about the 1 dB point
vstep stepp 0 {vlogic}
.include benches/compression.inc

.control
set num_threads=1
foreach dbm -40 -19 -17 -15
  alterparam pin_dbm = $dbm
  reset
  tran 1p 6n 0 2p
  write compression{$dbm}.raw
end
.endc
.end
