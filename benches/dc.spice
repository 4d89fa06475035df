output over the input range, from a slow transient after start-up
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice
.param iload=0

* start at the corner supply, then sweep down to 1.5 V, up to 3.0 V and back
vsrc src 0 pwl(0 0 10u {vdd} 2m {vdd} 3m 1.5 4m 1.5 8m 3.0 9m 3.0 11m {vdd} 12m {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

.save v(vout) v(vin)

.control
set num_threads=1
tran 1u 12m 0 20u

let vout_min_v = -1
let vout_max_v = -1
let vin_max_v = -1
meas tran vout_min_v min v(vout) from=1.5m to=12m
meas tran vout_max_v max v(vout) from=1.5m to=12m
meas tran vin_max_v max v(vin) from=1.5m to=12m
if (vout_min_v > 0) & (vout_max_v > 0)
  echo "vout_min_v = $&vout_min_v"
  echo "vout_max_v = $&vout_max_v"
  echo "vin_max_v = $&vin_max_v"
end
.endc

.end
