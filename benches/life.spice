tag life: reader dips on the input and load steps of 0.8, 8 and 0.8 uA
.include parts.spice
.include nodes.spice
.param vhold={min(vdd + 0.2, 3.0)} vdip=0.2 tdips=2.5m tdip=12.5u tperiod=25u tedge=1u
.param ilow_ua=0.8 ihigh_ua=8 tstep=3.5m thigh=1m tload=100n tstop=5.5m window=0.5m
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

.save v(ctl)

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
let k = 0
foreach node $opnodes
  let k = k + 1
  * a failed let keeps the old level, so a missing node leaves 1e30
  let level = 1e30
  let level = v($node)[start]
  if level > 1e29
    echo "error: node $node of benches/nodes.spice is not in the netlist or not saved"
    quit 1
  end
  alterparam $opparams[$&k] = $&level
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
