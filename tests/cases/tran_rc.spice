* RC step for the wrdata reader
* tests/cases/tran_rc.txt keeps every eighth row of the output
VIN in 0 pulse(0 1 1u 1n 1n 20u 40u)
R1 in out 10k
C1 out 0 100p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1u 6u 0 20n
wrdata tran_rc.txt v(in) v(out) i(vin)
.endc
.end
