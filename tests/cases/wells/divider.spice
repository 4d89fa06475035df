.subckt divider top fb gnd
xm3 fb fb top top sg13_hv_pmos w=10u l=1u ng=2
xm2 n1 n1 fb fb sg13_hv_pmos w=10u l=1u ng=2
xm1 gnd gnd n1 n1 sg13_hv_pmos w=10u l=1u ng=2
*well: cw3 top gnd 20f
*well: cw1 n1 gnd 12f
.ends
