start-up from zero, input ramp to vdd in tramp through rs into the storage
.include parts.spice
.param iload=8u tramp=10u rs=10 tstop=200m window=10m
.csparam tstop={tstop}
.csparam window={window}

vsrc src 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xrect src vin 0 rectifier rs={rs} cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

.save v(vout)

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

let vout_end = vout[last]
set vout_end = "$&vout_end"
echo "vfinal = $vout_end" > final.txt
echo "vout_final_v = $vout_end"
.endc

.end
