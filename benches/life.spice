tag life: reader dips on the input and load steps of 0.8, 8 and 0.8 uA
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice
.param vhold={min(vdd + 0.2, 3.0)}

* input held 0.2 V above the corner's supply, dips of 0.2 V for 12.5 us every 25 us with 1 us edges
vsrc src 0 pwl(0 0 10u {vhold})
vdip dip src pulse(0 -0.2 2m 1u 1u 12.5u 25u)
xrect dip vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator

* load 0.8 uA, 8 uA from 3 ms to 4 ms, with 100 ns edges
vctl ctl 0 pwl(0 0.8 3m 0.8 3.0001m 8 4m 8 4.0001m 0.8)
xload vout ctl 0 tagload

.save v(vout) v(ctl) v(vin)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 5m 0 0.2u
let iload = v(ctl) * 1e-6
let vout = v(vout)
let vin = v(vin)
wrdata life.txt vout iload vin
.endc

.end
