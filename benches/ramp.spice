rail peak over fast, middle and slow input ramps from zero
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice
.param iload=0 vtop=2.0 tramp=10u

vsrc src 0 pwl(0 0 {tramp} {vtop})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

.save v(vout)

.control
set num_threads=1
let vout_peak_v = -1
let found = 1
foreach ramp 0.1u 10u 1m
  alterparam tramp = $ramp
  reset
  tran 1u 4m 0 20u
  let peak = -1
  meas tran peak max v(vout) from=0 to=4m
  if peak < 0
    let found = 0
  end
  echo "ramp $ramp peak $&peak"
  if peak > vout_peak_v
    let vout_peak_v = peak
  end
end
if found
  echo "vout_peak_v = $&vout_peak_v"
end
.endc

.end
