output temperature coefficient, box method over 0 to 70 C
.include ../netlist/core.spice
.include ../netlist/regulator.spice
.include parts.spice
.param tstop=4m window=1m
.param ns_vin=0 ns_vout=0 ns_gate=0 ns_casc=0 ns_fb=0
.param ns_vref=0 ns_ibias=0 ns_isense=0 ns_kick=0
.param ns_ea_tail=0 ns_ea_d1=0 ns_ea_dm=0 ns_ea_ncas=0 ns_ea_np=0 ns_ea_nc1=0 ns_ea_nc2=0 ns_ea_nc3=0
.param ns_ref_n1=0 ns_ref_x0=0 ns_ref_x1=0 ns_ref_v1=0 ns_ref_v3=0 ns_ref_s1=0 ns_ref_s2=0 ns_ref_db=0 ns_ref_dd=0
.param ns_su_en=0 ns_su_nbs=0 ns_su_ed=0 ns_su_ev=0 ns_su_kx=0 ns_su_nb1=0 ns_su_nb2=0 ns_su_nb3=0 ns_su_nb4=0 ns_su_nb5=0
.param ns_pass_gd=0
.param ns_div_n1=0
.param ns_lim_n1=0 ns_lim_n2=0 ns_lim_n3=0 ns_lim_g=0
.csparam tstop={tstop}
.csparam window={window}

vsrc src 0 dc {vdd} pwl(0 0 10u {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 0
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

* vectors do not outlive their plot, so results are kept in variables
set vmax = 0
set vmin = 100
set vnom = 0
set rmax = 0
set rmin = 100
set rnom = 0
set found = 1
let window_ms = window * 1e3
foreach celsius 0 27 50 70
  foreach node vin vout gate casc fb vref ibias isense kick
    alterparam ns_$node = 0
  end
  foreach node tail d1 dm ncas np nc1 nc2 nc3
    alterparam ns_ea_$node = 0
  end
  foreach node n1 x0 x1 v1 v3 s1 s2 db dd
    alterparam ns_ref_$node = 0
  end
  foreach node en nbs ed ev kx nb1 nb2 nb3 nb4 nb5
    alterparam ns_su_$node = 0
  end
  foreach node gd
    alterparam ns_pass_$node = 0
  end
  foreach node n1
    alterparam ns_div_$node = 0
  end
  foreach node n1 n2 n3 g
    alterparam ns_lim_$node = 0
  end
  * a reset brings back the deck's own temperature, so it is set after each one
  reset
  set temp = $celsius
  tran 1u $&tstop 0 20u

  * the end of each start-up counts only when the rail has settled at the operating point
  let last = length(time) - 1
  let early = floor(mean(time le (time[last] - window)) * length(time) + 0.5) - 1
  let vend = v(vout)[last]
  let rend = v(xdut.xcore.vref)[last]
  set rend = "$&rend"
  let drift_mv = abs(vend - v(vout)[early]) * 1e3
  let t_end = time[last]
  set vend = "$&vend"
  if (t_end < tstop * 0.999) | (drift_mv > 1)
    echo "error: at $celsius C the start-up ran to $&t_end s and the rail moved $&drift_mv mV in its last $&window_ms ms, not settled"
    set found = 0
  else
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
    reset
    set temp = $celsius
    * gmin and source stepping drop the nodesets, so the first Newton solve gets more iterations
    option itl1=2000
    op
    let offset_mv = abs(v(vout) - $vend) * 1e3
    if offset_mv > 5
      echo "error: at $celsius C the operating point is $&offset_mv mV from the end of the start-up, not settled"
      set found = 0
    end
  end
  echo "temp $celsius C: vout $vend V, vref $rend V"
  if $rend > $rmax
    set rmax = $rend
  end
  if $rend < $rmin
    set rmin = $rend
  end
  if $vend > $vmax
    set vmax = $vend
  end
  if $vend < $vmin
    set vmin = $vend
  end
  if $celsius = 27
    set vnom = $vend
    set rnom = $rend
  end
end
if $found = 1
  let tc_ppm = ($vmax - $vmin) / ($vnom * 70) * 1e6
  let vref_tc_ppm = ($rmax - $rmin) / ($rnom * 70) * 1e6
  echo "tc_ppm = $&tc_ppm"
  echo "vref_tc_ppm = $&vref_tc_ppm"
else
  quit 1
end
.endc

.end
