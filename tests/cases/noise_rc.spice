* RC low pass for the noise readers
VIN in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 100p
R2 out 0 1meg

.control
set num_threads=1
noise v(out) VIN dec 10 1k 100meg 1
setplot noise1
set filetype=ascii
write noise_rc.raw
.endc
.end
