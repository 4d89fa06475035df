reader pause: the input falls below the rail and comes back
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

* en and the start-up's pull-down mirror, which must stay off after the return
.save v(vout) v(vin) v(xdut.xcore_xstartup_en) v(xdut.xcore_xstartup_nbs)
* the pass gate and the damping capacitor's node, whose source-gate voltages must hold through the gap
.save v(xdut.gate) v(xdut.xpass_gd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.1u $&tstop 0 0.5u

* the rail must have settled before the gap and again at the end
let last = length(time) - 1
let t_end = time[last]
let before = floor(mean(time le tpause) * length(time) + 0.5) - 1
let early = floor(mean(time le (tpause - window)) * length(time) + 0.5) - 1
let late = floor(mean(time le (time[last] - window)) * length(time) + 0.5) - 1
let drift_before_mv = abs(v(vout)[before] - v(vout)[early]) * 1e3
let drift_end_mv = abs(v(vout)[last] - v(vout)[late]) * 1e3
let window_ms = window * 1e3
if (t_end < tstop * 0.999) | (drift_before_mv > 1) | (drift_end_mv > 1)
  echo "error: the transient ran to $&t_end s and the rail moved $&drift_before_mv mV before the gap and $&drift_end_mv mV at the end, in $&window_ms ms, not settled"
  quit 1
end

* traces for reduce.py returns
let t_gap = tpause
let t_back = tpause + tedge + tgap
let vout = v(vout)
let vin = v(vin)
let en = v(xdut.xcore_xstartup_en)
let nbs = v(xdut.xcore_xstartup_nbs)
wrdata returns.txt vout vin en nbs
echo "sag $&t_gap $&t_back" > events.txt
echo "back $&t_back $&t_end" >> events.txt

* en and the pull-down mirror after the return, with the reference running
let from = floor(mean(time le t_back) * length(time) + 0.5)
let en_max_v = vecmax(v(xdut.xcore_xstartup_en)[from,last])
let nbs_max_v = vecmax(v(xdut.xcore_xstartup_nbs)[from,last])
let vout_before_v = v(vout)[before]

* source-gate voltages of the gate and of gd in the gap against their level before it: the highest and
* the lowest, and the level at the return
let held = floor(mean(time le (tpause - 20u)) * length(time) + 0.5)
let gap_from = floor(mean(time le (tpause + tedge + 2u)) * length(time) + 0.5)
let gap_to = floor(mean(time le t_back) * length(time) + 0.5) - 1
let vsg_gate = (v(vin) - v(xdut.gate)) * 1e3
let vsg_gd = (v(vin) - v(xdut.xpass_gd)) * 1e3
let base_gate = mean(vsg_gate[held,before])
let base_gd = mean(vsg_gd[held,before])
let gate_up_mv = vecmax(vsg_gate[gap_from,gap_to]) - base_gate
let gate_down_mv = vecmin(vsg_gate[gap_from,gap_to]) - base_gate
let gate_end_mv = vsg_gate[gap_to] - base_gate
let gd_up_mv = vecmax(vsg_gd[gap_from,gap_to]) - base_gd
let gd_down_mv = vecmin(vsg_gd[gap_from,gap_to]) - base_gd
let gd_end_mv = vsg_gd[gap_to] - base_gd
let vout_gap_v = v(vout)[gap_to]
echo "vout_gap_v = $&vout_gap_v"
echo "gate_up_mv = $&gate_up_mv"
echo "gate_down_mv = $&gate_down_mv"
echo "gate_end_mv = $&gate_end_mv"
echo "gd_up_mv = $&gd_up_mv"
echo "gd_down_mv = $&gd_down_mv"
echo "gd_end_mv = $&gd_end_mv"
echo "vout_before_v = $&vout_before_v"
echo "en_max_v = $&en_max_v"
echo "nbs_max_v = $&nbs_max_v"
.endc

.end
