reference start-up, settled figures and temperature sweep
.param vout=1.2 kick_level=1.2

* rail ramps from zero in 10 us through 1 kohm
vramp src 0 pwl(0 0 10u {vout})
rsrc src vdd 1k
cload vdd 0 20p
vblock vdd vdd_ref 0
xdut vdd_ref vref ibias isense kick 0 ref

* start-up pull-down on kick, released at 100 us
vkick kick_gate 0 pulse({kick_level} 0 100u 1u 1u 1 2)
xkick kick kick_gate 0 0 sg13_hv_nmos w=1u l=2u

* error amplifier and start-up input diodes
vibias ibias ibias_diode 0
xibias ibias_diode ibias_diode 0 0 sg13_hv_nmos w=2u l=10u
visense isense isense_diode 0
xisense isense_diode isense_diode 0 0 sg13_hv_nmos w=1u l=10u

.save v(vref) i(vblock) i(vibias) i(visense)

.control
set num_threads=1

* settled state at the corner's own temperature
tran 1u 3m
* a failed measure leaves its -1 and prints no figure
let vref_v = -1
let i_block = -1
let i_bias = -1
let i_sense = -1
meas tran vref_v find v(vref) at=3m
meas tran i_block find i(vblock) at=3m
meas tran i_bias find i(vibias) at=3m
meas tran i_sense find i(visense) at=3m
if vref_v > 0
  echo "vref_v = $&vref_v"
end
if i_block > 0
  let i_vdd_na = i_block * 1e9
  echo "i_vdd_na = $&i_vdd_na"
end
if i_bias > 0
  let ibias_na = i_bias * 1e9
  echo "ibias_na = $&ibias_na"
end
if i_sense > 0
  let isense_na = i_sense * 1e9
  echo "isense_na = $&isense_na"
end

* line sensitivity over the output window
alterparam vout=1.056
reset
tran 1u 3m
let vref_low = -1
meas tran vref_low find v(vref) at=3m
set vref_low = "$&vref_low"
alterparam vout=1.344
reset
tran 1u 3m
let vref_high = -1
meas tran vref_high find v(vref) at=3m
if ($vref_low > 0) & (vref_high > 0)
  let line_mv = (vref_high - $vref_low) * 1000
  echo "line_mv = $&line_mv"
end

* without the kick the zero state may hold
alterparam vout=1.2
alterparam kick_level=0
reset
tran 1u 3m
let vref_off = -1
meas tran vref_off find v(vref) at=3m
if vref_off > -1
  if vref_off < 0.4
    echo "note: without the kick the reference stays off, vref ends at $&vref_off V"
  else
    echo "note: without the kick the reference starts by itself, vref ends at $&vref_off V"
  end
end

* temperature sweep, each point started again from zero with the kick
alterparam kick_level=1.2
reset
set found = 1
foreach celsius 0 27 35 70
  set temp = $celsius
  tran 1u 3m
  let vref_t = -1
  meas tran vref_t find v(vref) at=3m
  if vref_t > 0
    echo "vref_{$celsius}c_v = $&vref_t"
    set vref_{$celsius} = "$&vref_t"
  else
    set found = 0
  end
end
if $found = 1
  let vref_all = vector(4)
  let vref_all[0] = $vref_0
  let vref_all[1] = $vref_27
  let vref_all[2] = $vref_35
  let vref_all[3] = $vref_70
  let tc_ppm = (vecmax(vref_all) - vecmin(vref_all)) / ($vref_27 * 70) * 1e6
  echo "tc_ppm = $&tc_ppm"
end
.endc

.end
