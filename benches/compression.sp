Haavi gain compression at 24 GHz, tone power swept from a settled active start
vstep stepp 0 0
.include benches/compression.inc

.control
set num_threads=1
foreach dbm -40 -30 -27 -25 -22 -20 -18 -16 -14 -12 -10
  alterparam pin_dbm = $dbm
  reset
  tran 1p 6n 0 2p
  write compression{$dbm}.raw
end
.endc
.end
