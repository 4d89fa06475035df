.subckt core vin vout gate casc fb gnd
xref vout vref ibias isense kick gnd ref
xstartup vin vout vref gate isense kick gnd startup
xea vin vout vref fb gate casc ibias gnd ea
.ends
