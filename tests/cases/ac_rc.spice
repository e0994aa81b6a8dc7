* RC low pass for the wrdata reader
VIN in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 100p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 2 1k 100meg
let gain_db = vdb(out)
wrdata ac_rc.txt v(out) gain_db i(vin)
.endc
.end
