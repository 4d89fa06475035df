reader modulation: a train of short gaps through the rectifier's source impedance
.include parts.spice
.param iload=0.8u rs=3k cstore=1n vhigh={vdd} tgaps=3m tgap=3u tedge=1u tperiod=25u tstop=6m window=0.5m
.param rsource={rs}
.csparam rs={rs}
.csparam vdd={vdd}
.csparam tgaps={tgaps}
.csparam tgap={tgap}
.csparam tedge={tedge}
.csparam tperiod={tperiod}
.csparam tstop={tstop}
.csparam window={window}

* start-up from zero, then four gaps to 0 V
vsrc src 0 dc {vhigh} pwl(0 0 10u {vhigh}
+ {tgaps} {vhigh} {tgaps + tedge} 0 {tgaps + tedge + tgap} 0 {tgaps + 2 * tedge + tgap} {vhigh}
+ {tgaps + tperiod} {vhigh} {tgaps + tperiod + tedge} 0 {tgaps + tperiod + tedge + tgap} 0 {tgaps + tperiod + 2 * tedge + tgap} {vhigh}
+ {tgaps + 2 * tperiod} {vhigh} {tgaps + 2 * tperiod + tedge} 0 {tgaps + 2 * tperiod + tedge + tgap} 0 {tgaps + 2 * tperiod + 2 * tedge + tgap} {vhigh}
+ {tgaps + 3 * tperiod} {vhigh} {tgaps + 3 * tperiod + tedge} 0 {tgaps + 3 * tperiod + tedge + tgap} 0 {tgaps + 3 * tperiod + 2 * tedge + tgap} {vhigh})
xrect src vin 0 rectifier rs={rsource} cstore={cstore}
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

.save v(vout) v(vin) i(vsrc) v(xdut.xcore_xstartup_en) v(xdut.xcore_xstartup_nbs)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the source is raised by the drop on rs at the corner's supply, so the pin starts each gap from vdd
alterparam rsource = 10
reset
tran 1u $&tgaps 0 20u
let last = length(time) - 1
let i_pin = -i(vsrc)[last]
let raised = vdd + rs * i_pin
alterparam rsource = $&rs
alterparam vhigh = $&raised
reset

tran 0.1u $&tstop 0 0.5u

* the rail must have settled before the gaps and again at the end
let last = length(time) - 1
let t_end = time[last]
let before = floor(mean(time le tgaps) * length(time) + 0.5) - 1
let early = floor(mean(time le (tgaps - window)) * length(time) + 0.5) - 1
let late = floor(mean(time le (time[last] - window)) * length(time) + 0.5) - 1
let drift_before_mv = abs(v(vout)[before] - v(vout)[early]) * 1e3
let drift_end_mv = abs(v(vout)[last] - v(vout)[late]) * 1e3
let window_ms = window * 1e3
if (t_end < tstop * 0.999) | (drift_before_mv > 1) | (drift_end_mv > 1)
  echo "error: the transient ran to $&t_end s and the rail moved $&drift_before_mv mV before the gaps and $&drift_end_mv mV at the end, in $&window_ms ms, not settled"
  quit 1
end
let vin_before_v = v(vin)[before]
echo "vin_before_v = $&vin_before_v"

* traces and events for reduce.py returns; each gap lasts until its return edge has ended
let vout = v(vout)
let vin = v(vin)
let en = v(xdut.xcore_xstartup_en)
let nbs = v(xdut.xcore_xstartup_nbs)
wrdata returns.txt vout vin en nbs
echo "" > events.txt
foreach gap 0 1 2 3
  let t_gap = tgaps + $gap * tperiod
  let t_back = t_gap + 2 * tedge + tgap
  echo "gap $&t_gap $&t_back" >> events.txt
end
echo "back $&t_back $&t_end" >> events.txt
.endc

.end
