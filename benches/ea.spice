error amplifier offset as a unity follower driving the pass device
.param iload=8u vref=0.8 ibias=20n tstop=2m window=0.5m
.csparam tstop={tstop}
.csparam window={window}

* supply and bias ramp up together; the offset is read at the end of a slow transient, because the
* operating point of the follower alone does not always converge
vsupply vin 0 pwl(0 0 10u {vdd})
vr vref 0 {vref}
ib vin ibias pwl(0 0 10u {ibias})
xdut vin vout vref vout gate casc ibias 0 ea
xpass vin gate vout casc 0 pass
iload vout 0 pwl(0 0 10u {iload})

* the reference's own current, the rail's least load
iminimum vout 0 pwl(0 0 10u 50n)

.control
set num_threads=1
tran 1u $&tstop 0 10u
let last = length(time) - 1
let early = floor(mean(time le (time[last] - window)) * length(time) + 0.5) - 1
let drift_uv = abs(v(vout)[last] - v(vout)[early]) * 1e6
let t_end = time[last]
if (t_end < tstop * 0.999) | (drift_uv > 50)
  echo "error: the follower ran to $&t_end s and moved $&drift_uv uV in its last window, not settled"
  quit 1
end
let offset_mv = (v(vout)[last] - v(vref)[last]) * 1000
let gate_v = v(gate)[last]
echo "offset_mv = $&offset_mv"
echo "gate_v = $&gate_v"
.endc

.end
