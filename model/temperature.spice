model over temperature at the corner's supply
.control
pre_osdi regulator.osdi
.endc
.include ../benches/parts.spice
.include model.spice

vsrc src 0 dc {vdd}
xrect src vin 0 rectifier rs=10 cstore=1n
nreg vin vout 0 regmodel
vctl ctl 0 0
xload vout ctl 0 tagload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp 0 70 5
wrdata temperature_0.txt v(vout)
alter vctl dc = 8
dc temp 0 70 5
wrdata temperature_8u.txt v(vout)
.endc

.end
