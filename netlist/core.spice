.subckt core vin vout gate casc fb gnd
xref vout vref ibias isense kick gnd ref
xstartup vin vout gate isense kick gnd startup
xea vin vref fb gate casc ibias gnd ea
.ends
