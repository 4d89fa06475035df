limiter alone, current against the input
vsupply vin 0 1.5
xdut vin 0 limiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsupply 1.5 3.4 0.02
let ilim = -i(vsupply)
wrdata limiter_dc.txt ilim
.endc

.end
