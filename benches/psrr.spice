supply rejection at the vin pin, 8 uA load
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice
.param iload=8u rs=10 tstart=5m window=1m
.param ns_vin=0 ns_vout=0 ns_gate=0 ns_casc=0 ns_fb=0
.param ns_vref=0 ns_ibias=0 ns_isense=0 ns_kick=0
.param ns_ea_tail=0 ns_ea_d1=0 ns_ea_dm=0 ns_ea_ncas=0 ns_ea_np=0 ns_ea_nc1=0 ns_ea_nc2=0 ns_ea_nc3=0
.param ns_ref_n1=0 ns_ref_x0=0 ns_ref_x1=0 ns_ref_v1=0 ns_ref_v3=0 ns_ref_s1=0 ns_ref_s2=0 ns_ref_db=0 ns_ref_dd=0
.param ns_su_en=0 ns_su_nbs=0 ns_su_ed=0 ns_su_ev=0 ns_su_kx=0 ns_su_nb1=0 ns_su_nb2=0 ns_su_nb3=0 ns_su_nb4=0 ns_su_nb5=0
.param ns_pass_gd=0
.param ns_div_n1=0
.param ns_lim_n1=0 ns_lim_n2=0 ns_lim_n3=0 ns_lim_g=0
.csparam tstart={tstart}
.csparam window={window}

vsrc src 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
xrect src vin 0 rectifier rs={rs} cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

* the op starts from the state that the start-up transient reached, filled in below
* every named node is set, because Newton from a partial guess can land in the zero state or at vout near vin
.nodeset v(vin)={ns_vin} v(vout)={ns_vout} v(xdut.gate)={ns_gate} v(xdut.casc)={ns_casc} v(xdut.fb)={ns_fb}
.nodeset v(xdut.xcore.vref)={ns_vref} v(xdut.xcore.ibias)={ns_ibias} v(xdut.xcore.isense)={ns_isense} v(xdut.xcore.kick)={ns_kick}
.nodeset v(xdut.xcore.xea.tail)={ns_ea_tail} v(xdut.xcore.xea.d1)={ns_ea_d1} v(xdut.xcore.xea.dm)={ns_ea_dm} v(xdut.xcore.xea.ncas)={ns_ea_ncas} v(xdut.xcore.xea.np)={ns_ea_np} v(xdut.xcore.xea.nc1)={ns_ea_nc1} v(xdut.xcore.xea.nc2)={ns_ea_nc2} v(xdut.xcore.xea.nc3)={ns_ea_nc3}
.nodeset v(xdut.xcore.xref.n1)={ns_ref_n1} v(xdut.xcore.xref.x0)={ns_ref_x0} v(xdut.xcore.xref.x1)={ns_ref_x1} v(xdut.xcore.xref.v1)={ns_ref_v1} v(xdut.xcore.xref.v3)={ns_ref_v3} v(xdut.xcore.xref.s1)={ns_ref_s1} v(xdut.xcore.xref.s2)={ns_ref_s2} v(xdut.xcore.xref.db)={ns_ref_db} v(xdut.xcore.xref.dd)={ns_ref_dd}
.nodeset v(xdut.xcore.xstartup.en)={ns_su_en} v(xdut.xcore.xstartup.nbs)={ns_su_nbs} v(xdut.xcore.xstartup.ed)={ns_su_ed} v(xdut.xcore.xstartup.ev)={ns_su_ev} v(xdut.xcore.xstartup.kx)={ns_su_kx} v(xdut.xcore.xstartup.nb1)={ns_su_nb1} v(xdut.xcore.xstartup.nb2)={ns_su_nb2} v(xdut.xcore.xstartup.nb3)={ns_su_nb3} v(xdut.xcore.xstartup.nb4)={ns_su_nb4} v(xdut.xcore.xstartup.nb5)={ns_su_nb5}
.nodeset v(xdut.xpass.gd)={ns_pass_gd}
.nodeset v(xdut.xdivider.n1)={ns_div_n1}
.nodeset v(xdut.xlimiter.n1)={ns_lim_n1} v(xdut.xlimiter.n2)={ns_lim_n2} v(xdut.xlimiter.n3)={ns_lim_n3} v(xdut.xlimiter.g)={ns_lim_g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* own start-up from zero
save v(vin) v(vout) v(xdut.gate) v(xdut.casc) v(xdut.fb)
save v(xdut.xcore.vref) v(xdut.xcore.ibias) v(xdut.xcore.isense) v(xdut.xcore.kick)
save v(xdut.xcore.xea.tail) v(xdut.xcore.xea.d1) v(xdut.xcore.xea.dm) v(xdut.xcore.xea.ncas) v(xdut.xcore.xea.np) v(xdut.xcore.xea.nc1) v(xdut.xcore.xea.nc2) v(xdut.xcore.xea.nc3)
save v(xdut.xcore.xref.n1) v(xdut.xcore.xref.x0) v(xdut.xcore.xref.x1) v(xdut.xcore.xref.v1) v(xdut.xcore.xref.v3) v(xdut.xcore.xref.s1) v(xdut.xcore.xref.s2) v(xdut.xcore.xref.db) v(xdut.xcore.xref.dd)
save v(xdut.xcore.xstartup.en) v(xdut.xcore.xstartup.nbs) v(xdut.xcore.xstartup.ed) v(xdut.xcore.xstartup.ev) v(xdut.xcore.xstartup.kx) v(xdut.xcore.xstartup.nb1) v(xdut.xcore.xstartup.nb2) v(xdut.xcore.xstartup.nb3) v(xdut.xcore.xstartup.nb4) v(xdut.xcore.xstartup.nb5)
save v(xdut.xpass.gd)
save v(xdut.xdivider.n1)
save v(xdut.xlimiter.n1) v(xdut.xlimiter.n2) v(xdut.xlimiter.n3) v(xdut.xlimiter.g)
tran 1u $&tstart 0 20u
let last = length(time) - 1
let vout_tran = v(vout)[last]
let early = floor(mean(time le (time[last] - window)) * length(time) + 0.5) - 1
let drift_mv = abs(vout_tran - v(vout)[early]) * 1e3
let window_ms = window * 1e3
let t_end = time[last]
echo "vout_tran_v = $&vout_tran"
if (t_end < tstart * 0.999) | (drift_mv > 1)
  echo "error: the start-up ran to $&t_end s and the rail moved $&drift_mv mV in its last $&window_ms ms, not settled"
  quit 1
end

* operating point from the end of the start-up
foreach node vin vout
  let level = v($node)[last]
  alterparam ns_$node = $&level
end
foreach node gate casc fb
  let level = v(xdut.$node)[last]
  alterparam ns_$node = $&level
end
foreach node vref ibias isense kick
  let level = v(xdut.xcore.$node)[last]
  alterparam ns_$node = $&level
end
foreach node tail d1 dm ncas np nc1 nc2 nc3
  let level = v(xdut.xcore.xea.$node)[last]
  alterparam ns_ea_$node = $&level
end
foreach node n1 x0 x1 v1 v3 s1 s2 db dd
  let level = v(xdut.xcore.xref.$node)[last]
  alterparam ns_ref_$node = $&level
end
foreach node en nbs ed ev kx nb1 nb2 nb3 nb4 nb5
  let level = v(xdut.xcore.xstartup.$node)[last]
  alterparam ns_su_$node = $&level
end
foreach node gd
  let level = v(xdut.xpass.$node)[last]
  alterparam ns_pass_$node = $&level
end
foreach node n1
  let level = v(xdut.xdivider.$node)[last]
  alterparam ns_div_$node = $&level
end
foreach node n1 n2 n3 g
  let level = v(xdut.xlimiter.$node)[last]
  alterparam ns_lim_$node = $&level
end
set vout_tran = "$&vout_tran"
reset
* gmin and source stepping drop the nodesets, so the first Newton solve gets more iterations
option itl1=2000
op
let vout_op = v(vout)
let offset_mv = abs(vout_op - $vout_tran) * 1e3
echo "vout_op_v = $&vout_op"
if offset_mv > 5
  echo "error: operating point is $&offset_mv mV from the start-up transient"
  quit 1
end

save v(vout) v(vin)
ac dec 25 1 10meg
let psrr_db = -db(v(vout) / v(vin))
wrdata psrr.txt psrr_db
.endc

.end
