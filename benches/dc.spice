output over the input range, from a slow transient after start-up
.include parts.spice
.include nodes.spice
.param iload=0 tsweep=4m window=0.5m
.csparam tsweep={tsweep}
.csparam window={window}
.csparam tstop={tsweep + 10m}

* hold at the corner supply, then sweep down to 1.5 V, up to 3.0 V and back
vsrc src 0 dc {vdd} pwl(0 0 10u {vdd} {tsweep} {vdd} {tsweep + 1m} 1.5 {tsweep + 2m} 1.5
+ {tsweep + 6m} 3.0 {tsweep + 7m} 3.0 {tsweep + 9m} {vdd} {tsweep + 10m} {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u $&tstop 0 20u
wrdata dc.txt v(vin) v(vout)
let sweep_start_s = tsweep + 2m
let sweep_stop_s = tsweep + 6m
echo "sweep_start_s = $&sweep_start_s"
echo "sweep_stop_s = $&sweep_stop_s"

* the sweep counts only if the rail had settled before it started
let last = length(time) - 1
let start = floor(mean(time le tsweep) * length(time) + 0.5) - 1
let early = floor(mean(time le (tsweep - window)) * length(time) + 0.5) - 1
let vout_start = v(vout)[start]
let drift_mv = abs(vout_start - v(vout)[early]) * 1e3
let window_ms = window * 1e3
let t_end = time[last]
if (t_end < tstop * 0.999) | (drift_mv > 1)
  echo "error: the transient ran to $&t_end s and the rail moved $&drift_mv mV in the $&window_ms ms before the sweep, not settled"
  quit 1
end

let vout_min = vecmin(v(vout)[start,last])
let vout_max = vecmax(v(vout)[start,last])
let vin_max = vecmax(v(vin)[start,last])
set vout_start = "$&vout_start"
set vout_min = "$&vout_min"
set vout_max = "$&vout_max"
set vin_max = "$&vin_max"

* the state before the sweep must be the operating point at vdd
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
let vout_op = v(vout)
let offset_mv = abs(vout_op - $vout_start) * 1e3
if offset_mv > 5
  echo "error: operating point at $&vout_op V is $&offset_mv mV from the rail before the sweep, not settled"
  quit 1
end
echo "vout_min_v = $vout_min"
echo "vout_max_v = $vout_max"
echo "vin_max_v = $vin_max"
.endc

.end
