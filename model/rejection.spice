model's supply rejection at the pin from 1 Hz to 10 MHz at three loads
.control
pre_osdi regulator.osdi
.endc
.include ../benches/parts.spice
.include model.spice

vsrc src 0 dc {vdd} ac 1
xrect src vin 0 rectifier rs=10 cstore=1n
nreg vin vout 0 regmodel
vctl ctl 0 0
xload vout ctl 0 tagload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 10meg
let psrr_db = -db(v(vout) / v(vin))
wrdata rejection_0.txt psrr_db
alter vctl dc = 0.8
ac dec 20 1 10meg
let psrr_db = -db(v(vout) / v(vin))
wrdata rejection_0.8u.txt psrr_db
alter vctl dc = 8
ac dec 20 1 10meg
let psrr_db = -db(v(vout) / v(vin))
wrdata rejection_8u.txt psrr_db
.endc

.end
