output temperature coefficient, box method over 0 to 70 C
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice

vsrc src 0 pwl(0 0 10u {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 0
xload vout ctl 0 tagload

.save v(vout)

.control
set num_threads=1
let vmax = -1
let vmin = 100
let vnom = -1
let found = 1
foreach celsius 0 27 50 70
  option temp = $celsius
  reset
  tran 1u 4m 0 20u
  let vend = -1
  meas tran vend find v(vout) at=4m
  if vend < 0
    let found = 0
  end
  echo "temp $celsius vout $&vend"
  if vend > vmax
    let vmax = vend
  end
  if vend < vmin
    let vmin = vend
  end
  if $celsius = 27
    let vnom = vend
  end
end
if found & (vnom > 0)
  let tc_ppm = (vmax - vmin) / (vnom * 70) * 1e6
  echo "tc_ppm = $&tc_ppm"
end
.endc

.end
