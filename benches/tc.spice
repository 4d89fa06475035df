output temperature coefficient, box method over 0 to 70 C
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice

vsrc src 0 pwl(0 0 10u {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 0
xload vout ctl 0 tagload

.save v(vout) v(xdut.xcore.vref)

.control
set num_threads=1
let vmax = -1
let vmin = 100
let vnom = -1
let rmax = -1
let rmin = 100
let rnom = -1
let found = 1
foreach celsius 0 27 50 70
  set temp = $celsius
  tran 1u 4m 0 20u
  let vend = -1
  let rend = -1
  meas tran vend find v(vout) at=4m
  meas tran rend find v(xdut.xcore.vref) at=4m
  if (vend < 0) | (rend < 0)
    let found = 0
  end
  echo "temp $celsius vout $&vend vref $&rend"
  if vend > vmax
    let vmax = vend
  end
  if vend < vmin
    let vmin = vend
  end
  if rend > rmax
    let rmax = rend
  end
  if rend < rmin
    let rmin = rend
  end
  if $celsius = 27
    let vnom = vend
    let rnom = rend
  end
end

* the reference's own figure beside the output's
if found & (vnom > 0) & (rnom > 0)
  let tc_ppm = (vmax - vmin) / (vnom * 70) * 1e6
  let vref_tc_ppm = (rmax - rmin) / (rnom * 70) * 1e6
  echo "tc_ppm = $&tc_ppm"
  echo "vref_tc_ppm = $&vref_tc_ppm"
end
.endc

.end
