limiter leakage at 2.2 v input

* the row sets vdd to 2.2 v
* slow ramp from zero, then a long hold for the self-biased gate to settle
vleak supply 0 pwl(0 0 1m {vdd})
rleak supply vin 10
xlim vin 0 limiter

.save i(vleak)

.control
set num_threads=1
tran 10u 20m
meas tran ileak avg i(vleak) from=18m to=20m
let i_na = -ileak*1e9
echo "i_na = $&i_na"
.endc
.end
