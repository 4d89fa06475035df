* named nodes of the regulator, for the operating point after a transient
* the names are the top cell's flat extraction's, where x1/n becomes x1_n
* every named node is set, because Newton from a partial guess can land in the zero state or at vout near vin
* a node is added to each of the five groups below, at the same place in both lists
* a node missing from the netlist stops ngspice at its .nodeset, before any .control block runs, and a listed node that is not saved stops the bench's own loop

* nodeset values, filled in by the benches
.param ns_vin=0 ns_vout=0 ns_gate=0 ns_casc=0 ns_fb=0
.param ns_vref=0 ns_ibias=0 ns_isense=0 ns_kick=0
.param ns_ea_tail=0 ns_ea_d1=0 ns_ea_dm=0 ns_ea_ncas=0 ns_ea_np=0 ns_ea_nc1=0 ns_ea_nc2=0 ns_ea_nc3=0
.param ns_ea_y=0 ns_ea_d3=0 ns_ea_pb=0 ns_ea_q=0 ns_ea_p=0
.param ns_ref_n1=0 ns_ref_x0=0 ns_ref_x1=0 ns_ref_v1=0 ns_ref_v3=0 ns_ref_s1=0 ns_ref_s2=0 ns_ref_db=0 ns_ref_dd=0
.param ns_su_en=0 ns_su_nbs=0 ns_su_ed=0 ns_su_ev=0 ns_su_kx=0 ns_su_nb1=0 ns_su_nb2=0 ns_su_nb3=0 ns_su_nb4=0 ns_su_nb5=0
.param ns_su_ks=0 ns_su_run=0 ns_su_eh=0 ns_su_eu=0
.param ns_pass_gd=0
.param ns_div_n1=0
.param ns_lim_n1=0 ns_lim_n2=0 ns_lim_n3=0 ns_lim_g=0

.nodeset v(vin)={ns_vin} v(vout)={ns_vout} v(xdut.gate)={ns_gate} v(xdut.casc)={ns_casc} v(xdut.fb)={ns_fb}
.nodeset v(xdut.xcore_vref)={ns_vref} v(xdut.xcore_ibias)={ns_ibias} v(xdut.xcore_isense)={ns_isense} v(xdut.xcore_kick)={ns_kick}
.nodeset v(xdut.xcore_xea_tail)={ns_ea_tail} v(xdut.xcore_xea_d1)={ns_ea_d1} v(xdut.xcore_xea_dm)={ns_ea_dm} v(xdut.xcore_xea_ncas)={ns_ea_ncas} v(xdut.xcore_xea_np)={ns_ea_np} v(xdut.xcore_xea_nc1)={ns_ea_nc1} v(xdut.xcore_xea_nc2)={ns_ea_nc2} v(xdut.xcore_xea_nc3)={ns_ea_nc3}
.nodeset v(xdut.xcore_xea_y)={ns_ea_y} v(xdut.xcore_xea_d3)={ns_ea_d3} v(xdut.xcore_xea_pb)={ns_ea_pb} v(xdut.xcore_xea_q)={ns_ea_q} v(xdut.xcore_xea_p)={ns_ea_p}
.nodeset v(xdut.xcore_xref_n1)={ns_ref_n1} v(xdut.xcore_xref_x0)={ns_ref_x0} v(xdut.xcore_xref_x1)={ns_ref_x1} v(xdut.xcore_xref_v1)={ns_ref_v1} v(xdut.xcore_xref_v3)={ns_ref_v3} v(xdut.xcore_xref_s1)={ns_ref_s1} v(xdut.xcore_xref_s2)={ns_ref_s2} v(xdut.xcore_xref_db)={ns_ref_db} v(xdut.xcore_xref_dd)={ns_ref_dd}
.nodeset v(xdut.xcore_xstartup_en)={ns_su_en} v(xdut.xcore_xstartup_nbs)={ns_su_nbs} v(xdut.xcore_xstartup_ed)={ns_su_ed} v(xdut.xcore_xstartup_ev)={ns_su_ev} v(xdut.xcore_xstartup_kx)={ns_su_kx} v(xdut.xcore_xstartup_nb1)={ns_su_nb1} v(xdut.xcore_xstartup_nb2)={ns_su_nb2} v(xdut.xcore_xstartup_nb3)={ns_su_nb3} v(xdut.xcore_xstartup_nb4)={ns_su_nb4} v(xdut.xcore_xstartup_nb5)={ns_su_nb5}
.nodeset v(xdut.xcore_xstartup_ks)={ns_su_ks} v(xdut.xcore_xstartup_run)={ns_su_run} v(xdut.xcore_xstartup_eh)={ns_su_eh} v(xdut.xcore_xstartup_eu)={ns_su_eu}
.nodeset v(xdut.xpass_gd)={ns_pass_gd}
.nodeset v(xdut.xdivider_n1)={ns_div_n1}
.nodeset v(xdut.xlimiter_n1)={ns_lim_n1} v(xdut.xlimiter_n2)={ns_lim_n2} v(xdut.xlimiter_n3)={ns_lim_n3} v(xdut.xlimiter_g)={ns_lim_g}

* kept in the netlist, because a save from .control does not outlive a reset
.save v(vin) v(vout) v(xdut.gate) v(xdut.casc) v(xdut.fb)
.save v(xdut.xcore_vref) v(xdut.xcore_ibias) v(xdut.xcore_isense) v(xdut.xcore_kick)
.save v(xdut.xcore_xea_tail) v(xdut.xcore_xea_d1) v(xdut.xcore_xea_dm) v(xdut.xcore_xea_ncas) v(xdut.xcore_xea_np) v(xdut.xcore_xea_nc1) v(xdut.xcore_xea_nc2) v(xdut.xcore_xea_nc3)
.save v(xdut.xcore_xea_y) v(xdut.xcore_xea_d3) v(xdut.xcore_xea_pb) v(xdut.xcore_xea_q) v(xdut.xcore_xea_p)
.save v(xdut.xcore_xref_n1) v(xdut.xcore_xref_x0) v(xdut.xcore_xref_x1) v(xdut.xcore_xref_v1) v(xdut.xcore_xref_v3) v(xdut.xcore_xref_s1) v(xdut.xcore_xref_s2) v(xdut.xcore_xref_db) v(xdut.xcore_xref_dd)
.save v(xdut.xcore_xstartup_en) v(xdut.xcore_xstartup_nbs) v(xdut.xcore_xstartup_ed) v(xdut.xcore_xstartup_ev) v(xdut.xcore_xstartup_kx) v(xdut.xcore_xstartup_nb1) v(xdut.xcore_xstartup_nb2) v(xdut.xcore_xstartup_nb3) v(xdut.xcore_xstartup_nb4) v(xdut.xcore_xstartup_nb5)
.save v(xdut.xcore_xstartup_ks) v(xdut.xcore_xstartup_run) v(xdut.xcore_xstartup_eh) v(xdut.xcore_xstartup_eu)
.save v(xdut.xpass_gd)
.save v(xdut.xdivider_n1)
.save v(xdut.xlimiter_n1) v(xdut.xlimiter_n2) v(xdut.xlimiter_n3) v(xdut.xlimiter_g)

* the same nodes and their parameters as lists, for the benches' own loops
.control
set opnodes = ( vin vout xdut.gate xdut.casc xdut.fb
+ xdut.xcore_vref xdut.xcore_ibias xdut.xcore_isense xdut.xcore_kick
+ xdut.xcore_xea_tail xdut.xcore_xea_d1 xdut.xcore_xea_dm xdut.xcore_xea_ncas xdut.xcore_xea_np xdut.xcore_xea_nc1 xdut.xcore_xea_nc2 xdut.xcore_xea_nc3
+ xdut.xcore_xea_y xdut.xcore_xea_d3 xdut.xcore_xea_pb xdut.xcore_xea_q xdut.xcore_xea_p
+ xdut.xcore_xref_n1 xdut.xcore_xref_x0 xdut.xcore_xref_x1 xdut.xcore_xref_v1 xdut.xcore_xref_v3 xdut.xcore_xref_s1 xdut.xcore_xref_s2 xdut.xcore_xref_db xdut.xcore_xref_dd
+ xdut.xcore_xstartup_en xdut.xcore_xstartup_nbs xdut.xcore_xstartup_ed xdut.xcore_xstartup_ev xdut.xcore_xstartup_kx xdut.xcore_xstartup_nb1 xdut.xcore_xstartup_nb2 xdut.xcore_xstartup_nb3 xdut.xcore_xstartup_nb4 xdut.xcore_xstartup_nb5
+ xdut.xcore_xstartup_ks xdut.xcore_xstartup_run xdut.xcore_xstartup_eh xdut.xcore_xstartup_eu
+ xdut.xpass_gd
+ xdut.xdivider_n1
+ xdut.xlimiter_n1 xdut.xlimiter_n2 xdut.xlimiter_n3 xdut.xlimiter_g )
set opparams = ( ns_vin ns_vout ns_gate ns_casc ns_fb
+ ns_vref ns_ibias ns_isense ns_kick
+ ns_ea_tail ns_ea_d1 ns_ea_dm ns_ea_ncas ns_ea_np ns_ea_nc1 ns_ea_nc2 ns_ea_nc3
+ ns_ea_y ns_ea_d3 ns_ea_pb ns_ea_q ns_ea_p
+ ns_ref_n1 ns_ref_x0 ns_ref_x1 ns_ref_v1 ns_ref_v3 ns_ref_s1 ns_ref_s2 ns_ref_db ns_ref_dd
+ ns_su_en ns_su_nbs ns_su_ed ns_su_ev ns_su_kx ns_su_nb1 ns_su_nb2 ns_su_nb3 ns_su_nb4 ns_su_nb5
+ ns_su_ks ns_su_run ns_su_eh ns_su_eu
+ ns_pass_gd
+ ns_div_n1
+ ns_lim_n1 ns_lim_n2 ns_lim_n3 ns_lim_g )
if $#opnodes ne $#opparams
  echo "error: benches/nodes.spice lists $#opnodes nodes and $#opparams parameters"
  quit 1
end
.endc
