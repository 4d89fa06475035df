pass leaf's gate resistance to vin, set by the damping network
.param vsg=0.7 vrail=1.2 vcasc=0.5 fread=300k
.csparam fread={fread}

* gate held vsg under vin, vout and casc on sources, the ac drive on the gate
vvin vin 0 {vdd}
vgate gate vin dc {-vsg} ac 1
vvout vout 0 {vrail}
vcasc casc 0 {vcasc}
xdut vin gate vout casc 0 pass

.control
set num_threads=1
op
ac dec 40 1k 10meg

* the admittance into the gate; above the damping corner its real part is about 1/Rd
let y = -i(vgate)
let g = real(y)
let g_read = -1
meas ac g_read find g at=$&fread
if g_read > 0
  let r_gate_mohm = 1e-6 / g_read
  let b = imag(y)
  let b_read = -1
  meas ac b_read find b at=$&fread
  let c_gate_pf = b_read / (2 * pi * fread) * 1e12
  echo "r_gate_mohm = $&r_gate_mohm"
  echo "c_gate_pf = $&c_gate_pf"
end
.endc

.end
