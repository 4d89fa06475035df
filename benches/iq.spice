quiescent current from the input pin, no load
.include parts.spice
.include nodes.spice
.param tstart=4m tstop=6m window=1m
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam window={window}

vsrc src 0 dc {vdd} pwl(0 0 10u {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 0
xload vout ctl 0 tagload

.save i(vsrc)

.control
set num_threads=1
tran 1u $&tstop 0 20u

* averaged from tstart, once the storage and output capacitors are charged and the rail has settled
let last = length(time) - 1
let start = floor(mean(time le tstart) * length(time) + 0.5) - 1
let early = floor(mean(time le (tstart - window)) * length(time) + 0.5) - 1
let vout_start = v(vout)[start]
let drift_mv = abs(vout_start - v(vout)[early]) * 1e3
let window_ms = window * 1e3
let t_end = time[last]
if (t_end < tstop * 0.999) | (drift_mv > 1)
  echo "error: the transient ran to $&t_end s and the rail moved $&drift_mv mV in the $&window_ms ms before the average, not settled"
  quit 1
end
let charge = integ(-i(vsrc))
let iq_na = (charge[last] - charge[start]) / (time[last] - time[start]) * 1e9
let vout_v = v(vout)[last]
set vout_start = "$&vout_start"
set iq_na = "$&iq_na"
set vout_v = "$&vout_v"

* the state at tstart must be the operating point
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
  echo "error: operating point at $&vout_op V is $&offset_mv mV from the rail at tstart, not settled"
  quit 1
end
echo "iq_na = $iq_na"
echo "vout_v = $vout_v"
.endc

.end
