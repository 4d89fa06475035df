error amplifier alone, its output held at the pass gate's level
.param vin=2.0 vrail=1.2 vref=0.8 ibias=20n vsg=0.55 fb=0.8 span=60m
.csparam fb={fb}
.csparam span={span}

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

* output current against fb around vref
let low = fb - span
let high = fb + span
let step = span / 200
dc vf $&low $&high $&step
let iout = i(vo)
let isupply = -i(vsupply)
let irail = -i(vr)
wrdata ea_dc.txt iout isupply irail
.endc

.end
