long sags of the input below 1.5 V through the rectifier's source impedance
.include parts.spice
.param iload=0.8u rs=3k cstore=1n vhigh={vdd} tsag1=3m tsag2=5m tsag=200u tedge=10u
.param vsag1=1.2 vsag2=0.8 tstop=8m window=0.5m
.param rsource={rs}
.csparam rs={rs}
.csparam vdd={vdd}
.csparam tsag1={tsag1}
.csparam tsag2={tsag2}
.csparam tsag={tsag}
.csparam tedge={tedge}
.csparam tstop={tstop}
.csparam window={window}

* start-up from zero, a sag to vsag1, then one to vsag2 that stops the reference
vsrc src 0 dc {vhigh} pwl(0 0 10u {vhigh}
+ {tsag1} {vhigh} {tsag1 + tedge} {vsag1} {tsag1 + tedge + tsag} {vsag1} {tsag1 + 2 * tedge + tsag} {vhigh}
+ {tsag2} {vhigh} {tsag2 + tedge} {vsag2} {tsag2 + tedge + tsag} {vsag2} {tsag2 + 2 * tedge + tsag} {vhigh})
xrect src vin 0 rectifier rs={rsource} cstore={cstore}
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

.save v(vout) v(vin) i(vsrc) v(xdut.xcore_xstartup_en) v(xdut.xcore_xstartup_nbs)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the source is raised by the drop on rs at the corner's supply, so the pin starts each sag from vdd
alterparam rsource = 10
reset
tran 1u $&tsag1 0 20u
let last = length(time) - 1
let i_pin = -i(vsrc)[last]
let raised = vdd + rs * i_pin
alterparam rsource = $&rs
alterparam vhigh = $&raised
reset

tran 0.2u $&tstop 0 1u

* the rail must have settled before the first sag and again at the end
let last = length(time) - 1
let t_end = time[last]
let before = floor(mean(time le tsag1) * length(time) + 0.5) - 1
let early = floor(mean(time le (tsag1 - window)) * length(time) + 0.5) - 1
let late = floor(mean(time le (time[last] - window)) * length(time) + 0.5) - 1
let drift_before_mv = abs(v(vout)[before] - v(vout)[early]) * 1e3
let drift_end_mv = abs(v(vout)[last] - v(vout)[late]) * 1e3
let window_ms = window * 1e3
if (t_end < tstop * 0.999) | (drift_before_mv > 1) | (drift_end_mv > 1)
  echo "error: the transient ran to $&t_end s and the rail moved $&drift_before_mv mV before the sags and $&drift_end_mv mV at the end, in $&window_ms ms, not settled"
  quit 1
end
let vin_before_v = v(vin)[before]
echo "vin_before_v = $&vin_before_v"

* traces and events for reduce.py returns; each sag lasts until its return edge has ended
let vout = v(vout)
let vin = v(vin)
let en = v(xdut.xcore_xstartup_en)
let nbs = v(xdut.xcore_xstartup_nbs)
wrdata returns.txt vout vin en nbs
let t_back1 = tsag1 + 2 * tedge + tsag
let t_back2 = tsag2 + 2 * tedge + tsag
echo "sag $&tsag1 $&t_back1" > events.txt
echo "back $&t_back1 $&tsag2" >> events.txt
echo "sag $&tsag2 $&t_back2" >> events.txt
echo "back $&t_back2 $&t_end" >> events.txt
.endc

.end
