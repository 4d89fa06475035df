regulator model over the input sweep and its supply rejection
.control
pre_osdi regulator.osdi
.endc
.include ../benches/parts.spice
.include model.spice
.param iload=0

vsrc src 0 dc {vdd} ac 1
xrect src vin 0 rectifier rs=10 cstore=1n
nreg vin vout 0 regmodel
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input sweep at no load and at the full load
dc vsrc 1.5 3.05 0.01
wrdata model_dc_0.txt v(vin) v(vout)
alter vctl dc = 8
dc vsrc 1.5 3.05 0.01
wrdata model_dc_8u.txt v(vin) v(vout)

* supply rejection at the pin, full load
ac dec 25 1 10meg
let psrr_db = -db(v(vout) / v(vin))
wrdata model_psrr.txt psrr_db
.endc

.end
