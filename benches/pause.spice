reader pause: the input falls below the rail and comes back
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice
.param iload=0.8u vlow=1.1 tpause=4m tgap=30u tedge=1u tstop=6m window=0.5m
.csparam tpause={tpause}
.csparam tgap={tgap}
.csparam tedge={tedge}
.csparam tstop={tstop}
.csparam window={window}

* start-up from zero, then a gap at vlow and the return to vdd
vsrc src 0 dc {vdd} pwl(0 0 10u {vdd} {tpause} {vdd} {tpause + tedge} {vlow}
+ {tpause + tedge + tgap} {vlow} {tpause + 2 * tedge + tgap} {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

.save v(vout) v(vin)

.control
set num_threads=1

tran 1u $&tstop 0 2u

* the rail must have settled before the gap and again at the end
let last = length(time) - 1
let t_end = time[last]
let before = floor(mean(time le tpause) * length(time) + 0.5) - 1
let early = floor(mean(time le (tpause - window)) * length(time) + 0.5) - 1
let late = floor(mean(time le (time[last] - window)) * length(time) + 0.5) - 1
let drift_before_mv = abs(v(vout)[before] - v(vout)[early]) * 1e3
let drift_end_mv = abs(v(vout)[last] - v(vout)[late]) * 1e3
let window_ms = window * 1e3
if (t_end < tstop * 0.999) | (drift_before_mv > 1)
  echo "error: the transient ran to $&t_end s and the rail moved $&drift_before_mv mV in the $&window_ms ms before the gap, not settled"
  quit 1
end

* peak after the input is back, and the final rail
let vout = v(vout)
let back = floor(mean(time le (tpause + 2 * tedge + tgap)) * length(time) + 0.5)
let vout_peak_v = vecmax(vout[back,last])
let vout_final_v = vout[last]
let vout_before_v = vout[before]
echo "vout_before_v = $&vout_before_v"
echo "vout_peak_v = $&vout_peak_v"
echo "vout_final_v = $&vout_final_v"
echo "drift_end_mv = $&drift_end_mv"
.endc

.end
