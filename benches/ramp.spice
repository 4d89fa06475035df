rail peak over fast, middle and slow input ramps from zero to vdd
.include parts.spice
.include nodes.spice
.param iload=0 tramp=10u tstop=4m window=1m
.csparam tstop={tstop}
.csparam window={window}

vsrc src 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

.control
set num_threads=1

* vectors do not outlive their plot, so results are kept in variables
set worst = 0
set end_low = 100
set end_high = 0
set found = 1
let window_ms = window * 1e3
foreach ramp 0.1u 10u 1m
  alterparam tramp = $ramp
  reset
  * steps of at most 2 us, so a short overshoot is not stepped over
  tran 1u $&tstop 0 2u
  let last = length(time) - 1
  let early = floor(mean(time le (time[last] - window)) * length(time) + 0.5) - 1
  let vout_end = v(vout)[last]
  let drift_mv = abs(vout_end - v(vout)[early]) * 1e3
  let t_end = time[last]
  let peak = vecmax(v(vout))
  if (t_end > tstop * 0.999) & (drift_mv < 1)
    echo "ramp $ramp: peak $&peak V, end $&vout_end V"
    if peak > $worst
      set worst = "$&peak"
    end
    if vout_end < $end_low
      set end_low = "$&vout_end"
    end
    if vout_end > $end_high
      set end_high = "$&vout_end"
    end
  else
    echo "error: ramp $ramp ran to $&t_end s and the rail moved $&drift_mv mV in its last $&window_ms ms, not settled"
    set found = 0
  end
end
if $found = 0
  quit 1
end

* every ramp must end at the operating point, found from the end of the slowest ramp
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
reset
* gmin and source stepping drop the nodesets, so the first Newton solve gets more iterations
option itl1=2000
op
let vout_op = v(vout)
let offset_mv = max(abs(vout_op - $end_low), abs(vout_op - $end_high)) * 1e3
if offset_mv > 5
  echo "error: operating point at $&vout_op V is $&offset_mv mV from the end of a ramp, not settled"
  quit 1
end
echo "vout_peak_v = $worst"
.endc

.end
