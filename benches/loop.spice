loop gain by Tian's method, the loop opened at the pass gate
.include ../netlist/core.spice
.include parts.spice
.param iload=0

vsrc src 0 pwl(0 0 10u {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xcore vin vout gate casc fb 0 core
xdivider vout fb 0 divider
xpass vin gatep vout casc 0 pass
xlimiter vin 0 limiter
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

* probes at the pass gate, ac values set below
vprobe gatep gate dc 0 ac 0
iprobe 0 gatep dc 0 ac 0

.control
set num_threads=1

* own start-up from zero
save v(vout)
tran 1u 5m 0 20u
let vout_tran = -1
meas tran vout_tran find v(vout) at=5m
set vout_tran = $&vout_tran
op
let vout_op = v(vout)
let offset_mv = abs(vout_op - $vout_tran) * 1e3
echo "vout_tran_v = $vout_tran"
echo "vout_op_v = $&vout_op"
if ($vout_tran < 0) | (offset_mv > 5)
  echo "error: operating point is $&offset_mv mV from the start-up transient"
  quit 1
end

* voltage injection, then current injection
save v(gatep) i(vprobe)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 25 0.1 100meg
let vv = v(gatep)
let iv = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 25 0.1 100meg
let vi = v(gatep)
let ii = i(vprobe)
let tloop = -1 / (1 - 1 / (2 * (ac1.iv * vi - ac1.vv * ii) + ac1.vv + ii))
let tmag = db(tloop)
let tphase = cph(tloop) * 180 / pi

* phase margin at the last unity crossing, gain margin at the first -180 degrees
let fu_hz = -1
meas ac fu_hz when tmag=0 fall=last
if fu_hz > 0
  meas ac phase_fu find tphase at=fu_hz
  let pm_deg = 180 + phase_fu
  let dc_gain_db = tmag[0]
  echo "fu_hz = $&fu_hz"
  echo "pm_deg = $&pm_deg"
  echo "dc_gain_db = $&dc_gain_db"
  let f180 = -1
  meas ac f180 when tphase=-180 cross=1
  if f180 > 0
    meas ac t180 find tmag at=f180
    let gm_db = -t180
    echo "gm_db = $&gm_db"
  end
end
.endc

.end
