limiter clamp against a 10 ua source

* the source charges the storage capacitor from zero, with the limiter as the only load
iclamp 0 store pwl(0 0 1u 10u)
cstore store 0 1n
vsense store vin 0
xlim vin 0 limiter

.save v(vin) i(vsense)

.control
set num_threads=1
tran 5u 10m
meas tran vin_max_v max v(vin)
meas tran vin_end_v find v(vin) at=10m
meas tran ilimiter avg i(vsense) from=9m to=10m
let i_limiter_ua = ilimiter*1e6
echo "i_limiter_ua = $&i_limiter_ua"
.endc
.end
