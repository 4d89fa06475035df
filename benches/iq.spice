quiescent current from the input pin, no load
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice

vsrc src 0 pwl(0 0 10u {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 0
xload vout ctl 0 tagload

.save v(vout) i(vsrc)

.control
set num_threads=1
tran 1u 6m 0 20u

* averaged over the last 2 ms, once the storage and output capacitors are charged
let isupply = -i(vsrc)
let iq_avg = -1
let vout_end = -1
meas tran iq_avg avg isupply from=4m to=6m
meas tran vout_end find v(vout) at=6m
if iq_avg > 0
  let iq_na = iq_avg * 1e9
  echo "iq_na = $&iq_na"
  echo "vout_v = $&vout_end"
end
.endc

.end
