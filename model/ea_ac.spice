error amplifier alone at its balance, small-signal admittances
.param vin=2.0 vrail=1.2 vref=0.8 ibias=20n vsg=0.55 fb=0.8

vsupply vin 0 {vin}
vr rail 0 {vrail}
vrefs vref 0 {vref}
vf fb 0 {fb}
vo out 0 {vin - vsg}
ib rail ibias {ibias}
icasc 0 casc 0
xdut vin rail vref fb out casc ibias 0 ea

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iout_op = i(vo)
echo "iout_op = $&iout_op"

* transconductance from fb
alter vf ac = 1
ac dec 10 10 10meg
let a_fb = i(vo)
let c_fb = v(casc)
wrdata ea_fb.txt a_fb c_fb
alter vf ac = 0

* output admittance
alter vo ac = 1
ac dec 10 10 10meg
let a_out = i(vo)
let c_out = v(casc)
wrdata ea_out.txt a_out c_out
alter vo ac = 0

* from vin with the output held
alter vsupply ac = 1
ac dec 10 10 10meg
let a_vin = i(vo)
let c_vin = v(casc)
wrdata ea_vin.txt a_vin c_vin
alter vsupply ac = 0

* from the rail, through the tracker and the brake
alter vr ac = 1
ac dec 10 10 10meg
let a_rail = i(vo)
wrdata ea_rail.txt a_rail
alter vr ac = 0

* the cascode's source, driven by a current
alter icasc ac = 1
ac dec 10 10 10meg
let z_casc = v(casc)
let a_casc = i(vo)
wrdata ea_casc.txt z_casc a_casc
.endc

.end
