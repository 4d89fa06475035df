limiter clamp against a 10 ua source

* the storage capacitor starts at the corner's supply and the source charges it, with the limiter as the only load
iclamp 0 store pwl(0 0 1u 10u)
cstore store 0 1n ic={vdd}
vsense store vin 0
xlim vin 0 limiter

.save v(vin) i(vsense)

.control
set num_threads=1
tran 5u 10m uic

let vin_max_v = -1
let ilimiter = -1
meas tran vin_max_v max v(vin)
meas tran ilimiter avg i(vsense) from=9m to=10m
if (vin_max_v > 0) & (ilimiter > 0)
  let i_limiter_ua = ilimiter * 1e6
  echo "vin_max_v = $&vin_max_v"
  echo "i_limiter_ua = $&i_limiter_ua"
end
.endc

.end
