* flat regulator with the pass device in two fingers, as an extraction gives it
.subckt regulator vin vout gnd
X0 vout gate vin vin sg13_hv_pmos w=40u l=1u
X1 vin gate vout vin sg13_hv_pmos ad=1p w=40u
+ l=1u
X2 gate xcore_xea_p vin vin sg13_hv_pmos w=5u l=0.5u
C0 gate gnd 20f
.ends
