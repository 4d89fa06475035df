limiter clamp against a 10 uA source
.param isource=10u vstart={min(vdd, 2.0)} tstop=10m window=1m
.csparam tstop={tstop}
.csparam window={window}

* the storage capacitor starts at the corner's supply, kept below the limiter's onset,
* and the source charges it through the onset with the limiter as the only load
iclamp 0 store pwl(0 0 1u {isource})
cstore store 0 1n
.ic v(store)={vstart}
vsense store vin 0
xlim vin 0 limiter

.save v(vin) i(vsense)

.control
set num_threads=1
tran 5u $&tstop

* the clamp level counts only once the input has stopped moving
let last = length(time) - 1
let early = floor(mean(time le (time[last] - window)) * length(time) + 0.5) - 1
let t_end = time[last]
let drift_mv = abs(v(vin)[last] - v(vin)[early]) * 1e3
let window_ms = window * 1e3
if (t_end < tstop * 0.999) | (drift_mv > 1)
  echo "error: the transient ran to $&t_end s and vin moved $&drift_mv mV in its last $&window_ms ms, not settled"
  quit 1
end

let vin_max_v = vecmax(v(vin))
let vin_clamp_v = v(vin)[last]
let i_limiter_ua = i(vsense)[last] * 1e6
echo "vin_max_v = $&vin_max_v"
echo "vin_clamp_v = $&vin_clamp_v"
echo "i_limiter_ua = $&i_limiter_ua"
.endc

.end
