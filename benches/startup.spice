start-up from zero, input ramp to vdd in 10 us
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice
.param iload=8u

vsrc src 0 pwl(0 0 10u {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

.save v(vout) v(vin)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the trace runs long enough for the divider's slow drift, so its end is the DC state
tran 1u 200m 0 20u
wrdata startup.txt v(vout)
let vout_final_v = -1
meas tran vout_final_v find v(vout) at=200m
if vout_final_v > 0
  echo "vfinal = $&vout_final_v" > final.txt
  echo "vout_final_v = $&vout_final_v"
end
.endc

.end
