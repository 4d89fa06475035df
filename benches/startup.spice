start-up from zero, input ramp to vdd in 10 us
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice
.param iload=8u tstop=200m window=10m
.param ns_vin=0 ns_vout=0 ns_gate=0 ns_casc=0 ns_fb=0
.param ns_vref=0 ns_ibias=0 ns_isense=0 ns_kick=0
.csparam tstop={tstop}
.csparam window={window}

vsrc src 0 dc {vdd} pwl(0 0 10u {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

* the op starts from the state that the transient reached, filled in below
.nodeset v(vin)={ns_vin} v(vout)={ns_vout} v(xdut.gate)={ns_gate} v(xdut.casc)={ns_casc} v(xdut.fb)={ns_fb}
.nodeset v(xdut.xcore.vref)={ns_vref} v(xdut.xcore.ibias)={ns_ibias} v(xdut.xcore.isense)={ns_isense} v(xdut.xcore.kick)={ns_kick}

.save v(vin) v(vout) v(xdut.gate) v(xdut.casc) v(xdut.fb)
.save v(xdut.xcore.vref) v(xdut.xcore.ibias) v(xdut.xcore.isense) v(xdut.xcore.kick)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the trace runs long enough for the divider's slow drift, so its end is the DC state
tran 1u $&tstop 0 20u
let vout = v(vout)
wrdata startup.txt vout

* the end counts as final only when the rail has stopped moving
let last = length(time) - 1
let early = floor(mean(time le (time[last] - window)) * length(time) + 0.5) - 1
let drift_mv = abs(vout[last] - vout[early]) * 1e3
let t_end = time[last]
let window_ms = window * 1e3
if (t_end < tstop * 0.999) | (drift_mv > 1)
  echo "error: the start-up ran to $&t_end s and the rail moved $&drift_mv mV in its last $&window_ms ms, not settled"
  quit 1
end

* and only when it is the operating point
let vout_end = vout[last]
set vout_end = "$&vout_end"
foreach node vin vout
  let level = v($node)[last]
  alterparam ns_$node = $&level
end
foreach node gate casc fb
  let level = v(xdut.$node)[last]
  alterparam ns_$node = $&level
end
foreach node vref ibias isense kick
  let level = v(xdut.xcore.$node)[last]
  alterparam ns_$node = $&level
end
reset
* gmin and source stepping drop the nodesets, so the first Newton solve gets more iterations
option itl1=2000
op
let vout_op = v(vout)
let offset_mv = abs(vout_op - $vout_end) * 1e3
if offset_mv > 5
  echo "error: operating point at $&vout_op V is $&offset_mv mV from the end of the start-up, not settled"
  quit 1
end
echo "vfinal = $vout_end" > final.txt
echo "vout_final_v = $vout_end"
.endc

.end
