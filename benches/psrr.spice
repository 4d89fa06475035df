supply rejection at the vin pin, 8 uA load
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice
.param iload=8u rs=10 tstart=5m window=1m
.param ns_vin=0 ns_vout=0 ns_gate=0 ns_casc=0 ns_fb=0
.param ns_vref=0 ns_ibias=0 ns_isense=0 ns_kick=0
.csparam tstart={tstart}
.csparam window={window}

vsrc src 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
xrect src vin 0 rectifier rs={rs} cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

* the op starts from the state that the start-up transient reached, filled in below
.nodeset v(vin)={ns_vin} v(vout)={ns_vout} v(xdut.gate)={ns_gate} v(xdut.casc)={ns_casc} v(xdut.fb)={ns_fb}
.nodeset v(xdut.xcore.vref)={ns_vref} v(xdut.xcore.ibias)={ns_ibias} v(xdut.xcore.isense)={ns_isense} v(xdut.xcore.kick)={ns_kick}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* own start-up from zero
save v(vin) v(vout) v(xdut.gate) v(xdut.casc) v(xdut.fb)
save v(xdut.xcore.vref) v(xdut.xcore.ibias) v(xdut.xcore.isense) v(xdut.xcore.kick)
tran 1u $&tstart 0 20u
let last = length(time) - 1
let vout_tran = v(vout)[last]
let early = floor(mean(time le (time[last] - window)) * length(time) + 0.5) - 1
let drift_mv = abs(vout_tran - v(vout)[early]) * 1e3
let window_ms = window * 1e3
let t_end = time[last]
echo "vout_tran_v = $&vout_tran"
if (t_end < tstart * 0.999) | (drift_mv > 1)
  echo "error: the start-up ran to $&t_end s and the rail moved $&drift_mv mV in its last $&window_ms ms, not settled"
  quit 1
end

* operating point from the end of the start-up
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
set vout_tran = "$&vout_tran"
reset
* gmin and source stepping drop the nodesets, so the first Newton solve gets more iterations
option itl1=2000
op
let vout_op = v(vout)
let offset_mv = abs(vout_op - $vout_tran) * 1e3
echo "vout_op_v = $&vout_op"
if offset_mv > 5
  echo "error: operating point is $&offset_mv mV from the start-up transient"
  quit 1
end

save v(vout) v(vin)
ac dec 25 1 10meg
let psrr_db = -db(v(vout) / v(vin))
wrdata psrr.txt psrr_db
.endc

.end
