tag life: reader dips on the input and load steps of 0.8, 8 and 0.8 uA
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice
.param vhold={min(vdd + 0.2, 3.0)} vdip=0.2 tdips=2m tdip=12.5u tperiod=25u tedge=1u
.param ilow_ua=0.8 ihigh_ua=8 tstep=3m thigh=1m tload=100n tstop=5m window=0.5m
.param ns_vin=0 ns_vout=0 ns_gate=0 ns_casc=0 ns_fb=0
.param ns_vref=0 ns_ibias=0 ns_isense=0 ns_kick=0
.csparam tdips={tdips}
.csparam tstop={tstop}
.csparam window={window}

* input held above the corner's supply, with reader dips from tdips on
vsrc src 0 dc {vhold} pwl(0 0 10u {vhold})
vdip dip src pulse(0 {-vdip} {tdips} {tedge} {tedge} {tdip} {tperiod})
xrect dip vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator

* load step, v(ctl) in microamps
vctl ctl 0 pwl(0 {ilow_ua} {tstep} {ilow_ua} {tstep + tload} {ihigh_ua}
+ {tstep + thigh} {ihigh_ua} {tstep + thigh + tload} {ilow_ua})
xload vout ctl 0 tagload

* the op starts from the state that the transient reached, filled in below
.nodeset v(vin)={ns_vin} v(vout)={ns_vout} v(xdut.gate)={ns_gate} v(xdut.casc)={ns_casc} v(xdut.fb)={ns_fb}
.nodeset v(xdut.xcore.vref)={ns_vref} v(xdut.xcore.ibias)={ns_ibias} v(xdut.xcore.isense)={ns_isense} v(xdut.xcore.kick)={ns_kick}

.save v(ctl) v(vin) v(vout) v(xdut.gate) v(xdut.casc) v(xdut.fb)
.save v(xdut.xcore.vref) v(xdut.xcore.ibias) v(xdut.xcore.isense) v(xdut.xcore.kick)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u $&tstop 0 0.2u

* the dips and steps count only if the rail had settled before the first dip
let last = length(time) - 1
let start = floor(mean(time le tdips) * length(time) + 0.5) - 1
let early = floor(mean(time le (tdips - window)) * length(time) + 0.5) - 1
let vout_start = v(vout)[start]
let drift_mv = abs(vout_start - v(vout)[early]) * 1e3
let window_ms = window * 1e3
let t_end = time[last]
if (t_end < tstop * 0.999) | (drift_mv > 1)
  echo "error: the transient ran to $&t_end s and the rail moved $&drift_mv mV in the $&window_ms ms before the dips, not settled"
  quit 1
end
set vout_start = "$&vout_start"

* the state before the dips must be the operating point at vhold
foreach node vin vout
  let level = v($node)[start]
  alterparam ns_$node = $&level
end
foreach node gate casc fb
  let level = v(xdut.$node)[start]
  alterparam ns_$node = $&level
end
foreach node vref ibias isense kick
  let level = v(xdut.xcore.$node)[start]
  alterparam ns_$node = $&level
end
reset
* gmin and source stepping drop the nodesets, so the first Newton solve gets more iterations
option itl1=2000
op
let offset_mv = abs(v(vout) - $vout_start) * 1e3
if offset_mv > 5
  echo "error: operating point is $&offset_mv mV from the rail before the dips, not settled"
  quit 1
end

setplot tran1
let iload = v(ctl) * 1e-6
let vout = v(vout)
let vin = v(vin)
wrdata life.txt vout iload vin
.endc

.end
