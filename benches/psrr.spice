supply rejection at the vin pin, 8 uA load
.include parts.spice
.include nodes.spice
.param iload=8u rs=10 vlift=0 tstart=5m window=1m
.csparam vdd={vdd}
.csparam tstart={tstart}
.csparam window={window}

vsrc src 0 dc {vdd + vlift} pwl(0 0 10u {vdd + vlift}) ac 1
xrect src vin 0 rectifier rs={rs} cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload
.save i(vsrc)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* own start-up from zero
tran 1u $&tstart 0 20u
let last = length(time) - 1
let vout_tran = v(vout)[last]
let iin = -i(vsrc)[last]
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
let k = 0
foreach node $opnodes
  let k = k + 1
  * a failed let keeps the old level, so a missing node leaves 1e30
  let level = 1e30
  let level = v($node)[last]
  if level > 1e29
    echo "error: node $node of benches/nodes.spice is not in the netlist or not saved"
    quit 1
  end
  alterparam $opparams[$&k] = $&level
end
set vout_tran = "$&vout_tran"
set iin = "$&iin"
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

ac dec 25 1 10meg
let psrr_db = -db(v(vout) / v(vin))
wrdata psrr.txt psrr_db

* the same pin through 10 kohm, the source raised by the drop of the start-up's input current
* the nodesets stay at the 10 ohm state, which the pin matches
let rhigh = 10e3
let vlift = rhigh * $iin
let iin_ua = $iin * 1e6
echo "iin_ua = $&iin_ua"
alterparam rs = $&rhigh
alterparam vlift = $&vlift
reset
option itl1=2000
op
let vin_10k = v(vin)
let pin_10k_mv = (vin_10k - vdd) * 1e3
let offset_mv = abs(v(vout) - $vout_tran) * 1e3
echo "pin_10k_mv = $&pin_10k_mv"
if abs(pin_10k_mv) > 10
  echo "error: through 10 kohm the pin sits at $&vin_10k V, $&pin_10k_mv mV from vdd"
  quit 1
end
if offset_mv > 5
  echo "error: through 10 kohm the operating point is $&offset_mv mV from the start-up transient"
  quit 1
end
ac dec 25 1 10meg
let psrr_db = -db(v(vout) / v(vin))
wrdata psrr_10k.txt psrr_db
.endc

.end
