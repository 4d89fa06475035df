output over the input range, from a slow transient after start-up
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice
.param iload=0 tsweep=4m window=0.5m
.param ns_vin=0 ns_vout=0 ns_gate=0 ns_casc=0 ns_fb=0
.param ns_vref=0 ns_ibias=0 ns_isense=0 ns_kick=0
.param ns_ea_tail=0 ns_ea_d1=0 ns_ea_dm=0 ns_ea_ncas=0 ns_ea_np=0 ns_ea_nc1=0 ns_ea_nc2=0 ns_ea_nc3=0
.param ns_ref_n1=0 ns_ref_x0=0 ns_ref_x1=0 ns_ref_v1=0 ns_ref_v3=0 ns_ref_s1=0 ns_ref_s2=0 ns_ref_db=0 ns_ref_dd=0
.param ns_su_en=0 ns_su_nbs=0 ns_su_ed=0 ns_su_ev=0 ns_su_kx=0 ns_su_nb1=0 ns_su_nb2=0 ns_su_nb3=0 ns_su_nb4=0 ns_su_nb5=0
.param ns_pass_gd=0
.param ns_div_n1=0
.param ns_lim_n1=0 ns_lim_n2=0 ns_lim_n3=0 ns_lim_g=0
.csparam tsweep={tsweep}
.csparam window={window}
.csparam tstop={tsweep + 10m}

* hold at the corner supply, then sweep down to 1.5 V, up to 3.0 V and back
vsrc src 0 dc {vdd} pwl(0 0 10u {vdd} {tsweep} {vdd} {tsweep + 1m} 1.5 {tsweep + 2m} 1.5
+ {tsweep + 6m} 3.0 {tsweep + 7m} 3.0 {tsweep + 9m} {vdd} {tsweep + 10m} {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

* the op starts from the state that the transient reached, filled in below
* every named node is set, because Newton from a partial guess can land in the zero state or at vout near vin
.nodeset v(vin)={ns_vin} v(vout)={ns_vout} v(xdut.gate)={ns_gate} v(xdut.casc)={ns_casc} v(xdut.fb)={ns_fb}
.nodeset v(xdut.xcore.vref)={ns_vref} v(xdut.xcore.ibias)={ns_ibias} v(xdut.xcore.isense)={ns_isense} v(xdut.xcore.kick)={ns_kick}
.nodeset v(xdut.xcore.xea.tail)={ns_ea_tail} v(xdut.xcore.xea.d1)={ns_ea_d1} v(xdut.xcore.xea.dm)={ns_ea_dm} v(xdut.xcore.xea.ncas)={ns_ea_ncas} v(xdut.xcore.xea.np)={ns_ea_np} v(xdut.xcore.xea.nc1)={ns_ea_nc1} v(xdut.xcore.xea.nc2)={ns_ea_nc2} v(xdut.xcore.xea.nc3)={ns_ea_nc3}
.nodeset v(xdut.xcore.xref.n1)={ns_ref_n1} v(xdut.xcore.xref.x0)={ns_ref_x0} v(xdut.xcore.xref.x1)={ns_ref_x1} v(xdut.xcore.xref.v1)={ns_ref_v1} v(xdut.xcore.xref.v3)={ns_ref_v3} v(xdut.xcore.xref.s1)={ns_ref_s1} v(xdut.xcore.xref.s2)={ns_ref_s2} v(xdut.xcore.xref.db)={ns_ref_db} v(xdut.xcore.xref.dd)={ns_ref_dd}
.nodeset v(xdut.xcore.xstartup.en)={ns_su_en} v(xdut.xcore.xstartup.nbs)={ns_su_nbs} v(xdut.xcore.xstartup.ed)={ns_su_ed} v(xdut.xcore.xstartup.ev)={ns_su_ev} v(xdut.xcore.xstartup.kx)={ns_su_kx} v(xdut.xcore.xstartup.nb1)={ns_su_nb1} v(xdut.xcore.xstartup.nb2)={ns_su_nb2} v(xdut.xcore.xstartup.nb3)={ns_su_nb3} v(xdut.xcore.xstartup.nb4)={ns_su_nb4} v(xdut.xcore.xstartup.nb5)={ns_su_nb5}
.nodeset v(xdut.xpass.gd)={ns_pass_gd}
.nodeset v(xdut.xdivider.n1)={ns_div_n1}
.nodeset v(xdut.xlimiter.n1)={ns_lim_n1} v(xdut.xlimiter.n2)={ns_lim_n2} v(xdut.xlimiter.n3)={ns_lim_n3} v(xdut.xlimiter.g)={ns_lim_g}

.save v(vin) v(vout) v(xdut.gate) v(xdut.casc) v(xdut.fb)
.save v(xdut.xcore.vref) v(xdut.xcore.ibias) v(xdut.xcore.isense) v(xdut.xcore.kick)
.save v(xdut.xcore.xea.tail) v(xdut.xcore.xea.d1) v(xdut.xcore.xea.dm) v(xdut.xcore.xea.ncas) v(xdut.xcore.xea.np) v(xdut.xcore.xea.nc1) v(xdut.xcore.xea.nc2) v(xdut.xcore.xea.nc3)
.save v(xdut.xcore.xref.n1) v(xdut.xcore.xref.x0) v(xdut.xcore.xref.x1) v(xdut.xcore.xref.v1) v(xdut.xcore.xref.v3) v(xdut.xcore.xref.s1) v(xdut.xcore.xref.s2) v(xdut.xcore.xref.db) v(xdut.xcore.xref.dd)
.save v(xdut.xcore.xstartup.en) v(xdut.xcore.xstartup.nbs) v(xdut.xcore.xstartup.ed) v(xdut.xcore.xstartup.ev) v(xdut.xcore.xstartup.kx) v(xdut.xcore.xstartup.nb1) v(xdut.xcore.xstartup.nb2) v(xdut.xcore.xstartup.nb3) v(xdut.xcore.xstartup.nb4) v(xdut.xcore.xstartup.nb5)
.save v(xdut.xpass.gd)
.save v(xdut.xdivider.n1)
.save v(xdut.xlimiter.n1) v(xdut.xlimiter.n2) v(xdut.xlimiter.n3) v(xdut.xlimiter.g)

.control
set num_threads=1
tran 1u $&tstop 0 20u

* the sweep counts only if the rail had settled before it started
let last = length(time) - 1
let start = floor(mean(time le tsweep) * length(time) + 0.5) - 1
let early = floor(mean(time le (tsweep - window)) * length(time) + 0.5) - 1
let vout_start = v(vout)[start]
let drift_mv = abs(vout_start - v(vout)[early]) * 1e3
let window_ms = window * 1e3
let t_end = time[last]
if (t_end < tstop * 0.999) | (drift_mv > 1)
  echo "error: the transient ran to $&t_end s and the rail moved $&drift_mv mV in the $&window_ms ms before the sweep, not settled"
  quit 1
end

let vout_min = vecmin(v(vout)[start,last])
let vout_max = vecmax(v(vout)[start,last])
let vin_max = vecmax(v(vin)[start,last])
set vout_start = "$&vout_start"
set vout_min = "$&vout_min"
set vout_max = "$&vout_max"
set vin_max = "$&vin_max"

* the state before the sweep must be the operating point at vdd
foreach node vin vout
  let level = v($node)[start]
  alterparam ns_$node = $&level
end
foreach node gate casc fb
  let level = v(xdut.$node)[start]
  alterparam ns_$node = $&level
end
foreach node vref ibias isense kick
  let level = v(xdut.xcore.$node)[start]
  alterparam ns_$node = $&level
end
foreach node tail d1 dm ncas np nc1 nc2 nc3
  let level = v(xdut.xcore.xea.$node)[start]
  alterparam ns_ea_$node = $&level
end
foreach node n1 x0 x1 v1 v3 s1 s2 db dd
  let level = v(xdut.xcore.xref.$node)[start]
  alterparam ns_ref_$node = $&level
end
foreach node en nbs ed ev kx nb1 nb2 nb3 nb4 nb5
  let level = v(xdut.xcore.xstartup.$node)[start]
  alterparam ns_su_$node = $&level
end
foreach node gd
  let level = v(xdut.xpass.$node)[start]
  alterparam ns_pass_$node = $&level
end
foreach node n1
  let level = v(xdut.xdivider.$node)[start]
  alterparam ns_div_$node = $&level
end
foreach node n1 n2 n3 g
  let level = v(xdut.xlimiter.$node)[start]
  alterparam ns_lim_$node = $&level
end
reset
* gmin and source stepping drop the nodesets, so the first Newton solve gets more iterations
option itl1=2000
op
let vout_op = v(vout)
let offset_mv = abs(vout_op - $vout_start) * 1e3
if offset_mv > 5
  echo "error: operating point at $&vout_op V is $&offset_mv mV from the rail before the sweep, not settled"
  quit 1
end
echo "vout_min_v = $vout_min"
echo "vout_max_v = $vout_max"
echo "vin_max_v = $vin_max"
.endc

.end
