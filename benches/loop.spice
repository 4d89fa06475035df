loop gain by Tian's method, the loop opened at the pass gate
.include parts.spice
.include nodes.spice
.param iload=0 tstart=5m window=1m
.csparam tstart={tstart}
.csparam window={window}

* the regulator, opened at the pass gate by scripts/loop.py, the probes' ac values set below
vsrc src 0 dc {vdd} pwl(0 0 10u {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

.control
set num_threads=1

* own start-up from zero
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

* voltage injection, then current injection
save v(xdut.gatep) i(v.xdut.vprobe)
alter v.xdut.vprobe acmag=1
alter i.xdut.iprobe acmag=0
ac dec 50 0.1 100meg
let vv = v(xdut.gatep)
let iv = i(v.xdut.vprobe)
alter v.xdut.vprobe acmag=0
alter i.xdut.iprobe acmag=1
ac dec 50 0.1 100meg
let vi = v(xdut.gatep)
let ii = i(v.xdut.vprobe)
let tloop = -1 / (1 - 1 / (2 * (ac1.iv * vi - ac1.vv * ii) + ac1.vv + ii))
let tmag = db(tloop)
let tphase = cph(tloop) * 180 / pi
let decade = log10(real(frequency))

* phase margin at every unity crossing, gain margin at every -180 degree crossing
let crossings = 0
let pm_deg = 1000
let gm_db = 1000
let k = 1
while k < length(tmag)
  let below = k - 1
  if (tmag[below] ge 0) ne (tmag[k] ge 0)
    let share = tmag[below] / (tmag[below] - tmag[k])
    let f_cross = 10 ^ (decade[below] + share * (decade[k] - decade[below]))
    let margin = 180 + tphase[below] + share * (tphase[k] - tphase[below])
* the continuous phase can come out whole turns off, so the margin is brought into -180 to 180 degrees
    let margin = margin - 360 * floor((margin + 180) / 360)
    echo "unity crossing at $&f_cross Hz, phase margin $&margin deg"
    let crossings = crossings + 1
    let fu_hz = f_cross
    if margin < pm_deg
      let pm_deg = margin
    end
  end
  if (tphase[below] ge -180) ne (tphase[k] ge -180)
    let share = (tphase[below] + 180) / (tphase[below] - tphase[k])
    let margin = -(tmag[below] + share * (tmag[k] - tmag[below]))
    if margin < gm_db
      let gm_db = margin
    end
  end
  let k = k + 1
end

if crossings > 0
  let dc_gain_db = tmag[0]
  echo "fu_hz = $&fu_hz"
  echo "pm_deg = $&pm_deg"
  echo "dc_gain_db = $&dc_gain_db"
  if gm_db < 1000
    echo "gm_db = $&gm_db"
  end
else
  echo "error: the loop gain never crosses 0 dB"
  quit 1
end
.endc

.end
