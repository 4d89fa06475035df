loop gain by Tian's method, the loop opened at the pass gate
.include ../netlist/core.spice
.include parts.spice
.param iload=0 tstart=5m window=1m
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

vsrc src 0 dc {vdd} pwl(0 0 10u {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xcore vin vout gate casc fb 0 core
xdivider vout fb 0 divider
xpass vin gatep vout casc 0 pass
xlimiter vin 0 limiter
vctl ctl 0 {iload * 1e6}
xload vout ctl 0 tagload

* probes at the pass gate, ac values set below
vprobe gatep gate dc 0 ac 0
iprobe 0 gatep dc 0 ac 0

* the op starts from the state that the start-up transient reached, filled in below
* every named node is set, because Newton from a partial guess can land in the zero state or at vout near vin
.nodeset v(vin)={ns_vin} v(vout)={ns_vout} v(gate)={ns_gate} v(casc)={ns_casc} v(fb)={ns_fb}
.nodeset v(xcore.vref)={ns_vref} v(xcore.ibias)={ns_ibias} v(xcore.isense)={ns_isense} v(xcore.kick)={ns_kick}
.nodeset v(xcore.xea.tail)={ns_ea_tail} v(xcore.xea.d1)={ns_ea_d1} v(xcore.xea.dm)={ns_ea_dm} v(xcore.xea.ncas)={ns_ea_ncas} v(xcore.xea.np)={ns_ea_np} v(xcore.xea.nc1)={ns_ea_nc1} v(xcore.xea.nc2)={ns_ea_nc2} v(xcore.xea.nc3)={ns_ea_nc3}
.nodeset v(xcore.xref.n1)={ns_ref_n1} v(xcore.xref.x0)={ns_ref_x0} v(xcore.xref.x1)={ns_ref_x1} v(xcore.xref.v1)={ns_ref_v1} v(xcore.xref.v3)={ns_ref_v3} v(xcore.xref.s1)={ns_ref_s1} v(xcore.xref.s2)={ns_ref_s2} v(xcore.xref.db)={ns_ref_db} v(xcore.xref.dd)={ns_ref_dd}
.nodeset v(xcore.xstartup.en)={ns_su_en} v(xcore.xstartup.nbs)={ns_su_nbs} v(xcore.xstartup.ed)={ns_su_ed} v(xcore.xstartup.ev)={ns_su_ev} v(xcore.xstartup.kx)={ns_su_kx} v(xcore.xstartup.nb1)={ns_su_nb1} v(xcore.xstartup.nb2)={ns_su_nb2} v(xcore.xstartup.nb3)={ns_su_nb3} v(xcore.xstartup.nb4)={ns_su_nb4} v(xcore.xstartup.nb5)={ns_su_nb5}
.nodeset v(xpass.gd)={ns_pass_gd}
.nodeset v(xdivider.n1)={ns_div_n1}
.nodeset v(xlimiter.n1)={ns_lim_n1} v(xlimiter.n2)={ns_lim_n2} v(xlimiter.n3)={ns_lim_n3} v(xlimiter.g)={ns_lim_g}

.control
set num_threads=1

* own start-up from zero
save v(vin) v(vout) v(gate) v(casc) v(fb) v(xcore.vref) v(xcore.ibias) v(xcore.isense) v(xcore.kick)
save v(xcore.xea.tail) v(xcore.xea.d1) v(xcore.xea.dm) v(xcore.xea.ncas) v(xcore.xea.np) v(xcore.xea.nc1) v(xcore.xea.nc2) v(xcore.xea.nc3)
save v(xcore.xref.n1) v(xcore.xref.x0) v(xcore.xref.x1) v(xcore.xref.v1) v(xcore.xref.v3) v(xcore.xref.s1) v(xcore.xref.s2) v(xcore.xref.db) v(xcore.xref.dd)
save v(xcore.xstartup.en) v(xcore.xstartup.nbs) v(xcore.xstartup.ed) v(xcore.xstartup.ev) v(xcore.xstartup.kx) v(xcore.xstartup.nb1) v(xcore.xstartup.nb2) v(xcore.xstartup.nb3) v(xcore.xstartup.nb4) v(xcore.xstartup.nb5)
save v(xpass.gd)
save v(xdivider.n1)
save v(xlimiter.n1) v(xlimiter.n2) v(xlimiter.n3) v(xlimiter.g)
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
foreach node vin vout gate casc fb
  let level = v($node)[last]
  alterparam ns_$node = $&level
end
foreach node vref ibias isense kick
  let level = v(xcore.$node)[last]
  alterparam ns_$node = $&level
end
foreach node tail d1 dm ncas np nc1 nc2 nc3
  let level = v(xcore.xea.$node)[last]
  alterparam ns_ea_$node = $&level
end
foreach node n1 x0 x1 v1 v3 s1 s2 db dd
  let level = v(xcore.xref.$node)[last]
  alterparam ns_ref_$node = $&level
end
foreach node en nbs ed ev kx nb1 nb2 nb3 nb4 nb5
  let level = v(xcore.xstartup.$node)[last]
  alterparam ns_su_$node = $&level
end
foreach node gd
  let level = v(xpass.$node)[last]
  alterparam ns_pass_$node = $&level
end
foreach node n1
  let level = v(xdivider.$node)[last]
  alterparam ns_div_$node = $&level
end
foreach node n1 n2 n3 g
  let level = v(xlimiter.$node)[last]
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

* voltage injection, then current injection
save v(gatep) i(vprobe)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 0.1 100meg
let vv = v(gatep)
let iv = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 0.1 100meg
let vi = v(gatep)
let ii = i(vprobe)
let tloop = -1 / (1 - 1 / (2 * (ac1.iv * vi - ac1.vv * ii) + ac1.vv + ii))
let tmag = db(tloop)
let tphase = cph(tloop) * 180 / pi
let decade = log10(real(frequency))

* phase margin at every unity crossing, gain margin at every -180 degree crossing
let crossings = 0
let pm_deg = 1000
let gm_db = 1000
let k = 1
while k < length(tmag)
  let below = k - 1
  if (tmag[below] ge 0) ne (tmag[k] ge 0)
    let share = tmag[below] / (tmag[below] - tmag[k])
    let f_cross = 10 ^ (decade[below] + share * (decade[k] - decade[below]))
    let margin = 180 + tphase[below] + share * (tphase[k] - tphase[below])
* the continuous phase can come out whole turns off, so the margin is brought into -180 to 180 degrees
    let margin = margin - 360 * floor((margin + 180) / 360)
    echo "unity crossing at $&f_cross Hz, phase margin $&margin deg"
    let crossings = crossings + 1
    let fu_hz = f_cross
    if margin < pm_deg
      let pm_deg = margin
    end
  end
  if (tphase[below] ge -180) ne (tphase[k] ge -180)
    let share = (tphase[below] + 180) / (tphase[below] - tphase[k])
    let margin = -(tmag[below] + share * (tmag[k] - tmag[below]))
    if margin < gm_db
      let gm_db = margin
    end
  end
  let k = k + 1
end

if crossings > 0
  let dc_gain_db = tmag[0]
  echo "fu_hz = $&fu_hz"
  echo "pm_deg = $&pm_deg"
  echo "dc_gain_db = $&dc_gain_db"
  if gm_db < 1000
    echo "gm_db = $&gm_db"
  end
else
  echo "error: the loop gain never crosses 0 dB"
  quit 1
end
.endc

.end
