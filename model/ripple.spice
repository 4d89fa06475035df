model under the life bench's reader dips, for the ripple spectrum
.control
pre_osdi regulator.osdi
.endc
.include ../benches/parts.spice
.include model.spice
.param vhold={min(vdd + 0.2, 3.0)} vdip=0.2 tdips=100u tdip=12.5u tperiod=25u tedge=1u
.param tstart=200u periods=40
.csparam tstart={tstart}
.csparam tstop={tstart + periods * tperiod}

vsrc src 0 dc {vhold}
vdip dip src pulse(0 {-vdip} {tdips} {tedge} {tedge} {tdip} {tperiod})
xrect dip vin 0 rectifier rs=10 cstore=1n
nreg vin vout 0 regmodel
vctl ctl 0 0.8
xload vout ctl 0 tagload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05u $&tstop $&tstart 0.05u
linearize v(vout) v(vin)
wrdata ripple_0.8u.txt v(vout) v(vin)
alter vctl dc = 8
tran 0.05u $&tstop $&tstart 0.05u
linearize v(vout) v(vin)
wrdata ripple_8u.txt v(vout) v(vin)
.endc

.end
