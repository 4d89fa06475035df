* flat regulator with the pass device in two fingers, two other gates on the pass gate and a driver, as an
* extraction gives them
.subckt regulator vin vout gnd
X0 vout gate vin vin sg13_hv_pmos w=40u l=1u
X1 vin gate vout vin sg13_hv_pmos ad=1p w=40u
+ l=1u
X2 gate xcore_xea_p vin vin sg13_hv_pmos w=5u l=0.5u
X3 xcore_ibias gate vin vin sg13_hv_pmos w=0.67u l=1u
X4 xcore_xstartup_en gate xcore_xstartup_eu vin sg13_hv_pmos w=0.15u l=25u
X5 gate xcore_xstartup_nbs gnd gnd sg13_hv_nmos w=1u l=2u
C0 gate gnd 20f
.ends
