pass device with its capacitors, held at the regulator's operating point
.param vin=2.0 vrail=1.2 vcasc=0.3 vsg=0.55
.csparam vin={vin}
.csparam vrail={vrail}

vsupply vin 0 {vin}
vg gate 0 {vin - vsg}
vo vout 0 {vrail}
vc casc 0 {vcasc}
xdut vin gate vout casc 0 pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drain current against the source-gate voltage
let top = vin - 0.2
let bottom = vin - 1.0
dc vg $&top $&bottom -0.005
let vsg = vin - v(gate)
let id = i(vo)
wrdata pass_dc.txt vsg id

* admittances at the operating point, one port driven at a time
alter vg ac = 1
ac dec 10 10 10meg
let g_vin = i(vsupply)
let g_vout = i(vo)
let g_gate = i(vg)
wrdata pass_gate.txt g_vin g_vout g_gate
alter vg ac = 0
alter vo ac = 1
ac dec 10 10 10meg
let o_vout = i(vo)
let o_casc = i(vc)
wrdata pass_out.txt o_vout o_casc
.endc

.end
