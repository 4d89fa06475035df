supply rejection at the vin pin, 8 uA load
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice
.param iload=8u rs=10

vsrc src 0 pwl(0 0 10u {vdd}) ac 1
xrect src vin 0 rectifier rs={rs} cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* own start-up from zero
save v(vout)
tran 1u 5m 0 20u
let vout_tran = -1
meas tran vout_tran find v(vout) at=5m
set vout_tran = $&vout_tran

* the operating point must be the state that power-up reaches
op
let vout_op = v(vout)
let offset_mv = abs(vout_op - $vout_tran) * 1e3
echo "vout_tran_v = $vout_tran"
echo "vout_op_v = $&vout_op"
if ($vout_tran < 0) | (offset_mv > 5)
  echo "error: operating point is $&offset_mv mV from the start-up transient"
  quit 1
end

save v(vout) v(vin)
ac dec 25 1 10meg
let psrr_db = -db(v(vout) / v(vin))
wrdata psrr.txt psrr_db
.endc

.end
